Power-down and wake-up
======================

The analog part is powered down while EN is low and while SLEEP is high after
DONE. The FSM gives PD for both, and the PD level shifter turns it into PD and
PDB at VIN level. In power-down CAL is high as well, so GATE sits at VIN and
VOUT is clamped to VSS, and the divider carries no current. What is left is
to stop every bias current, which is the job of the bias gate and of the
switch in the vinok string.

Bias gate
---------

Every mirror in the analog part takes its gate from PB, the diode node that
the 1 uA bias sets. The bias gate (``xschem/biasgate.sch``) sits between the
IBIAS pin and PB.

.. list-table:: Bias gate ports
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - VIN, VSS
     - supplies
   * - IBIAS
     - the pin, drawn by the 1 uA sink outside
   * - PB
     - the bias net of the core, sense and vinok
   * - PD, PDB
     - power-down at VIN level, from the PD level shifter
   * - V1
     - stage 1's output, held low in power-down

In power-down MPU pulls PB to VIN, so every pMOS mirror is off, and the
transmission gate MTN/MTP opens, so the sink draws nothing from VIN. The nMOS
half passes PB at low VIN (PB near 0.7 V at 1.7 V) and the pMOS half at high
VIN (PB near 2.8 V at 3.6 V). MV1 holds V1 at VSS. We need it because stage 1
has no tail current in power-down and the tail's leakage lifts V1 until
stage 2 conducts. Without MV1 the analog part drew 4.1 uA from VIN in power-down
at tt (a run of the analog part alone with CAL held and PD toggled, not a
bench).

When power-down ends, PB has to come down from VIN by about 1 V, across some
5.5 pF of pMOS gates. The 1 uA alone needs more than a microsecond for that,
so the bias gate adds a pull-down that ends by itself. PDB rising kicks MSU's
gate (K below) up through CK, and MSU pulls PB down. Its source resistor RS keeps the current
near 20 uA at 1.7 V and a few times that at 3.6 V. MR is a quarter
of the bias diode and its current, mirrored 90 times by MNK, discharges K as
PB nears its operating point, so the pull-down ends there, whatever VIN. MKR
and MAR hold K and the mirror node low in power-down. MAR matters, because after a
long power-down the mirror node otherwise still sits a few hundred millivolts
up, decaying through its diode, and it ends the next pull-down at once. In
operation only MR draws current, about 0.25 uA.

VINOK in power-down
-------------------

The vinok string (about 1.2 MOhm) would draw 1.5 uA at 1.8 V on its own. MS
at the top of the string opens in power-down. The comparator's tail is off
then as well, so its output would float, and MOFF holds it low, which keeps
VINOK low and the VDDL inverters at a rail. The FSM is reset while EN is low
and ignores VINOK after DONE, so a low VINOK in power-down does nothing.

MS adds a few kOhm to the top of the string, and the trip points hardly
move. In the vinok bench VINOK rises at 1.611 V and falls at 1.587 V at
slow_cold (1.608 and 1.585 V without the switch, build/sim_vinok_base), and
at 1.621 and 1.586 V at fast_hot (build/sim_vinok_sc and build/sim_vinok_fh).

Sleep bench
-----------

benches/sleep.sp runs the whole regulator with the FSM at 1 mA (1.2 kOhm).
EN rises at 1 us, SLEEP rises at 17 us and falls at 29.55 us, and EN falls at
40 us. SLEEP falls 50 ns after a rising clock edge, so the synchroniser takes
its longest, two periods. The wake-up is timed into 2% of VOUT's level over
the 2 us before EN falls, for good. The sleep current is the mean VIN current
over the 2 us before SLEEP falls, about 10 us into power-down, and the
shutdown current the mean over the last 2 us, 8 us after EN falls. One
corner takes about 3.5 minutes on one core.

The wake-up is made of these terms, each printed by the bench:

* sync: SLEEP falling to PD falling, one or two clock periods.
* bias: PD falling to PB within 2% of its final level. It runs inside the
  hold and must end before CAL falls.
* hold: PD falling to CAL falling, WAKE_HOLD periods (two). During the first
  of them AZ is high, and the sense stage's switch takes V1 from VSS, where
  the power-down left it, to VR1.
* slew: CAL falling to VOUT at 90% of its level, as VOUT rises from 0 V at
  the Miller loop's slew rate.
