# zoted library build

SHELL    := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the kit sky130A)
endif
export PDK_ROOT
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/zoted.toml

# Cells by folder: one generator a function draws every drive of it.
FUNCS    := inv clkbuf xor2 dly tap fill tie tdtb
CELLS    := zoted__inv_4 zoted__clkbuf_8 zoted__xor2_2 zoted__dly4 zoted__dlyl zoted__tap zoted__fill1 zoted__fill2 zoted__tiehi zoted__tielo zoted__tdtb_1
# Cells drawn but not yet characterised: no Liberty, so no Verilog model
NOMODEL  :=
MODELLED := $(filter-out $(NOMODEL),$(CELLS))
CELLDIR_zoted__inv_4 := inv
CELLDIR_zoted__clkbuf_8 := clkbuf
CELLDIR_zoted__xor2_2 := xor2
CELLDIR_zoted__dly4 := dly
CELLDIR_zoted__dlyl := dly
CELLDIR_zoted__tap   := tap
CELLDIR_zoted__fill1 := fill
CELLDIR_zoted__fill2 := fill
CELLDIR_zoted__tiehi := tie
CELLDIR_zoted__tielo := tie
CELLDIR_zoted__tdtb_1 := tdtb
LIBS     := zoted__tt_025C_0v50 zoted__ss_n40C_0v50

GDS      := $(CELLS:%=build/gds/%.gds)
EXTRACTED:= $(CELLS:%=build/extracted/%.spice)
BUILTLIB := $(LIBS:%=build/lib/%.lib)
BUILTV   := $(MODELLED:%=build/verilog/%.v)

.PHONY: all views layout extract ring lib verilog sizing window chain stages supply signoff test update limits template clean
.DELETE_ON_ERROR:

all: views block signoff

views: layout extract ring lib verilog

template:
	tclsh tech/template.tcl

# Layout: one Magic run a function; it writes build/gds/CELL.gds and build/lef/CELL.lef.
# A function's script is cells/FUNC/FUNC.tcl unless SCRIPT_FUNC names another.
SCRIPT_dly := cells/dly/dly4.tcl
layout: $(FUNCS:%=build/stamp/layout_%)
define layout_rule
build/stamp/layout_$(1): $(or $(SCRIPT_$(1)),cells/$(1)/$(1).tcl) layout/zoted.tcl layout/run.tcl tech/template.tcl tech/read_lu_rule.tcl
	@mkdir -p build/stamp build/log
	ZOTED_SCRIPT=$$< $$(MAGIC) layout/run.tcl > build/log/layout_$(1).log 2>&1 || { tail -20 build/log/layout_$(1).log; exit 1; }
	touch $$@
endef
$(foreach f,$(FUNCS),$(eval $(call layout_rule,$(f))))
# The latch reads the XOR's GDS and flattens it in, and reads its own CDL for sizes
build/stamp/layout_tdtb: build/stamp/layout_xor2 cells/tdtb/zoted__tdtb_1.cdl
# The long-L delay cell takes its devices from its CDL
build/stamp/layout_dly: cells/dly/zoted__dlyl.cdl

# Extraction by signoff's own match (the netlist that its checks simulate).
extract: layout
	@mkdir -p build/log
	signoff extract $(CONFIG) $(CELLS) > build/log/extract.log 2>&1 || { cat build/log/extract.log; exit 1; }

# Ring oscillator at every corner: the slew index of the Liberty.
ring: extract
	tclsh benches/ring5.tcl

# Liberty at every corner: one ngspice session a cell and corner, in parallel.
lib: ring
	tclsh char/characterise.tcl

verilog: lib
	tclsh char/verilog.tcl build/lib/zoted__tt_025C_0v50.lib $(MODELLED)

include block/block.mk

# TDTB_1 sizing under mismatch, ending with signoff's acceptance run
sizing: extract
	tclsh sizing/sizing.tcl

# Its second aim alone, from the first aim's accepted choice
window: extract
	tclsh sizing/sizing.tcl -window

# CLKD's chain from cells/tdtb/clkd.tcl into the margin bench and ted_reg8
chain:
	tclsh sizing/chain.tcl

# The fewest zoted__dlyl stages that clear every supply point for the
# committed latch and zoted__dly4 count, into cells/tdtb/clkd.tcl
stages: extract
	tclsh sizing/sizing.tcl -chain

# TDTB_1 across the supply, with the hand check of t_d: reports/tdtb_supply.md
supply:
	tclsh benches/tdtb_supply.tcl

signoff:
	signoff run $(CONFIG)

test:
	tclsh tests/all.tcl

update:
	$(foreach c,$(CELLS),cp build/lef/$(c).lef cells/$(CELLDIR_$(c))/;)
	$(foreach c,$(MODELLED),cp build/verilog/$(c).v cells/$(CELLDIR_$(c))/;)
	cp $(BUILTLIB) lib/

limits:
	cp ../shared/spec/zoted.limits.toml signoff/zoted.limits.toml

clean:
	rm -rf build
