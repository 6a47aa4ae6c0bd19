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

Every figure in the table above is from the design before the Q-reduction
rework. The built design's run is in the next section.

Crossings of the Q-reduction rework
-----------------------------------

Trim, stability and enable were run on the built design (Ccf with Rcf into
Y, M08 behind Rf and Cf, the class-AB drive and the redrawn core) at the four
crossings with the extracted core. We call this the built-design crossings
run. It took the sign-off SPICE options (``method=gear reltol=1e-4
rshunt=1e12``) and was made in parts of at most three simulations at a time,
each as ``signoff sim benches/crossings/crossings.toml BENCH --corner CORNERS
--samples 0``:

.. list-table::
   :header-rows: 1

   * - Benches
     - Corners
     - Output folder
   * - trim, stability
     - slow_cold_vin_high, slow_mos_fast_passives
     - build/cross1
   * - stability
     - fast_hot_vin_low, fast_mos_slow_passives
     - build/cross2b
   * - trim
     - fast_hot_vin_low, fast_mos_slow_passives
     - build/cross3
   * - enable
     - slow_cold_vin_high
     - build/cross2a
   * - enable
     - slow_mos_fast_passives
     - build/cross2c
   * - enable
     - fast_hot_vin_low, fast_mos_slow_passives
     - build/cross2d

The run was made before the filter's reset switch M19 was added. M19 is off
outside calibration, and with it the stability bench at fast_hot moved by
0.1 deg (extracted core), so the stability figures stand. The enable bench
was not run again at the crossings with M19.

The stability figures are the smallest or largest over both breaks (FB and
GATE) and every load from 100 uA to 20 mA. The enable bench's output error is
given at 1 mA, 20 mA and 100 uA, in that order.

.. list-table:: Built-design crossings run
   :header-rows: 1

   * - Bench, figure
     - ss, -40 C, 3.6 V
     - ff, 105 C, 1.7 V
     - ss MOS, bcs passives, -40 C, 1.7 V
     - ff MOS, wcs passives, 105 C, 3.6 V
   * - trim, code / error after trim (mV)
     - 15 / 0.99
     - 15 / 0.82
     - 15 / 1.13
     - 15 / 0.64
   * - stability, smallest phase margin (deg)
     - 41.9 (not met)
     - 48.2
     - 47.8
     - 46.9
   * - stability, smallest gain margin (dB)
     - 15.0
     - 11.9
     - 13.0
     - 14.2
   * - stability, largest decay ratio
     - 0.211
     - 0.303 (not met)
     - 0.267
     - 0.171
   * - stability at 50 uA, PM (deg) / GM (dB) / decay
     - 39.4 / 12.0 / 0.329
     - 33.4 / 8.1 / 0.544
     - 40.0 / 9.7 / 0.451
     - 41.3 / 10.7 / 0.332
   * - enable, vout_error (%)
     - 0.079 / 0.072 / 0.088
     - 0.096 / 0.056 / 0.086
     - 0.095 / 0.082 / 0.106
     - 0.069 / 0.048 / 0.066
   * - enable, calibrated error at 1 mA (mV)
     - 0.95
     - 1.15
     - 1.15
     - 0.83
   * - enable, stored code / after re-enable
     - 15 / 15
     - 15 / 15
     - 15 / 15
     - 15 / 15
   * - enable, done (us) / settle error at 20 us (%)
     - 14.51 / 0.016
     - 14.51 / 0.044
     - 14.51 / 0.0002
     - 14.51 / 0.009
   * - enable, start-up peak (V)
     - 1.215
     - 1.227
     - 1.222
     - 1.215

Two figures miss their rows. At ss, -40 C and 3.6 V the loop
broken at GATE has 41.9 deg at 100 uA (45.1 deg at 200 uA), against at least
45 deg. At ff, 105 C and 1.7 V the small step at 100 uA decays with a ratio of
0.303 (peaks of -3.83 and 1.16 mV), against at most 0.30. The earlier run
without rshunt gave 48.2 deg, 12.0 dB and 0.294 there, so this figure sits at
the limit. Every other figure is met. The stretch rows at 50 uA are not met at
any crossing, as at the CI corners. The calibration stores code 15 at every
crossing and keeps it on re-enable.

The configuration has no case with typical or fast devices at -40 C and VIN
3.6 V. The GATE break misses 45 deg at 100 uA there as well, because the
cause of the miss at ss (failure notes, "Phase margin at the cold
crossing") is M08's output conductance raising gm2 at high VIN, which does
not depend on the process corner. At 1.0 V the margin there is smaller
still. The 41.9 deg at ss and 1.2 V is the only figure that this run gives
for those conditions.

The earlier run had put VOUT near 0.6 V at both cold crossings in the trim
bench and stopped the stability bench at 500 uA with a loop gain of the wrong
sign. That was a wrong operating point, not a second stable state of the loop.
The crossings configuration still had ``method=gear reltol=1e-4`` without
rshunt. We ran the trim bench's regulated deck by hand at ss, -40 C, 3.6 V,
code 15 and 1.2 kOhm, once without rshunt and once with it, each followed by a
40 us transient from its operating point:

.. list-table::
   :header-rows: 1

   * - Node
     - Without rshunt, operating point
     - Without rshunt, after 40 us
     - With rshunt, operating point
   * - VOUT (V)
     - 0.586
     - 1.199
     - 1.199
   * - V1 (V)
     - 0.006
     - 1.086
     - 1.083
   * - GATE (V)
     - 2.868
     - 2.824
     - 2.824
   * - xcore M / MF (V)
     - 0.839 / 0.375
     - 0.785 / 0.785
     - 0.785 / 0.784

Without rshunt both gmin stepping methods and source stepping fail, and
ngspice falls back to a transient operating point. That point is not a DC
solution, because MF sits 0.46 V below M although no DC current flows through
Rf into Cf. It is the pseudo-transient stopped before Rf and Cf (about 8 us)
have settled. The trim bench's 614 mV error is exactly this 0.586 V. Started
from it, the loop reaches 1.199 V within 5 us and stays there. With rshunt the
operating point converges after dynamic gmin stepping, and the enable bench,
which starts the loop from EN by transient, regulates at every crossing.
