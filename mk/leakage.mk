LEAKAGE_RUN := build/leakage/run

.PHONY: leakage

# power-down current of every analog device at fast, pd high from the leaked operating point
leakage: build/records/leakage.txt

build/leakage/saves.spice: $(NETLISTS) benches/leakage/leakage.py
	python3 benches/leakage/leakage.py saves --output $@

build/records/leakage.txt: build/leakage/saves.spice benches/leakage/leakage.sp benches/leakage/leakage.toml \
  build/ctrl/cal_ctrl.vvp
	signoff sim benches/leakage/leakage.toml leakage --corner fast --out $(LEAKAGE_RUN)
	python3 benches/leakage/leakage.py record --directory $(LEAKAGE_RUN)/spec/leakage/fast \
	  --output $@ --heading "faiquad power-down leakage, schematic, ff, 1.32 V, 85 C, code 36, pd high"
