skaldo datasheet
================

skaldo is a capacitor-less 1.2 V low-dropout regulator on IHP SG13G2 for one
processor core domain. It supplies 100 uA to 20 mA into the domain's 100 pF
of on-chip capacitance from VIN of 1.7 to 3.6 V, at -40 to 105 C, with no
external capacitor. A pMOS-input first stage drives a push-pull second stage
with a class-AB drive of GATE and a 2.4 mm pMOS pass device, and an rppd
divider sets VOUT to twice VREF. The loop is damped by Q-reduction: Ccf with
Rcf feeds VOUT into the diode side of the first-stage mirror, whose current
buffer hands that current to V1 inverted. At every enable a
successive-approximation FSM trims the first stage's offset through a 5-bit
current-steering DAC, using the amplifier as its own comparator, and then
releases the loop. SLEEP powers the analog part down without losing the code,
and VSEL selects a second output level of 1.0 V.

::

     VREF ──────────────┬───────────────────────────────┐
                        │ calswitch (CAL: FB <- VREF,   │
     VFB ─── divider ───┤  GATE <- VIN, VOUT <- VSS)    │   divider: tap 0.5 or 0.6 (VSEL)
       ^                v                                v
       │      PB ─> stage1 ── V1 ──> stage2 ── GATE ──> pass ──┬── VOUT (100 pF, load)
       │             │  ^  M ─ Rf,Cf ─^ (M08, class AB) Cm2 ──┤
       │   trimdac ──┘  │ X,Y                                  │
       │    ^           buffer (MN3/MN6; Ccf+Rcf VOUT -> Y) <──┤
       │    │                     Cm1: V1 <-> VOUT <───────────┤
       │  levelshift x9 <── skaldo_cal (SV FSM, VDDL) <── CMP ── sense (V1 reset to VR1, CAL)
       │                        ^ VINOK <── vinok (3/8 VIN against VREF, off in power-down)
       │                        ^ EN, SLEEP, CLK; PD out
       └──────────────────────────────────────────────────────┘
     IBIAS ─> biasgate (PD: PB <- VIN, IBIAS open; pull-down on PB as PD ends) ─> PB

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
   * - SLEEP
     - input
     - VDDL
     - high after DONE powers the analog part down and keeps the code;
       falling wakes it without a new search; must be driven (no pull-down)
   * - VSEL
     - input
     - VDDL
     - low for 1.2 V, high for 1.0 V; may change at any time; must be driven
       (no pull-down)
   * - CLK
     - input
     - VDDL
     - 1 MHz, needed until DONE rises and whenever SLEEP changes
   * - EN
     - input
     - VDDL
     - low powers the analog part down, holds the pass device off and resets
       the FSM; rising starts calibration once VIN is present
   * - DONE
     - output
     - VDDL
     - high once the code is stored and the loop released

Operation
---------

While EN is low the FSM holds CAL high. The pass device's gate is pulled to
VIN, VOUT is clamped to VSS, FB is switched to VREF and the code rests at
10000. After EN rises the FSM waits until it has seen VINOK, which the vinok
leaf raises once VIN passes about 1.6 V. It then waits five clock periods and
decides one bit every two periods: in the first V1 is reset and the sense
stage auto-zeroed, in the second V1 integrates the residual offset current and
CMP is sampled. After 15 periods the code is stored, CAL falls, DONE rises and
the FSM stops its own clock. With VIN already present DONE rises 16.5 us after
EN. VINOK is ignored once the search has started, so a VIN dip into dropout
keeps the code and never clamps VOUT. A new rising edge of EN runs the whole
calibration again.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

The analog part is powered down while EN is low, and while SLEEP is high
after DONE. The FSM raises PD, which the bias gate turns into PB at VIN and
an open IBIAS input, so every mirror is off, and the vinok string opens with
VINOK held low. CAL is high as well, so GATE sits at VIN and VOUT is clamped
to VSS, and the divider carries no current. The FSM stays on VDDL and keeps
the code. DONE is low during sleep, so the domain can tell when its supply
is back.

SLEEP is synchronised on CLK, so CLK must run while SLEEP changes. A SLEEP
that rises during the search waits until the code is stored. When SLEEP
falls, PD falls at the second clock edge that sees it low, and the bias gate
pulls PB down to its operating point with a short pull-down that a replica of
the bias diode ends. V1 is reset to VR1 during the first period after PD
falls, and CAL falls two periods after PD with the stored code, so VOUT rises
from 0 V as after a calibration. EN falling during sleep resets the FSM as
always, and the next rising EN runs a full search.

