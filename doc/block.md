# Routed block

lexadd_block (block/lexadd_block.v) puts the library's row cells into a block that the OpenROAD flow scripts place and route on sky130hd. Four 8-bit ripple adders, of lexadd__fa_hybrid16_1, lexadd__fa_cmos28_1, lexadd__fa_tgate20_1 and lexadd__fa_cpl32_1, add the same registered operands with the same registered carry in, and a row of eight lexadd__xor2_4t_1 takes their XOR. Every port is registered by the kit's sky130_fd_sc_hd__dfxtp_1, so every path is timed from clk, and each XOR output goes straight to the D pin of its register.

| port | direction | width |
|---|---|---|
| clk | input | 1 |
| a, b | input | 8 each |
| cin | input | 1 |
| sum_hybrid, sum_cmos, sum_tgate, sum_cpl | output | 8 each |
| cout_hybrid, cout_cmos, cout_tgate, cout_cpl | output | 1 each |
| x | output | 8 |

## Flow

`make block` runs the flow with block/config.mk: our LEF (lef/), the tt Liberty (lib/lexadd__tt_025C_1v80.lib) and the built GDS added as ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS, kit taps (sky130_fd_sc_hd__tapvpwrvgnd_1) and fill, OR_SEED 42 and NUM_CORES from the make job count. Every output goes under build/block/, and 6_final.odb and 6_final.gds are copied there for signoff's [routed].

- The structural netlist is kept as written. Our cells are in DONT_USE_CELLS, since ADDITIONAL_LIBS also reach ABC and the resizer, and synthesis leaves exactly 40 of our cells and 61 flip-flops.
- block/preserve.tcl marks our cells and their output nets dont_touch after the power grid is connected. Marked before it, a cell is skipped by the global connections (ODB-0383) and its supplies stay open without stopping the flow. The hook fails the flow if any of our cells has a supply pin with no net.
- The flow's own `make lvs` is not used. signoff judges DRC and LVS of 6_final.

## Results

The block routes with no detailed-routing violation, and signoff's routed check passes it: DRC in the kit's KLayout deck and Magic, and LVS of the routed layout (`signoff run signoff/lexadd.toml --only routed` on this tree). signoff does not check the block's timing, antennas or density.

Flow run of this tree in `.ci/run` on a clean clone of commit 79979d2 (two cores; the block stage, with the timing report, took 135 s of wall time; build/block/logs, 6_report).

| figure | value |
|---|---|
| die area | 6479 um2 (about 80.5 um by 80.5 um) |
| core area | 5107 um2, with a 4 um margin to the die edge |
| utilisation after routing | 57.9% (2959 um2 of cells before fill) |
| routed wire length | 3272 um |
| cells | 40 of ours, 61 dfxtp_1, port buffers, clock-tree cells and taps, then fill |

The 20T and 32T adders routed at their first run, with no change to their layouts: their generators give A, CIN, COUT and SUM met1 pads the size of a via's met1 (design review, section Release 2 adders before layout). Before they joined, with the Release 1 cells alone, the block was 63.255 um by 63.255 um (4001 um2) at 61.5% utilisation and 1626 um of wire.

Three changes were needed before the Release 1 block routed.

- Pin access on lexadd__fa_cmos28_1/A. A lay on li1 only, under the cell's own CIN, sumb and coutb met1 tracks, with no room for an mcon and its pad. The 28T generator now puts a met1 pad on A's last stub, widened towards the B pad, and narrows the coutb track to met1.1 over it, so that the pad takes the landing of a via to met2.
- Pin access on lexadd__fa_hybrid16_1. B was reachable only through its own met1 track, which the LEF listed as an obstruction; the LEF writer now lists the met1 that a pin reaches through mcon as part of the pin. COUT and SUM ran on li1 under four met1 tracks of other nets, whose widest gap was 0.435 um. Each now has a met1 pad between the low CIN track and the xor_ab track, and both tracks narrow to met1.1 beside the pads (a 0.615 um gap), so that a via to met2 fits. One CIN mcon moved onto a new li1 stub to keep clear of the SUM pad.
- Power straps at the die edge. With the flow's 1 um core margin, detailed routing ended with 3 met3 spacing faults between VDD and the side pins; a 4 um margin (CORE_MARGIN) clears them.

