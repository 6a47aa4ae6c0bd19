* skaldo with EN high while VDDL ramps: a broken datasheet condition, run to record the result
xdut VIN 0 VOUT VREF IBIAS VDDL SLEEP VSEL CLK EN DONE skaldo
cdone DONE 0 5f
vsleep SLEEP 0 0
vvsel VSEL 0 0

vin VIN 0 {vdd}
vddl VDDL 0 pwl(0 0 1u 0 11u {vlogic})
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include $ROOT/benches/bias_sink.spice

* EN tied to VDDL through 200 Ohm, clock running from the start
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ren VDDL EN 200

cload VOUT 0 100p
rload VOUT 0 1.2k

.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 5n 40u
meas tran vout_peak_before_done max v(VOUT) from=0 to=12u
* run at tt only, where VDDL settles at 1.2 V
meas tran done_at when v(DONE)=0.6 rise=1
meas tran vout_end find v(VOUT) at=39u
let code = 0
let weight = 1
foreach node t0 t1 t2 t3 t4
  meas tran level find v(xdut.$node) at=39u
  let code = code + (level gt 0.6) * weight
  let weight = 2 * weight
end
print vout_peak_before_done done_at vout_end code
.endc
.end
