SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

BUILD ?= build
CMAKE_BUILD := $(BUILD)/cmake
JOBS ?= $(shell nproc)
CONFIG := signoff/lexadd.toml
LIMITS := signoff/lexadd.limits.toml
CELLS := lexadd__xor2_4t_1 lexadd__fa_hybrid16_1 lexadd__fa_cmos28_1 lexadd__fa_tgate20_1 lexadd__fa_cpl32_1
CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' $(LIMITS))
TYPICAL := tt_025C_1v80

# Transients a cell may run at one corner; a job list over this stops before simulating
CHAR_CEILING ?= 1200

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
PROOFS := $(CELLS:%=$(BUILD)/proof/%.txt)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
CHARACTERISED := $(foreach cell,$(CELLS),$(CORNERS:%=$(BUILD)/char/$(cell)/%.lib))
LIBERTY := $(CORNERS:%=$(BUILD)/lib/lexadd__%.lib)
READERS := $(CORNERS:%=$(BUILD)/readers/%.tsv)
SWINGS := $(CORNERS:%=$(BUILD)/swing/%.tsv)
DATASHEETS := $(CELLS:%=$(BUILD)/datasheets/%.md)
PICTURES := $(CELLS:%=$(BUILD)/datasheets/%.png)

.PHONY: all packages tools unit rules cells proof views datasheets extract lib recharacterise readers swing chain history update-views pytest signoff test clean FORCE $(CELLS)

# Outputs of pattern rules (.mag files among them) are kept between runs, so
# that an edit to one cell rebuilds that cell only
.SECONDARY:

all: packages views proof signoff

# PACKAGES
# Debian and PyPI packages the project uses; only missing ones are installed
packages:
	tools/packages.sh

# TOOLS
# A cell added to cells/CMakeLists.txt needs a new configure before its program exists
$(CMAKE_BUILD)/CMakeCache.txt: CMakeLists.txt $(wildcard */CMakeLists.txt) | packages
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	touch $@

tools: $(CMAKE_BUILD)/CMakeCache.txt
	flock $(CMAKE_BUILD)/build.lock cmake --build $(CMAKE_BUILD) -j $(JOBS)

unit: tools
	cd $(CMAKE_BUILD) && ctest --output-on-failure -j $(JOBS)

# cmake decides whether a program is out of date; its time stamp moves only when relinked
$(CMAKE_BUILD)/%: FORCE | $(CMAKE_BUILD)/CMakeCache.txt
	flock $(CMAKE_BUILD)/build.lock cmake --build $(CMAKE_BUILD) --target $(notdir $@) -j $(JOBS)

