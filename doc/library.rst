brick7 library
==============

brick7 is a SKY130 standard-cell library on a row of 2.38 um and a site of 0.46 um (see
``doc/template.rst``). The C-element is described with the SET filter in ``doc/set_filter.rst``. Its typical Liberty file is ``lib/brick7__tt_025C_1v80.lib`` and its slow
one ``lib/brick7__ss_100C_1v60.lib``. Every figure below names the run that produced it.

Inverter
--------

``brick7__inv_1`` (Y = !A) is three sites wide, 3.2844 um2. Its nfet is 0.42/0.15 and its pfet two
fingers of 0.6/0.15 that share the drain, sized for equal rise and fall at tt. The balance bench
(``benches/balance.sp``), loaded by four inverters and driven by a ramp of 0.1 ns, gave in
``signoff sim signoff/brick7.toml balance`` on 2026-12-20:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - tt
     - 77.2
     - 77.9
     - 0.87
   * - ss
     - 95.0
     - 117.5
     - 21.2

Buffer and tie cells
--------------------

``brick7__buf_1`` (X = A) is two inverters of ``brick7__inv_1``, 8 sites (8.7584 um2). The balance
bench gave 117.6 ps rise, 121.6 ps fall and 3.3 % at tt, and 168.5 ps, 179.4 ps and 6.3 % at ss
(``signoff run signoff/brick7.toml``, 2026-12-20).

``brick7__tiehi`` (HI = 1) and ``brick7__tielo`` (LO = 0) are 5 sites each (5.474 um2). Each
output reaches its rail through a transistor, never by metal: in tiehi a pfet of 0.6/0.15 from
VPWR drives HI, and an nfet of 0.42/0.15 gated by HI holds the pfet's gate low; tielo is the
mirror image.

Delay cell
----------

``brick7__dly2_1`` and ``brick7__dly2_2`` redraw the bias-starved delay element of "Proposal of
Adaptive Filtering of Transient Pulses for the Protection of Integrated Circuits under Radiation
Effects" (section 3.1, Figure 3.2) with starving legs switched by a 2-bit code, as the digitally
configured element of its section 5.1 does. Y follows A after a delay set by S1 and S0.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - S1
     - S0
     - Legs that drive the inner node
   * - 0
     - 0
     - base, S0 leg and S1 leg (code 0, shortest delay)
   * - 0
     - 1
     - base and S1 leg (code 1)
   * - 1
     - 0
     - base and S0 leg (code 2)
   * - 1
     - 1
     - base alone (code 3, longest delay)

The first stage is three inverting legs on one node, each with its own A-gated transistors. The
base leg is always on and weak, with long channels whose n and p lengths are sized apart. The S0
leg is a tristate inverter: a pfet gated by S0 and an nfet gated by its complement, in series with
the A-gated pair, so it drives only while S0 is 0. The S1 leg is two copies of the S0 leg, gated by
S1. Internal inverters make the complements. A restoring inverter of drive 1 or 2 (the inverter
of ``brick7__inv_1``, once or twice) gives Y, so the output slew does not depend on the code. The
schematics are ``cells/brick7__dly2_1/brick7__dly2_1.spice`` and its drive 2 twin.

Sizes
~~~~~

``python -m char.sizing`` swept the schematic at tt with the bench's load and ramp and chose the
widest span among the sizes whose four codes all kept their rise and fall within 3 %. Its reports
are ``reports/brick7__dly2_1_sizing.txt`` and ``reports/brick7__dly2_2_sizing.txt`` (run of
2026-12-20). Every nfet is 0.42 wide and every pfet of the first stage 0.895, the widest one finger
that the template allows, so the legs are balanced by their lengths.

After extraction the inner node carries more wiring, and the bench on the extracted netlists
(``signoff sim signoff/brick7.toml dly2_1``, 2026-12-20) gave 5.8 % at code 3 for dly2_1 and
6.0 % to 13.2 % at codes 1 to 3 for dly2_2 with the schematic's sizes. The drawn sizes were then
moved by hand (base pfet of dly2_1 from 0.8 to 0.9; leg nfets of dly2_2 from 0.35 to 0.3 and its
base pfet from 1.0 to 1.2), each step checked with the same command, to those below. The schematics carry the drawn sizes.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Length (um)
     - dly2_1 swept
     - dly2_1 drawn
     - dly2_2 swept
     - dly2_2 drawn
   * - leg nfets
     - 0.3
     - 0.3
     - 0.35
     - 0.3
   * - leg pfets
     - 0.15
     - 0.15
     - 0.15
     - 0.15
   * - base nfet
     - 2.0
     - 2.0
     - 3.0
     - 3.0
   * - base pfet
     - 0.8
     - 0.9
     - 1.0
     - 1.2

