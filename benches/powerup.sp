* skaldo supply order with EN low: VIN ramps under VDDL, then VDDL drops and returns
xdut VIN 0 VOUT VREF IBIAS VDDL CLK EN DONE skaldo
cdone DONE 0 5f

vinramp VIN 0 pwl(0 0 10u {vdd})
vddlramp VDDL 0 pwl(0 {vlogic} 20u {vlogic} 25u 0 35u 0 45u {vlogic})
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
ibias IBIAS 0 1u

* clock running, EN held low
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ren EN 0 200

cload VOUT 0 100p
rload VOUT 0 1.2k

.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 5n 50u
meas tran vin_ramp_peak max v(VOUT) from=0 to=20u
meas tran vddl_ramp_peak max v(VOUT) from=20u to=50u
let vin_ramp_vout_mV = 1000 * vin_ramp_peak
let vddl_ramp_vout_mV = 1000 * vddl_ramp_peak
print vin_ramp_vout_mV vddl_ramp_vout_mV
.endc
.end
