Design failures
===============

Each entry is a failure met in simulation while the first cut was built, with
its cause and the fix that was kept.

Light-load oscillation of the GATE and VOUT pair
------------------------------------------------

The first closed loop oscillated at 100 uA (about 0.9 MHz, growing from the
operating point in a transient at tt), although the loop gain broken at FB
showed about 90 degrees at the first crossing. The broken loop peaked above
0 dB again near 8.5 MHz, and the closed-loop output impedance showed a Q near
6 there. Making Ccf four times larger or gmcf smaller barely moved that peak.
The cause is that V1 follows VOUT through Cm1 at those frequencies, so the
current that Ccf pushes through MN3 into V1 adds a proportional term, not a
damping one, and the stage 2 to pass device loop is left with two
integrators. We added Cm2 (10 pF cap_cmim from GATE to VOUT, in the pass cell)
and moved M05 into strong inversion (4/2 um), which lowers gm2 to about
90 uA/V. Both together set the pair's damping through gm2 C3 / (Cm2 gm3). The
phase margin at tt is now 85 degrees or more from 50 uA to 20 mA, with 8 dB of
gain margin or more (stability bench, tt). Ccf and the current buffer are kept,
because they still lift the damping by a few dB at the lightest loads.

The same oscillation also showed up as 0.8 V of undershoot in the first load
step run. With Cm2 in place the undershoot is 138 mV at tt (load_step bench).

Cascode bias collapse
---------------------

With MN3 and MN6 at 1/6 um the common-gate devices could not carry the
2.5 uA of each branch at the NB of the first bias generator. M rose to the
rail, MN4 and MN5 fell into triode and the loop never regulated. We moved the
cascodes to 1/2 um and set NB with a replica of MN3 (MNB1, at its current
density) over a triode device (MNB2), so X and Y sit near 0.2 V, above the
0.12 V Vdsat of MN4 and MN5. That shared bias was later replaced by a stack
for each cascode (see the headroom entry below).

V1 level without degeneration
-----------------------------

A degenerated M05 would put V1 near 0.85 V but cut gm2 by up to six times at
fast_hot. A weak-inversion M05 with no degeneration left V1 at 0.63 V, close
to the cascode floor. M05 in strong inversion at 4/2 um gives V1 from 0.80 V
(fast_hot) to 0.96 V (slow_cold), about 0.3 V inside both edges of its window
(stability bench prints both margins).

V1 reset at slow_cold
---------------------

The first sense cell reset V1 through a 5 um transmission gate from an 8 uA
replica. At slow_cold, starting from VSS, V1 was still 93 mV from VR1 after
one AZ period, far more than the quarter step (about 2.8 mV) that a decision
needs. Both halves of the gate sit near threshold there (VIN 1.7 V, V1 near
0.95 V), and the replica's 8 uA limits the slew into 4.5 pF. The replica now
runs 16 uA into two M05 copies (same level, twice the slew) and the gate is
100 um on each side. The error after one period is 0.12 mV from VSS and
0.64 mV from VIN at slow_cold (sense bench).

Reset charge at fast_hot
------------------------

With the 100 um reset gate the calibration stored code 4 at fast_hot, where the
DC trim search finds 15, and VOUT ended 3.4% low. At VIN 3.6 V the nMOS half
of the gate holds about 0.4 pC of channel charge, and its release kicks V1 by
tens of millivolts, against about 3 mV of signal per quarter step. The
comparator's own auto-zero switch now opens about 100 ns after the reset gate
(a 1 uA current-starved edge into 0.1 pF), so the kick is stored on CS with the
auto-zero level and drops out of the decision. The stored code is 15 at all
four corners and the output is within 0.1% (enable bench).

Operating points of the trim search
-----------------------------------

In the mismatch set, 8 of 30 trim searches stopped with "timestep too small"
on the regulated operating point after the calibration points. ngspice starts
a new operating point from the last solution, which had VOUT clamped to 0 and
GATE at VIN. The search now issues reset before every point, and the
regulated points run in a second deck with node hints (VOUT 1.2 V, V1 0.88 V,
GATE 0.6 V below VIN), because one sample (seed 19) found no operating point
from scratch with the loop closed. Both decks hold the same devices in the
same order, so they draw the same mismatch sample. A trial with source
stepping set to 50 steps gave NaN on every node and was dropped.

Calibration logic at power-up
-----------------------------

The FSM's asynchronous reset fires only on a falling edge of en, and Icarus
starts en at 0 with no edge, so CAL read low for the first half period. The
outputs now take their reset values from en directly. d_cosim also holds its
outputs at 0 in the DC operating point, so the view forces CAL and T4 high
while EN is low. Icarus can run only once per ngspice process, so benches with
d_cosim put all their cases into one transient.

Level shifter power-up and ratio
--------------------------------

With VDDL at 0 both pull-downs of the plain latch are off, and it came up
either way depending on the corner. A weak keeper (0.3/1 um) from YB to VSS
gated by Y now makes every copy come up with Y high, so CAL holds the pass
device off. At ss, -40 C, VIN 3.6 V and VDDL 1.08 V, 8 um pMOS loads against
4 um pull-downs never flipped. The loads are now 1/1 um stacks whose lower
device is driven from the same VDDL input, and the shifter flips in 3.9 ns and
2.6 ns there (levelshift bench at that crossing).

Bench and measurement traps
---------------------------

In ngspice's control language ">" inside let is taken as a redirection and
writes a file, so comparisons use gt. A let vector named like a node hides the
node when written. A transient ends a rounding error past its stop time, so
windows that end there are clamped. ngspice parameters are not vectors, so
decks read VIN from an operating point before sweeping from it.

