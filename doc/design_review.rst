Design review
=============

The plan was put to reviewers who had no part in it and were given only the
specification and the architecture. They worked concrete cases through it
(headroom, range and start-up at the worst corner, budgets recomputed) and
reported only faults they could show with a failing case. The architecture
carries every fix of the first review. Each row names the test or run that
covers it, or the part that will carry it where that part is not built yet.

First review
------------

The findings are those of the design review of the architecture, sections R1
to R11, restated here with their coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 32 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The first budget put an adder at one corner near 2 CPU-minutes. With
       36 transitions on a 7 x 7 grid at 0.24 to 0.29 s a transient it is 6 to
       12 CPU-minutes, and Release 2 at four corners needs 92 to 110 minutes on
       2 cores, past the specification's 60 minutes.
     - high
     - One transient measures every output that toggles, tables are 5 x 5, the
       maximum step is 10 ps (checked against 1 ps at one point), side states
       are screened at the grid corners with a full fallback, and a transient
       ceiling stops an oversized job list. The budget is in CPU-minutes with a
       2-core column (the architecture, sections Characterisation and Budgets).
     - ``make lib`` prints the transient count and ngspice CPU time of every
       cell and corner from build/char/summary.tsv, and CI runs it. The bar is
       the transient ceiling of 1000 a cell and corner (``CHAR_CEILING``),
       tested one over and at the limit in tests/test_char.py. The measured
       budget is in doc/characterisation.md, section Budget, and T1 of the
       third review gives the engine that brought it down.
   * - R2
     - The 4T XOR with A low and B falling at tt 25 C 1.8 V. X passes 50% of
       VDD but stops above the 20% threshold (0.36 V), and at ss_n40C_1v60 it
       stops above 50%. Failing the whole corner would leave no Liberty, and
       skipping the arc would be silent.
     - high
     - Each reduced-swing output states its swing in cell.json, and its slew
       thresholds sit on that swing. A threshold that is never crossed fails
       that arc at that corner only, is listed in signoff/pending, and the
       rest of the corner's Liberty is still written. Case 4 of the second
       review adds the scaling to VDD thresholds.
     - ``EdgeTiming.StallShortOfThresholdFails`` in ``char_test`` (5 mV short
       of 80% and of 20% fails, 5 mV past passes), and
       ``test_stall_fails_that_arc_and_keeps_the_rest`` in tests/test_char.py,
       where a stub ngspice stalls one edge and the rest of the Liberty is
       written. In ``make lib`` the 4T XOR at ss_n40C_1v60 has no X arc, and
       the arcs are listed in build/char and in signoff/pending. Case 4 of
       the second review no longer applies (see there).
   * - R3
     - At ss -40 C 1.6 V the 4T XOR's low is 0.91 V with 0.42 um pass pfets,
       0.87 V at 3.0 um and 1.06 V with hvt pass pfets. The A xnor B inverter
       switches at 0.77 to 0.79 V for any sizing tried, and sky130 has no 1.8 V
       high-threshold nfet, so the planned high-threshold inverter cannot be
       built.
     - high
     - No circuit fix exists. The levers are dropped, the pass pfets are
       pfet_01v8 and the inverter is skewed as far as it helps. The misses at
       ss_n40C_1v60 stand in signoff/pending with the measured cause, as a
       conflict between the specification's -40 C requirement and the device
       physics, and the corner is kept (the architecture, section The 4T XOR's
       weak low).
     - The schematic sizing sweep, ``sh doc/sizing/run_fa_hybrid16.sh``
       (doc/sizing.md). With the drawn sizes the 16T adder works at 28 of 45
       conditions and fails at ss -40 C 1.6 V, where X sits at 0.857 V against
       the xnor inverter's trip point of 0.787 V. signoff's logic check at
       ss_n40C_1v60 follows once the characteriser writes Liberty.
   * - R4
     - An nfet of 0.36/0.15 um written as sky130_fd_pr__nfet_01v8 has no model
       below 0.42 um, and Magic extracts it as
       sky130_fd_pr__special_nfet_01v8, so LVS fails on device kind and
       extraction writes nothing.
     - high
     - Below 0.42 um an nfet is special_nfet_01v8 in the schematic, as in the
       kit, every pfet is at least 0.42 um, and the generators refuse any other
       device.
     - ``Devices.RefusesNarrowPfet`` and ``Devices.NarrowNfetIsTheSpecialModel``
       in ``cells_test``, which refuse a 0.40 um pfet and name a 0.36 um nfet
       special_nfet_01v8, and LVS by ``signoff run`` of
       lexadd__fa_hybrid16_1, whose Tn3 and Tn4 are 0.36 um
       special_nfet_01v8 devices.
   * - R5
     - signoff reads the committed lib/, so a fault build that writes only
       build/lib changes no arc. Planted at tt the fault moves 25 C to
       ngspice's default of 27 C (about 0.3%), and rebuilding whole corner
       libraries inside the fault run costs 23 to 37 minutes on 8 cores.
     - high
     - Liberty is written per cell and corner and merged into the corner
       files. The fault build re-characterises lexadd__fa_cmos28_1 at
       ss_125C_1v60 only and merges it into lib/ in the copy, and must fail
       that cell's arcs at that corner (the architecture, section Faults).
     - The [[fault]] entry dropped_temperature in every ``signoff run``
       (tests/faults/dropped_temperature.patch). In its copy 19 of the 45 arcs
       items of lexadd__fa_cmos28_1 at ss_125C_1v60 fail, the first being
       leakage in state !A&!B&!CIN (0.85 pW against 98.5 pW), while the cell's
       171 items at the other three corners pass.
   * - R6
     - The first cell needs npc, licon.4, nsdm, psdm and hvtp rules to place
       its implant strips. The drc section of the Magic tech file has none of
       them, because Magic generates those layers, so the generator stops on a
       missing rule or a number gets typed in.
     - medium
     - lexadd-rules reads three kit sources: the drc section of the Magic tech
       file, the kit's KLayout deck, and the cifoutput section for the
       distances Magic grows the generated layers by.
     - ``rules_test``: one rule looked up from each of the three kit sources,
       and the regenerated table compared with the committed one.
   * - R7
     - At 0.8 V two kit buf_1 in series at ss -40 C give 0.11 V for a high and
       0.48 V for a low, and at tt one buf_1 takes 8.0 ns, longer than the
       5 ns half period at 100 MHz. Every cell, the kit's fa_1 included, would
       fail for the bench's reasons.
     - medium
     - Each run first checks that its drivers bring the cell's inputs within
       10% of the rails and reports a driver failure as a bench failure. The
       period is chosen for each supply from the drivers' own delay.
     - A study test at a corner where the drivers fail. Comes with the study
       issue, not built yet.
   * - R8
     - A CI step that fails only on a last line of SIGNOFF FAIL or ERROR passes
       a traceback, an out-of-memory kill or an empty log.
     - medium
     - The sign-off step passes only on exit status 0 and a last line of
       SIGNOFF PASS or SIGNOFF OPEN.
     - The ``signoff`` target of the Makefile, which ``.ci/run`` reaches
       through ``make test``. It reads both the exit status and the last line.
   * - R9
     - The characteriser wrote the Liberty area without reading the LEF, and
       the datasheets read signoff's figures, which exist only after
       ``signoff run`` (it empties its folder first and compares the rebuilt
       views).
     - medium
     - The Liberty area comes from the LEF. Datasheets are made from
       cell.json, the LEF, the Liberty and the project's own bench results, and
       are checked by regeneration in pytest.
     - lexadd-char takes the area from the SIZE line of build/lef/CELL.lef,
       and refuses a LEF without one. ``test_area_comes_from_the_lef`` in
       tests/test_char.py checks it on a made-up cell, and signoff's liberty
       check compares it with the other views at every corner. The
       datasheet regeneration comes with the datasheet issue, not built yet.
   * - R10
     - With only per-corner library targets, an edit to one cell
       re-characterises all eleven cells (23 to 27 minutes on 8 cores).
     - medium
     - Make targets per cell and corner, and sweeps that run one ngspice
       process per corner with alterparam and reset (about 0.1 s a point).
     - ``make CELL`` rebuilds and re-extracts one cell, and a cell is rebuilt
       only when its own sources, the shared layout code or the rule table
       change. The sizing sweeps in doc/sizing run one ngspice process per
       process corner with alterparam and reset. Liberty has one target a cell
       and corner (build/char/CELL/CORNER.lib), each ngspice process runs its
       transients with ``alter`` (third review, T1), and
       ``test_one_cell_edit_recharacterises_that_cell`` in tests/test_char.py
       asks make which targets an edit to one cell.json remakes.
   * - R11
     - A 4:2 compressor needs 160 transients a grid point against 24 for a
       full adder, 157 to 261 CPU-minutes at 7 x 7 and four corners, about the
       whole of Release 2.
     - medium
     - The budget states the count formula per cell, and the compressor and
       parity cells join CI only with a budget line of their own (the
       architecture, section Budgets).
     - The budget table, revised when those cells are planned. Not built yet.

