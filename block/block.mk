# Routed block ted_reg8 (included by the top Makefile)

BLOCK_OUT     := build/block
BLOCK_VERILOG ?= block/ted_reg8.v
OPENROAD      := ZOTED_BLOCK_VERILOG=$(BLOCK_VERILOG) openroad -exit -no_init -threads 2
BLOCK_FLOW    := block/flow.tcl tech/template.tcl tech/read_lu_rule.tcl
BLOCK_VIEWS   := $(BLOCK_OUT)/ted_reg8.odb $(BLOCK_OUT)/ted_reg8.def $(BLOCK_OUT)/ted_reg8.gds

.PHONY: block
block: $(BLOCK_VIEWS) $(BLOCK_OUT)/summary.txt

# Run one step: its whole log goes to build/block/log/STEP.log and its
# "block:" lines to the terminal; a failed step shows the log's tail.
define block_run
	@mkdir -p $(BLOCK_OUT)/log
	@set -o pipefail; $(1) 2>&1 | tee $(BLOCK_OUT)/log/$(2).log | sed -n '/^block: /p' \
	    || { echo "block: step $(2) failed; the end of $(BLOCK_OUT)/log/$(2).log:"; tail -25 $(BLOCK_OUT)/log/$(2).log; exit 1; }
endef

$(BLOCK_OUT)/floorplan.odb: block/floorplan.tcl $(BLOCK_FLOW) $(BLOCK_VERILOG) tech/zoted_site.lef $(wildcard cells/*/*.lef) lib/zoted__tt_025C_0v50.lib
	$(call block_run,$(OPENROAD) $<,floorplan)

$(BLOCK_OUT)/tapcell.odb: block/tapcell.tcl $(BLOCK_FLOW) $(BLOCK_OUT)/floorplan.odb
	$(call block_run,$(OPENROAD) $<,tapcell)

$(BLOCK_OUT)/pdn.odb: block/pdn.tcl $(BLOCK_FLOW) $(BLOCK_OUT)/tapcell.odb
	$(call block_run,$(OPENROAD) $<,pdn)

$(BLOCK_OUT)/place.odb: block/place.tcl $(BLOCK_FLOW) $(BLOCK_OUT)/pdn.odb
	$(call block_run,$(OPENROAD) $<,place)

$(BLOCK_OUT)/cts.odb: block/cts.tcl $(BLOCK_FLOW) $(BLOCK_OUT)/place.odb
	$(call block_run,$(OPENROAD) $<,cts)

$(BLOCK_OUT)/route.odb: block/route.tcl $(BLOCK_FLOW) $(BLOCK_OUT)/cts.odb
	$(call block_run,$(OPENROAD) $<,route)

$(BLOCK_OUT)/ted_reg8.odb $(BLOCK_OUT)/ted_reg8.def &: block/fill.tcl $(BLOCK_FLOW) $(BLOCK_OUT)/route.odb
	$(call block_run,$(OPENROAD) $<,fill)

# GDS by Magic from the cells' own GDS (make layout) and the DEF
$(BLOCK_OUT)/ted_reg8.gds: block/gds.tcl $(BLOCK_FLOW) $(BLOCK_OUT)/ted_reg8.def $(FUNCS:%=build/stamp/layout_%)
	$(call block_run,$(MAGIC) $<,gds)

$(BLOCK_OUT)/summary.txt: block/summary.tcl $(BLOCK_FLOW) $(BLOCK_VIEWS)
	$(call block_run,$(OPENROAD) $<,summary)
