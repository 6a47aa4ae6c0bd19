* skaldo calibration switches: GATE pull-up, VOUT clamp and FB switches

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear reltol=1e-4

VIN vin 0 {vdd}
VDDL vddl 0 {vlogic}

* CAL from a level shifter, raised at 2 us
VSTIM stim 0 pulse(0 {vlogic} 2u 1n 1n 20u 40u)
RSTIM stim stim_in 1k
XDRV a stim_in vddl 0 sg13g2_buf_1
XSHIFT vddl vin 0 a cal calb levelshift

XDUT vin 0 cal calb a vref vfb fb gate vout calswitch

* reference and divider stand-in (150 kOhm string)
VREFSRC vref_src 0 0.6
RVREF vref_src vref 1k
RTOP vout vfb 75k
RBOTTOM vfb 0 75k

* input pMOS gate on FB, about 50 fF
XLFB vin fb vin vin sg13_hv_pmos w=4u l=4u

* pass device, 2.5 mm, drain current seen by VPASS
XPASS pass_drain gate vin vin sg13_hv_pmos w=2500u l=0.4u ng=100
VPASS pass_drain vout 0

* stage 2 stand-in pulling 30 uA out of GATE, twice the quiescent M08 current
ISINK vin sink_bias 30u
XSINKREF sink_bias sink_bias 0 0 sg13_hv_nmos w=4u l=2u
XSINK gate sink_bias 0 0 sg13_hv_nmos w=4u l=2u

* 1 mA resistive load at 1.2 V and the on-chip capacitance
RLOAD vout 0 1.2k
CLOAD vout 0 100p

* switch resistance copies with 10 mV across the closed switch
VRB_HI rb_hi 0 {vdd}
VRB_LO rb_lo 0 0
RCALN rb_lo cal_n 1k
RCALBN rb_hi calb_n 1k
VFBN vfb_n 0 0.61
VFBHOLDN fb_n 0 0.6
VREFN vref_n 0 0.6
XRFB vin 0 cal_n calb_n 0 vref_n vfb_n fb_n vin 0 calswitch
RCALC rb_hi cal_c 1k
RCALBC rb_lo calb_c 1k
VFBC vfb_c 0 0.6
VFBHOLDC fb_c 0 0.6
VREFC vref_c 0 0.61
XRREF vin 0 cal_c calb_c vddl vref_c vfb_c fb_c vin 0 calswitch

* leakage copy in normal operation, VOUT at 1.2 V and GATE 1 V below VIN
RCALL rb_lo cal_l 1k
RCALBL rb_hi calb_l 1k
VOUTHOLD vout_l 0 1.2
VGATEHOLD gate_l 0 {vdd-1}
VREFL vref_l 0 0.6
VFBL vfb_l 0 0.6
XLEAK vin 0 cal_l calb_l 0 vref_l vfb_l fb_l gate_l vout_l calswitch
XLFBL vin fb_l vin vin sg13_hv_pmos w=4u l=4u

* clamp alone against the pass device leakage, GATE at the 50 mV limit
RCALK rb_hi cal_k 1k
RCALBK rb_lo calb_k 1k
VGATEK gate_k 0 {vdd-0.05}
VREFK vref_k 0 0.6
VFBK vfb_k 0 0.6
XCLAMP vin 0 cal_k calb_k vddl vref_k vfb_k fb_k gate_k vout_k calswitch
XPASSK vout_k gate_k vin vin sg13_hv_pmos w=2500u l=0.4u ng=100
RTOPK vout_k vfb_k_div 75k
RBOTTOMK vfb_k_div 0 75k

.control
set num_threads=1
save v(cal) v(gate) v(vout) v(fb) v(vin) i(VPASS) i(VFBHOLDN) i(VFBHOLDC) i(VOUTHOLD) i(VGATEHOLD) v(vout_k)
op
let r_fb_kohm = 0.01/abs(i(VFBHOLDN))/1e3
let r_ref_kohm = 0.01/abs(i(VFBHOLDC))/1e3
let fb_pole_MHz = 1/(2*3.14159265*r_fb_kohm*1e3*50e-15)/1e6
let clamp_leak_nA = abs(i(VOUTHOLD))*1e9
let pullup_leak_nA = abs(i(VGATEHOLD))*1e9
let vout_clamp_noload_mV = v(vout_k)*1e3
echo "r_fb_kohm = $&r_fb_kohm"
echo "r_ref_kohm = $&r_ref_kohm"
echo "fb_pole_MHz = $&fb_pole_MHz"
echo "clamp_leak_nA = $&clamp_leak_nA"
echo "pullup_leak_nA = $&pullup_leak_nA"
echo "vout_clamp_noload_mV = $&vout_clamp_noload_mV"

tran 1n 7u
let vsupply = v(vin)[0]
let cal_mid = vsupply/2
let gate_target = vsupply - 0.05
meas tran t_pullup trig v(cal) val=$&cal_mid rise=1 targ v(gate) val=$&gate_target rise=1
let gate_pullup_ns = t_pullup*1e9
meas tran vout_end find v(vout) at=6.9u
meas tran gate_end find v(gate) at=6.9u
meas tran fb_end find v(fb) at=6.9u
meas tran pass_end find i(VPASS) at=6.9u
let vout_clamp_mV = vout_end*1e3
let gate_drop_mV = (vsupply - gate_end)*1e3
let fb_error_mV = abs(fb_end - 0.6)*1e3
let pass_leak_nA = abs(pass_end)*1e9

echo "gate_pullup_ns = $&gate_pullup_ns"
echo "gate_drop_mV = $&gate_drop_mV"
echo "vout_clamp_mV = $&vout_clamp_mV"
echo "fb_error_mV = $&fb_error_mV"
echo "pass_leak_nA = $&pass_leak_nA"
.endc

.end
