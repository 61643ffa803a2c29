* Hybrid 16-transistor full adder of Design of Low Power High Speed 16T CMOS Full Adder using CPTL Logic, section III
.SUBCKT lexadd__fa_hybrid16_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* 4T XOR
XTp1 xor_ab B A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTp2 xor_ab A B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTn1 xor_ab A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTn2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* A xnor B and CIN inverted
XTp3 xnor_ab xor_ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XTn3 xnor_ab xor_ab VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XTp4 cinb CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XTn4 cinb CIN VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* SUM: cinb when A differs from B, else CIN
XTn5 SUM xor_ab cinb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTp5 SUM xnor_ab cinb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTn6 SUM xnor_ab CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTp6 SUM xor_ab CIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* COUT: CIN when A differs from B, else B
XTn7 COUT xor_ab CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTp7 COUT xnor_ab CIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTn8 COUT xnor_ab B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTp8 COUT xor_ab B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS lexadd__fa_hybrid16_1
