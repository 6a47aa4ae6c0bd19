* skaldo level shifter: edges, static current and power-up without VDDL

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear reltol=1e-4

* supplies
VIN vin 0 {vdd}
VLOAD vload 0 {vdd}
VDDL vddl 0 {vlogic}

* data path, A from a kit buffer on VDDL
VSTIM stim 0 pulse(0 {vlogic} 100n 1n 1n 499n 1u)
RSTIM stim stim_in 1k
XDRV a stim_in vddl 0 sg13g2_buf_1
XDUT vddl vin 0 a y yb levelshift

* gate loads, about 50 fF on each output
XLNY 0 y 0 0 sg13_hv_nmos w=6u l=1.2u
XLPY vload y vload vload sg13_hv_pmos w=6u l=1.2u
XLNB 0 yb 0 0 sg13_hv_nmos w=6u l=1.2u
XLPB vload yb vload vload sg13_hv_pmos w=6u l=1.2u

* power-up copy with VDDL at 0 and VIN ramping to 3.6 V in 10 us
VINUP vin_up 0 pwl(0 0 10u 3.6)
VDDLUP vddl_up 0 0
VSTIMUP stim_up 0 0
RSTIMUP stim_up stim_up_in 1k
XDRVUP a_up stim_up_in vddl_up 0 sg13g2_buf_1
XUP vddl_up vin_up 0 a_up y_up yb_up levelshift
XLNYU 0 y_up 0 0 sg13_hv_nmos w=6u l=1.2u
XLPYU vin_up y_up vin_up vin_up sg13_hv_pmos w=6u l=1.2u
XLNBU 0 yb_up 0 0 sg13_hv_nmos w=6u l=1.2u
XLPBU vin_up yb_up vin_up vin_up sg13_hv_pmos w=6u l=1.2u

.control
set num_threads=1
save v(a) v(y) v(yb) i(VIN) v(y_up) v(yb_up) v(vin) v(vddl)
tran 0.1n 11u

let vsupply = v(vin)[0]
let vlogic_level = v(vddl)[0]

* levels well after each edge
meas tran y_high find v(y) at=590n
meas tran y_low find v(y) at=1090n
meas tran yb_low find v(yb) at=590n
meas tran yb_high find v(yb) at=1090n
let flips = (y_high gt 0.9*vsupply) and (yb_low lt 0.1*vsupply) and (y_low lt 0.1*vsupply) and (yb_high gt 0.9*vsupply)

* delays from A at half VDDL to Y at half VIN
let a_mid = vlogic_level/2
let y_mid = vsupply/2
meas tran t_rise trig v(a) val=$&a_mid rise=1 targ v(y) val=$&y_mid rise=1
meas tran t_fall trig v(a) val=$&a_mid fall=1 targ v(y) val=$&y_mid fall=1
let delay_rise_ns = t_rise*1e9
let delay_fall_ns = t_fall*1e9
let flips = flips and (delay_rise_ns lt 100) and (delay_fall_ns lt 100)

* VIN current with A high, then with A low
meas tran i_high avg i(VIN) from=500n to=590n
meas tran i_low avg i(VIN) from=1000n to=1090n
let static_high_nA = abs(i_high)*1e9
let static_low_nA = abs(i_low)*1e9

meas tran y_up_end find v(y_up) at=10.9u
meas tran yb_up_end find v(yb_up) at=10.9u
let powerup_y_V = y_up_end
let powerup_yb_V = yb_up_end

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "flips = $&flips"
echo "static_nA = $&static_high_nA"
echo "static_nA = $&static_low_nA"
echo "powerup_y_V = $&powerup_y_V"
echo "powerup_yb_V = $&powerup_yb_V"
.endc

.end
