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
   :widths: 25 25 25 25

   * - Cell
     - tt
     - ss
     - ff
   * - inv_2
     - 0.005371
     - 0.003942
     - 0.01830
   * - tie_1
     - 0
     - 2.220e-08
     - 6.765e-08

inv_2 leaks twice what inv_1 does at tt and ff. At ss its A-low state reads 0.001251 nW against
inv_1's 0.001562 nW. The channels of the two off nfets account for only about 1.3e-4 nW there
(twice one ngspice operating point of a lone 0.42/0.16 nfet at ss and 100 C, drain at 1.6 V), so
other currents set that state and the number of nfets hardly shows. tie_1's figures are numerical noise.

The kit's ``sky130_fd_sc_hd__inv_2`` is three sites on its 2.72 um row, 3.754 um2 (LEF SIZE), so
brick7's inv_2 takes 1.46 times its area. The kit's cell has two hvt pfets of 1.0 and two nfets of
0.65, a width ratio of 1.5. brick7 balances its inverters at tt, which takes a ratio of about 4.3,
and the 2.38 um row allows a pfet finger of at most 0.895, so the four fingers take five sites.

Tie cell of both levels
-----------------------

``brick7__tie_1`` gives HI = 1 and LO = 0 in three sites, 3.2844 um2. A pfet of 0.6/0.15 from VPWR
drives HI and is gated by LO, and an nfet of 0.42/0.15 to VGND drives LO and is gated by HI. Each
output therefore reaches its rail through a transistor, never by metal alone. HI is the pfet's
drain in the left contact column and LO the nfet's drain in the right one. Each gate contact is
placed in the band next to the side edge, under or over the drain that holds it, so HI and LO are
each a straight li1 pin, HI over the vertical track at x = 0.23 and LO over the one at x = 1.15.
The devices are those of the two tie cells of the earlier releases, tiehi and tielo.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Cell
     - Area (um2)
     - Levels
   * - ``brick7__tie_1``
     - 3.2844
     - HI and LO
   * - ``brick7__tiehi`` and ``brick7__tielo`` (earlier releases)
     - 5.474 each, 10.948 together
     - HI, LO
   * - ``sky130_fd_sc_hd__conb_1``
     - 3.7536
     - HI and LO, each through a poly resistor

tie_1 replaces tiehi and tielo in the block, which needs neither of them any more, so both have
been taken out of the library. The flow's tie insertion also uses tie_1 for both levels. Like
them, tie_1 has no timing arc, and signoff's ``logic`` check found HI and LO at their rails
at tt, ss and ff on the extracted cell, in the run on the Liberty of commit a559685 that is named
with inv_2's leakage.

NAND
----

``brick7__nand2_1`` (Y = !(A & B)) is five sites wide, 5.474 um2. Its nfets are two of 0.42/0.15
in series, A next to VGND and B next to Y, and each input has two hvt pfet fingers of 0.565/0.15.
A's fingers lie either side of the VGND contact and B's either side of the stack's drain, and
each pair is joined by poly across the band, with its gate contact on the outer finger. The
middle p drain is strapped on li1 through the band and along the n contact row to the stack's
drain, which makes the Y pin. The two outer p drains are joined to it on met1 along the track at
1.87.

B is the faster input, because the node between the nfets is already low when B switches. The
balance rows are therefore held on A. The bench drives each input in turn with the other held high
and reports the rise, fall and mismatch of whichever input has the larger mean delay. A was the
slower input at every corner, by 3.7 ps at tt.

