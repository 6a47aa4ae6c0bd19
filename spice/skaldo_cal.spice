* skaldo_cal through d_cosim, each input and output passing a kit buffer on VDDL

.subckt skaldo_cal_dig VDDL VSS CLK EN VINOK CMP SLEEP T4 T3 T2 T1 T0 CAL AZ DONE PD

* Inputs
* Each input drives a kit buffer, so that the analog side sees a real gate
* load and the bridge slices a full-swing edge at half of VDDL.
xinclk clk_a CLK VDDL VSS sg13g2_buf_1
xinen en_a EN VDDL VSS sg13g2_buf_1
xinvinok vinok_a VINOK VDDL VSS sg13g2_buf_1
xincmp cmp_a CMP VDDL VSS sg13g2_buf_1
xinsleep sleep_a SLEEP VDDL VSS sg13g2_buf_1
ain [%vd(clk_a VSS) %vd(en_a VSS) %vd(vinok_a VSS) %vd(cmp_a VSS) %vd(sleep_a VSS)] [clk_d en_d vinok_d cmp_d sleep_d] logic_in
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}

* FSM
* The vvp path starts with $ROOT so that signoff links the file into the run
* folder. ngspice lowers the case of a sim_args path, and Icarus then finds no file.
afsm [clk_d en_d vinok_d cmp_d sleep_d] [t4_fsm t3_d t2_d t1_d t0_d cal_fsm az_d done_d pd_fsm] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skaldo_cal.vvp"]

* Reset values at the operating point
* d_cosim holds every output at 0 until time advances, which would leave CAL low
* in the DC solution, and PD low. EN low forces CAL, T4 and PD high here as it
* does in the RTL.
aen_n en_d en_n_d reset_inv
acal_hold [cal_fsm en_n_d] cal_d reset_or
at4_hold [t4_fsm en_n_d] t4_d reset_or
apd_hold [pd_fsm en_n_d] pd_d reset_or
.model reset_inv d_inverter rise_delay=1e-10 fall_delay=1e-10
.model reset_or d_or rise_delay=1e-10 fall_delay=1e-10

* Outputs
aout [t4_d t3_d t2_d t1_d t0_d cal_d az_d done_d pd_d]
+ [%vd(t4_a VSS) %vd(t3_a VSS) %vd(t2_a VSS) %vd(t1_a VSS) %vd(t0_a VSS) %vd(cal_a VSS) %vd(az_a VSS) %vd(done_a VSS) %vd(pd_a VSS)]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}

xbuf4 T4 t4_a VDDL VSS sg13g2_buf_1
xbuf3 T3 t3_a VDDL VSS sg13g2_buf_1
xbuf2 T2 t2_a VDDL VSS sg13g2_buf_1
xbuf1 T1 t1_a VDDL VSS sg13g2_buf_1
xbuf0 T0 t0_a VDDL VSS sg13g2_buf_1
xbufcal CAL cal_a VDDL VSS sg13g2_buf_1
xbufaz AZ az_a VDDL VSS sg13g2_buf_1
xbufdone DONE done_a VDDL VSS sg13g2_buf_1
xbufpd PD pd_a VDDL VSS sg13g2_buf_1

.ends skaldo_cal_dig
