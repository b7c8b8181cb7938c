SET filter
==========

The temporal filter of "Proposal of Adaptive Filtering of Transient Pulses for the Protection of
Integrated Circuits under Radiation Effects" (section 2.4.2) is built here from brick7 cells, not
drawn as one. A node X drives input A of the C-element ``brick7__cel2_1`` directly and its input
B through a delay cell, ``brick7__dly2_1`` or ``brick7__dly2_2``. A glitch on X shorter than the
delay never reaches both inputs at once, so the C-element holds. The code of the delay cell sets
how wide a glitch is filtered.

C-element
---------

``brick7__cel2_1`` is the static symmetric C-element. Series stacks of A and B pull the inner
node Z down when both inputs are high and up when both are low. A keeper through the output,
enabled by either input, holds Z otherwise, so no node is ratioed against another and the keeper
never fights the main stacks. An output inverter gives Y. Every pfet is the hvt device. The main
nfets are 0.42/0.2, the main pfets 0.895/0.15, the keepers 0.42/0.15 (n) and 0.43/0.15 (p), and
the output pfets two fingers of 0.43. The main nfets were shortened from 0.25 to restore equal
rise and fall at tt with the weaker hvt pfets. The cell is 13 sites (14.232 um2).

Its Liberty cell has a ``statetable`` with the internal node IQ, and arcs A to Y and B to Y
(positive unate) of one edge each: A raises Y when B is high and lowers it when B is low, and
the same for B. The Verilog model is a user-defined primitive with the specify delays of the
typical Liberty file. It powers up with Y low (``start`` in ``signoff/brick7.toml``).

The balance bench drives both inputs with the same 0.1 ns ramp and loads Y with four brick7
inverters. Its figures come from ``.ci/run`` at commit 8b1ef29 on two cores, 2026-12-20
(``signoff run signoff/brick7.toml``, extracted netlists).

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - tt
     - 299.8
     - 297.3
     - 0.81
   * - ss
     - 485.8
     - 458.7
     - 5.75
   * - ff
     - 213.6
     - 223.2
     - 4.38

With hvt pfets the C-element is slower than the standard-pfet release's, which rose in 248.1 ps
and fell in 252.0 ps at tt (``signoff sim signoff/brick7.toml balance`` on that release,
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

For each code, one ngspice process measures the delay cell's own delay (mean of rise and fall,
from a clean edge on X), and then, for a glitch up from X low and a glitch down from X high,
bisects log10(I0) over -5 to -1.5 (10 uA to 32 mA) in 14 steps. A step keeps the lower half when
Y leaves 10 % of its rail. Both ends of the interval are simulated first, and the bench fails
unless the low end leaves Y alone and the high end upsets it. The widest glitch that kept Y within
10 % is measured on X at VDD/2. ``benches/setf.py`` reports the narrower of the two polarities as
``filtered_ps_cK``, its charge ``charge_fc_cK``, ``ratio_cK`` (that width over the delay) and
``span`` (code 3 over code 0).

Results
-------

The figures below come from ``.ci/run`` at commit 8b1ef29 on two cores, 2026-12-20 (``signoff run
signoff/brick7.toml``), on the extracted netlists. The delay is the delay cell's own, printed as
``delay_ps_cK`` in ``build/signoff/brick7/spec/setf_N/CORNER/run.log``, and the charge is that of
the widest filtered glitch. The limits are a ratio of filtered width to delay from 0.5 to 2.0 at
every code and a span of at least 2.