A single pfet finger of 0.895 for each input was drawn first, in four sites. It balanced at tt
only against nfets of 0.28, and the long stack then gave 0.48 % at tt, 24.79 % at ss and 30.38 %
at ff, so the fast corner failed. Two fingers of 0.55, 0.565 and 0.58 with nfets of 0.15 gave
5.22, 2.62 and 0.14 % at tt, 18.04, 21.36 and 24.48 % at ss and 19.66, 17.86 and 16.13 % at ff.
0.565 is drawn, because it keeps tt within 3 % and both other corners furthest from 25 %. Every
figure is from ``signoff sim signoff/brick7.toml balance`` on the extracted cell, and those below
are of the cell as committed at 171363d (2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Rise (ps)
     - Fall (ps)
     - Mismatch (%)
   * - tt
     - 137.5
     - 133.9
     - 2.62
   * - ss
     - 187.3
     - 232.1
     - 21.36
   * - ff
     - 109.5
     - 91.5
     - 17.86

The NAND falls more slowly than it rises at ss and more quickly at ff, as the inverters do. The
kit's ``sky130_fd_sc_hd__nand2_1`` is 3.754 um2, so brick7's nand2_1 takes 1.46 times its area.
The hvt pfets need about 1.1 um of width for each input against a stack of two 0.42 nfets, which
a single finger of at most 0.895 cannot give.

Delay cell
----------

``brick7__dly2_1`` and ``brick7__dly2_2`` are the bias-starved delay element of "Proposal of
Adaptive Filtering of Transient Pulses for the Protection of Integrated Circuits under Radiation
Effects" (section 3.1, Figure 3.2), with the starving set by a 2-bit code as in the digitally
configured element of its section 5.1. Y follows A after a delay set by S1 and S0. The two drives
differ in their output stage and their limiter lengths. The capacitances below are those of
``reports/datasheet.txt`` at tt (Liberty of commit 9f365c1).

.. list-table::
   :header-rows: 1
   :widths: 12 14 44 30

   * - Pin
     - Direction
     - Function
     - Capacitance (fF), dly2_1 / dly2_2
   * - A
     - input
     - data
     - 11.90 / 11.97
   * - S0
     - input
     - code, low bit
     - 7.37 / 7.42
   * - S1
     - input
     - code, high bit
     - 11.98 / 12.06
   * - Y
     - output
     - A after the delay of the code
     - -

The first stage drives the inner node N through five legs in parallel. Each leg has a pfet and
an nfet gated by A at the rails (the switches) and, between each switch and N, a limiter whose
gate never sees A. The limiter sets the leg's current, and the code turns a leg on or off at the
limiter's gate. Every leg runs from the rail through the switch and the limiter to N, because a
limiter gated at a rail and placed next to the rail holds about half its channel's charge on the
node between the two devices and dumps it onto N (Design review, row 28).

.. list-table:: Legs
   :header-rows: 1
   :widths: 18 30 26 26

   * - Leg
     - On at
     - n limiter gated by
     - p limiter gated by
   * - base
     - every code
     - H
     - L
   * - leg 3, half a
     - S0 = 0 (codes 0 and 2)
     - S0B
     - S0
   * - leg 3, half b
     - S1 = 0 (codes 0 and 1)
     - S1B
     - S1
   * - leg 2
     - S1 = 0 (codes 0 and 1)
     - S1B
     - S1
   * - leg 1
     - S1 = S0 = 0 (code 0)
     - S1B and S0B, two limiters in series
     - S1 and S0, two limiters in series

.. list-table:: Codes
   :header-rows: 1
   :widths: 12 10 10 68

   * - Code
     - S1
     - S0
     - Legs that drive N
   * - 0
     - 0
     - 0
     - base, leg 1, leg 2 and both halves of leg 3 (shortest delay)
   * - 1
     - 0
     - 1
     - base, leg 2 and half b of leg 3
   * - 2
     - 1
     - 0
     - base and half a of leg 3
   * - 3
     - 1
     - 1
     - base alone (longest delay)

The legs are thermometer-coded, so no leg is the increment of two steps (Design review, row 27).
Leg 3 is on unless S1 = S0 = 1. It is drawn as two equal halves with their own switches, one on
while S0 = 0 and the other while S1 = 0, so that each limiter gate takes a single code bit. One
half conducts at codes 1 and 2, and both conduct at code 0. Going from code 3 towards code 0, half
of leg 3 is added at code 2, and leg 2 at code 1, where half b takes the place of the equal half a.
Leg 1 and the second half of leg 3 are added at code 0.

The base leg's limiters are gated by H and L, which reach VPWR and VGND through a transistor each,
as in the tie cells. A diode-connected pfet holds F within a threshold of VPWR, an nfet gated by F
pulls L down, and a pfet gated by L pulls H up. None of the three is gated by its own output, so H
and L come up with the supply, without waiting on leakage (see Power-up). Two internal inverters
make S0B and S1B. A restoring inverter on N gives Y. It is an nfet of 0.42/0.15
and two pfets of 0.895/0.15 in dly2_1, and twice that in dly2_2. Every pfet is the hvt device
0.895 wide, the widest single finger that the template allows, and every nfet is 0.42 wide. The
switches and the devices of the inverters, H and L are 0.15 long, so the legs are set by the
lengths of their limiters alone. The schematics are ``cells/brick7__dly2_1/brick7__dly2_1.spice``
and its drive 2 twin.

Sizes
~~~~~

``python -m char.sizing --drive 1 --drive 2 --targets 615 850 1400 2040`` sizes the limiters on
the extracted cell. For each trial size ``src/brick7/dly2.py`` draws the cell, ``signoff extract``
extracts it, and ngspice runs the extracted netlist at tt with four extracted inv_1 loads and a
ramp of 0.1 ns on A. The targets are the delays of codes 0 to 3. Each leg is sized at the code that
adds it, in the order base leg at code 3, leg 3 at code 2, leg 2 at code 1 and leg 1 at code 0.
The n and p lengths of a leg are bisected together on a 0.01 um grid from 0.15 to 4.0 um, the n
length towards the target on the rise of Y and the p length on its fall. The first pass runs each
leg at its shortest limiters to check that the target can be reached, raises the target to that
delay when it cannot, and then takes 10 steps. The second pass takes 6 steps within a factor of
1.5 of the first pass's lengths. The drawn lengths are exactly those of the script, with no change
by hand. The script writes ``reports/brick7__dly2_1_sizing.txt`` and
``reports/brick7__dly2_2_sizing.txt``, and both report every leg at its target and every code
within 3 % at tt.

.. list-table:: Limiter lengths, n / p (um)
   :header-rows: 1
   :widths: 40 30 30

   * - Leg
     - dly2_1
     - dly2_2
   * - base
     - 3.47 / 0.97
     - 3.42 / 0.91
   * - leg 3, each half
     - 2.71 / 0.73
     - 2.79 / 0.74
   * - leg 2
     - 1.49 / 0.4
     - 1.54 / 0.39
   * - leg 1, each of the two in series
     - 0.38 / 0.15
     - 0.43 / 0.15

Leg 1 sets the shortest delay the cell can have. Its p side is three hvt pfets in series, the
switch and two limiters, and it is the weakest path of the cell. At its shortest limiters leg 1
gave a code 0 of 526 ps rise and 610 ps fall in dly2_1 and 505 and 600 ps in dly2_2 (first pass of
the two reports). The targets were therefore placed around that floor, with uneven steps of 235,
550 and 640 ps that keep the step ratio under 3. Two earlier runs of the script, with targets of
560, 810, 1250 and 1880 ps and of 600, 850, 1350 and 2040 ps, were not taken. Leg 1 could not reach
the code 0 target of 560 ps (it gave 584 ps), and a step ratio of 2.98 left no margin to the limit
of 3. Their lengths are not drawn and only the final reports are committed.

Layout
~~~~~~

``src/brick7/dly2.py`` places the cell column by column (``src/brick7/columns.py``) on the ``run`` PCell. A
poly licon can only lie from y = 0.845 to 1.015, 0.19 above the nfet diffusion (licon.14) and 0.11
below psdm (licon.9), so every gate contact shares that band. From left to right the columns hold
the S0 inverter, half a of leg 3, leg 1, leg 2, half b of leg 3 and the S1 inverter, then the base
leg, the output inverter, and the three devices of H and L at the right end. Each leg's switches and limiters are
gate columns of their own, and the legs meet N at three N contacts. The pins (A, S0, S1, Y) are
li1 over a vertical track.

.. list-table:: met1 tracks
   :header-rows: 1
   :widths: 15 15 70

   * - Net
     - y (um)
     - Reach
   * - S0B, S0
     - 0.51, 1.53
     - left of leg 1, from the S0 inverter to half a of leg 3 and leg 1's first limiters
   * - S1B, S1
     - 1.19, 1.53
     - right of leg 1, from leg 1's second limiters through leg 2 and half b to the S1 inverter
   * - A
     - 0.85
     - every switch column
   * - N
     - 1.87
     - the three N contacts, with li1 through the band on to the output gate, across the
       output's rail contact
   * - H, L
     - 1.53, 0.51
     - from the base leg's limiters to the devices of H and L at the right end
   * - Y
     - 1.87
     - the two output contacts of dly2_2

Each N contact has room beside it (``Spans.room()`` in ``src/brick7/columns.py``), so that N's landing on 1.87
keeps 0.38 between centres from a p limiter's landing on 1.53 in the next column and the two keep
the met1 spacing of 0.14. Without it the landings were 0.11 apart (Design review, row 31). The
diode's F contact and its gate pad are joined on li1.

dly2_1 is 56 sites, 25.76 um wide (61.31 um2), and dly2_2 59 sites, 27.14 um wide (64.59 um2). The
first release's cells were 24 and 28 sites (26.275 and 30.654 um2), so the redrawn cells are 2.3 and
2.1 times larger, and far above the 12 um2 goal of the plan (Design review, row 17). The base nfet
limiter alone is about 3.5 um long, and each leg has its own switch columns.

Figures
~~~~~~~

The figures below come from the signoff run at commit 9f365c1 on eight cores (2026-12-21)
(``signoff run signoff/brick7.toml``), on the extracted netlists with four brick7 inverter loads and
a ramp of 0.1 ns. The limits are a mismatch of at most 5 % at tt and 25 % at every corner, a span
(code 3 over code 0) of at least 3 with a stretch goal of 4.5, a smallest step of at least 15 % of
code 0, and a largest step over the smallest of at most 3.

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
     - 613.1
     - 622.0
     - 1.43
   * - 1
     - tt
     - 848.3
     - 848.8
     - 0.07
   * - 2
     - tt
     - 1393.9
     - 1387.7
     - 0.44
   * - 3
     - tt
     - 2012.1
     - 2054.0
     - 2.06
   * - 0
     - ss
     - 1061.6
     - 955.1
     - 10.56
   * - 1
     - ss
     - 1485.9
     - 1319.0
     - 11.90
   * - 2
     - ss
     - 2448.5
     - 2203.7
     - 10.52
   * - 3
     - ss
     - 3532.0
     - 3213.5
     - 9.44
   * - 0
     - ff
     - 390.1
     - 456.2
     - 15.62
   * - 1
     - ff
     - 524.2
     - 607.3
     - 14.69
   * - 2
     - ff
     - 832.6
     - 959.7
     - 14.18
   * - 3
     - ff
     - 1191.8
     - 1379.3
     - 14.58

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
     - 615.8
     - 613.3
     - 0.41
   * - 1
     - tt
     - 849.0
     - 846.6
     - 0.28
   * - 2
     - tt
     - 1404.5
     - 1399.1
     - 0.39
   * - 3
     - tt
     - 2037.8
     - 2059.8
     - 1.08
   * - 0
     - ss
     - 1077.6
     - 940.0
     - 13.64
   * - 1
     - ss
     - 1495.0
     - 1316.1
     - 12.73
   * - 2
     - ss
     - 2463.9
     - 2216.8
     - 10.56
   * - 3
     - ss
     - 3569.5
     - 3113.4
     - 13.65
   * - 0
     - ff
     - 383.6
     - 448.0
     - 15.48
   * - 1
     - ff
     - 517.5
     - 603.1
     - 15.27
   * - 2
     - ff
     - 834.0
     - 968.8
     - 14.95
   * - 3
     - ff
     - 1204.8
     - 1399.9
     - 14.98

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
     - 3.29
     - 37.4
     - 2.78
   * - dly2_1
     - ss
     - 3.34
     - 39.1
     - 2.66
   * - dly2_1
     - ff
     - 3.04
     - 33.7
     - 2.73
   * - dly2_2
     - tt
     - 3.33
     - 38.0
     - 2.77
   * - dly2_2
     - ss
     - 3.31
     - 39.3
     - 2.52
   * - dly2_2
     - ff
     - 3.13
     - 34.8
     - 2.77

Every dly2 row is met at every corner. The stretch span of 4.5 is not, at 3.04 to 3.34. At ss the
rise is the slower edge by 9.44 to 13.65 %, and at ff the fall by 14.18 to 15.62 %, within the
limit of 25 %.

Against the first release's delay cell with hvt pfets (signoff run of commit c45a995,
2026-12-20), dly2_1's mean delay at tt grew from 192.7 to 617.6 ps at code 0 and from 840.6 to
2033.5 ps at code 3. Its span fell from 4.36 to 3.29 and its step ratio from 13.96 to 2.78. The
cell is about three times slower at code 0, which puts the slower codes out of reach of the SET
filter bench's glitch source (SET filter, section Limits of the glitch source).

