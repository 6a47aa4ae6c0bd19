Compensation
============

The loop has three stages: the pMOS pair into V1, the non-inverting stage 2
into GATE, and the pass device into VOUT with 100 pF of load capacitance. Three
cap_cmim capacitors set it, and the cascode biases decide how much headroom the
gain devices keep.

.. list-table:: Compensation capacitors (nominal cap_cmim, 1.5 fF/um2)
   :header-rows: 1

   * - Capacitor
     - Nodes
     - Side (um)
     - Value (pF)
   * - Cm1
     - V1 to VOUT
     - 83.7
     - 10.5
   * - Ccf
     - VOUT to X, the source of MN3
     - 18.3
     - 0.5
   * - Cm2
     - GATE to VOUT
     - 63.2
     - 6.0
   * - Total
     -
     -
     - 17.0

The first cut had 14.5 pF (4, 0.5 and 10 pF). The total went up, not down, and
the reason is the light-load decay row, explained below.

Poles and zeros
---------------

Cm1 makes V1 the dominant node. The loop crosses unity at beta gm1 / (2 pi Cm1),
about 230 kHz at tt and 264 kHz at slow_cold (beta = 0.5), and the stability
bench measures 184 to 287 kHz over the corners and loads.

GATE and VOUT form the complex pair. Both nodes integrate: stage 2 drives GATE
as a current into C2 + Cm2, and the pass device drives VOUT as a current into
C3. The pair sits near f_O = sqrt(gm2 gm3 / ((Cgd + C2) C3)) from section II of
"A Low-Dropout Regulator for SoC With Q-Reduction", with Cgd taken as Cm2 plus
the pass device's own overlap (tens of fF). What damps it is a path that makes
GATE follow VOUT without integration, and here Cm2 is that path: it
acts as a conductance of about gm3 Cm2 / (C2 + Cm2) at VOUT. The main loop works
against it, because the error current that reaches V1 is integrated on Cm1, and
at the pair that shows up as a negative conductance of about beta gm1 C3 / Cm1.
At 50 uA, where gm3 is smallest, the two nearly balance, which is why Cm1 grew
to 10.5 pF and stage 2 runs at a low gm2.

The feed-forward path (MPF, MN4 and M08) gives the left-half-plane zero of the
reference design and moves GATE with VOUT through the mirror ratio of M08. Its
gate on node M used to be 0.99 pF (M08 at 4 um), which put a pole near 4 MHz,
right on the pair. M08 is now 16/1 um, and node M is well above 10 MHz.

Ccf feeds VOUT into X, the low-impedance source of MN3, so its current reaches
V1 with Cm1's sign. Below gmcf / (2 pi Ccf), about 17 MHz, it is an extra
Miller capacitor that is only one-way. Above that corner it is a
transconductance gmcf from VOUT into V1. Neither adds phase lead at the pair,
and the reference design's own Q formula (its equation 5) gives the two Ccf
terms 7 to 8% of the damping at every corner. A small gmcf would shunt the
mirror's half of the error current into Ccf at high frequency, but MN3 then
needs a large overdrive and NB rises above what VIN 1.7 V leaves at -40 C (see
Attempts).

.. list-table:: Complex pair at 100 uA, from operating points (Q from equation 5 of the reference, UGF = beta gm1 / (2 pi Cm1))
   :header-rows: 1

   * - Corner
     - gm1 (uA/V)
     - gm2 (uA/V)
     - gm3 (mS)
     - gmcf (uA/V)
     - C2 (pF)
     - f_O (MHz)
     - Q
     - UGF (kHz)
     - f_O / (Q UGF)
     - -180 deg at (MHz, bench)
   * - tt
     - 30.3
     - 42.3
     - 2.48
     - 54.7
     - 1.78
     - 1.84
     - 0.57
     - 230
     - 14.0
     - 4.54
   * - slow_cold
     - 34.8
     - 47.6
     - 3.00
     - 60.2
     - 1.85
     - 2.14
     - 0.55
     - 264
     - 14.7
     - 5.19
   * - slow_hot
     - 24.9
     - 33.8
     - 1.96
     - 46.5
     - 1.71
     - 1.47
     - 0.58
     - 188
     - 13.6
     - 3.76
   * - fast_hot
     - 26.8
     - 41.6
     - 2.03
     - 49.8
     - 1.77
     - 1.65
     - 0.63
     - 203
     - 13.0
     - 3.95

