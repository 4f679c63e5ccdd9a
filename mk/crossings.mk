SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CROSSINGS := benches/crossings/crossings.toml
CROSSING_CORNERS := ss_cold_typical,ff_hot_low,ss_bcs,ff_wcs

.PHONY: record-crossings

# each block's shortest testbench at the crossings of the ranges, schematic
record-crossings: netlist ctrl
	@mkdir -p build/records
	signoff sim $(CROSSINGS) tuning stability calibrated --corner $(CROSSING_CORNERS) \
	  --out build/records/crossings 2>&1 | tee build/records/crossings.txt
