brick7 library
==============

brick7 is a SKY130 standard-cell library on a row of 2.38 um and a site of 0.46 um (Template,
section Row and site). Every pfet is the kit's high-threshold device
``sky130_fd_pr__pfet_01v8_hvt``. Every cell carries an hvtp band (GDS 78/44) across its whole width
from y = 1.07 to the top edge, 0.18 below the lowest pfet diffusion at 1.25 as hvtp.3 requires
(Template, section Wells and implants). The C-element ``brick7__cel2_1`` is 15 sites
(16.42 um2) and is described in SET filter, section C-element.

The Liberty files are ``lib/brick7__tt_025C_1v80.lib``, ``lib/brick7__ss_100C_1v60.lib`` and
``lib/brick7__ff_n40C_1v95.lib`` (Characterisation, section Corners). Every figure below names the
run that produced it.

Inverter
--------

``brick7__inv_1`` (Y = !A) is three sites wide, 3.2844 um2. Its pfet is two fingers of 0.895/0.15
that share the drain, and its nfet is 0.42/0.165. The hvt pfet is weaker than the standard one, so
the pfet fingers are wider and the nfet slightly longer than the minimum to give equal rise and fall
at tt.

Buffers
-------

``brick7__buf_1`` (X = A) and ``brick7__buf_2`` are two inverting stages on one diffusion in each
row. The first stage's drain N and the output X have their own contacts, and the two stages share
a rail contact. ``src/brick7/buffer.py`` draws both cells from the number of first-stage fingers,
the number of output finger pairs and the two nfet lengths. Every pfet is 0.895/0.15 and every nfet
0.42 wide.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 29 29

   * - Cell
     - Sites
     - Area (um2)
     - First stage
     - Output stage
   * - buf_1
     - 4
     - 4.3792
     - one pfet, one nfet of 0.42/0.15
     - two pfets, two nfets of 0.42/0.16
   * - buf_2
     - 8
     - 8.7584
     - two pfets, two nfets of 0.42/0.25
     - four pfets, four nfets of 0.42/0.15

A single pfet finger gives the first stage of buf_1 a slow rise on N, and a second output nfet
makes up for it on the fall of X. The output nfets are 0.16 long, because a column that holds a
0.15 pfet and a 0.165 nfet would put the pfet's edges off the grid. In buf_2 the first stage's
nfets are lengthened to 0.25 to slow the fall on N to the rise of its two pfets. buf_2 drives
twice the output width of buf_1 and is twice its area. Its columns need 7.2 sites, so the cell
takes 8, with the output contact moved onto a vertical track.

Gate contacts can only lie in the band between the diffusions, and A's pad takes the band beside
the first stage. N's n and p contacts are therefore joined on met1 and not by a li1 strap, and a
met1 wire on the track at 1.19 carries N over to its pad, which lies past the last X contact. In
buf_2 the two X contacts are joined by li1 across the band, and the A pad bridges both first-stage
gates under N. A's li1 reaches the nearest vertical track that keeps its met1 landing clear of N's
wire.

The figures below are those of ``signoff sim signoff/brick7.toml balance`` at each corner on the
extracted netlists, in branch buffers at commit 3215dec. The first release's buf_1 took 8 sites
(8.7584 um2) and gave 134.7 and 133.8 ps at tt in the run named under Balance.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 20 25

   * - Cell
     - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - buf_1
     - tt
     - 133.3
     - 134.3
     - 0.72
   * - buf_1
     - ss
     - 194.6
     - 195.2
     - 0.33
   * - buf_1
     - ff
     - 107.3
     - 107.1
     - 0.20
   * - buf_2
     - tt
     - 109.8
     - 112.3
     - 2.26
   * - buf_2
     - ss
     - 160.6
     - 159.7
     - 0.54
   * - buf_2
     - ff
     - 85.5
     - 90.5
     - 5.73

buf_2 is held to the limits of buf_1 by rows of its own in the sign-off configuration, at most 5 %
at tt and 25 % at every corner. buf_1 is 1.17 times the area of the kit's buf_1 (3.754 um2).

Flip-flop
---------

``brick7__dff_1`` is a rising-edge D flip-flop (Q takes D at the rising edge of CLK), master-slave
with transmission gates. It is 18 sites wide, 19.7064 um2, 1.6 % below the kit's
``sky130_fd_sc_hd__dfxtp_1`` (20.02 um2). It has no reset and powers up with Q low in its
Verilog model and in signoff's ``logic`` check (``start`` in ``signoff/brick7.toml``).