Second review
-------------

A second pass over the plan and the specification raised four cases by reading
alone. We ran the shortest simulation that would show each one: one bench at
one corner, at schematic level with the kit's models and the kit's cell
netlists, one ngspice thread and a 10 ps maximum step. The 4T XOR in these
decks has pass pfets Tp1 and Tp2 of 0.42 um and series nfets Tn1 and Tn2 of
0.65 um, all 0.15 um long, and its inputs are driven by sky130_fd_sc_hd__buf_1.
The decks and their results are under doc/review and are rerun with
``sh doc/review/run.sh`` (about 25 s). All four cases held. Cases 2 and 4
touch the characteriser, which now carries them. The parts that cases 1 and 3
touch are not built yet, so their rules are written here and the cases stand
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 30 18

   * - Case
     - Where
     - Status
     - Fix or rule
     - Covered by
   * - 1. Power read on the cell's own VPWR misses pass-transistor cells,
       whose output charge comes through the inputs.
     - Study, power and PDP
     - Held. Over the twelve input transitions at 100 MHz (tt 27 C 1.8 V) the
       4T XOR's VPWR gives 0.44 fJ against 92 fJ for sky130_fd_sc_hd__xor2_1.
       Counting the energy drawn through the inputs, it is 76 fJ against
       193 fJ. Pending as plan:study:input-energy.
     - Power is the supply energy of the cell plus its input buffers, with the
       same kit buffers for every cell and reference row. The buffers'
       unloaded energy (75 fJ here) is reported apart. The output load
       buffers' energy is reported beside it, because a reduced swing leaves
       the next stage conducting (92 fJ against 38 fJ here).
     - Run ``input_energy``. The study's power tables come with the study
       issue, not built yet.
   * - 2. A transient that starts at A=B=0 from the DC operating point never
       sees the 4T XOR's weak low.
     - Characterisation, delay, leakage and swing benches
     - Held. From DC the node sits at 0.22 V (tt 27 C 1.8 V) and 0.45 V
       (ss -40 C 1.6 V), while 1 ns after one falling input it is 0.74 V and
       0.90 V. At ss the A xnor B inverter then reads 0.002 V instead of
       1.6 V, and at tt it draws 3.2 uA against 13 pA. Stepping from 11 to 00
       leaves -0.43 V (tt) and -0.33 V (ss), which a swing bench would pass.
     - A=B=0 is entered by one falling input, from 01 and from 10, and the
       measured edge is applied or the sample taken at a stated short time
       after it. The worst of the two entries is kept.
     - Run ``dc_entry``. lexadd-char enters such states this way (the
       ``entered_by_fall`` groups of cell.json), one signoff step before the
       measured edge, and keeps the worse entry. Leakage stays at the DC
       operating point with gmin 1e-15. The swing benches come with the
       datasheet issue, not built yet.
   * - 3. Per-arc tables add the stages of a pass chain separately, while
       each stage of the chain drives every stage after it.
     - Characterisation, pass inputs, and the routed block
     - Held. Eight transmission gates held on (nfet and pfet 0.42/0.15 um),
       each node loaded by an off gate and an inverter input, take 1323 ps
       rising and 595 ps falling from a kit buf_1 at tt 25 C 1.8 V. That is
       3.0 and 3.5 times eight single-stage delays at the buffer's slew, and
       1.9 and 2.7 times the sum with the slew handed from stage to stage.
       Pending as plan:block:pass-chain.
     - Each extracted 8-bit chain is simulated from a kit driver with every bit
       propagating and compared with OpenSTA. Kit buffers are placed where they
       disagree, and the datasheet states the longest unbuffered chain.
     - Run ``chain``. Comes with the block issue, the 16T adder and the
       comparator, not built yet.
   * - 4. A slew timed on the reduced swing is read under the library's VDD
       thresholds, so the next cell sees too fast an edge.
     - Characterisation, reduced-swing slew
     - Held. The 4T XOR's falling X (B falls, A low, tt 25 C 1.8 V) takes
       72 ps over 20% to 80% of its 1.06 V swing. Scaled by VDD over the swing
       it is 122 ps, a ratio of 0.59. Read directly on VDD thresholds the
       slope gives 84 ps near the top and 219 ps into the tail. X never
       reaches 20% of VDD (0.59 V after 10 ns), so a VDD-threshold slew is
       undefined.
     - Changed by a later probe (the architecture, section Characterisation).
       signoff times a reduced-swing slew on the trial's own swing once
       ``levels`` is set, and scaling by VDD over the swing failed its
       re-simulation everywhere, so the Liberty keeps the swing-relative
       time. The error OpenSTA makes with it is measured on the routed block,
       pending as plan:block:swing-slew.
     - Run ``swing_slew``. The routed block's comparison comes with the block
       issue, not built yet.

