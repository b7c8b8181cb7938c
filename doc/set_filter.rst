SET filter
==========

The temporal filter of "Proposal of Adaptive Filtering of Transient Pulses for the Protection of
Integrated Circuits under Radiation Effects" (section 2.4.2) is built here from brick7 cells, not
drawn as one. A node X drives input A of the C-element ``brick7__cel2_1`` directly and its input
B through a delay cell, ``brick7__dly2_1`` or ``brick7__dly2_2``. A glitch on X shorter than the
delay never reaches both inputs at once, so the C-element holds. The code of the delay cell sets
how wide a glitch is filtered. The delay cell is the bias-starved element of the same work
(section 3.1, Figure 3.2) with the digital configuration of its section 5.1 (Library, section
Delay cell).

C-element
---------

``brick7__cel2_1`` is the static symmetric C-element. Series stacks of A and B pull the inner
node Z down when both inputs are high and up when both are low. A keeper through the output,
enabled by either input, holds Z otherwise, so no node is ratioed against another and the keeper
never fights the main stacks. An output inverter gives Y. Every pfet is the hvt device. The cell
is 15 sites (16.42 um2), where the first release's was 13 sites (14.232 um2).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - W/L (um)
     - First release
   * - main nfets, A and B in series
     - 0.42/0.15
     - 0.42/0.2
   * - main pfets, two stacks of A and B in parallel
     - 0.895/0.15
     - one stack of 0.895/0.15
   * - keepers
     - 0.42/0.15 (n), 0.43/0.15 (p)
     - the same
   * - output nfet
     - 0.42/0.15
     - the same
   * - output pfets, two
     - 0.895/0.15
     - 0.43/0.15

The cell was resized for speed. The main stacks are at the minimum length, the pull-up has two
stacks in parallel, and the output pfets are two 0.895 fingers, as in inv_1. A is placed next to Z
in every stack, and B, the later input in the filter, next to the rail. With B next to Z, B's edge
coupled into Z, and the shortest pulse that upset the C-element grew from 49.6 to 77.1 ps.

Its Liberty cell has a ``statetable`` with the internal node IQ, and arcs A to Y and B to Y
(positive unate) of one edge each: A raises Y when B is high and lowers it when B is low, and
the same for B. The Verilog model is a user-defined primitive with the specify delays of the
typical Liberty file. It powers up with Y low (``start`` in ``signoff/brick7.toml``).

The balance bench drives both inputs with the same 0.1 ns ramp and loads Y with four brick7
inverters. The figures below come from the signoff run of ``.ci/run`` at commit 86f9120 on two cores
(2026-12-21) (``signoff run signoff/brick7.toml``, extracted netlists). The limits are a mismatch of at
most 5 % at tt and 25 % at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - tt
     - 231.4
     - 231.9
     - 0.23
   * - ss
     - 378.5
     - 354.1
     - 6.67
   * - ff
     - 169.6
     - 175.2
     - 3.22

The layouts below were tried on the extracted cell with the balance bench while the cell was
resized (commit c00174c). Apart from the first and the chosen one, which come from the signoff
runs of commit c45a995 (2026-12-20) and of ``.ci/run`` at commit 86f9120, their figures are not recorded in the
repository.

.. list-table::
   :header-rows: 1
   :widths: 40 10 20 30

   * - Layout
     - Sites
     - Rise / fall at tt (ps)
     - Mismatch (%)
   * - first release's sizes
     - 13
     - 299.8 / 297.3
     - 0.81 at tt, 5.75 at ss, 4.38 at ff
   * - B next to Z
     - 16
     - 240.6 / 240.8
     - -
   * - Z on another track
     - -
     - 237.3 / 238.2
     - -
   * - A next to Z, the output's pad over a rail contact
     - 15
     - 231.9 / 232.6
     - -
   * - chosen
     - 15
     - 231.4 / 231.9
     - 0.23 at tt, 6.67 at ss, 3.22 at ff
   * - chosen, with twice the output fingers
     - -
     - 231.4 / 232.0
     - 10.8 at ss

Twice the output fingers gained nothing at tt and raised the mismatch at ss to 10.8 %, so they
were not taken. The C-element is now faster than that of the standard-pfet release, which rose in
248.1 ps and fell in 252.0 ps at tt (``signoff sim signoff/brick7.toml balance`` on that release,
2026-12-20).