The 16T change moved its Liberty most where the xor node is weak: CIN to SUM rising with A equal to B at tt went from 965 ps to 328 ps at one grid point. At tt the largest changes of its other tables were 3.0% in fall delay, 6.3% and 4.7% in rise and fall slew, and 5.9% and 21.6% in rise and fall energy. The 28T changes moved its delays by under 1% and its energy by up to 1.2%.

## Timing

OpenSTA at tt_025C_1v80 on 6_final with its extracted parasitics (build/block/paths.txt, from block/paths.tcl, in the same run), from the launching edge at the cin register's clock pin, so each delay holds the register's clock to Q. The 16T's sum path is 0.47 ns longer than with the Liberty before its tables out of A = B = 0 held a long hold and one block period after the entry:

| adder | end point | delay (ns) | slack at 10 ns (ns) |
|---|---|---|---|
| lexadd__fa_hybrid16_1 | sum_hybrid_flop_7/D | 2.660 | 7.060 |
| lexadd__fa_hybrid16_1 | cout_hybrid_flop/D | 1.883 | 7.892 |
| lexadd__fa_cmos28_1 | sum_cmos_flop_7/D | 3.289 | 6.655 |
| lexadd__fa_cmos28_1 | cout_cmos_flop/D | 3.144 | 6.743 |
| lexadd__fa_tgate20_1 | sum_tgate_flop_7/D | 2.017 | 7.739 |
| lexadd__fa_tgate20_1 | cout_tgate_flop/D | 2.028 | 7.728 |
| lexadd__fa_cpl32_1 | sum_cpl_flop_7/D | 2.835 | 7.032 |
| lexadd__fa_cpl32_1 | cout_cpl_flop/D | 2.892 | 7.043 |

With the Release 1 adders alone the 16T took 1.908 and 1.590 ns and the 28T 3.160 and 3.014 ns: the cin register now drives bit 0 of four adders.

The 16T and 20T carries pass through a transmission gate at every bit, and each stage drives every stage after it, which their Liberty arcs cannot show. bench/chain (`make chain`, `chain.py spice --chain hybrid` or `--chain tgate`) simulates each chain as it sits in the block: eight extracted cells from the cin register's Q, with bit 0 of every other adder also on Q (the 28T, and the 32T and the other pass chain since they joined), every SUM and the last COUT on a dfxtp_1 D pin, and A and B held at 0x55 and 0xAA so that every bit propagates. OpenSTA times the block's own netlist (block/lexadd_block.v) with our Liberty and no wire parasitics. Delays run from Q at 50% of VDD (run of this tree, build/chain/NAME/chain.tsv):

| chain | carry | output | ngspice (ps) | OpenSTA (ps) | ngspice over OpenSTA |
|---|---|---|---|---|---|
| 16T | rise | bit 7 COUT | 2660.6 | 1070.1 | 2.49 |
| 16T | rise | bit 7 SUM | 2710.7 | 1174.1 | 2.31 |
| 16T | fall | bit 7 COUT | 1294.0 | 737.4 | 1.75 |
| 16T | fall | bit 7 SUM | 1443.8 | 823.4 | 1.75 |
| 20T | rise | bit 7 COUT | 2570.8 | 1119.3 | 2.30 |
| 20T | rise | bit 7 SUM | 2004.2 | 1148.4 | 1.75 |
| 20T | fall | bit 7 COUT | 1041.0 | 623.6 | 1.67 |
| 20T | fall | bit 7 SUM | 1323.0 | 755.1 | 1.75 |

