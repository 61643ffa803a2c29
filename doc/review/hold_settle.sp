* Extracted 16T adder and 4T XOR after a falling entry into A = B = 0, held 1 ms with free steps: xor_ab, X
* and the node between the series nfets (mid) at each hold, against the DC operating point of A = B = 0.
* Entries: A falls (B = 0, CIN = 1) and B falls (A = 0, CIN = 1), 250 ps ramps from 20 ps, 0.5 fF loads.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include BUILD/extracted/lexadd__fa_hybrid16_1.spice
.include BUILD/extracted/lexadd__xor2_4t_1.spice
.temp TEMP
.param vdd=VDD

vvgnd vgnd 0 0
vvpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
va a 0 pwl(0 {vdd} 20p {vdd} 270p 0)
vb b 0 pwl(0 {vdd} 20p {vdd} 270p 0)

* Entered by A and by B, and held at A = B = 0 for the operating point
xfa_a a 0 high vgnd vgnd vpwr vpwr cout_a sum_a lexadd__fa_hybrid16_1
xfa_b 0 b high vgnd vgnd vpwr vpwr cout_b sum_b lexadd__fa_hybrid16_1
xfa_dc 0 0 high vgnd vgnd vpwr vpwr cout_dc sum_dc lexadd__fa_hybrid16_1
xx_a a 0 vgnd vgnd vpwr vpwr x_a lexadd__xor2_4t_1
xx_b 0 b vgnd vgnd vpwr vpwr x_b lexadd__xor2_4t_1
xx_dc 0 0 vgnd vgnd vpwr vpwr x_dc lexadd__xor2_4t_1
c1 cout_a 0 0.5f
c2 sum_a 0 0.5f
c3 cout_b 0 0.5f
c4 sum_b 0 0.5f
c5 cout_dc 0 0.5f
c6 sum_dc 0 0.5f
c7 x_a 0 0.5f
c8 x_b 0 0.5f
c9 x_dc 0 0.5f
.option method=gear

.control
set num_threads=1
op
echo result dc xor_ab $&v(xfa_dc.xor_ab) mid $&v(xfa_dc.mid) x $&v(x_dc) x_mid $&v(xx_dc.mid)
set nostepsizelimit
tran 1p 1m
foreach hold 10e-9 100e-9 1e-6 10e-6 100e-6 1e-3
  let at = 145e-12 + $hold
  meas tran xa find v(xfa_a.xor_ab) at=$&at
  meas tran ma find v(xfa_a.mid) at=$&at
  meas tran xb find v(xfa_b.xor_ab) at=$&at
  meas tran mb find v(xfa_b.mid) at=$&at
  meas tran ya find v(x_a) at=$&at
  meas tran na find v(xx_a.mid) at=$&at
  meas tran yb find v(x_b) at=$&at
  meas tran nb find v(xx_b.mid) at=$&at
  echo result $hold A: xor_ab $&xa mid $&ma x $&ya x_mid $&na B: xor_ab $&xb mid $&mb x $&yb x_mid $&nb
end
quit
.endc
.end
