* skaldo dropout with the FSM and vinok acting: calibrate, load 20 mA, then take VIN down through dropout and below the VINOK trip and back
xdut VIN 0 VOUT VREF IBIAS VDDL SLEEP VSEL CLK EN DONE skaldo
cdone DONE 0 5f
vsleep SLEEP 0 0
vvsel VSEL 0 0

* VIN from vdd down to 1.2 V in 24 us, held, and back
vin VIN 0 pwl(0 {vdd} 28u {vdd} 52u 1.2 54u 1.2 60u {vdd})
vddl VDDL 0 {vlogic}
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include $ROOT/benches/bias_sink.spice

vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ven ENSRC 0 pwl(0 0 2u 0 2.005u {vlogic})
ren ENSRC EN 200

* 1 mA (1.2 kOhm) during calibration, 20 mA from 20 us
cload VOUT 0 100p
rload VOUT 0 1.2k
iload VOUT 0 pwl(0 0 20u 0 21u 19m)

.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 70u
let half = v(VDDL)[0] / 2

* dropout on the falling ramp: VIN - VOUT where VOUT is 2% below its level at 27.5 us
meas tran vout_regulated find v(VOUT) at=27.5u
let vout_limit = 0.98 * vout_regulated
* searched from the start of the ramp, so the dip of the 20 mA step is not taken
meas tran vin_drop find v(VIN) when v(VOUT)=$&vout_limit fall=1 td=28u
meas tran vout_drop find v(VOUT) when v(VOUT)=$&vout_limit fall=1 td=28u
let dropout_fsm_mV = 1000 * (vin_drop - vout_drop)

* below the trip: DONE kept, VOUT not clamped, same code after VIN returns
meas tran done_low min v(DONE) from=20u to=70u
let done_kept = done_low gt half
meas tran vout_dip min v(VOUT) from=28u to=70u
meas tran vout_final find v(VOUT) at=69u
let dip_vout_error_mV = 1000 * abs(vout_final - vout_regulated)
let code_before = 0
let code_after = 0
let weight = 1
foreach node t0 t1 t2 t3 t4
  meas tran before find v(xdut.$node) at=27.5u
  meas tran after find v(xdut.$node) at=69u
  let code_before = code_before + (before gt half) * weight
  let code_after = code_after + (after gt half) * weight
  let weight = 2 * weight
end
let dip_code_change = abs(code_after - code_before)
print dropout_fsm_mV done_kept vout_dip dip_vout_error_mV code_before code_after dip_code_change
.endc
.end
