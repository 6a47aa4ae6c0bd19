# Calibration FSM compiled for d_cosim (Icarus through ivlng)

all: build/rtl/skaldo_cal.vvp

build/rtl/skaldo_cal.vvp: rtl/skaldo_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<