- Bit by bit, ngspice over OpenSTA to each COUT is 3.47 falling to 2.49 rising and 1.52 to 1.75 falling on the 16T, and 3.40 to 2.30 rising and 1.33 to 1.67 falling on the 20T. Not even bit 0 lies within the arcs' 5%, so with the register as the driver the longest unbuffered chain that our Liberty times within 5% is no stage at all: Q itself, loaded by four bit-0 cells and the chains behind the pass inputs (27.9 fF by charge on the 16T's rising carry, 24.3 fF on the 20T's), has a slew of 507 and 474 ps.
- With the Release 1 block alone (Q loaded by the 16T and 28T only), the 16T chain took 2683.1 ps rising and 1209.5 ps falling to bit 7's COUT against OpenSTA's 997.1 and 711.1 ps (2.69 and 1.70).
- In the first run of the bench (before the 16T pin-access change), a rising carry took 370 to 420 ps a stage in ngspice from bit 0 to bit 5, against 65 to 146 ps in OpenSTA. Bit 0 charges the whole chain behind it (23.8 fF by charge, against the 7.5 fF of bit 1's CIN pin), and the register's hvt pull-up gives Q a slow tail.
- In that run a falling carry grew from 69 ps to 218 ps a stage by bit 4, where OpenSTA held about 98 ps.
- So our Liberty times an unbuffered 16T ripple carry 2.5 times too fast rising and 1.8 times falling, and the 20T's 2.3 and 1.7 times, far outside the arcs' 5%.
- The 32T's CIN is a pass input too (cell.json), and each stage of its chain loads the one before it as the 16T and 20T stages do, so its carry chain is expected to be slower on transistors than OpenSTA's figure on our Liberty. bench/chain has not timed it, and the 32T's 2.835 and 2.892 ns in the table above are OpenSTA's alone. Kit buffers between stages, and the longest unbuffered chain in the datasheet, stay open under plan:block:pass-chain. At tt the block still meets a 10 ns clock with the measured delays.
- The bench checks its first stage against the Liberty arc at the stage's measured slew and charge-matched load (tests/test_chain.py), and a run at a 2 ps maximum step, before the 28T load on Q was added, moved every delay by 0.4 ps or less.

## Reduced-swing drive

Each lexadd__xor2_4t_1 output drives the D pin of a dfxtp_1, whose first stage is an inverter (0.42 um hvt pfet, 0.42 um nfet). Its switching point and restoring bound come from the readers bench (bench/readers, doc/characterisation.md, section Stated swings), and X's highest 0 from the swing bench (bench/swing/xor2_4t_x.sp, `make swing`, at each corner's own temperature): the extracted XOR driven by two kit buf_1 and loaded by a dfxtp_1 D pin, the kit cells extracted by `signoff extract` as signoff's own benches take them, read 1.8 ns after each entry into A = B = 0.

| corner | X's highest 0 (V) | dfxtp_1 D switching point (V) | margin (mV) | restores a 0 up to (V) | margin (mV) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.743 | 0.7835 | +41 | 0.7388 | -4 |
| ss_n40C_1v60 | 0.898 | 0.6825 | -215 | 0.6607 | -237 |
| ss_125C_1v60 | 0.631 | 0.7250 | +94 | 0.6914 | +61 |
| ff_n40C_1v95 | 0.782 | 0.8235 | +42 | 0.7588 | -23 |

- At ss_n40C_1v60 X's weak low lies above the register's switching point, so the x registers capture a 1 after A = B = 0 is entered by a falling input. The block does not work at that corner, nor at tt -40 C, outside the four corners of this table: there X's low reaches 0.464 VDD (make swing), above every bound to which the register's input restores a 0 at these corners, and the 16T adder computes wrong sums in its schematic sweep (doc/sizing.md, section Working range), so neither the x registers nor the 16T sums are expected to be right.
- At tt_025C_1v80 and ff_n40C_1v95 the low lies below the switching point but 4 and 23 mV above the level the inverter restores to within 10% of its rail, so the master latch reads a 0 with less than a restored margin.
- With the kit's SPICE netlists of buf_1 and dfxtp_1 in place of the extracted ones (the bench of commit 8b9f129), X's highest 0 was 11 to 15 mV lower: 0.729, 0.886, 0.619 and 0.767 V.
- signoff's logic run, with its own drivers and loads, reads X's low at 0.713 V at tt, 0.897 V at ss_n40C_1v60 and 0.747 V at ff_n40C_1v95, 1 to 35 mV below the swing bench.
