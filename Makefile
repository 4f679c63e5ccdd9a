PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota cmfb bias dac comparator replica
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test plots clean

all: netlist ctrl
	signoff sim signoff/faiquad.toml function --corner tt

include mk/ctrl.mk
include mk/crossings.mk
include mk/leakage.mk
include mk/records.mk

test: netlist ctrl ctrl-gates
	python3 -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# datasheet plots from the last signoff run
plots:
	python3 doc/plots.py build/signoff/faiquad/spec

netlist: $(NETLISTS)

# one xschem at a time: parallel starts can exit with no netlist
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

clean:
	rm -rf build
