VSEL test signals: VOUT steps down at 10 us and up at 22 us, record to 34 us
* ok: 1.2 V, down to 0.96 V at 10.4 us, up to 1.003 V at 13 us; then up to
* 1.25 V at 22.3 us and down to 1.195 V at 26 us
vok ok 0 pwl(0 1.2 10u 1.2 10.4u 0.96 13u 1.003 22u 1.003 22.3u 1.25 26u 1.195)
* smooth: no excursion, 1.0 V reached at 14 us and 1.2 V at 23 us
vsmooth smooth 0 pwl(0 1.2 10u 1.2 14u 1.0 22u 1.0 23u 1.2)
* ringing: the ok levels with 4% ringing after 22 us that never decays
bring ring 0 v = v(ok) + (time > 22u ? 0.048 * sin(2 * pi * 1e6 * (time - 22u)) : 0)

* DONE at 5 us, or never
vdone d1 0 pwl(0 0 5u 0 5.01u 1.2)
vnever d2 0 0

.control
set num_threads=1
shell mkdir -p vsel_ok vsel_smooth vsel_ring vsel_nodone vsel_noraw
tran 10n 34u 0 10n
let done = v(d1)
let vout = v(ok)
write vsel_ok/vsel.raw vout done
echo 10e-6 22e-6 34e-6 > vsel_ok/vsel.times
let vout = v(smooth)
write vsel_smooth/vsel.raw vout done
echo 10e-6 22e-6 34e-6 > vsel_smooth/vsel.times
let vout = v(ring)
write vsel_ring/vsel.raw vout done
echo 10e-6 22e-6 34e-6 > vsel_ring/vsel.times
let vout = v(ok)
let done = v(d2)
write vsel_nodone/vsel.raw vout done
echo 10e-6 22e-6 34e-6 > vsel_nodone/vsel.times
echo 10e-6 22e-6 34e-6 > vsel_noraw/vsel.times
.endc
.end
