* skaldo divider: tap ratios and the tap switch's on-resistance at each setting
xdut VOUT VFB 0 VSEL VSELB divider
vout VOUT 0 1.2
vsel VSEL 0 0
vselb VSELB 0 {vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1
op
let vin_level = v(VSELB)
let ratio_mid = v(VFB) / v(VOUT)
let divider_uA = -1e6 * i(vout)
let tap_switch_mid_kOhm = 1e-3 / @n.xdut.xmn12.nsg13_hv_nmos[gds]
let mid_error_ppm = 1e6 * (ratio_mid / 0.5 - 1)
print ratio_mid mid_error_ppm divider_uA tap_switch_mid_kOhm

* VSEL high at 1.0 V
alter vout dc = 1.0
alter vsel dc = $&vin_level
alter vselb dc = 0
op
let ratio_upper = v(VFB) / v(VOUT)
let tap_switch_upper_kOhm = 1e-3 / @n.xdut.xmn10.nsg13_hv_nmos[gds]
let upper_error_ppm = 1e6 * (ratio_upper / 0.6 - 1)
print ratio_upper upper_error_ppm tap_switch_upper_kOhm
.endc
.end
