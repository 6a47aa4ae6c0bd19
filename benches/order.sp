* skaldo enabled before VIN: EN high from the start while VIN ramps, then a normal enable
xdut VIN 0 VOUT VREF IBIAS VDDL SLEEP VSEL CLK EN DONE skaldo
cdone DONE 0 5f
vsleep SLEEP 0 0
vvsel VSEL 0 0

vin VIN 0 pwl(0 0 1u 0 11u {vdd})
vddl VDDL 0 {vlogic}
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include $ROOT/benches/bias_sink.spice

* EN high from 0.1 us, before the first clock edge, low at 30 us and high again at 31 us
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ven ENSRC 0 pwl(0 0 0.1u 0 0.105u {vlogic} 30u {vlogic} 30.005u 0 31u 0 31.005u {vlogic})
ren ENSRC EN 200

cload VOUT 0 100p
rload VOUT 0 1.2k

.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 50u

* VOUT while VIN ramps with the search held, and when the search started
meas tran peak_held max v(VOUT) from=0 to=11u
let vin_ramp_en_high_mV = 1000 * peak_held
let half = v(VDDL)[0] / 2
meas tran start_vin find v(VIN) when v(xdut.VINOK)=$&half rise=1
meas tran early_done when v(DONE)=$&half rise=1
let early_done_us = 1e6 * early_done

* stored codes: first search after VIN came up, and the normal one
let code_early = 0
let code_normal = 0
let weight = 1
foreach node t0 t1 t2 t3 t4
  meas tran first find v(xdut.$node) at=29.5u
  meas tran second find v(xdut.$node) at=49.5u
  let code_early = code_early + (first gt half) * weight
  let code_normal = code_normal + (second gt half) * weight
  let weight = 2 * weight
end
let early_code_change = abs(code_normal - code_early)
print vin_ramp_en_high_mV start_vin early_done_us code_early code_normal early_code_change
.endc
.end
