# Every cell and corner with one lexadd-char binary, for comparing engines back to back:
#   make -f doc/budget/engines.mk -j8 ENGINE=path/to/lexadd-char OUT=/tmp/engine-old
# The netlists and LEF come from this checkout's build/, so run `make extract` first.
CELLS := lexadd__xor2_4t_1 lexadd__fa_hybrid16_1 lexadd__fa_cmos28_1
CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/lexadd.limits.toml)
ENGINE ?= build/cmake/char/lexadd-char
OUT ?= build/engine

all: $(OUT)/summary.tsv

$(OUT)/summary.tsv: $(foreach cell,$(CELLS),$(CORNERS:%=$(OUT)/$(cell)/%.lib))
	cat $(^:.lib=.tsv) > $@
	awk -F '\t' '{ transients += $$3; cpu += $$4 } END { printf "%d transients, %.1f ngspice CPU-seconds\n", transients, cpu }' $@

cell = $(word 1,$(subst /, ,$*))
corner = $(word 2,$(subst /, ,$*))
$(OUT)/%.lib:
	mkdir -p $(dir $@)
	$(ENGINE) --cell cells/$(cell)/cell.json --netlist build/extracted/$(cell).spice --lef build/lef/$(cell).lef \
	  --limits signoff/lexadd.limits.toml --corner $(corner) --out $@ --run $(OUT)/$*.run --max-transients 1000 2> $(OUT)/$*.err