Model and set-up
----------------

The charge of a particle strike is injected into X as the double exponential current of
Messenger, given in "Proposal of Adaptive Filtering of Transient Pulses for the Protection of
Integrated Circuits under Radiation Effects" (section 2.2) and in "Fast Adders Tolerant to
Transient Faults Implemented in FPGA" (section 2.2.3.2):

    I(t) = I0 (exp(-t/ta) - exp(-t/tb))

It is ngspice's EXP source with both delays equal (1 ns), ta = 150 ps and tb = 10 ps. The
injected charge is I0 (ta - tb).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Bench
     - Circuit
   * - ``benches/setf_1.sp``
     - ``brick7__inv_1`` drives X; X feeds ``brick7__cel2_1`` A directly and B through
       ``brick7__dly2_1``; Y is loaded by four brick7 inverters
   * - ``benches/setf_2.sp``
     - the same with ``brick7__dly2_2``

For each code, one ngspice process first measures the delay cell's own delay from a clean edge on
X (mean of rise and fall, ``delay_ps_cK``). X is held high for 8 ns in that run. Then, for a glitch
up from X low and a glitch down from X high, it bisects log10(I0) over -5 to -1.5 (10 uA to
31.6 mA) in 14 steps, each a run of 10 ns. A step keeps the lower half when Y leaves 10 % of its
rail. Both ends of the interval are simulated first, and their outcomes are printed
(``lo_upset_*`` and ``hi_upset_*``). The widest glitch that kept Y within 10 % is measured on X at
VDD/2 (``width_ps_up_cK``, ``width_ps_down_cK``).

At that widest glitch the bench also prints the delay cell's delay from the glitch's edge on X to
B at VDD/2 (``glitch_delay_ps_up_cK``, ``glitch_delay_ps_down_cK``, -1 where B never crosses
VDD/2) and how far X went (``peak_v_up_cK``, ``peak_v_down_cK``).

``benches/setf.py`` reports, for every code whose interval brackets the upset in both polarities
(low end leaves Y alone, high end upsets it), the narrower of the two widths as
``filtered_ps_cK``, its charge ``charge_fc_cK`` and ``ratio_cK`` (that width over the delay), and
``span`` (code 3 over code 0) when both codes are measured. Of any other code it says that the
interval of I0 does not bracket the upset, and signoff fails that code's rows as unmeasured.

The glitch runs lasted 4 ns and the clean edge held X high for 4 ns until commit 86f9120. For the
slower redrawn cell those windows ended before Y's upset or X's return could be seen (Design review,
row 30). The source, its interval and the 10 % criterion were not changed.

Delay from the glitch's edge
----------------------------

A glitch on X drives the delay cell's input as well as the C-element's. The tables compare the
delay cell's delay from a clean edge with its delay from the edge of the widest filtered glitch,
both from X at VDD/2 to B at VDD/2, as the benches print them in
``build/signoff/brick7/spec/setf_N/CORNER/run.log``. Before is the first release's delay cell with
hvt pfets, in the signoff run of commit c45a995 (``signoff run signoff/brick7.toml``,
2026-12-20). After is the redrawn cell in the signoff run at commit 9f365c1 on eight cores
(2026-12-21). Where the interval of I0 does not bracket the upset, the glitch is the widest the source
makes, at 31.6 mA.

