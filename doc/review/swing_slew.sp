* 4T XOR falling X on its reduced swing against VDD thresholds, tt 25 C 1.8 V
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.param vdd=1.8

.subckt xor4t a b vgnd vnb vpb vpwr x
xtp1 x b a vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtp2 x a b vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtn1 x a mid vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xtn2 mid b vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

vdd vpwr 0 {vdd}
va a_in 0 0
vb b_in 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xda a_in 0 0 vpwr vpwr a sky130_fd_sc_hd__buf_1
xdb b_in 0 0 vpwr vpwr b sky130_fd_sc_hd__buf_1
xdut a b 0 0 vpwr vpwr x xor4t

* A xnor B inverter of the 16T adder as the load
xlp xn x vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xln xn x 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
tran 1p 12n 0 10p
let vdd = 1.8

* Swing low level 1 ns after B crosses half supply
meas tran t_b when v(b)=0.9 fall=1
let t_low = t_b + 1n
meas tran x_low find v(x) at=$&t_low
meas tran x_min min v(x) from=2n to=12n
let swing = vdd - x_low
let v80 = x_low + 0.8 * swing
let v20 = x_low + 0.2 * swing
meas tran t_swing trig v(x) val=$&v80 fall=1 targ v(x) val=$&v20 fall=1

* Slope read on VDD thresholds, scaled to a 60% span: 80% to 60% of VDD
* near the top of the edge, 80% to 50% of VDD into its tail
meas tran t_top trig v(x) val=1.44 fall=1 targ v(x) val=1.08 fall=1
meas tran t_upper trig v(x) val=1.44 fall=1 targ v(x) val=0.9 fall=1

* RESULTS in ps and V
let ps = 1e12
let swing_ps = t_swing * ps
let scaled_ps = swing_ps * vdd / swing
let top_ps = 3 * t_top * ps
let upper_ps = 2 * t_upper * ps
let ratio_scaled = swing_ps / scaled_ps
let ratio_top = swing_ps / top_ps
let ratio_upper = swing_ps / upper_ps
echo "result x_low_1ns_V $&x_low swing_V $&swing x_min_10ns_V $&x_min vdd_20pct_V 0.36"
echo "result slew_on_swing_ps $&swing_ps"
echo "result scaled_by_vdd_over_swing_ps $&scaled_ps ratio $&ratio_scaled"
echo "result slope_80_to_60_vdd_times_3_ps $&top_ps ratio $&ratio_top"
echo "result slope_80_to_50_vdd_times_2_ps $&upper_ps ratio $&ratio_upper"
.endc
.end
