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
never fights the main stacks. An output inverter gives Y. The main nfets are 0.42/0.25, the main
pfets 0.895/0.15, the keepers 0.42/0.15 (n) and 0.43/0.15 (p), and the output pfets two fingers
of 0.43. The cell is 13 sites (14.232 um2).

Its Liberty cell has a ``statetable`` with the internal node IQ, and arcs A to Y and B to Y
(positive unate) of one edge each: A raises Y when B is high and lowers it when B is low, and
the same for B. The Verilog model is a user-defined primitive with the specify delays of the
typical Liberty file. It powers up with Y low (``start`` in ``signoff/brick7.toml``).

The balance bench, with both inputs on the ramp, gave 248.1 ps rise, 252.0 ps fall and 1.5 % at
tt, and 386.2 ps, 370.3 ps and 4.2 % at ss (``signoff sim signoff/brick7.toml balance``,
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

From ``build/signoff/brick7/spec/`` of ``signoff run signoff/brick7.toml`` on 2026-12-20, on the
extracted netlists.

.. list-table:: setf_1 (dly2_1)
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - Delay tt (ps)
     - Filtered tt (ps)
     - Ratio tt
     - Delay ss (ps)
     - Filtered ss (ps)
     - Ratio ss
   * - 0
     - 154.8
     - 320.3
     - 2.07
     - 246.6
     - 449.6
     - 1.82
   * - 1
     - 188.5
     - 337.6
     - 1.79
     - 300.1
     - 476.0
     - 1.59
   * - 2
     - 266.8
     - 379.1
     - 1.42
     - 425.9
     - 526.7
     - 1.24
   * - 3
     - 729.0
     - 508.6
     - 0.70
     - 1185.1
     - 689.6
     - 0.58

.. list-table:: setf_2 (dly2_2)
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - Delay tt (ps)
     - Filtered tt (ps)
     - Ratio tt
     - Delay ss (ps)
     - Filtered ss (ps)
     - Ratio ss
   * - 0
     - 175.5
     - 338.4
     - 1.93
     - 278.9
     - 471.2
     - 1.69
   * - 1
     - 218.1
     - 359.6
     - 1.65
     - 345.6
     - 500.9
     - 1.45
   * - 2
     - 322.8
     - 415.9
     - 1.29
     - 510.7
     - 565.5
     - 1.11
   * - 3
     - 1190.6
     - 596.4
     - 0.50
     - 1846.0
     - 799.3
     - 0.43

The charge of the widest filtered glitch at tt runs from 94.0 fC (code 0) to 209.5 fC (code 3)
with dly2_1, and from 100.9 fC to 299.6 fC with dly2_2. The filtered width spans 1.59 (dly2_1)
and 1.76 (dly2_2) at tt.

Comparison with the delay
-------------------------

The filtered width was expected near the delay cell's delay. It is not: it grows much more slowly
than the delay. At code 0 the filter stops glitches about twice as wide as the delay, because
the C-element needs a stretch of its own (about 250 ps at tt in the balance bench) before its
output moves, and at code 3 it stops glitches only about half as wide as the delay, because a
glitch on X starts the slow starved edge of the delay cell early and B crosses the C-element's
threshold before the delay of a clean edge has passed. So four rows are missed and stand in
``signoff/pending`` with their values: ``setf_1_ratio_c0`` (2.07 at tt), ``setf_1_span`` (1.59),
``setf_2_ratio_c3`` (0.43 at ss) and ``setf_2_span`` (1.76). The second cause is an explanation
of the measured numbers that no separate run has confirmed. A faster C-element would lower the
code 0 ratio. The delays of 65 ps to 144 ps in the dissertation's case study (section 4.1) come
from a 65 nm process and are not comparable with these SKY130 figures.
