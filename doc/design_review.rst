Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second reading of the plan later added five
cases (S1 to S5). The table keeps each case, how bad it was, what was done and
the run that shows it. Bench names are those of ``signoff/skaldo.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - R1
     - At slow_cold an auto-zeroed inverter on V1 has a time constant of tens
       of microseconds, so V1 keeps the earlier bits' excursions and the code
       ends several steps off.
     - serious
     - During AZ a transmission gate (250 um each side, for the 11 pF on V1) resets V1 to VR1, a
       replica of the M05 level fed 40 uA only in calibration. V1 is sensed
       through a 0.5 pF capacitor by an nMOS stage auto-zeroed on its gate.
     - sense at every corner (rows v1_reset_from_low, v1_reset_from_high);
       enable's stored code against trim's code at tt
   * - R2
     - One code moves a whole unit from X to Y, so a step is two units, and
       a truncating search leaves up to a whole step.
     - serious
     - Units of about 25 nA, and a half-step unit steered to X only while CAL
       is high, so the search rounds.
     - trim prints trim_step_mV at every corner and over the mismatch set
   * - R3
     - VDDL and EN up before VIN, or VIN up with VDDL absent, leaves CAL
       undefined and the pass device may turn on.
     - serious
     - EN must stay low until VIN is in range (a datasheet condition). The
       level shifter has a keeper that powers it up with Y high, so CAL holds
       the pass device off while VDDL is absent.
     - powerup at every corner (rows supply_order_vin, supply_order_vddl)
   * - R4
     - At ss, -40 C, VIN 3.6 V and VDDL 1.08 V the shifter's pull-down cannot
       overcome its pMOS load.
     - serious
     - 1/1 um stacked pMOS loads whose lower device follows the input.
     - levelshift at ss, -40 C, 3.6 V, 1.08 V (outside CI, benches/crossings.toml)
   * - R5
     - A weak-inversion M05 puts V1 below the cascode floor at fast_hot.
     - moderate
     - M05 in strong inversion, with no degeneration (see S1). V1 sits
       between 0.80 and 0.96 V.
     - stability prints v1_floor_margin_mV and v1_edge_margin_mV; trim prints
       V1 at codes 0 and 31
   * - R6
     - With the pass device off, VOUT couples into V1 through Cm1 and Ccf,
       and a quick re-enable starts with VOUT still up.
     - moderate
     - An nMOS clamp holds VOUT at VSS while CAL is high; the enable bench's
       1 mA load is resistive.
     - enable re-enables after 5 us low (row reenable_code)
   * - R7
     - gm2 at 105 C is too low for the light-load overshoot.
     - moderate
     - Superseded: the loop needs a lower gm2 for damping, and Cm2 from GATE
       to VOUT now couples a VOUT step straight onto the pass gate. The load
       step is met through that path.
     - load_step at every corner; ground_current at tt
   * - R8
     - VIN of 3.6 V exceeds the hv rating across the held-off pass device and
       the shifters' gates.
     - moderate
     - The shifter loads are stacked. The pass device's 3.6 V cannot be
       avoided and is recorded as an operating limit.
     - enable at fast_hot with SWSOA = 1 (``make records``), run once on
       the circuit before the bias gate and not rerun (datasheet, Voltage
       stress)
   * - S1
     - A degenerated M05 divides gm2 by about six at fast_hot.
     - serious
     - No degeneration: M05 runs in strong inversion (4/2 um), which sets V1
       high enough without a resistor.
     - stability and load_step at every corner
   * - S2
     - At slow_cold the nMOS reset and auto-zero switches stay in weak
       inversion and V1 is not reset.
     - serious
     - Held for the reset switch, which is now a 250 um transmission gate
       with a stronger replica (R1). The auto-zero switch only charges the
       small gate node and settles within the period.
     - sense at slow_cold
   * - S3
     - A phase margin taken at the first crossing can pass a loop that
       oscillates at its complex poles.
     - serious
     - The margin is the smallest over every unity-gain crossing, and a
       margin counts as 0 unless a 10% load step at the same load and corner
       decays.
     - stability at every corner; known-answer tests with three crossings and
       with an undamped step
   * - S4
     - The whole calibration loop is never run with an offset to correct.
     - serious
     - The offset bench runs the whole regulator from enable with MPR resized
       in a copy for about +5 and -5 mV.
     - offset at every corner (rows offset_plus, offset_minus)
   * - S5
     - The core is never assembled, so no extracted core exists for the rows
       that name one.
     - serious
     - The core (stage 1, buffer, stage 2, trim DAC, Cm1 and Ccf) is drawn by
       a Magic script and signed off in its own configuration, and
       skaldo_analog instantiates it in place of its four leaves.
     - signoff run of signoff/core.toml (drc, lvs, core_gain); phase_margin,
       gain_margin, step_decay and load_step on the extracted core

Second review and the revised plan
----------------------------------

