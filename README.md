# lexadd

lexadd is a standard-cell library of full adders and XOR gates for sky130A, drawn on the sky130_fd_sc_hd row, together with a study that compares the adder topologies on extracted layout from -40 to 125 C. The cells abut the kit's own cells and are compared with them in area, delay and energy.

Every view is built from source. A C++17 core on Boost.Polygon (geom/) holds the shapes on the kit's named layers, takes its layer numbers and design rules from rules/sky130A.rules, and writes GDS, Magic .mag and LEF. The rule table is derived from the kit's Magic tech file, KLayout deck and layer properties by lexadd-rules (rules/). Each cell has a hand-written schematic, a layout generator and a cell.json under cells/CELL/.

## Cells

| cell | function | devices | pfets | sites | area (um2) |
|---|---|---|---|---|---|
| lexadd__xor2_4t_1 | X = A xor B, 4T XOR with a reduced-swing low, stated as 0.38 VDD (see below) | 4 | pfet_01v8 | 4 | 5.00 |
| lexadd__fa_hybrid16_1 | full adder, hybrid 16T (4T XOR, two inverters, four transmission gates) | 16 | pfet_01v8 | 15 | 18.77 |
| lexadd__fa_cmos28_1 | full adder, conventional 28T mirror adder | 28 | pfet_01v8_hvt | 17 | 21.27 |
| lexadd__fa_tgate20_1 | full adder, 20T transmission-gate adder (inverters and six transmission gates) | 20 | pfet_01v8_hvt | 16 | 20.02 |
| lexadd__fa_cpl32_1 | full adder, 32T complementary pass-transistor logic with cross-coupled pfet restorers and output inverters | 32 | pfet_01v8_hvt | 36 | 45.04 |

Sizes and the pfet choice of each cell are in doc/sizing.md.

The 4T XOR's X does not reach ground: it states its swing as a highest 0 of 0.38 VDD and a lowest 1 of VDD - 0.1 V (cell.json and signoff/lexadd.toml). 0.38 VDD is the highest input that its readers, the kit's sky130_fd_sc_hd__inv_1 and the D input of sky130_fd_sc_hd__dfxtp_1, restore within 10% of their rails at all four corners, from the readers bench (`make readers`, doc/characterisation.md, section Stated swings). Drive X into gates that restore such a level; the logic check fails X at the corners where its low is above 0.38 VDD (signoff/pending). At tt -40 C too X's low reaches 0.464 VDD, above every bound that its readers restore at the readers bench's corners, so they do not read it as a clean 0 there, nor at ss 27 C 1.6 V, which make swing does not run, and the 16T adder computes wrong sums at tt -40 C and at ss 27 C 1.6 V as well as at ss_n40C_1v60 (doc/sizing.md, section Working range). The kit's sky130_fd_sc_hd__fa_1 is 16 sites and 20.02 um2.

Cells sit on the sky130_fd_sc_hd row. A cell with hvt pfets carries the kit's hvtp strip. A cell with standard-Vt pfets carries an hvtp frame instead, a band along its top edge and a column at each side edge, so that it abuts kit cells in every arrangement of rows. Its pfet diffusion then ends 2.35 um up the row and its pfet gates stand at least 0.56 um from the cell edges (doc/design_review.rst, section Row template for standard-Vt cells).

## Commands

| command | what it does |
|---|---|
| `make` | builds every view (layout, LEF, Liberty, Verilog, datasheets), runs the writer proof and runs sign-off |
| `make test` | runs what CI runs: the C++ build and unit tests, every cell, extraction, characterisation, the readers, swing and history benches, the writer proof, the routed block, pytest and sign-off |

Other targets are `make cells`, `make proof`, `make views`, `make extract`, `make lib`, `make readers`, `make swing`, `make history`, `make datasheets`, `make chain`, `make block`, `make rules` and `make update-views`, which copies the rebuilt LEF, Liberty, Verilog and datasheets into the committed lef/, lib/, verilog/ and doc/datasheets/. `make CELL` (for example `make lexadd__fa_hybrid16_1`) rebuilds one cell's layout, writer proof, Verilog, extracted netlist and Liberty at each corner, and a cell is rebuilt only when its own sources, the shared layout code or the rule table change. Outputs go to build/.

## Datasheets

doc/datasheets/CELL.md is each cell's one-page datasheet: function and truth table, devices with their sizes and the reason for the pfet type, pins with capacitance and pass inputs, size beside the kit's nearest cell, delay and energy at tt at the middle grid point with two derived figures (worst delay, energy per addition), the arcs present at each corner, the table grid, and the stated swing of each reduced-swing node against the swing bench. lexadd-views writes it from cell.json, the schematic, the LEF, the Liberty of the four corners and build/swing/swing.tsv, never from signoff's report, and each section names the run that made its figures. `make datasheets` writes build/datasheets/, with a layout picture rendered by KLayout that the page links and that is not committed; `make update-views` copies the pages. tests/test_regenerate.py regenerates them (and the rule table) and fails on any difference, and tests/test_datasheet_figures.py compares the derived figures with a second ngspice run.

