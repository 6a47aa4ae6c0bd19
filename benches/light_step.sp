* skaldo small load step at 100 and 200 uA, where the step decays slowest

xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK skaldo_analog

.include $ROOT/benches/small_step.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the same step and record as the stability bench's
foreach load 100 200
  let il = $load * 1e-6
  let is = il / 10
  alterparam iload = $&il
  alterparam istep = $&is
  reset
  tran 10n 20u 5u
  write stepdecay_{$load}.raw vout
end
echo "5e-6 20e-6" > light_step.times
.endc
.end