Notes on the runs:

- Case 2 found the DC start less clean than the case stated. The node settles
  at 0.22 V and 0.45 V rather than near 0 V, but the A xnor B inverter still
  gives a full high there, so the conclusion stands.
- Case 3 measures the chain from the buffer's output and hands the per-stage
  sum the buffer's real slew. Both choices favour the per-arc sum.
- Case 4 shows that the edge is far from a straight ramp. Every reading on VDD
  thresholds is slower than the swing-relative 72 ps.

Row template for standard-Vt cells
----------------------------------

Drawing the 16T adder changed the row template, so the change was put to a
reviewer who had no part in it, with the specification and the changed plan.
The first row is the failing case that led to the change. The others are the
reviewer's findings, each shown on scratch cells drawn with the project's own
row and stack code and checked with the kit's KLayout deck and Magic.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Every sky130_fd_sc_hd cell carries hvtp from y = 1.25 to 2.72 um.
       Where two of our standard-Vt cells sit diagonally between two kit
       cells in rows that share a rail, the two kit strips meet only at a
       corner, and signoff's abutment check fails hvtp.1 and hvtp.2. The 4T
       XOR passed alone because no placement put two of our cells on a
       diagonal.
     - high
     - A cell without hvt pfets draws an hvtp frame: a band one hvtp.1 tall
       centred on the top edge (2.53 to 2.91 um) and a column one hvtp.1 wide
       at each side edge (from 1.25 um). Standard pfet gates keep hvtp.4
       (0.18 um in the SkyWater Periphery Rules, section hvtp) from the frame
       and from the band of the flipped row above, so their diffusion ends at
       2.35 um and their gates stand 0.56 um from the cell edges. A hvt
       cell keeps the kit's strip.
     - signoff's abutment check in every ``signoff run``. The reviewer also
       built 425 tiles (our cells at every site offset between rows, beside
       taps, fill, decap and logic cells of the kit, flipped and plain). The
       kit's KLayout deck found no marker but at row ends that do not line
       up, where kit cells alone fail the same way.
   * - No deck checks hvtp.4 in a standard cell. The KLayout deck has only
       hvtp.1 and hvtp.2, and Magic's hvtp.4 names pfethvt, not the
       standard-cell scpfethvt. A stack drawn before the row skipped the
       generator's edge check and put a gate 0.02 um from the column.
     - medium
     - draw_stack refuses a pfet drawn before its row, and checks every pfet
       gate against the row's hvtp: a standard gate keeps hvtp.4 from it.
     - ``Stacks.PfetNeedsTheRowFirst``,
       ``Stacks.StandardPfetKeepsClearOfTheEdgeHvtp`` and
       ``Stacks.StandardPfetKeepsClearOfTheHvtpBand`` in ``cells_test``.
   * - A pfet's hvt flag was never compared with the row. An hvt pfet in a
       framed cell extracts as pfet_01v8, and a standard pfet under the
       kit's strip extracts as pfet_01v8_hvt.
     - low
     - An hvt gate must lie under the row's hvtp, and a standard gate keep
       hvtp.4 from it.
     - ``Stacks.PfetVtFollowsTheRow`` and
       ``Stacks.StandardPfetKeepsClearOfTheEdgeHvtp`` in ``cells_test``, and
       LVS against the schematic.
   * - A 2-site standard-Vt cell leaves 0.16 um between its hvtp columns,
       under hvtp.2.
     - low
     - draw_row refuses a standard-Vt cell narrower than two hvtp.1 and one
       hvtp.2 (1.14 um). No pfet fits such a cell with its 0.56 um edge
       clearance anyway.
     - ``Row.StandardVtCellNeedsRoomForItsHvtpFrame`` in ``cells_test``.
   * - The rule table wrote Magic's hvtp.4 as 0.36 um from hvtp to diffusion.
       It is the spacing between an hvt and a standard pfet device.
     - low
     - The table names it hvtp.4.devices, and the generator derives the
       0.18 um gate clearance as hvtp.4.devices less cif.hvtp.grow.
     - The rule table regeneration in ``make test`` and
       ``Stacks.StandardPfetKeepsClearOfTheEdgeHvtp``, which pins the
       clearance at 0.18 um.

