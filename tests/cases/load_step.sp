Load-step test signal: 140 mV down after the rising load, 100 mV up after the falling one
* 10 mV of load regulation; a 130 mV rise after the undershoot and a 170 mV dip
* after the overshoot are larger but lie in the other direction, so they must not count
.func edge(t, at) {0.5*(1 + tanh((t - at)/0.1u))}
.func bump(t, at) {exp(-(t - at)*(t - at)/0.25p)}
bout vout 0 v = 1.2 - 0.01*edge(time, 10.5u) + 0.01*edge(time, 40.5u)
+ - 0.13*bump(time, 12u) + 0.13*bump(time, 16u) + 0.09*bump(time, 42u) - 0.17*bump(time, 46u)
rout vout 0 1k

.control
set num_threads=1
shell mkdir -p load_step_ok load_step_short
tran 5n 70u 0 5n
write load_step_ok/load_step.raw v(vout)
echo 10e-6 40e-6 70e-6 > load_step_ok/load_step.times
write load_step_short/load_step.raw v(vout)
echo 10e-6 40e-6 > load_step_short/load_step.times
.endc
.end
