Calibration logic
=================

``skaldo_cal`` (``rtl/skaldo_cal.sv``) finds the offset trim code once after
each rising edge of EN. It uses the amplifier as its own comparator and sets
one bit every two clock periods, from bit 4 down to bit 0. Then it stores the
code, releases the loop, raises DONE and stops its own clock with the kit's
clock-gate cell (sg13g2_lgcp_1). EN low resets the whole block
asynchronously. The search starts only once VINOK has been seen high, and
VINOK is ignored from then on, so a later dip of VIN keeps the code. After
DONE, SLEEP powers the analog part down and back up with the stored code
(see Power-down and wake-up below).

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz clock
   * - en
     - input
     - low resets the block and holds CAL high, rising starts a calibration
   * - vinok
     - input
     - VIN present, asynchronous; synchronised by two registers
   * - cmp
     - input
     - comparator, sampled at the end of each decision period (1 keeps the trial bit)
   * - sleep
     - input
     - power-down request, asynchronous; synchronised by two registers on the free-running clock
   * - trim[4:0]
     - output
     - code to the trim DAC, 10000 while en is low and at the start
   * - cal
     - output
     - calibration mode (GATE at VIN, VOUT clamped, FB on VREF), high while en is low
   * - az
     - output
     - V1 reset and sense-stage auto-zero, one period before each decision
   * - done
     - output
     - code stored and loop released
   * - pd
     - output
     - analog power-down, high while en is low and during sleep after DONE

The sequence counts clock periods from the rising edge at which the FSM first
sees en and vinok both high. Period 0 is the one after that edge.

.. list-table:: Sequence
   :header-rows: 1
   :widths: 20 8 8 64

   * - Periods
     - cal
     - az
     - Action
   * - before 0
     - 1
     - 0
     - en low, or vinok not yet seen high: code 10000
   * - 0 to 4
     - 1
     - 0
     - vinok synchronised, loop held while the biases settle
   * - 5, 7, 9, 11, 13
     - 1
     - 1
     - trial bit set (bit 4 first), V1 reset and the sense stage auto-zeroed
   * - 6, 8, 10, 12, 14
     - 1
     - 0
     - V1 integrates the residual offset current, cmp decides the bit at the end
   * - 15 on
     - 0
     - 0
     - code held, loop released, done high, clock stopped until en falls

DONE therefore rises exactly 16 periods after the edge at which the search
starts, which is 16 to 17 periods after EN rises with VIN present. The five
periods before the first trial are there for the power-down: with three, an
enable after EN low stored code 16 at slow_cold where an enable with the
biases already up stored 15.

Power-down and wake-up
----------------------

sleep is sampled by two registers on clk itself, because the search's clock
is stopped after DONE. While the search runs, a high sleep is only carried
through the synchroniser, so the search finishes and stores its code first.
From the edge at which the synchroniser's output rises, cal is high and done
low, so the loop is held with VOUT clamped. One edge later, once the search
is over, pd rises and the biases go off. The code is kept in the search's
registers, whose clock stays stopped.

When sleep falls, pd falls at the edge at which the synchroniser's output
falls, and PB can start to charge. cal is held for WAKE_HOLD (2) more
periods, so the tail is up before the loop is released with the stored code,
and done rises with the release. az is high for the first of those periods.
The power-down leaves V1 at VSS, and the sense stage's switch brings it back
to VR1, as before every decision of the search, because a release from VSS
sends VOUT far above its level. en falling at any time resets the whole
block as usual, with pd high, and the next rising en runs a full search.

The table counts rising edges of clk. E1 is the first edge that samples
sleep high and F1 the first that samples it low again.

.. list-table:: Sleep and wake-up after DONE
   :header-rows: 1
   :widths: 16 8 8 8 60

   * - Edge
     - cal
     - done
     - pd
     - Action
   * - before E2
     - 0
     - 1
     - 0
     - regulating, sleep in the synchroniser from E1
   * - E2
     - 1
     - 0
     - 0
     - sleep seen, GATE at VIN, VOUT clamped
   * - E3 to F1
     - 1
     - 0
     - 1
     - biases off, VIN draws the leakage only
   * - F2
     - 1
     - 0
     - 0
     - sleep low seen, biases released, az high (V1 to VR1)
   * - F3
     - 1
     - 0
     - 0
     - az low, loop still held while PB and the tail settle
   * - F4
     - 0
     - 1
     - 0
     - loop released with the stored code

From SLEEP falling to the release therefore takes three to four periods
(3 to 4 us). When sleep rises during the search, E2 and E3 are replaced by
the edge that stores the code (done stays low) and the one after it (pd
rises). A sleep that rises in the last period of the search lets done rise
for one period before E2. A sleep pulse too short to reach pd still holds
the loop from E2 to F4.