.. list-table::
   :header-rows: 1
   :widths: 12 14 44 30

   * - Pin
     - Direction
     - Function
     - Capacitance at tt (fF)
   * - CLK
     - input
     - clock, rising edge
     - 8.01
   * - D
     - input
     - data
     - 7.45
   * - Q
     - output
     - D stored at the last rising edge of CLK
     - -

CLK drives the gates directly beside its inverse CKB, which a two-finger inverter makes. The
master gate passes D to M while CLK is low, and a clocked inverter from MB holds M while CLK is
high. The slave gate passes MB to S while CLK is high, and a clocked inverter from Q holds S while
CLK is low. The output inverter drives Q from S, so Q also feeds the slave's feedback. The
schematic is ``cells/brick7__dff_1/brick7__dff_1.spice``.

.. list-table:: Devices (um)
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - nfet
     - pfet
   * - clock inverter, two fingers
     - 0.42/0.15
     - 0.895/0.15
   * - master and slave gates, master inverter
     - 0.42/0.15
     - 0.895/0.15
   * - clocked feedback, two in series
     - 0.42/0.15
     - 0.43/0.15
   * - output inverter
     - 0.42/0.16
     - 0.895/0.15

Q falls when S rises through the slave gate, whose pfet opens only once CKB has fallen, so the fall
is the slower edge. One output pfet finger and the nfet lengthened to 0.16 balance it at tt. With
two output pfet fingers the schematic rose in 126 ps and fell in 174 ps.

The cell is one diffusion run placed by columns (``src/brick7/columns.py``). Gates of the two
clock phases that differ between the rows sit in columns of their own, and where a gate of CKB
or CLK lies next to one of the same net across a contact, the two share a pad through the band
(``layout.py``). M and S run on the first free met1 track, CLK on the second, CKB on the third,
and MB and Q on the fourth. D and Q lie at the cell's ends off the vertical tracks, and their
pins widen outwards over the next track's access point. The CLK pin is the slave gate's nfet
pad, reaching the fourth track just past the end of MB's wire.

The figures below come from ``signoff sim signoff/brick7.toml balance`` at commit ecc622c on the
extracted netlist, with four brick7 inverter loads and a ramp of 0.1 ns on CLK.

.. list-table:: CLK to Q
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - tt
     - 223.7
     - 223.6
     - 0.06
   * - ss
     - 329.9
     - 362.9
     - 9.52
   * - ff
     - 183.3
     - 158.2
     - 14.64

The setup and hold of the Liberty files (Characterisation, section Setup and hold) at 0.12 ns on
both axes are given below, from ``make char JOBS=2`` on the sources of commit ecc622c. The Verilog model's
``$setuphold`` takes the larger of the two D edges at tt, 154.7 ps and -15.6 ps. The balance bench
does not print a setup or hold yet, so those two rows stand pending.

.. list-table:: Setup and hold (ps), D rising / D falling
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Setup
     - Hold
   * - tt
     - 154.7 / 89.1
     - -15.6 / -25.0
   * - ss
     - 200.0 / 117.2
     - 6.2 / -12.5
   * - ff
     - 129.7 / 85.9
     - -14.1 / -31.2

Balance
-------

The balance bench (``benches/balance.sp``) loads each cell with four brick7 inverters and drives it
with a ramp of 0.1 ns. The figures below come from ``signoff sim signoff/brick7.toml balance`` at
each corner at commit 79cc84e (2026-12-21, extracted netlists). The limits are a mismatch of at
most 5 % at tt, the sizing corner, and at most 25 % at every corner, from the lock for inv_1, buf_1
and cel2_1 and from rows of the project's own for inv_2 and buf_2.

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
     - 133.3
     - 134.3
     - 0.72
   * - buf_1
     - ss
     - 194.6
     - 195.2
     - 0.33
   * - buf_1
     - ff
     - 107.3
     - 107.1
     - 0.20
   * - cel2_1
     - tt
     - 231.4
     - 231.9
     - 0.23
   * - cel2_1
     - ss
     - 378.5
     - 354.1
     - 6.67
   * - cel2_1
     - ff
     - 169.6
     - 175.2
     - 3.22
   * - inv_2
     - tt
     - 61.7
     - 60.7
     - 1.77
   * - inv_2
     - ss
     - 76.4
     - 90.6
     - 16.91
   * - inv_2
     - ff
     - 54.9
     - 46.0
     - 17.62
   * - buf_2
     - tt
     - 109.8
     - 112.3
     - 2.26
   * - buf_2
     - ss
     - 160.6
     - 159.7
     - 0.54
   * - buf_2
     - ff
     - 85.5
     - 90.5
     - 5.73

