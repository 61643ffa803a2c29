* Test input for lexadd-char: ports only, simulated by the stub ngspice
.subckt demo_ao21 A B C VGND VNB VPB VPWR X
.ends demo_ao21
