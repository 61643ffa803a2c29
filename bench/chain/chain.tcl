# DESIGN
# Every name comes from the environment (chain.py sta), so the routed block runs with its own
# netlist, SPEF and instances
foreach liberty $::env(CHAIN_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(CHAIN_NETLIST)
link_design $::env(CHAIN_TOP)
if {[info exists ::env(CHAIN_SPEF)] && $::env(CHAIN_SPEF) ne ""} {
  read_spef $::env(CHAIN_SPEF)
}
create_clock -name clk -period $::env(CHAIN_PERIOD) [get_ports $::env(CHAIN_CLOCK)]

# OPERANDS
# A and B differ at every bit, so every bit propagates. The case values also disable the arcs
# whose when does not hold.
set bits $::env(CHAIN_BITS)
set index 0
foreach bit $bits {
  set_case_analysis [expr {($::env(CHAIN_A) >> $index) & 1}] [get_pins $bit/A]
  set_case_analysis [expr {($::env(CHAIN_B) >> $index) & 1}] [get_pins $bit/B]
  incr index
}

# PATHS
# OpenSTA still merges the disabled CIN to SUM arc's slew into SUM's own (1.48 ns at the last bit on
# the falling carry). It reaches only the SUM register's setup, never these arrival times.
set cin_q [get_pins $::env(CHAIN_CIN)/Q]
set last [lindex $bits end]
foreach carry {rise fall} {
  foreach output {COUT SUM} {
    puts "lexadd chain report $carry $output"
    report_checks -path_delay max -${carry}_through $cin_q -through [get_pins $last/$output] \
      -format full_clock_expanded -fields {slew cap input_pins} -digits 4
  }
}
puts "lexadd chain done"
