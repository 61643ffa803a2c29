# Characterisation

lexadd-char (char/) writes the Liberty of each cell at each corner of signoff/lexadd.limits.toml. It simulates the netlist that `signoff extract` writes (build/extracted/CELL.spice) with ngspice and the kit's combined models, so that signoff's arcs check re-simulates the very circuit the tables came from. The cell's pins, functions and pass inputs come from cells/CELL/cell.json and its area from the SIZE line of build/lef/CELL.lef.

`make lib` builds build/char/CELL/CORNER.lib for every cell and corner, merges each corner into build/lib/lexadd__CORNER.lib and prints the totals of build/char/summary.tsv. `make update-views` copies the merged files to lib/, and signoff's rebuilt check compares the two. The Verilog models take their specify delays from the typical-corner Liberty (lexadd-views).

## Tables

| index | values |
|---|---|
| input slew, 20% to 80% (ns) | 0.01, 0.04, 0.15, 0.5, 1.5 |
| output load (pF) | 0.0005, 0.002, 0.008, 0.025, 0.07 |

The kit uses 7 by 7 tables. We use 5 by 5 so that the library fits the CI budget below. Delays are taken at 50% of VDD on input and output, slews from 20% to 80% of VDD, and the input is a straight ramp whose 20% to 80% time is the table's slew.

Each arc has a `when` that names the side states it covers (for example `B&!CIN | !B&CIN` for A to COUT), and each table holds the slowest of those states at every grid point. Delay and slew are each the largest over the states, because signoff checks them that way. A state entered by one input (below) is timed in more than one way, and the table holds the slowest way too.

## Method

- One transient applies one input edge in one side state and measures every output that toggles, so a full adder needs 24 transients at a grid point.
- Screening runs every side state at the four corners of the grid. The full grid runs only the states that are slowest in delay and in slew for each `when`, and all of its states where the slowest one changes between the four corners.
- States in which every input of an `entered_by_fall` group of cell.json is low (A and B of the 4T XOR and of the 16T adder) are timed in several ways: from the DC operating point, which stands for a hold of any length, and entered by one falling input, from each state in which that input alone is high (01 and 10 for two inputs), with the measured edge crossing mid-supply one block period (10 ns, lexadd_block's clock) after the entry's edge, and 100 ns, 3 us and 100 us after it (the longer holds). Both edges are ramps of the table's slew, so the wait from the end of the entry to the start of the measured edge is the hold less one ramp. Each table holds the largest delay over the ways and, apart, the largest slew. Every way runs at the four corners of the grid; the step check (see Accuracy) runs the DC start and one period alone, and the longer holds run at the step that it keeps.
- A longer hold stays in the tables of an entered state only where, at some corner of the grid, some output's delay or slew after it is slower than after the DC start and one period by more than a quarter of signoff's allowance (1.25% or 0.5 ps, whichever is larger), or fails. Elsewhere its runs leave the tables, which then hold the DC start and one period as before the longer holds came, within that quarter of every longer hold run. Where one way is the slowest in delay and in slew of every output at all four corners of the grid, only that way runs on the rest of the grid; otherwise the DC start, every entry one period before and the longer holds that stayed do, as with side states. The energy tables take the DC start and one period alone, unless a longer hold runs alone, so that the longer holds move timing tables only.
- States in which every input of an `entered_by_rise` group is high, such as a weak high behind pass nfets (A = B = 1 of the 32T adder), are timed in the same ways, entered by one rising input from each state in which that input alone is low. The deck names each entry (`entered by B rising`). A cell may name both keys. A state that two groups hold (two groups of one key, or a falling and a rising group over different inputs) cannot be entered by one input, so lexadd-char stops on reading such a cell.json.
- On a schematic 4T XNOR (tests/cases/char/xnor2_4t) at ss_125C_1v60, XN at A = B = 1 sits at 1.60 V from the DC operating point and at 0.94 V 10 ns after one rising input. There the DC start is the slower way: at slew 150 ps and 8 fF XN falls in 150.4 to 151.1 ps from it against 78.1 to 80.7 ps after an entry, with slews of 103.5 to 111.5 ps against 81.3 to 82.8 ps (`lexadd-char --grid-point 2,2`). In the full Liberty the delays of XN's falls out of A = B = 1 hold the DC start, within 0.5% of a run without the entry group, while their slews hold the entries' where those are slower, up to 1.44 times the DC start's at the slower input slews; every other timing table equals that run's (`test_rising_entry_gives_the_tables_out_of_the_weak_high`). The pin capacitances and XN's internal energy can differ from it, since pin capacitance is taken only in states that no group holds and the energy table takes the way with the largest delay in each state; the test compares timing tables only.
- A transient runs until every output has settled within 2% of VDD. One still moving in the last tenth of its window runs again with twice the window, at most three times.
- The maximum time step is 10 ps, and at the two smallest loads 5 ps or less, as a step check on each cell and corner sets it (see Accuracy). It holds over the whole run, except over most of the wait of an entered state (see Running ngspice).
- A reduced-swing output (`reduced_swing` in cell.json) is timed at 50% of VDD for its delay. Its slew is timed at 20% and 80% of its own swing, from the level before the edge to the level one step after the edge starts. The step is the larger of 2 ns and four delays plus five slews of the slowest arc at that grid point. The step and these slews depend on each other, so they are iterated until the step moves by less than 0.5 ps, and a run that ends before the step runs again past it.
- Leakage is read at the DC operating point of every input state with gmin 1e-15, and `cell_leakage_power` is their mean.
- Pin capacitance is the charge into the pin over VDD, for each edge, on the first grid point (10 ps, 0.5 fF) in every side state that starts from the DC operating point. On a pass input this includes the charge that goes on to the output.
- Internal energy is the supplies' energy less leakage, less the load's charge at VDD where the supplies carried it. The inputs' share of the load's charge is their charge less the measured pin's own, so a pass output charged through an input keeps its supply energy whole. A transient's energy is shared equally among the outputs that toggle in it.

### Waits the tables cover

The weak low behind an `entered_by_fall` state (X of the 4T XOR, xor_ab of the 16T adder) sits about a pfet threshold above ground just after the entry and sinks by subthreshold current, and reaches its DC level about a millisecond after the entry. The node between the two series nfets (mid of both cells) keeps the level that the entry left on it for hundreds of microseconds: near the rail after A falls, below ground after B falls. xor_ab and the 16T adder's mid after A falls (B = 0, CIN = 1, ramps of 250 ps, 0.5 fF; doc/review/hold_settle.txt, which gives the 4T XOR's X and mid too):