The reviewer could not settle from the Periphery Rules whether the pfet of
hvtp.4 is its gate or its whole diffusion. The frame columns cover some
source and drain diffusion of the outermost pfets in the 4T XOR and the 16T
adder, but no gate. We read the rule as Magic's device check does, gate to
gate, and the reading is not confirmed.

Third review
------------

The characterisation engine changed after the first characterisation run, and
the changed plan went to a reviewer with no part in it, who worked concrete
cases with short ngspice runs on the project's own decks. The rows below are
the ones that the engine carries, T2 and F1 (stated swings that their
readers restore), which came with the swing repair, and F4 (weak highs behind
pass nfets), which came with the rising entry ahead of the first Release 2
cell that has such a node.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 32 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - Characterisation of the three cells took 44.7 CPU-minutes on a loaded
       machine and CI 2214 s on two cores, so eleven cells would need about
       100 minutes of CI. Each deck spent 9 to 11 CPU-seconds reading the
       models through a ``.lib`` line, and each ``reset`` 0.21 to 0.37 s.
     - high
     - Every deck includes its corner's model files directly, transients
       follow each other with ``alter`` and never ``reset``, and a long phase
       is split into decks that idle job slots take up
       (doc/characterisation.md, section Running ngspice).
     - The side-by-side runs of doc/characterisation.md, section Budget,
       after the entered states' wait moved to ngspice's own step (commit
       98c29d4): the three cells took 846.1 CPU-seconds against 2601.7
       (0.325; 0.327 over three runs of the new engine), and
       lexadd__fa_cmos28_1 at tt 78.1 against 271.0 (0.29). ``make lib``
       prints the totals in CI, and doc/characterisation.md gives the
       two-core stage times of ``.ci/run``.
   * - F2
     - Two loads of libngspice in one process share one circuit, and a
       second worker's circuit made the first worker's operating point run
       at 27 C instead of -40 C.
     - high
     - The shared library is not used. Every deck is run by ``ngspice -b`` in
       a process of its own, with the corner's ``.temp`` in the deck.
     - ``test_every_deck_ran_at_its_corner_temperature`` in
       tests/test_char.py reads every ngspice log of CI's own ``make lib``,
       where the twelve cell and corner jobs run at once, and requires each
       analysis at its corner's temperature.
   * - F3
     - ``alter`` on a misspelt name prints an error on stderr only, ngspice
       exits 0, and the next ``tran`` repeats the previous stimulus.
     - medium
     - stderr shares the deck's log, stdout is line-buffered so that each
       line follows the start marker of its transient, and any Error or
       Warning line fails the deck, naming the cell, corner, deck and
       transient.
     - ``test_failed_alter_fails_naming_the_transient`` in tests/test_char.py
       (a misspelt load and a non-increasing PWL time planted in one
       transient of a real deck), and ``Log.ComplaintNamesItsTransient`` in
       ``char_test``. A probe of the wait repair found that ngspice also
       drops an ``alter`` of a PWL of 500 points without a word; the
       measured input must now cross mid-supply within 1 ps of the time its
       PWL was written (``Measure.InputOtherThanItsPwlFails``).
   * - F5
     - Without ``reset``, the leakage block's gmin of 1e-15 stays set, and a
       later DC-started transient of the 4T XOR starts X at 0.021 V instead
       of 0.220 V.
     - medium
     - Leakage is a deck of its own and runs in its own process, so its gmin
       never reaches a transient deck.
     - ``test_dc_start_after_the_leakage_deck_matches_a_fresh_process`` in
       tests/test_char.py: X at A = B = 0 from the DC point reads 0.2202 V
       after the leakage deck, equal within 1 mV to a fresh process at
       ngspice's default gmin, against 0.0206 V at gmin 1e-15.
   * - T2
     - The 4T XOR stated its highest 0 as 1.0 V. At ss_n40C_1v60 its low is
       0.897 V in signoff's logic run, 0.23 V above the kit inv_1's switching
       point of 0.668 V, and logic passed there although no kit gate reads a
       0.
     - high
     - A stated level is one that every reader of the output restores within
       10% of its rail at every corner. X now states ``["0.38 * vdd",
       "vdd - 0.1"]`` in cell.json and signoff/lexadd.toml, with the kit's
       inv_1 and the D input of dfxtp_1, which registers X in lexadd_block,
       as its readers; the 0.38 is set by dfxtp_1's bound at ff_n40C_1v95
       (0.7588 V, 0.3891 VDD). Logic now fails where X's low lies above it:
       0.713 V at tt_025C_1v80 (0.684 V), 0.747 V at ff_n40C_1v95 (0.741 V)
       and 0.897 V at ss_n40C_1v60 (0.608 V), each pending with the measured
       level.
     - ``test_every_stated_swing_is_restored_by_its_readers`` in
       tests/test_readers.py, on the bench that ``make readers`` runs, and
       the XOR's logic rows of signoff/pending.
   * - F1
     - A bound at the switching point is still not read as a 0: with its
       input at 0.41 VDD, inv_1's output is 59% of VDD at ss_n40C_1v60 and
       71% at ff_n40C_1v95. In a ripple chain a COUT drives our own CIN
       inverter, which switches at 0.787 to 0.894 V.
     - high
     - bench/readers sweeps each reader at the four corners and reads the
       highest input that it restores within 10% of its rail, the lowest
       likewise, its switching point and its unity-gain points: inv_1 from
       the kit's netlist and the 16T adder's CIN inverter in the extracted
       cell. The rule takes the restoring bound, never the switching point.
     - ``test_highest_zero_five_millivolts_past_the_bound_at_one_corner_fails``
       and the other rule cases in tests/test_readers.py, and
       ``test_inverter_bounds_against_slow_ramps``, which reads inv_1's
       bounds at tt from slow input ramps as a second means.
   * - F4
     - A bare 4T XNOR in A = B = 1 sits at 1.60 V from the DC operating point
       at ss_125C_1v60 but at 0.92 V after A rises, and the entry rule covered
       only all-low states.
     - medium
     - States in which every input of an ``entered_by_rise`` group of
       cell.json is high are entered by one rising input, from each state in
       which that input alone is low (01 and 10 for two inputs), one step
       before the measured edge, and the worse entry is kept. The rising and
       falling entries share one path through lexadd-char, with the same
       screening, wait, stops and step check (Characterisation, section
       Method). A state that two groups hold fails on reading cell.json.
     - ``test_rising_entry_starts_at_the_weak_high`` and
       ``test_rising_entry_gives_the_tables_out_of_the_weak_high`` in
       tests/test_char.py, on a schematic 4T XNOR (tests/cases/char/xnor2_4t)
       at ss_125C_1v60. XN out of A = B = 1 starts at 0.87 V 2 ns after
       either rising input, against 1.60 V from the DC point, and the Liberty
       falls of XN out of that state differ from a DC-started run at every
       grid point while every other timing table is equal. ``Entry.*`` in
       ``char_test`` (the states each group holds, the entry waveforms, the
       worse entry in both orders) and
       ``CellInfo.EnteredByRiseNamesInputs`` in ``views_test``.

