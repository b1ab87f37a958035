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
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS   := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlist layout column test unit rules signoff plots clean

all: netlist layout

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder, so it gets a
# private one
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

# both drawn cells come from one run of the layout script
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/draw.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl > build/layout.log 2>&1 \
	    || { tail -20 build/layout.log; exit 1; }
	@for cell in $(LAYOUTS); do test -s $$cell || { echo "no layout $$cell"; exit 1; }; done

column: netlist layout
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

signoff: netlist layout
	signoff run $(CONFIG); column=$$?; signoff run signoff/zap_ota.toml && exit $$column

test: netlist layout unit rules signoff

# small PNGs for the documents, committed: the drawn core, and the output
# stage's transfer from the openloop bench at tt
plots: doc/core_layout.png
	signoff sim $(CONFIG) openloop --corner tt --out build/plot
	gnuplot -e "data='build/plot/spec/openloop/tt/ota_transfer.dat'" \
	    doc/ota_transfer.gp

doc/core_layout.png: $(LAYOUTS) layout/plot_core.tcl
	@mkdir -p build/plots
	tclsh layout/plot_core.tcl $(LAYOUTS) build/plots/core_layout.png
	cp build/plots/core_layout.png $@

clean:
	rm -rf build