Power-up
~~~~~~~~

``benches/powerup.sp`` powers both cells up from 0 V in 1 ns with every node discharged and no
initial condition, at every code, with A held low, or held high with the supply, and moves A 1 us
after the ramp. The code lines are ideal sources at 0 or on the ramping supply; the bench does not
power up the tie cells that give the codes in the block. Each case runs beside the same case started from its operating point, with Y on four brick7
inverters, and ``benches/powerup.py`` reads the waveforms. A case is missed when Y is not on A's
old side as A crosses half the supply, does not cross half the supply in A's direction after it,
or does not end within a tenth of the supply of A's new rail. The rows ``dly2_N_powerup_missed``
(at most 0 of the eight cases of a cell) and ``dly2_N_powerup_shift`` (the greatest change of a
delay against the case started from its operating point, at most 10 %) are judged at -40 and
100 C and at 1.6 and 1.95 V, at each of tt, ss and ff.

In the signoff run at commit 9f365c1 (2026-12-21) no case of either cell was missed at any of the
twelve points. The greatest change of a delay at a point ranged from 0.286 to 0.615 % in dly2_1
(the most at ss, 1.6 V, -40 C) and from 0.292 to 0.616 % in dly2_2 (at ss, 1.6 V, 100 C). The same
bench run at 36 points, -40, 0, 25 and 100 C and 1.6, 1.8 and 1.95 V at each corner (``signoff sim
signoff/brick7.toml powerup --at temp=-40,0,25,100 --at vdd=1.6,1.8,1.95`` at commit 9f365c1),
missed no case and gave the same greatest changes. The delays of the cases started from their
operating point agree with the delay cell's own bench within 3 % at ss, 1.6 V, -40 C, where
dly2_1's fall at code 0 takes about 1.7 times its rise, so a swapped edge shows
(``tests/test_powerup.py``).

