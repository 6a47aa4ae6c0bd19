# skaldo_cal: 1 MHz clock from the VDDL domain
source /opt/signoff/sdc.tcl

# The flow reads the period for synthesis from the clk_period line
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# Each side gets 30% of the period, which leaves 40% for the path from en to
# the outputs. cmp must settle within 300 ns of the edge that starts its
# integrating period. vinok, sleep and en are asynchronous and get the same
# budget only to keep their paths short. vinok and sleep are synchronised, and
# en may release the reset at any edge because only the synchronisers move
# until they have seen vinok or sleep. The budgets count from the mean clock arrival at the registers, so
# the tree's insertion delay is not charged to the ports.
set budget [expr {0.3 * $clk_period}]
set outside [at_mean_arrival clk]
set inputs [get_ports {cmp vinok sleep en}]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
