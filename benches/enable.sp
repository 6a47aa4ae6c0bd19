* skaldo from enable: calibration, 1 mA, 20 mA, 100 uA, then a re-enable
xdut VIN 0 VOUT VREF IBIAS VDDL SLEEP VSEL CLK EN DONE skaldo
cdone DONE 0 5f

* clock and enable through 200 Ohm with 5 ns edges
vclk CLKSRC 0 pulse(0 {vlogic} 0.5u 5n 5n 0.495u 1u)
rclk CLKSRC CLK 200
ven ENSRC 0 pwl(0 0 2u 0 2.005u {vlogic} 51u {vlogic} 51.005u 0 56u 0 56.005u {vlogic})
ren ENSRC EN 200

* load: 1.2 kOhm (1 mA that stops at 0 V), 20 mA from 30 us, 100 uA from 40 us,
* back to 1.2 kOhm at 50 us for the re-enable
cload VOUT 0 100p
rload VOUT RSW 1.2k
sload RSW 0 LOADON 0 loadswitch
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1g
vloadon LOADON 0 pwl(0 1 40u 1 40.01u 0 50u 0 50.01u 1)
iload VOUT 0 pwl(0 0 30u 0 31u 19m 40u 19m 41u 100u 50u 100u 50.01u 0)

.include $ROOT/benches/supplies.spice
.include $ROOT/spice/skaldo.spice
.include $ROOT/spice/skaldo_analog.spice
.include $ROOT/spice/skaldo_cal.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 74u
let vin_current = -i(vin)
let done = v(DONE)
write enable.raw vout done vin_current
echo "2e-6 30e-6 40e-6 50e-6" > enable.times

* stored codes after the first and the second calibration
let half = v(VDDL)[0] / 2
let code = 0
let code_again = 0
let weight = 1
foreach node t0 t1 t2 t3 t4
  meas tran first find v(xdut.$node) at=29u
  meas tran second find v(xdut.$node) at=73u
  let code = code + (first gt half) * weight
  let code_again = code_again + (second gt half) * weight
  let weight = 2 * weight
end
let code_change = abs(code_again - code)
print code code_again code_change
.endc
.end