VSEL does not pass through the FSM. Its level shifter drives the divider's
tap switch directly, so cal, done, pd and the code are unchanged by it, and
VOUT moves to the other level by the loop's own dynamics.

.. list-table:: VSEL change after DONE
   :header-rows: 1
   :widths: 20 16 64

   * - Time
     - VOUT
     - Action
   * - before
     - 1.2 V
     - VSEL low, FB on the mid tap (beta 0.5)
   * - t0
     - 1.2 V
     - VSEL rises, FB moves to the 0.6 tap and the loop sees 0.12 V of error
   * - t0 + 10 us
     - 1.0 V within 2%
     - new level, same code, cal, done and pd unchanged
   * - t1
     - 1.0 V
     - VSEL falls, and VOUT returns to 1.2 V in the same way

Testbench around the model
--------------------------

``benches/logic_tb.sv`` runs the FSM inside the real-number model
``skaldo_model`` at 1.8 V VIN, 0.6 V VREF and 1 mA load, with the model's
default (typical) parameters. It sets the model's stage 1 offset
(``offset_v``) while EN is low, calibrates, and checks every case against
figures that it works out itself. In the model, as on the transistors, a
positive offset raises VOUT and a higher code raises it too, by
``trim_step_v`` per code at the input, so an offset of x steps needs code
16 - x, rounded and clamped to 0 to 31. An offset exactly halfway between two codes leaves the comparator a
residual of zero, so the bench accepts either neighbour there.

Every calibration is checked in the same way:

* the stored code (trim, as the DAC sees it) against the ideal code,
* DONE 16 periods after the search starts, within 2 ns,
* cal, az and done in every period against the sequence above, and VOUT
  below 50 mV from period 3 until DONE,
* no clock edge through the clock gate after DONE,
* cal and az low after DONE, and VOUT 30 us after DONE against
  2 (VREF + offset + (code - 16) step), or (VREF + offset + (code - 16)
  step) / 0.6 plus the model's ``vout_1v0_offset_V`` with VSEL high.

The output check allows the model's load regulation (``rout_ohm`` times the
load), its line regulation away from ``vin_nominal_V``, and 0.1 mV for what is
left of the start-up. Where the offset lies within the trim range, the error
must also be within half a step at the output (one input step, since the
divider doubles it) plus the same allowance.

