# ROUTED BLOCK
# lexadd_block through the OpenROAD flow scripts on sky130hd, every flow output under $(BUILD)/block
BLOCK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK)/results/sky130hd/lexadd_block/base
BLOCK_SOURCES := block/lexadd_block.v block/config.mk block/constraint.sdc block/preserve.tcl
BLOCK_FLOW = $(MAKE) --no-print-directory -j 1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath block/config.mk) \
  WORK_HOME=$(abspath $(BLOCK)) PROJECT_BUILD=$(abspath $(BUILD)) NUM_CORES=$(JOBS)

.PHONY: block

block: $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/paths.txt

# The flow starts from an empty folder, because its own rules do not see a change in config.mk
$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds &: $(BLOCK_SOURCES) $(CELLS:%=lef/%.lef) lib/lexadd__$(TYPICAL).lib $(GDS)
	test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME, the flow folder of the OpenROAD flow scripts, is not set"; exit 1; }
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	/usr/bin/time -f 'block: flow took %e s wall, %U s user and %S s system CPU' $(BLOCK_FLOW)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/

$(BLOCK)/paths.txt: block/paths.tcl $(BLOCK)/6_final.odb
	$(BLOCK_FLOW) run RUN_SCRIPT=$(abspath block/paths.tcl) RUN_LOG_NAME_STEM=paths > /dev/null
	cp $(BLOCK)/logs/sky130hd/lexadd_block/base/paths.log $@
	head -n 6 $@
