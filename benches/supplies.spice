* supplies, reference and bias for the regulator benches
vin VIN 0 {vdd}
vddl VDDL 0 {vlogic}
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include bias_sink.spice
* SLEEP low; VSEL from the parameter vsel, 0 for 1.2 V and 1 for 1.0 V
.param vsel = 0
vsleep SLEEP 0 0
vvsel VSEL 0 {vsel * vlogic}