Hand check
~~~~~~~~~~

``tests/test_delay_hand.py`` checks the code 3 rise by hand. At code 3 only the base leg pulls N
down, so the delay is C_N x VDD/2 over the base leg's limiter current, plus inv_1's own rise delay
from an input as slow as N. The current is one ngspice operating point of the base leg's switch and
limiter with N held at VDD/2. C_N is the extracted wiring on N, the output gates, and the junctions
and overlaps on N from the kit's tt model cards, plus half the limiter's channel, which is in
triode as N falls. inv_1's delay is read from its typical Liberty table and, past the table's
largest slew of 1 ns, continued along its last two points. With the committed Liberty the test
gives 1771 ps by hand against 1996 ps read from the table at 0.06 ns for dly2_1 (C_N 20.1 fF,
limiter current 14.2 uA), and 1991 ps against 2027 ps for dly2_2. It holds them within a factor
of 1.5.

Liberty and energy
~~~~~~~~~~~~~~~~~~

The Liberty files have one A to Y arc for each code, with ``when`` on S1 and S0, and a default
arc equal to code 3, the slowest. S0 and S1 have a capacitance and no arc. The delay cells settle
for 16 ns per edge in the characteriser (Characterisation, section Method).

The energy per cycle below comes from ``reports/datasheet.txt`` (Liberty of commit 9f365c1) and
leaves out the load's C*V^2. It is largest at code 0, where every leg switches and the long
limiters' channels charge and discharge on every cycle. The first release's dly2_1 took 39.00 fJ at
code 0 and 48.89 fJ at code 3 at tt (Liberty of commit 01b9a22).