# Sources behind every layout program and behind lexadd-views
GEOM_SOURCES := $(wildcard geom/src/*.cpp geom/include/lexgeom/*.hpp)
LAYOUT_SOURCES := $(GEOM_SOURCES) $(wildcard cells/common/*.cpp cells/common/*.hpp) cells/CMakeLists.txt
VIEWS_SOURCES := $(GEOM_SOURCES) $(wildcard views/src/*.cpp views/src/*.hpp) views/CMakeLists.txt
CHAR_SOURCES := $(wildcard char/src/*.cpp char/src/*.hpp) char/CMakeLists.txt views/src/cell_info.cpp views/src/cell_info.hpp \
  views/src/function.cpp views/src/function.hpp

# RULE TABLE
rules: $(CMAKE_BUILD)/rules/lexadd-rules
	mkdir -p $(BUILD)/rules
	$< --pdk sky130A --out $(BUILD)/rules/sky130A.rules
	diff -u rules/sky130A.rules $(BUILD)/rules/sky130A.rules

# CELLS
cells: $(GDS)

# A cell is rebuilt only when its own layout.cpp, the shared layout code or the
# rule table changes
$(BUILD)/gds/%.gds $(BUILD)/mag/%.mag $(BUILD)/lef/%.lef: cells/$$*/layout.cpp $(LAYOUT_SOURCES) rules/sky130A.rules | $(CMAKE_BUILD)/CMakeCache.txt
	flock $(CMAKE_BUILD)/build.lock cmake --build $(CMAKE_BUILD) --target lexadd-layout-$* -j $(JOBS)
	$(CMAKE_BUILD)/cells/lexadd-layout-$* --rules rules/sky130A.rules --out $(BUILD)

# One cell alone: make lexadd__fa_cmos28_1
$(CELLS): %: $(BUILD)/gds/%.gds $(BUILD)/proof/%.txt $(BUILD)/verilog/%.v $(BUILD)/extracted/%.spice $(foreach corner,$(CORNERS),$(BUILD)/char/$$*/$(corner).lib)

proof: $(PROOFS)

$(BUILD)/proof/%.txt: $(BUILD)/gds/%.gds $(BUILD)/mag/%.mag tools/writer_proof/writer_proof.sh tools/writer_proof/magic_gds.tcl tools/writer_proof/compare.py
	tools/writer_proof/writer_proof.sh --build $(BUILD) $*

# EXTRACTION
extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $*

# CHARACTERISATION
# One target a cell and corner, so that an edit to one cell re-characterises that cell only.
# Under make -j a target borrows idle job slots for its long phases, one ngspice process and
# one run folder a slot.
define CHARACTERISE
$(BUILD)/char/$(1)/$(2).lib: $(BUILD)/extracted/$(1).spice $(BUILD)/lef/$(1).lef cells/$(1)/cell.json $(LIMITS) $(CHAR_SOURCES) | $(CMAKE_BUILD)/CMakeCache.txt
	flock $(CMAKE_BUILD)/build.lock cmake --build $(CMAKE_BUILD) --target lexadd-char -j $(JOBS)
	$(CMAKE_BUILD)/char/lexadd-char --cell cells/$(1)/cell.json --netlist $(BUILD)/extracted/$(1).spice --lef $(BUILD)/lef/$(1).lef \
	  --limits $(LIMITS) --corner $(2) --out $$@ --run $(BUILD)/char/$(1)/$(2) --max-transients $(CHAR_CEILING)
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call CHARACTERISE,$(cell),$(corner)))))

$(BUILD)/lib/lexadd__%.lib: $(foreach cell,$(CELLS),$(BUILD)/char/$(cell)/$$*.lib)
	$(CMAKE_BUILD)/char/lexadd-char --merge --out $@ $^

$(BUILD)/char/summary.tsv: $(CHARACTERISED)
	{ printf 'cell\tcorner\ttransients\tngspice_cpu_s\tfailed_arcs\tsmall_load_step_ps\n'; cat $(CHARACTERISED:.lib=.tsv); } > $@

lib: $(LIBERTY) $(BUILD)/char/summary.tsv
	@awk -F '\t' 'NR > 1 { transients += $$3; cpu += $$4; failed += $$5 } \
	  END { printf "characterisation: %d transients, %.1f ngspice CPU-minutes, %d failed arcs\n", transients, cpu / 60, failed }' \
	  $(BUILD)/char/summary.tsv
	@cat $(CHARACTERISED:.lib=.failed)

# One cell at one corner again, merged straight into the committed corner library:
# make recharacterise CELL=lexadd__fa_cmos28_1 CORNER=ss_125C_1v60
# The inner make runs with a jobserver, so that lexadd-char spreads the one job over the idle cores
recharacterise: | $(CMAKE_BUILD)/CMakeCache.txt
	rm -f $(BUILD)/char/$(CELL)/$(CORNER).lib
	$(MAKE) --no-print-directory -j $(JOBS) $(BUILD)/char/$(CELL)/$(CORNER).lib
	$(CMAKE_BUILD)/char/lexadd-char --merge --out lib/lexadd__$(CORNER).lib lib/lexadd__$(CORNER).lib $(BUILD)/char/$(CELL)/$(CORNER).lib

