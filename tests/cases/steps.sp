Step-response test signals: damping 0.17, 0.3 and 0.5, an undamped tank, and an RC
.param twopi=6.283185307179586
.param cr=1n lr={1/(twopi*twopi*1meg*1meg*cr)} rr={0.6*sqrt(lr/cr)} zr={sqrt(lr/cr)}

* 1.0 V to 1.1 V and 1.2 V to 1.1 V at 10 us, 1 ns edges
vup up 0 pwl(0 1.0 10u 1.0 10.001u 1.1)
vdown down 0 pwl(0 1.2 10u 1.2 10.001u 1.1)

* damping 0.3 at 1 MHz
l1 up m1 {lr}
r1 m1 rise {rr}
c1 rise 0 {cr}
l2 down m2 {lr}
r2 m2 fall {rr}
c2 fall 0 {cr}

* damping 0.17 down and 0.5 up
l5 down m5 {lr}
r5 m5 light {0.34*zr}
c5 light 0 {cr}
l6 up m6 {lr}
r6 m6 damped {zr}
c6 damped 0 {cr}

* no damping
l3 up tank {lr}
c3 tank 0 {cr}

* first order, 1 us
r4 up rc 1k
c4 rc 0 1n

.control
set num_threads=1
tran 5n 50u 0 5n
let vout = v(rise)
write step_up.raw vout
let vout = v(fall)
write step_down.raw vout
let vout = v(light)
write light_down.raw vout
let vout = v(damped)
write damped_up.raw vout
let vout = v(tank)
write sustained.raw vout
let vout = v(rc)
write first_order.raw vout
.endc
.end
