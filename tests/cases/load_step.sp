Load-step test signals: excursions both ways after each step, the larger one first or second
* Every signal has 10 mV of load regulation, the rising load at 10.5 us and the
* falling one at 40.5 us, and a bump at 12, 16, 42 and 46 us
.func edge(t, at) {0.5*(1 + tanh((t - at)/0.1u))}
.func bump(t, at) {exp(-(t - at)*(t - at)/0.25p)}
.func level(t) {1.2 - 0.01*edge(t, 10.5u) + 0.01*edge(t, 40.5u)}

* usual direction larger: 140 mV down after t_up, 100 mV up after t_down
bok ok 0 v = level(time) - 0.13*bump(time, 12u) + 0.05*bump(time, 16u)
+ + 0.09*bump(time, 42u) - 0.06*bump(time, 46u)
* opposite direction larger and later: 150 mV up after t_up, 130 mV down after t_down
blate late 0 v = level(time) - 0.07*bump(time, 12u) + 0.16*bump(time, 16u)
+ + 0.06*bump(time, 42u) - 0.14*bump(time, 46u)
* opposite direction larger and earlier: 110 mV up after t_up, 120 mV down after t_down
bearly early 0 v = level(time) + 0.12*bump(time, 12u) - 0.05*bump(time, 16u)
+ - 0.13*bump(time, 42u) + 0.03*bump(time, 46u)
rok ok 0 1k
rlate late 0 1k
rearly early 0 1k

.control
set num_threads=1
shell mkdir -p load_step_ok load_step_late load_step_early load_step_short
tran 5n 70u 0 5n
let vout = v(ok)
write load_step_ok/load_step.raw vout
echo 10e-6 40e-6 70e-6 > load_step_ok/load_step.times
write load_step_short/load_step.raw vout
echo 10e-6 40e-6 > load_step_short/load_step.times
let vout = v(late)
write load_step_late/load_step.raw vout
echo 10e-6 40e-6 70e-6 > load_step_late/load_step.times
let vout = v(early)
write load_step_early/load_step.raw vout
echo 10e-6 40e-6 70e-6 > load_step_early/load_step.times
.endc
.end