.. list-table:: Energy per cycle (fJ), tt / ss / ff
   :header-rows: 1
   :widths: 16 42 42

   * - Code
     - dly2_1
     - dly2_2
   * - 0
     - 200.34 / 160.51 / 230.55
     - 217.37 / 173.72 / 251.16
   * - 1
     - 148.14 / 118.82 / 170.57
     - 164.10 / 130.98 / 190.48
   * - 2
     - 136.67 / 109.25 / 158.11
     - 154.66 / 122.21 / 182.33
   * - 3
     - 94.55 / 75.20 / 110.55
     - 114.56 / 88.56 / 140.23

The leakage of both cells is in the table of the next section.

Leakage
-------

Leakage is ``cell_leakage_power``, the mean over the input states, characterised with
``.option gmin=1e-15`` in the leakage deck. ngspice's default gmin of 1e-12 alone puts
VDD^2 x 1e-12 = 3.24 pW on a node held at 1.8 V, far above the 0.020 pW that the hvt inverter
leaks with A low. ``tests/test_leakage.py`` holds that A-low figure of inv_1 within a factor of 3
of VDD times the off current of its one off nfet (one ngspice operating point of a lone 0.42/0.165
nfet), and under a tenth of the gmin floor.

The hvt figures are those of the Liberty of commit 79cc84e, as ``reports/datasheet.txt`` gives
them, and for dly2_1 and dly2_2 those of the Liberty of commit 9f365c1. inv_2, buf_2 and tie_1 were drawn after the standard-pfet release and have no figure of it,
and buf_1 has been redrawn since, so its ratio does not compare the pfets alone. The standard-pfet figures come from ``make char`` at commit 13bb734,
run with the three corners and gmin 1e-15 on 2026-12-20. The ratio is standard over hvt, as the
datasheet gives it.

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
     - 3.29
     - 37.4
     - 2.78
   * - dly2_1
     - ss
     - 3.34
     - 39.1
     - 2.66
   * - dly2_1
     - ff
     - 3.04
     - 33.7
     - 2.73
   * - dly2_2
     - tt
     - 3.33
     - 38.0
     - 2.77
   * - dly2_2
     - ss
     - 3.31
     - 39.3
     - 2.52
   * - dly2_2
     - ff
     - 3.13
     - 34.8
     - 2.77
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
8b1ef29, and dly2_1 at code 0 at tt and at code 3 at tt, ss and ff from the run of ``.ci/run`` at commit 86f9120. The buf_1 and dly2_1 pairs pass against the Liberty of commit 9f365c1. The three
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
The report below was written by ``make compare-report JOBS=4`` from the netlists of the cells of
commit 9f365c1.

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
  chain's at tt, except the fall at code 1 (881.8 against 1105 ps), and at code 0 it rises in 613.6 ps where the chain rises in 310.3 ps. Its output
  slews at code 3 are 2.1 to 2.4 times the chain's, and it leaks 0.28 times as much. Beside a single
  dlygate4sd1_1 at code 0 it is 7.0 times the area and takes 2.2 times the delay and 5.1 times the
  energy.
