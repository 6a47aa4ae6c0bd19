Compensation
============

The loop has three stages: the pMOS pair into V1, the non-inverting stage 2
into GATE, and the pass device into VOUT with 100 pF of load capacitance. Cm1
splits the poles, Cm2 and the Ccf branch damp the complex pair that GATE and
VOUT form, and a low-pass on M08's gate keeps the feed-forward transistor from
undoing that damping.
Cmm loads the diode node M. It stands in for the body capacitance that the
schematic's single Rf device puts on M and that the drawn chain of bars spreads
along its length (see "Margin lost in the drawn core" in the design failures
notes).

.. list-table:: Compensation capacitors (nominal cap_cmim, 1.5 fF/um2)
   :header-rows: 1

   * - Capacitor
     - Cell
     - Nodes
     - Side (um)
     - Value (pF)
   * - Cm1
     - stage1
     - V1 to VOUT
     - 67.06
     - 6.75
   * - Cmm
     - stage1
     - M to VSS
     - 18.26
     - 0.5
   * - Ccf
     - buffer
     - VOUT to CF
     - 44.7
     - 3.0
   * - Cm2
     - pass
     - GATE to VOUT
     - 36.5
     - 2.0
   * - Cf
     - stage2
     - MF to VSS
     - 12.9
     - 0.25
   * - Total
     -
     -
     -
     - 12.5

.. list-table:: Resistors of the compensation
   :header-rows: 1

   * - Resistor
     - Cell
     - Nodes
     - Size
     - Value at tt
   * - Rcf (rppd)
     - buffer
     - CF to Y
     - 1 by 57.7 um
     - 14.9 kOhm
   * - Rf (rhigh)
     - stage2
     - M to MF
     - 0.5 um, 40 segments of 134.6 um
     - 17.5 MOhm

Stage 2 runs at about 18 uA, set by M08 as a mirror of MN4 (32/1 um against
16/4 um). Its gain gm2 is the gm/Id of M05 times that current, because M06
returns M05's current three times over. The bias bench gives 64.4 uA/V at
slow_hot, 80.3 at tt, 80.9 at fast_hot and 89.2 at slow_cold.

Main loop
---------

Cm1 makes V1 the dominant node. Below the corner of the Ccf branch, Ccf takes
its share of the Miller current away from Cm1, so the crossing sits near
beta gm1 / (2 pi (Cm1 - Ccf)), about 0.5 MHz for beta = 0.5. Broken at FB, the
stability bench finds 419 to 447 kHz at slow_hot and 597 to 635 kHz at
fast_hot, with 66 to 71 degrees of phase margin from 100 uA to 20 mA at every
corner.

Complex pair
------------

GATE and VOUT both integrate, and they form a pair near
f_O = sqrt(gm2 gm3 / ((C2 + Cm2) C3)) / (2 pi). Broken at GATE, the loop
crosses unity close to f_O, 2.3 MHz at 100 uA and 4.4 MHz at 20 mA at tt
(2.8 and 4.3 MHz at slow_cold), and its phase margin is a direct reading of
the pair's damping. Three terms set it:

* Cm2. While VOUT integrates, Cm2 loads GATE with a conductance of about
  gm3 Cm2 / C3, which turns stage 2 into a flat gain near the pair. This term
  grows with the load and carries the pair from a few mA up.
* The Ccf branch. A current that Ccf pushes into Y flows through MN6 into the
  diode node M and leaves MN5 at V1 with the opposite sign to Cm1's. Above the
  branch's corner, 1 / (2 pi Ccf (Rcf + 1/gm6)), about 1.6 MHz with 1/gm6
  near 18 kOhm, this current is resistive, and at V1 it rotates the signal that
  Cm1 brings from VOUT by a lead of roughly 1 / (2 pi f (Rcf + 1/gm6) Cm1). This term
  matters most at light load, where gm3 and Cm2's share are small. It is the
  Q-reduction of "A Low-Dropout Regulator for SoC With Q-Reduction" (section
  II), whose current buffer is likewise the mirror's diode.