After the first cut landed, its netlist was read and simulated with single
elements changed in a copy (C1 to C7), and the revised plan was read once more
against the kit's model cards (F1 to F5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - C1
     - With Ccf removed the phase margin fell by only 6 to 9 deg and the gain
       margin by under 1 dB, while removing the 10 pF Cm2 made the loop
       unstable from 50 to 200 uA. The damping came from Cm2, not from the
       Q-reduction pair.
     - serious
     - Not met. Three attempts to let Ccf on X and a smaller gmcf damp the
       pair failed, because a current into X reaches V1 with Cm1's sign. The
       built design keeps Cm2 (6 pF) as the damping element and meets every
       stability row with Cm1 10.5 pF, so the total is 17.0 pF. A fourth
       attempt with Ccf on the diode side and a filtered M08 gate let Ccf
       carry the damping on schematics, but changes the architecture and is
       not built (q_reduction in signoff/pending).
     - ``make ablation`` (outside CI, table in doc/compensation.rst); the
       planted fault ccf_missing, which a stability row must catch
   * - C2
     - No row held the gain margin (6.7 dB at fast_hot and 50 uA), and the
       decay test passed any damping above a few hundredths.
     - serious
     - Project rows gain_margin (at least 10 dB from 100 uA to 20 mA) and
       step_decay (ratio of successive peaks of the small step at most 0.45,
       which a damping of 0.17 fails).
     - stability at every corner; known-answer test of the decay ratio
   * - C3
     - The up-step figure was the minimum of its window and the down-step
       figure the maximum, so an excursion of the other sign went unmeasured
       (-194.8 mV after the down step at slow_hot).
     - serious
     - Each figure is the largest ``|VOUT - level before the step|`` in its
       window.
     - load_step at every corner; known-answer steps that go both ways
   * - C4
     - MN4 and MN5 sat 33 to 37 mV from triode at fast_hot, and the tail 50 mV
       at slow_cold with VIN 1.7 V.
     - moderate
     - MN3 and MN6 take their gates from their own replica stacks, and the
       tail and the stacks are fed from wide weak-inversion pMOS diodes, so
       they saturate at VIN 1.7 V and -40 C.
     - bias prints headroom_mV at 100 uA and 20 mA and codes 0 and 31 at
       every corner (row headroom)
   * - C5
     - EN high before VIN stores code 0, a VIN ramp lets VOUT reach 90 mV, and
       EN high while VDDL ramps leaves the FSM unknown.
     - moderate
     - The vinok leaf compares 3/8 of VIN (an rppd string) with VREF on the
       VIN side and hands VINOK to the FSM through an inverter pair on VDDL.
       The FSM waits before its search until it has seen VINOK. MNG, an hv
       nMOS from VIN to GATE gated by CAL in the VDDL domain, holds GATE at
       VIN below about 0.7 V, where the CAL shifter has not yet switched, and
       MNCL (20/0.45 um), an hv nMOS from VOUT to VSS gated by the same CAL,
       holds VOUT there. EN low while VDDL comes up is a datasheet condition,
       and the case with EN high is run and recorded there.
     - powerup at no load, 100 uA and 1 mA (rows supply_order_vin,
       supply_order_vin_noload, supply_order_vin_100u and the three VDDL rows);
       order (rows en_before_vin_vout, en_before_vin_code); vinok (four trip
       rows, 1.5 to 1.7 V); ``make records`` for EN high while VDDL ramps
   * - C6
     - CLK, EN and CMP drive unloaded ideal bridges in the FSM's d_cosim view.
     - minor
     - An sg13g2_buf_1 on VDDL in front of each input bridge (CLK, EN, VINOK,
       CMP), as the outputs already had.
     - enable, order, dropout_fsm and powerup, which run the FSM in d_cosim
   * - C7
     - Two planted slips in the margin measurement (last crossing, maximum in
       place of minimum) passed the tests, and a missing loop file passed.
     - moderate
     - Known-answer cases with two unity and two -180 deg crossings in both
       orders; every load's file is required and an extra one fails.
     - ``make test``
   * - F1
     - At fast_hot a small MN3 needs NB of at least 1.19 V and a wide MN6 at
       most 0.93 V, so one NB cannot bias both.
     - serious
     - MN3 (8/1 um) takes NB from MNB3 over MNB5, and MN6 (40/1 um) takes NB6
       from MNB6 over MNB4, each a replica over a wide diode that stands in
       for its mirror device.
     - row headroom at every corner, codes 0 and 31
   * - F2
     - A complex pair at 4 x UGF with Q of 1.5 leaves 8.5 dB of gain margin.
     - moderate
     - The pair is sized for f_O of at least 3.2 x Q x UGF at slow_cold, where
       the UGF is highest.
     - row gain_margin at every corner; f_O and UGF in doc/compensation.rst
   * - F3
     - A VIN-good signal used as a reset would restart the search on a VIN dip
       into dropout.
     - serious
     - VINOK only holds the FSM before the search. The synchroniser's
       second stage holds once set, so VINOK is ignored from the start of the
       search on, and a dip neither clears the code nor clamps VOUT.
     - dropout_fsm takes VIN to 1.2 V and back at 20 mA after calibration
       (rows dropout_fsm, dip_done_kept, dip_code_change, dip_vout_error);
       logic covers VIN dips after DONE on the model
   * - F4
     - An ideal 1 uA source pulls PB below ground during a VIN ramp, so the
       bias wakes about 0.4 V early.
     - moderate
     - Every bench draws IBIAS through an hv nMOS mirror (2/4 um, 1 uA from
       its own rail), which leaves triode near 0.2 V.
     - powerup, order and vinok with that sink, at every corner
   * - F5
     - The specification asks for LU.b and the wide-metal spacing rules to be
       measured by a script of the project's own.
     - not taken
     - signoff's drc runs the kit's KLayout decks, which hold both rules, and
       the project writes no check of what signoff checks.
     - drc of the core (signoff/core.toml); the planted layout fault removes
       a substrate tie