| corner | xor_ab, 10 ns | 1 us | 100 us | 1 ms | DC | mid, 100 us | mid, 1 ms |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.644 V | 0.349 V | 0.212 V | 0.220 V | 0.220 V | 0.639 V | 0.029 V |
| ss_n40C_1v60 | 0.816 V | 0.634 V | 0.451 V | 0.445 V | 0.445 V | 0.476 V | 0.028 V |
| ss_125C_1v60 | 0.508 V | 0.197 V | 0.048 V | 0.050 V | 0.050 V | 0.001 V | 0.000 V |
| ff_n40C_1v95 | 0.708 V | 0.448 V | 0.305 V | 0.309 V | 0.309 V | 0.624 V | 0.022 V |

An edge that lifts the weak low is slowest after a long hold, and an edge that the weak low holds back is slowest soon after the entry. On the extracted 16T adder at tt, slew 150 ps and 8 fF (`lexadd-char --grid-point 2,2 --entry-wait`, the wait being the time between the two edges' mid-supply crossings here, less one ramp):

| edge | 3 ns after the entry | 10 ns | 30 ns | DC operating point |
|---|---|---|---|---|
| CIN to SUM rise, A = B = 0 | 717.3 ps | 324.6 ps | 203.7 ps | 126.1 ps |
| A to SUM rise, B = CIN = 0 | 287.6 to 294.8 ps | 298.0 to 304.9 ps | 305.1 to 311.9 ps | 341.6 ps |

The ranges are the two entries, by A and by B falling. Between one period and the DC point an edge need not move monotonically. The 16T adder's B to COUT rising slew at ss_125C_1v60, slew 10 ps and 0.5 fF, is 239.5 ps 10 ns after either entry, 265.0 ps after 3 us and 251.6 ps from the DC point (the history bench), since xor_ab then sits between its two levels. So the tables hold the slowest of the DC start, one block period and the longer holds of 100 ns, 3 us and 100 us, as Method states, and cover an edge that comes at least one block period after the entry, wherever the figure between two neighbouring holds does not rise by more than the allowance above both. The history bench checks this at the first grid point after holds a decade apart from 30 ns to 3 ms, which lie between lexadd-char's holds but for 3 us. At the other grid points only lexadd-char's own holds stand. A table is then slower than the cell after most holds, by up to 2.6 times in the CIN to SUM row above (the DC point against one period). An edge sooner than one block period after the entry can be slower than the table: 717.3 ps 3 ns after the entry against the table's 324.6 ps here. A ripple adder gives such edges. Each bit's A and B change at the clock, but its CIN changes later in the same period, when the carry from the bits below arrives: in lexadd_block's 16T adder, bit 7's COUT rises 2660.6 ps after the cin register's Q with every bit propagating (doc/block.md). So a carry that ripples into a bit whose A or B has just fallen into A = B = 0 comes less than 3 ns after that entry, and its CIN to SUM edge can be slower than the table, as the 3 ns column above shows.

On this commit's Liberty a longer hold sets these tables, at some grid points each (`make lib`, compared with the Liberty before the longer holds):

| cell | corner | table | largest move | hold |
|---|---|---|---|---|
| lexadd__fa_hybrid16_1 | ss_125C_1v60 | B to COUT rise slew, when A&!CIN \| !A&CIN | 239.5 to 265.0 ps (10 ps, 0.5 fF) | 3 us |
| lexadd__fa_hybrid16_1 | tt_025C_1v80 | CIN to SUM fall delay, when !A&!B \| A&B | 335.1 to 363.1 ps (40 ps, 70 fF) | 100 ns |
| lexadd__fa_hybrid16_1 | ss_125C_1v60 | CIN to SUM fall delay, when !A&!B \| A&B | 553.3 to 579.0 ps (10 ps, 70 fF) | 100 ns |
| lexadd__fa_hybrid16_1 | ff_n40C_1v95 | CIN to SUM fall delay, when !A&!B \| A&B | 232.6 to 243.9 ps (10 ps, 70 fF) | 100 ns |
| lexadd__xor2_4t_1 | tt_025C_1v80 | A to X rise delay and slew, when !B | 22.24 to 23.16 ps, 46.86 to 47.40 ps (10 ps, 0.5 fF) | 100 us |
| lexadd__xor2_4t_1 | ff_n40C_1v95 | A to X rise delay and slew, when !B | 14.85 to 15.94 ps, 33.58 to 34.09 ps (10 ps, 0.5 fF) | 100 us |

Every other timing table is the one of the Liberty before. Power tables moved by 0.07% at most. The CIN to SUM fall has its own hump: at tt, slew 40 ps and 70 fF, the history bench run at that point with holds of 30 ns to 3 us gave 334.8 ps one period after either entry, 367.6 ps after 30 ns, 363.1 ps after 100 ns, 347.0 ps after 3 us and 333.9 ps from the DC point, against the table's 363.1 ps (`history.py run` with `points` and `hold_points` of [[1, 4]]). At slew 10 ps and 70 fF it peaks near 30 ns too: 592.9 ps against the table's 579.0 ps at ss_125C_1v60 and 244.8 ps against 243.95 ps at ff_n40C_1v95 (the same run at [[0, 4]] with holds of 30 ns to 300 ns). These lie inside the allowance but above the tables, since lexadd-char's first longer hold is 100 ns, and `make history` does not time holds at these points.

An arc edge that cannot be measured (a threshold never crossed, an output still moving after the last rerun) is left out of the Liberty, named in build/char/CELL/CORNER.failed and printed by `make lib`. The rest of the corner's Liberty is still written, and tests/test_char.py requires a signoff/pending row for every cell and corner that has such a file.

## Running ngspice

Every deck includes the model files of its corner directly: lexadd-char writes out the corner's section of the kit's sky130.lib.spice (its parameters and .include lines, with whole paths). ngspice spends 9 to 11 CPU-seconds reading the models through a `.lib` line, and about 0.4 s this way. The kit pairs its resistor and capacitor corners with typical transistors only, so a corner's `res` and `cap` of signoff/lexadd.limits.toml (high at the slow corners, low at the fast one) replace the section's nominal files. The cells have no resistor or capacitor devices, and the swap left every table byte-identical.

Within a deck the transients follow each other without `reset`. Before each `tran`, the deck sets the PWL of every input source and the load on every output with `alter` (`alter @va[pwl] = [ ... ]`, `alter csum = 8e-15`), so the circuit is parsed once. After writing its waveforms a transient destroys its plot, since plots kept in memory slowed the later transients of a deck by about 10%. A comment line above each transient names its edge, side state, entry, slew and load, and any deck reruns with `ngspice -b` in its run folder.

- Leakage is a deck of its own (leakage.sp), one operating point an input state with gmin 1e-15. It runs before the first phase. Every deck is its own ngspice process, so that gmin never reaches a transient.
- A phase is split into decks of at most 64 transients and of nearly equal length. The split depends on the phase's list alone (`--deck-transients` changes the length).
- Each target starts with its own job slot. Under `make -jN`, lexadd-char takes idle slots from make's jobserver while a deck of the phase waits, and gives each back as soon as no deck needs it, so that the slowest cell and corner does not set the wall time. Each slot is a worker with its own run folder (build/char/CELL/CORNER/workerN/), and each runs one ngspice process of one thread (`set num_threads=1` and OMP_NUM_THREADS=1). Outside make, or under make without a job count, lexadd-char uses one worker.
- The Liberty does not depend on the split. One job over one and over two workers gives byte-identical Liberty (`test_one_job_over_two_workers_gives_identical_liberty`), and so did decks of 16 and of 64 transients on lexadd__xor2_4t_1 at ss_n40C_1v60 (two lexadd-char runs with `--deck-transients`).
- A state entered by a falling or a rising input waits its hold less its ramp (7.5 to 9.98 ns for one block period) before its measured edge, and the cell only settles for most of it. Where the wait is longer than the measured window, its transient stops twice, at the first time points past two stop times (`stop when time > ...`, then `resume`): once the entry has had as long as the measured window to settle, and ten and a half steps before the measured edge. Between the two stops `nostepsizelimit` is set, so ngspice steps up to a fiftieth of the run; before the first and after the second the step is at most the maximum step, since ngspice reads its step limit again on every resume. Each stop is deleted once it has fired, since a condition on time stays true and would stop the run again at every later point. `stop when time = ...` holds only within three units in the last place: a run at the maximum step came within a breakpoint's tolerance of the first stop time but not within that (4T XOR, ff_n40C_1v95, slew 150 ps, 0.5 fF), never stopped there, and ran its measured edge at free steps, which the step check below caught. The measured input's source holds its level at the second stop time too, a breakpoint on which ngspice lands and from which it steps on from a small step, so the last step before the edge falls short and is cut to meet it, as in a run at the maximum step throughout. Resumed a whole number of steps before the edge, a slow edge ran at exactly the maximum step to the end of its window, landed 2e-21 s short of the stop and failed with "Timestep too small" (16T adder, A rise, slew 1500 ps, 70 fF, tt). lexadd-char fails any run with a step above the maximum step inside the measured window. An `op` before each such transient sets the circuit's time back to zero, because `stop` warns of a time that the previous transient has passed. `--wait max` runs every wait at the maximum step.
- A longer hold (100 ns to 100 us) runs the same way, with three differences. Its times are written to 15 digits instead of 10, its measured input has no breakpoint at the second stop, and wrdata writes 15 digits (`set numdgt=15`) instead of nine. With the breakpoint, holds of 30 us and 100 us failed with "Timestep too small" at the second stop (16T adder, ss_125C_1v60, slew 10 ps, 0.5 fF), and without it ngspice still lands on the stop's time; nine digits could not tell 5 ps steps apart 100 us into a run. The step check on the measured window holds for them too.
- The same free steps were tried on the settling of every window, from the point where every output had passed 98% of its swing. Delays and slews came out the same, but the supply charge of a 28T transient fell 1.2 to 1.5% short of a 1 ps run (against 0.02% at the maximum step), since the supply current still changes sign within tens of picoseconds there, and power tables moved by up to 8%. The settling stays at the maximum step.
- ngspice writes a misspelt `alter` target or a non-increasing PWL time on stderr only, exits 0 and runs the next `tran` on the previous stimulus. So stdout and stderr share the deck's log, stdout is line-buffered (`stdbuf -oL`) so that every line lands after the start marker of its transient, and any line with Error or Warning (or aborted, too small, singular, failed) fails the deck. The message names the cell, the corner, the deck and the transient.

Limits are counts. A job list that would take a cell and corner past `CHAR_CEILING` transients (1200) stops before it simulates. The longer holds took the 16T adder at tt to 1040 transients and the 32T adder to 1017 to 1074, past the 1000 of before. ngspice's own iteration limits (itl1 200, itl4 20) and its minimum time step end a stuck run. A failed ngspice process, a complaint in its log, a missing end mark, a missing output file, a garbled line or a waveform that ends before its window stops lexadd-char with the deck's name. None of these is read as a zero, and a failed deck stops the other workers of its job.

## Accuracy

On the extracted lexadd__fa_cmos28_1 at tt, slew 150 ps and load 8 fF, every edge and side state at a 10 ps step lies within 0.55 ps of a 1 ps run in delay and 0.74 ps in slew (36 output edges, `lexadd-char --grid-point 2,2 --max-step 1e-11` and `1e-12`, kept as a pytest).

On the extracted lexadd__fa_hybrid16_1 at tt, slew 150 ps and load 8 fF, the 16 output edges of states entered by a falling input, after a 20 ns wait, lie within 0.46% of a run at a 1 ps step throughout in delay (1.15 ps, CIN to SUM rising with A = B = 0) and 0.55% in slew (`lexadd-char --grid-point 2,2 --entry-wait 20e-9`, and the same with `--wait max --max-step 1e-12`, kept as a pytest that allows 1%). Those figures were taken before the longer holds; a 20 ns wait now runs as one (no breakpoint at the second stop, times to 15 digits), and the pytest passes on this commit, which shows only that it stays within 1%. A wait at the maximum step gave 0.36% and 0.54% on the same point, and a wait at ngspice's own step from the entry on (an earlier form of this engine, run the same way) gave 1.0% (2.5 ps) and 0.59%: the entry's own edge needs the maximum step, and the settling after it does not.

At the smallest loads the output edges last about 30 ps. There a 10 ps step left the slew 2 to 3 ps long against a 1 ps run, which failed signoff's 2 ps bound (ff_n40C_1v95, slew 40 ps, 0.5 fF). A 5 ps step brought it within 0.53 ps at a cost of about 30% on those transients, so the two smallest loads use it. Crossings are found on a monotone cubic through the samples, which took the remaining error at 10 ps from 3.0 ps to 2.0 ps on the same point.

A 5 ps step is not enough for every cell there. The 32T adder's A to COUT rise at ff_n40C_1v95, slew 10 ps and 0.5 fF, gave a slew of 52.48 ps at 5 ps against 55.71 ps at 1 ps, 1.16 times signoff's allowance, while its delay agreed. So lexadd-char checks the small-load step of each cell and corner before screening: it runs the first grid point (10 ps, 0.5 fF), whose edges are the fastest, at that step and at half of it, and while some delay or slew moves by more than half of signoff's allowance (5% or 2 ps) the step halves, at most three times, after which the cell and corner fails. The run at the step kept is that point's screening, and build/char/summary.tsv gives the step. On this commit the 32T adder at ff_n40C_1v95 and the 16T adder at tt_025C_1v80 run their small loads at 2.5 ps, and every other cell and corner at 5 ps with the tables of the run before. `test_cpl_first_point_against_one_picosecond` keeps the 32T's point against a 1 ps run.

The first grid point of every cell and corner at a small-load step of 5 ps and of 2.5 ps against 1 ps (`lexadd-char --grid-point 0,0 --max-step` 1e-11, 5e-12 and 2e-12), as the worst figure's share of signoff's allowance:

| cell | 5 ps, worst share | 2.5 ps, worst share |
|---|---|---|
| lexadd__xor2_4t_1 | 0.59 (B to X fall slew, ff_n40C_1v95) | 0.15 |
| lexadd__fa_hybrid16_1 | 0.72 (CIN to SUM rise delay with A = B = 0 entered, tt_025C_1v80) | 0.19 |
| lexadd__fa_cmos28_1 | 0.27 (A to SUM fall slew, ff_n40C_1v95) | 0.06 |
| lexadd__fa_tgate20_1 | 0.60 (A to COUT rise delay, ss_n40C_1v60) | 0.20 |
| lexadd__fa_cpl32_1 | 1.16 (A to COUT rise slew, ff_n40C_1v95) | 0.50 |

The check halves wherever the move between 5 and 2.5 ps is over half the allowance, which took in the 16T adder at tt (0.72 at 5 ps) besides the 32T adder at ff; the other cells stay within 0.60 of the allowance at 5 ps.

The history bench (bench/history, `make history`) times the tables out of entered states in decks of its own: a transient for each cell, corner and grid point with an instance for every edge, side state and history, and at the first grid point one more for each hold of history.toml (a decade apart from 30 ns to 3 ms after each entry), the models card by card, and crossings read linearly between samples. Run of this commit's `make history` on this commit's Liberty: no table of its 1302 rows (grid points 0,0, 2,2 and 4,4, the XOR and the 16T adder at three corners and the 32T adder at four) is faster than the cell by more than 5% or 2 ps. The closest is the 16T adder's CIN to SUM falling slew one period after either entry at tt_025C_1v80, slew 10 ps and 0.5 fF, 16.33 ps against 17.15 ps. The 16T adder's B to COUT rising slew at ss_125C_1v60, 10 ps and 0.5 fF, which missed by 10% before the longer holds, is 264.95 ps against the cell's 264.98 ps 3 us after the entry; among delays the closest is the 4T XOR's A to X rise at tt_025C_1v80, 10 ps and 0.5 fF, 30 us after B fell, 23.61 ps against 23.16 ps.

On a clean clone of commit 4d2582b (`.ci/run` on two cores), signoff passed 741 of the 753 arcs items, 77 of the 79 liberty items and 37 of the 41 logic items, as with the engine before it. The rest are in signoff/pending: 8 falling-slew items of the 4T XOR (at slew 1500 ps, and at ss_125C_1v60 slew 150 ps), 4 items of the 16T adder's CIN to SUM fall at ss_125C_1v60, where the table holds the state entered by a falling input, and the missing arcs and failing logic at ss_n40C_1v60 (R3).

## Missing arcs

| cell | corner | arcs missing | cause |
|---|---|---|---|
| lexadd__xor2_4t_1 | ss_n40C_1v60 | 4 of 8 (X fall, and X rise from the weak low) | X's weak low never falls through 50% of 1.6 V (R3) |
| lexadd__fa_hybrid16_1 | ss_n40C_1v60 | 14 of 18 (every arc from A or B, and CIN to SUM with A equal to B) | SUM or COUT never crosses 50% of 1.6 V with the xor node at its weak low (R3) |

Every other cell and corner has every arc.

## Stated swings

A reduced-swing output states its swing in cell.json (`swing`, a highest 0 and a lowest 1, each a number or an expression of vdd) and names the readers that must restore it (`readers`); signoff/lexadd.toml gives signoff's logic check the same swing as `levels`. A stated level is one that every reader restores: with its input at the highest 0 (or the lowest 1), the reader's output lies within 10% of VDD of its rail, at every corner. signoff takes one expression of vdd for every corner, so the most demanding corner sets it.

`make readers` runs bench/readers: one DC sweep a corner (0.5 mV steps, the kit's models through sky130.lib.spice, gmin 1e-15) of every reader in bench/readers/readers.toml, and build/readers/readers.tsv with, for each reader and corner, the highest input that it restores to its rail for a 0, the lowest likewise for a 1, its switching point (output equal to input) and its two unity-gain points. It then checks every stated swing against its readers and fails on a miss, as does tests/test_readers.py. Run of this commit's `make readers`:

| reader | corner | restores a 0 up to | restores a 1 from | switching point | unity gain, low and high side |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 0.7478 V (0.415 VDD) | 0.8363 V (0.465 VDD) | 0.7972 V | 0.696 V, 0.876 V |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | 0.6346 V (0.397 VDD) | 0.6930 V (0.433 VDD) | 0.6677 V | 0.614 V, 0.716 V |
| sky130_fd_sc_hd__inv_1 | ss_125C_1v60 | 0.7066 V (0.442 VDD) | 0.7755 V (0.485 VDD) | 0.7446 V | 0.659 V, 0.813 V |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | 0.7654 V (0.393 VDD) | 0.9025 V (0.463 VDD) | 0.8413 V | 0.706 V, 0.949 V |
| sky130_fd_sc_hd__dfxtp_1/D | tt_025C_1v80 | 0.7388 V (0.410 VDD) | 0.8176 V (0.454 VDD) | 0.7835 V | 0.683 V, 0.854 V |
| sky130_fd_sc_hd__dfxtp_1/D | ss_n40C_1v60 | 0.6607 V (0.413 VDD) | 0.7057 V (0.441 VDD) | 0.6825 V | 0.643 V, 0.729 V |
| sky130_fd_sc_hd__dfxtp_1/D | ss_125C_1v60 | 0.6914 V (0.432 VDD) | 0.7549 V (0.472 VDD) | 0.7250 V | 0.645 V, 0.788 V |
| sky130_fd_sc_hd__dfxtp_1/D | ff_n40C_1v95 | 0.7588 V (0.389 VDD) | 0.8708 V (0.447 VDD) | 0.8235 V | 0.693 V, 0.912 V |
| lexadd__fa_hybrid16_1/CIN | tt_025C_1v80 | 0.7950 V (0.442 VDD) | 0.9330 V (0.518 VDD) | 0.8674 V | 0.732 V, 0.981 V |
| lexadd__fa_hybrid16_1/CIN | ss_n40C_1v60 | 0.7498 V (0.469 VDD) | 0.8307 V (0.519 VDD) | 0.7872 V | 0.727 V, 0.858 V |
| lexadd__fa_hybrid16_1/CIN | ss_125C_1v60 | 0.8504 V (0.532 VDD) | 0.9488 V (0.593 VDD) | 0.8939 V | 0.798 V, 0.995 V |
| lexadd__fa_hybrid16_1/CIN | ff_n40C_1v95 | 0.7336 V (0.376 VDD) | 0.9374 V (0.481 VDD) | 0.8490 V | 0.658 V, 0.988 V |

- inv_1 is the kit's netlist, and its figures agree with the architecture's table to the millivolt. dfxtp_1/D is the input inverter of the kit's flip-flop (node a_381_47#, clock low), which registers each X in lexadd_block. The CIN reader is the 16T adder's CIN inverter (cinb) in the extracted cell, with A = B = 0 so that cinb drives nothing at DC; it reads the COUT before it in a ripple chain. Its switching points match the architecture's 0.787 to 0.894 V, but its restoring bounds (0.376 VDD at ff_n40C_1v95, 0.593 VDD at ss_125C_1v60) are looser than the architecture's 0.34 and 0.62 VDD, and we have not traced the difference. It also stands in for the adder's xnor inverter (Tp3, Tn3), which has the same devices and reads the inner node xor_ab.
- A second means checks tt: inv_1 under slow input ramps (2 us each way), read where its output crosses 90% and 10% of VDD and where it equals the input, lies within 2 mV of the sweep on both ramps (`test_inverter_bounds_against_slow_ramps`). The 0 and 1 bounds lie 88 mV apart there, so a swapped side fails.
- lexadd__xor2_4t_1's X states `["0.38 * vdd", "vdd - 0.1"]` with inv_1 and dfxtp_1/D as its readers. dfxtp_1/D's tightest bound is 0.3891 VDD at ff_n40C_1v95, so 0.38 VDD clears it by 18 mV there; inv_1 alone allowed 0.39 VDD. The lowest 1 clears every bound by 0.72 V or more.
- Where X's low lies above 0.38 VDD, signoff's logic fails, and those items are in signoff/pending with the measured level. In signoff's logic run (`signoff run signoff/lexadd.toml --only logic`) X's low with A = B = 0 entered by A falling is 0.713 V at tt_025C_1v80 and 0.747 V at ff_n40C_1v95, above the stated level though inside both readers' own bounds at those corners, and 0.897 V at ss_n40C_1v60, above every bound; X passes at ss_125C_1v60. The bound is never raised to pass, nor fitted to vdd corner by corner.
- The 16T adder's inner node xor_ab states `["0.37 * vdd", "vdd - 0.1"]` in cell.json (`inner_nodes`), with the CIN inverter's bounds as its reader: 0.3762 VDD at ff_n40C_1v95 sets 0.37. An inner node takes no `levels` key, since signoff's logic check judges ports only.

### Swing benches

Each reduced-swing node has a deck in bench/swing that walks the cell's inputs through every state and every entry into it, with A = B = 0 entered by each falling input, and prints the node's highest 0 and lowest 1 at the end of each step with the steps that gave them. signoff runs the decks as [[bench]] entries of signoff/lexadd.toml, and its [[spec]] rows hold the highest 0 over VDD and VDD less the lowest 1 to the stated swing at -40 and 125 C at every corner; tests/test_swing.py requires the rows' limits to equal cell.json. `make swing` runs the same decks at -40 C, each corner's own temperature and 125 C, with the kit cells extracted by `signoff extract` as signoff takes them, and its table feeds the datasheets, whose Stated swing sections give every level and margin. On this commit it agrees with `signoff sim` to the fourth digit.

| node | stated highest 0 | -40 C: tt, ss, ff (VDD) | 125 C: tt, ss, ff (VDD) | met at |
|---|---|---|---|---|
| lexadd__xor2_4t_1 X | 0.38 VDD | 0.464, 0.561, 0.401 | 0.322, 0.394, 0.244 | 125 C at tt and ff |
| lexadd__fa_hybrid16_1 xor_ab | 0.37 VDD | 0.488, 0.577, 0.409 | 0.341, 0.431, 0.269 | 125 C at tt and ff |

Both ss corners give the same two points once the temperature is set. The lowest 1 lies within 1 mV of VDD everywhere. The misses are in signoff/pending.

## Budget

The engine of commit c168741 (models through `.lib`, `alterparam` and `reset` before every transient) and the engine of commit 98c29d4 ran side by side on this machine (8 cores), each as `make -f doc/budget/engines.mk -j4 ENGINE=...` on the same extracted netlists, started together. The new engine ran three times over, one run after another (3 min 44 s, 3 min 53 s and 3 min 31 s of wall time), while the old one ran once (12 min 16 s), so the old engine ran alone for about its last minute. The figures are the ngspice CPU time that lexadd-char reports.

We ran them side by side because the machine's speed moved between runs an hour apart: the 28T adder at tt, whose engine did not change between 11a5c2b and 98c29d4, took 64.3 CPU-seconds in one `make lib` and 87.0 in a later run of the same binary, and the old engine took 2235.1 CPU-seconds at first and 2309.7 later (`make -f doc/budget/engines.mk -j8`, one engine after the other).

| cell | corner | transients, c168741 | CPU (s), c168741 | transients, 98c29d4 | CPU (s), 98c29d4, three runs | ratio of the first run | ratio of the mean |
|---|---|---|---|---|---|---|---|
| lexadd__xor2_4t_1 | tt_025C_1v80 | 250 | 82.4 | 229 | 30.4, 28.3, 26.8 | 0.37 | 0.35 |
| lexadd__xor2_4t_1 | ss_n40C_1v60 | 134 | 72.1 | 134 | 31.4, 30.6, 26.9 | 0.44 | 0.41 |
| lexadd__xor2_4t_1 | ss_125C_1v60 | 310 | 110.6 | 281 | 46.7, 45.4, 39.9 | 0.42 | 0.40 |
| lexadd__xor2_4t_1 | ff_n40C_1v95 | 250 | 85.8 | 208 | 23.5, 25.3, 18.0 | 0.27 | 0.26 |
| lexadd__fa_hybrid16_1 | tt_025C_1v80 | 714 | 371.4 | 630 | 102.3, 117.8, 116.5 | 0.28 | 0.30 |
| lexadd__fa_hybrid16_1 | ss_n40C_1v60 | 204 | 94.9 | 204 | 42.9, 46.8, 39.3 | 0.45 | 0.45 |
| lexadd__fa_hybrid16_1 | ss_125C_1v60 | 672 | 365.0 | 588 | 103.8, 116.3, 112.8 | 0.28 | 0.30 |
| lexadd__fa_hybrid16_1 | ff_n40C_1v95 | 649 | 349.9 | 544 | 86.0, 107.5, 97.9 | 0.25 | 0.28 |
| lexadd__fa_cmos28_1 | tt_025C_1v80 | 474 | 271.0 | 474 | 78.1, 85.4, 78.7 | 0.29 | 0.30 |
| lexadd__fa_cmos28_1 | ss_n40C_1v60 | 495 | 269.5 | 495 | 113.1, 108.4, 95.6 | 0.42 | 0.39 |
| lexadd__fa_cmos28_1 | ss_125C_1v60 | 474 | 257.3 | 474 | 101.3, 95.6, 86.4 | 0.39 | 0.37 |
| lexadd__fa_cmos28_1 | ff_n40C_1v95 | 516 | 271.8 | 516 | 86.6, 86.1, 77.2 | 0.32 | 0.31 |
| total | | 5142 | 2601.7 | 4777 | 846.1, 893.5, 816.0 | 0.325 | 0.327 |

- The first run of the new engine, the one that ran alongside the old one from the start, took 0.325 of the old CPU time, and the mean of the three 0.327; the second took 0.343. lexadd__fa_cmos28_1 at tt took 0.29 (78.1 against 271.0 CPU-seconds).
- The 28T adder and the 4T XOR spent most of their old time loading models and resetting.
- In these runs the 16T adder's entered states waited one signoff step before the measured edge, 9 to 44 ns at tt, set by the cell's own A to SUM rise. Running that wait at ngspice's own step (see Running ngspice) took the 16T adder from 0.45 to 0.49 of the old engine's time (engine of 11a5c2b) to 0.25 to 0.45.
- The corners with failing arcs (ss_n40C_1v60) gain least, since their failing edges run to the end of their longest windows.
- A larger step at the two largest loads was tried and dropped. At 40 ps for 70 fF the 16T adder's delays and slews moved by up to 3.4% from a 1 ps run (55 ps of delay at slew 10 ps, tt, by `lexadd-char --grid-point 0,4 --max-step`), against 0.3% with the 10 ps step, which would spend most of signoff's 5%. Free steps over the settling of every window were tried too and dropped (see Running ngspice).

At the mean rates of these runs the 16T adder costs 6.1 CPU-minutes over its four corners, the 28T adder 6.1 and the 4T XOR 2.1. Six adders at that cost and the comparator slice and four XOR cells at the 4T XOR's come to about 47 CPU-minutes on this machine as it ran that afternoon, against the architecture's 40, or about 23 minutes of characterisation on two cores.

`.ci/run` on a clean clone of commit 3e76e05, with an empty HOME and `taskset -c 0,1` (two cores), passed in 1181 s and ended SIGNOFF OPEN with the same open items as before (arcs 741 of 753, liberty 77 of 79, logic 37 of 41). The same run on a clean clone of c168741 took 2214 s. Helpers ran on the other six cores of the machine during the 3e76e05 run.

| stage | two cores, c168741 (s) | two cores, 4d2582b (s) | two cores, 3e76e05 (s) |
|---|---|---|---|
| packages, C++ build and unit tests | 132 | 121 | 136 |
| cells, extraction, views and writer proof | 11 | 11 | 10 |
| characterisation | 1443 | 508 | 469 |
| pytest | 205 | 223 | 271 |
| signoff (of which the two faults) | 423 (358) | 319 (246) | 294 (218) |
| total | 2214 | 1183 | 1181 |

The characterisation stage of the 3e76e05 run took 4777 transients in 14.9 ngspice CPU-minutes. pytest's slowest tests there are the 16T adder's entered states against a 1 ps run (53 s), the split over workers (29 s) and the 28T adder's 10 ps against 1 ps comparison (26 s).

`.ci/run` on a clean clone of commit 8021427 (the entered states' longer holds), with an empty HOME and `taskset -c 0,1`, passed in 2839 s and ended SIGNOFF OPEN with 37 rows of signoff/pending. Its stages took 156 s to build, 1317 s to characterise (13290 transients, 42.3 ngspice CPU-minutes: the 32T adder 19.9, the 16T 9.9, the 28T 5.2, the 20T 4.6 and the 4T XOR 2.7), 98 s for the readers, 341 s for the history bench, 104 s for the block, 458 s for pytest and 346 s for signoff. The run of 79979d2, before the longer holds, took 1194 s to characterise (11819 transients, 38.3 CPU-minutes) and 231 s for the history bench. At these costs the eleven cells would need about 73 CPU-minutes of characterisation, the 14T and 24T adders at the 16T's and the comparator slice and three more XOR cells at the 4T XOR's, about 37 minutes on two cores: over the architecture's 40 CPU-minutes, and signoff/pending keeps the row plan:budget:characterisation until the screening changes.

The estimate below is the one made with three cells, before the 20T and 32T adders and the longer holds. With eleven cells and the routed block the same stages would take about 2 minutes to build, about 23 minutes to characterise, 8 minutes for the block (the architecture's budget), about 5 minutes of pytest and 9 to 10 minutes of signoff with four faults, about 48 minutes in all on two cores. That fits the specification's 60 minutes with little to spare, and the characterisation share is the first to watch as the Release 2 cells land.


### Release 2 adders

`make lib` on this tree, with the 20T and 32T adders added, on six cores shared with other runs (build/char/summary.tsv; CPU figures move by up to a third with the machine's load, see above):

| cell | tt_025C_1v80 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | total |
|---|---|---|---|---|---|
| lexadd__fa_tgate20_1, transients / CPU (s) | 558 / 73.0 | 507 / 83.9 | 570 / 76.0 | 579 / 70.3 | 5.1 CPU-minutes |
| lexadd__fa_cpl32_1, transients / CPU (s) | 561 / 140.3 | 582 / 193.7 | 561 / 178.7 | 624 / 165.8 | 11.3 CPU-minutes |

The five cells took 9340 transients and 29.8 ngspice CPU-minutes. The 32T adder costs twice the 20T's for about the same transient count, because its states with A = B = 1 are entered by a rising input (`entered_by_rise`) and waited one signoff step before the measured edge in that run. No arc of either cell failed at any corner.

Timing the entered states from the DC operating point as well as one block period after each entry adds transients to the three cells that have them, and the small-load step check (see Accuracy) adds a run or two of the first grid point to every cell and corner. Two `make lib` runs on six cores of this machine (build/char/summary.tsv): the first with the entered states' ways and a helper's benches on the other two cores, the second with the step check too and a CI run on the other two cores, which took about twice the first run's ngspice CPU time for the same transients of the 28T adder, so its CPU column is not comparable.

| cell | transients, entered states' ways | CPU-minutes | transients, with the step check | CPU-minutes |
|---|---|---|---|---|
| lexadd__xor2_4t_1 | 1124 | 1.5 | 1172 | 2.8 |
| lexadd__fa_hybrid16_1 | 2532 | 4.8 | 2712 | 9.2 |
| lexadd__fa_cmos28_1 | 1959 | 3.8 | 2055 | 6.9 |
| lexadd__fa_tgate20_1 | 2214 | 3.6 | 2310 | 6.2 |
| lexadd__fa_cpl32_1 | 3390 | 9.9 | 3570 | 19.2 |
| total | 11219 | 23.7 | 11819 | 44.3 |

The 28T and 20T adders have no entered state, and their Liberty is byte-identical to the run before both changes.
