Second output voltage
=====================

VSEL picks the output level. Low gives 1.2 V, high gives 1.0 V, and it can
change at any time after DONE. The regulator keeps VFB at VREF (0.6 V) in both
cases, so the level is set by where VFB is taken off the divider: at half of
VOUT for 1.2 V and at 0.6 of VOUT for 1.0 V.

Divider and tap switch
----------------------

The divider is one string of 20 matched rppd units of 1 x 28.8 um (7.5 kOhm
each, 150 kOhm in all, so it draws 8 uA at 1.2 V) with a dummy unit
at each end. The mid tap has 10 units on each side, and the upper tap has 8
above it and 12 below, so both ratios are ratios of whole units. Ten units
would give the same two taps. The ratio's mismatch depends on the total area
of the string, not on the number of units, so 20 units cost nothing in
accuracy.

Two hv nMOS switches (MN12 on the mid tap, MN10 on the upper tap, 2/0.45 um)
connect one tap to VFB. Their gates are VSELB and VSEL at VIN level from the
VSEL level shifter. VFB only feeds the gate of MPF through the calibration
switch, so the tap switch carries no DC current and its on-resistance adds no
error. It only adds to the 36 kOhm source resistance of the tap. There is no
series switch in the string, because its drop would sit outside the
calibration and VOUT is clamped in power-down anyway.

The divider bench (``benches/divider.sp``) drives VOUT with a source and reads
the tap ratio and the on-resistance of the closed switch at each setting.

.. list-table:: Divider bench (signoff sim signoff/skaldo.toml divider --corner X)
   :header-rows: 1

   * - Corner
     - Mid ratio error (ppm)
     - Upper ratio error (ppm)
     - String current at 1.2 V (uA)
     - Switch on-resistance (kOhm)
   * - tt (1.8 V, 27 C)
     - -2.1
     - -1.6
     - 8.03
     - 2.73
   * - slow_cold (1.7 V, -40 C)
     - -2.2
     - -1.7
     - 7.38
     - 3.31
   * - slow_hot (1.7 V, 105 C)
     - -2.2
     - -1.7
     - 7.20
     - 5.92
   * - fast_hot (3.6 V, 105 C)
     - -2.0
     - -1.5
     - 8.79
     - 0.97

At slow_cold the gates see only 1.1 V above the 0.6 V tap, and the switch
still conducts with 3.3 kOhm. The largest figure, 5.9 kOhm at slow_hot, is a
sixth of the tap's own resistance. The ratio errors of a few ppm are the
schematic's, without mismatch.

Changing VSEL
-------------

The trim code is found once at enable, with VSEL low. The offset that it
cancels is referred to the input, so the same code serves at 1.0 V, where an
input error reaches VOUT multiplied by 1/0.6 instead of 2.

After VSEL rises, VFB jumps from 0.6 to 0.72 V and the loop turns the pass
device off. VOUT falls with the load current into the 100 pF and comes back to
1.0 V after a small undershoot. After VSEL falls, VFB drops to 0.5 V and VOUT
rises at the slew rate of the Miller loop. Either way VOUT settles within
about half a microsecond.

The vsel bench (``benches/vsel.sp``) runs the whole regulator with the FSM.
It calibrates at 1.2 V, takes VSEL high 3.5 us after DONE and low again 7 us
later, with 1 mA drawn by an nMOS mirror (1.00 to 1.02 mA at either level).
The level after each edge is VOUT's mean over the last microsecond before the
next edge. The settling time runs from the VSEL edge until VOUT stays within
2% of that level, and the excursion is the largest swing beyond it in percent
of the level.

.. list-table:: vsel bench (signoff sim signoff/skaldo.toml vsel --corner X)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - \|VOUT - 1.0 V\| (mV)
     - 12 (3 aimed at)
     - 0.65
     - 0.74
     - 0.60
     - 0.07
   * - \|VOUT - 1.2 V\| after the return (mV)
     -
     - 1.05
     - 1.05
     - 1.02
     - 0.65
   * - Settling, 1.2 to 1.0 V (us)
     - 10
     - 0.43
     - 0.78
     - 0.55
     - 0.41
   * - Settling, 1.0 to 1.2 V (us)
     - 10
     - 0.47
     - 0.46
     - 0.62
     - 0.45
   * - Excursion below 1.0 V (%)
     - 5
     - 1.91
     - 2.29
     - 1.54
     - 1.80
   * - Excursion above 1.2 V (%)
     - 5
     - 0.66
     - 0.75
     - 0.62
     - 0.72

A run takes 2.3 min at tt and 3.3 min at fast_hot.

Stability at 1.0 V
------------------

With beta at 0.6 the loop gain is 20% higher than at 1.2 V, and the crossing
at the FB break moves up by the same amount (607 to 727 kHz at fast_hot,
100 uA). The stability, load-step and dropout rows are run again with VSEL
high through ``at = {vsel = 1}`` (``signoff sim ... --at vsel=1``, extracted
core). signoff writes ``.param vsel=1.0`` after the deck, below the default
of 0 in ``benches/supplies.spice``, and ngspice keeps the last definition, so
these runs sit at 1.0 V (the load-step run at slow_cold reads 1.0017 V before
its first step).

.. list-table:: Rows at 1.0 V, smallest or largest over 100 uA to 20 mA
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Phase margin (deg)
     - 45
     - 46.7
     - 46.0
     - 49.5
     - 44.1 (missed)
   * - Phase margin at 1.2 V (deg)
     - 45
     - 48.6
     - 47.2
     - 51.5
     - 46.8
   * - Gain margin (dB)
     - 10
     - 11.9
     - 13.2
     - 12.5
     - 10.5
   * - Decay ratio
     - 0.30
     - 0.309 (missed)
     - 0.256
     - 0.256
     - 0.363 (missed)
   * - Decay ratio at 1.2 V
     - 0.30
     - 0.225
     - 0.193
     - 0.180
     - 0.271
   * - Load step, rising load (mV)
     - 250
     - 193.0
     - 158.9
     - 243.5
     - 203.8
   * - Load step, falling load (mV)
     - 250
     - 143.9
     - 95.9
     - 197.5
     - 142.8
   * - Dropout at code 10000 (mV)
     - 350
     - 177.2
     - 224.3
     - 215.2
     - 147.7

The phase margin (GATE break) and the decay ratio are worst at 100 uA. At
fast_hot both miss their limits, and at tt the decay ratio does (0.94 mV after
3.05 mV). The 1.2 V rows of the table come from the same bench with ``--at vsel=0``
on this divider, and they agree with the last CI run. The ablation run on
schematics shows the same trend (0.307 at fast_hot, see the compensation
notes). The load steps are no larger than at 1.2 V, where the rising load at
slow_hot reaches 243.1 mV. To tell the higher loop gain from the lower output
level, we ran the fast_hot deck once more with VSEL low and VREF at 0.5 V, so
that VOUT sits at 1.0 V with beta at 0.5. It gave 46.9 deg and 0.267, the
1.2 V figures. The loss at 1.0 V is therefore the higher loop gain alone,
and the compensation, which has about 2 deg to spare at 1.2 V, must absorb
it. The two rows stand in the pending list until it does.

The dropout bench holds the trim at code 10000, so the dropout row is
measured at that code. At 1.0 V the first stage, not the pass device, can set
the dropout: at low VIN the first stage's tail runs out of room while GATE
still has some, and the trim code then decides which way VOUT moves. With
code 01111, which the FSM stores at slow_cold, the dropout is larger than
224.3 mV; no run gives it.
