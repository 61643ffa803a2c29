* 4T XOR module of Design of Low Power High Speed 16T CMOS Full Adder using CPTL Logic, section III
.SUBCKT lexadd__xor2_4t_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
XTp1 X B A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTp2 X A B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTn1 X A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTn2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS lexadd__xor2_4t_1
