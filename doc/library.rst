brick7 library
==============

brick7 is a SKY130 standard-cell library on a row of 2.38 um and a site of 0.46 um (Template,
section Row and site). Every pfet is the kit's high-threshold device
``sky130_fd_pr__pfet_01v8_hvt``. Every cell carries an hvtp band (GDS 78/44) across its whole width
from y = 1.07 to the top edge, 0.18 below the lowest pfet diffusion at 1.25 as hvtp.3 requires
(Template, section Wells and implants). The C-element is described in SET filter, section
C-element.

The Liberty files are ``lib/brick7__tt_025C_1v80.lib``, ``lib/brick7__ss_100C_1v60.lib`` and
``lib/brick7__ff_n40C_1v95.lib`` (Characterisation, section Corners). Every figure below names the
run that produced it.

Inverter
--------

``brick7__inv_1`` (Y = !A) is three sites wide, 3.2844 um2. Its pfet is two fingers of 0.895/0.15
that share the drain, and its nfet is 0.42/0.165. The hvt pfet is weaker than the standard one, so
the pfet fingers are wider and the nfet slightly longer than the minimum to give equal rise and fall
at tt.

Buffer and tie cells
--------------------

``brick7__buf_1`` (X = A) is two inverting stages, 8 sites (8.7584 um2). Each stage is an nfet of
0.42/0.15 and two pfet fingers of 0.895/0.15.

``brick7__tiehi`` (HI = 1) and ``brick7__tielo`` (LO = 0) are 5 sites each (5.474 um2). Each
output reaches its rail through a transistor and not by metal. In tiehi a pfet of 0.6/0.15 from
VPWR drives HI, and an nfet of 0.42/0.15 gated by HI holds the pfet's gate low. tielo is the mirror
image. Their sizes are those of the standard-pfet release, because a tie cell has no timing to
balance.

Balance
-------

The balance bench (``benches/balance.sp``) loads each cell with four brick7 inverters and drives it
with a ramp of 0.1 ns. The figures below come from ``.ci/run`` at commit 8b1ef29 on two cores,
2026-12-20 (``signoff run signoff/brick7.toml``, extracted netlists). The limits are a mismatch of
at most 5 % at tt, the sizing corner, and at most 25 % at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 20 25

   * - Cell
     - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - inv_1
     - tt
     - 88.6
     - 88.0
     - 0.68
   * - inv_1
     - ss
     - 111.9
     - 137.2
     - 20.30
   * - inv_1
     - ff
     - 80.0
     - 65.2
     - 20.41
   * - buf_1
     - tt
     - 134.7
     - 133.8
     - 0.66
   * - buf_1
     - ss
     - 199.0
     - 199.9
     - 0.44
   * - buf_1
     - ff
     - 107.7
     - 102.5
     - 5.03
   * - cel2_1
     - tt
     - 299.8
     - 297.3
     - 0.81
   * - cel2_1
     - ss
     - 485.8
     - 458.7
     - 5.75
   * - cel2_1
     - ff
     - 213.6
     - 223.2
     - 4.38

inv_1 falls more slowly than it rises at ss and more quickly at ff, by about 20 % each way, which
stays within the 25 % limit.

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
S1. Internal inverters make the complements. A restoring inverter gives Y, so the output slew does
not depend on the code. It is an nfet of 0.42/0.15 and two pfet fingers of 0.6/0.15 in dly2_1, and
twice that in dly2_2. The schematics are ``cells/brick7__dly2_1/brick7__dly2_1.spice`` and its
drive 2 twin.

Sizes
~~~~~

Every pfet of the cell is hvt, drawn in the sizes of the standard-pfet release. The plan redraws
the delay cell with limiters and thermometer legs, so the present one was not resized. Every nfet
is 0.42 wide and every pfet of the first stage 0.895, the widest one finger that the template
allows, so the legs are balanced by their lengths.