.. list-table:: Sleep and wake-up at 1 mA (sleep bench, CI run of the present design)
   :header-rows: 1
   :widths: 46 13 13 14 14

   * - Step
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - SLEEP falling to PD falling (us), two periods at most
     - 1.95
     - 1.95
     - 1.95
     - 1.95
   * - PD falling to PB within 2% (us), inside the hold
     - 0.20
     - 0.24
     - 0.90
     - 0.37
   * - PD falling to CAL falling (us)
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - CAL falling to VOUT at 90% (us), slew
     - 1.09
     - 1.16
     - 1.39
     - 0.78
   * - VOUT from 90% into 2% (us), settling
     - 0.20
     - 0.20
     - 0.25
     - 0.76
   * - SLEEP falling to VOUT within 2% (us), at most 10
     - 5.24
     - 5.32
     - 5.60
     - 5.49
   * - Peak of VOUT during the wake-up (V), below 1.26
     - 1.220
     - 1.220
     - 1.224
     - 1.233

SLEEP falls 50 ns after a clock edge in the bench, so the synchronisation
takes its longest. The code is the same before and after the sleep at every
corner.

.. list-table:: VIN current in power-down (sleep bench, CI run of the present design)
   :header-rows: 1
   :widths: 40 30 30

   * - State
     - tt, 1.8 V
     - fast_hot, 3.6 V
   * - SLEEP, about 10 us into it
     - 0.52 uA
     - 1.25 uA (not met, printed)
   * - EN low, 8 us after it falls
     - 0.08 uA
     - 0.30 uA

The sleep current is still falling when it is measured. Stage 1's mirror
node M floats in power-down and discharges through its diode, and the
stage 2 and class-AB mirrors follow it. With EN low the current reads lower,
though its window ends sooner after the power-down starts (8 us against
about 10 us); the FSM's reset code is on the DAC then instead of the stored
one, and in sleep the loop is held for one period with the biases on
before PD rises, while EN low takes CAL and PD up together. No run has
separated the two causes. The budget of
1 uA is set at tt and 1.8 V and is met there; at fast_hot the figure is
printed.

Start-up from EN low has the same bias start. PD falls with EN, the bias is
up within the first half period, VINOK rises, and DONE rises 16.5 us after EN
at every corner. The FSM waits five periods before the first trial, because
some of what the power-down leaves behind settles only over microseconds.
20 us after EN VOUT is within 0.233% of its final value (slow_hot worst,
enable bench, CI run).

Second output voltage
~~~~~~~~~~~~~~~~~~~~~

VSEL low gives 1.2 V and VSEL high 1.0 V. VSEL moves the divider's tap from
0.5 to 0.6 of VOUT, through a switch that feeds only the gate of the input
pair, so the divider's ratio is exact and the switch adds no error. The code
found at either setting serves both. VSEL does not pass through the FSM and
may change at any time; after DONE, VOUT moves to the new level within a
microsecond.

.. list-table:: VSEL change at 1 mA (vsel bench, CI run of the present design)
   :header-rows: 1
   :widths: 46 13 13 14 14

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - \|VOUT - 1.0 V\| (mV), at most 12
     - 0.65
     - 1.85
     - 0.60
     - 0.07
   * - 1.2 to 1.0 V, into 2% (us), at most 10
     - 0.43
     - 0.77
     - 0.55
     - 0.41
   * - 1.0 to 1.2 V, into 2% (us), at most 10
     - 0.47
     - 0.46
     - 0.62
     - 0.45
   * - Excursion below 1.0 V (%), at most 5
     - 1.91
     - 2.23
     - 1.54
     - 1.80
   * - Excursion above 1.2 V (%), at most 5
     - 0.66
     - 0.75
     - 0.62
     - 0.72

At 1.0 V the loop gain is 20% higher, because the feedback factor is 0.6
instead of 0.5. The phase margin and the small-step decay at 100 uA miss
their limits at fast_hot (44.1 deg against 45, 0.363 against 0.30) and the
decay at tt (0.309). Every other row at 1.0 V is met (see the electrical
characteristics), and the two misses are listed in the pending list.