.. list-table:: Cases
   :header-rows: 1
   :widths: 28 8 64

   * - Case
     - Count
     - What else is checked
   * - offset sweep
     - 141
     - offsets in quarter steps from +18 to -17 steps (codes -2 to 33 before clamping), beyond both ends of the code range
   * - re-enable
     - 3
     - EN low for one period after DONE, then high again: the same code.
       The model clamps VOUT as soon as EN falls, so VOUT is not still up
       here as it is in the enable bench on transistors
   * - EN low during the search
     - 16
     - EN falls in each period 0 to 15 of a search at -5.25 steps (code 21,
       10101). The outputs must take their reset values within 1 ns, and a
       full search at +6.25 steps (code 10, 01010) follows
   * - EN before VIN
     - 2
     - EN high with VIN at 0 V and at 1.3 V for 20 periods. vinok must stay
       low, with no search, code 10000, cal high and VOUT clamped. VIN then
       ramps to 1.8 V in 20 us and the search must run as usual
   * - VIN dip after DONE
     - 2
     - VIN falls to 1.3 V and to 1.0 V in 5 us, stays 20 us and returns in
       5 us. vinok must fall, while DONE, the code and cal hold and VOUT stays
       no more than 350 mV (the specification's dropout) below the lower of
       VIN and 1.2 V. VOUT is checked as above 30 us after VIN returns
   * - sleep after DONE
     - 3
     - at +1.25, -4.5 and +10.75 steps, sleep high for 8 periods
   * - sleep during the search
     - 4
     - sleep rises in period 0, 8, 14 or 15 of a search and stays high; the
       search must finish with the right code before pd rises, and done must
       stay low (or pulse for one period after period 15)
   * - EN low during sleep
     - 2
     - EN falls for 2 periods with pd high, then rises with sleep low again
       (a normal search follows) or still high (a full search, held off
       until it stores its code, then power-down and wake-up)
   * - VSEL after DONE
     - 2
     - at +2.25 and -7.5 steps, VSEL rises, then falls 30 us later
   * - search with VSEL high
     - 1
     - a whole calibration at -5.75 steps with VSEL high: the same code as
       at 1.2 V, VOUT at the 1.0 V level

In the sleep, EN-during-sleep and VSEL cases a monitor works out cal, az,
done, pd and the allowed code after every rising edge of clk from the
sequence above, and checks them in the middle of each period. While pd is
high it also checks that VOUT is clamped and that VIN draws ``sleep_A``. Ten
microseconds after SLEEP falls, and after each VSEL change, VOUT must be
within 2% of its level, and 30 us after it the level is checked as after a
calibration.

The 1.3 V level is below the detector's trip at every corner (1.5 to 1.7 V).
The dip check waits 30 us after VIN returns because V1 winds up in the model
while the loop is in dropout. After 20 us at 1.0 V, VOUT stays near VIN for
about 9 us once VIN is back at 1.8 V.
The bench prints one line for each failed check, naming the case, then
``cases`` and ``failures``.

Reset test
----------

``benches/logic_reset_tb.sv`` runs 162 copies of ``skaldo_cal`` alone, whose
registers start unknown as in any 4-state simulator. Each copy holds en low
for 5 us with the clock running, stopped low or stopped high, with vinok, cmp
and sleep each at 0, 1 or unknown. In half of the copies en falls from
unknown to low at 1 ns. In the other half it is low from the start, which
gives the registers no falling edge. The clock then runs, the inputs become
known (sleep low), en rises and the test follows the search for 17 periods.
sleep is then high for three periods and the test runs three more. trim,
cal, az, done and pd are sampled every quarter period. Each output that is
ever unknown or floating counts once while en is low and once after en
rises, and that sum is ``unknown_outputs``. A copy counts as a failure if
done is still low when sleep rises, if pd never rises, or if pd, cal and
done are not back at 0, 0 and 1 at the end.

Running
-------

The bench is ``logic`` in ``signoff/skaldo.toml``, a command bench with no
corner, run by ``make logic`` (``signoff sim`` at tt). ``benches/logic.tcl``
compiles both testbenches with Icarus (``iverilog -g2012``) and the kit's
clock-gate model from ``build/rtl/kit_cells.v``. The cases of the model bench
are dealt to two simulations that run side by side. A failed compile or run,
or a simulation that does not print its counts, stops the bench with an error,
so it never reads as zero failures. It prints ``cases``, ``reset_cases``,
``failures`` (model bench and reset test) and ``unknown_outputs``.

Results
-------

The figures below come from ``make logic`` (``signoff sim`` at tt) on the
present design, on the model at its typical parameters, with two substeps of
each 1 ns step (the bench runs at 1 mA, well away from the 2 ns time constant
of 20 mA).

.. list-table:: Logic bench, tt
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - cases (model bench)
     - 174
     -
   * - failures
     - 0
     - logic_bench, met
   * - reset_cases
     - 162
     -
   * - unknown_outputs
     - 0
     - logic_unknown, met
   * - run time
     - 1 min 45 s (signoff sim, 6 min 26 s of CPU)
     - four simulations side by side

The first run of the reset test printed 72 unknown outputs, all from the 18
copies in which en is low from the start and the clock is stopped. After en
rose, trim, cal, az and done all stayed unknown. The registers never saw a
falling edge of en, and the first clock edges found en already high. In
silicon en low resets the registers whatever the clock does, so this was a
miss of the simulation model that a chip simulation with a stopped clock
would meet. The registers now take their reset from a copy of en made by
``always_comb``, which runs once at time zero after the other processes have
started and so gives an en that starts low its falling edge. Yosys infers the
same registers with asynchronous reset from it.

The planted fault ``logic_trim_swap`` exchanges bits 1 and 0 of trim at the
FSM's output. Applied to a copy of the present design, it gave failures = 111
at tt (logic_bench missed), against 99 before the sleep and VSEL cases
existed. Among the new cases, VSEL at +2.25 steps, a search with VSEL high, a
sleep in period 12 of the search and a search held in sleep each store a code
that the monitor rejects.

Not covered
-----------

The bench runs the model at its typical parameters, one load and one VREF.
It does not check the peak of VOUT after a wake-up or a VSEL change, which
is an analog figure of the sleep and vsel benches. In a trial run of the
model's wake-up at its typical parameters with a 1 mA current load instead
of 1.2 kOhm (benches/model_step.sv with the load changed), VOUT peaked at
1.278 V, above the 1.26 V that the wake-up budget allows, while with
1.2 kOhm it peaks at 1.240 V.

Nor does the bench cover a VIN dip during the search, a clock that stops or
changes during the search, VDDL falling, sleep while VDDL is low, sleep
toggling faster than its synchroniser, or unknown values on en and clk. Icarus has
no delays here, so metastability of the vinok synchroniser and the
comparator's noise are not exercised. The step and sign convention come from
the model, so a wrong step in the model would go unnoticed here. The model's
agreement with the transistors is the model bench's job, and timing of the
FSM's gates is the flow's.
