Dropout test signal: a parabolic knee below 1.6 V with 10 mV/V of line regulation
vsupply vin 0 2
bout vout 0 v = 1.2 + 0.01*(v(vin) - 1.8) - 2*(1.6 - v(vin))*(1.6 - v(vin))*u(1.6 - v(vin))
rout vout 0 1k

.control
set num_threads=1
shell mkdir -p dropout_falling dropout_rising dropout_none
dc vsupply 2.0 1.2 -0.01
write dropout_falling/dropout.raw v(vin) v(vout)
dc vsupply 1.2 2.0 0.01
write dropout_rising/dropout.raw v(vout)
dc vsupply 2.0 1.6 -0.01
write dropout_none/dropout.raw v(vin) v(vout)
.endc
.end
