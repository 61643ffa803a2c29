# KEEP OUR CELLS AS WRITTEN
# Marked here, after the power grid, because global_connect skips a dont_touch
# instance (ODB-0383) and would leave its rails open without stopping the flow.
# Their output nets are kept too, so that no buffer lands between an X and
# the flip-flop that reads it, or inside a carry chain.
set ours {}
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match lexadd__* [[$inst getMaster] getName]] } {
    continue
  }
  # rails joined by the power grid
  foreach iterm [$inst getITerms] {
    set type [$iterm getSigType]
    if { ($type == "POWER" || $type == "GROUND") && [$iterm getNet] == "NULL" } {
      error "[$inst getName]/[[$iterm getMTerm] getName] has no supply net"
    }
  }
  lappend ours [$inst getName]
}

set cells [get_cells $ours]
set_dont_touch $cells
set_dont_touch [get_nets -of_objects [get_pins -of_objects $cells -filter "direction == output"]]
puts "Kept [llength $ours] lexadd instances and their output nets"
