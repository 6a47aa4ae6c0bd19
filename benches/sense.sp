* skaldo sense: V1 reset to VR1 in one AZ period, from either rail
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK VFB VFB GATE GATE skaldo_analog_open
ccmp CMP 0 5f
cvinok VINOK 0 5f

* calibration held, AZ through a kit-like edge after 10 ns
rt4 VDDL T4 1k
rt3 T3 0 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rcal VDDL CALL 1k
vaz AZSRC 0 pwl(0 0 10n 0 10.2n {vlogic})
raz AZSRC AZL 1k
rpd PDL 0 1k

.include $ROOT/benches/supplies.spice
.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
op
let vtop = v(VIN)
set rail = "$&vtop"
foreach start 0 1
  if $start = 0
    alterparam vstart = 0
  else
    alterparam vstart = $rail
  end
  reset
  tran 2n 1.01u
  meas tran v1 find v(xdut.V1) at=1.01u
  meas tran vr1 find v(xdut.xsense.VR1) at=1.01u
  let error = 1000 * abs(v1 - vr1)
  if $start = 0
    echo "v1_reset_from_low_mV = $&error"
  else
    echo "v1_reset_from_high_mV = $&error"
  end
end
.endc
.param vstart=0
.ic v(xdut.V1)={vstart}
.end