Layout
~~~~~~

``cells/dly2.py`` places the cell column by column (``cells/columns.py``) on the ``run`` PCell.
A poly licon can only lie from y = 0.845 to 1.015, 0.19 above the nfet diffusion (licon.14) and
0.11 below psdm (licon.9), so every gate contact shares that band. The enable transistors of a
leg are gated by S0 or S1 on the p side and by the complement on the n side, so they cannot share
a poly column, and each takes its own place in the band. Gates of one net are joined by poly
across the band, A runs on met1 at y = 0.85 across the S1 legs, the complements at y = 1.19, and
the inner node at y = 1.87 down to the output gate. The pins (A, S0, S1, Y) are li1 over a
vertical track. dly2_1 is 24 sites (26.275 um2) and dly2_2 28 sites (30.654 um2), far above the
12 um2 goal of the plan: the base nfet alone is 2.0 um (3.0 um) long, because no nfet is narrower
than 0.42, and the split enable columns take 0.48 um of the band each.

Figures
~~~~~~~

From ``build/signoff/brick7/spec/table.md`` of ``signoff run signoff/brick7.toml --only spec``
on 2026-12-20, on the extracted netlists, four brick7 inverter loads, a ramp of 0.1 ns.

.. list-table:: dly2_1
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - Rise tt (ps)
     - Fall tt (ps)
     - Mismatch tt (%)
     - Rise ss (ps)
     - Fall ss (ps)
     - Mismatch ss (%)
   * - 0
     - 154.4
     - 159.0
     - 2.94
     - 234.9
     - 238.3
     - 1.44
   * - 1
     - 188.0
     - 190.5
     - 1.30
     - 292.7
     - 287.5
     - 1.82
   * - 2
     - 270.2
     - 269.6
     - 0.20
     - 435.3
     - 410.4
     - 5.88
   * - 3
     - 726.3
     - 749.0
     - 3.07
     - 1244.9
     - 1164.8
     - 6.65

dly2_1 spans 4.71 at tt and 5.09 at ss (code 3 over code 0), and its smallest step is 20.8 % of
code 0 at tt.

.. list-table:: dly2_2
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - Rise tt (ps)
     - Fall tt (ps)
     - Mismatch tt (%)
     - Rise ss (ps)
     - Fall ss (ps)
     - Mismatch ss (%)
   * - 0
     - 151.9
     - 157.2
     - 3.45
     - 238.7
     - 232.1
     - 2.83
   * - 1
     - 193.4
     - 196.9
     - 1.78
     - 309.0
     - 293.0
     - 5.31
   * - 2
     - 301.2
     - 303.3
     - 0.68
     - 491.3
     - 454.9
     - 7.70
   * - 3
     - 1153.5
     - 1168.7
     - 1.31
     - 1892.2
     - 1802.2
     - 4.88

dly2_2 spans 7.51 at tt and 7.85 at ss, with a smallest step of 26.3 % at tt. Its code 0 is about
as fast as dly2_1's into the same load (151.9 against 154.4 ps rise at tt).

The Liberty files have one A to Y arc for each code, with ``when`` on S1 and S0, and a default
arc equal to code 3, the slowest. S0 and S1 have a capacitance and no arc.

Datasheet
---------

``make compare`` writes ``reports/datasheet.txt`` with ``char/datasheet.py`` from the committed
Liberty files (``make views`` of 2026-12-20), and fails when a fresh run differs from the
committed file; ``tests/test_compare.py`` runs the same comparison. For each cell it gives the
area, the leakage, each pin's function and capacitance, and for each arc the delay, output
transition and energy of each output edge at tt and ss, at 0.1 ns input transition and a load of
four inputs of ``brick7__inv_1``. Energy leaves out the load's C*V^2. The energy of one edge also
holds the charge that the input's driver pushes into VPWR through gate capacitance and takes back
on the other edge, so an edge can read negative (inv_1 falling, -2.22 fJ); only the energy per
cycle is the cell's own, and the datasheet gives it for each input.