Core layout
-----------

The first DRC runs of the core failed in four places. The kit generator's own
Metal2 on a two-finger sg13_hv_pmos switch (0.5/0.4 um) sits 0.19 um from the
gate bars (M2.b, 515 errors), so the switches are drawn without the
generator's source, drain and gate vias and the script places its own Via1.
Tie rings with 0.3 um of diffusion left the thick-oxide marker 0.84 um wide
(TGO.f asks for 0.86 um), so the ties are 0.5 um wide, and the n-well then
needed 0.9 um more around each ntap ring (NW.e1). Isolated 0.3 um via pads
and a one-point VOUT spine were below the minimum metal area (M2.d to M4.d),
so pads are 0.4 um stacks and every spine is at least 1 um long. LVS found
the DAC's n-well without its VIN via and one PB line that stopped at the
first row, and both were joined. The core is clean in signoff's drc and lvs
(signoff run of signoff/core.toml).

Device probes on the extracted core
-----------------------------------

Once the core was simulated extracted, the stability bench's operating-point
probes (V1's margins and gm2) stopped working, because extraction renumbers
the devices. They moved into the bias bench, which takes the core from its
schematic. Extraction adds capacitance only, so the operating point is the
same as that of the drawn core.

Damping without Cm2
-------------------

With Cm2 removed the loop oscillated whatever Ccf did: three unity crossings
from 50 uA to 1 mA and a gain margin of -16.7 dB at 50 uA (tt), -9.3 dB with
Ccf removed as well, and -16.3 dB with 2 pF of Ccf and MN3 at 1/8 um. GATE and
VOUT both integrate, and Ccf on X reaches V1 with Cm1's sign, so it adds lag at
the pair instead of damping. A larger Ccf (2 pF) made the decay ratio at 50 uA
worse (0.54 against 0.50 without it at tt). Three attempts to let Ccf on X
carry the damping (Cm2 cut to 3 pF, a small-gm MN3 at 1/8 um, Ccf up to 2 pF)
failed the same way, and Cm2 grew to 6 pF. The cause was the side of the
mirror (see "Q-reduction on the diode side").

Pole on node M
--------------

M08 (16/4 um, six copies) put 0.99 pF on the diode node M and a pole near
4 MHz, on top of the complex pair. M08 is now one 16/1 um device. At tt and
50 uA the gain margin rose from 8.1 to 13.3 dB with that change alone.

Headroom of the cascodes and the tail
-------------------------------------

At slow_cold with VIN 1.7 V the tail had 39 mV of headroom and the NB source
sat in triode, because a mirror of PB needs about 0.18 V there. One NB for a
small MN3 and a wide MN6 did not fit at fast_hot either. MN3 and MN6 now get
their own gate biases from a replica over a wide diode that stands in for the
mirror device, and the tail and the stacks are fed from wide weak-inversion
pMOS diodes (MPT2, MPW). The smallest Vds - Vdsat over stage 1, the buffer and
stage 2 is now 105 mV at slow_cold (bias bench).

Load step against light-load decay
----------------------------------

With stage 2 at 3.3 uA the undershoot at slow_hot was 245.8 mV, and more Cm2
made it worse. Stage 2 now runs at 7.6 uA, and Cm1 went up to 10.5 pF to keep
the decay ratio at 50 uA below 0.45. A degenerated M05 kept gm2 low at a
higher current but let the load release overshoot 258 mV at slow_hot, so it
was dropped.

Core layout after the rework
----------------------------

Cm1 grew to 83.7 um a side, beyond the 75 um that the kit's cap_cmim generator
draws, so it is two parallel halves of the same area. The first clean draw of
the reworked core coupled 32.6 fF from V1 to M and 62.7 fF from X to Y, because
their spines ran side by side. Quiet nets now lie between them (5.9 and
9.4 fF). The layout fault that removed one group's substrate ring was no longer
caught once the nMOS groups sat 12 um apart, since a neighbouring ring kept
every N+ area within 20 um, so the planted fault now leaves out every nMOS
ring.

V1 reset with the larger Cm1
----------------------------

Once Cm1 grew to 10.5 pF the sense bench left V1 52.8 mV short of VR1 after
one AZ period at slow_cold, starting from VSS, and the enable bench stored a
different code on re-enable there. The 16 uA replica slewed 11 pF at only
1.5 V/us, and near the end the 100 um gate was too weak at -40 C and VIN
1.7 V. Raising the replica to 40 uA (five M05 copies at the same density) and
widening its switch left 5 mV. The reset gate is now 250 um on each side, and
the error is 0.085 mV (sense bench, slow_cold). The stored code at fast_hot is
14, one step from the trim search's 15 (enable bench).

Offset bench read VOUT during start-up
--------------------------------------

With Cm1 at 10.5 pF, VOUT rises at about 0.45 V/us after the release and was
still about 25 mV low at 20 to 22 us, where the offset bench averaged it, so
both offset rows read 22 and 29 mV. The bench now averages VOUT from 28 to
30 us, and the errors are 0.22 and 2.3 mV at tt (offset bench). The
startup_settling row, taken 20 us after EN rises, is met with 0.72% at slow_cold
and 1.97% at slow_hot (CI's signoff run), close to its 2% limit.

FSM inputs wired to the kit buffers' outputs
--------------------------------------------

The first enable run with a kit buffer in front of each d_cosim input bridge
never raised DONE, and the EN and CLK sources each delivered 0.2 mA. The kit's
sg13g2_buf_1 lists its output X before its input A, and the new buffers had
been written input first, so the bench's sources drove the buffer outputs. With
the pins in the kit's order the enable bench at tt stores code 15 and DONE
rises at 14.5 us.

Three regulators sharing one run
--------------------------------

The powerup bench first ran three regulators side by side, one a load, to save
run time. ngspice stopped at the second FSM with "mismatched XSPICE/co-simulator
input counts: 4/0", because Icarus runs once in each ngspice process. The
bench now takes the three loads in turn in one transient (no load, 100 uA,
1 mA), each with its own VIN ramp and VDDL dip.

EN high before the first clock edge
-----------------------------------

The first order bench raised EN at 0.1 us, with VIN still at 0. Every output
of the FSM stayed unknown, CAL sat at mid-rail in the VDDL domain, and VOUT
followed VIN to 1.29 V during the ramp. The registers reset on a falling edge
of en or on a clock edge while en is low, and in this run they saw neither
before EN rose, so they stayed unknown. The Icarus reset test found the same
with the clock stopped. The registers now take their reset from a copy of en
made by an always_comb block, which runs once at time zero and so gives an en
that starts low its falling edge. Synthesis gives the same registers. With
EN at 0.1 us the search now waits for VINOK (1.63 V at tt), stores code 15 as
a normal enable does, and VOUT stays at 2 mV during the ramp (order bench,
tt).

VOUT at 80 mV during an unloaded VIN ramp
-----------------------------------------

At fast_hot the powerup bench with no load let VOUT reach 80 mV while VIN
passed 0.4 to 0.6 V. There the CAL level shifter has not yet switched, so the
GATE pull-up and the VOUT clamp are both off, and GATE follows VIN only
through the pass device's gate capacitance (0.12 V at VIN 0.36 V). The 2.4 mm
pass device then leaks into the 100 pF load. An hv nMOS (MNG, 4/0.45 um) from
VIN to GATE, gated by CAL in the VDDL domain, now passes VIN to GATE below
about 0.7 V, where the pMOS hold cannot act. VOUT peaks at 33 mV with no load,
18 mV at 100 uA and 3 mV at 1 mA (powerup bench, fast_hot). MNG is off in
normal operation because CAL is low.

Synthesis saw a clock period of 0
---------------------------------

The first flow run synthesised against a 0 ps period. The platform reads the
period from a ``set clk_period`` line or a literal ``-period``, and the SDC
gave ``-period $period``. The SDC now sets ``clk_period`` first.

The flow's own DRC step on a lone block
---------------------------------------

``make drc`` of the flow reported 15 errors on the routed FSM, and 13 with the
flow's metal fill. Each was a density rule (metal, Activ, GatPoly, TopMetal),
which a block of 100 um cannot meet on its own. The flow bench runs the kit's
full deck without the density rules and with the antenna rules, which reports
none.

VOUT at 53 mV during an unloaded VIN ramp at slow_cold
------------------------------------------------------

With MNG in place, the first run of the powerup bench at every corner still
let VOUT reach 52.6 mV with no load at slow_cold (33 mV at fast_hot). At
-40 C the CAL shifter switches at a higher VIN, and until then the VOUT clamp
MNC, whose gate is CAL in the VIN domain, is off, while MNG passes little with
1.08 V on its gate. A second clamp, MNCL (20/0.45 um), with its gate on CAL in
the VDDL domain, now holds VOUT from the start of the ramp whenever VDDL is
up. VOUT peaks at 2.0 mV with no load, 1.9 mV at 100 uA and 1.6 mV at 1 mA
(powerup bench, slow_cold).

Model load step a third short
-----------------------------

The first cut of the real-number model took stage 1 and stage 2 from the
budgets of the architecture (currents and gm as planned), and its load-step
deviations came out about 34% smaller than the transistors' at tt (model
bench of that cut). The built stages differ from the plan: M08 and MN4 sit
near weak inversion, stage 2 runs on less current than budgeted, and the
Miller capacitance of the loop is not Cm1 alone. The model now takes each
stage's current and gm from the operating point of its devices, and the
Miller capacitance from the integrator of the measured loop gain. The miss is
7.6 to 10.1% over the four corners (model bench, see the real-number model's
agreement table).

Start-up taken as a slew
------------------------

The model bench first printed the start-up slew that the architecture
predicts, I_tail / (Cm1 + Ccf), about 0.45 V/us at tt (5.0 uA into 11 pF),
beside the transistors' rise. The transistors rise faster, 0.67 to 0.92 V/us
between 0.3 and 0.9 V over the corners, because the start-up after CAL falls
is a transient of the whole loop, with GATE pulled down through stage 2, and
not a slew of V1 alone. The bench now measures the rise on the model's own output
in the same window as on the transistors, 0.52 to 0.71 V/us (model bench
in CI, four corners).

Load regulation lost in echo's digits
-------------------------------------

The model bench read VOUT at 100 uA, 1 mA and 20 mA from ngspice's echo,
which keeps six significant digits, so VOUT came in steps of 10 uV against a
load regulation of a few tens of microvolts over the range, and rout_ohm
moved by tens of percent with the last digit. The deck now prints VOUT less
1.2 V in microvolts, and the fit of rout_ohm uses the full precision.

Q-reduction on the diode side
-----------------------------

With Ccf on Y the Ccf current reaches V1 inverted, as in the reference design,
but four things went wrong on the way to the built compensation. The figures
are from the stability bench on schematics (signoff sim at fast_hot for the
first, a copy of the same deck with fewer loads for the others, all at
fast_hot).

1. The trial as first rebuilt (Ccf 2 pF with 21 kOhm, Cm1 9.5, Cm2 1,
   M06 four times M07, M08 32/1 um, filter 1.6 MOhm and 0.5 pF, 13.0 pF with
   the filter) showed 93 to 95 degrees at FB but 22 to 44 degrees at GATE from
   100 uA to 20 mA, 7.6 dB of gain margin and a decay ratio of 0.53 at 100 uA.
   The FB break had hidden the pair. Its filter corner, near 150 kHz, still
   let M08 (about 230 uA/V, seven times MN4) pass about a quarter of the Ccf
   current into GATE at the pair, which was enough to undamp it. With the filter at 4 MOhm and
   0.25 pF, and Ccf at 4 pF with 8 kOhm, the decay ratio at 100 uA fell to
   0.25, and a corner near 1 MHz made the loop oscillate at every load.
2. At gm2 near 150 uA/V the GATE loop crossed at 7 to 11 MHz from 500 uA to
   2 mA with 19 to 24 degrees, because 1 pF of Cm2 loads GATE too little there.
   M06 at twice M07 lowered gm2 only to about 110 uA/V (38 degrees at 1 mA),
   since gm2 is the gm/Id of M05 times the M08 current whatever the ratio.
   Cm2 at 2 pF gave 42 degrees at 1 mA, and a narrower M05 did the rest.
3. Within 12.5 pF the decay ratio at 100 uA depended mostly on Ccf
   (0.47 with 2 pF, 0.33 with 3 pF, Cm1 8 and Cm2 2) and little on Cm1
   (0.44 with 9.5 pF). A 16 MOhm, 0.25 pF filter in place of 8 MOhm and
   0.5 pF freed a quarter pF for Cm1 and lowered the ratio from 0.315 to
   0.25. M05 at 2/3 um lowered gm2 further but put V1 within 82 mV of MPR's
   edge at fast_hot, and a narrower M08 (24 or 20 um) lowered V1 but raised the ratio
   to 0.32 to 0.36.

The built design takes M05 at 2.5/3 um with M08 at 32/1 um, Cm1 7.25, Ccf 3,
Cm2 2 and Cf 0.25 pF, and Rcf 15 kOhm. Without Ccf it fails: at fast_hot the
decay ratio at 100 uA rises to 0.54 and the GATE break falls to 24 degrees.

Margin lost in the drawn core
-----------------------------

The Q-reduction design met its stability rows on schematics (47.7 degrees
at fast_hot, GATE break at 100 uA), but the extracted core gave 40.7 degrees
and a decay ratio of 0.379 there, and the load step at slow_hot undershot
261 mV. We took the extracted netlist of the stability bench at fast_hot,
changed one thing at a time and ran 100 uA only. The figures below are the
GATE break and the decay ratio at 100 uA.

.. list-table::
   :header-rows: 1

   * - Extracted core, changed
     - PM (deg)
     - Decay ratio
   * - nothing
     - 40.7
     - 0.379
   * - CF to MF (8.6 fF) and VOUT to MF (5.1 fF) removed
     - 42.5
     - 0.338
   * - M to Y (38.6 fF) removed
     - 40.6
     - 0.382
   * - every wiring capacitor removed
     - 42.7
     - 0.341
   * - and junction areas as the schematic's (pre_layout=1)
     - 44.2
     - 0.280
   * - and the 41 bars of Rf as one rhigh device
     - 47.8
     - 0.279

Two causes were found. MF ran beside CF in the row below the capacitors and
was crossed by the VOUT drops, so part of the Ccf signal reached M08's gate
past the filter. The larger one is the schematic's Rf: the rhigh model puts
half of the body capacitance, about 0.26 pF for 5384 um, on each end, so on
schematics M carried about 0.26 pF that the drawn chain spreads along its
bars. Added capacitance on M helps the GATE break (250 fF: 44.9 degrees and
0.287, with the MF coupling removed), while 250 fF more on MF costs a little
(41.9 degrees and 0.359).

Within 12.5 pF, the other levers did less (MF coupling removed in each):

* Rcf 10 or 22 kOhm: 38.7 and 40.1 degrees (with the coupling in).
* Ccf 3.25 with Cm1 7.0 and Rcf 20 kOhm: 44.1 degrees, FB 63.9. Ccf 3.5
  with Cm1 6.75 and Rcf 22 kOhm: 44.9, FB 58.1. Ccf 3.75 with Cm1 6.5:
  46.6, but FB 51.8.
* Cm2 2.5 with Cm1 6.75: 45.0 degrees and 0.367.
* 0.5 pF on M with Cm1 6.75: 47.1 degrees and 0.256. With 0.75 pF and Cm1
  6.5, 46.5 and 0.233. With 0.5 pF, Ccf 2.75 and Cm1 7.0, 44.4.

MF now has the lowest track of that row, beside VSS only, which leaves 0.4 fF
to CF and none to VOUT. A 0.5 pF cap_cmim (Cmm, in stage 1) from M to VSS
takes 0.5 pF from Cm1, which is now 6.75 pF. The stability bench on the
extracted core then gives 46.9 degrees and 0.261 at fast_hot.

The load step at slow_hot still undershot 251.1 mV after the rising load. A
wider M11 made it worse (253.0 mV with three 20 um fingers, 254.3 with four),
so the pull-down's late start, not its size, was the limit. M09 at 6 um moves
the start from 65% to 78% of M05's rest current and gives 242.4 mV. At 7 um it
gave 221.9 mV, but the threshold would sit at 91% of the rest current.

One code off at fast_hot
------------------------

The FSM in the enable bench stored code 14 at fast_hot (4.37 mV at 1 mA, more
than the 2.93 mV before calibration), while the trim bench's search by
operating points stores 15 (0.70 mV). The comparator deck (``make
comparator-fast_hot``) showed that with trial 15 V1 rose 5.9 mV in the
decision period and CMP still rejected the bit, because G ended 0.2 mV below
its auto-zero level. Two errors at G of about one code each added up. The
reset switches step V1 by about 115 mV when AZ falls at VIN 3.6 V, G follows
through CS, and MAZ opened only 165 ns later, which left G 3.4 mV short of its
auto-zero level. As MAZ opened, its channel charge took G about 2.5 mV lower,
because the dummy was driven from AZN, the slow ramp ahead of AZD, so most of
its channel formed while MAZ still conducted. Both errors grow with the gate
swing, VIN, so fast_hot was the only corner that lost a code.

CD went from 0.1 to 0.2 pF, so MAZ opens 320 ns after AZ at 3.6 V, and the
dummy now has an inverter of its own on AZD. With the new dummy alone G still
ended 0.35 mV high at code 15 and CMP rejected the bit, so both changes are
kept. An 80 kOhm rhigh resistor in each reset switch's gate lowered the step of
V1 from 115 to 71 mV, because VR1 is pulled down with V1 while the switch
conducts, but moved no decision, so it was not kept.

Class-AB reference on the unfiltered node M
-------------------------------------------

With the class-AB drive merged onto the Q-reduction stage 2, the load step at
slow_hot went into a relaxation oscillation of about 7 us after the rising
load (455 mV above and 700 mV below regulation on the schematic core). The
reference M10 took its gate from M, where the Ccf current arrives, so a fast
VOUT edge moved PULLREF and switched the 20-fold pull-down and the 10-fold
push on GATE in turn. The gain of the filtered M08 path had been removed from
GATE on purpose, and M10 put it back. M10 now takes its gate from MF, behind
the same filter as M08, and the step reads 228 mV below and 40 mV above after
the rising load and 157 mV above and 148 mV below after the falling one
(load_step at slow_hot, schematic core). Leaving out the push alone did not
help (441 and 666 mV).

Resistors in the core layout
----------------------------

Magic's own rppd and rhigh generators write no EXTBlock layer, and no nSD for
rhigh, into the GDS, so the extracted core had no resistor devices and the
LVS failed. Their snake option also extracts as a short. The resistor bars
are now made by the kit's KLayout PCells (layout/resistors.py) and read into
Magic with ``gds readonly``, so they are written out as drawn. Rf is a chain
of 41 straight bars joined on alternate ends, and the schematic gives it as
one rhigh of the chain's total length at b = 0, because netgen adds the
lengths of resistors in series and ignores b.

Pull-down devices at 0.5 um length
----------------------------------

M11, M14, M17 and M18 were first drawn at 0.5 um, and the core's band
routine put their gate pads within metal2 and metal4 spacing of the source
and drain strips (M2.b and M4.b in the core's DRC). They are drawn at 1 um
with the same W/L, so the mirror ratios of the class-AB drive are unchanged.

Dropout read at the load step
-----------------------------

The dropout_fsm bench took the first fall of VOUT below 98% of its regulated
level from time zero, and with the reworked loop the dip of the 1 mA to 20 mA
step at 20 us is deeper than 2%, so the bench read 525 mV of dropout at
slow_hot with VIN still at 1.7 V. The search now starts at 28 us, where VIN
starts to fall, and the same run reads 170 mV.

Model overshoot at the hot corners
----------------------------------

With the reworked loop, the model bench read step_error_pct of 22.8 at
slow_hot and 35.0 at fast_hot, both from the overshoot window. Saving GATE,
V1 and M in the transistor step showed that the model's GATE went about
10 mV higher after the 20 mA to 100 uA edge and came down later, so VOUT
rang back 177.5 mV below its level at fast_hot against 129.1 mV on the
transistors. GATE rests only 0.35 V below VIN at fast_hot, and M06 leaves
saturation as GATE rises further, which the model did not have. The model
now scales the pull-up and pull-down by tanh(2 Vds / vdsat) and gives M08 its
output conductance, all measured at the operating point, and the same bench
reads 10.1 at fast_hot and 12.3 at slow_hot.

We also tried a third point for the pass device's gate capacitance, at 2 mA,
because its Cgs peaks between 100 uA and 20 mA (3.04 pF at 2 mA against
2.09 and 2.75 pF at tt) and the straight line leaves GATE about 0.7 pF light.
It brought the undershoot within 1 to 10% at fast_hot and slow_hot but raised
the model's overshoot to 156.2 mV (131.5 on the transistors) at fast_hot and
220.1 mV (181.0) at slow_hot, so step_error_pct read 18.8 and 21.6. The model
keeps the straight line until the overshoot side is understood in the same
detail, because with the better capacitance another error on that side shows.

Code one step high with EN before VIN
-------------------------------------

With the compensation rework the order bench, which holds EN high while VIN
ramps, stored code 16 in the search that starts once VINOK rises, and 15 in a
normal enable later in the same run, at tt and slow_hot. Saving M and MF in
that run (tt, extracted core) showed Cf still charging through Rf after
power-up, with a time constant of about 11 us: 22 nA flowed from M into the
filter when the search started and 9 nA when it ended, against about 25 nA
for one code. The normal search saw 3 to 6 nA. M19 now shorts Rf while CAL is
high, and the order bench stores 15 in both searches at all four corners,
with the enable bench's calibrated error at 1 mA at 0.84 mV (tt) and
0.90 mV (slow_hot).

Phase margin at the cold crossing
---------------------------------

The built-design crossings run missed two rows on the extracted core: the
GATE break gave 41.9 degrees at 100 uA at ss, -40 C and VIN 3.6 V, and the
small step at 100 uA decayed with a ratio of 0.303 at ff, 105 C and 1.7 V.
On schematics the same benches gave 43.2 degrees and 0.295.

The cold miss comes from VIN, not from the pass device. At 100 uA and -40 C
the pass device's gm (3.0 mS) and gate capacitance (1.65 pF) are the same at
1.7 and 3.6 V, but M08 carried 20.9 uA at 3.6 V against 14.9 uA at 1.7 V,
because GATE sits about 1.9 V higher and a 1 um hv nMOS has about 2.5 uA/V of
output conductance there. MN4 rose by only 10%. gm2 followed (M05 at 36.7
against 29.8 uA/V), the GATE loop crossed at 3.5 MHz instead of 3.0 MHz, and
the margin fell from 48.8 degrees at 1.7 V to 43.2 degrees. At ff and 105 C
the decay ratio moves the other way: it is the ringing of the main loop near
0.9 MHz, and it falls as gm2 rises (0.376 with M08 at 23 um, 0.295 at 32 um).

We ran trials on a copy of the stability deck with one load (100 uA, GATE
break, schematics) at both crossings. M10 was scaled with M08 in every trial,
because the class-AB thresholds are ratios of their currents, and with M08
narrowed alone the pull-down conducted at rest (-26.5 degrees).

.. list-table:: Trials at 100 uA on schematics (copy of the stability deck)
   :header-rows: 1

   * - Change
     - PM at ss, -40 C, 3.6 V (deg)
     - PM at ff, 105 C, 1.7 V (deg)
     - Decay ratio at ff, 105 C, 1.7 V
   * - none
     - 43.2
     - 53.1
     - 0.295
   * - M08 23/1 um
     - 47.1
     - 51.1
     - 0.376
   * - M08 52/2 um
     - 43.5
     - 51.4
     - 0.264
   * - Rcf 12 kOhm
     - 46.1
     - 53.2
     - 0.331
   * - Cm2 2.25 pF, Cm1 6.5 pF
     - 46.8
     - 54.9
     - 0.334
   * - Cmm 0.75 pF, Cm1 6.5 pF
     - 41.4
     - 53.6
     - 0.297
   * - Cmm 0.25 pF, Cm2 2.25 pF
     - 48.6
     - 51.7
     - 0.340
   * - Cf out, Cm1 7.0 pF
     - 44.8
     - 55.0
     - 0.277
   * - Cmm 0.125 pF, Cm2 2.375 pF, M08 68/2 um
     - 48.1
     - 52.5
     - 0.255

Every change that raised the cold margin also raised the decay ratio, except
a longer M08, which keeps its current more nearly constant over VIN (18.3
against 15.1 uA with 48/2 um), and taking Cf out, which raised the filter's
corner.

Attempt 1 took M08 to 68/2 um and M10 to 14.66/2 um, and moved 0.375 pF
from Cmm (to 0.125 pF) to Cm2 (to 2.375 pF). The total stayed at 12.49 pF.
The figures below are from the stability bench (signoff sim, one corner a
run), smallest or largest over both breaks from 100 uA to 20 mA.

.. list-table:: Attempt 1, stability bench
   :header-rows: 1

   * - Corner
     - Netlist
     - PM (deg)
     - GM (dB)
     - Decay ratio
   * - ss, -40 C, 3.6 V
     - schematic
     - 48.1
     - 15.5
     - 0.172
   * - ff, 105 C, 1.7 V
     - schematic
     - 52.5
     - 12.8
     - 0.255
   * - fast_hot
     - schematic
     - 51.7
     - 12.8
     - 0.236
   * - ss, -40 C, 3.6 V
     - extracted
     - 46.1
     - 15.0
     - 0.198
   * - ff, 105 C, 1.7 V
     - extracted
     - 47.9
     - 12.5
     - 0.286
   * - fast_hot
     - extracted
     - 47.2
     - 12.5
     - 0.270
   * - tt
     - extracted
     - 49.6
     - 14.0
     - 0.213
   * - slow_cold
     - extracted
     - 49.4
     - 15.1
     - 0.173
   * - slow_hot
     - extracted
     - 52.1
     - 14.7
     - 0.185

Both crossings met their rows on the extracted core, and every CI corner
kept 47.2 degrees, 12.5 dB and a decay ratio of 0.270 or less. The smallest
margin was still the GATE break at 100 uA. The load step on the extracted
core improved, because stage 2 ran at about 21 uA at tt instead of 15 uA: at
slow_hot it read 212.6 mV below after the rising load and 152.9 mV above
after the falling one (242.4 and 180.9 before), 168.9 and 111.6 mV at tt, and
186.4 and 129.4 mV at fast_hot. With Ccf and Rcf taken out of a copy of its
schematics, the decay ratio at 100 uA rose to 0.493 at fast_hot and 0.464 at
tt, so the planted fault ccf_missing was still caught.

Attempt 1 was not kept, because it costs ground current. The enable bench on
its extracted core at tt read 70.9 uA against at most 70 uA (56.8 uA for the
built design). M08 carried 6.5 uA more at tt, and the VIN current rose by
about twice that, because M05's branch, its copies M13 and M16 and the
class-AB reference all follow M08. With attempt 1's sizes the extraction also
cost more than before: 2.0 degrees at ss, -40 C and 3.6 V and 0.031 in the
decay ratio at ff, 105 C and 1.7 V, against 1.3 degrees and 0.008 for the
built design. Cmm, which stands in for the capacitance that the drawn Rf
chain spreads out, is the likely cause. A narrower M08 saves about 0.7 uA of
VIN current a micrometre but raises the decay ratio by about 0.004 a
micrometre (trials at 60 and 68 um), so 3 uA of room in ground current would
take the extracted decay ratio at ff, 105 C and 1.7 V to about 0.30.

We also tried, on the same copy of the deck, a stage 2 with M06 four times M07
and M10 scaled by three quarters, which carries less current for about the
same gm2, because M05 works in strong inversion. It lost about 2 dB of gain
margin at GATE. With M08 at 48/2 um the decay ratio at ff, 105 C and 1.7 V was
0.328, and with 56/2 um the cold crossing fell to 45.6 degrees on schematics,
so it was not carried further.

After attempt 1 the built design was left unchanged, and both rows were
still missed at the crossings. Cf, Cm1, Ccf, Rcf and Rf were not moved in
attempt 1, because the
planted fault ccf_missing patches the lines that hold them. Cmm's line is
context to that patch as well, and with attempt 1's Cmm the patch applied only
with a fuzz of 2, the most that patch allows by default. The most promising
next step is to free stage-2 current elsewhere, for example with the copies
M13 and M16 at a fraction of M05, so that attempt 1's sizes fit within 70 uA.

Attempt 2 kept attempt 1's sizes and took current out of the class-AB
branches of stage 2. M13 and M16 became half of M05 (1.25/3 um), so each
carries a sixth of M08's current at rest, and M09 and M15 were halved with
them (3/1 and 5.75/1 um), which keeps the pull-down's threshold at 78% and the
push's at 1.5 times M05's rest current. M14 and M17 were halved as well (1/1
um), so M11 and M18 mirror forty and twenty times a current that is half as
large, and the drive onto GATE for a given error in M05's current is the same
as before. The reference M10 and M12 was left at attempt 1's size. This takes
about 0.3 times M08's current off VIN. The real-number model keeps its
ratios per unit of M05's current (20, 10 and 2.3), and the model bench now
scales the PULL and PUSH capacitances by gate area and by two.

The figures below are from signoff sim, one corner a run, on the extracted
core with the other blocks as schematics. Stability figures are the smallest
or largest over both breaks from 100 uA to 20 mA.

.. list-table:: Attempt 2, stability bench on the extracted core
   :header-rows: 1

   * - Corner
     - PM (deg)
     - GM (dB)
     - Decay ratio
   * - ss, -40 C, 3.6 V
     - 46.1
     - 14.9
     - 0.199
   * - ff, 105 C, 1.7 V
     - 47.8
     - 12.5
     - 0.287
   * - tt
     - 49.5
     - 13.9
     - 0.215
   * - slow_cold
     - 49.4
     - 15.1
     - 0.174
   * - slow_hot
     - 52.0
     - 14.6
     - 0.186
   * - fast_hot
     - 47.0
     - 12.4
     - 0.270

The loop is where attempt 1 left it, within 0.3 degrees, 0.1 dB and 0.002 in
the decay ratio, because the class-AB branches are off at rest. Every row
holds at both crossings and at the four CI corners. The stretch rows at
50 uA at fast_hot read 34.2 degrees, 8.9 dB and 0.464.

The enable bench at tt read a ground current of 63.7 uA (70.9 uA for attempt
1, 56.8 uA for the built design), code 15 on both enables, calibration done
at 14.5 us, 0.019% start-up error and 0.49 mV of calibrated error at 1 mA.
The load step read 218.7 mV below after the rising load and 153.3 mV above
after the falling one at slow_hot, and 194.2 and 129.5 mV at fast_hot. The
model bench met its rows with a step error of 18.1% at slow_cold and 6.3% at fast_hot
(18.6% and 10.1% in the model notes), code difference 0 at both.
With the planted fault ccf_missing applied to a copy, step_decay_light read
0.528 at tt and 0.562 at fast_hot, so the fault is still caught. The patch, and
the two ablation patches that use Cm2, M08 and M10 as context, had to be
rebuilt for attempt 2's lines, and they are unchanged now that the built
design is back.

Attempt 2 loses headroom at the hot corners, where the built design does
not. The larger stage-2 current of attempt 1's M08 runs
M05 at a higher overdrive, so V1 sits higher and MPR's drain comes closer to
TAIL. The figures below are the bias bench's (schematic core, which the bench
uses because extraction renumbers the devices), with M19 left out of the
smallest margin.

.. list-table:: Bias bench, built design / attempt 2
   :header-rows: 1

   * - Corner
     - Smallest margin without M19 (mV)
     - V1 below MPR's edge (mV)
     - gm2 (uA/V)
   * - tt
     - 114.5 (MN6) / 114.5 (MN6)
     - 268.2 / 195.6
     - 80.3 / 99.3
   * - slow_cold
     - 104.6 (MN6) / 104.6 (MN6)
     - 329.3 / 268.0
     - 89.2 / 109.2
   * - slow_hot
     - 137.2 (MN6) / 76.0 (MPR)
     - 184.4 / 87.2
     - 64.4 / 81.3
   * - fast_hot
     - 111.6 (MN4) / 58.0 (MPR)
     - 137.8 / 68.2
     - 80.9 / 94.5

We tried once to take V1 back down by widening M05 to 4/3 um, with M13 and
M16 at 2/3 um so that they stay half of it. At fast_hot MPR's margin came
back (181.5 mV below MPR's edge, smallest margin without M19 111.6 mV on
MN4), but gm2 rose to 116.6 uA/V, and the GATE break at ss, -40 C and 3.6 V
fell to 40.7 degrees (stability bench, extracted core, crossings
configuration). At ff, 105 C and 1.7 V it gave 45.9 degrees, 12.9 dB and a
decay ratio of 0.255. V1's level and gm2 both follow M05's overdrive, so a
width between the two would lose the cold margin before it restored the
headroom.

Attempt 2 was not kept. It meets the stability rows at both crossings and at
the four CI corners, the ground current and the load step, but it takes
MPR's headroom below 100 mV at slow_hot and fast_hot. The built design is
unchanged. A next attempt has to lower V1 without raising gm2, for example
with a larger M06 to M07 ratio, so that M05 carries a smaller share of M08's
current, or with more headroom on TAIL in stage 1.

Headroom row on the filter's reset switch
-----------------------------------------

Once M19 was added, the bias bench took it into the smallest headroom and
read -78.5 mV at slow_cold, -101.1 mV at tt and -127.4 mV at slow_hot and
fast_hot. M19 is off in regulation with M and MF at the same voltage, so its
Vds - Vdsat is negative whatever its size, and the figure says nothing about
the stage. The bench now leaves out devices whose gate is CAL, as it leaves
out the class-AB comparators, and reads 104.6 mV at slow_cold and 114.5 mV at
tt (MN6 at both), as before M19.

Margin at 1.0 V
---------------

With VSEL high the stability bench at fast_hot (extracted core) gave 44.1
degrees at 100 uA with the loop broken at GATE, and the small step there
decayed with 0.363. tt gave 46.7 degrees and 0.309. The same fast_hot deck
with VSEL low and VREF at 0.5 V, so VOUT at 1.0 V with beta at 0.5, gave
46.9 degrees and 0.267, the 1.2 V figures, so the loss comes from beta alone.

One run outside the configuration added 1.35 pF of cap_cmim from V1 to VOUT
(Cm1 20% larger) to bring the crossing back. The FB break improved (58.3 to
68.6 degrees, crossing 727 to 553 kHz at fast_hot), but the GATE break fell
to 41.4 degrees at fast_hot and 43.9 at tt, and the decay ratio only moved to
0.331 and 0.290. Cm1 closes one of the inner loops that the GATE break sees,
so a larger Cm1 at VSEL high is not the cure.

Three more changes were run the same way, each from a copy of the design at
fast_hot with VSEL high (stability bench, extracted core, loop broken at
GATE, 100 uA), and none was kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Phase margin (deg)
     - Decay ratio
     - Other
   * - as built
     - 44.1
     - 0.363
     -
   * - Cm2 1.4, 2.65 and 3.3 pF instead of 2.0 pF
     - 38.5, 46.5, 46.8
     - 0.377, 0.378, 0.407
     -
   * - 1 pF from VOUT to VFB, across the upper part of the divider
     - 40.9
     - 0.377
     -
   * - every bias at 67% (a second PB diode, half of MPB's width)
     - 49.8
     - 0.274
     - load step at slow_hot, 1.0 V: 288.0 mV below (limit 250)
   * - tail MP0 at 80% (m = 4), schematic core
     - 52.0 (48.8 as built)
     - 0.299 (0.307 as built)
     - load step at slow_hot, 1.0 V, schematic core: 220.9 mV (206.2 as built)

More Cm2 buys phase but loses damping, and the capacitor across the divider
raises the loop gain near the pair as much as it adds phase. Less current in stage 1 is the
only change that restores both figures, because it takes back the 20% of
loop gain that beta adds, but it also slows the recovery from a load step.
At slow_hot and 1.0 V the extracted core already reads 243.5 mV below against
250 mV, and the schematic core reads 37 mV less than the extracted one, so a
tail at 80% lands near 258 mV there, while the schematic's decay of 0.299 at
fast_hot leaves nothing for the extracted core's larger ratio. The
compensation is unchanged, and phase_margin_1v0 and step_decay_1v0 stand in
the pending list with the five attempts above.

Wake-up peak
------------

The first sleep bench on the bias gate read a peak of 1.418, 1.534 and
1.352 V at tt, slow_cold and slow_hot after SLEEP fell, against 1.26 V. The
bias gate holds V1 at VSS in power-down, and with FB on VREF nothing moves it
during the hold, so at the release stage 2 saw V1 far below its level and
pulled GATE down hard. The search never showed this, because V1 is reset to
VR1 before every decision and before its release. The fix is one AZ period
at the start of the hold (az is also high while asleep and sleep_sync is
low), which resets V1 the same way. The sleep bench then read 1.220 to
1.233 V and wake times of 5.24 to 5.60 us (CI run).

SLEEP and VSEL left floating
----------------------------

When the top cell gained SLEEP and VSEL, the benches that define their own
supplies (dropout_fsm, order, powerup, vddl_en and vinok) did not include the
sources that tie the two pins low. At fast_hot the FSM's SLEEP input buffer
drifted high about 15 us into the run, the FSM took it for a sleep, DONE
never rose, and VOUT, held at VSS by CAL, was pulled to -1 V by the 19 mA
current source of dropout_fsm. The CI run gave no value for dropout_fsm,
the dip rows and the EN-before-VIN rows at fast_hot. Each of those benches
now ties SLEEP and VSEL low itself. The datasheet states that both pins must
be driven.

Search after a power-down
-------------------------

With the bias gate, EN low powers the analog part down, so every enable
starts the biases from off. The CI run of the modes stored code 16 at
slow_cold in the enable bench and in the order bench's normal enable, while
the order bench's search that starts during the VIN ramp, with the biases up
for microseconds, stored 15, and en_before_vin_code read 1. The trim bench's
search by operating points gives 15 there. Saved nodes of the core (PB, the
tail, M, X, Y, NB, MF) were within 0.2 mV of each other at the first
decision of both searches, and so was V1 at the end of the integration
(0.9432 against 0.9437 V), yet CMP decided the other way, so the difference
lies in the sense stage or the DAC after the power-down and was not found.
The FSM now waits five periods instead of three before the first trial; the
order bench at slow_cold then stores 15 in both searches. DONE rises
16.5 us after EN, within the 20 us of calibration_done.

