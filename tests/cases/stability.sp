Stability post-processing test: every load in each folder, the worst first or last, at FB or at GATE
.param twopi=6.283185307179586
.param a0=1000 f1=1k
.param cr=1n lr={1/(twopi*twopi*1meg*1meg*cr)} zr={sqrt(lr/cr)}

* loop gains with the second pole at 0.5, 1 and 3 MHz, and one with poles at 1 and 10 MHz
vin in 0 dc 0 ac 1
e1 a 0 in 0 {a0}
r1 a b 1k
c1 b 0 {1/(twopi*f1*1k)}
e2 c 0 b 0 1
r2 c d1 1k
c2 d1 0 {1/(twopi*0.5meg*1k)}
r3 c d2 1k
c3 d2 0 {1/(twopi*1meg*1k)}
r4 c d3 1k
c4 d3 0 {1/(twopi*3meg*1k)}
e5 g 0 d2 0 1
r9 g d4 1k
c9 d4 0 {1/(twopi*10meg*1k)}

* small load steps at 5 us as in the bench, ringing at 1 MHz: damping 0.17 and 0.5 after
* a fall, 0.17 after a rise, and an undamped tank
vfall s 0 pwl(0 1.2 5u 1.2 5.001u 1.19)
vrise u 0 pwl(0 1.19 5u 1.19 5.001u 1.2)
l5 s m5 {lr}
r5 m5 light {0.34*zr}
c5 light 0 {cr}
l6 s m6 {lr}
r6 m6 damped {1.0*zr}
c6 damped 0 {cr}
l7 u m7 {lr}
r7 m7 rising {0.34*zr}
c7 rising 0 {cr}
l8 s tank {lr}
c8 tank 0 {cr}

.control
set num_threads=1
set folders = ( stab_light stab_heavy stab_ringing stab_missing stab_short stab_extra stab_extra_step stab_notimes stab_breaks stab_nogate stab_garbled )
foreach folder $folders
  shell mkdir -p $folder
  echo 5e-6 20e-6 > $folder/stability.times
end
shell rm stab_notimes/stability.times

* light: the worst margin and the lightest damping at 100 uA; heavy: at 20 mA
ac dec 50 10 1g
foreach load 50 100 200 500 1000 2000 5000 10000 20000
  let loop = v(d3)
  if $load = 50
    let loop = v(d2)
  end
  if $load = 100
    let loop = v(d1)
  end
  write stab_light/stab_{$load}.raw loop
  write stab_light/stabgate_{$load}.raw loop
  write stab_notimes/stab_{$load}.raw loop
  write stab_notimes/stabgate_{$load}.raw loop
  write stab_ringing/stab_{$load}.raw loop
  write stab_ringing/stabgate_{$load}.raw loop
  write stab_missing/stab_{$load}.raw loop
  write stab_missing/stabgate_{$load}.raw loop
  write stab_extra/stab_{$load}.raw loop
  write stab_extra/stabgate_{$load}.raw loop
  write stab_extra_step/stab_{$load}.raw loop
  write stab_extra_step/stabgate_{$load}.raw loop
  if $load < 20000
    write stab_short/stab_{$load}.raw loop
  end
  write stab_short/stabgate_{$load}.raw loop

  let loop = v(d3)
  if $load = 50
    let loop = v(d2)
  end
  if $load = 20000
    let loop = v(d1)
  end
  write stab_heavy/stab_{$load}.raw loop
  write stab_heavy/stabgate_{$load}.raw loop

  * breaks: the smaller PM at FB at 100 uA and at GATE at 1 and 20 mA, the
  * smaller GM the other way round
  let loop = v(d3)
  if $load = 100
    let loop = v(d1)
  end
  if $load = 20000
    let loop = v(d4)
  end
  write stab_breaks/stab_{$load}.raw loop
  write stab_nogate/stab_{$load}.raw loop
  write stab_garbled/stab_{$load}.raw loop
  let loop = v(d3)
  if $load = 100
    let loop = v(d4)
  end
  if $load = 1000
    let loop = v(d2)
  end
  if $load = 20000
    let loop = v(d1)
  end
  write stab_breaks/stabgate_{$load}.raw loop
  write stab_garbled/stabgate_{$load}.raw loop
  write stab_nogate/stabgate_{$load}.raw loop
end
write stab_extra/stab_300.raw loop

tran 5n 20u 0 5n
foreach load 50 100 200 500 1000 2000 5000 10000 20000
  let vout = v(damped)
  if $load = 50
    let vout = v(rising)
  end
  if $load = 100
    let vout = v(light)
  end
  write stab_light/stepdecay_{$load}.raw vout
  write stab_notimes/stepdecay_{$load}.raw vout
  write stab_short/stepdecay_{$load}.raw vout
  write stab_extra/stepdecay_{$load}.raw vout
  write stab_extra_step/stepdecay_{$load}.raw vout
  let vout = v(damped)
  write stab_breaks/stepdecay_{$load}.raw vout
  write stab_nogate/stepdecay_{$load}.raw vout
  write stab_garbled/stepdecay_{$load}.raw vout
  if $load > 100
    write stab_missing/stepdecay_{$load}.raw vout
  end
  if $load = 50
    write stab_missing/stepdecay_{$load}.raw vout
  end

  let vout = v(damped)
  if $load = 50
    let vout = v(rising)
  end
  if $load = 20000
    let vout = v(light)
  end
  write stab_heavy/stepdecay_{$load}.raw vout

  let vout = v(damped)
  if $load = 20000
    let vout = v(tank)
  end
  write stab_ringing/stepdecay_{$load}.raw vout
end
write stab_extra_step/stepdecay_300.raw vout

* a GATE file missing, and one cut short in its data
shell rm stab_nogate/stabgate_1000.raw
shell dd if=stab_breaks/stabgate_1000.raw of=stab_garbled/stabgate_1000.raw bs=2000 count=1 status=none

* an AC and a transient plot in one file
write two_plots.raw ac1.loop vout
set filetype=ascii
write two_plots_ascii.raw ac1.loop vout
.endc
.end