The reference point's 0.1 ns is a 20 % to 80 % transition, a full ramp of 0.167 ns, while the
benches ramp from 0 to 100 % in 0.1 ns. The datasheet's delays are therefore longer than the
benches': inv_1 rises in 96.0 ps in the datasheet and 77.2 ps on the balance bench. Read at
0.06 ns, the benches' own transition, the tables give 79.7 ps rise and 86.8 ps fall against the
bench's 77.2 and 77.9 ps; ``tests/test_compare.py`` holds seven such pairs of inv_1, buf_1 and
dly2_1 within 15 %. The falls read 6 % to 13 % slower from the tables than on the benches,
where the load is four gates and not a fixed capacitance.

.. literalinclude:: ../reports/datasheet.txt
   :language: none

brick7 beside the kit
---------------------

``make compare`` also writes ``reports/kit_comparison.txt`` with ``char/compare.py``. It reads
brick7's typical Liberty file and the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib`` and LEF;
nothing of the kit is simulated here, so the kit's figures are its own tables, characterised
with its own benches. The reference point is 0.1 ns input transition and four inputs of each
library's own inv_1 (10.22 fF in brick7, 9.21 fF in the kit). Energy is per cycle: the rise and
fall tables of the arc plus the energy tables of the input pins that switch with it. The kit
splits the load's C*V^2 between its rise table (+1/2) and its fall table (-1/2), and brick7 leaves
it out of both, so only the sum over a cycle compares. Only tt is compared.

The equivalents are those of the plan: inv_1 and buf_1 of the kit; conb_1 for each tie cell,
though conb_1 gives HI and LO in one cell; maj3_1 with X fed back to C for cel2_1, its C input
added to the load; tapvpwrvgnd_1 and fill_1 to fill_8 for the physical cells, from LEF SIZE. For
dly2_1 the kit's set is three delay cells in a chain and mux4_1: the input drives A0 and the
first delay cell, delay cell k drives A(k) and the next one, and code k selects A(k). The delay
cell is the kit's one whose own delay, driving one input like it, lies closest to dly2_1's mean
step from code 0 to code 3 (201.5 ps): clkdlybuf4s18_1 at 207.1 ps. Every cell of the chain
switches on every input edge, so its energy counts all four cells.

.. literalinclude:: ../reports/kit_comparison.txt
   :language: none

What the comparison shows, from the report above (``make compare`` on 2026-12-20):

- The row of 2.38 um against the kit's 2.72 um makes inv_1, the tap and the fill cells 12.5 %
  smaller. inv_1 rises faster than the kit's (96.0 against 109.3 ps) and falls slower (101.7
  against 77.5 ps): brick7 sizes inv_1 for equal edges, the kit's inv_1 falls first.
- buf_1 is 2.3 times the kit's area (8.758 against 3.754 um2) and takes 21.75 against 15.97 fJ a
  cycle: it is two full inv_1 stages where the kit's first stage is small. It is the cell of the
  first release that loses most against the kit.
- The two tie cells take 5.474 um2 each; the kit's conb_1 gives both levels in 3.754 um2.
- cel2_1 is 42 % larger than maj3_1 (14.232 against 10.010 um2) and takes 40.40 against
  28.61 fJ; it rises 10 % slower (253.3 against 230.0 ps) and falls 37 % faster (265.2 against
  420.8 ps).
- dly2_1 takes less than half the area of the kit's set (26.275 against 56.304 um2) and about a
  quarter of its energy (39 to 51 against 196 to 211 fJ), and each code is faster. Its codes are
  not evenly spaced (steps of 34, 81 and 456 ps in rise), where the kit's chain steps by 166 to
  209 ps.
- brick7 leaks much more: inv_1 0.160 against 0.005 nW. The kit's inv_1 has a high-threshold pfet
  (``sky130_fd_pr__pfet_01v8_hvt``), brick7 uses ``sky130_fd_pr__pfet_01v8`` throughout.
