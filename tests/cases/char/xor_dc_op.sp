* 4T XOR at A = B = 0 from the DC operating point, in a fresh ngspice process, at two gmin
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {combined}/continuous/parameters_fet_tt.spice
.include {combined}/continuous/parameters_res_nom.spice
.include {combined}/continuous/parameters_cap_nom.spice
.include {combined}/continuous/models_global.spice
.include {combined}/continuous/models_fet.spice
.temp 25
.include {netlist}
xdut a b vgnd vnb vpb vpwr x lexadd__xor2_4t_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
va a 0 0
vb b 0 0
cx x 0 5e-16
.control
op
echo level_x_default $&v(x)
option gmin=1e-15
op
echo level_x_small_gmin $&v(x)
quit
.endc
.end
