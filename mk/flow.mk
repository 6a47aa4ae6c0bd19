# OpenROAD flow of the calibration FSM into build/flow, with its figures
.PHONY: flow
flow:
	tclsh benches/flow.tcl

# picture of the routed block for the documents, committed (doc/skaldo_cal_layout.png)
FLOW_GDS := build/flow/results/ihp-sg13g2/skaldo_cal/base/6_final.gds

.PHONY: flow-png
flow-png:
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	$(PYTHON_EXE) tools/layout_png.py $(FLOW_GDS) doc/skaldo_cal_layout.png 600