inv_1 falls more slowly than it rises at ss and more quickly at ff, by about 20 % each way, which
stays within the 25 % limit. cel2_1 was resized for speed after the first release and takes
231.4 ps where it took 299.8 ps at tt (SET filter, section C-element).

Inverter of drive 2
-------------------

``brick7__inv_2`` (Y = !A) is five sites wide, 5.474 um2. Its pfet is four fingers of 0.895/0.15
and its nfet two fingers of 0.42/0.16, which lie under the first two pfet fingers. The gate
contact is placed in the band under the first rail contact, as in inv_1, and poly runs along the
band to all four gates. The two drain contacts are joined on li1 across the band, between the
straps of the rail contacts above and below it, so Y is one li1 pin.

The nfets are 0.16 long where inv_1's is 0.165. The column placement centres every gate on the
0.005 grid, and a length of 0.165 would put the gate's edges off it. Both 0.16 and 0.17 were drawn
and simulated. With 0.17 the mismatch was 0.97 % at tt, 20.99 % at ss and 15.23 % at ff
(``signoff sim signoff/brick7.toml balance`` at each corner on that drawing's extracted netlist,
2026-12-21). 0.16 also stays within 3 % at tt and keeps both other corners near 17 %, further
from their limit, so it was drawn.

The figures below come from ``signoff sim signoff/brick7.toml balance`` at tt, ss and ff on the
extracted cell at commit a559685 (2026-12-21), with the bench and limits of inv_1 (see Balance).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - tt
     - 61.7
     - 60.7
     - 1.77
   * - ss
     - 76.4
     - 90.6
     - 16.91
   * - ff
     - 54.9
     - 46.0
     - 17.62

inv_2 falls more slowly than it rises at ss and more quickly at ff, as inv_1 does, by about 17 %
each way. Into the same four inverters it rises in 61.7 ps at tt, where inv_1 takes 88.6 ps.

The leakage below is ``cell_leakage_power`` of the Liberty that ``make char`` wrote at commit
a559685 (2026-12-21). ``signoff run signoff/brick7.toml --only logic,liberty,arcs`` on that
Liberty passed both cells, and its ``arcs`` check reproduced each leakage state of inv_2 in ngspice.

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
     - 0.004065
     - 0.3099
     - 76.24
   * - buf_1
     - ss
     - 0.004977
     - 2.414
     - 485.1
   * - buf_1
     - ff
     - 0.01373
     - 0.05441
     - 3.964
   * - dly2_1
     - tt
     - 0.006946
     - 0.9049
     - 130.3
   * - dly2_1
     - ss
     - 0.04383
     - 5.59
     - 127.5
   * - dly2_1
     - ff
     - 0.02234
     - 0.1982
     - 8.871
   * - dly2_2
     - tt
     - 0.009648
     - 1.06
     - 109.9
   * - dly2_2
     - ss
     - 0.04587
     - 6.795
     - 148.1
   * - dly2_2
     - ff
     - 0.03149
     - 0.2254
     - 7.157
   * - cel2_1
     - tt
     - 0.007344
     - 0.03438
     - 4.681
   * - cel2_1
     - ss
     - 0.008054
     - 0.3942
     - 48.94
   * - cel2_1
     - ff
     - 0.02277
     - 0.01134
     - 0.4981
   * - inv_2
     - tt
     - 0.005371
     - none
     - none
   * - inv_2
     - ss
     - 0.003942
     - none
     - none
   * - inv_2
     - ff
     - 0.0183
     - none
     - none
   * - buf_2
     - tt
     - 0.008519
     - none
     - none
   * - buf_2
     - ss
     - 0.01386
     - none
     - none
   * - buf_2
     - ff
     - 0.02746
     - none
     - none
   * - tie_1
     - tt
     - 0
     - none
     - none
   * - tie_1
     - ss
     - 2.22e-08
     - none
     - none
   * - tie_1
     - ff
     - 6.765e-08
     - none
     - none

The hvt pfets lower inv_1's leakage 58 times at tt and 496 times at ss, and 3.0 times at ff.
The standard-pfet figures of dly2_1, dly2_2 and cel2_1 are those of the first release's circuits,
which have since been redrawn, so their ratios do not compare the pfets alone. cel2_1 leaks 2.0
times more at ff than the standard-pfet release (0.02277 against 0.01134 nW). Its main nfets are
now 0.15 long, where they were 0.25 in that release, and nfet leakage dominates at ff.
tie_1's figures, below 1e-7 nW, are numerical noise, as were those of tiehi and tielo.
The tap and fill cells have no transistors and state no leakage.

Datasheet
---------

