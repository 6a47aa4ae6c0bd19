Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, with ``make crossings`` (configuration
``benches/crossings/crossings.toml``, schematics with estimated wire loads).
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
     - 15 / 1.20
     - 15 / 1.02
     - 15 / 1.21
     - 15 / 1.05
   * - stability, smallest phase margin 100 uA to 20 mA (deg)
     - 88.0
     - 86.0
     - 85.5
     - 88.4
   * - stability, phase margin at 50 uA (deg)
     - 86.7
     - 83.1
     - 83.3
     - 86.6
   * - stability, smallest gain margin (dB)
     - 9.2
     - 6.8
     - 7.7
     - 8.4
   * - stability, V1 margin to the cascode floor / to MPR's edge (mV)
     - 607 / 373
     - 331 / 226
     - 608 / 372
     - 331 / 226

The mismatch set was not run at the crossings; the DAC, the level shifter and
the trim search were each run over 30 samples at tt.