* settling: VOUT from 90% into 2% of its level, for good.

Sync, hold, slew and settling add up to wake_us.

.. list-table:: Sleep bench (CI run of the present design, extracted core)
   :header-rows: 1

   * - Corner
     - Sleep (uA)
     - Shutdown (uA)
     - Sync (us)
     - Bias (us)
     - Hold (us)
     - Slew (us)
     - Settling (us)
     - Wake (us)
     - Peak (V)
   * - tt
     - 0.522
     - 0.082
     - 1.953
     - 0.197
     - 2.000
     - 1.089
     - 0.197
     - 5.24
     - 1.220
   * - slow_cold
     - 0.552
     - 0.061
     - 1.954
     - 0.245
     - 2.000
     - 1.164
     - 0.201
     - 5.32
     - 1.220
   * - slow_hot
     - 0.671
     - 0.121
     - 1.953
     - 0.900
     - 2.000
     - 1.395
     - 0.251
     - 5.60
     - 1.224
   * - fast_hot
     - 1.247
     - 0.297
     - 1.953
     - 0.373
     - 2.000
     - 0.776
     - 0.764
     - 5.49
     - 1.233

The slew and settling figures were read from the same runs' raw files by the
present measurement, which splits the release at 90%. The code is the same
before and after the wake-up at every corner. The wake time leaves about
4.4 us of the 10 us, so WAKE_HOLD stays at two periods. The bias is up well
inside the first period of the hold at slow_cold, and within 0.90 us at
slow_hot, where MR ends the pull-down early and the 1 uA finishes the job.

Start-up with the biases off
----------------------------

While EN is low the biases are off as well, so every enable starts with the
bias start. The start-up is made of the same terms as the wake-up: PD falls
with EN, the bias starts, VINOK rises and is synchronised, the FSM waits five
periods, searches for ten and then releases the loop, and VOUT slews and
settles. With the first clock edge 0.5 us after EN, DONE rises 16.5 us after
EN at every corner (enable bench, CI run), so the bias start and VINOK fit
within that first half period. The wait was three periods before the bias
gate; after a power-down the search then stored code 16 at slow_cold, one
step from the code of an enable with the biases already up (order bench), and
two more periods bring both to 15 (failure notes, "Search after a
power-down"). The slew and settling after the release leave VOUT within
0.233% of its final value 20 us after EN (slow_hot worst), against the
1% of the project row. The supply-order rows hold too, because CAL keeps GATE
at VIN and VOUT clamped whatever PB does.

The terms after the release were read from the same CI run's enable raw
files, with the final level taken as VOUT's mean from 28 to 30 us at 1 mA:

.. list-table:: Start-up terms (enable bench, CI run of the present design)
   :header-rows: 1

   * - Corner
     - EN to DONE (us)
     - Slew to 90% (us)
     - Settling into 2% (us)
     - Within 2% after EN (us)
     - Error at 20 us (%)
   * - tt
     - 16.51
     - 1.03
     - 0.52
     - 18.05
     - 0.113
   * - slow_cold
     - 16.51
     - 1.12
     - 0.16
     - 17.79
     - 0.166
   * - slow_hot
     - 16.51
     - 1.20
     - 0.82
     - 18.52
     - 0.233
   * - fast_hot
     - 16.51
     - 0.77
     - 0.77
     - 18.05
     - 0.110

Power-down currents
-------------------

The power-down current is still falling when the bench measures it. In
power-down stage 1's mirror node M floats and decays slowly through its own
diode, and M08 and the class-AB mirrors of stage 2, whose gates follow M,
draw a current that falls roughly as one over time. In the run of the analog
part alone at tt it was 5.7 uA 1.1 us after PD rose and 1.2 uA after 4 us,
and the sleep bench reads 0.52 uA after about 10 us. At fast_hot the sleep
current falls from 2.0 uA 6 us into power-down to 1.19 uA at 10 us (run
build/sim_sleep_fast_hot_3, with the bench's earlier timing), while the pass device alone leaks 0.15 uA there
(operating point of the pass cell at 3.6 V and 105 C with GATE at VIN). The
shutdown current falls faster, because EN takes CAL and PD up together,
while in sleep the loop is held open for a period with the biases on before
PD rises. A pull-down on M driven from PD, inside the core, would end this
current at once.