.. list-table:: setf_1 (dly2_1)
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Code
     - Corner
     - Delay (ps)
     - Filtered (ps)
     - Ratio
     - Charge (fC)
   * - 0
     - tt
     - 177.3
     - 333.8
     - 1.882
     - 92.7
   * - 1
     - tt
     - 213.1
     - 355.6
     - 1.669
     - 95.9
   * - 2
     - tt
     - 299.0
     - 404.1
     - 1.352
     - 103.7
   * - 3
     - tt
     - 798.5
     - 533.1
     - 0.668
     - 278.0
   * - 0
     - ss
     - 297.1
     - 507.2
     - 1.707
     - 104.8
   * - 1
     - ss
     - 356.4
     - 534.7
     - 1.500
     - 119.8
   * - 2
     - ss
     - 500.5
     - 593.0
     - 1.185
     - 174.0
   * - 3
     - ss
     - 1352.8
     - 740.1
     - 0.547
     - 446.0
   * - 0
     - ff
     - 119.2
     - 233.6
     - 1.959
     - 114.4
   * - 1
     - ff
     - 143.7
     - 248.6
     - 1.730
     - 117.3
   * - 2
     - ff
     - 200.9
     - 281.0
     - 1.399
     - 124.1
   * - 3
     - ff
     - 505.5
     - 400.0
     - 0.791
     - 154.7

.. list-table:: setf_2 (dly2_2)
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Code
     - Corner
     - Delay (ps)
     - Filtered (ps)
     - Ratio
     - Charge (fC)
   * - 0
     - tt
     - 201.9
     - 352.0
     - 1.744
     - 99.5
   * - 1
     - tt
     - 248.1
     - 377.7
     - 1.522
     - 103.2
   * - 2
     - tt
     - 365.8
     - 442.1
     - 1.209
     - 113.2
   * - 3
     - tt
     - 1312.1
     - 624.6
     - 0.476
     - 414.7
   * - 0
     - ss
     - 338.4
     - 532.9
     - 1.575
     - 111.6
   * - 1
     - ss
     - 414.2
     - 565.6
     - 1.365
     - 127.1
   * - 2
     - ss
     - 608.2
     - 640.3
     - 1.053
     - 199.6
   * - 3
     - ss
     - 2053.2
     - 844.7
     - 0.411
     - 704.4
   * - 0
     - ff
     - 136.0
     - 245.9
     - 1.809
     - 121.8
   * - 1
     - ff
     - 168.0
     - 264.4
     - 1.573
     - 125.3
   * - 2
     - ff
     - 247.8
     - 308.1
     - 1.243
     - 134.0
   * - 3
     - ff
     - 835.0
     - 493.8
     - 0.591
     - 273.8

.. list-table:: Span of the filtered width (code 3 over code 0)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - tt
     - ss
     - ff
   * - setf_1
     - 1.597
     - 1.459
     - 1.712
   * - setf_2
     - 1.774
     - 1.585
     - 2.008

Comparison with the delay
-------------------------

The filtered width was expected near the delay cell's delay. It is not: it grows much more slowly
than the delay. At code 0 the filter stops glitches wider than the delay, because the C-element
needs a stretch of its own (about 300 ps at tt in the balance bench) before its output moves. At
code 3 it stops glitches only 0.41 to 0.79 times as wide as the delay, because a glitch on X
starts the slow starved edge of the delay cell early and B crosses the C-element's threshold
before the delay of a clean edge has passed. The second cause is an explanation of the measured
numbers that no separate run has confirmed.

setf_1's code 0 ratio is now within 2 at every corner (1.882 at tt). With standard pfets it was
2.07 at tt, a filtered width of 320.3 ps over a delay of 154.8 ps (``signoff run
signoff/brick7.toml`` on the standard-pfet release, 2026-12-20). With hvt pfets the delay grew by
15 % to 177.3 ps and the filtered width by only 4 % to 333.8 ps, though the C-element is slower as
well, so the ratio fell.

Three rows still miss and stand in ``signoff/pending`` with their values: ``setf_1_span`` (1.597 at
tt, 1.459 at ss, 1.712 at ff), ``setf_2_ratio_c3`` (0.476 at tt and 0.411 at ss) and
``setf_2_span`` (1.774 at tt and 1.585 at ss). setf_2 meets the span at ff (2.008) and its code 3
ratio at ff (0.591), but each row is judged at every corner. The delays of 65 ps to 144 ps in the
dissertation's case study (section 4.1) come from a 65 nm process and are not comparable with these
SKY130 figures.