# READERS BENCH
# A DC sweep of every reader of a reduced-swing output at each corner, and every stated swing against it
readers: $(BUILD)/readers/readers.tsv
	python3 bench/readers/readers.py check --bounds $<

$(BUILD)/readers/%.tsv: bench/benchlib.py bench/readers/readers.py bench/readers/readers.toml $(BUILD)/extracted/lexadd__fa_hybrid16_1.spice $(LIMITS)
	LEXADD_BUILD=$(BUILD) python3 bench/readers/readers.py run --corner $* --out $@

$(BUILD)/readers/readers.tsv: $(READERS)
	python3 bench/readers/readers.py merge --out $@ $^

# SWING BENCH
# Each reduced-swing node's highest 0 and lowest 1 at -40 C, each corner's own temperature and 125 C,
# from the decks that signoff's spec rows run; the kit cells in them are extracted as signoff extracts them
swing: $(BUILD)/swing/swing.tsv

SWING_DECKS := $(wildcard bench/swing/*.sp)
KIT_EXTRACTED := $(BUILD)/extracted/sky130_fd_sc_hd__buf_1.spice $(BUILD)/extracted/sky130_fd_sc_hd__dfxtp_1.spice

$(BUILD)/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract $(CONFIG) sky130_fd_sc_hd__$*

$(BUILD)/swing/%.tsv: bench/benchlib.py bench/swing/swing.py bench/readers/readers.py $(SWING_DECKS) $(EXTRACTED) $(KIT_EXTRACTED) $(LIMITS)
	LEXADD_BUILD=$(BUILD) python3 bench/swing/swing.py run --corner $* --out $@

$(BUILD)/swing/swing.tsv: $(SWINGS)
	python3 bench/swing/swing.py merge --out $@ $^

# HISTORY BENCH
# Every arc out of a state that one input enters (entered_by_fall, entered_by_rise in cell.json), after a long
# hold and one clock period after each entry, against the committed Liberty; each miss needs a history: row in
# signoff/pending. HISTORY_JOBS ngspice processes run at once for each corner.
HISTORIES := $(CORNERS:%=$(BUILD)/history/%.tsv)
HISTORY_JOBS ?= 1

history: $(BUILD)/history/history.tsv
	python3 bench/history/history.py check --table $< --pending signoff/pending

$(BUILD)/history/%.tsv: bench/benchlib.py bench/history/history.py bench/history/history.toml bench/readers/readers.py \
  $(wildcard cells/*/cell.json) $(EXTRACTED) lib/lexadd__%.lib $(LIMITS)
	LEXADD_BUILD=$(BUILD) python3 bench/history/history.py run --corner $* --out $@ --jobs $(HISTORY_JOBS)

$(BUILD)/history/history.tsv: $(HISTORIES)
	python3 bench/history/history.py merge --out $@ $^

# CARRY CHAINS
# Each pass chain of lexadd_block through eight extracted cells from a kit flip-flop in ngspice, against
# OpenSTA's path; NAME is the adder's instance prefix in the block
PASS_CHAINS := hybrid tgate
chain: $(PASS_CHAINS:%=$(BUILD)/chain/%/chain.tsv)

$(BUILD)/chain/%/spice.tsv: bench/benchlib.py bench/chain/chain.py block/lexadd_block.v $(EXTRACTED) $(LIMITS)
	LEXADD_BUILD=$(BUILD) python3 bench/chain/chain.py spice --chain $* --out $@

$(BUILD)/chain/%/sta.tsv: bench/benchlib.py bench/chain/chain.py bench/chain/chain.tcl block/lexadd_block.v lib/lexadd__$(TYPICAL).lib
	python3 bench/chain/chain.py sta --chain $* --out $@

$(BUILD)/chain/%/chain.tsv: $(BUILD)/chain/%/spice.tsv $(BUILD)/chain/%/sta.tsv
	python3 bench/chain/chain.py summary --out $@ $^

# VIEWS
views: cells $(VERILOG) $(LIBERTY) datasheets

