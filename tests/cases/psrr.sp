Supply-rejection test signal: 46 dB at DC, a zero at 500 Hz and a pole at 20 kHz
.param twopi=6.283185307179586
vsupply vin 0 dc 0 ac 1
e1 a 0 vin 0 0.2
r1 a vout 39k
c1 a vout {1/(twopi*500*39k)}
r2 vout 0 1k

.control
set num_threads=1
shell mkdir -p psrr_lead psrr_high psrr_novin
ac dec 7 13 1meg
write psrr_lead/psrr.raw v(vin) v(vout)
write psrr_novin/psrr.raw v(vout)
ac dec 7 2k 1meg
write psrr_high/psrr.raw v(vin) v(vout)
.endc
.end
