Stability post-processing test: three loads in each folder, worst first or last
.param twopi=6.283185307179586
.param a0=1000 f1=1k
.param cr=1n lr={1/(twopi*twopi*1meg*1meg*cr)} rr={0.6*sqrt(lr/cr)}

* loop gains with the second pole at 0.5, 1 and 3 MHz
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

* small load steps at 20 us: damping 0.3 at 1 MHz, and an undamped tank
vstep s 0 pwl(0 1.2 20u 1.2 20.001u 1.19)
l5 s m {lr}
r5 m ring {rr}
c5 ring 0 {cr}
l6 s tank {lr}
c6 tank 0 {cr}

.control
set num_threads=1
shell mkdir -p stab_light stab_heavy stab_ringing stab_missing

ac dec 50 10 1g
let loop = v(d2)
write stab_light/stab_50.raw loop
write stab_heavy/stab_50.raw loop
write stab_ringing/stab_100.raw loop
let loop = v(d1)
write stab_light/stab_100.raw loop
write stab_heavy/stab_20000.raw loop
write stab_missing/stab_100.raw loop
let loop = v(d3)
write stab_light/stab_20000.raw loop
write stab_heavy/stab_100.raw loop
write stab_ringing/stab_20000.raw loop

tran 5n 60u 0 5n
let vout = v(ring)
write stab_light/stepdecay_50.raw vout
write stab_light/stepdecay_100.raw vout
write stab_light/stepdecay_20000.raw vout
write stab_heavy/stepdecay_50.raw vout
write stab_heavy/stepdecay_100.raw vout
write stab_heavy/stepdecay_20000.raw vout
write stab_ringing/stepdecay_100.raw vout
let vout = v(tank)
write stab_ringing/stepdecay_20000.raw vout

* an AC and a transient plot in one file
write two_plots.raw ac1.loop vout
set filetype=ascii
write two_plots_ascii.raw ac1.loop vout
.endc
.end
