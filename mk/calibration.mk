# Calibration by the FSM through the real comparator over the mismatch set at
# tt, outside CI: about 4 minutes a sample on one thread
CALIBRATION_JOBS ?= 2

.PHONY: calibration-mismatch
calibration-mismatch: all
	signoff sim signoff/skaldo.toml enable --corner tt --samples 30 -j $(CALIBRATION_JOBS) \
	  --out build/calibration_mismatch | tee build/calibration_mismatch.log
	tclsh tools/calibration/table.tcl build/calibration_mismatch/spec/enable \
	  | tee build/calibration_mismatch/table.txt

# Comparator at fixed codes (13 to 17), one corner, outside CI: make comparator-fast_hot
.PHONY: comparator-%
comparator-%: all
	{ cat signoff/skaldo.toml; printf '\n[[bench]]\nname = "comparator"\ndeck = "benches/comparator.sp"\n'; } \
	  > build/comparator.toml
	signoff sim build/comparator.toml comparator --corner $* --samples 0 --out build/comparator/$*
	grep '^code' build/comparator/$*/spec/comparator/$*/run.log
