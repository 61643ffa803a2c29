* Conventional 28-transistor mirror adder, the C-CMOS adder of Design of Low Power High Speed 16T CMOS Full Adder using CPTL Logic, section I
* Device names: Tn or Tp, C carry or S sum stage, s series or p parallel branch, then the gate input (X for coutb)
.SUBCKT lexadd__fa_cmos28_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O

* CARRY STAGE: coutb = !(A&B | CIN&(A|B))
XTnCsA coutb A nc1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnCsB nc1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnCpC coutb CIN nc2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnCpA nc2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnCpB nc2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTpCsA coutb A pc1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpCsB pc1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpCpC coutb CIN pc2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpCpA pc2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpCpB pc2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15

* SUM STAGE: sumb = !(A&B&CIN | coutb&(A|B|CIN))
XTnSsA sumb A ns3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnSsB ns3 B ns4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnSsC ns4 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnSpX sumb coutb ns5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnSpA ns5 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnSpB ns5 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTnSpC ns5 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTpSsA sumb A ps3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpSsB ps3 B ps4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpSsC ps4 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpSpX sumb coutb ps5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpSpA ps5 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpSpB ps5 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XTpSpC ps5 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15

* OUTPUT INVERTERS
XTnCo COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTpCo COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XTnSo SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTpSo SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS lexadd__fa_cmos28_1
