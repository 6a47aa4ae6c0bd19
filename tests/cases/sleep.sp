Sleep test signals: power-down currents, the wake-up edges, PB and VOUT settling
* SLEEP high from 10 to 30 us, PD falls 1.5 us and CAL 3.5 us after SLEEP,
* EN falls at 50 us. VOUT returns through a 1 us RC to 1.19 V with a 15 mV
* bump at 45 us, PB through 0.2 us to 0.9 V.
vsleep sleep 0 pwl(0 0 10u 0 10.01u 1.2 30u 1.2 30.01u 0)
vpd pd 0 pwl(0 0 12u 0 12.01u 1.2 31.5u 1.2 31.51u 0 50u 0 50.01u 1.2)
vcal cal 0 pwl(0 0 11u 0 11.01u 1.2 33.5u 1.2 33.51u 0 50u 0 50.01u 1.2)
bvout vout 0 v = time < 12u ? 1.19 : (time < 33.505u ? 0 : (time < 50u ?
+ 1.19*(1 - exp(-(time - 33.505u)/1u)) + 0.015*exp(-(time - 45u)*(time - 45u)/0.25p) : 0))
bnever never 0 v = time < 33.505u ? 0 : 0.2 + 0.05*(time - 33.505u)/1u
* PB still 100 mV high when CAL falls, settled 1 us later
bpblate pblate 0 v = time < 12u ? 0.9 : (time < 31.505u ? 1.8 : (time < 34.505u ? 1.0 : (time < 50u ? 0.9 : 1.8)))
bpb pb 0 v = time < 12u ? 0.9 : (time < 31.505u ? 1.8 : (time < 50u ?
+ 0.9 + 0.9*exp(-(time - 31.505u)/0.2u) : 1.8))
rvout vout 0 1k
rnever never 0 1k
rpb pb 0 1k
rpblate pblate 0 1k

* current out of VIN: 100 uA running, 0.6 uA asleep, 0.4 uA after EN falls
isupply 0 supply pwl(0 100u 12u 100u 12.01u 0.6u 31.5u 0.6u 31.51u 100u 50u 100u 50.01u 0.4u)
vmeter supply 0 0

.control
set num_threads=1
shell mkdir -p sleep_ok sleep_never sleep_reversed sleep_noraw sleep_pblate
tran 5n 60u 0 5n
let vin_current = i(vmeter)
let sleep = v(sleep)
let pd = v(pd)
let cal = v(cal)
let pb = v(pb)
let vout = v(vout)
write sleep_ok/sleep.raw vout vin_current sleep pd cal pb
echo 10e-6 30e-6 50e-6 60e-6 > sleep_ok/sleep.times
echo 10e-6 30e-6 50e-6 60e-6 > sleep_noraw/sleep.times
let pb = v(pblate)
write sleep_pblate/sleep.raw vout vin_current sleep pd cal pb
echo 10e-6 30e-6 50e-6 60e-6 > sleep_pblate/sleep.times
let pb = v(pb)
let vin_current = -i(vmeter)
write sleep_reversed/sleep.raw vout vin_current sleep pd cal pb
echo 10e-6 30e-6 50e-6 60e-6 > sleep_reversed/sleep.times
let vin_current = i(vmeter)
let vout = v(never)
write sleep_never/sleep.raw vout vin_current sleep pd cal pb
echo 10e-6 30e-6 50e-6 60e-6 > sleep_never/sleep.times
.endc
.end
