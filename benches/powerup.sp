* skaldo supply order with EN low: VIN ramps under VDDL, then VDDL drops and returns, at three loads in turn
xdut VIN 0 VOUT VREF IBIAS VDDL SLEEP VSEL CLK EN DONE skaldo
cdone DONE 0 5f
vsleep SLEEP 0 0
vvsel VSEL 0 0

* one 30 us cycle a load: VIN ramps up in 10 us, VDDL falls at 12 us and
* returns by 22 us, VIN falls at 25 us and rests at 0 until the next cycle
vinramp VIN 0 pwl(0 0 10u {vdd} 25u {vdd} 27u 0 30u 0 40u {vdd} 55u {vdd} 57u 0 60u 0 70u {vdd})
vddlramp VDDL 0 pwl(0 {vlogic} 12u {vlogic} 14u 0 17u 0 22u {vlogic}
+ 42u {vlogic} 44u 0 47u 0 52u {vlogic} 72u {vlogic} 74u 0 77u 0 82u {vlogic})
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include $ROOT/benches/bias_sink.spice

* clock running, EN held low
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ren EN 0 200

* load: none, then 12 kOhm (100 uA at 1.2 V) from 28.5 us, then 1.2 kOhm from 58.5 us
cload VOUT 0 100p
rload100u VOUT SW100U 12k
s100u SW100U 0 ON100U 0 loadswitch
vlon100u ON100U 0 pwl(0 0 28.5u 0 28.51u 1 58.5u 1 58.51u 0)
rload1m VOUT SW1M 1.2k
s1m SW1M 0 ON1M 0 loadswitch
vlon1m ON1M 0 pwl(0 0 58.5u 0 58.51u 1)
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1g

.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 90u
meas tran peak_vin_none max v(VOUT) from=0 to=12u
meas tran peak_vddl_none max v(VOUT) from=12u to=25u
meas tran peak_vin_100u max v(VOUT) from=30u to=42u
meas tran peak_vddl_100u max v(VOUT) from=42u to=55u
meas tran peak_vin_1m max v(VOUT) from=60u to=72u
meas tran peak_vddl_1m max v(VOUT) from=72u to=85u
let vin_ramp_noload_mV = 1000 * peak_vin_none
let vin_ramp_100u_mV = 1000 * peak_vin_100u
let vin_ramp_vout_mV = 1000 * peak_vin_1m
let vddl_ramp_noload_mV = 1000 * peak_vddl_none
let vddl_ramp_100u_mV = 1000 * peak_vddl_100u
let vddl_ramp_vout_mV = 1000 * peak_vddl_1m
print vin_ramp_noload_mV vin_ramp_100u_mV vin_ramp_vout_mV
print vddl_ramp_noload_mV vddl_ramp_100u_mV vddl_ramp_vout_mV
.endc
.end
