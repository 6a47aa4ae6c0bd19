Light-step post-processing test: the lighter damping first or last, a step that does not decay, missing and extra files
.param twopi=6.283185307179586
.param cr=1n lr={1/(twopi*twopi*1meg*1meg*cr)} zr={sqrt(lr/cr)}

* small load steps at 5 us as in the bench, ringing at 1 MHz: damping 0.17
* and 0.5, and an undamped tank
vfall s 0 pwl(0 1.2 5u 1.2 5.001u 1.19)
l1 s m1 {lr}
r1 m1 light {0.34*zr}
c1 light 0 {cr}
l2 s m2 {lr}
r2 m2 damped {1.0*zr}
c2 damped 0 {cr}
l3 s tank {lr}
c3 tank 0 {cr}

.control
set num_threads=1
set folders = ( light_first light_last light_tank light_missing light_extra light_notimes )
foreach folder $folders
  shell mkdir -p $folder
  echo 5e-6 20e-6 > $folder/light_step.times
end
shell rm light_notimes/light_step.times

tran 5n 20u 0 5n
let vout = v(light)
write light_first/stepdecay_100.raw vout
write light_last/stepdecay_200.raw vout
write light_missing/stepdecay_100.raw vout
write light_extra/stepdecay_100.raw vout
write light_notimes/stepdecay_100.raw vout
let vout = v(damped)
write light_first/stepdecay_200.raw vout
write light_last/stepdecay_100.raw vout
write light_tank/stepdecay_100.raw vout
write light_extra/stepdecay_200.raw vout
write light_extra/stepdecay_500.raw vout
write light_notimes/stepdecay_200.raw vout
let vout = v(tank)
write light_tank/stepdecay_200.raw vout
.endc
.end