The dropout at 1.0 V is measured at code 10000, which the dropout bench
holds. At 1.0 V the first stage, not the pass device, can set the dropout, so
with code 01111, which the FSM stores at slow_cold, it is larger than the
table's figure; no run gives it (second output voltage notes).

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

With EN high while VDDL comes up, the case that the condition excludes, the
records run (``make records``, vddl_en bench at tt, run on the design before
the bias gate, the VSEL switch and the longer wait before the search, VDDL from 0 to 1.2 V between 1 and 11 us with EN tied to it, VIN at
1.8 V, 1 mA load) printed: VOUT rose before the logic held it and peaked at
1.255 V (4.6% high) within the first 12 us, the FSM then ran one calibration,
DONE rose at 19.5 us with code 15, the code of a normal enable at tt, and VOUT
read 1.1989 V at 39 us. The output is thus not held off while VDDL is absent,
which is why the condition asks for EN low until VDDL is up. The case was run
at tt only.

Voltage stress
~~~~~~~~~~~~~~

The hv devices are rated for 3.3 V, and the kit's model cards check 3.0 V on
Vds, Vgs, Vgd and Vgb and 1.6 V on the junctions when SWSOA is set. The
specification sets no device voltage limit. At VIN 3.6 V the held-off pass
device sees all of VIN from source to drain before calibration and in
dropout, and the level shifters, the GATE pull-up, the sense stage and parts
of the core exceed the checked values, which cannot be avoided at that
supply.

The table below is of the circuit before the bias gate, the VSEL switch and
the present compensation, and was not rerun on the present circuit. The
enable bench was run at fast_hot (VIN 3.6 V) with SWSOA = 1 (``make
records``, while the enable bench still printed every 5 ns; it now prints
every 20 ns). It calibrated as the CI run of that circuit did: code 14, DONE
at 14.51 us, VOUT within 0.36% at every load and 0.39% at 20 us after EN,
41.4 uA of ground current. The largest values that the warnings printed
during the transient, for each block, are:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Block
     - Largest value warned (limit)
   * - pass device
     - Vds and Vgd 3.61 V (3.0 V), drain junction 3.61 V (1.6 V)
   * - core (stage 1, buffer, stage 2, trim DAC)
     - Vgb 4.42 V, Vgs 3.79 V, Vds and Vgd 3.61 V (3.0 V); junctions 3.80 V (1.6 V)
   * - level shifters (seven)
     - Vgb and Vgs 3.69 to 4.42 V, Vgd 3.77 to 4.17 V, Vds 3.62 to 3.85 V (3.0 V); junctions up to 4.43 V (1.6 V)
   * - sense stage
     - Vgd 3.93 V, Vgs 3.93 V, Vds 3.91 V (3.0 V); junctions 3.91 V (1.6 V)
   * - calswitch
     - Vgb and Vgs 3.90 V, Vgd 3.89 V (3.0 V); junctions 3.61 V (1.6 V)
   * - vinok
     - drain junction 1.92 V (1.6 V)
   * - FSM input buffer (kit cell on VDDL)
     - Vgd 1.94 V, Vgs, Vds and Vgb 1.85 V (1.6 V)

The bench's own bias sink (an hv nMOS mirror) warned 2.84 V on its drain
junction. The warnings come from every time point that ngspice evaluates,
Newton iterates and rejected steps included; the summary
(tools/soa_summary.awk) drops the operating-point iterations only. The run
shows that in the earlier circuit at VIN 3.6 V every block on VIN stressed
its hv devices beyond the kit's checked values.

The present circuit stresses the trim DAC at every VIN, not only above
3.3 V. In power-down the bias gate holds PB at VIN, and the node between each
DAC unit (0.5/22 um) and its two switches floats. At each enable and each
wake the bias gate's short pull-down takes PB down, the units' channel
charge is drawn from those nodes, and they sit below VSS for a short time. A
switch whose gate is at VIN then has more than VIN from gate to channel, at
VIN 1.8 V as well. No run of the project has measured these voltages, so the
table above does not bound them, and how far silicon follows the model's
quasi-static channel charge for a 22 um channel switched that fast is open.
The kit's lifetime models are not part of any run, and no ageing figure is
given.

Electrical characteristics
--------------------------

