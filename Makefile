PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3
CELLS := ota cmfb bias dac comparator replica
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := build/layout/ota.gds build/layout/cmfb.gds
REDUCED := build/reduced/ota.spice build/reduced/cmfb.spice

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout reduced test plots clean

all: netlist reduced ctrl
	signoff sim signoff/faiquad.toml function --corner tt

include mk/ctrl.mk
include mk/crossings.mk
include mk/leakage.mk
include mk/records.mk

test: netlist layout reduced ctrl ctrl-gates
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

layout: $(LAYOUTS)

# extracted netlists of the drawn cells, which every ota and cmfb of the filter and tuner simulates
reduced: $(REDUCED)

# one magic run draws both cells; stale files go first, so a failed run leaves none
$(LAYOUTS) &: layout/ota_cmfb.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_cmfb.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/ota.gds && test -s build/layout/cmfb.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py $(LAYOUTS)

# signoff's own extraction, reduced for simulation
$(REDUCED) &: $(LAYOUTS) $(NETLISTS) layout/reduce_extracted.py
	@mkdir -p build/reduced
	signoff extract signoff/ota_cmfb.toml ota cmfb
	python3 layout/reduce_extracted.py build/extracted/ota.spice build/reduced/ota.spice
	python3 layout/reduce_extracted.py build/extracted/cmfb.spice build/reduced/cmfb.spice

clean:
	rm -rf build