$(BUILD)/verilog/%.v: cells/%/cell.json $(BUILD)/lib/lexadd__$(TYPICAL).lib $(VIEWS_SOURCES) | $(CMAKE_BUILD)/CMakeCache.txt
	flock $(CMAKE_BUILD)/build.lock cmake --build $(CMAKE_BUILD) --target lexadd-views -j $(JOBS)
	$(CMAKE_BUILD)/views/lexadd-views --verilog $< --liberty $(BUILD)/lib/lexadd__$(TYPICAL).lib --out $@

# DATASHEETS
# One page a cell from cell.json, the schematic, the LEF, the Liberty of every corner and the swing bench;
# its layout picture is rendered by KLayout into build/ and not committed
KIT_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE is not set; it names the python with KLayout's module))

datasheets: $(DATASHEETS) $(PICTURES)

$(BUILD)/datasheets/%.md: cells/%/cell.json cells/$$*/$$*.cdl $(BUILD)/lef/%.lef $(LIBERTY) $(BUILD)/swing/swing.tsv $(VIEWS_SOURCES) | $(CMAKE_BUILD)/CMakeCache.txt
	flock $(CMAKE_BUILD)/build.lock cmake --build $(CMAKE_BUILD) --target lexadd-views -j $(JOBS)
	mkdir -p $(@D)
	$(CMAKE_BUILD)/views/lexadd-views --datasheet cells/$*/cell.json --cdl cells/$*/$*.cdl --lef $(BUILD)/lef/$*.lef \
	  --kit-lef $(KIT_LEF) --typical $(TYPICAL) $(LIBERTY:%=--liberty %) --swing $(BUILD)/swing/swing.tsv \
	  --picture ../../build/datasheets/$*.png --out $@

$(BUILD)/datasheets/%.png: $(BUILD)/gds/%.gds tools/datasheet/picture.py
	$(KLAYOUT_PYTHON) tools/datasheet/picture.py --gds $< --cell $* --out $@

# Committed views are copied only on request; signoff's rebuilt check compares lef/, lib/ and verilog/,
# and tests/test_regenerate.py the datasheets
update-views: views
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/
	mkdir -p lib doc/datasheets
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) doc/datasheets/

# TESTS
pytest: cells $(EXTRACTED) $(LIBERTY) $(BUILD)/char/summary.tsv $(BUILD)/readers/readers.tsv $(BUILD)/swing/swing.tsv | packages
	LEXADD_BUILD=$(BUILD) python3 -m pytest -q --durations=10 tests

# SIGN-OFF
# Only exit status 0 with a last line of SIGNOFF PASS or SIGNOFF OPEN counts.
signoff: views block
	mkdir -p $(BUILD)
	status=0; signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.txt || status=$$?; \
	verdict=$$(tail -n 1 $(BUILD)/signoff.txt); \
	echo "signoff exit status $$status"; \
	case "$$verdict" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] ;; \
	  *) echo "no passing verdict: $$verdict"; exit 1 ;; \
	esac

test:
	@tools/stage.sh packages $(MAKE) --no-print-directory packages
	@tools/stage.sh build $(MAKE) --no-print-directory tools
	@tools/stage.sh unit $(MAKE) --no-print-directory unit
	@tools/stage.sh cells $(MAKE) --no-print-directory -j $(JOBS) cells extract
	@tools/stage.sh characterisation $(MAKE) --no-print-directory -j $(JOBS) lib
	@tools/stage.sh readers $(MAKE) --no-print-directory -j $(JOBS) readers swing
	@tools/stage.sh history $(MAKE) --no-print-directory -j $(JOBS) history
	@tools/stage.sh views $(MAKE) --no-print-directory -j $(JOBS) views
	@tools/stage.sh proof $(MAKE) --no-print-directory -j $(JOBS) proof
	@tools/stage.sh block $(MAKE) --no-print-directory block
	@tools/stage.sh pytest $(MAKE) --no-print-directory pytest
	@tools/stage.sh signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)

FORCE:

# ROUTED BLOCK
include block/block.mk