The standard-pfet sizes were reached in two steps. ``python -m char.sizing`` swept the schematic at
tt with the bench's load and ramp and chose the widest span among the sizes whose four codes all
kept their rise and fall within 3 %. After extraction the drawn sizes were moved by hand to balance
the extracted cell: the base pfet of dly2_1 from 0.8 to 0.9, and in dly2_2 the leg nfets from 0.35
to 0.3 and the base pfet from 1.0 to 1.2.

At commit 8b1ef29 ``char/sizing.py`` sweeps the hvt circuit with the new inv_1 as its load, and its
two reports were rewritten by that sweep. For dly2_1 no size kept every code within 3 %, and the
sweep chose the smallest worst mismatch, 6.46, 3.86, 1.70 and 5.32 % at codes 0 to 3 with a span
of 4.25. For dly2_2 it chose the widest span within 3 %, 4.39, with 0.78, 0.96, 2.00 and 2.26 %.
The drawn sizes do not follow either sweep.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Length (um)
     - dly2_1 hvt sweep
     - dly2_1 drawn
     - dly2_2 hvt sweep
     - dly2_2 drawn
   * - leg nfets
     - 0.25
     - 0.3
     - 0.3
     - 0.3
   * - leg pfets
     - 0.15
     - 0.15
     - 0.15
     - 0.15
   * - base nfet
     - 2.5
     - 2.0
     - 2.0
     - 3.0
   * - base pfet
     - 1.0
     - 0.9
     - 0.7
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
12 um2 goal of the plan. The base nfet alone is 2.0 um (3.0 um) long, because no nfet is narrower
than 0.42, and the split enable columns take 0.48 um of the band each.

Figures
~~~~~~~

The figures below come from ``.ci/run`` at commit 8b1ef29 on two cores, 2026-12-20 (``signoff run
signoff/brick7.toml``), on the extracted netlists with four brick7 inverter loads and a ramp of
0.1 ns. The limits are a mismatch of at most 5 % at tt and 25 % at every corner, a span (code 3
over code 0) of at least 3 with a goal of 4.5, a smallest step of at least 15 % of code 0, and a
largest step over the smallest of at most 3.

.. list-table:: dly2_1
   :header-rows: 1
   :widths: 15 15 20 20 30

   * - Code
     - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - 0
     - tt
     - 198.9
     - 186.4
     - 6.52
   * - 1
     - tt
     - 237.3
     - 222.3
     - 6.53
   * - 2
     - tt
     - 330.1
     - 314.8
     - 4.73
   * - 3
     - tt
     - 850.2
     - 831.0
     - 2.27
   * - 0
     - ss
     - 310.7
     - 290.7
     - 6.64
   * - 1
     - ss
     - 379.2
     - 349.6
     - 8.11
   * - 2
     - ss
     - 544.2
     - 501.2
     - 8.21
   * - 3
     - ss
     - 1477.7
     - 1358.1
     - 8.43
   * - 0
     - ff
     - 142.8
     - 137.3
     - 3.94
   * - 1
     - ff
     - 165.8
     - 162.4
     - 2.12
   * - 2
     - ff
     - 221.5
     - 225.9
     - 1.97
   * - 3
     - ff
     - 516.7
     - 555.8
     - 7.28

.. list-table:: dly2_2
   :header-rows: 1
   :widths: 15 15 20 20 30

   * - Code
     - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - 0
     - tt
     - 182.8
     - 189.6
     - 3.67
   * - 1
     - tt
     - 230.8
     - 236.9
     - 2.59
   * - 2
     - tt
     - 352.7
     - 365.3
     - 3.53
   * - 3
     - tt
     - 1306.8
     - 1329.9
     - 1.75
   * - 0
     - ss
     - 295.9
     - 295.3
     - 0.19
   * - 1
     - ss
     - 379.7
     - 371.8
     - 2.10
   * - 2
     - ss
     - 589.7
     - 578.8
     - 1.86
   * - 3
     - ss
     - 2172.2
     - 2168.8
     - 0.16
   * - 0
     - ff
     - 126.0
     - 139.8
     - 10.42
   * - 1
     - ff
     - 155.7
     - 173.4
     - 10.76
   * - 2
     - ff
     - 230.6
     - 263.6
     - 13.37
   * - 3
     - ff
     - 794.3
     - 878.4
     - 10.05