## Stated swings

A reduced-swing node states its swing in cell.json: the 4T XOR's X (also signoff's `levels`) and the 16T adder's inner node xor_ab, which is labelled in the adder's top cell. bench/swing holds one ngspice deck a node, which walks the inputs through every state and every entry into it and prints the node's highest 0 and lowest 1. signoff runs each deck as a [[bench]] with [[spec]] rows at -40 and 125 C at every corner, against the stated swing; `make swing` runs the same decks at -40 C, each corner's own temperature and 125 C for the datasheets and doc/block.md. The rows that miss are in signoff/pending with their measured levels.

## History bench

bench/history times every arc out of a state that one input enters (cell.json's `entered_by_fall` and `entered_by_rise`: A = B = 0 of the 4T XOR and the 16T adder, A = B = 1 of the 32T adder) after several histories, and compares each delay and full-swing slew with the committed Liberty: a long hold from the DC operating point and the measured edge one lexadd_block clock period (10 ns) after each entry at three grid points of every corner, and at the first grid point also holds a decade apart from 30 ns to 3 ms after each entry. `make history` runs it and fails on a table faster than the cell by more than 5% or 2 ps unless signoff/pending lists that miss as a `history:` row, and on a listed row that no longer misses.

## Routed block

block/ holds lexadd_block, four 8-bit ripple adders (16T, 28T, 20T and 32T) and the 4T XOR row between kit flip-flops, and its configuration for the OpenROAD flow scripts on sky130hd. `make block` runs the flow into build/block/ (about 2 minutes), and signoff's routed check judges its DRC and LVS. doc/block.md gives the block's figures, its timing, the 16T and 20T carry chains against OpenSTA (`make chain`) and the margins of the 4T XOR's low at the flip-flops it drives (`make swing`).

## Liberty

lexadd-char (char/) characterises the netlist that `signoff extract` writes, with ngspice and the kit's combined models, at the four corners of signoff/lexadd.limits.toml. Each cell and corner is its own target, build/char/CELL/CORNER.lib, and `make lib` merges them into build/lib/lexadd__CORNER.lib and prints the transient count, the ngspice CPU time and every arc that could not be measured. Tables are 5 input slews by 5 loads with the kit's thresholds. Under `make -jN` a cell and corner with a long phase borrows idle job slots and runs its ngspice decks on several workers, and its Liberty is the same whatever the number of workers. doc/characterisation.md gives the method, the measured budget and the arcs that are missing at each corner.

`make recharacterise CELL=NAME CORNER=NAME` runs one cell at one corner again and merges it into the committed lib/.

## Sign-off

Sign-off is the command `signoff`, installed on the machine, configured by signoff/lexadd.toml. Only a last line of SIGNOFF PASS is signed off. While items are open, a run may end in SIGNOFF OPEN, which CI accepts only when signoff exits 0 and every failing item is a row of signoff/pending. Any other ending fails CI.

signoff/pending lists every item that is not met yet, with its reason: signoff items that fail, and `plan:` rows for every cell, view, block, study item and fault of the specification that is not built yet.

## Tools the project needs

| tool | used for |
|---|---|
| signoff | sign-off of every cell and the library (DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the swing benches' spec rows and the routed block) |
| Magic (with the sky130A tech files under $PDK_ROOT) | the writer proof, which turns each .mag into GDS |
| KLayout Python module ($PYTHON_EXE) | the writer proof's XOR of the two GDS files, and the datasheets' layout pictures |
| ngspice | characterisation (lexadd-char), the readers, swing, history and carry chain benches (bench/), the datasheets' second simulation, the design review's probe decks in doc/review and the sizing benches in doc/sizing |
| cmake, g++, Boost, GoogleTest, nlohmann-json | the C++ core, generators and unit tests |
| OpenROAD flow scripts ($FLOW_HOME) with OpenROAD and Yosys | the routed block (`make block`) |
| OpenSTA (sta) | the carry chain's timing on our Liberty (`make chain`) |
| python3 with pytest | the Python tests in tests/ |

The kit is sky130A under $PDK_ROOT. signoff, Magic, KLayout, ngspice, OpenSTA and the OpenROAD flow scripts come with the machine, and the packages step does not install them.

## Packages

`make` and `make test` both begin with tools/packages.sh, which holds the one list of packages the project takes from Debian and PyPI and installs those that are missing. .ci/run calls the same step and then `make test`.

| source | packages |
|---|---|
| Debian (apt) | cmake, g++, make, libboost-dev, libgtest-dev, nlohmann-json3-dev, time, util-linux |
| PyPI (pip, for python3) | pytest |

apt needs root, so on a machine that lacks a Debian package the first `make` must run as root. When every package is present the step installs nothing and needs no root. A package that can't be had stops the step with its name.

The Liberty tests read lexadd-char's own output with regular expressions and the Verilog writer reads it with a small C++ reader, so liberty-parser is not on the list.
