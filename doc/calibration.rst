Calibration through the comparator
==================================

At enable the FSM finds the trim code with the amplifier itself as the
comparator. GATE is held at VIN, VOUT is clamped to VSS and FB sits on VREF, so
stage 1's output current at V1 is the residual offset current of the trial code,
less the CAL half unit, which makes the search round instead of truncate. Each
bit takes two clock periods. In the first, AZ is high: MSW1 and MSW2 tie V1 to
VR1, the replica of V1's regulation level, and MAZ closes the sense stage's
first gain stage (MS1) on its own gate G. In the second, V1 integrates the
residual current on Cm1, and the step that V1 makes is coupled through CS onto
G and amplified to CMP. The FSM samples CMP at the end of the period and keeps
the bit when V1 has risen.

A code step is two DAC units, about 50 nA, so half a step moves V1 by about
2.5 mV in a microsecond with Cm1 near 10 pF. At the end of the decision period
that is about 3 mV at G per code.

Sequence inside the sense cell
------------------------------

When AZ falls, the reset switches open at once and MAZ opens later, when AZD
falls. AZD is the inverse of AZN, which CD charges from a 1 uA mirror of PB, so
the delay grows with VIN.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time after AZ falls
     - Event
   * - 0
     - MSW1 and MSW2 open. Their channel charge steps V1 down (about 115 mV at
       fast_hot with Cm1 at 10.5 pF, 190 mV with 6 pF, 10 to 15 mV at the
       other corners), and G follows through CS
   * - 0 to the fall of AZD
     - MS1 is still closed on G, so G returns to its auto-zero level with a
       time constant of about 35 ns
   * - 191 ns at slow_cold (VIN 1.7 V), 318 ns at fast_hot (VIN 3.6 V)
     - AZD falls and MAZ opens. The half-size dummy MAZD, driven from AZDB (the
       inverse of AZD), takes back the charge that MAZ leaves on G
   * - 1 us
     - CMP is sampled

Note that the delay has to cover the settling of G after the step of V1, which
is largest at 3.6 V, and that the time before AZD falls is lost to the
integration: at fast_hot AZD falls 318 ns after AZ, and V1 integrates for
the remaining 680 ns of the period. V1 sits
below VR1 by the step of the reset switches during the decision, but stage 1's
output current hardly changes over that range.

Comparator at fixed codes
-------------------------

``make comparator-CORNER`` runs benches/comparator.sp on the analog part with
the extracted core. It holds CAL, sets a code, runs one AZ period and one
decision period, and prints G at the end of the decision less its auto-zero
level. The FSM keeps a bit where this is positive.

.. list-table:: G at the end of the decision less its auto-zero level (mV), and the codes kept
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_hot, Cm1 6 pF
     - fast_hot, Cm1 11 pF
   * - 13
     - 10.25
     - 10.14
     - 8.76
     - 8.15
     - 15.25
     - 7.81
   * - 14
     - 6.52
     - 6.59
     - 5.55
     - 4.84
     - 9.40
     - 4.62
   * - 15
     - 2.95
     - 3.17
     - 2.45
     - 1.66
     - 3.71
     - 1.54
   * - 16
     - -0.46
     - -0.18
     - -0.53
     - -1.27
     - -1.48
     - -1.29
   * - 17
     - -3.88
     - -3.52
     - -3.53
     - -4.29
     - -6.64
     - -4.21
   * - Codes kept
     - up to 15
     - up to 16
     - up to 15
     - up to 15
     - up to 15
     - up to 15

The two columns with Cm1 at 6 and 11 pF (10.5 pF as drawn) take the core's
schematic with Cm1 resized, the others the extracted core. The search by
operating points in the trim bench keeps a trial code below 15.82 at tt,
15.61 at slow_cold, 15.76 at slow_hot and 15.69 at fast_hot, worked out from
its code, error and step. The zero of G lies at 15.86, 15.95, 15.82 and 15.57.
At slow_cold the second stage still keeps code 16 with G at -0.18 mV, so the
comparator there sits about 0.4 code above the search. Before the sense cell
was changed, G crossed zero at code 14.94 at fast_hot (Design failures, section One code off at fast_hot).

Results
-------

