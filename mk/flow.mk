# OpenROAD flow of the calibration FSM into build/flow, with its figures
.PHONY: flow
flow:
	tclsh benches/flow.tcl