The figures come from ``signoff run signoff/skaldo.toml`` in .ci/run on a
clean clone of the present design, the same run as the README's results
(values.csv of that run, typed out by ``make datasheet-table``). Min and Max
are taken over the four corners (tt, slow_cold, slow_hot and fast_hot, see
Corners) and over every load or case that a row holds; for the rows over
the mismatch set they are taken over the 30 samples at tt, and Typ is their
median. Otherwise Typ is the value at tt, the worst of its loads or cases.
The last column names the row of the sign-off, whose bench and view of the
core are listed in the README. The core is simulated extracted, except in
the bias, dac and offset benches, which take its schematic.

.. begin characteristics
.. typed out by tools/datasheet/table.tcl from the signoff run's values.csv

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Specification
     - Row
   * - Output error after calibration
     - 0.1, 1 and 20 mA, FSM acting
     - 0.01701
     - 0.09679
     - 0.09679
     - %
     - at most 2 %
     - regulation
   * - Phase margin
     - 100 uA to 20 mA
     - 46.85
     - 48.57
     - 67.07
     - deg
     - at least 45 deg
     - phase_margin
   * - Phase margin
     - 50 uA (stretch)
     - 34.65
     - 40.31
     - 43.09
     - deg
     - at least 45 deg
     - phase_margin_50u
   * - Gain margin
     - 100 uA to 20 mA
     - 12.17
     - 13.54
     - 24.84
     - dB
     - at least 10 dB (project)
     - gain_margin
   * - Gain margin
     - 50 uA (stretch)
     - 8.473
     - 10.07
     - 11.76
     - dB
     - at least 10 dB (project)
     - gain_margin_50u
   * - Second to first peak after a 10% load step
     - 100 uA to 20 mA
     - 0.0207
     - 0.225
     - 0.271
     - 
     - at most 0.30 (project)
     - step_decay
   * - Second to first peak after a 10% load step
     - 50 uA (stretch)
     - 0.3195
     - 0.4206
     - 0.4903
     - 
     - at most 0.30 (project)
     - step_decay_50u
   * - Second to first peak after a 10% load step
     - 100 and 200 uA, short bench
     - 0.05587
     - 0.225
     - 0.271
     - 
     - at most 0.30 (project)
     - step_decay_light
   * - Load-step undershoot
     - 100 uA to 20 mA in 1 us, 100 pF
     - 158.9
     - 192.9
     - 243.1
     - mV
     - at most 250 mV
     - load_step_undershoot
   * - Load-step overshoot
     - 20 mA to 100 uA in 1 us, 100 pF
     - 99.69
     - 127.4
     - 182.6
     - mV
     - at most 250 mV
     - load_step_overshoot
   * - Dropout voltage
     - 20 mA, VOUT 2% low
     - 109.4
     - 120.2
     - 150.5
     - mV
     - at most 350 mV
     - dropout
   * - Dropout voltage, FSM acting
     - 20 mA, VIN ramped down
     - 115.1
     - 128.3
     - 166.0
     - mV
     - at most 350 mV (project)
     - dropout_fsm
   * - Output error after calibration
     - 1 mA, trim search
     - 0.6385
     - 1.07
     - 1.137
     - mV
     - at most 12 mV
     - vout_calibrated
   * - Output error after calibration
     - 1 mA, 30 mismatch samples at tt
     - 0.0109
     - 3.744
     - 3.744
     - mV
     - at most 12 mV
     - vout_calibrated_mismatch
   * - Output error before calibration
     - 1 mA, code 10000
     - 2.006
     - 2.31
     - 2.994
     - mV
     - reported (stretch)
     - vout_uncalibrated
   * - Output error before calibration
     - 1 mA, 30 mismatch samples at tt
     - 0.2228
     - 16.73
     - 16.73
     - mV
     - reported (stretch)
     - vout_uncalibrated_mismatch
   * - Output error after calibration
     - about +5 mV of input offset added
     - 0.18
     - 0.62
     - 1.11
     - mV
     - at most 12 mV (project)
     - offset_plus
   * - Output error after calibration
     - about -5 mV of input offset added
     - 0.51
     - 1.56
     - 2.4
     - mV
     - at most 12 mV (project)
     - offset_minus
   * - EN to DONE
     - 1 mA, VIN present
     - 16.51
     - 16.51
     - 16.51
     - us
     - at most 20 us
     - calibration_done
   * - Output error 20 us after EN
     - 1 mA
     - 0.1098
     - 0.1128
     - 0.2328
     - %
     - at most 2 %
     - startup_settling
   * - Ground current
     - 1.8 V, 100 uA load
     - 56.69
     - 56.69
     - 56.69
     - uA
     - at most 70 uA
     - ground_current
   * - Supply rejection
     - 1 kHz, 10 mA (stretch)
     - 76.8
     - 80.42
     - 80.42
     - dB
     - at least 45 dB
     - psrr_1k
   * - Trim DAC DNL
     - 32 codes
     - 4.42e-07
     - 4.42e-07
     - 3.46e-06
     - LSB
     - below 0.5 LSB
     - dac_dnl
   * - Trim DAC DNL
     - 30 mismatch samples at tt
     - 0.01462
     - 0.1649
     - 0.1649
     - LSB
     - below 0.5 LSB
     - dac_dnl_mismatch
   * - Trim DAC monotonic (1 when it is)
     - 32 codes
     - 1
     - 1
     - 1
     - 
     - 1
     - dac_monotonic
   * - Smallest Vds - Vdsat in the core
     - 100 uA and 20 mA, codes 0 and 31
     - 104.6
     - 114.5
     - 137.2
     - mV
     - at least 100 mV (project)
     - headroom
   * - V1 reset error
     - one auto-zero period, from VSS
     - 0
     - 9.00e-04
     - 7.60e-03
     - mV
     - at most 2.5 mV (project)
     - v1_reset_from_low
   * - V1 reset error
     - one auto-zero period, from VIN
     - 5.00e-03
     - 5.00e-03
     - 0.3526
     - mV
     - at most 2.5 mV (project)
     - v1_reset_from_high
   * - VINOK trip, VIN rising
     - VIN ramped at 0.04 to 0.07 V/us
     - 1.611
     - 1.612
     - 1.621
     - V
     - 1.5 to 1.7 V (project, with vinok_trip_rise_high)
     - vinok_trip_rise_low
   * - VINOK trip, VIN falling
     - VIN ramped down
     - 1.586
     - 1.59
     - 1.59
     - V
     - 1.5 to 1.7 V (project, with vinok_trip_fall_high)
     - vinok_trip_fall_low
   * - VOUT while VIN ramps, EN low
     - 1 mA
     - 0.1206
     - 0.1206
     - 0.5206
     - mV
     - at most 50 mV (project)
     - supply_order_vin
   * - VOUT while VIN ramps, EN low
     - 12 kOhm (100 uA at 1.2 V)
     - 0.1403
     - 0.1403
     - 0.6342
     - mV
     - at most 50 mV (project)
     - supply_order_vin_100u
   * - VOUT while VIN ramps, EN low
     - no load
     - 0.1404
     - 0.1404
     - 0.6537
     - mV
     - at most 50 mV (project)
     - supply_order_vin_noload
   * - VOUT while VDDL falls and returns, EN low
     - 1 mA
     - 5.38e-04
     - 5.48e-04
     - 0.01168
     - mV
     - at most 50 mV (project)
     - supply_order_vddl
   * - VOUT while VDDL falls and returns, EN low
     - 12 kOhm
     - 5.80e-04
     - 5.96e-04
     - 0.01175
     - mV
     - at most 50 mV (project)
     - supply_order_vddl_100u
   * - VOUT while VDDL falls and returns, EN low
     - no load
     - 5.87e-04
     - 6.04e-04
     - 0.01201
     - mV
     - at most 50 mV (project)
     - supply_order_vddl_noload
   * - VOUT while VIN ramps, EN high
     - 1 mA
     - 0.4055
     - 0.4055
     - 0.6196
     - mV
     - at most 50 mV (project)
     - en_before_vin_vout
   * - Code change, EN before VIN
     - against a normal enable
     - 0
     - 0
     - 0
     - 
     - 0 (project)
     - en_before_vin_code
   * - DONE kept through a VIN dip
     - 20 mA, VIN to 1.2 V and back
     - 1
     - 1
     - 1
     - 
     - 1 (project)
     - dip_done_kept
   * - Code change through a VIN dip
     - 20 mA
     - 0
     - 0
     - 0
     - 
     - 0 (project)
     - dip_code_change
   * - Output error after a VIN dip
     - 20 mA
     - 0.106
     - 0.106
     - 4.232
     - mV
     - at most 12 mV (project)
     - dip_vout_error
   * - Code change on re-enable
     - VOUT still up
     - 0
     - 0
     - 0
     - 
     - 0 (project)
     - reenable_code
   * - Model load step against the transistors
     - 100 uA to 20 mA and back
     - 9.957
     - 15.74
     - 18.73
     - %
     - at most 20 %
     - model_agreement
   * - Phase margin, VOUT 1.0 V
     - 100 uA to 20 mA, VSEL high
     - 44.13
     - 46.71
     - 64.22
     - deg
     - at least 45 deg (project)
     - phase_margin_1v0
   * - Gain margin, VOUT 1.0 V
     - 100 uA to 20 mA, VSEL high
     - 10.54
     - 11.93
     - 23.75
     - dB
     - at least 10 dB (project)
     - gain_margin_1v0
   * - Second to first peak after a 10% load step, VOUT 1.0 V
     - 100 uA to 20 mA, VSEL high
     - 0.03473
     - 0.3085
     - 0.3625
     - 
     - at most 0.30 (project)
     - step_decay_1v0
   * - Load-step undershoot, VOUT 1.0 V
     - 100 uA to 20 mA in 1 us, VSEL high
     - 158.9
     - 193.0
     - 243.6
     - mV
     - at most 250 mV (project)
     - load_step_undershoot_1v0
   * - Load-step overshoot, VOUT 1.0 V
     - 20 mA to 100 uA in 1 us, VSEL high
     - 95.91
     - 143.9
     - 197.6
     - mV
     - at most 250 mV (project)
     - load_step_overshoot_1v0
   * - Dropout voltage, VOUT 1.0 V
     - 20 mA, VOUT 2% low, VSEL high, code 10000
     - 147.7
     - 177.2
     - 224.3
     - mV
     - at most 350 mV (project)
     - dropout_1v0
   * - Output error at 1.0 V
     - 1 mA, VSEL high after calibration
     - 0.4722
     - 0.4737
     - 0.7234
     - mV
     - at most 12 mV, 3 mV aimed at (project)
     - vout_1v0
   * - VSEL change, 1.2 to 1.0 V, into 2%
     - 1 mA
     - 0.4134
     - 0.4318
     - 0.7841
     - us
     - at most 10 us (project)
     - vsel_settle_down
   * - VSEL change, 1.0 to 1.2 V, into 2%
     - 1 mA
     - 0.4478
     - 0.4657
     - 0.6177
     - us
     - at most 10 us (project)
     - vsel_settle_up
   * - Excursion below 1.0 V after VSEL rises
     - 1 mA
     - 1.525
     - 1.915
     - 2.279
     - %
     - at most 5 % (project)
     - vsel_excursion_down
   * - Excursion above 1.2 V after VSEL falls
     - 1 mA
     - 0.6356
     - 0.6838
     - 0.7855
     - %
     - at most 5 % (project)
     - vsel_excursion_up
   * - VIN current in sleep
     - tt, 1.8 V, about 10 us into sleep
     - 0.5222
     - 0.5222
     - 0.5222
     - uA
     - at most 1 uA (project)
     - sleep_current
   * - VIN current in sleep
     - fast_hot, 3.6 V (stretch)
     - 1.247
     - 1.247
     - 1.247
     - uA
     - at most 1 uA (project)
     - sleep_current_fast_hot
   * - VIN current with EN low
     - tt, 1.8 V, 8 us after EN falls
     - 0.08215
     - 0.08215
     - 0.08215
     - uA
     - at most 1 uA (project)
     - shutdown_current
   * - VIN current with EN low
     - fast_hot, 3.6 V (stretch)
     - 0.2965
     - 0.2965
     - 0.2965
     - uA
     - at most 1 uA (project)
     - shutdown_current_fast_hot
   * - SLEEP falling to VOUT within 2%
     - 1 mA, longest synchronisation
     - 5.24
     - 5.24
     - 5.599
     - us
     - at most 10 us (project)
     - wake_time
   * - Peak of VOUT during the wake-up
     - 1 mA
     - 1.217
     - 1.22
     - 1.233
     - V
     - below 1.26 V (project)
     - wake_peak
   * - Code change through sleep
     - 1 mA
     - 0
     - 0
     - 0
     - 
     - 0 (project)
     - wake_code
   * - Model wake-up time against the transistors'
     - 1.2 kOhm
     - 1.122
     - 1.122
     - 8.626
     - %
     - at most 20 % (project)
     - model_wake_agreement

