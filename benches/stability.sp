* skaldo stability: loop broken at FB and at GATE by Tian's method, every load

xdut VIN 0 VOUT VREF IBIAS VDDL T4 T3 T2 T1 T0 CALL AZL PDL VSEL CMP VINOK VFBD VFBS GATED GATES skaldo_analog_open

* break at FB: series voltage and shunt current injection
vinj BX VFBD dc 0 ac 0
vsense BX VFBS dc 0
iinj 0 BX dc 0 ac 0

* break at GATE, between stage 2 and the pass device with Cm2
vinjg BG GATED dc 0 ac 0
vsenseg BG GATES dc 0
iinjg 0 BG dc 0 ac 0

.include $ROOT/benches/small_step.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/skaldo_analog.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach load 50 100 200 500 1000 2000 5000 10000 20000
  let il = $load * 1e-6
  let is = il / 10
  alterparam iload = $&il
  alterparam istep = $&is
  reset

  * FB: voltage, then current injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 10 1g
  let tv = -v(VFBD)/v(VFBS)
  set voltage_plot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 10 1g
  let ti = i(vinj)/i(vsense)
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  write stab_{$load}.raw loop
  alter iinj ac = 0

  * GATE: voltage, then current injection
  alter vinjg ac = 1
  alter iinjg ac = 0
  ac dec 40 10 1g
  let tv = -v(GATED)/v(GATES)
  set voltage_plot = $curplot
  alter vinjg ac = 0
  alter iinjg ac = 1
  ac dec 40 10 1g
  let ti = i(vinjg)/i(vsenseg)
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  write stabgate_{$load}.raw loop

  * small load step at the same load, recorded for 15 us: from 2 us after the
  * step, VOUT stays within 4% of the first peak's size of its final value (at
  * 50 uA, 100 uA and 20 mA, every corner), and the worst decay ratios moved by
  * less than 0.0003 from those of a 30 us record. The 10 ns step keeps the
  * decay ratio within 0.002 of its value at 5 ns (fast_hot, 50 uA: 0.442 at
  * 5 ns, 0.443 at 10, 0.449 at 20 and 0.469 at 50 ns)
  alter iinjg ac = 0
  tran 10n 20u 5u
  write stepdecay_{$load}.raw vout
end
* the step and the end of its record, for the post script
echo "5e-6 20e-6" > stability.times
.endc
.end