.. list-table:: setf_1 (dly2_1), delay from X to B (ps)
   :header-rows: 1
   :widths: 8 8 14 14 14 14 14 14

   * - Code
     - Corner
     - Before, clean
     - Before, glitch up
     - Before, glitch down
     - After, clean
     - After, glitch up
     - After, glitch down
   * - 0
     - tt
     - 177.3
     - 151.4
     - 146.4
     - 580.1
     - 525.2
     - 545.4
   * - 1
     - tt
     - 213.1
     - 179.8
     - 170.6
     - 797.7
     - 741.8
     - 778.5
   * - 2
     - tt
     - 299.0
     - 238.8
     - 214.7
     - 1308.3
     - 1279.3
     - B does not cross
   * - 3
     - tt
     - 798.5
     - 425.1
     - 319.7
     - 1921.0
     - B does not cross
     - B does not cross
   * - 0
     - ss
     - 297.1
     - 229.4
     - 208.0
     - 966.8
     - 903.4
     - 804.7
   * - 1
     - ss
     - 356.4
     - 273.7
     - 235.3
     - 1338.1
     - 1312.1
     - 1143.0
   * - 2
     - ss
     - 500.5
     - 366.0
     - 291.2
     - 2206.6
     - B does not cross
     - B does not cross
   * - 3
     - ss
     - 1352.8
     - 649.0
     - 428.5
     - 3255.5
     - B does not cross
     - B does not cross
   * - 0
     - ff
     - 119.2
     - 106.7
     - 116.9
     - 387.2
     - 332.8
     - 411.7
   * - 1
     - ff
     - 143.7
     - 127.6
     - 135.0
     - 521.5
     - 453.9
     - 571.3
   * - 2
     - ff
     - 200.9
     - 168.4
     - 172.8
     - 834.5
     - 746.3
     - 921.6
   * - 3
     - ff
     - 505.5
     - 298.0
     - 249.4
     - 1207.8
     - 1083.8
     - B does not cross

.. list-table:: setf_2 (dly2_2), delay from X to B (ps)
   :header-rows: 1
   :widths: 8 8 14 14 14 14 14 14

   * - Code
     - Corner
     - Before, clean
     - Before, glitch up
     - Before, glitch down
     - After, clean
     - After, glitch up
     - After, glitch down
   * - 0
     - tt
     - 201.9
     - 166.0
     - 163.2
     - 595.1
     - 547.5
     - 550.7
   * - 1
     - tt
     - 248.1
     - 200.7
     - 192.6
     - 817.4
     - 765.3
     - 789.1
   * - 2
     - tt
     - 365.8
     - 276.1
     - 249.3
     - 1348.4
     - B does not cross
     - B does not cross
   * - 3
     - tt
     - 1312.1
     - 567.5
     - 406.3
     - 1976.1
     - B does not cross
     - B does not cross
   * - 0
     - ss
     - 338.4
     - 249.9
     - 226.2
     - 994.8
     - 948.4
     - 812.4
   * - 1
     - ss
     - 414.2
     - 302.9
     - 261.5
     - 1372.6
     - 1352.5
     - 1175.4
   * - 2
     - ss
     - 608.2
     - 418.8
     - 334.8
     - 2265.5
     - B does not cross
     - B does not cross
   * - 3
     - ss
     - 2053.2
     - 815.0
     - 526.4
     - 3326.5
     - B does not cross
     - B does not cross
   * - 0
     - ff
     - 136.0
     - 118.0
     - 133.6
     - 394.3
     - 342.9
     - 413.4
   * - 1
     - ff
     - 168.0
     - 143.5
     - 156.6
     - 532.9
     - 465.6
     - 580.0
   * - 2
     - ff
     - 247.8
     - 196.5
     - 205.9
     - 862.9
     - 770.8
     - B does not cross
   * - 3
     - ff
     - 835.0
     - 394.1
     - 319.7
     - 1253.3
     - B does not cross
     - B does not cross

In the first release the glitch's overshoot drove the A-gated base leg harder than a clean edge
does. At code 3 B crossed VDD/2 0.26 to 0.59 times the clean delay after the glitch's edge. In
setf_1 at tt it crossed 425.1 ps after it with X at 2.81 V, against a clean delay of 798.5 ps. A
glitch therefore started the slow starved edge early, and the filtered width grew much more
slowly than the delay.

In the redrawn cell no limiter gate sees A, and the delay from the glitch's edge stays at 0.82 to
1.10 times the clean delay wherever B crosses. At tt in setf_1, code 2 gives 1279.3 ps against a
clean 1308.3 ps, though X reaches 6.72 V, and codes 0 and 1 give 525.2 and 741.8 ps against 580.1
and 797.7 ps (glitch up).

Results
-------

The figures below are those that ``benches/setf.py`` reads from the run logs of the signoff run at
commit 9f365c1 on eight cores (2026-12-21). The two widths are the widest glitches that kept Y within 10 %, and
"no upset" marks a width at 31.6 mA, where the interval does not bracket the upset. The ratio is
the narrower width over the delay. The limits are a ratio from 0.5 to 2.0 at every code and a span
of at least 2.