* The main loop, which works against both: the error current integrated on Cm1
  acts at the pair like a negative conductance of about beta gm1 C3 / Cm1.

Ccf above the corner and the main loop reach V1 with opposite signs, so Rcf
must keep 1 / (Rcf + 1/gm6) well above beta gm1 (about 30 against
13 uA/V). A lower Rcf raises that margin but moves the corner up toward the
pair, where the branch no longer leads. In trials at fast_hot with 2 pF of Ccf
the decay ratio at 100 uA was 0.56 at 0.5 kOhm, 0.47 at 8 kOhm, 0.42 at
20 kOhm and 0.44 at 40 kOhm. With 3 pF, 15 kOhm keeps the corner below the
pair.

M08 filter
----------

M carries the Ccf current as well, and M08 (gm about 230 uA/V, seven times
MN4's) would turn it into a current into GATE one integration earlier than the
path through V1. That current undamps the pair: with the filter corner near
1 MHz the loop oscillated at every load in a trial at fast_hot. Rf and Cf,
with M08's own gate, put the corner near 20 kHz, well below the main loop's
crossing, so that at 2 MHz M08 passes well under a tenth of the Ccf current.
The lower the corner, the better the light-load damping: in a trial at
fast_hot with 4 pF of Ccf the decay ratio at 100 uA was 0.39 with the corner
near 150 kHz and 0.25 near 100 kHz. The resistor is long so that the
capacitor stays small, since Cf counts toward the 12.5 pF.

The filter also removes the feed-forward zero that M08 used to place near the
crossing. The main loop keeps 66 degrees or more at FB without it.

Its time constant of about 10 us would otherwise reach the calibration.
After power-up, or after a change of M's level, Cf charges through Rf, and
the 10 to 20 nA that it draws from M while the search runs read as input
offset (one code is about 25 nA). M19 (4/1 um) shorts Rf while CAL is high,
so MF follows M within a fraction of a microsecond and the search sees no
filter current. It is off once CAL falls, when the filter works as before.

Rcf and the load step
---------------------

Rcf also limits the Ccf current during a load step, which should stay below
the 2.5 uA that the diode branch carries, or the branch starves and the damping
goes when it is needed. It does not. VOUT moves at up to 4.7 V/us in the load
step at slow_hot, and the current across Rcf (taken at its nominal 15 kOhm)
peaks at about 7 uA out of Y during the rising load edge, above 2.5 uA for
110 ns, and at about 2.7 uA into Y for 215 ns of the ring-back after the
release. Keeping it under 2.5 uA would take Rcf + 1/gm6 near 80 kOhm, and
its inverse would then fall below beta gm1, where the branch no longer
damps. The load step still meets its rows at slow_hot (236.4 mV under,
158.8 mV over).

Cascode and tail biases
-----------------------

MN3 and MN6 each get their own gate bias from a stack of two diodes: a replica
of the cascode over a wide diode that stands in for its mirror device (MNB3
over MNB5 for NB, MNB6 over MNB4 for NB6). MN6 is wide and in weak inversion,
so its Vdsat is about 0.1 V and Y fits between Vdsat(MN4) + 0.1 V and
M - Vdsat(MN6) - 0.1 V. The stacks and the tail are fed from wide pMOS diodes
in weak inversion (MPW in the buffer, MPT2 in stage 1), each carrying 1 uA
copied from PB, because a direct mirror of PB needs about 0.18 V at slow_cold
and VIN 1.7 V leaves no room for it.

V1 sits at Vgs of M05 and must stay below MPR's edge, TAIL - Vdsat(MPR). A
narrower M05 lowers gm2 but raises V1, and at 2/3 um MPR kept only 82 mV at
fast_hot, so M05 is 2.5/3 um.

.. list-table:: Smallest |Vds| - |Vdsat| over stage 1, the buffer and stage 2 at codes 0 and 31, 100 uA and 20 mA, and V1's margins at 100 uA, mid code (bias bench)
   :header-rows: 1

   * - Corner
     - Smallest (mV)
     - Next (mV)
     - V1 above the cascode floor (mV)
     - V1 below MPR's edge (mV)
   * - tt
     - 115 (MN6)
     - 259 (MPR)
     - 665
     - 268
   * - slow_cold
     - 105 (MN6)
     - 111 (MPB3)
     - 781
     - 329
   * - slow_hot
     - 137 (MN6)
     - 173 (MPR)
     - 628
     - 184
   * - fast_hot
     - 112 (MN4)
     - 128 (MPR)
     - 578
     - 138

Figures
-------

.. list-table:: Stability bench on schematics, smallest over both breaks, 100 uA to 20 mA (signoff sim)
   :header-rows: 1

   * - Corner
     - PM (deg)
     - GM (dB)
     - Largest decay ratio
     - PM at 50 uA (deg)
     - GM at 50 uA (dB)
     - Decay ratio at 50 uA
   * - tt
     - 50.8
     - 14.1
     - 0.220
     - 39.5
     - 10.7
     - 0.404
   * - slow_cold
     - 51.1
     - 15.5
     - 0.162
     - 43.6
     - 12.4
     - 0.298
   * - slow_hot
     - 53.2
     - 14.8
     - 0.203
     - 40.3
     - 11.0
     - 0.385
   * - fast_hot
     - 47.7
     - 12.5
     - 0.283
     - 33.9
     - 8.8
     - 0.481

The smallest phase margin is always the GATE break at 100 uA. At 50 uA the
phase margin misses 45 degrees at every corner, the gain margin misses 10 dB
at fast_hot, and the decay ratio stays above 0.30 except at slow_cold.

.. list-table:: Other rows on schematics (signoff sim)
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
   * - enable
     - tt
     - ground current 43.9 uA, code 15, VOUT error 0.05 to 0.11%, settled to 0.007% at 20 us, peak 1.204 V
   * - enable
     - slow_cold
     - ground current 43.0 uA, code 15, VOUT error 0.06 to 0.10%, settled to 0.012%, peak 1.207 V
   * - enable
     - slow_hot
     - ground current 41.4 uA, code 15, VOUT error 0.04 to 0.12%, settled to 0.004%, peak 1.203 V
   * - enable
     - fast_hot
     - ground current 52.5 uA, code 14, VOUT error 0.33 to 0.38%, settled to 0.022%, peak 1.196 V
   * - load_step
     - tt
     - undershoot 182.0 mV, overshoot 116.7 mV
   * - load_step
     - slow_cold
     - undershoot 149.0 mV, overshoot 100.6 mV
   * - load_step
     - slow_hot
     - undershoot 236.4 mV, overshoot 158.8 mV
   * - load_step
     - fast_hot
     - undershoot 211.7 mV, overshoot 132.2 mV
   * - dropout
     - slow_hot
     - 150.5 mV
   * - trim
     - tt
     - code 15, VOUT error 1.04 mV (2.34 mV before calibration), trim step 3.38 mV
   * - dac
     - tt
     - DNL 4e-7 LSB, monotonic, LSB 51.3 nA

The load step misses the 200 mV aimed at in the budgets at slow_hot and
fast_hot, although it meets the 250 mV limit. Trim, dac and dropout ran at
the corners named only, and the mismatch samples were not run.

Figures on the extracted core
-----------------------------

The tables above are from the schematics before Cmm and the wider M09. The
rows below are from the extracted core with Cmm, Cm1 at 6.75 pF and M09 at
6 um (signoff sim, one corner a run). Phase margin, gain margin and decay
ratio are the smallest over both breaks from 100 uA to 20 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - PM (deg)
     - GM (dB)
     - Largest decay ratio
     - Load step, rising load below (mV)
     - Load step, falling load (mV)
   * - tt
     - see below
     - see below
     - see below
     - 191.6
     - 125.0
   * - slow_cold
     - 46.8
     - 14.9
     - 0.191
     - 157.6
     - 99.2
   * - slow_hot
     - 51.4
     - 14.2
     - 0.172
     - 242.4
     - 180.9
   * - fast_hot
     - 46.9
     - 12.2
     - 0.267
     - 202.6
     - 131.4

The stability runs at slow_cold and slow_hot were made with M09 at 5 um,
which is off at rest. At fast_hot the change moved the phase margin from
46.93 to 46.90 deg and the decay ratio from 0.261 to 0.267. The smallest
phase margin is the GATE break at 100 uA at every corner, so the room above
45 degrees is under 2 degrees at slow_cold and fast_hot. The bias bench at
fast_hot gives 111.6 mV of headroom, short of the 48
aimed at.

At tt the stability bench's operating point failed at 5 mA with Cmm in place
(the fallback transient operating point left VOUT at 0.38 V, and the post
script stopped there). At 4 mA and 10 mA the loads around it gave 66.4 and
66.3 deg at FB and 73.4 and 78.7 deg at GATE, and at 100 uA 48.4 deg at GATE.
With M09 at 6 um the same failure moved to 100 uA, so the tt row is still
open. The operating point fails at every load there, and the singular-matrix
warnings name nodes inside the Rf chain. Neither itl1=500, gminsteps=100 nor
a nodeset on VOUT at 1.2 V helped at 5 mA.

With the planted fault that leaves Ccf and Rcf out (schematic copy at
fast_hot), the phase margin falls to 23.5 degrees and the decay ratio rises
to 0.561, so the fault still fails both rows. The total is 12.49 pF.

Ablation
--------

``make ablation`` copies the sources into build/ablation/VARIANT, applies the
variant's patch, netlists the copy and runs the stability bench on its
schematics at tt and fast_hot, at both output voltages (``--at vsel=0`` and
``--at vsel=1``), three simulations at a time. It writes the tables below to
build/ablation/table_vsel0.txt and table_vsel1.txt. Ccf out uses the planted
fault tests/faults/ccf_missing.patch, which takes Ccf and Rcf out of the
buffer, the others the patches in tests/ablation. The capacitance column is
the nominal cap_cmim total of each copy's netlists. Both tables come from one
run of ``make ablation`` on the design with the 20-unit divider and its tap
switch.

.. list-table:: Ablation at 1.2 V (VSEL low), stability bench on schematics (make ablation); PM, GM and decay ratio over 100 uA to 20 mA, then at 50 uA
   :header-rows: 1

   * - Variant
     - Corner
     - Compensation (pF)
     - PM (deg)
     - GM (dB)
     - Decay ratio
     - PM at 50 uA (deg)
     - GM at 50 uA (dB)
     - Decay ratio at 50 uA
   * - baseline
     - tt
     - 12.49
     - 51.2
     - 14.0
     - 0.204
     - 44.3
     - 10.5
     - 0.357
   * - baseline
     - fast_hot
     - 12.49
     - 51.2
     - 12.4
     - 0.257
     - 39.1
     - 8.7
     - 0.438
   * - ccf_out
     - tt
     - 9.49
     - 27.8
     - 13.2
     - 0.513
     - 19.3
     - 9.4
     - 0.655
   * - ccf_out
     - fast_hot
     - 9.49
     - 23.5
     - 11.7
     - 0.561
     - 16.3
     - 8.0
     - 0.682
   * - rcf_short
     - tt
     - 12.49
     - 45.1
     - 10.5
     - 0.472
     - 28.3
     - 7.0
     - 0.665
   * - rcf_short
     - fast_hot
     - 12.49
     - 39.7
     - 9.1
     - 0.513
     - 22.8
     - 5.6
     - 0.722
   * - cm2_out
     - tt
     - 10.49
     - 9.5
     - 5.8
     - 0.445
     - 22.8
     - -92.6
     - 0.416
   * - cm2_out
     - fast_hot
     - 10.49
     - 9.6
     - 5.5
     - 0.385
     - 30.4
     - -80.6
     - 0.339
   * - filter_out
     - tt
     - 12.24
     - 0.0
     - -18.1
     - 1.210
     - 0.0
     - -19.4
     - 0.866
   * - filter_out
     - fast_hot
     - 12.24
     - 0.0
     - -19.4
     - 1.367
     - 0.0
     - -20.3
     - 1.076

.. list-table:: Ablation at 1.0 V (VSEL high), the same run
   :header-rows: 1

   * - Variant
     - Corner
     - Compensation (pF)
     - PM (deg)
     - GM (dB)
     - Decay ratio
     - PM at 50 uA (deg)
     - GM at 50 uA (dB)
     - Decay ratio at 50 uA
   * - baseline
     - tt
     - 12.49
     - 49.6
     - 12.4
     - 0.247
     - 39.8
     - -76.8
     - 0.463
   * - baseline
     - fast_hot
     - 12.49
     - 48.8
     - 10.8
     - 0.307
     - 32.9
     - 7.0
     - 0.553
   * - ccf_out
     - tt
     - 9.49
     - 26.1
     - 11.6
     - 0.574
     - 17.0
     - 7.7
     - 0.737
   * - ccf_out
     - fast_hot
     - 9.49
     - 21.7
     - 10.0
     - 0.629
     - 13.9
     - 6.3
     - 0.770
   * - rcf_short
     - tt
     - 12.49
     - 39.7
     - 8.9
     - 0.557
     - 22.1
     - -76.8
     - 0.782
   * - rcf_short
     - fast_hot
     - 12.49
     - 33.8
     - 7.5
     - 0.607
     - 16.3
     - 3.9
     - 0.851
   * - cm2_out
     - tt
     - 10.49
     - 9.2
     - 5.6
     - 0.506
     - 21.9
     - -110.8
     - 0.509
   * - cm2_out
     - fast_hot
     - 10.49
     - 9.4
     - -59.0
     - 0.449
     - 29.0
     - -95.9
     - 0.450
   * - filter_out
     - tt
     - 12.24
     - 0.0
     - -18.3
     - 1.638
     - 0.0
     - -19.8
     - 0.837
   * - filter_out
     - fast_hot
     - 12.24
     - 0.0
     - -19.6
     - 1.387
     - 0.0
     - -20.8
     - 0.976

The run was made on the built design, with Cmm, Cm1 at 6.75 pF, the
class-AB drive and the filter's reset switch M19, on schematics, where Rf is
one device. At 1.2 V the figures are those of the run before the divider
gained its tap switch, within 0.1 deg, 0.1 dB and 0.01 of decay ratio except
filter_out's decay ratio, which only tells how fast an unstable loop grows.
Without Ccf the decay ratio exceeds 0.30 at both corners (0.513
at tt and 0.561 at fast_hot) and the GATE break falls to 24 to 28 degrees, so
the Ccf branch carries the light-load damping. In CI the planted fault is
caught by step_decay_light, the same decay at 100 and 200 uA on a bench of
its own, which the fault runs in about a minute (0.43 to 0.56 at tt and 0.48
to 0.61 at fast_hot on the extracted core). With Rcf
shorted the decay ratio is nearly as large (0.472 and 0.513), although the
phase margin is better than without Ccf: the branch's corner, about 2.9 MHz on
1/gm6 alone, then sits above the pair, where Ccf still takes Miller current
from Cm1 but no longer leads. Without Cm2 the GATE break falls to 9.5 degrees
from 100 uA to 20 mA, worst from 500 uA up, where Cm2's share of the damping
grows with gm3. Without the filter the loop oscillates at every load (the
bench prints a phase margin of 0 when the small step does not decay), which
is why M08 and the class-AB reference M10 cannot see M directly.

At 1.0 V beta is 0.6 instead of 0.5, so the loop gain is 20% higher. Every
variant loses margin, and the baseline itself reaches a decay ratio of 0.307
at fast_hot, above the 0.30 of step_decay (0.363 on the extracted core, see
the notes on the second output voltage). Each element keeps its part: Ccf
out takes the decay ratio to 0.574 and 0.629 (tt and fast_hot) and Rcf
shorted to 0.557 and 0.607. Without Cm2 the GATE break falls to 9.2 and 9.4
degrees, and without the filter the loop oscillates, as at 1.2 V.

Attempts
--------

The attempts that led here, with their figures, are in the design failures
notes (section "Q-reduction on the diode side").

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
     - 6/1, 2.5/3
     - 1.2 times the reference against a copy of M05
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
78% of its rest value and sinks at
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
