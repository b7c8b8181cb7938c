Routed block
============

``block/`` holds a small block that places and routes every brick7 row cell in
OpenROAD-flow-scripts, so that signoff's ``routed`` check can judge the cells in a real layout.
It has four channels, one for each delay code. Each channel is an inverter that drives a delay
cell, whose code comes from input pins for now. Two channels use ``brick7__dly2_1`` and two use
``brick7__dly2_2``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Use
   * - ``x[3:0]``
     - input
     - the node of each channel, through ``brick7__inv_1``
   * - ``s0[3:0]``, ``s1[3:0]``
     - input
     - the code of each channel's delay cell
   * - ``y[3:0]``
     - output
     - the delayed and inverted node

Platform
--------

``make platform`` assembles the flow's platform in ``build/platform/`` at run time, and the flow
finds it through ``PLATFORM_DIR``. The kit's technology LEF, RC settings
(``setRC.tcl``, ``rcx_patterns.rules``), global routing layer settings and KLayout technology
files are copied from ``$FLOW_HOME/platforms/sky130hd``; nothing of them is committed. brick7
adds its committed LEF (merged with its SITE by ``block/merge_lef.py``), its typical Liberty, its
built GDS, and the files of ``block/platform/``:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Content
   * - ``config.mk``
     - ``PLACE_SITE`` brick7_site, fill cells, tap cell, and the delay cells and C-element on
       the don't-use list
   * - ``make_tracks.tcl``
     - li1 and met2 on the site pitch of 0.46 um, met1 on seven tracks a row of 2.38 um
   * - ``pdn.tcl``
     - met1 rails along the rows and met4 straps 1.6 um wide every 20 um
   * - ``tapcell.tcl``
     - ``brick7__tap_1`` every 14 um in each row
   * - ``no_buffers.tcl``
     - see below

brick7 has no buffer cell yet, so the resizer has nothing to insert or to size up with, and the
flow's repair steps would stop on the missing buffer. ``no_buffers.tcl`` replaces the flow's
``repair_design`` and ``repair_timing`` helpers with ones that print that they were skipped, and
skips clock tree synthesis when no clock has a source (the block's SDC has only a virtual clock).
Port buffering and timing-driven placement are switched off in ``block/config.mk`` for the same
reason. The block's timing is therefore not repaired or signed off; signoff's ``routed`` check
judges its cells, DRC and LVS. The netlist is structural already, so it is handed to the flow as
its synthesis result (``SYNTH_NETLIST_FILES``), and every instance is kept.

Floorplan and results
---------------------

The die is 60 by 48.08 um, and the core 49.68 by 35.70 um (108 sites by 15 rows) from
(5.06, 7.14). ``OR_SEED`` is 7, and ``NUM_CORES`` is the machine's number of cores.
``make block`` ran on 2026-12-20 in 51 s of wall time on 8 cores and gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Master
     - Instances
   * - ``brick7__inv_1``
     - 4
   * - ``brick7__dly2_1``
     - 2
   * - ``brick7__dly2_2``
     - 2
   * - ``brick7__tap_1``
     - 25
   * - ``brick7__fill_1``
     - 27
   * - ``brick7__fill_2``
     - 24
   * - ``brick7__fill_4``
     - 29
   * - ``brick7__fill_8``
     - 161

The design area is 154 um2, 9 % of the core, and the routed signal wire is 329 um (met1 127 um,
met2 186 um, met3 15 um), from the flow's report and detailed routing log. signoff's ``routed``
check in the run of 2026-12-20 found every row cell used as now drawn, 92 devices matched in
LVS, and no violation in Magic's or KLayout's DRC.