.. list-table:: setf_1 (dly2_1)
   :header-rows: 1
   :widths: 8 8 14 18 18 14 14

   * - Code
     - Corner
     - Delay (ps)
     - Widest glitch up (ps)
     - Widest glitch down (ps)
     - Ratio
     - Charge (fC)
   * - 0
     - tt
     - 580.1
     - 684.1
     - 734.0
     - 1.179
     - 410.7
   * - 1
     - tt
     - 797.7
     - 905.4
     - 888.6
     - 1.114
     - 2741.9
   * - 2
     - tt
     - 1308.3
     - 1056.0 (no upset)
     - 889.1
     - not measured
     - -
   * - 3
     - tt
     - 1921.0
     - 1056.6 (no upset)
     - 888.9
     - not measured
     - -
   * - 0
     - ss
     - 966.8
     - 1187.2
     - 974.0
     - 1.007
     - 2123.1
   * - 1
     - ss
     - 1338.1
     - 1261.9 (no upset)
     - 975.2
     - not measured
     - -
   * - 2
     - ss
     - 2206.6
     - 1260.5 (no upset)
     - 974.8
     - not measured
     - -
   * - 3
     - ss
     - 3255.5
     - 1261.3 (no upset)
     - 974.7
     - not measured
     - -
   * - 0
     - ff
     - 387.2
     - 434.8
     - 562.2
     - 1.123
     - 196.8
   * - 1
     - ff
     - 521.5
     - 557.6
     - 727.0
     - 1.069
     - 408.8
   * - 2
     - ff
     - 834.5
     - 853.8
     - 853.8
     - 1.023
     - 3136.0
   * - 3
     - ff
     - 1207.8
     - 930.1 (no upset)
     - 853.2
     - not measured
     - -

.. list-table:: setf_2 (dly2_2)
   :header-rows: 1
   :widths: 8 8 14 18 18 14 14

   * - Code
     - Corner
     - Delay (ps)
     - Widest glitch up (ps)
     - Widest glitch down (ps)
     - Ratio
     - Charge (fC)
   * - 0
     - tt
     - 595.1
     - 702.5
     - 732.2
     - 1.180
     - 458.7
   * - 1
     - tt
     - 817.4
     - 925.3
     - 890.9
     - 1.090
     - 2769.1
   * - 2
     - tt
     - 1348.4
     - 1056.7 (no upset)
     - 891.2
     - not measured
     - -
   * - 3
     - tt
     - 1976.1
     - 1057.4 (no upset)
     - 891.1
     - not measured
     - -
   * - 0
     - ss
     - 994.8
     - 1225.0
     - 976.6
     - 0.982
     - 2146.2
   * - 1
     - ss
     - 1372.6
     - 1262.5 (no upset)
     - 977.5
     - not measured
     - -
   * - 2
     - ss
     - 2265.5
     - 1261.8 (no upset)
     - 977.3
     - not measured
     - -
   * - 3
     - ss
     - 3326.5
     - 1262.5 (no upset)
     - 977.3
     - not measured
     - -
   * - 0
     - ff
     - 394.3
     - 442.5
     - 560.1
     - 1.122
     - 205.0
   * - 1
     - ff
     - 532.9
     - 567.1
     - 731.7
     - 1.064
     - 431.8
   * - 2
     - ff
     - 862.9
     - 876.4
     - 855.8
     - 0.992
     - 3171.7
   * - 3
     - ff
     - 1253.3
     - 930.6 (no upset)
     - 855.4
     - not measured
     - -

Where a code can be measured, the ratio lies between 0.98 and 1.18, so ``ratio_c0`` holds at every
corner for both benches. ``ratio_c1`` holds at tt and ff and ``ratio_c2`` at ff. The other codes
cannot be measured, because their delay is longer than the widest glitch the source can make
(next section). At tt code 1, at ss code 0 and at ff code 2, the narrower width is that of the
glitch down at its coupling limit, so those ratios are set by the source rather than by the delay
cell. At ss this holds even for code 0, whose filtered width is 974.0 ps in setf_1.

The post step recorded these figures in that run. Before commit 86f9120 it stopped at the first
code it could not measure and printed none.

Limits of the glitch source
---------------------------

