* skaldo VIN-present detector: VIN ramped up and down with the regulator held in calibration
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK skaldo_analog
xload vinok_buf VINOK VDDL 0 sg13g2_buf_1
ccmp CMP 0 5f

vin VIN 0 pwl(0 0 50u {vdd} 55u {vdd} 105u 0)
vddl VDDL 0 {vlogic}
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include $ROOT/benches/bias_sink.spice

* reset state of the FSM: code 10000, CAL high
rt4 VDDL T4 1k
rt3 T3 0 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rcal VDDL CALL 1k
raz AZL 0 1k
rpd PDL 0 1k
vvsel VSEL 0 0

cload VOUT 0 100p
rload VOUT 0 1.2k

.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 105u
let half = v(VDDL)[0] / 2
meas tran vinok_rise_V find v(VIN) when v(VINOK)=$&half rise=1
meas tran vinok_fall_V find v(VIN) when v(VINOK)=$&half fall=1
meas tran vinok_early max v(VINOK) from=0 to=20u
print vinok_rise_V vinok_fall_V vinok_early
.endc
.end