.. end characteristics

Corners
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VIN
     - VDDL
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.8 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - slow
     - 1.7 V
     - 1.08 V
     - -40 C
     - worst case
   * - slow_hot
     - slow
     - 1.7 V
     - 1.08 V
     - 105 C
     - worst case
   * - fast_hot
     - fast
     - 3.6 V
     - 1.32 V
     - 105 C
     - best case

The phase-margin row is not met at -40 C with VIN 3.6 V, which lies inside
the operating conditions but at none of these corners: the loop broken at
GATE has 41.9 deg at 100 uA at ss (crossings run), typical and fast devices
miss there as well, and the row is listed as unmet; the same holds at 1.0 V.

Not given: the load regulation and line regulation as separate figures (they
are inside the output error after calibration at 0.1, 1 and 20 mA, and the
model bench prints rout_ohm and line_reg at each corner, see the real-number
model), noise, and ageing. Mismatch was run at tt only (trim and dac benches, 30
samples each), not at the other corners.

Typical curves
--------------

``make plots`` runs the stability, load_step, dropout, dac and enable benches
at tt and draws these with gnuplot (tools/plots/). The figures of the
table above come from CI, not from these runs. The plots below are of the
built design, with the extracted core.

.. figure:: loop_gain.png

   Loop gain and phase at 100 uA and 20 mA, loop broken at FB (stability
   bench, tt).