The bench's Messenger current (ta 150 ps, tb 10 ps, I0 up to 31.6 mA) limits what can be
measured.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Widest glitch on X (ns)
     - tt
     - ss
     - ff
   * - up, at 31.6 mA with Y left alone
     - 1.06
     - 1.26
     - 0.93
   * - down, where Y leaves 10 % of its rail by coupling
     - 0.89
     - 0.97
     - 0.85

Going up, the current at the top of the interval makes a glitch no wider than the first row, and
X reaches 6.51 to 6.86 V. Going down, Y leaves 10 % of its rail at the widths of the second row
whatever the code, by coupling from X's undershoot and not because the C-element switches. In
setf_1 at tt, code 3, X falls to -4.62 V, and Y dips to 1.62 V at the moment of the strike while B
stays above 1.59 V. A code whose delay is longer than the glitch up cannot upset the filter from
within the interval, and its rows are unmeasured: codes 2 and 3 at tt, codes 1 to 3 at ss and
code 3 at ff, in both benches. The bench was not changed to reach wider glitches.

Rows that stay pending
----------------------

The following rows stand in ``signoff/pending`` as unmeasured, each with the delays and the limits
of the source above.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Row
     - Unmeasured at
   * - ``setf_1_ratio_c1``, ``setf_2_ratio_c1``
     - ss (code 1 takes 1.34 and 1.37 ns there)
   * - ``setf_1_ratio_c2``, ``setf_2_ratio_c2``
     - tt and ss
   * - ``setf_1_ratio_c3``, ``setf_2_ratio_c3``
     - every corner
   * - ``setf_1_span``, ``setf_2_span``
     - every corner, because code 3 is

Attempts on the missed rows
---------------------------

Three circuits were tried against the rows that the first release missed (``setf_1_span``,
``setf_2_ratio_c3``, ``setf_2_span``). The second one was simulated with ``signoff sim
signoff/brick7.toml setf_N --corner C`` on the extracted cells of a copy of commit 0327a79 whose
delay cells were put back to those of commit c45a995 (2026-12-21). Figures are tt / ss / ff.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Circuit
     - ``setf_1_span`` (at least 2)
     - ``setf_2_ratio_c3`` (0.5 to 2)
     - ``setf_2_span`` (at least 2)
   * - first release's delay cell with hvt pfets, C-element of about 300 ps (signoff run of commit
       c45a995)
     - 1.60 / 1.46 / 1.71
     - 0.476 / 0.411 / 0.591
     - 1.77 / 1.59 / 2.01
   * - the same delay cell with the faster C-element of 231 ps
     - 1.49 / 1.50 / 1.67
     - 0.457 / 0.374 / 0.570
     - 1.66 / 1.64 / 1.89
   * - the redrawn delay cell with the faster C-element (signoff run at commit 9f365c1)
     - unmeasured
     - unmeasured
     - unmeasured

The faster C-element alone does not help. Its inputs carry about a third more gate area, so code 0's
filtered width grows (333.8 to 356.9 ps in setf_1 at tt) while code 3's stays (533.1 to 530.8 ps),
and the spans fall. In the second circuit all other setf rows were met at every
corner. The rows stay pending with the third circuit's figures, because no delay cell whose code 3
takes longer than the widest glitch of the source can be measured with it.

Comparison with the delay
-------------------------

The filtered width was expected near the delay cell's delay. With the first release's cell it grew
much more slowly than the delay. In the signoff run of commit c45a995 the ratios ran from 1.88
at code 0 to 0.67 at code 3 in setf_1 at tt, and the spans were 1.46 to 1.71 in setf_1 and 1.59 to
2.01 in setf_2. At code 0 the filter stopped glitches wider than the delay, because the C-element
needs a stretch of its own (about 300 ps at tt in the balance bench then). At code 3 it stopped
glitches only 0.41 to 0.79 times as wide as the delay, because a glitch started the starved edge
early (section Delay from the glitch's edge).

With the redrawn cell and the faster C-element, the measured ratios lie between 0.98 and 1.18.
Whether the span reaches 2 cannot be said until code 3 can be measured, which needs a source that
makes wider glitches or a faster delay cell (Design review, row 29). The delays of 65 ps to 144 ps
in the dissertation's case study (section 4.1) come from a 65 nm process and are not comparable
with these SKY130 figures.
