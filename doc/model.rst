Real-number model
=================

``skaldo_model`` (rtl/skaldo_model.sv) stands for the whole regulator in the
processor chip's simulations. It contains the real calibration FSM,
``skaldo_cal``, and around it a model of the loop with three nodes: V1 (stage
1's output), GATE and VOUT. Stage 1, stage 2 and the pass device are written
as the currents that their devices carry, so the model keeps the large-signal
behaviour that sets the load-step deviation: stage 2 running out of pull-down
current, the class-AB drive of GATE and its turn-on delay, the Ccf branch
starving the mirror, and the pass device's gm moving by a factor of thirty
between 100 uA and 20 mA. It also follows power-down (SLEEP), the wake-up
that ends it and the second output voltage (VSEL). Its figures come from block
simulations at the same corner, made by the model bench (benches/model.tcl),
which then compares the model's load step and wake-up with the transistors'.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VIN
     - input real (V)
     - supply of the pass device
   * - VREF
     - input real (V)
     - reference, 0.6 V
   * - ILOAD
     - input real (A)
     - current drawn from VOUT
   * - VOUT
     - output real (V)
     - regulated output
   * - IVIN
     - output real (A)
     - current drawn from VIN
   * - VDDL
     - input logic
     - 1 while the logic supply is up
   * - SLEEP
     - input logic
     - power-down after DONE, to the FSM's sleep input
   * - VSEL
     - input logic
     - 0 for 1.2 V, 1 for 1.0 V
   * - CLK
     - input logic
     - 1 MHz calibration clock
   * - EN
     - input logic
     - rising edge starts calibration
   * - DONE
     - output logic
     - high once the code is stored and the loop released

Equations
---------

The nodes are integrated with a fixed step of 0.1 ns (ten substeps in an
``always`` block that runs every 1 ns). With the capacitance matrix C of the
three nodes and the currents into them,

::

    C d[v1 vg vo]/dt = [i1, i_up - i_down, i_pass - ILOAD - vo / rdiv_ohm - i_ccf]

    C = [ cv1_F + cm1      0                       -cm1
          0                cgate_F + cvin + cvout  -cvout
          -cm1             -cvout                  cout_F + cm1 + cvout ]

v1 is V1 less its level at rest. The error of the loop is
``e = beta vo - target`` with beta = 0.5 (0.6 with VSEL high) and

::

    target = VREF + offset_v + (code - 16) trim_step_v - beta (rout_ohm ILOAD - line_reg (VIN - vin_nominal_V))

so the static load and line regulation are written into the reference and
the loop itself has no static error. They move VOUT by the same amount at
both settings of VSEL, and with VSEL high ``0.6 vout_1v0_offset_V`` is added
to the target (see Power-down, wake-up and VSEL). Stage 1 and the Ccf branch are:

::

    split  = tail_A / 2 tanh(pair_gm_S e / tail_A)              each side of the pair
    i_ccf  = (vo - v_ccf) / (rcf_ohm + 1 / cascode_gm_S),  at least -(mirror_A - split)
    d v_ccf / dt = i_ccf / ccf_F
    mirror = MN4's current, mirror_A - split + i_ccf through the pole mirror_pole_Hz of node M
    i1     = split - (mirror - mirror_A)                        into V1

The Ccf current enters Y, the diode side of the mirror, so MN5 hands it to V1
with the sign opposite to Cm1's. Out of Y it can take no more than the
diode's current, because MN4 then turns off. Stage 2 and its class-AB drive
are:

::

    m      = ln(mirror / mirror_A) mirror_A / mirror_gm_S       node M from rest
    mf     = m through the pole filter_pole_Hz                   Rf and Cf
    i08    = pulldown_A exp(pulldown_gm_S / pulldown_A mf)
    ref    = pullref_A i08 / pulldown_A                          M10
    i05    = stage2_A (1 + stage2_gm_S v1 / (2 stage2_A))^2,  0 below cut-off
    short  = ref - i05                                           charges PULL
    excess = i05 - push_ref_ratio ref                            charges PUSH
    i_up   = (pullup_ratio i05 + push_ratio excess) s(VIN - vg, pullup_vdsat_V)
    i_down = (i08 (1 + pulldown_gds_S / pulldown_A (vg - vg_rest)) + pull_ratio short) s(vg, pulldown_vdsat_V)
    s(v, vdsat) = tanh(2 v / vdsat) / tanh(2 v_rest / vdsat)

The push term counts once PUSH is on, and the pull term once PULL is on.
The factor s takes the output devices out of saturation. At rest GATE sits
only 0.35 V below VIN at fast_hot (vg_rest = VIN - vsg_100u_V), so M06 is
near the edge of saturation, and when GATE overshoots towards VIN after the
load falls, its current drops. In a DC sweep of GATE on the stage 2 cell at
fast_hot, tanh(2 Vsd / Vdsat) follows M06's current within 3% of its rest
current from Vsd = 50 to 350 mV. M08's output conductance makes stage 2's
gain finite, so V1 sits about 20 mV lower at 20 mA than at 100 uA, as it does
on the transistors, and has to climb back after the load falls.

PULL is integrated on ``pull_F`` from ``pull_rest_V`` and held there from
below, and M11 conducts once it reaches M14's threshold ``pull_on_V``. PUSH
is the same, counted as VIN - PUSH. This dead time of a few tens of ns is
what keeps the pull-down out of the first part of the undershoot on the
transistors. The pass device is

::

    i_sat  = pass_is_A (ln(1 + exp((VIN - vg - pass_vt_V) / pass_slope_V)))^2
    i_pass = i_sat tanh((VIN - vo) / (i_sat ron_ohm))

an EKV curve fitted to its Vsg from 100 uA to 20 mA, with a tanh for the
triode region, so that in dropout VOUT = VIN - ILOAD x ron_ohm. Its gate
capacitances cvin and cvout go linearly in Vsg from their figures at 100 uA
to those at 20 mA, and C is rebuilt at every substep. GATE is kept between 0
and VIN, and V1 between ``v1_floor_V`` and ``v1_ceiling_V``, the levels
that it reaches on the transistors with the loop held at the corner's VIN,
and below VIN (V1 rests at ``v1_rest_V``, 0.9 V, a design value from the bias
bench's 0.80 to 0.96 V).

Cm1 is not taken from the drawing. Below the Ccf branch's corner the loop
gain is the integrator beta gm / (2 pi f (Cm1 - Ccf)) with beta = 0.5, the
setting at which the crossing is measured, so
``cm1 = 0.5 pair_gm_S / (2 pi integrator_Hz) + ccf_F`` (6.58 pF at tt,
against 6.76 pF from AC on the stage 1 cell, which the bench prints as a
check).

While CAL is high, VOUT is held at 0 and GATE at VIN, and MF follows M,
which the reset switch M19 does on the transistors by shorting Rf. Stage 1
and stage 2 keep running with FB on VREF, as the calibration switch puts it,
so V1 integrates the residual offset on Cv1 + Cm1

::

    e = VREF - (VREF + offset_v + (code - 16.5) trim_step_v)
    d v1 / dt = i1 / (cv1_F + cm1)

and the class-AB nodes follow V1. During AZ, V1 is reset to its level at
rest. Because these nodes move slowly while the loop is held, they take one
step every ``held_ticks`` (10) steps of 1 ns, with node M at its steady
state, which keeps the calibration cheap. When CAL falls, the loop takes over from that state and the output
rises as the loop pulls GATE down.

Calibration
-----------

``offset_v`` is stage 1's input-referred offset, positive when it raises VOUT
before calibration, and ``trim_step_v`` is the input-referred trim step. VOUT
settles at 2 (VREF + offset_v + (code - 16) trim_step_v), so code 16 (10000)
is mid-scale and a higher code raises VOUT, as it does on the transistors
(code 16 reads +2.29 mV and code 15 -1.10 mV at tt in the trim bench). During
CAL the half unit lowers the correction by half a step, and cmp (1 keeps the
trial bit) is ``offset_v + (code - 16.5) trim_step_v < 0``, which says that
VOUT would still be low. The search therefore stores

::

    code = 16 - round(offset_v / trim_step_v), clamped to 0..31

with an exact half step going to the lower code. For example, an offset of
+2.6 mV with a step of 1.1 mV (2.36 steps) gives code 14 and leaves 0.4 mV,
so VOUT reads 1.2008 V. The defaults are the model bench's figures at tt,
1.15 mV and 1.69 mV, which store code 15 as the transistors do.

vinok is VIN above ``vinok_trip_V`` (1.6 V). A testbench sets ``offset_v`` and
``trim_step_v`` by hierarchical assignment before EN rises, for example
``dut.offset_v = 2.6e-3;``. The logic bench's sweep of quarter steps over the
code range stores the expected code every time.

Power-down, wake-up and VSEL
----------------------------

The FSM's pd output (EN low, or SLEEP after DONE) switches the model off:
every node returns to rest, GATE is at VIN, VOUT at 0 and IVIN is
``sleep_A``. Otherwise IVIN is ``quiescent_A`` plus the pass device's
current. When pd falls, the stages stay off for ``bias_start_s``, the time
that PB takes to reach its level. From then on the CAL state above applies
until the FSM releases the loop, WAKE_HOLD (2) periods after pd fell, and
VOUT rises by the loop's own equations, as after a calibration.

The wake-up of the model at tt, with its defaults and 1.2 kOhm on VOUT
(model bench, benches/model_step.sv):

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time from SLEEP falling
     - Model
   * - 0
     - SLEEP falls, a quarter period after a clock edge
   * - 0.75 us
     - the first edge samples it
   * - 1.75 us
     - pd falls at the second edge, the stages start (``bias_start_s`` 0)
   * - 1.75 to 3.75 us
     - CAL holds the loop, V1 integrates the residual with FB on VREF
   * - 3.75 us
     - CAL falls, GATE leaves VIN
   * - 4.25 us
     - VOUT passes 0.5 V, rising at about 1.3 V/us
   * - 5.1 us
     - VOUT peaks 41 mV above its level (1.2396 V)
   * - 5.4 us
     - VOUT within 2% of its level for good (3.65 us after pd fell)

VSEL is not synchronised. The model takes beta from it at every 1 ns step,
so a change of VSEL acts as a step of the feedback by 0.1 VOUT, and VOUT
moves to the other level through the loop's own slew and settling. The
output with VSEL high is

::

    VOUT = (VREF + offset_v + (code - 16) trim_step_v) / 0.6 + vout_1v0_offset_V - rout_ohm ILOAD + line_reg (VIN - vin_nominal_V)

``vout_1v0_offset_V`` is the transistors' VOUT with VSEL high less their VOUT
with VSEL low divided by 1.2, in operating points at code 16 and 1 mA
(1.2 kOhm). It is zero for an exact 0.6 tap. The
present netlist has no tap switch yet, so VSEL moves nothing on the
transistors and the figure reads +0.200 V at tt, which keeps the model at
1.2 V with VSEL high as well. Once the tap lands, the model bench prints its
real departure.

Parameters
----------

Every parameter is a ``real`` of the module with the typical corner's figure
as default, and a plusarg of the same name overrides it
(``+pass_vt_V=0.54``). The model bench prints each one under that name and
passes them all to the model. Device figures are at 100 uA, mid code, from
the schematic core, because extraction renumbers the devices; the extraction
adds capacitance only, so the operating point is the same (V1 reads 0.956 V
extracted and 0.948 V schematic at tt). Everything else
uses the extracted core. The defaults, and the tt column below, are the model
bench's figures from ``signoff sim signoff/skaldo.toml model --corner tt
--samples 0`` on the present design.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source in the model bench
     - tt
   * - integrator_Hz
     - K of the loop gain K / f below the crossing, 100 uA
     - loop broken at FB as in the stability bench, fit of K / (j f) x (1 + j f/fz) / (pair)
     - 672 kHz
   * - tail_A, pair_gm_S
     - stage 1 tail current, gm of each input device
     - operating point, MP0 and MPF
     - 5.05 uA, 30.2 uA/V
   * - mirror_A, mirror_gm_S
     - MN4, the diode on M
     - operating point
     - 2.92 uA, 35.3 uA/V
   * - mirror_pole_Hz
     - pole of node M
     - MN4's gm over the gate capacitance (cgg) of MN4 and MN5
     - 17.1 MHz
   * - ccf_F, rcf_ohm
     - Ccf and Rcf
     - AC at 1 MHz on the stage 1 and buffer cells, ports held at their levels at 100 uA, current into Y
     - 3.00 pF, 14.9 kOhm
   * - cascode_gm_S
     - MN6, the impedance of Y
     - operating point
     - 62.7 uA/V
   * - filter_pole_Hz
     - Rf and Cf with the gates on MF
     - v(MF) / v(M) in the loop-gain run, 3 dB point
     - 13.3 kHz
   * - pulldown_A, pulldown_gm_S
     - M08
     - operating point
     - 14.7 uA, 224 uA/V
   * - stage2_A, stage2_gm_S, pullup_ratio
     - M05, and M06 / M05
     - operating point
     - 4.92 uA, 26.9 uA/V, 2.99
   * - pullup_vdsat_V
     - M06's saturation voltage
     - operating point, vdss
     - 0.164 V
   * - pulldown_gds_S, pulldown_vdsat_V
     - M08's output conductance and saturation voltage
     - operating point, gds and vdss
     - 1.70 uA/V, 0.135 V
   * - pullref_A
     - M10, the class-AB reference
     - operating point
     - 3.27 uA
   * - pull_rest_V, pull_on_V
     - PULL at rest, M14's threshold
     - operating point, vth of M14
     - 0.165 V, 0.617 V
   * - push_rest_V, push_on_V
     - VIN - PUSH at rest, M17's threshold
     - operating point, vth of M17
     - 71.5 mV, 0.661 V
   * - pull_F, push_F
     - capacitance of PULL and PUSH
     - cgg of M08 x 42 / 32 and of M06 x 22 / 30 (gate widths of M11 with M14 and of M18 with M17)
     - 94.5 fF, 63.5 fF
   * - pull_ratio, push_ratio, push_ref_ratio
     - M11 / M14, M18 / M17, M15 / M12
     - schematic (not passed by the bench)
     - 20, 10, 2.3
   * - pass_vt_V, pass_slope_V, pass_is_A
     - EKV curve of the pass device
     - Vsg at eight loads from 100 uA to 20 mA, closed loop
     - 0.567 V, 69.8 mV, 0.408 mA
   * - ron_ohm
     - pass device at the dropout point
     - VIN sweep at 20 mA, (VIN - VOUT) / 20 mA where VOUT is 2% low
     - 6.0 Ohm
   * - rout_ohm
     - DC output resistance
     - VOUT at 100 uA, 1 mA and 20 mA, fitted line
     - 1.45 mOhm
   * - line_reg
     - dVOUT / dVIN above dropout
     - VIN sweep at 20 mA, from 0.1 V above dropout to the corner's VIN
     - -8.6e-5
   * - vin_nominal_V
     - VIN of the figures
     - the corner
     - 1.8 V
   * - cgate_vin_F, cgate_vout_F
     - GATE to VIN and to VOUT (Cm2 and Cgd), 100 uA
     - AC on the pass cell at the gate voltage of 100 uA
     - 2.09 pF, 2.33 pF
   * - cgate_vin_20m_F, cgate_vout_20m_F
     - the same at 20 mA
     - AC on the pass cell at the gate voltage of 20 mA
     - 2.75 pF, 3.04 pF
   * - vsg_100u_V, vsg_20m_V
     - Vsg of the pass device at the two loads
     - operating points
     - 0.540 V, 1.052 V
   * - cout_F, rdiv_ohm
     - domain capacitance with the VOUT wiring, divider
     - design
     - 100.5 pF, 150 kOhm
   * - offset_v
     - stage 1's offset, input-referred, positive when it raises VOUT
     - operating points at 1 mA (1.2 kOhm), code 16: VOUT / 2 - VREF with the load regulation taken out
     - 1.16 mV
   * - trim_step_v
     - trim step, input-referred, positive when a higher code raises VOUT
     - the same points at codes 15 and 17: (VOUT(17) - VOUT(15)) / 4
     - 1.69 mV
   * - cv1_F, cgate_F
     - V1 and GATE to ground beyond the devices above
     - design estimates
     - 0.3 pF, 0.4 pF
   * - v1_rest_V
     - V1 in regulation, the level that v1 is counted from
     - design value, bias bench's 0.80 to 0.96 V
     - 0.9 V
   * - v1_floor_V, v1_ceiling_V
     - lowest and highest V1
     - operating points of the search's deck with CAL high and AZ low at codes 0 and 31
     - 79.5 mV, 1.309 V
   * - beta_1v2, beta_1v0
     - feedback fraction at each VSEL
     - design
     - 0.5, 0.6
   * - vout_1v0_offset_V
     - VOUT at VSEL high less VOUT at VSEL low / 1.2
     - operating points at 1 mA (1.2 kOhm), code 16, VSEL low and high
     - 0.200 V (no tap yet)
   * - quiescent_A
     - VIN current beside the pass device's
     - VIN current at 100 uA less the load and the divider's current, from the operating points above
     - 47.95 uA
   * - sleep_A
     - VIN current in power-down
     - wake-up deck below, mean over the 0.5 us before PDL falls
     - 110.1 uA
   * - bias_start_s
     - end of power-down to PB within 5 mV of its final level
     - wake-up deck below, first entry of PB into that band after PDL falls
     - 0

The bench also prints figures that the model does not take, as checks: the
transistors' crossing, zero and complex pair at 100 uA beside the model's own
(its node equations linearised at the same load), the crossing at 20 mA,
Cm1 from the stage 1 cell, and the start-up slew of both.

Every operating point of the bench runs ngspice's pseudo-transient for
200 us (``optran``). Gmin and source stepping fail on the extracted rhigh
chain of Rf, and the default fallback of 10 us leaves MF, behind a time
constant of about 12 us, tens of mV from rest. With it, the transistors'
load step at tt started with MF 41 mV below M and V1 at 0.84 V instead of
0.95 V, and read 263.6 mV under and 160.6 mV over instead of 203.3 and
139.1 mV.

Agreement
---------

The model bench runs the transistors' load step as the load_step bench does
(100 uA to 20 mA at 20 us and back at 40 us, 1 us edges, 100 pF) and the same
step on the model after calibration. Each deviation is the largest
``|VOUT - level before the step|`` in its window, and ``step_error_pct`` is the
larger over both directions of ``|model - transistors| / transistors``. The
specification's limit is 20% at every corner. The figures below come from
``signoff sim signoff/skaldo.toml model --corner X --samples 0`` on the present
design, with the core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot, transistors / model (mV)
     - Overshoot, transistors / model (mV)
     - step_error_pct
     - Pair at 100 uA, transistors / model
   * - tt
     - 192.9 / 162.6
     - 127.4 / 123.2
     - 15.7
     - 2.29 MHz, Q 0.89 / 2.65 MHz, Q 0.70
   * - slow_cold
     - 158.9 / 129.2
     - 99.6 / 91.7
     - 18.7
     - 2.57 MHz, Q 0.80 / 3.05 MHz, Q 0.63
   * - slow_hot
     - 243.1 / 212.7
     - 182.6 / 201.4
     - 12.5
     - 1.82 MHz, Q 0.84 / 2.14 MHz, Q 0.66
   * - fast_hot
     - 203.3 / 198.1
     - 131.5 / 144.7
     - 10.0
     - 2.13 MHz, Q 0.94 / 2.41 MHz, Q 0.78

Every corner is now within the limit. The undershoot sets the error at tt,
slow_cold and slow_hot, where the model's is 12 to 19% smaller, and the
overshoot at fast_hot, where it is 10% larger. The model's pair at 100 uA is
still 13 to 19% higher than the transistors' and better damped at every
corner, for a reason not yet found. A third point for the pass device's gate
capacitance (see the limits below) deepens the model's undershoot but moves
the hot corners' error to the overshoot side (see the design failure notes,
section "Model overshoot at the hot corners").

After calibration the model settles with a slow tail from M08's filter
(VOUT 0.5 mV low 1 us after release, 0.2 mV low 10 us later).

The model bench also compares the code that the model stores with the
transistors' code at the same corner (``code_difference``, at most one step).
The transistors' code comes from the trim bench's search by operating points
(V1 tied to VR1 through the reset switch, the sign of V1 - VR1 decides), run
inside the model bench, and the model's from its own calibration at the start
of its load step, with ``offset_v`` and ``trim_step_v`` taken from the same
transistors. We use the search rather than the enable bench because it costs
eight operating points against about 5 minutes of transient with the FSM, and
since the comparator was mended (see the calibration notes) the FSM stores the
search's code at tt, slow_hot and fast_hot, and one code above it at
slow_cold. The figures below come from ``signoff sim signoff/skaldo.toml model
--corner X --samples 0`` on the present design.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_v (mV)
     - trim_step_v (mV)
     - Transistors' code
     - Model's code
     - step_error_pct
   * - tt
     - 1.155
     - 1.690
     - 15
     - 15
     - 15.7
   * - slow_cold
     - 1.003
     - 1.571
     - 15
     - 15
     - 18.7
   * - slow_hot
     - 1.453
     - 1.950
     - 15
     - 15
     - 12.5
   * - fast_hot
     - 1.498
     - 1.816
     - 15
     - 15
     - 10.0

With the trim running the other way, as the model had it before, the model
stored code 17 with the tt figures (its Icarus step alone, same parameters),
two steps from the transistors' 15, so the row catches the old sign.

Wake-up
~~~~~~~

The model bench also runs a short transistor deck of ``skaldo_analog`` with
the code of the search, 100 pF and 1.2 kOhm on VOUT. It starts from the
operating point with PDL and CALL high (VOUT at 0), takes PDL low at 1 us and
CALL low at 3 us, two periods later as the FSM does, and runs to 21.5 us.
The wake-up time is the time from PDL falling until VOUT stays within 2% of
its mean over the last 2 us of the 20 us after it. The model goes through the
same sequence in benches/model_step.sv after its load step, with SLEEP high
for 10 us, and its time counts from its own pd falling.
``wake_error_pct`` is ``|model - transistors| / transistors``, held to 20%
by the row model_wake_agreement. The deck probes PB at the top of the analog
part, where a bias gate hands it to the blocks (on IBIAS while there is no
gate), and nothing inside the gate.

The figures below come from ``signoff sim signoff/skaldo.toml model --corner
X --samples 0`` on the present design, in which PDL drives no bias gate yet.
The biases therefore stay on in the transistors' power-down and the wake-up
is the release alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors' code
     - Wake-up, transistors / model (us)
     - wake_error_pct
     - sleep_A (uA)
   * - tt
     - 15
     - 4.068 / 3.650
     - 10.3
     - 110.1
   * - slow_cold
     - 15
     - 3.876 / 3.747
     - 3.3
     - 120.7
   * - slow_hot
     - 15
     - 4.440 / 4.050
     - 8.8
     - 96.5
   * - fast_hot
     - 15
     - 4.009 / 3.470
     - 13.4
     - 111.2

The model wakes 0.13 to 0.54 us sooner at every corner. ``bias_start_s``
reads 0 everywhere, because PB does not move yet.

On the transistors the biases stay on through power-down, so V1 has all of
it to integrate the residual and sits far from rest when CAL falls (1.21 V at
code 15 and 0.61 V at code 16 at tt, in trial runs of the deck).
From the upper rail it first has to come down at about I_tail / Cm1, which
delays the rise by about 0.6 us, and from the lower one the class-AB
pull-down is already on and VOUT rises within 0.1 us of the release. The
model's stages are off in power-down, as they will be on the transistors
once the bias gate lands, so V1 starts near rest and only drifts for the two
periods of CAL after pd falls. The same state explains ``sleep_A``: with the
biases on and CAL holding GATE at VIN against stage 2's class-AB drive, VIN
draws about 110 uA in power-down at tt in the present design.

Use in the chip's simulations
-----------------------------

Instantiate the module with real nets, take the parameters of the corner from
the model bench's printout and pass them as plusargs:

::

    skaldo_model ldo (.VIN(vin), .VREF(vref), .ILOAD(iload), .VOUT(vout), .IVIN(ivin),
                      .VDDL(vddl), .SLEEP(sleep), .VSEL(vsel), .CLK(clk), .EN(en), .DONE(done));

    vvp sim.vvp +integrator_Hz=1.62e5 +tail_A=5.02e-6 ...

Compile it with rtl/skaldo_cal.sv and build/rtl/kit_cells.v (the kit's
clock-gate cell, see mk/rtl.mk). The module needs a timescale of 1 ns or finer.
It costs about 0.1 s of Icarus time for each microsecond simulated while the
loop runs, and almost nothing during calibration. ILOAD and VIN are sampled
every 1 ns, so a load edge must be at least a few ns long to be seen as a
ramp. benches/model_step.sv is a short example.

Limits
------

- The device figures are taken at 100 uA and mid code. Between 100 uA and
  20 mA the pass device's Cgs is up to 0.7 pF above the straight line that
  the model takes (3.04 pF at 2 mA against 2.31 pF on the line at tt), and
  the transistors' loop gain has more phase lag above a few MHz than the
  model's, so the model is not meant for stability studies at heavy load.
- Stage 1's output resistance and M06's beyond its triode edge are left out:
  the static load and line regulation are written into the reference
  instead, so they hold for DC and slow changes only.
- V1 is held between two fixed rails measured with the loop held at the
  corner's VIN, and below VIN. How the upper rail moves with VIN is not
  known, so the recovery from a dip of VIN is only roughly modelled. The load
  steps of the bench stay well inside the rails.
- In power-down every node of the model rests, and the bias comes up as one
  step after ``bias_start_s``. A partly started bias, and V1 drifting while
  the biases are off, are not modelled.
- With VSEL high the static load and line regulation are those measured at
  1.2 V, and the crossing is 20% higher through beta alone.
- The start-up after calibration is a transient of the loop, not a slew at
  I_tail / (Cm1 + Ccf). VOUT first dips about 0.2 V below ground on the
  transistors as the clamp lets go, which the model (clamping at 0) does not
  show, and its rise between 0.3 and 0.9 V is 1.16 to 1.54 V/us against the
  transistors' 1.38 to 2.98 V/us over the four corners (same runs).
- Supply rejection beyond the static line regulation, noise, the dropout
  recovery transient and temperature drift within a run are not modelled.
- The DAC's nonlinearity is not modelled; the trim step is one constant.
