# ==============================================================================
# Makefile: zap-column netlists, column run and tests
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG    := signoff/zap_column.toml
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=build/cells/%.spice)
XHOME     := $(CURDIR)/build/xschem_home

.PHONY: all netlist column plot test unit signoff clean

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

# output-stage transfer plot, from the openloop bench at tt
plot: netlist
	signoff sim $(CONFIG) openloop --corner tt --out build/plot
	gnuplot -e "data='build/plot/spec/openloop/tt/ota_transfer.dat'" \
	    doc/ota_transfer.gp

unit:
	tclsh tests/run_tests.tcl

signoff: netlist
	signoff run $(CONFIG)

test: netlist unit signoff

clean:
	rm -rf build
