# ==============================================================================
# Makefile: zap-column netlists, column run and tests
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG    := signoff/zap_column.toml
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=build/cells/%.spice)
DRAWN     := ota cmfb
RECTS     := $(DRAWN:%=build/rules/%.rects)
XHOME     := $(CURDIR)/build/xschem_home

.PHONY: all netlist column test unit rules signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder, so it gets a
# private one
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

column: netlist
	signoff sim $(CONFIG) column --corner tt

unit:
	tclsh tests/run_tests.tcl
	tclsh tests/rule_tests.tcl

# The project's own LU.b and wide-metal check on the drawn cells. The GDS files
# are made by the layout target.
$(RECTS): build/rules/%.rects: build/layout/%.gds layout/gds_rects.tcl layout/rule_check.tcl
	@mkdir -p build/rules
	tclsh layout/gds_rects.tcl $< $* $@

rules: $(RECTS)
	tclsh layout/rule_check.tcl $(RECTS)

signoff: netlist
	signoff run $(CONFIG)

test: netlist unit signoff rules

clean:
	rm -rf build