The rule f_O >= 3.2 Q UGF holds with a factor of four to spare at slow_cold,
the corner with the highest UGF. Note that the bench finds the -180 degree
point two to three times above f_O, because the feed-forward path adds to gm2,
so the formula is the conservative side.

Cascode and tail biases
-----------------------

MN3 and MN6 each get their own gate bias from a stack of two diodes: a replica
of the cascode over a wide diode that stands in for its mirror device (MNB3
over MNB5 for NB, MNB6 over MNB4 for NB6). MN6 is wide and in weak inversion,
so its Vdsat is about 0.1 V and Y fits between Vdsat(MN4) + 0.1 V and
M - Vdsat(MN6) - 0.1 V, a window of only 50 mV at fast_hot. X has more room,
since V1 sits near 0.9 V.

The stacks and the tail are fed from wide pMOS diodes in weak inversion (MPW in
the buffer, MPT2 in stage 1), each carrying 1 uA copied from PB through an nMOS
mirror. A direct mirror of PB needs about 0.18 V at slow_cold, and at VIN 1.7 V
that left the tail 39 mV from triode and the NB source in triode. The wide
diodes saturate at about 0.1 V. Both generators together cost 4 uA.

.. list-table:: Smallest headroom |Vds| - |Vdsat| over stage 1, buffer and stage 2, including the bias devices, at codes 0 and 31 and loads of 100 uA and 20 mA
   :header-rows: 1

   * - Corner
     - Smallest (mV)
     - Next
   * - tt
     - 114 (MN6)
     - 263 (MPR)
   * - slow_cold
     - 105 (MN6)
     - 111 (MPB3), 120 (MP0)
   * - slow_hot
     - 137 (MN6)
     - 179 (MPR)
   * - fast_hot
     - 112 (MN4)
     - 134 (MN6), 135 (MN5)

Ablation
--------

``make ablation`` copies the sources into build/ablation/VARIANT, applies the
variant's patch, netlists the copy and runs the stability bench at tt and
fast_hot, two simulations at a time. It writes the table below to
build/ablation/table.txt. The Ccf variant uses the planted fault
tests/faults/ccf_missing.patch, the others the patches in tests/ablation. MN3
cannot reach twice its gm at 2.5 uA, because it already runs near weak
inversion (gm/Id about 22 /V), so the widest variant gives 1.6 times. Each MN3
variant scales the replica MNB3 alike, so X stays where it was. The columns are
the smallest phase margin from 100 uA to 20 mA, the phase margin at 50 uA, the
smallest gain margin from 100 uA to 20 mA and the largest decay ratio over all
loads.

.. list-table:: Ablation, stability bench (make ablation)
   :header-rows: 1

   * - Variant
     - Corner
     - PM, 100 uA to 20 mA (deg)
     - PM at 50 uA (deg)
     - GM, 100 uA to 20 mA (dB)
     - Largest decay ratio
   * - baseline
     - tt
     - 107.3
     - 108.7
     - 22.0
     - 0.363
   * - baseline
     - fast_hot
     - 109.4
     - 110.1
     - 20.4
     - 0.425
   * - ccf_out
     - tt
     - 107.5
     - 108.9
     - 21.9
     - 0.361
   * - ccf_out
     - fast_hot
     - 109.9
     - 110.4
     - 20.3
     - 0.424
   * - cm2_out
     - tt
     - -6.8
     - -7.3
     - -2.7
     - 0.963
   * - cm2_out
     - fast_hot
     - -6.1
     - -5.1
     - -2.3
     - 1.443
   * - mn3_half
     - tt
     - 107.0
     - 108.5
     - 22.1
     - 0.363
   * - mn3_half
     - fast_hot
     - 109.2
     - 109.9
     - 20.6
     - 0.425
   * - mn3_wide
     - tt
     - 107.4
     - 108.9
     - 21.9
     - 0.362
   * - mn3_wide
     - fast_hot
     - 109.6
     - 110.3
     - 20.4
     - 0.425

Ccf out moves nothing by more than a few tenths, so the planted fault is not
caught by any stability row. Without Cm2 the loop has three unity crossings and
a negative margin from 50 uA to 2 mA at both corners, so Cm2 carries the
damping (the decay ratio of that variant means little, because the output
oscillates). Halving the buffer gm or raising it by 1.6 times moves no figure
by more than 0.4 deg or 0.2 dB.

