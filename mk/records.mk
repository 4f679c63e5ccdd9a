RECORDS := benches/records/records.toml
RECORD_JOBS ?= 4

# signoff sim exits non-zero when a row is missed, which a record keeps as its result: run
# the records with make -k so that one miss does not stop the others

.PHONY: records record-calibrated-mismatch record-code-extremes record-code-extremes-slow record-code-extremes-fast
.PHONY: record-hd3-slow-hot record-no-ibias record-duty-cycle record-comparator-offset

records: record-calibrated-mismatch record-code-extremes record-hd3-slow-hot record-no-ibias record-crossings
records: record-duty-cycle record-comparator-offset

# calibrated cutoff over the ten mismatch samples at slow and at fast
record-calibrated-mismatch: netlist reduced ctrl
	@mkdir -p build/records
	signoff sim signoff/faiquad.toml calibrated --corner slow,fast --samples 10 -j $(RECORD_JOBS) \
	  --out build/records/calibrated_mismatch 2>&1 | tee build/records/calibrated_mismatch.txt

# the codes near the ends of the range, without mismatch
record-code-extremes: record-code-extremes-slow record-code-extremes-fast

record-code-extremes-slow: netlist reduced ctrl
	@mkdir -p build/records
	signoff sim signoff/faiquad.toml calibrated --corner slow --at temp=85 --samples 0 \
	  --out build/records/code_extremes_slow 2>&1 | tee build/records/code_extremes_slow.txt

record-code-extremes-fast: netlist reduced ctrl
	@mkdir -p build/records
	signoff sim signoff/faiquad.toml calibrated --corner fast --at temp=-40 --samples 0 \
	  --out build/records/code_extremes_fast 2>&1 | tee build/records/code_extremes_fast.txt

record-hd3-slow-hot: netlist reduced ctrl
	@mkdir -p build/records
	signoff sim signoff/faiquad.toml hd3 --corner slow --at temp=85 \
	  --out build/records/hd3_slow_hot 2>&1 | tee build/records/hd3_slow_hot.txt

# cal_err must rise when the search runs without its bias current
record-no-ibias: netlist ctrl
	@mkdir -p build/records
	signoff sim $(RECORDS) no_ibias --corner tt \
	  --out build/records/no_ibias 2>&1 | tee build/records/no_ibias.txt

# replica decision point with 20 mV planted at the replica ota's input, at fixed code 67
record-duty-cycle: netlist ctrl
	@mkdir -p build/records
	signoff sim $(RECORDS) duty_cycle --corner tt --at duty=0.45,0.5,0.55 -j 2 \
	  --out build/records/duty_cycle 2>&1 | tee build/records/duty_cycle.txt
	python3 -m faiquad.records duty-table build/records/duty_cycle/spec/duty_cycle \
	  | tee -a build/records/duty_cycle.txt

record-comparator-offset: netlist
	@mkdir -p build/records
	signoff sim $(RECORDS) comparator_offset --corner tt --samples 20 -j 2 \
	  --out build/records/comparator_offset 2>&1 | tee build/records/comparator_offset.txt
	python3 -m faiquad.records offset build/records/comparator_offset/spec/comparator_offset --samples 20 \
	  | tee -a build/records/comparator_offset.txt
