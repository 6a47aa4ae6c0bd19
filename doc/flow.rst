Calibration FSM layout
======================

The calibration FSM (``skaldo_cal``) is placed and routed on sg13g2_stdcell
by the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform. The block
holds 19 registers behind the kit's clock-gate cell (sg13g2_lgcp_1), which the
RTL instantiates by name, and 5 more for sleep on the free-running clock, and
runs from a 1 MHz clock in the VDDL domain.
``make flow`` runs the flow from scratch into ``build/flow``, checks the
routed block and prints three figures. signoff runs the same script as the
``flow`` bench, into its own run folder, and judges the figures against the
rows flow_violations, flow_setup_slack and flow_hold_slack.

.. image:: skaldo_cal_layout.png
   :width: 400

The picture is made from the flow's GDS by ``make flow-png`` after ``make
flow``.

How it is run
-------------

``flow/flow.sh`` calls the flow's own Makefile with ``flow/config.mk`` and
stops at the GDS (``make finish``). The bench (``benches/flow.tcl``) then
does three things:

#. It reads the detailed router's DRC count and antenna report, and the final
   report's slew, capacitance and fanout violations, from the flow's metrics.
#. It runs the kit's KLayout DRC deck on the GDS with antenna rules on and
   density rules off. Density is judged on the whole chip after its fill, and
   this block alone misses it even with the flow's metal fill.
#. It times the routed block in OpenROAD one corner at a time
   (``flow/sta.tcl``). Each session loads one corner's Liberty, extracts the
   wires with the flow's rules scaled by 1.11 at the slow corner and 0.89 at
   the fast one, reads the SDC with the tree built and reports the worst
   slacks and the electrical violations.

``violations`` is the sum of every count above at both corners.
``setup_slack_ns`` and ``hold_slack_ns`` are the worse of the two corners,
with the 5% derate of the SDC. A failed step, a missing report or a line that
can't be read stops the bench with an error, so it never prints a figure.

Settings
--------

Everything not listed is the platform's default.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog
   * - ``CORNERS``
     - slow fast
     - timing is repaired at both ends of VDDL, 1.08 V at 125 C and 1.32 V at
       -40 C, from the kit's own views (``SLOW_LIB_FILES``,
       ``FAST_LIB_FILES``, and the typical view for synthesis)
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - margin for the gap between the flow's timing and the final one
   * - ``DIE_AREA``, ``CORE_AREA``
     - 140 um square, 100 um core
     - the platform's power ring needs a core of about 100 um
   * - ``CTS_CLUSTER_SIZE``
     - 8
     - Liberty's fanout limit of 8 holds on the clock tree too
   * - ``CTS_BUF_DISTANCE``
     - 100 um
     - buffers the root of the tree
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the port delays follow the built tree, so the SDC is read again before
       timing repair
   * - ``MAKE_TRACKS``
     - ``flow/tracks.tcl``
     - 0.48 um by 0.42 um on Metal1 to Metal5, the cells' own grid
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment of 0.3
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells break rule M1.b of the kit's DRC

Constraints
-----------

The SDC (``flow/skaldo_cal.sdc``) sets a 1000 ns clock on clk, a derate of
0.95 early and 1.05 late, an sg13g2_buf_2 driving every input and 10 fF on
every output. Port delays count from the mean clock arrival at the
registers, with signoff's helper for SDC files, so the tree's insertion delay
is not charged to the ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Delay, max / min (ns)
     - Note
   * - cmp
     - 300 / 0
     - must settle within 300 ns of the edge that starts the integrating period
   * - vinok
     - 300 / 0
     - asynchronous, caught by the start synchroniser
   * - sleep
     - 300 / 0
     - asynchronous, caught by the sleep synchroniser on the free-running clock
   * - en
     - 300 / 0
     - asynchronous reset, released harmlessly at any edge because only the
       synchronisers move until vinok or sleep has been seen
   * - trim, cal, az, done, pd
     - 300 / 0
     - go to the analog switches, which settle within the rest of the period

The budgets leave 400 ns for the combinational path from en to the outputs.

Results
-------

The figures below come from ``signoff sim signoff/skaldo.toml flow`` on the
present design, with the flow on two cores (``NUM_CORES=2``), OpenROAD 26Q2
and the kit's views of release 0.1.4.

.. list-table:: Routed block
   :header-rows: 1

   * - Item
     - Value
   * - cells (without fill)
     - 129, 2230 um², 24% of the core
   * - registers and clock gate
     - 24 sg13g2_dfrbpq_1 and one sg13g2_lgcp_1
   * - clock tree
     - 13 buffers and 2 inverters
   * - repair buffers
     - 20 (two delay cells for hold among them)
   * - detailed routing
     - 0 violations after four passes (11, 4, 2, 0)
   * - antenna (router and kit's rules)
     - 0
   * - kit's DRC without density
     - 0

.. list-table:: Timing, one corner at a time
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - setup slack (ns)
     - 398.616
     - 399.421
   * - hold slack (ns)
     - 0.293
     - 0.123
   * - clock latency at the registers (ns)
     - 0.66 to 0.82
     - 0.27 to 0.34
   * - slew, capacitance and fanout violations
     - 0
     - 0

In the CI run of the present design the bench printed ``violations = 0``,
``setup_slack_ns = 398.616`` and ``hold_slack_ns = 0.123``; the clock
latencies and the notes below are from the run before the wake-up's AZ
period and the longer wait were added. The setup figure is the path through the output
logic to done, which only has the 400 ns that the port budgets leave. The
shortest hold margin is the path between the two registers of the sleep
synchroniser at the fast corner, which the flow's hold repair keeps above its
0.1 ns margin.

Before sleep and pd were added, the same bench gave 398.651 ns and 0.142 ns
on 19 registers, with the removal check of en as the shortest hold.

Not run
-------

- LVS of the routed block. The flow's ``make lvs`` fails as installed, and no
  row needs it.
- Density rules, which belong to the whole chip after its fill.
- Timing at the typical corner, which lies between the two that are run.
- Gate-level simulation of the routed netlist.
- The flow's static IR drop analysis ran, but its figures were not read.