A second reviewer read the engine's code once it was written and ran it on
the extracted cells. One finding needed a fix.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 32 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - SIGTERM to lexadd-char while it held two borrowed job slots returned
       neither slot, and one run left an ngspice process behind. The outer
       make then runs short of slots for the rest of the build.
     - medium
     - While decks run, SIGINT, SIGTERM and SIGHUP wait in a signalfd. On one,
       lexadd-char ends its ngspice processes, gives its slots back and dies
       of the signal. ngspice starts with the signal mask lexadd-char had
       before.
     - ``test_stopped_job_gives_its_slots_back_and_ends_ngspice`` in
       tests/test_char.py.

Release 2 adders before layout
------------------------------

Before lexadd__fa_tgate20_1 and lexadd__fa_cpl32_1 were drawn, a reviewer with
no part in their design read their schematics, sizing notes (doc/sizing.md)
and layout plans against the row as drawn, the rule table and the kit's tech
LEF. Each finding came with a failing case: a distance taken from the plan's
own coordinates, or a short schematic run of the sizing decks with the chosen
widths at tt 25 C 1.8 V and ss -40 C 1.6 V (and the 20T carry chain at
ss -40 C 1.6 V and ff -40 C 1.95 V). The layouts were then drawn to fixed
plans, which stand in the generators' top comments; the first plans were
dropped.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2-T1
     - 20T: the planned pin pads of A, COUT, CIN and SUM stood 0.020 um from
       the met1 track that carried xor_ab from G5 to G10, against met1.2 of
       0.14 um, and no narrowing of that track left room for a router's via.
     - high
     - The mux gates' p halves reach xor_ab and xnor_ab by poly runs and
       their own contacts, so four met1 tracks serve and nothing runs between
       the top track and VPWR; A, CIN, COUT and SUM each get a met1 pad the
       size of a via's met1. The cell stays 16 sites.
     - signoff's drc, lef and routed items (lexadd_block routes the 20T
       ripple adder with no DRT violation)
   * - R2-T2
     - 20T: the rising carry leaves the Liberty's 1.5 ns slew range by the
       fourth bit of a ripple chain (1.86 ns at bit 3 and 4.26 ns at bit 7 at
       ss -40 C 1.6 V in the schematic chain; 1.53 and 2.08 ns at tt). No
       swept size helps.
     - high
     - Not fixed. The chain is measured on the routed block against OpenSTA
       (bench/chain, ``make chain``); kit buffers between stages and the
       longest unbuffered chain in the datasheet stay open with the 16T's.
     - plan:block:pass-chain in signoff/pending
   * - R2-T3
     - 20T: COUT pulses when it should hold. In 111 to 011 it falls to
       0.036 V and stays below 50% from 20 to 220 ps after A at tt, later
       than the slowest timed COUT edge; lexadd-char times only outputs that
       the function toggles.
     - medium
     - Not fixed. lexadd-char must check every output that should hold for a
       50% crossing and time or refuse it.
     - plan:char:held-output-pulse in signoff/pending
   * - R2-C1
     - 32T: four planned horizontal li1 runs (sum_bar, cout_inner, cout_bar,
       b_bar) crossed full-height li1 straps of other nets, which shorts them.
     - high
     - Replanned: each pass network keeps its two nodes in the middle of its
       strip and its sources at the ends; a cross-coupled gate takes a poly
       contact beside its node or reaches it by a poly run under the li1
       columns. No li1 run crosses another net's column.
     - signoff's lvs and drc items
   * - R2-C2
     - 32T: at the planned pitch a gate contact's li1 pad stood 0.045 um from
       the strap in the next column, against li.3 of 0.17 um, so 27 sites
       could not hold the cell.
     - high
     - The width is planned with the clearance: 0.18 um beside a strap, 0.26
       or 0.29 um beside another gate's pfet contact. The cell is 36 sites.
     - signoff's drc item
   * - R2-C3
     - 32T: COUT pulses to 1.48 V (92% of VDD) at ss -40 C 1.6 V on 000 to
       100, where it should hold low; it ends no later than the slowest timed
       COUT arc, but in a ripple chain it reaches the next CIN.
     - low
     - Not fixed; the check of R2-T3.
     - plan:char:held-output-pulse in signoff/pending

Both generators keep a poly contact 0.235 um from p diffusion, which Magic
holds (licon.9 with psdm.5a) and the rule table does not carry; each states
the figure as a constant with its source. Not checked by the reviewer: start-up
of the CPL restorer pairs from the DC point, CPL contention under 1.5 ns input
ramps, SUM pulses with two-input edges, and the 20T at ss_125C_1v60 and
ff_n40C_1v95 beyond its chain.

Faults filed against the released views
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Tables out of A = B = 0 held one wait; the cell after a long hold or a 10 ns clock was up to 2.75 times slower.
     - high
     - Tables hold the slowest of both.
     - bench/history
   * - L2
     - 32T: A to COUT rise slew at ff_n40C_1v95, 10 ps, 0.5 fF, 6.3% under a 1 ps run at the 5 ps step.
     - low
     - A step check halves the small-load step where it matters.
     - char_test, pytest
   * - L3
     - 16T: B to COUT rise slew out of A = B = 0, ss_125C_1v60, 10 ps, 0.5 fF: the table 10% under the cell after holds of 300 ns to 30 us.
     - low
     - Tables also hold entries 100 ns, 3 us and 100 us back.
     - bench/history, pytest
