* Extracted 4T XOR, X falling on its weak low, tt 25 C 1.8 V, A falls over 1500 ps (20-80%) with B low, 8 fF
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include BUILD/extracted/lexadd__xor2_4t_1.spice
.temp 25
.param vdd=1.8

xdut a b vgnd vnb vpb vpwr x lexadd__xor2_4t_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
va a 0 pwl(0 {vdd} 0.1n {vdd} 2.6n 0)
vb b 0 0
cx x 0 8f
.option method=gear

.control
set num_threads=1
tran 1p 12n 0 5p
let start = 0.1e-9
let before = 1.8

* Swing and slew with the swing ending 6.64 ns and 11.2 ns after the edge starts
foreach span 6.64e-9 11.2e-9
  let stop = start + $span
  meas tran after find v(x) at=$&stop
  let low = after + 0.2 * (before - after)
  let high = after + 0.8 * (before - after)
  meas tran t_high when v(x)=$&high fall=1
  meas tran t_low when v(x)=$&low fall=1
  let slew_ps = (t_low - t_high) * 1e12
  let span_ns = $span * 1e9
  echo "result span_ns $&span_ns after_V $&after slew_ps $&slew_ps"
end
quit
.endc
.end