.. list-table:: Spacing of the codes
   :header-rows: 1
   :widths: 15 15 20 25 25

   * - Cell
     - Corner
     - Span
     - Smallest step (% of code 0)
     - Largest step over smallest
   * - dly2_1
     - tt
     - 4.36
     - 19.3
     - 13.96
   * - dly2_1
     - ss
     - 4.72
     - 21.2
     - 14.05
   * - dly2_1
     - ff
     - 3.83
     - 17.2
     - 12.98
   * - dly2_2
     - tt
     - 7.08
     - 25.6
     - 20.13
   * - dly2_2
     - ss
     - 7.34
     - 27.1
     - 19.80
   * - dly2_2
     - ff
     - 6.29
     - 23.8
     - 18.63

dly2_1 misses the 5 % limit at tt at codes 0 and 1 (6.52 and 6.53 %), and both cells miss the step
ratio limit of 3 at every corner. With binary-weighted legs the S0 leg makes two of the three
steps, so the largest step is many times the smallest. These rows stand in ``signoff/pending``
until the redrawn cell replaces this one. dly2_1's span meets the limit of 3 and falls short of
the goal of 4.5 at tt and ff. Every other row is met.

The Liberty files have one A to Y arc for each code, with ``when`` on S1 and S0, and a default
arc equal to code 3, the slowest. S0 and S1 have a capacitance and no arc. The delay cells are
given 10 ns per edge to settle, because at ss the starved inner node of dly2_2's code 3 still drew
about 1.45 uA after 4 ns. The characteriser fails any edge whose supply current has not settled by
the end of its window, that is, when the current over the last tenth of the window, drawn for the
whole window, exceeds 1 % of the arc's charge per cycle. With the former 4 ns window 10 fJ of a
cycle was subtracted as leakage, and dly2_2's code 3 energy at ss read 43.4 fJ, below code 2. It
reads 52.1 fJ in the Liberty of commit 01b9a22.

Leakage
-------

Leakage is ``cell_leakage_power``, the mean over the input states, characterised with
``.option gmin=1e-15`` in the leakage deck. ngspice's default gmin of 1e-12 alone puts
VDD^2 x 1e-12 = 3.24 pW on a node held at 1.8 V, far above the 0.020 pW that the hvt inverter
leaks with A low. ``tests/test_leakage.py`` holds that A-low figure of inv_1 within a factor of 3
of VDD times the off current of its one off nfet (one ngspice operating point of a lone 0.42/0.165
nfet), and under a tenth of the gmin floor.

The hvt figures are those of the Liberty of commit 01b9a22 (``make views``, 2026-12-20). The
standard-pfet figures come from ``make char`` at commit 13bb734, run with the three corners and
gmin 1e-15 on 2026-12-20. The ratio is standard over hvt, as the datasheet gives it.