The enable bench (``signoff sim signoff/skaldo.toml enable --corner X --samples
0``, extracted core) prints ``vout_error_1m_mV``, the mean of \|VOUT - 1.2 V\|
at 1 mA over the 2 us before the 20 mA step, about 14 us after DONE.
The trim bench's code and ``vout_error_mV`` come from its search by operating
points at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable: code
     - vout_error_1m_mV
     - Trim bench: code, vout_error_mV
   * - tt
     - 15
     - 1.10
     - 15, 1.09
   * - slow_cold
     - 16
     - 1.98
     - 15, 0.34
   * - slow_hot
     - 15
     - 1.18
     - 15, 1.03
   * - fast_hot
     - 15
     - 0.71
     - 15, 0.70

With Cm1 at 6 and at 11 pF in the core's schematic the enable bench stores
code 15 at fast_hot, with 0.64 and 0.65 mV.

The offset bench, which calibrates with the FSM after adding about 5 mV of
offset either way, prints 0.45 and 0.78 mV at fast_hot (codes 18 and 12), where
it read 4.05 and 4.45 mV before the sense cell was changed (CI run, results table of the read-me).

At slow_cold the FSM stores 16, one step above the trim bench. From the trim
bench's figures (code 15 leaves -0.34 mV, a step is 3.15 mV) the search keeps a
trial code below 15.6, while the comparator keeps 16 (see the table above). With code 16 the enable bench reads 1.98 mV,
changing by less than 0.02 mV/us at 30 us, while the trim bench's operating
point for code 16 reads 2.81 mV. We have not found the cause of that 0.8 mV
difference; at the other corners the two benches agree within 0.15 mV.

Mismatch
--------

``make calibration-mismatch`` runs the enable bench at tt over the 30
mismatch samples and the nominal point (``signoff sim ... --samples 30 -j 2``,
``CALIBRATION_JOBS`` sets -j) and prints the code and ``vout_error_1m_mV`` of
each run with tools/calibration/table.tcl. The run below was made on the
built design, with the extracted core and the filter's reset switch M19, and
took 67 minutes at -j 2 on this machine beside other runs:

::

    run                        code     error_mV
    tt                           15        0.840
    tt_sample_1                  15        2.592
    tt_sample_2                  16        2.207
    tt_sample_3                  15        1.185
    tt_sample_4                  14        0.889
    tt_sample_5                  15        2.567
    tt_sample_6                  15        2.782
    tt_sample_7                  16        0.599
    tt_sample_8                  15        0.392
    tt_sample_9                  13        0.879
    tt_sample_10                 14        1.224
    tt_sample_11                 16        1.792
    tt_sample_12                 15        0.573
    tt_sample_13                 14        0.553
    tt_sample_14                 16        0.325
    tt_sample_15                 15        0.233
    tt_sample_16                 13        1.331
    tt_sample_17                 17        1.215
    tt_sample_18                 15        0.347
    tt_sample_19                 15        0.406
    tt_sample_20                 16        0.437
    tt_sample_21                 16        0.348
    tt_sample_22                 15        2.909
    tt_sample_23                 16        1.428
    tt_sample_24                 15        1.575
    tt_sample_25                 15        1.243
    tt_sample_26                 15        1.245
    tt_sample_27                 16        2.286
    tt_sample_28                 16        2.473
    tt_sample_29                 17        1.598
    tt_sample_30                 17        1.934
    samples 30, runs without figures 0, largest error 2.909 mV, mean 1.319 mV, above 3 mV 0
    codes: 13:2, 14:3, 15:13, 16:9, 17:3

Every sample stores a code and keeps it on re-enable (code_change 0), and
every error is below the 3 mV that the project row holds at the corners. The
largest is 2.91 mV (sample 22) and the mean 1.32 mV. Nine samples read more
than half a step (about 1.7 mV at tt). Besides the rounding, the error after
trim holds the divider's ratio error, which the calibration does not see
because FB is on VREF during CAL, and the DAC's nonlinearity. These samples
were not run through the trim bench or the comparator deck, so it is not
known whether any of them stored a code one step off. Adding M19 added a
device to the mismatch draw, so a sample number here does not name the same
draw as in earlier runs.
