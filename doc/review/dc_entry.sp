* 4T XOR node at A=B=0: DC operating point against entry by one falling input
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp TEMP
.param vdd=VDD

.subckt xor4t a b vgnd vnb vpb vpwr x
xtp1 x b a vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtp2 x a b vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtn1 x a mid vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xtn2 mid b vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* A xnor B inverter of the 16T adder, reading the node
.subckt reader i o vpwr vgnd
xp o i vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn o i vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* One bench: kit buffers drive A and B, the reader has its own supply
.subckt bench a_in b_in x o vpwr rdd
xda a_in 0 0 vpwr vpwr a sky130_fd_sc_hd__buf_1
xdb b_in 0 0 vpwr vpwr b sky130_fd_sc_hd__buf_1
xdut a b 0 0 vpwr vpwr x xor4t
xrd x o rdd 0 reader
.ends

vdd vpwr 0 {vdd}
vlow low 0 0
vfall fall 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* BENCHES
* dc: 00 from the operating point, bfall: 01 to 00, afall: 10 to 00,
* both: 11 to 00
vrdc rdc 0 {vdd}
vrb rdb 0 {vdd}
vra rda 0 {vdd}
vr2 rd2 0 {vdd}
xdc low low xdc odc vpwr rdc bench
xbf low fall xbf obf vpwr rdb bench
xaf fall low xaf oaf vpwr rda bench
xbo fall fall xbo obo vpwr rd2 bench

.control
set num_threads=1
tran 1p 6n 0 10p
let half = VDD / 2

* Sample 1 ns after the falling input crosses half supply
meas tran t_b when v(xbf.b)=half fall=1
meas tran t_a when v(xaf.a)=half fall=1
meas tran t_2 when v(xbo.b)=half fall=1
let s_b = t_b + 1n
let s_a = t_a + 1n
let s_2 = t_2 + 1n
meas tran x_dc find v(xdc) at=0
meas tran x_dc_late find v(xdc) at=$&s_b
meas tran x_b find v(xbf) at=$&s_b
meas tran x_a find v(xaf) at=$&s_a
meas tran x_2 find v(xbo) at=$&s_2
meas tran o_dc find v(odc) at=$&s_b
meas tran o_b find v(obf) at=$&s_b
meas tran o_a find v(oaf) at=$&s_a
meas tran o_2 find v(obo) at=$&s_2
meas tran i_dc find i(vrdc) at=$&s_b
meas tran i_b find i(vrb) at=$&s_b
meas tran i_a find i(vra) at=$&s_a
meas tran i_2 find i(vr2) at=$&s_2
let ua_dc = -1e6 * i_dc
let ua_b = -1e6 * i_b
let ua_a = -1e6 * i_a
let ua_2 = -1e6 * i_2

* RESULTS
echo "result corner CORNER TEMP C VDD V"
echo "result x_at_start_of_transient_from_dc_V $&x_dc"
echo "result entry x_at_sample_V xnor_at_sample_V reader_current_uA"
echo "result dc_operating_point $&x_dc_late $&o_dc $&ua_dc"
echo "result b_falls_a_low $&x_b $&o_b $&ua_b"
echo "result a_falls_b_low $&x_a $&o_a $&ua_a"
echo "result both_fall $&x_2 $&o_2 $&ua_2"
.endc
.end