.. figure:: loop_gain_gate.png

   The same loop broken at GATE, between stage 2 and the pass device with
   Cm2, which sets the smallest phase margin (48.5 deg at 100 uA here).

.. figure:: load_step.png

   VOUT for a load step from 100 uA to 20 mA at 20 us and back at 40 us, 1 us
   edges, 100 pF (load_step bench, tt).

.. figure:: dropout.png

   VOUT against VIN at 20 mA (dropout bench, tt). The load is an ideal 20 mA
   sink, which pulls VOUT below ground once the pass device can no longer
   carry it, below about 1.05 V of VIN.

.. figure:: dac.png

   Trim DAC output current against code (dac bench, tt).

.. figure:: enable.png

   The whole regulator from enable (enable bench, tt): EN rises at 2 us and
   DONE at 16.5 us; the load steps from 1 to 20 mA at 30 us and to 100 uA at
   40 us, back to 1 mA in 10 ns at 50 us (the dip there), and EN falls at
   51 us and rises again at 56 us for the re-enable.

Layout
------

.. figure:: core_layout.png

   The core (stage 1, buffer, stage 2 with its class-AB drive, trim DAC, and
   Cm1, Cmm, Ccf, Rcf, Rf and Cf), drawn by layout/core.tcl in Magic, with the
   resistor bars from the kit's KLayout PCells (``make layout-png``).

