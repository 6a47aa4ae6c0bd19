* skaldo load step: 100 uA to 20 mA and back with 1 us edges
xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK skaldo_analog
cload VOUT 0 100p
iload VOUT 0 pwl(0 100u 20u 100u 21u 20m 40u 20m 41u 100u 60u 100u)

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
* 5 ns steps: at slow_hot the undershoot reads 228.02 mV at 2 ns, 228.30 at 5 ns
* and 228.66 at 10 ns, so at 5 ns it reads about 0.5 mV above the small-step limit
tran 5n 60u 15u
let gate = v(xdut.gate)
write load_step.raw vout gate
echo "20e-6 40e-6 60e-6" > load_step.times
.endc
.end
