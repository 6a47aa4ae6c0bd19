# skaldo_cal: 1 MHz clock from the VDDL domain
source /opt/signoff/sdc.tcl

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# cmp settles within the integrating period and the analog switches behind
# the outputs settle within the next one, so each side gets under a third of
# the period. vinok and en are asynchronous but get the same budget to keep
# their paths short. vinok is synchronised, and en may release the reset at
# any edge because nothing moves until the synchroniser has seen vinok.
set budget [expr {0.3 * $period}]
set outside [at_mean_arrival clk]
set inputs [get_ports {cmp vinok en}]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
