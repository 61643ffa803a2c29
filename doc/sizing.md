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

## lexadd__fa_hybrid16_1

The 16T adder of Design of Low Power High Speed 16T CMOS Full Adder using CPTL Logic (section III) is the 4T XOR above with two inverters and four transmission gates. The XOR node X is A xor B, one inverter makes XNOR from X and the other makes CIN'. SUM takes CIN' when A and B differ and CIN when they are equal. COUT takes CIN when they differ and B when they are equal.

| device | role | model | W (um) |
|---|---|---|---|
| Tp1, Tp2 | XOR pass pfets | sky130_fd_pr__pfet_01v8 | 0.42 |
| Tn1, Tn2 | XOR series nfets | sky130_fd_pr__nfet_01v8 | 0.42 |
| Tp3 | XNOR inverter pull-up | sky130_fd_pr__pfet_01v8 | 1.0 |
| Tn3 | XNOR inverter pull-down | sky130_fd_pr__special_nfet_01v8 | 0.36 |
| Tp4, Tn4 | CIN inverter | sky130_fd_pr__pfet_01v8, sky130_fd_pr__nfet_01v8 | 0.65, 0.42 |
| Tn5, Tn7 | SUM and COUT gates, gate X | sky130_fd_pr__nfet_01v8 | 0.42 |
| Tn6, Tn8 | SUM and COUT gates, gate XNOR | sky130_fd_pr__nfet_01v8 | 0.42 |
| Tp5, Tp7 | SUM and COUT gates, gate XNOR | sky130_fd_pr__pfet_01v8 | 0.42 |
| Tp6, Tp8 | SUM and COUT gates, gate X | sky130_fd_pr__pfet_01v8 | 0.42 |

Every L is 0.15 um. The CIN inverter and the transmission gates were not swept.

### Testbench

- A, B and CIN come from ideal sources with 50 ps edges through sky130_fd_sc_hd__buf_1, as the paper's testbench buffers its inputs (section IV). SUM and COUT each drive a buf_1. X keeps its real loads because the whole adder is simulated.
- The inputs follow an Euler circuit of the 3-cube from A B CIN = 010, so each of the 24 single-input transitions happens once. The state A = B = 0 is entered four times, by a falling A or B from 010, 011, 100 and 101. It is never entered from the operating point, which leaves X near 0.2 V and hides the weak low.
- Each step is held 4 ns and sampled at its end. The logic passes when SUM and COUT are within 10% of VDD of the correct rail at the end of every step, which is the bound of signoff's logic check.
- X low is the highest level of X at the end of a step in A = B = 0, and XNOR low is the lowest level of XNOR there. The trip point is the switching point of a lone copy of the XNOR inverter (dc sweep, output equal to input).
- The worst delay is the larger of the SUM and COUT delays, each from 50% at the adder's input pin to 50% at its output, over every step in which that output toggles.
- One ngspice process runs each process corner and loops over temperature and supply with alterparam and reset. Five processes run at once.

The temperature option must be set after `reset`, because reset reloads the deck and with it the deck's temperature. The script checks that the loop's result for tt 125 C 1.8 V equals a fresh process that sets `.temp 125`, and it does to the last digit. In the same process X low moves from 0.687 V at 27 C to 0.499 V at 125 C, so the change takes effect.

### Choices

We swept both pass pfet types, WP3 of 0.42, 0.55, 0.65, 0.84 and 1.0 um, WN3 of 0.36 and 0.42 um, and Tn1 and Tn2 of 0.42 and 0.65 um (200 runs) at ss -40 C 1.6 V, sf -40 C 1.8 V, tt 27 C 1.8 V, ff -40 C 1.8 V (the cold edge of the working range) and ss 125 C 1.6 V. The command was `sh doc/sizing/run_fa_hybrid16.sh sweep`, and the results are in doc/sizing/fa_hybrid16_sweep.txt.