Attempts
--------

Three attempts tried to move the damping onto Ccf and the buffer. The figures
are from the stability deck with the design's leaves, at the loads named.

1. Cm2 cut, Ccf and a small-gm MN3 left to damp. With Cm2 removed and the first
   cut otherwise unchanged, the loop is unstable from 50 uA to 1 mA at tt (three
   unity crossings, gain margin -16.7 dB at 50 uA). Without Ccf as well it is
   -9.3 dB, so Ccf makes it worse. Ccf at 2 pF with MN3 at 1/8 um gave -16.3 dB.
   With node M made fast (as in attempt 2), 3 pF of Cm2, 2 pF of Cm1 and 2 pF of Ccf (7 pF in all) the phase margin
   at 50 uA is 26 deg, the gain margin 4.2 dB and the small step does not decay
   (ratio 1.01).
2. Node M made fast (M08 at short L), Ccf at 2 pF, MN3 at 1/2 um (gmcf
   18.7 uA/V at tt), Cm1 6 pF and Cm2 8 pF (16 pF). Gain margin is 15 to
   17 dB at 50 uA, but the decay ratio at 50 uA is 0.54 at tt and 0.60 at
   fast_hot. With Ccf removed it improves to 0.50 and 0.555. At fast_hot and
   50 uA, 2 pF more Ccf raised the ratio by 0.05, while 2 pF more Cm1 lowered it
   by 0.08 and 4 pF more Cm2 by 0.08. A gmcf of 13.7 instead of 16.5 uA/V moved
   it by 0.006.
3. Smaller gmcf by a low-current, long MN3. An MN3 at 1/8 um (gmcf 7.6 uA/V)
   with 2 pF of Ccf gave a ratio of 0.33 at 50 uA, but the run had MPR pushed
   toward triode (gm1 fell from 30 to 21 uA/V), which explains most of it. With
   the bias corrected, NB = X + Vgs(MN3) needs about 1.6 V at slow_cold, and VIN
   1.7 V leaves 1.5 V for the NB source. MN3 had to become wide (8/1 um, gmcf
   55 uA/V) to give every device 100 mV, and Ccf was set back to 0.5 pF, where
   it does little harm.

Ccf therefore does not carry the damping. The design that meets every row keeps
Cm2 as the damping element and spends its capacitance on Cm1 instead. Two other
trials were kept out: a 20 uA bleeder at VOUT (an ideal 60 kOhm in the trial)
lowered the decay ratio at fast_hot and 50 uA by 0.09, about what 2 pF more
Cm1 gives, and a degenerated M05 (50 kOhm of rppd) kept gm2 low at a higher stage-2
current but let the load release overshoot 258 mV at slow_hot.

Ccf on the diode side
---------------------

A fourth attempt looked at the sign of the Ccf path. On a three-node model
(V1, GATE, VOUT) the Routh test gives the pair a damping term proportional to
-a Ccf gm2 Rcf, where a is +1 when the Ccf current reaches V1 with Cm1's sign
and -1 when it reaches V1 inverted. X is on the output side of the mirror, so
a = +1 there and Ccf on X can only take damping away, which is what the
attempts above saw. Equation 5 of the reference assumes the inverted sign.

