* skaldo sleep and wake-up: calibration, SLEEP high and low at 1 mA, then EN low
xdut VIN 0 VOUT VREF IBIAS VDDL SLEEP VSEL CLK EN DONE skaldo
cdone DONE 0 5f

vin VIN 0 {vdd}
vddl VDDL 0 {vlogic}
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include $ROOT/benches/bias_sink.spice
vvsel VSEL 0 0

* clock, enable and sleep through 200 Ohm with 5 ns edges
* SLEEP falls 50 ns after a rising clock edge, so its synchroniser takes the
* longest, two periods.
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ven ENSRC 0 pwl(0 0 1u 0 1.005u {vlogic} 42u {vlogic} 42.005u 0)
ren ENSRC EN 200
vsleep SLEEPSRC 0 pwl(0 0 19u 0 19.005u {vlogic} 31.55u {vlogic} 31.555u 0)
rsleep SLEEPSRC SLEEP 200

* load: 1.2 kOhm, 1 mA that stops at 0 V
cload VOUT 0 100p
rload VOUT 0 1.2k

.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 50u
let vin_current = -i(vin)
let sleep = v(SLEEP)
let pd = v(xdut.PD)
let cal = v(xdut.CAL)
let pb = v(xdut.xanalog.xopen.PB)
write sleep.raw vout vin_current sleep pd cal pb
echo "19e-6 31.55e-6 42e-6 50e-6" > sleep.times

* stored code before sleep and after the wake-up
let half = v(VDDL)[0] / 2
let code_before = 0
let code_after = 0
let weight = 1
foreach node t0 t1 t2 t3 t4
  meas tran before find v(xdut.$node) at=18.8u
  meas tran after find v(xdut.$node) at=41.5u
  let code_before = code_before + (before gt half) * weight
  let code_after = code_after + (after gt half) * weight
  let weight = 2 * weight
end
let wake_code_change = abs(code_after - code_before)
print code_before code_after wake_code_change
.endc
.end
