* skaldo core: open-loop gain from FB to GATE, VOUT held

VIN vin 0 {vdd}
xbias pb 0 bias_sink
.include $ROOT/benches/bias_sink.spice
VREF ref 0 0.6
VVOUT vout 0 1.2

* trim code 10000, calibration off (a switch conducts with its gate low)
VD4 d4 0 {vdd}
VDB4 db4 0 0
VD3 d3 0 0
VDB3 db3 0 {vdd}
VD2 d2 0 0
VDB2 db2 0 {vdd}
VD1 d1 0 0
VDB1 db1 0 {vdd}
VD0 d0 0 0
VDB0 db0 0 {vdd}
VCAL cal 0 0
VCALB calb 0 {vdd}

XDUT vin 0 pb ref fb v1 gate vout cal calb d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 core

* The DC servo keeps GATE near its level in regulation, and opens above a few mHz,
* where the AC source drives FB alone.
ESERVO servo 0 vol = '0.6 - (v(gate) - ({vdd} - 0.9))'
LSERVO servo fb 1e12
CAC fb acin 1e3
VAC acin 0 dc 0 ac 1

.control
set num_threads=1
save v(gate) v(v1)
op
print v(gate) v(v1)
ac lin 1 0.01 0.01
let gain_db = db(mag(v(gate)))
print gain_db
.endc
.end