.. list-table:: Leakage (nW)
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Cell
     - Corner
     - hvt pfets
     - Standard pfets
     - Ratio
   * - inv_1
     - tt
     - 0.002682
     - 0.155
     - 57.78
   * - inv_1
     - ss
     - 0.00243
     - 1.206
     - 496.2
   * - inv_1
     - ff
     - 0.009148
     - 0.0272
     - 2.974
   * - buf_1
     - tt
     - 0.005403
     - 0.3099
     - 57.36
   * - buf_1
     - ss
     - 0.007634
     - 2.414
     - 316.3
   * - buf_1
     - ff
     - 0.0183
     - 0.05441
     - 2.974
   * - dly2_1
     - tt
     - 0.01044
     - 0.9049
     - 86.68
   * - dly2_1
     - ss
     - 0.0261
     - 5.59
     - 214.2
   * - dly2_1
     - ff
     - 0.03164
     - 0.1982
     - 6.263
   * - dly2_2
     - tt
     - 0.0129
     - 1.06
     - 82.15
   * - dly2_2
     - ss
     - 0.02711
     - 6.795
     - 250.6
   * - dly2_2
     - ff
     - 0.03845
     - 0.2254
     - 5.862
   * - cel2_1
     - tt
     - 0.007279
     - 0.03438
     - 4.722
   * - cel2_1
     - ss
     - 0.008184
     - 0.3942
     - 48.17
   * - cel2_1
     - ff
     - 0.01801
     - 0.01134
     - 0.63
   * - tiehi
     - tt
     - 0
     - 2.498e-08
     - noise
   * - tiehi
     - ss
     - -1.11e-08
     - 1.11e-08
     - noise
   * - tiehi
     - ff
     - 6.765e-08
     - 6.765e-08
     - noise
   * - tielo
     - tt
     - -2.576e-08
     - 7.806e-10
     - noise
   * - tielo
     - ss
     - 3.192e-08
     - 2.359e-08
     - noise
   * - tielo
     - ff
     - 6.258e-08
     - 7.442e-08
     - noise

The hvt pfets lower inv_1's leakage 58 times at tt and 496 times at ss, and 3.0 times at ff.
cel2_1 leaks 1.6 times more at ff than before. Its main nfets were shortened from 0.25 to 0.2 in
the same change, and nfet leakage dominates at ff, so its comparison is not of the pfets alone.
The tie cells' figures, of either sign and below 1e-7 nW, are numerical noise in both releases.
The tap and fill cells have no transistors and state no leakage.

Datasheet
---------

``make compare-report`` writes ``reports/datasheet.txt`` with ``char/datasheet.py`` from the
committed Liberty files at tt, ss and ff and from the standard-pfet leakage (see Leakage).
``make compare`` and ``tests/test_compare.py`` fail when a fresh run differs from the committed
report. The report below was written on 2026-12-20 from the Liberty of commit 01b9a22
(``make views`` and ``make compare-report``).

For each cell the datasheet gives the area, the leakage at each corner beside the standard-pfet
figure, each pin's function and capacitance, and for each arc the delay, output transition and
energy of each output edge. The reference point is an input transition of 0.1 ns and a load of
four inputs of ``brick7__inv_1`` (12.38 fF at tt, 12.15 fF at ss, 12.54 fF at ff). Energy leaves
out the load's C*V^2. The energy of one edge also holds the charge that the input's driver pushes
into VPWR through gate capacitance and takes back on the other edge, so an edge can read negative
(inv_1 falling, -2.60 fJ at tt). Only the energy per cycle is the cell's own, and the datasheet
gives it for each input.

The reference point's 0.1 ns is a 20 % to 80 % transition, a full ramp of 0.167 ns, while the
benches ramp from 0 to 100 % in 0.1 ns. The datasheet's delays are therefore longer than the
benches'. At tt inv_1 rises in 107.7 ps in the datasheet (Liberty of commit 01b9a22) and in
88.6 ps on the balance bench (sign-off run of commit 8b1ef29).

``tests/test_compare.py`` reads the Liberty tables at 0.06 ns, the benches' own 20 % to 80 %
transition, and at four inv_1 pin capacitances. It holds ten pairs of rise and fall delays within
15 % of the figures of the sign-off run of commit 8b1ef29: inv_1 and buf_1 at tt, ss and ff, and
dly2_1 at code 0 at tt and at code 3 at tt, ss and ff. The buf_1 and dly2_1 pairs pass. The three
inv_1 pairs are listed misses, marked as expected to fail (strict), and the bar stays at 15 %.
inv_1's Liberty fall delay read at four pin capacitances is 18 % to 21 % slower than the bench's
fall into four real inverters. A falling inverter input takes 63 % of its charge below VDD/2,
which one capacitance cannot show (Characterisation, section Tables against the benches, gives
the run).

