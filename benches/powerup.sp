* skaldo supply order with EN low: VIN ramps under VDDL, then VDDL drops and returns, at three loads in turn
xdut VIN 0 VOUT VREF IBIAS VDDL CLK EN DONE skaldo
cdone DONE 0 5f

* one 60 us cycle a load: VIN ramps up in 10 us, VDDL drops at 20 us and
* returns by 45 us, VIN falls at 50 us and rests at 0 until the next cycle
vinramp VIN 0 pwl(0 0 10u {vdd} 50u {vdd} 55u 0 60u 0 70u {vdd} 110u {vdd} 115u 0 120u 0 130u {vdd})
vddlramp VDDL 0 pwl(0 {vlogic} 20u {vlogic} 25u 0 35u 0 45u {vlogic}
+ 80u {vlogic} 85u 0 95u 0 105u {vlogic} 140u {vlogic} 145u 0 155u 0 165u {vlogic})
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include $ROOT/benches/bias_sink.spice

* clock running, EN held low
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ren EN 0 200

* load: none, then 12 kOhm (100 uA at 1.2 V) from 57 us, then 1.2 kOhm from 117 us
cload VOUT 0 100p
rload100u VOUT SW100U 12k
s100u SW100U 0 ON100U 0 loadswitch
vlon100u ON100U 0 pwl(0 0 57u 0 57.01u 1 117u 1 117.01u 0)
rload1m VOUT SW1M 1.2k
s1m SW1M 0 ON1M 0 loadswitch
vlon1m ON1M 0 pwl(0 0 117u 0 117.01u 1)
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1g

.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 5n 170u
meas tran peak_vin_none max v(VOUT) from=0 to=20u
meas tran peak_vddl_none max v(VOUT) from=20u to=50u
meas tran peak_vin_100u max v(VOUT) from=60u to=80u
meas tran peak_vddl_100u max v(VOUT) from=80u to=110u
meas tran peak_vin_1m max v(VOUT) from=120u to=140u
meas tran peak_vddl_1m max v(VOUT) from=140u to=170u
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
