* 4T XOR rise and fall of X against the series nfet width, tt 25 C 1.8 V
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.param vdd=1.8 wn=0.65

.subckt xor4t a b vgnd vnb vpb vpwr x
xtp1 x b a vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtp2 x a b vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtn1 x a mid vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xtn2 mid b vgnd vnb sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends

* A rises at 2 ns and falls at 6 ns with B low, then again at 10 ns and 14 ns with B high
vdd vpwr 0 {vdd}
va a_in 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0)
vb b_in 0 pwl(0 0 8n 0 8.05n {vdd})
xda a_in 0 0 vpwr vpwr a sky130_fd_sc_hd__buf_1
xdb b_in 0 0 vpwr vpwr b sky130_fd_sc_hd__buf_1
xdut a b 0 0 vpwr vpwr x xor4t
xload x 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
foreach width 0.65 0.945
  alterparam wn=$width
  reset
  tran 1p 18n 0 10p
  meas tran rise_b_low trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
  meas tran fall_b_high trig v(a) val=0.9 rise=2 targ v(x) val=0.9 fall=2
  echo "result wn $width rise_b_low_ps $&rise_b_low fall_b_high_ps $&fall_b_high"
end
.endc
.end
