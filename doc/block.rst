Routed block
============

``block/`` holds a small block that places and routes every brick7 row cell in
OpenROAD-flow-scripts, so that signoff's ``routed`` check can judge the cells in a real layout.
It has four temporal filter channels, one for each delay code. In each, an inverter drives the
node X, which feeds ``brick7__cel2_1`` directly and through a delay cell; ``brick7__tie_1`` gives
the delay cell its code, and a buffer drives ``brick7__dff_1``, which registers the output on
``clk``. Channels 0 and 1 use ``brick7__inv_1``,
``brick7__dly2_1`` and ``brick7__buf_1``, channels 2 and 3 the cells of drive 2,
``brick7__inv_2``, ``brick7__dly2_2`` and ``brick7__buf_2``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Use
   * - ``clk``
     - input
     - the clock of the four flip-flops
   * - ``x[3:0]``
     - input
     - the input of each channel's inverter, which drives its node X
   * - ``y[3:0]``
     - output
     - the filtered node, through the channel's buffer and flip-flop

The block also holds the DCO ring (DCO ring), a ``brick7__nand2_1`` and four ``brick7__dly2_1``
cells with its output through ``brick7__buf_1``. Its enable, code word and output are false paths
in the block's SDC, because the ring is a combinational loop. In a run without them, against the
virtual clock that the SDC had before the flip-flops, the repair steps upsized three of its delay
cells to dly2_2, put a buffer between ``ring[4]`` and the NAND and swapped the input pins of one
instance.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Use
   * - ``en``
     - input
     - input A of the NAND; the ring runs while it is 1
   * - ``code[7:0]``
     - input
     - two bits for each delay cell, ``code[1:0]`` for the first
   * - ``dco``
     - output
     - the fourth stage's output, through ``brick7__buf_1``

The die and core were kept for the DCO, whose cells are counted in the run below.

Platform
--------

``make platform`` assembles the flow's platform in ``build/platform/`` at run time, and the flow
finds it through ``PLATFORM_DIR``. The kit's technology LEF, RC settings
(``setRC.tcl``, ``rcx_patterns.rules``), global routing layer settings and KLayout technology
files are copied from ``$FLOW_HOME/platforms/sky130hd``; nothing of them is committed. brick7
adds its committed LEF (merged with its SITE by ``block/merge_lef.py``), its typical Liberty, its
built GDS, the files of ``block/platform/`` and a track file written from the rule file:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Content
   * - ``config.mk``
     - ``PLACE_SITE`` brick7_site, fill cells, tap cell, tie_1 for both tie levels, buf_2 for the
       clock tree, and the delay cells, the C-element and the flip-flop on the don't-use list
   * - ``make_tracks.tcl``
     - li1 and met2 on the site pitch of 0.46 um, met1 on seven tracks a row of 2.38 um, and the
       kit's tracks of met3 to met5, written by ``block/tracks.py`` from the ``[tracks]`` tables
       of ``rules/brick7.toml`` each time ``make platform`` runs
   * - ``pdn.tcl``
     - met1 rails along the rows and met4 straps 1.6 um wide every 20 um
   * - ``tapcell.tcl``
     - ``brick7__tap_1`` every 14 um in each row

The netlist is structural already, so it is handed to the flow as its synthesis result
(``SYNTH_NETLIST_FILES``). ``block/config.mk`` keeps every instance as it is: the flow buffers no
port, the repair steps remove no buffer, and placement is not timing driven, because that starts
by removing buffers. The SDC puts a clock of 5 ns on ``clk`` with input and output delays of
0.5 ns, and the flow builds a clock tree of buf_2. Hold is not repaired, because repair is off.
The block's timing is not signed off; signoff's ``routed`` check judges its cells, DRC and LVS.

Floorplan and results
---------------------

The die is 60 by 48.08 um, and the core 49.68 by 35.70 um (108 sites by 15 rows) from
(5.06, 7.14). ``OR_SEED`` is 7, and ``NUM_CORES`` is the machine's number of cores.
``make block`` ran on 2026-12-21 on the tree of the commit that follows b17d58b, in about 1 min of
wall time on 2 cores (``NUM_CORES=2``), and gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Master
     - Instances
   * - ``brick7__inv_1``
     - 2
   * - ``brick7__inv_2``
     - 2
   * - ``brick7__buf_1``
     - 3
   * - ``brick7__buf_2``
     - 5
   * - ``brick7__tie_1``
     - 8
   * - ``brick7__nand2_1``
     - 1
   * - ``brick7__dly2_1``
     - 6
   * - ``brick7__dly2_2``
     - 2
   * - ``brick7__cel2_1``
     - 4
   * - ``brick7__dff_1``
     - 4
   * - ``brick7__tap_1``
     - 25
   * - ``brick7__fill_1``
     - 26
   * - ``brick7__fill_2``
     - 27
   * - ``brick7__fill_4``
     - 30
   * - ``brick7__fill_8``
     - 89

The netlist has one tie_1 a channel. The flow's tie repair gives every tie connection a cell of
its own, so the routed block has eight. Three of the five buf_2 are the clock tree's. The design
area is 775 um2, 44 % of the core, and the routed signal wire is 531 um, from the flow's report
and detailed routing log.

Timing
------

``make block`` ends with ``block/sta.tcl``, which reads ``6_final.odb``, the typical Liberty, the
final SDC and the SPEF that the flow's RC extraction writes (``6_final.spef``), propagates the
clock, and writes its reports to ``build/block/sta.txt``. In the run above the worst setup slack
was 2.108 ns (from ``x[3]`` through the code-3 channel to ``reg3``) and the worst hold slack
0.669 ns (from ``x[2]`` to ``reg2``), both met at tt. Not checked: the ss and ff corners, RC
corners other than the flow's one, and the delay cells' code pins, which tie cells hold constant.

signoff's ``routed`` check in the run of 2026-12-20 on the earlier netlist found
every row cell used as now drawn, 172 devices matched in LVS, and no violation in Magic's or
KLayout's DRC.