.. literalinclude:: ../reports/datasheet.txt
   :language: none

brick7 beside the kit
---------------------

``make compare-report`` also writes ``reports/kit_comparison.txt`` with ``char/compare.py``, and
``make compare`` checks it. It reads brick7's typical Liberty file and the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib`` and LEF. Nothing of the kit is simulated here, so the kit's
figures are its own tables, characterised with its own benches. The reference point is 0.1 ns
input transition and four inputs of each library's own inv_1 (12.38 fF in brick7, 9.21 fF in the
kit). Energy is per cycle: the rise and fall tables of the arc plus the energy tables of the input
pins that switch with it. The kit splits the load's C*V^2 between its rise table (+1/2) and its
fall table (-1/2), and brick7 leaves it out of both, so only the sum over a cycle compares. Only tt
is compared.

The equivalents are those of the plan: inv_1 and buf_1 of the kit, conb_1 for each tie cell
(though conb_1 gives HI and LO in one cell), maj3_1 with X fed back to C for cel2_1 with its C
input added to the load, and tapvpwrvgnd_1 and fill_1 to fill_8 for the physical cells, from LEF
SIZE. For dly2_1 the kit's set is three delay cells in a chain and mux4_1. The input drives A0 and
the first delay cell, delay cell k drives A(k) and the next one, and code k selects A(k). The delay
cell is the kit's one whose own delay, driving one input like it, lies closest to dly2_1's mean
step from code 0 to code 3 (228.9 ps), which is dlymetal6s4s_1 at 225.0 ps. Every cell of the
chain switches on every input edge, so its energy counts all four cells.

.. literalinclude:: ../reports/kit_comparison.txt
   :language: none

The report above (``make compare-report`` on 2026-12-20, Liberty of commit 01b9a22) shows the
following.

- The row of 2.38 um against the kit's 2.72 um makes inv_1, the tap and the fill cells 12.5 %
  smaller. inv_1 rises slightly faster than the kit's (107.7 against 109.3 ps) and falls more slowly
  (120.6 against 77.5 ps), because brick7 sizes inv_1 for equal edges and the kit's inv_1 falls
  first. It takes 6.23 against 5.47 fJ a cycle.
- buf_1 is 2.3 times the kit's area (8.758 against 3.754 um2) and takes 26.16 against 15.97 fJ a
  cycle. It is two full stages where the kit's first stage is small, and it is the cell of the
  first release that loses most against the kit.
- The two tie cells take 5.474 um2 each. The kit's conb_1 gives both levels in 3.754 um2.
- cel2_1 is 42 % larger than maj3_1 (14.232 against 10.010 um2) and takes 39.89 against
  28.61 fJ. It rises more slowly (299.9 against 230.0 ps) and falls faster (325.3 against
  420.8 ps).
- dly2_1 takes less than half the area of the kit's set (26.275 against 63.811 um2) and 39.00 to
  48.89 fJ against 243.62 to 258.88 fJ. Its codes 0 to 2 are faster on both edges. Its code 3
  rises more slowly than the kit's set (852.9 against 806.2 ps) and falls faster (949.2 against
  1275.5 ps). Its codes are not evenly spaced (rise steps of 38, 91 and 514 ps), where the kit's
  set steps by 159 to 263 ps in rise and fall.
- With hvt pfets inv_1 leaks less than the kit's inv_1 (0.003 against 0.005 nW), and so do dly2_1
  against the kit's set (0.010 against 0.050 nW) and the tie cells against conb_1. buf_1 (0.005
  against 0.001 nW) and cel2_1 (0.007 against 0.002 nW) leak more than their equivalents.
