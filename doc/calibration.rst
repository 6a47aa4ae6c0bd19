Calibration through the comparator
==================================

At enable the FSM finds the trim code with the amplifier itself as the
comparator. GATE is held at VIN, VOUT is clamped to VSS and FB sits on VREF, so
stage 1's output current at V1 is the residual offset current of the trial code
(less the CAL half unit, which makes the search round instead of truncate).
Each bit takes two clock periods. In the first, AZ is high: MSW1 and MSW2 tie
V1 to VR1, the replica of V1's regulation level, and MAZ closes the sense
stage's first gain stage (MS1) on its own gate G. In the second, V1 integrates
the residual current on Cm1 and whatever else sits on V1, and the step that V1
makes is coupled through CS onto G and amplified to CMP. The FSM samples CMP at
the end of the period and keeps the bit when V1 has risen.

A code step is two DAC units, about 50 nA, so half a step moves V1 by about
2.5 mV in a microsecond with Cm1 near 10 pF. At the end of the decision period
that is about 3 mV at G per code (the comparator bench below).

Sequence inside the sense cell
------------------------------

When AZ falls, the reset switches open at once. MAZ opens later, when AZD falls.
AZD is the inverse of AZN, which CD charges from a 1 uA mirror of PB, so the
delay grows with VIN.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time after AZ falls
     - Event
   * - 0
     - MSW1 and MSW2 open. Their channel charge steps V1 down (about 115 mV at
       fast_hot with Cm1 of 10.5 pF, 5 to 25 mV at the other corners), and G
       follows through CS
   * - 0 to AZD
     - MS1 is still closed on G, so G returns to its auto-zero level with a
       time constant of about 35 ns
   * - 180 ns (1.7 V) to 360 ns (3.6 V)
     - AZD falls and MAZ opens. The half-size dummy MAZD, driven from AZDB (the
       inverse of AZD), takes back the charge that MAZ leaves on G
   * - 1 us
     - CMP is sampled

V1 then sits below VR1 by the step of the reset switches for the whole decision.
We tried an 80 kOhm rhigh resistor in each switch gate to let the channel charge
run into VR1. It lowered the step from 115 to 71 mV at fast_hot, because VR1 is
pulled down with V1, and left every decision as it was, so it was not kept.
Stage 1's output current hardly depends on V1 over that range.

The one-step error at fast_hot
------------------------------

Before this change the FSM stored code 14 at fast_hot (4.37 mV at 1 mA), while
the search by operating points in the trim bench stores 15 (0.70 mV). Two
errors at G, each about one code, added up:

* MAZ opened about 165 ns after AZ fell, only five time constants after the
  115 mV step of V1, and left G 3.4 mV below its auto-zero level.
* As MAZ opened, its channel charge took G about 2.5 mV lower. The dummy was
  driven from AZN, the slow ramp ahead of AZD, so most of its channel formed
  while MAZ still conducted, and its correction came only as AZN finished rising
  about 500 ns later.

Both errors grow with VIN (the gate swing of every switch is VIN) and with
the step of V1, so fast_hot at 3.6 V was the only corner that lost a code. With
trial code 15, V1 rose 5.9 mV in the decision period, but G ended 0.2 mV below
its auto-zero level and CMP rejected the bit.

CD is now 0.2 pF (was 0.1 pF), so MAZ opens 360 ns after AZ at 3.6 V, and the
dummy is driven from AZDB through an inverter of its own (MD6, MD7), so its
channel forms on the same edge as MAZ's closes. Either change alone was not
enough at fast_hot: with the new dummy and the old delay G still ended
0.35 mV high at code 15 and CMP rejected the bit.

The comparator bench (a debug deck, not in the configuration) holds CAL, sets a
code, runs one AZ period and one decision period on the analog part with the
extracted core, and prints G at the end of the decision against its auto-zero
level.

.. list-table:: G at the end of the decision less its auto-zero level (mV)
   :header-rows: 1

   * - Code
     - fast_hot, before
     - fast_hot
     - slow_hot
     - slow_cold
   * - 13
     - 7.37
     - 8.20
     - 8.73
     - 9.90
   * - 14
     - 3.40
     - 4.86
     - 5.51
     - 6.36
   * - 15
     - -0.23 (rejected)
     - 1.65
     - 2.41
     - 2.94
   * - 16
     - -3.87
     - -1.32
     - -0.58
     - -0.46
   * - 17
     - -7.47
     - -4.37
     - -3.58
     -

The zero of G lies at code 14.9 before the change and at 15.6, 15.8 and 15.9
after it. The FSM keeps a bit where G is positive.

Results
-------

Enable bench (``signoff sim signoff/skaldo.toml enable --corner X --samples 0``)
and trim bench at each corner, with the core extracted. The error is
``vout_error_1m_mV``, the mean of \|VOUT - 1.2 V\| over the 2 us before the
20 mA step, and the trim bench's ``vout_error_mV``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable before: code, error
     - Enable: code, error (re-enable)
     - Trim bench: code, error
   * - tt
     - 15
     - 15, 1.10 mV (1.10 mV)
     - 15, 1.09 mV
   * - slow_cold
     - not run
     - 16, 1.98 mV (1.99 mV)
     - 15, 0.34 mV
   * - slow_hot
     - not run
     - 15, 1.18 mV (1.19 mV)
     - 15, 1.03 mV
   * - fast_hot
     - 14, 4.37 mV
     - 15, 0.70 mV (0.71 mV)
     - 15, 0.70 mV

At slow_cold the FSM stores 16, one step above the trim bench. The comparator
bench puts G at -0.46 mV for code 16 there, which is a tenth of a code, and in
the enable bench the first decision (trial 16, after V1 has sat at a rail
since power-up) kept the bit. The error of 1.98 mV is within the 3 mV row.
