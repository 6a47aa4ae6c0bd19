Enable test signals: VOUT through a 4 us RC, DONE at 19 us, VIN current in steps
* enable at 5 us, loads change at 65 and 105 us, end at 145 us
vtarget target 0 pwl(0 0 6u 0 6.001u 1.195 30u 1.195 30.001u 1.5 31u 1.5 31.001u 1.195
+ 65u 1.195 65.001u 1.18 105u 1.18 105.001u 1.206)
rrc target out 4k
crc out 0 1n

* DONE with a glitch before enable that must be ignored
vdone d1 0 pwl(0 0 2u 0 2.01u 0.9 2.1u 0.9 2.11u 0 19u 0 19.01u 1.2)
vnever d2 0 pwl(0 0 2u 0 2.01u 1.2 2.1u 1.2 2.11u 0)

* current out of VIN: 1.2 mA, 20.1 mA, then 145 uA
isupply 0 supply pwl(0 1.2m 65u 1.2m 65.001u 20.1m 105u 20.1m 105.001u 145u)
vmeter supply 0 0

.control
set num_threads=1
shell mkdir -p enable_ok enable_nodone enable_reversed
tran 10n 145u 0 10n
let vout = v(out)
let done = v(d1)
let vin_current = i(vmeter)
write enable_ok/enable.raw vout done vin_current
echo 5e-6 65e-6 105e-6 145e-6 > enable_ok/enable.times
let done = v(d2)
write enable_nodone/enable.raw vout done vin_current
echo 5e-6 65e-6 105e-6 145e-6 > enable_nodone/enable.times
let done = v(d1)
let vin_current = -i(vmeter)
write enable_reversed/enable.raw vout done vin_current
echo 5e-6 65e-6 105e-6 145e-6 > enable_reversed/enable.times
.endc
.end