Review after the model, logic and core layout
---------------------------------------------

Once the model, the logic and the drawn core had landed, the design was read
as a design review reads it: its netlists, the extracted core, a clean-clone
CI run and its waveforms at the worst corners, with a stability bench that
broke the loop at GATE as well (D1 to D7). The revised plan for the
Q-reduction and the modes was then read once more (G1 to G4).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - D1
     - Ccf sat on X, the output side of the first-stage mirror, so its current
       reached V1 with Cm1's sign. Ccf out moved no stability figure by more
       than 0.5 deg, 0.1 dB or 0.001 of decay ratio, Cm2 carried the damping,
       and the compensation had grown to 17.0 pF.
     - serious
     - Ccf in series with Rcf (rppd) from VOUT into Y, the diode side, as the
       reference draws its current buffer, and M08's gate behind a low-pass
       (Rf, Cf) well below the complex pair. Every compensation capacitor,
       Cf included, adds up to at most 12.5 pF.
     - ``make ablation`` (table in doc/compensation.rst); the planted fault
       ccf_missing, caught in CI by step_decay_light, the step_decay row at
       100 and 200 uA on a short bench
   * - D2
     - Broken at FB the loop showed 107 to 109 deg, broken at GATE 46 to
       57 deg at 100 uA and 35 to 45 deg at 50 uA. The inner loops closed
       by Cm1, Cm2 and Ccf stay closed at the FB break.
     - serious
     - The stability bench breaks the loop at FB and at GATE (stage 2's
       output against the pass device with Cm2), and pm_deg and gm_dB are
       the smallest over both breaks and every crossing. step_decay is
       tightened to 0.30 from 100 uA to 20 mA, and to 0.30 at 50 uA as a
       stretch row.
     - stability at every corner, both breaks printed per load; known-answer
       cases with the worse break at FB for some loads and at GATE for others
   * - D3
     - Start-up at slow_hot settled to 1.965% at 20 us against 2%.
     - moderate
     - The class-AB pull-down moves GATE within 0.1 us of CAL falling, and
       the reworked loop crosses near 450 kHz, so the slow tail is gone.
       Project row startup_settling_1pct at 1%.
     - enable at every corner
   * - D4
     - After the 20 mA to 100 uA edge GATE returned at M08's class-A rate and
       VOUT rang back 152 mV below regulation at slow_hot.
     - moderate
     - A class-AB drive on GATE (M09 to M18): a pull-down of twenty times the
       shortfall of a copy of M05's current against a reference taken from
       M08's current, and a push of ten times its excess, both off at rest.
       The reference is taken behind M08's filter.
     - load_step at every corner prints both sides of each window
   * - D5
     - At fast_hot the FSM stored code 14 (4.37 mV) where the search by
       operating points found 15 (0.70 mV).
     - serious
     - The sense stage's auto-zero now opens well after the reset switches'
       kick on V1 has settled at G, and the dummy switch takes its charge
       after MAZ has opened (doc/calibration.rst). Project row
       calibrated_error_1m at 3 mV.
     - enable at every corner; ``make comparator-CORNER``; ``make
       calibration-mismatch`` (doc/calibration.rst)
   * - D6
     - The model took a higher code to a lower VOUT, the opposite of the
       transistors, and no row could see it.
     - moderate
     - The sign is corrected, and the model bench compares the model's
       stored code with the transistors' code from the search by operating
       points (project row model_code, one step at most).
     - model at every corner
   * - D7
     - The leaf schematics had no wires and no symbols, and the README did
       not open with a sign-off status or a list of views.
     - moderate
     - stage1, buffer and stage2 are drawn with wires. Symbols, the other
       leaves' wires and the table of views are not done yet.
     - open
   * - G1
     - M08 on a diode of its own, fed by a split of MPF, keeps a wideband
       feed-forward that flattens the loop gain near -5 dB above its zero.
     - serious
     - Not used. M08 (and the class-AB reference M10) take their gates from
       M through Rf and Cf.
     - ``make ablation`` with the filter out
   * - G2, G3, G4
     - The vinok string's current in power-down, the bias restart in the
       start-up and wake-up budgets, and a series switch in the divider.
     - serious, serious, moderate
     - Open: they belong to the power-down mode and the second output
       voltage, which are not built yet.
     - open
