Loop-gain test signals for the phase and gain margin measurement
.param twopi=6.283185307179586
.param a0=1000 f1=1k f2=1meg f3=3meg
.param b0=100 g1=10k f0=4meg q=4 fz=2meg
.param cr=1n lr={1/(twopi*twopi*f0*f0*cr)} rr={sqrt(lr/cr)/q}

* two poles, then a third
vin in 0 dc 0 ac 1
e1 a 0 in 0 {a0}
r1 a b 1k
c1 b 0 {1/(twopi*f1*1k)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1/(twopi*f2*1k)}
e3 e 0 d 0 1
r3 e f 1k
c3 f 0 {1/(twopi*f3*1k)}

* one pole, a resonance of quality q at f0 and a zero at fz
e4 g 0 in 0 {b0}
r4 g h 1k
c4 h 0 {1/(twopi*g1*1k)}
e5 k 0 h 0 1
l5 k m {lr}
r5 m n {rr}
c5 n 0 {cr}
e6 p 0 n 0 1
c6 p z {1/(twopi*fz*1k)}
vz z 0 0
h6 w 0 vz 1k
e7 res w n 0 1

* two poles and four lead stages, each a zero at 700 kHz with its pole at
* ratio times that: the first 0 dB crossing has the smallest margin
.subckt lead in out ratio=10 fz=700k
e1 x 0 in 0 {ratio}
r1 x out {(ratio - 1)*1k}
c1 x out {1/(twopi*fz*(ratio - 1)*1k)}
r2 out 0 1k
.ends lead
e8 q0 0 in 0 {a0}
r8 q0 q1 1k
c8 q1 0 {1/(twopi*1k*1k)}
e9 q2 0 q1 0 1
r9 q2 q3 1k
c9 q3 0 {1/(twopi*30k*1k)}
xlead1 q3 q4 lead
xlead2 q4 q5 lead
xlead3 q5 q6 lead
xlead4 q6 lead4 lead ratio=1000

* one pole and a 10 ns delay, with and without two leads at 40 MHz: the
* delay crosses -180 and -540 deg, and the leads make the second the worse
e10 g10 0 in 0 {8*a0}
r10 g10 p10 1k
c10 p10 0 {1/(twopi*1k*1k)}
e11 g11 0 p10 0 1
r11 g11 t11 50
t11 t11 0 delayed 0 z0=50 td=10n
r12 delayed 0 50
xlead5 delayed l5 lead fz=40meg
xlead6 l5 led lead fz=40meg

.control
set num_threads=1
ac dec 50 10 1g
let loop = v(d)
write twopole_bin.raw loop
let loop = v(f)
write threepole.raw loop
let loop = v(res)
write resonant.raw loop
let loop = -v(d)
write inverted.raw loop
let loop = v(d) / 2000
write lowgain.raw loop
set filetype=ascii
let loop = v(d)
write twopole_ascii.raw loop
set filetype=binary

let loop = v(lead4)
write lead.raw loop

* delays, swept to 200 MHz, where only the -180 and -540 deg crossings lie
ac dec 100 10 200meg
let loop = v(delayed)
write delay.raw loop
let loop = v(led)
write delay_lead.raw loop

* a sweep that stops while the gain is still above 0 dB
ac dec 50 10 100k
let loop = v(d)
write short_sweep.raw loop
.endc
.end