``make compare-report`` writes ``reports/datasheet.txt`` with ``char/datasheet.py`` from the
committed Liberty files at tt, ss and ff, the standard-pfet leakage (see Leakage) and the figures of
the comparison with the kit (see brick7 beside the kit). ``make compare`` fails when a fresh run
differs from the committed report. Characterisation, section The datasheet, describes its lines.

The Liberty part uses a reference point of 0.1 ns input transition and four inputs of
``brick7__inv_1`` (12.38 fF at tt, 12.15 fF at ss, 12.54 fF at ff). Energy leaves out the load's
C*V^2. The energy of one edge also holds the charge that the input's driver pushes into VPWR through
gate capacitance and takes back on the other edge, so an edge can read negative (inv_1 falling,
-2.60 fJ at tt). Only the energy per cycle is the cell's own. The reference point's 0.1 ns is a
20 % to 80 % transition, a full ramp of 0.167 ns, while the benches ramp from 0 to 100 % in 0.1 ns,
so the Liberty delays are longer than the benches'.

``tests/test_compare.py`` reads the Liberty tables at 0.06 ns, the benches' own 20 % to 80 %
transition, and at four inv_1 pin capacitances. It holds ten pairs of rise and fall delays within
15 % of the benches' figures: inv_1 and buf_1 at tt, ss and ff from the sign-off run of commit
8b1ef29, and dly2_1 at code 0 at tt and at code 3 at tt, ss and ff from the run of ``.ci/run`` at commit 86f9120. The buf_1 and dly2_1 pairs pass against the Liberty of commit 86f9120. The three
inv_1 pairs are listed misses, marked as expected to fail (strict), and the bar stays at 15 %.
inv_1's Liberty fall delay read at four pin capacitances is 18 % to 21 % slower than the bench's
fall into four real inverters. A falling inverter input takes 63 % of its charge below VDD/2,
which one capacitance cannot show (Characterisation, section Tables against the benches, gives
the run).

.. literalinclude:: ../reports/datasheet.txt
   :language: none

brick7 beside the kit
---------------------

``make compare`` simulates every brick7 cell beside its nearest kit circuit, both extracted by
``signoff extract``, with the same ramp, load and models at tt, ss and ff. It checks the fresh
figures against ``reports/kit_comparison.txt``, which ``make compare-report`` writes.
Characterisation, section Comparison with the kit, gives the conditions, the pairs and the checks.
The report below was written by ``make compare-report JOBS=2`` from the netlists of the cells of
commit 306b637.

.. literalinclude:: ../reports/kit_comparison.txt
   :language: none

The report shows the following at tt, and ss and ff are in the table.

- inv_1 is 12.5 % smaller than the kit's inv_1, as the row of 2.38 um against 2.72 um gives, and so
  are the tap and fill cells. It rises faster (89.2 against 136.6 ps) and falls more slowly (105.9
  against 71.35 ps), because brick7 sizes inv_1 for equal edges and the kit's inv_1 falls first. It
  takes 2.5 % more energy a cycle (6.609 against 6.447 fJ), and its input is 28 % larger (3.096
  against 2.423 fF). It leaks 1.8 times the kit's at tt and 0.47 times at ss.
- buf_1 is 2.3 times the kit's area and takes 50 % more energy a cycle (26.69 against 17.77 fJ).
  It rises faster (135.2 against 184.9 ps) and falls 2.4 % more slowly (150.7 against 147.2 ps).
- The tie cells take 5.474 um2 each, 46 % more than conb_1, which gives both levels. Both leak
  below the noise floor, and conb_1 holds no transistor.
- cel2_1 is 64 % larger than maj3_1 with X fed back to C. It is faster on both edges (221.5 against
  257.5 ps rising, 240.6 against 430.1 ps falling), takes 19 % more energy a cycle (47.35 against
  39.93 fJ, C's gate counted for maj3_1), and loads A and B 1.7 and 2.3 times as much. Its leakage
  over the six states is within 4 % of maj3_1's at tt.
- dly2_1 is 9 % larger than the chain of three clkdlybuf4s50_1 and mux4_1 and takes 0.32 to 0.69
  times its energy a cycle, the least at code 3. Its delays at codes 1 to 3 lie within 9 % of the
  chain's at tt, except the fall at code 1 (881.9 against 1105 ps), and at code 0 it rises in 613.7 ps where the chain rises in 310.3 ps. Its output
  slews at code 3 are 2.1 to 2.4 times the chain's, and it leaks 0.28 times as much. Beside a single
  dlygate4sd1_1 at code 0 it is 7.0 times the area and takes 2.2 times the delay and 5.1 times the
  energy.
