* Supply energy of the 4T XOR and the kit xor2_1 at 100 MHz, tt 27 C 1.8 V
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8

.subckt xor4t a b vgnd vnb vpb vpwr x
xtp1 x b a vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtp2 x a b vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtn1 x a mid vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xtn2 mid b vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* INPUT SEQUENCE
* AB = 00 01 11 10 00 11 00 10 01 10 11 01 00, one vector each 10 ns, so
* every one of the twelve input transitions occurs once
.param e=50p
va a_in 0 pwl(0 0 20n 0 {20n+e} {vdd} 40n {vdd} {40n+e} 0 50n 0 {50n+e} {vdd}
+ 60n {vdd} {60n+e} 0 70n 0 {70n+e} {vdd} 80n {vdd} {80n+e} 0 90n 0 {90n+e} {vdd}
+ 110n {vdd} {110n+e} 0)
vb b_in 0 pwl(0 0 10n 0 {10n+e} {vdd} 30n {vdd} {30n+e} 0 50n 0 {50n+e} {vdd}
+ 60n {vdd} {60n+e} 0 80n 0 {80n+e} {vdd} 90n {vdd} {90n+e} 0 100n 0 {100n+e} {vdd}
+ 120n {vdd} {120n+e} 0)

* BENCH 4T XOR
vdrv4 drv4 0 {vdd}
vcell4 cell4 0 {vdd}
vload4 load4 0 {vdd}
xda4 a_in 0 0 drv4 drv4 a4 sky130_fd_sc_hd__buf_1
xdb4 b_in 0 0 drv4 drv4 b4 sky130_fd_sc_hd__buf_1
xdut4 a4 b4 0 0 cell4 cell4 x4 xor4t
xld4 x4 0 0 load4 load4 y4 sky130_fd_sc_hd__buf_1

* BENCH KIT XOR2
vdrvk drvk 0 {vdd}
vcellk cellk 0 {vdd}
vloadk loadk 0 {vdd}
xdak a_in 0 0 drvk drvk ak sky130_fd_sc_hd__buf_1
xdbk b_in 0 0 drvk drvk bk sky130_fd_sc_hd__buf_1
xdutk ak bk 0 0 cellk cellk xk sky130_fd_sc_hd__xor2_1
xldk xk 0 0 loadk loadk yk sky130_fd_sc_hd__buf_1

* BENCH UNLOADED DRIVERS
vdrv0 drv0 0 {vdd}
xda0 a_in 0 0 drv0 drv0 a0 sky130_fd_sc_hd__buf_1
xdb0 b_in 0 0 drv0 drv0 b0 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
tran 1p 130n 0 10p
let vdd = 1.8
let period = 120n
meas tran q_cell4 integ i(vcell4) from=10n to=130n
meas tran q_drv4 integ i(vdrv4) from=10n to=130n
meas tran q_load4 integ i(vload4) from=10n to=130n
meas tran q_cellk integ i(vcellk) from=10n to=130n
meas tran q_drvk integ i(vdrvk) from=10n to=130n
meas tran q_loadk integ i(vloadk) from=10n to=130n
meas tran q_drv0 integ i(vdrv0) from=10n to=130n

* Energy in fJ over the twelve transitions; a supply's current is negative
let fj = -vdd * 1e15
let e_cell4 = fj * q_cell4
let e_drv4 = fj * q_drv4
let e_cellk = fj * q_cellk
let e_drvk = fj * q_drvk
let e_drv0 = fj * q_drv0
let e_in4 = e_drv4 - e_drv0
let e_ink = e_drvk - e_drv0
let e_sum4 = e_cell4 + e_in4
let e_sumk = e_cellk + e_ink
let e_load4 = fj * q_load4
let e_loadk = fj * q_loadk
let p_cell4 = e_cell4 / period * 1e-9
let p_cellk = e_cellk / period * 1e-9
let p_sum4 = e_sum4 / period * 1e-9
let p_sumk = e_sumk / period * 1e-9

* RESULTS
echo "result cell vpwr_fJ drivers_fJ through_inputs_fJ vpwr_plus_inputs_fJ vpwr_uW vpwr_plus_inputs_uW load_buffer_fJ"
echo "result xor4t $&e_cell4 $&e_drv4 $&e_in4 $&e_sum4 $&p_cell4 $&p_sum4 $&e_load4"
echo "result kit_xor2_1 $&e_cellk $&e_drvk $&e_ink $&e_sumk $&p_cellk $&p_sumk $&e_loadk"
echo "result unloaded_drivers_fJ $&e_drv0"
.endc
.end
