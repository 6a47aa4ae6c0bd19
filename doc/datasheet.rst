skaldo datasheet
================

skaldo is a capacitor-less 1.2 V low-dropout regulator on IHP SG13G2 for one
processor core domain. It supplies 100 uA to 20 mA into the domain's 100 pF
of on-chip capacitance from VIN of 1.7 to 3.6 V, at -40 to 105 C, with no
external capacitor. A pMOS-input first stage with a common-gate current
buffer in its load drives a push-pull second stage and a 2.4 mm pMOS pass
device, and an rppd divider sets VOUT to twice VREF. At every enable a
successive-approximation FSM trims the first stage's offset through a 5-bit
current-steering DAC, using the amplifier as its own comparator, and then
releases the loop.

::

     VREF ──────────────┬───────────────────────────────┐
                        │ calswitch (CAL: FB <- VREF,   │
     VFB ─── divider ───┤  GATE <- VIN, VOUT <- VSS)    │
       ^                v                                v
       │   IBIAS ─> stage1 ── V1 ──> stage2 ── GATE ──> pass ──┬── VOUT (100 pF, load)
       │             │  ^  M ────────^ (feed-forward)   Cm2 ──┤
       │   trimdac ──┘  │ X,Y                                  │
       │    ^           buffer (MN3/MN6, Ccf to VOUT) <────────┤
       │    │                     Cm1: V1 <-> VOUT <───────────┤
       │  levelshift x7 <── skaldo_cal (SV FSM, VDDL) <── CMP ── sense (V1 reset to VR1, CAL)
       │                        ^ VINOK <── vinok (3/8 VIN against VREF)
       └──────────────────────────────────────────────────────┘

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - VIN
     - supply
     - 1.7 to 3.6 V
     - pass device and analog supply
   * - VSS
     - ground
     -
     -
   * - VOUT
     - output
     - 1.2 V
     - regulated output, 100 uA to 20 mA, 100 pF on chip
   * - VREF
     - input
     - 0.6 V
     - reference, through its source impedance (1 kOhm in the benches)
   * - IBIAS
     - input
     - VIN
     - 1 uA drawn out of the bias diode by a current sink
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - always-on logic supply
   * - CLK
     - input
     - VDDL
     - 1 MHz, needed until DONE rises
   * - EN
     - input
     - VDDL
     - low holds the pass device off and resets the FSM; rising starts
       calibration once VIN is present
   * - DONE
     - output
     - VDDL
     - high once the code is stored and the loop released

Operation
---------

While EN is low the FSM holds CAL high. The pass device's gate is pulled to
VIN, VOUT is clamped to VSS, FB is switched to VREF and the code rests at
10000. After EN rises the FSM waits until it has seen VINOK, which the vinok
leaf raises once VIN passes about 1.6 V. It then waits three clock periods and
decides one bit every two periods: in the first V1 is reset and the sense
stage auto-zeroed, in the second V1 integrates the residual offset current and
CMP is sampled. After 13 periods the code is stored, CAL falls, DONE rises and
the FSM stops its own clock. With VIN already present DONE rises 14.5 us after
EN. VINOK is ignored once the search has started, so a VIN dip into dropout
keeps the code and never clamps VOUT. A new rising edge of EN runs the whole
calibration again.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - VIN
     - 1.7 V
     - 1.8 V
     - 3.6 V
     - above the hv devices' 3.3 V rating, see Voltage stress
   * - VDDL
     - 1.08 V
     - 1.2 V
     - 1.32 V
     -
   * - Temperature
     - -40 C
     -
     - 105 C
     -
   * - Load current
     - 100 uA
     -
     - 20 mA
     - 50 uA is also stable (stretch rows)
   * - Load capacitance
     -
     - 100 pF
     -
     - on chip, no external capacitor
   * - VREF
     -
     - 0.6 V
     -
     -
   * - IBIAS
     -
     - 1 uA
     -
     - a sink with real compliance, as the benches' hv nMOS mirror
   * - CLK
     -
     - 1 MHz
     -
     - VDDL swing

Supply and enable order
~~~~~~~~~~~~~~~~~~~~~~~

EN must be low while VDDL comes up. Otherwise the FSM's registers have no
defined state. With VDDL up and EN low, VIN may ramp from 0 at any time, and
with VIN up VDDL may fall and return, and in both cases the pass device stays
off. EN may also rise before VIN is present, because the search waits for
VINOK and then stores the same code as a normal enable.

EOF_PLACEHOLDER
