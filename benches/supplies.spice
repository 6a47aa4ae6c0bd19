* supplies, reference and bias for the regulator benches
vin VIN 0 {vdd}
vddl VDDL 0 {vlogic}
vref REFSRC 0 0.6
rref REFSRC VREF 1k
cref VREF 0 1p
xbias IBIAS 0 bias_sink
.include bias_sink.spice
