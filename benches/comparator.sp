* skaldo comparator: one AZ period and one decision at fixed codes, CAL held
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK VFB VFB GATE GATE skaldo_analog_open
ccmp CMP 0 5f
cvinok VINOK 0 5f
rload VOUT 0 1.2k

* code bits from parameters, CAL high, AZ from 1 to 2 us through 200 Ohm
vt4 T4 0 {vlogic*b4}
vt3 T3 0 {vlogic*b3}
vt2 T2 0 {vlogic*b2}
vt1 T1 0 {vlogic*b1}
vt0 T0 0 {vlogic*b0}
rcal VDDL CALL 1k
vaz AZSRC 0 pwl(0 0 1u 0 1.005u {vlogic} 2u {vlogic} 2.005u 0)
raz AZSRC AZL 200
rpd PDL 0 1k
.param b4=0 b3=0 b2=0 b1=0 b0=0

.include $ROOT/benches/supplies.spice
.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4

* G against its auto-zero level at the end of the decision, the step and
* drift of V1 after the reset lets go, and the fall of AZD after AZ
.control
set num_threads=1
foreach code 13 14 15 16 17
  let c = $code
  let b4 = floor(c / 16) % 2
  let b3 = floor(c / 8) % 2
  let b2 = floor(c / 4) % 2
  let b1 = floor(c / 2) % 2
  let b0 = c % 2
  alterparam b4 = $&b4
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  tran 2n 3u
  meas tran g_zero find v(xdut.xsense.G) at=1.99u
  meas tran g_end find v(xdut.xsense.G) at=2.995u
  meas tran v1_reset find v(xdut.V1) at=1.99u
  meas tran v1_open find v(xdut.V1) at=2.05u
  meas tran v1_end find v(xdut.V1) at=2.995u
  meas tran cmp_end find v(CMP) at=2.995u
  meas tran vin_level find v(VIN) at=1.99u
  let half = vin_level / 2
  meas tran release when v(xdut.xsense.AZD)=$&half fall=1 from=2u
  let g_mV = 1000 * (g_end - g_zero)
  let step_mV = 1000 * (v1_open - v1_reset)
  let drift_mV = 1000 * (v1_end - v1_open)
  let release_ns = 1e9 * (release - 2.005e-6)
  echo "code $code: g_mV $&g_mV step_mV $&step_mV drift_mV $&drift_mV release_ns $&release_ns cmp_V $&cmp_end"
end
.endc
.end
