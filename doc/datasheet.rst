skaldo datasheet
================

skaldo regulates one processor core domain at 1.2 V from VIN of 1.7 to 3.6 V,
for loads of 100 uA to 20 mA with 100 pF of on-chip capacitance and no
external capacitor. It calibrates its own offset at every enable. The measured
figures are in the table of results in the README, which names the run that
made them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VIN
     - supply
     - 1.7 to 3.6 V
     - pass device and analog supply
   * - VSS
     - ground
     -
     -
   * - VOUT
     - output
     - 1.2 V
     - regulated output, 100 uA to 20 mA
   * - VREF
     - input
     - 0.6 V
     - reference
   * - IBIAS
     - input
     - VIN
     - 1 uA drawn out of the bias diode
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - always-on logic supply
   * - CLK
     - input
     - VDDL
     - 1 MHz, needed until DONE
   * - EN
     - input
     - VDDL
     - low holds the pass device off; a rising edge starts calibration
   * - DONE
     - output
     - VDDL
     - high once the code is stored and the loop is released

Operation
---------

While EN is low the FSM holds CAL high: the pass device's gate is pulled to
VIN, VOUT is clamped to VSS and the code rests at 10000. After EN rises the FSM
waits three clock periods, then decides one bit every two periods, and releases
the loop after 13 periods. DONE rises about 14.5 us after EN (two synchroniser
edges and 13 periods). A new rising edge of EN runs the whole calibration again.

Operating conditions
--------------------

EN must stay low until VIN is within its range. With VDDL absent the CAL level
shifter powers up holding the pass device off, so VIN may come up before or
after VDDL as long as EN stays low. The powerup bench holds VOUT below 50 mV
in both orders at every corner (rows supply_order_vin and supply_order_vddl).

Voltage stress
--------------

The hv devices are specified for 3.3 V and the kit's model cards give 3.0 V for
Vds, Vgs, Vgd and Vgb and 1.6 V for the junctions in their safe-operating-area
check. At VIN 3.6 V the held-off pass device, the GATE pull-up, the level
shifters and the DAC switches exceed those values, which cannot be avoided at
that supply. The enable bench was run once at fast_hot with SWSOA = 1: it
calibrated to the same code (15), and the check printed warnings for devices
in every block, including values that belong to rejected Newton iterations,
so that run does not separate real stress from iteration. The shifters' loads
are stacked so that no device of the load sees all of VIN between drain and
source when it is off.