- The pass pfets are pfet_01v8. With pfet_01v8_hvt every one of the 20 variants fails at all five conditions, because X low rises by 0.06 to 0.20 V (0.813 V against 0.687 V at tt 27 C 1.8 V in the chosen design). With pfet_01v8 every variant passes at tt 27 C 1.8 V, ss 125 C 1.6 V and ff -40 C 1.8 V.
- WP3 is 1.0 um, the widest single finger. The trip point rises with WP3 at every condition (from 0.759 V at 0.42 um to 0.790 V at ss -40 C 1.6 V), and the worst delay falls (from 795 ps to 643 ps at tt 27 C 1.8 V, and from 3.29 ns to 1.09 ns at ff -40 C 1.8 V). The cost is more gate load on X, which then sinks more slowly. At ff -40 C 1.8 V the worst SUM error grows from 0.053 V to 0.113 V, inside the 0.18 V bound.
- WN3 is 0.36 um, which must be special_nfet_01v8. Against 0.42 um it raises the trip point at ss -40 C 1.6 V (0.790 V against 0.773 V) and cuts the worst delay at ss 125 C 1.6 V (540 ps against 581 ps). At ff -40 C 1.8 V it cuts the worst SUM error from 0.160 V to 0.113 V and the settling time from 3.63 ns to 2.32 ns. At tt 27 C 1.8 V the two differ by 1.4 ps. At sf -40 C 1.8 V the 0.42 um device gives the higher trip point (0.760 V against 0.698 V), but X low is 0.944 V and the adder fails there with either.
- Tn1 and Tn2 are 0.42 um. They are off in A = B = 0, where the worst delay arises, so the narrower pair only takes drain capacitance off X (643 ps against 652 ps at tt 27 C 1.8 V, 1089 ps against 1104 ps at ff -40 C 1.8 V). lexadd__xor2_4t_1 keeps 0.65 um for its own X fall.

### Working range

Schematic run `sh doc/sizing/run_fa_hybrid16.sh table` (deck doc/sizing/fa_hybrid16.sp, chosen design, all 45 conditions, results in doc/sizing/fa_hybrid16.txt):

| process | -40 C 1.6 V | -40 C 1.8 V | -40 C 1.95 V | 27 C 1.6 V | 27 C 1.8 V | 27 C 1.95 V | 125 C 1.6 V | 125 C 1.8 V | 125 C 1.95 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | fail | fail | fail | pass | pass | pass | pass | pass | pass |
| ss | fail | fail | fail | fail | pass | pass | pass | pass | pass |
| ff | fail | pass | pass | pass | pass | pass | pass | pass | pass |
| sf | fail | fail | fail | fail | fail | fail | fail | fail | fail |
| fs | pass | pass | pass | pass | pass | pass | pass | pass | pass |

The adder works at 28 of the 45 conditions: tt at 27 and 125 C, ss at 27 C from 1.8 V and at 125 C, ff everywhere but -40 C 1.6 V, and fs everywhere. No sf condition works. Of the characterisation corners, ss_n40C_1v60 is outside the range, while tt 27 C 1.8 V, ss 125 C 1.6 V and ff -40 C 1.95 V pass. Where the adder works it is slow, with a worst delay of 643 ps at tt 27 C 1.8 V and 1.30 ns at tt 27 C 1.6 V, both on SUM.

The failing conditions, with the levels in A = B = 0 and the largest error at the end of a step:

| condition | trip (V) | X low (V) | XNOR low (V) | worst error (V) | output, step | cause |
|---|---|---|---|---|---|---|
| tt -40 C 1.6 V | 0.755 | 0.794 | 0.297 | 1.593 | SUM, 010 to 000 | X above trip |
| tt -40 C 1.8 V | 0.848 | 0.792 | 1.534 | 0.819 | SUM, 101 to 001 | Tn5 on |
| tt -40 C 1.95 V | 0.913 | 0.822 | 1.824 | 0.449 | SUM, 101 to 001 | Tn5 on |
| ss -40 C 1.6 V | 0.790 | 0.860 | 0.020 | 1.600 | SUM, 001 to 000 | X above trip |
| ss -40 C 1.8 V | 0.889 | 0.885 | 0.805 | 1.757 | SUM, 011 to 001 | X at trip |
| ss -40 C 1.95 V | 0.962 | 0.887 | 1.881 | 1.030 | SUM, 011 to 001 | Tn5 on |
| ss 27 C 1.6 V | 0.837 | 0.737 | 1.587 | 0.726 | SUM, 011 to 001 | Tn5 on |
| ff -40 C 1.6 V | 0.715 | 0.714 | 0.696 | 1.450 | COUT, 101 to 001 | X at trip |
| sf -40 C 1.6 V | 0.613 | 0.926 | 0.000 | 1.600 | SUM, 011 to 001 | X above trip |
| sf -40 C 1.8 V | 0.698 | 0.944 | 0.006 | 1.800 | SUM, 101 to 001 | X above trip |
| sf -40 C 1.95 V | 0.759 | 0.956 | 0.032 | 1.946 | SUM, 101 to 001 | X above trip |
| sf 27 C 1.6 V | 0.644 | 0.793 | 0.027 | 1.596 | SUM, 101 to 001 | X above trip |
| sf 27 C 1.8 V | 0.726 | 0.814 | 0.126 | 1.772 | SUM, 101 to 001 | X above trip |
| sf 27 C 1.95 V | 0.789 | 0.831 | 0.426 | 1.878 | SUM, 101 to 001 | X above trip |
| sf 125 C 1.6 V | 0.689 | 0.610 | 1.352 | 0.367 | SUM, 101 to 001 | Tn5 on |
| sf 125 C 1.8 V | 0.772 | 0.646 | 1.583 | 0.265 | SUM, 101 to 001 | Tn5 on |
| sf 125 C 1.95 V | 0.838 | 0.667 | 1.746 | 0.259 | SUM, 101 to 001 | Tn5 on |

