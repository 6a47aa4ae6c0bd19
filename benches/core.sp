* skaldo core alone: DC gain from FB to GATE at mid code
xdut VIN 0 PB REF FB V1 GATE VOUT CAL CALB D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0 core

vin VIN 0 {vdd}
ibias PB 0 1u
vref REFSRC 0 0.6
rref REFSRC REF 1k
vfb FBSRC 0 0.6
rfb FBSRC FB 1k
vout VOUTSRC 0 1.2
rout VOUTSRC VOUT 10
cgate GATE 0 3p
cv1 V1 0 50f

* code 10000 and calibration off, at the shifters' VIN levels
rd4 VIN D4 1k
rdb4 DB4 0 1k
rd3 D3 0 1k
rdb3 VIN DB3 1k
rd2 D2 0 1k
rdb2 VIN DB2 1k
rd1 D1 0 1k
rdb1 VIN DB1 1k
rd0 D0 0 1k
rdb0 VIN DB0 1k
rcal CAL 0 1k
rcalb VIN CALB 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let supply_uA = -1e6 * i(vin)
print supply_uA

* 2 uV steps resolve a gain of 100 dB over the GATE swing
dc vfb 0.58 0.62 2u
let slope = abs(deriv(v(GATE)))
let gain_dB = 20 * log10(vecmax(slope))
print gain_dB
let mid = v(GATE) - 0.5 * v(VIN)
meas dc offset_V when mid=0 cross=1
let offset_mV = 1e3 * (offset_V - 0.6)
print offset_mV
.endc
.end