With Ccf moved to Y, the source of MN6 on the diode side, its current reaches
V1 through MN5 with the sign reversed. The trial used Ccf of 2 pF in series
with 21 kOhm of rppd (Rcf about 37 kOhm with MN6's 1/gm), Cm1 9.5 pF, Cm2 1 pF
(12.5 pF in all), and stage 2 at a gm2 of about 210 uA/V (M06 four times M07).
Node M then also drives M08, whose gm is about nine times MN4's, and that path
undamped the pair (gain margin -4.95 dB at 50 uA, tt) until M08's gate was fed
from M through a 1.6 MOhm rhigh and 0.5 pF low-pass near 0.2 MHz. On the
schematics, with the stability and bias benches, it gave:

.. list-table:: Ccf on Y, schematics (stability, bias)
   :header-rows: 1

   * - Corner
     - PM (deg)
     - GM (dB)
     - Largest decay ratio, 100 uA to 20 mA
     - Decay ratio at 50 uA
     - Headroom (mV)
   * - tt
     - 89.2
     - 14.6
     - 0.421
     - 0.468
     - 114
   * - slow_cold
     - 87.4
     - 15.6
     - 0.383
     - 0.451
     - 105
   * - slow_hot
     - 90.7
     - 15.1
     - 0.428
     - 0.460
     - 137
   * - fast_hot
     - 93.3
     - 13.8
     - 0.392
     - 0.421
     - 112

Here Ccf carries the damping. With Ccf left out at tt the gain margin fell from
14.6 to 11.7 dB and the decay ratio rose from 0.421 to 0.696, which fails the
step_decay row, and without the M08 filter the loop oscillated. The load step
at slow_hot was 168 mV down and 80 mV up, the ground current at tt 47.3 uA.
The dac rows, the load step at the other corners, the mismatch set and a
layout were not run for it.

It is not the design that is built. It puts a signal on the diode side of the
mirror and filters M08's gate, so the push-pull stage no longer acts as the
feed-forward path at the crossing. Both change the architecture (sections
Compensation and Blocks), which needs its own review, and the core would have
to be drawn again with two more resistors and a capacitor. The built design
keeps Cm2 as the damping element, and q_reduction stays open with these
figures as its best lead.

Figures of the design
---------------------

The stability bench ran at all four corners, and the load-step bench at tt and
slow_hot. The decay ratio and the both-ways load-step figures were taken from
the benches' raw files by the definition of the stability and load-step rows,
ahead of their landing in the measurement package. Headroom comes from
operating points at codes 0 and 31 with loads of 100 uA and 20 mA.

.. list-table:: Figures at the four corners
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - PM, 100 uA to 20 mA (deg)
     - 107.3
     - 108.4
     - 105.2
     - 109.4
   * - PM at 50 uA (deg)
     - 108.7
     - 110.4
     - 107.8
     - 110.1
   * - GM, 100 uA to 20 mA (dB)
     - 22.0
     - 22.1
     - 23.4
     - 20.4
   * - GM at 50 uA (dB)
     - 19.4
     - 19.8
     - 20.5
     - 17.7
   * - Largest decay ratio (at 50 uA)
     - 0.363
     - 0.310
     - 0.328
     - 0.425
   * - Decay ratio at 100 uA
     - 0.215
     - 0.180
     - 0.180
     - 0.268
   * - UGF (kHz)
     - 252 to 270
     - 268 to 287
     - 184 to 198
     - 251 to 272
   * - gm2 (uA/V)
     - 42.3
     - 47.6
     - 33.8
     - 41.6
   * - V1 floor / edge margin (mV)
     - 660 / 272
     - 779 / 330
     - 622 / 190
     - 563 / 152
   * - Smallest headroom (mV)
     - 114
     - 105
     - 137
     - 112
   * - Load step up / down, both ways (mV)
     - 170.6 / 148.2
     - not run
     - 221.8 / 206.8
     - not run

The other rows that the rework touches were run once at tt: trim
(vout_error_mV 1.05, code 15, trim step 3.38 mV at VOUT, uncalibrated 2.33 mV),
dac (DNL 4e-7 LSB, monotonic), enable (ground current 32.4 uA, done after
14.5 us, stored code 15, VOUT error 0.089%, start-up peak 1.199 V) and, at
slow_hot, dropout (150.5 mV). The enable bench was not run at the other
corners, and trim, dac and dropout were not run at the other corners either.

Class-AB drive of GATE
----------------------

In the class-A stage 2, M06 pulls GATE up with a current that follows M05,
and M08 pulls it down with about 8 uA whatever V1 does. When the load steps
up, VOUT drops and Cm1 takes V1 down with it, so M06 turns off and GATE
falls only at M08's rate while the pass device is still at its light-load
current. The same rate holds GATE near VIN for about 0.4 us after CAL falls at
start-up. When the load steps down, M06 lifts GATE with only about twice
M05's current, and VOUT rises 208 mV above regulation at slow_hot.

Ten devices in their own corner of stage 2 add a pull-down and a push that
are both off at rest. Each compares a copy of M05's current with a
reference taken from M08's current and drives GATE with a multiple of the
difference:

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate
     - W/L (um)
     - Role
   * - M10
     - PULLREF, M
     - 5.2/1
     - a third of M08's current, about 2.4 uA
   * - M12
     - PULLREF, PULLREF
     - 5/1
     - pMOS diode of the reference
   * - M09, M13
     - PULL; PULLREF, V1
     - 5/1, 2/3
     - the reference against a copy of M05
   * - M14, M11
     - PULL, PULL; GATE, PULL
     - 0.5/0.5, 10/0.5
     - M13's shortfall, twenty times onto GATE
   * - M15, M16
     - PUSH; PULLREF, V1
     - 11.5/1, 2/3
     - 2.3 times the reference against a copy of M05
   * - M17, M18
     - PUSH, PUSH; GATE, PUSH
     - 0.5/0.5, 5/0.5
     - M16's excess, ten times onto GATE

At rest M05 carries half of M08's current, because GATE balances there, so
the thresholds are ratios of currents that are already in the stage and
follow the corners. The pull-down conducts once M05's current falls below
65% of its rest value (about 80 mV of V1 below rest at slow_hot) and sinks at
most twenty times the reference, about 50 uA, at any VIN. The push conducts
once M05's current exceeds 1.5 times its rest value. Both add about 8.6 uA
of standing current: the reference and the two copies of M05.

During CAL the pull-up of the calibration switch holds GATE at VIN against
M11. In the first three periods V1 has not been reset yet and sits near
0.54 V, so M11 sinks its full current there (the enable bench at slow_hot
draws 112 uA from VIN instead of 64 uA, with GATE 25 mV below VIN). During
the search V1 sits near VR1, at about 70% of the rest current at slow_hot
and near the pull-down's threshold at fast_hot.

A first version drove a large nMOS from a comparator through an inverter.
Its gate went to VIN, and at fast_hot (VIN 3.6 V) the pass device turned on
in bursts that pushed VOUT 338 mV above regulation after the rising load
edge. The current-mode version has no such state. A push twice as strong
(M18 10 um wide) took the overshoot at slow_hot down to 90 mV but sent GATE
past its light-load level, and the ring-back grew to 144 mV.

The load-step bench on the schematic core, in mV, before and after the
ten devices:

.. list-table::
   :header-rows: 1

   * - Corner
     - rising load, below
     - rising load, above
     - falling load, above
     - falling load, below
   * - tt
     - 171.0 / 131.9
     - 34.9 / 17.3
     - 149.1 / 79.5
     - 115.2 / 110.6
   * - slow_cold
     - 143.2 / 114.9
     - 29.2 / 15.0
     - 128.8 / 68.9
     - 88.0 / 93.0
   * - slow_hot
     - 222.3 / 167.3
     - 46.4 / 17.6
     - 208.4 / 109.2
     - 144.6 / 139.1
   * - fast_hot
     - 199.5 / 143.1
     - 34.0 / 17.6
     - 166.6 / 93.8
     - 134.2 / 119.6

The small-signal loop at rest is left alone. The stability bench on the
schematic core at slow_hot and fast_hot, with and without the ten devices,
moved the smallest phase margin by at most 0.13 deg, the gain margin by
0.15 dB and the decay ratio by 0.0016 (fast_hot: 45.96 to 45.83 deg, 18.74 to
18.59 dB, 0.272 to 0.273). The enable bench stored the same codes as before
(15 at tt, slow_cold and slow_hot, 14 at fast_hot), and the ground current at
tt is 43.9 uA.

The ring-back after the falling edge changes least. V1 stays above its rest
level until VOUT has crossed regulation, because Cm1 carries VOUT's
overshoot onto V1, so the pull-down starts only near the minimum.

At start-up the pull-down takes GATE from VIN to the pass device's threshold
within 0.1 us of CAL falling, where M08 alone needed 0.4 us. What follows is
the loop's own settling. At slow_hot and 1 mA VOUT first rises at about
0.4 V/us, the slew rate that the tail current sets on Cm1, and from about
1.7 us after release the error falls as a single exponential with a time
constant of 1.3 us, so VOUT is 1.89% short of its final value 20 us after EN
(1.93% before). That is a closed-loop pole near 120 kHz, below the 188 kHz
crossing of the loop broken at FB at 1 mA. The FB break shows 108 deg of
phase margin, more than a single pole gives, so the loop has a zero below
its crossing, and the slow closed-loop pole sits near it. Start-up within 1%
at slow_hot therefore waits for the compensation, not for stage 2's drive.