Every failure arises in A = B = 0, where X sits at the weak low that the pass pfets leave. There are two causes.

- X above the trip point, or within 5 mV of it. The XNOR inverter does not switch (XNOR stays at or below 0.81 V), so the gates on both sides of SUM and COUT conduct and the output follows the wrong input. At ss -40 C 1.6 V X low is 0.860 V against a trip point of 0.790 V, in line with the architecture's section The 4T XOR's weak low.
- X below the trip point but still at 0.61 to 0.89 V. XNOR switches, but X keeps Tn5 on. With CIN high, Tn5 pulls SUM toward CIN' = 0 against Tn6 and against Tp6, whose gate is also at X. This fight is lost at -40 C, at ss 27 C 1.6 V and at sf (fast nfet, slow pfet).

The 4 ns hold was checked with a 16 ns hold (doc/sizing/fa_hybrid16_hold16.txt, made by the same command). Every condition that passes at 4 ns passes again and settles at the same time, the slowest being ss 27 C 1.8 V at 3.02 ns after the source edge, and the script fails if this does not hold. Seven failing conditions pass with the longer hold because X keeps sinking through the pass pfets' subthreshold current (tt -40 C 1.8 and 1.95 V, ss 27 C 1.6 V, ff -40 C 1.6 V and sf 125 C). They settle 5.0 ns (ff -40 C 1.6 V) to 11.6 ns (tt -40 C 1.8 V) after the edge, well beyond the 3.02 ns of any working condition, so we count them as failing. The other ten still fail at 16 ns.

## lexadd__fa_cmos28_1

The 28-transistor mirror adder is the conventional CMOS adder of the same paper's comparison (section I). The carry stage makes COUTB, the sum stage reuses it to make SUMB, and two inverters drive the outputs. Pull-up and pull-down networks are mirrored. In the carry stage CIN drives the devices next to the output node, and in the sum stage COUTB does.

| stage | function | devices | nfet W (um) | pfet W (um) |
|---|---|---|---|---|
| carry | COUTB = !(A & B \| CIN & (A \| B)) | 10 | 0.42 | 0.65 |
| sum | SUMB = !(A & B & CIN \| COUTB & (A \| B \| CIN)) | 14 | 0.42 | 0.65 |
| output inverters | COUT = !COUTB, SUM = !SUMB | 4 | 0.65 | 1.0 |

The nfets are nfet_01v8 and every L is 0.15 um. The testbench is the one above, with the same sequence and 4 ns hold. Leakage is the mean VPWR current over the eight static input states, read at the dc operating point with gmin of 1e-15, times VDD.

Schematic run `sh doc/sizing/run_fa_cmos28.sh` (deck doc/sizing/fa_cmos28.sp, results in doc/sizing/fa_cmos28.txt):

| corner | worst delay, pfet_01v8 (ps) | worst delay, pfet_01v8_hvt (ps) | leakage, pfet_01v8 (pW) | leakage, pfet_01v8_hvt (pW) |
|---|---|---|---|---|
| tt_025C_1v80 | 239.0 | 290.3 | 783 | 0.43 |
| ss_n40C_1v60 | 410.5 | 555.4 | 0.126 | 0.089 |
| ss_125C_1v60 | 356.8 | 452.0 | 15300 | 27.3 |
| ff_n40C_1v95 | 173.2 | 205.6 | 152 | 0.123 |

SUM sets the worst delay at every corner. The logic passes with both types at all four corners, with every output within 1 mV of its rail at the end of each step.

We use pfet_01v8_hvt for every pfet of the cell. It costs 19% to 35% in delay and cuts the leakage by a factor of 1800 at tt_025C_1v80, 560 at ss_125C_1v60 and 1200 at ff_n40C_1v95. The kit's own cells use pfet_01v8_hvt too (sky130_fd_sc_hd__fa_1, __buf_1 and __inv_1 in the kit's SPICE), so the 28T adder matches the kit's fa_1 reference row in the study.
