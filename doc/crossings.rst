Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, with ``make crossings`` (configuration
``benches/crossings/crossings.toml``). The first run used schematics with
estimated wire loads, the second the extracted core.
The corners are ss at -40 C with VIN 3.6 V and VDDL 1.08 V (the shifters'
worst case), ff at 105 C with VIN 1.7 V and VDDL 1.32 V, and slow and fast
transistors against the opposite passives. Every block worked at every
crossing, so no case had to be mended or listed.

.. list-table:: Figures of the crossings run
   :header-rows: 1

   * - Bench, figure
     - ss, -40 C, 3.6 V
     - ff, 105 C, 1.7 V
     - ss MOS, bcs passives, -40 C, 1.7 V
     - ff MOS, wcs passives, 105 C, 3.6 V
   * - levelshift, delay rise / fall (ns)
     - 3.88 / 2.60
     - 7.24 / 0.55
     - 7.05 / 1.58
     - 3.43 / 0.85
   * - levelshift, power-up Y with VDDL at 0 (V)
     - 3.60
     - 3.60
     - 3.60
     - 3.60
   * - calswitch, FB switch (kOhm)
     - 0.66
     - 3.81
     - 3.39
     - 0.97
   * - calswitch, GATE pull-up (ns)
     - 4.9
     - 5.0
     - 6.1
     - 3.5
   * - dac, largest DNL (LSB) / monotonic
     - 1.1e-8 / 1
     - 4.4e-9 / 1
     - 4.0e-9 / 1
     - 4.3e-8 / 1
   * - sense, V1 reset error from VSS / VIN (mV)
     - 0 / 0
     - 0.0014 / 0
     - 0.038 / 0.076
     - 0.0001 / 0.0001
   * - trim, code / error after trim (mV)
     - 15 / 0.96
     - 15 / 0.86
     - 15 / 1.11
     - 15 / 0.73
   * - stability, smallest phase margin 100 uA to 20 mA (deg)
     - 113.1
     - 105.3
     - 108.4
     - 110.1
   * - stability, phase margin at 50 uA (deg)
     - 113.8
     - 107.7
     - 110.6
     - 110.9
   * - stability, smallest gain margin 100 uA to 20 mA (dB)
     - 20.1
     - 21.4
     - 20.4
     - 21.3
   * - stability, largest decay ratio 100 uA to 20 mA / at 50 uA
     - 0.219 / 0.358
     - 0.257 / 0.420
     - 0.249 / 0.391
     - 0.211 / 0.364
   * - bias, smallest Vds - Vdsat (mV)
     - 107.3
     - 111.0
     - 104.9
     - 111.6
   * - bias, V1 margin to the cascode floor / to MPR's edge (mV)
     - 821 / 288
     - 523 / 193
     - 779 / 330
     - 564 / 152

After the compensation rework and the drawing of the core, trim, stability and
bias were run again at the four crossings with the extracted core
(``signoff sim benches/crossings/crossings.toml trim stability bias``), and
every figure above in those rows comes from that run. The levelshift,
calswitch, dac and sense rows are from the first cut and were not run again;
the sense cell's reset gate has since grown from 100 to 250 um.

The mismatch set was not run at the crossings; the DAC, the level shifter and
the trim search were each run over 30 samples at tt.

Crossings of the Q-reduction rework
-----------------------------------

On the built compensation (Ccf with Rcf into Y, M08 behind Rf and Cf, the
class-AB drive and the redrawn core), trim, stability and enable were started
at the four crossings with the extracted core (``signoff sim
benches/crossings/crossings.toml trim stability enable -j 2``), in the last
hour of the work and beside the CI run. The table above is from the earlier
design. What the new run gave:

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss, -40 C, 3.6 V
     - ff, 105 C, 1.7 V
     - ss MOS, bcs passives, -40 C, 1.7 V
     - ff MOS, wcs passives, 105 C, 3.6 V
   * - trim, code / error after trim (mV)
     - 15 / 614.1 (fails)
     - 15 / 0.81
     - 15 / 605.6 (fails)
     - 15 / 0.63
   * - stability, smallest phase margin 100 uA to 20 mA (deg)
     - no figure (fails)
     - 48.2
     - not finished
     - not finished
   * - stability, smallest gain margin (dB) / largest decay ratio
     - no figure
     - 12.0 / 0.294
     - not finished
     - not finished
   * - enable
     - not finished
     - not run
     - not run
     - not run

Both cold crossings fail in the benches that start from a DC operating
point. The trim bench's operating point puts VOUT near 0.6 V with V1 near
0 V at every code, and the stability bench stops at 500 uA with a loop gain
of the wrong sign at DC, which is the same wrong operating point. The same
benches at slow_cold (ss, -40 C, 1.7 V with wcs passives) are met in CI, and
the model bench once saw VOUT settle at 0.593 V at slow_cold before the
sign-off options took rshunt. Whether this is a second stable state of the
loop at -40 C with bcs passives or a wrong solution of the operating point
has not been found; the enable bench, which starts the loop from EN as the
chip does, had not finished at the cold crossing when the work stopped. The
case is listed in signoff/pending.
