# Calibration FSM compiled for d_cosim (Icarus through ivlng)
STDCELL_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog

all: build/rtl/skaldo_cal.vvp

# Only the kit cells that the RTL instantiates are taken from its models,
# because Icarus stops at the specify blocks of several others
build/rtl/kit_cells.v: $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
	@mkdir -p build/rtl
	echo '`timescale 1ns/10ps' > $@
	awk '/^primitive ihp_latch /,/^endprimitive/' $(STDCELL_VERILOG)/sg13g2_udp.v >> $@
	awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $(STDCELL_VERILOG)/sg13g2_stdcell.v >> $@
	@grep -q '^module sg13g2_lgcp_1 ' $@ || { echo "no sg13g2_lgcp_1 in the kit's models"; exit 1; }

build/rtl/skaldo_cal.vvp: rtl/skaldo_cal.sv build/rtl/kit_cells.v
	iverilog -g2012 -s skaldo_cal -o $@ rtl/skaldo_cal.sv build/rtl/kit_cells.v

# Self-checking bench and reset test, run as signoff runs them
.PHONY: logic
logic: build/rtl/kit_cells.v
	signoff sim signoff/skaldo.toml logic --out build/logic
