# Sizing

## lexadd__xor2_4t_1

The paper's 4T XOR has its series nfets Tn1 and Tn2 wider than the pass pfets Tp1 and Tp2 (540 nm against 240 nm at 180 nm, Design of Low Power High Speed 16T CMOS Full Adder using CPTL Logic, section III). We start from that ratio and re-size for sky130.

| device | role | model | W (um) | L (um) |
|---|---|---|---|---|
| Tp1 | passes A to X, gate B | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| Tp2 | passes B to X, gate A | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| Tn1 | pulls X down, gate A | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |
| Tn2 | pulls X down, gate B | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 |

- The pass pfets are at the smallest width with a model. A wider pass pfet barely lowers the weak low (seven times the width gives 40 mV, the architecture's section The 4T XOR's weak low) and adds load to the inputs, which drive X through them.
- The pass pfets are pfet_01v8, because an hvt pass pfet raises the weak low by about 0.15 V.
- The paper's ratio would make the nfets 0.945 um. The n diffusion of the row holds 0.65 um in one finger under the kit's implant strips, and at 0.65 um the series pair already pulls X down about twice as fast as the pass pfet pulls it up. The wider pair gains 4 ps on the fall and costs 2 ps on the rise, so we keep one finger of 0.65 um.

Schematic run `sh doc/sizing/run.sh` (deck doc/sizing/xor2_4t.sp, tt 25 C 1.8 V, inputs driven by sky130_fd_sc_hd__buf_1, X loaded by sky130_fd_sc_hd__inv_1, delays from A at 50% to X at 50%):

| Tn1, Tn2 W (um) | X rise, B low (ps) | X fall, B high (ps) |
|---|---|---|
| 0.65 | 49.6 | 26.2 |
| 0.945 | 51.8 | 22.3 |

The edge on which X falls through the pass pfet alone (A or B falling with the other low) stops at the weak low and is not in this table. Its level is what the swing bench will state.
