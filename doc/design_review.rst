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
     - During AZ a transmission gate (100 um each side) resets V1 to VR1, a
       replica of the M05 level fed 16 uA only in calibration. V1 is sensed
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
     - not run yet: enable at fast_hot with SWSOA = 1 (signoff/pending)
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
     - Held for the reset switch, which is now a 100 um transmission gate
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
     - Not built yet: the core cell with its own DRC, LVS and extraction
       comes with the layout.
     - signoff/pending (layout, extracted_core)