.. figure:: skaldo_cal_layout.png

   The calibration FSM routed by the OpenROAD flow on sg13g2_stdcell, 140 um
   square (``make flow-png``).

The pass device, divider, level shifters, switches, sense stage and vinok are
not drawn.

Real-number model
-----------------

``skaldo_model`` (rtl/skaldo_model.sv) has the pins of the regulator with
reals for VIN, VREF, VOUT, the load current and the VIN current, and contains
the real calibration FSM, so it also follows SLEEP, the wake-up and VSEL.
The chip's simulations instantiate it and pass the figures of a corner as
plusargs, which the model bench prints (``make model-tt`` and the other
corners). Its load step is within 10.0 to 18.7% of the transistors' over the
four corners (row model_agreement), and its wake-up time within 1.1 to 8.6%
(row model_wake_agreement), in the CI run of the present design.
Its limits, in short: the device figures are taken at 100 uA and mid code, so
it is not for stability studies at heavy load; the static load and line
regulation hold for DC and slow changes only; supply rejection beyond the
static line regulation, noise, the dropout recovery transient, the DAC's
nonlinearity and temperature drift within a run are not modelled; and VOUT
does not show the dip below ground of the transistors when the clamp lets go.
The real-number model document gives its equations, parameters, use and
limits in full.
