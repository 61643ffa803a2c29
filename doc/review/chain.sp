* Eight transmission gates in series against eight single-stage delays, tt 25 C 1.8 V
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.param vdd=1.8
.param ramp_rise=50p ramp_fall=50p

* Transmission gate held on
.subckt tg a b vpwr vgnd
xn a vpwr b vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp a vgnd b vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* Node load of a 16T carry: the other gate, held off, and the next inverter
.subckt nodeload n vpwr vgnd
xn n vgnd vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp n vpwr vgnd vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xip o n vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xin o n vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt stage a b vpwr vgnd
xtg a b vpwr vgnd tg
xld b vpwr vgnd nodeload
.ends

vdd vpwr 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 12n)

* CHAIN FROM A KIT BUFFER
xbuf in 0 0 vpwr vpwr n0 sky130_fd_sc_hd__buf_1
xs1 n0 n1 vpwr 0 stage
xs2 n1 n2 vpwr 0 stage
xs3 n2 n3 vpwr 0 stage
xs4 n3 n4 vpwr 0 stage
xs5 n4 n5 vpwr 0 stage
xs6 n5 n6 vpwr 0 stage
xs7 n6 n7 vpwr 0 stage
xs8 n7 n8 vpwr 0 stage

* ONE STAGE FROM AN IDEAL RAMP
* The stage drives the next stage and its node load, as a per-arc table
* would see it. Each ramp is the 0-100% time of a straight edge.
vramp r0 0 pwl(0 0 0.2n 0 {0.2n+ramp_rise} {vdd} 2.2n {vdd} {2.2n+ramp_fall} 0)
xr1 r0 r1 vpwr 0 stage
xr2 r1 r2 vpwr 0 stage

.control
set num_threads=1
let half = 0.9
let low = 0.36
let high = 1.44

* CHAIN
tran 1p 12n 0 10p
meas tran chain_rise trig v(n0) val=half rise=1 targ v(n8) val=half rise=1
meas tran chain_fall trig v(n0) val=half fall=1 targ v(n8) val=half fall=1
meas tran slew_rise trig v(n0) val=low rise=1 targ v(n0) val=high rise=1
meas tran slew_fall trig v(n0) val=high fall=1 targ v(n0) val=low fall=1

* Measured values are kept as variables, because each tran starts a new plot
set chain_r = "$&chain_rise"
set chain_f = "$&chain_fall"
set in_r = "$&slew_rise"
set in_f = "$&slew_fall"
set buffer_r = "$&slew_rise"
set buffer_f = "$&slew_fall"

* EIGHT STAGES WITH THE SLEW HANDED ON, AS A TIMING TOOL ADDS THEM
* The first pass is one stage at the buffer's own slew
set sum_r = 0
set sum_f = 0
set pass = 0
repeat 8
  let ramp_r = $in_r / 0.6
  let ramp_f = $in_f / 0.6
  alterparam ramp_rise = $&ramp_r
  alterparam ramp_fall = $&ramp_f
  reset
  tran 1p 4n 0 10p
  meas tran d_rise trig v(r0) val=half rise=1 targ v(r1) val=half rise=1
  meas tran d_fall trig v(r0) val=half fall=1 targ v(r1) val=half fall=1
  meas tran s_rise trig v(r1) val=low rise=1 targ v(r1) val=high rise=1
  meas tran s_fall trig v(r1) val=high fall=1 targ v(r1) val=low fall=1
  if $pass = 0
    set first_r = "$&d_rise"
    set first_f = "$&d_fall"
  end
  let total_r = $sum_r + d_rise
  let total_f = $sum_f + d_fall
  set sum_r = "$&total_r"
  set sum_f = "$&total_f"
  set in_r = "$&s_rise"
  set in_f = "$&s_fall"
  set pass = 1
end

* RESULTS in ps
let ps = 1e12
let chain_rise = $chain_r * ps
let chain_fall = $chain_f * ps
let stage_rise = $first_r * ps
let stage_fall = $first_f * ps
let eight_rise = 8 * stage_rise
let eight_fall = 8 * stage_fall
let sum_rise = $sum_r * ps
let sum_fall = $sum_f * ps
let ratio_eight_rise = chain_rise / eight_rise
let ratio_eight_fall = chain_fall / eight_fall
let ratio_sum_rise = chain_rise / sum_rise
let ratio_sum_fall = chain_fall / sum_fall
let slew_rise = $buffer_r * ps
let slew_fall = $buffer_f * ps
echo "result edge chain_ps stage_ps eight_stages_ps chain_over_eight handed_on_sum_ps chain_over_sum buffer_slew_ps"
echo "result rise $&chain_rise $&stage_rise $&eight_rise $&ratio_eight_rise $&sum_rise $&ratio_sum_rise $&slew_rise"
echo "result fall $&chain_fall $&stage_fall $&eight_fall $&ratio_eight_fall $&sum_fall $&ratio_sum_fall $&slew_fall"
.endc
.end
