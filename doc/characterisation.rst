Characterisation
================

The characteriser in ``char/`` writes NLDM Liberty for every brick7 cell at each corner of the
locked limits, from the netlist that ``signoff extract`` writes for the cell
(``build/extracted/NAME.spice``) and the kit's combined model file
(``libs.tech/combined/sky130.lib.spice``) at that corner's section. signoff's ``arcs`` check
simulates the same netlist again, so the tables and the sign-off see one circuit. ``make char``
runs it and writes ``build/lib/``; ``make verilog`` writes the Verilog models to ``build/verilog/``.
``make views`` copies both into the committed ``lib/`` and ``verilog/``.

Method
------

Each cell is described in ``cells/NAME/cell.toml`` by its inputs, outputs, Liberty function and
arcs (related pin, sense and, where the arc is conditional, ``when``). Every arc runs in one
ngspice process over the whole grid, so the models load once an arc. The related pin is a
straight ramp that rises and then falls at each point, the other inputs are held at the levels
that ``when`` names (low otherwise), and the output carries a capacitor of the point's load. The
deck is altered point by point (``alter @vrel[pwl]`` and ``alter cload``) rather than reparsed.
Every ngspice run has its own folder under ``build/char/CORNER/CELL/``, runs on one thread
(``set num_threads=1`` and ``OMP_NUM_THREADS=1``), and the runs share a pool of workers sized by
the number of cores. A measure that ngspice does not give, or gives as no number, stops the run.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Measurement
   * - ``cell_rise``, ``cell_fall``
     - 50 % of the input to 50 % of the output
   * - ``rise_transition``, ``fall_transition``
     - 20 % to 80 % of the output, with ``slew_derate_from_library`` 1, so the table holds the
       measured time itself
   * - input slew
     - a straight ramp whose 20 % to 80 % time is the index, so the ramp is the index over 0.6
   * - ``rise_power``, ``fall_power``
     - energy from the supply over the edge's window, less the leakage measured at the end of the
       window; on a rising output the load's C V\ :sup:`2` is taken out as well, so the sum of a
       rise and a fall is the cell's own energy. An edge whose supply current over the last tenth
       of the window, drawn for the whole window, exceeds 1 % of the arc's charge per cycle has
       not settled, and stops the run
   * - ``rise_capacitance``, ``fall_capacitance``
     - charge into the related pin over its edge, divided by the swing, at slew 0.06 ns and load
       0.004 pF times the drive; ``capacitance`` is their mean
   * - ``leakage_power``
     - DC power from the supply in each input state, with ``when``, at ``gmin`` 1e-15;
       ``cell_leakage_power`` is the mean of the states

Each edge starts from the DC state before it, so inner nodes that a disabled leg leaves floating
hold what leakage gives them, as they do in signoff's own runs. An input without an arc (the code
pins of the delay cell) gets its capacitance from a deck of its own. An arc marked ``default``
is written a second time without ``when``, so the delay cell's default arc equals code 3. A
state-holding cell (the C-element) has a ``statetable`` in ``cell.toml``: its arcs are of one
edge each, every input starts at the related pin's first level, which sets the state, and the
other inputs move to the levels of the arc 1 ns before the edge. Its leakage is written for the
states whose output the inputs decide. The time for an edge to settle is the cell's own
(``settle_ns``, 1 ns unless given) plus three ramps and 150 ns for each pF of load at drive 1.
The delay cells settle for 16 ns (``settle_ns`` in their ``cell.toml``). The redrawn cells take
about 3.5 ns at code 3 at ss, and with 10 ns the settling check stopped ``make char`` there. The
starved inner node of code 3 still drew 6.9e-8 A at the end of the window, 1.0 % of a cycle's
charge. The first release's cells settled for 10 ns. With 4 ns, dly2_2's code 3 at ss had lost
10 fJ of a cycle to the leakage term and read 43.4 fJ, below code 2, which the settling check now
stops.

The leakage deck sets ``gmin`` to 1e-15. ngspice's default of 1e-12 alone puts VDD\ :sup:`2` x
gmin = 3.24 pW on an output held at 1.8 V, while the hvt inverter's A-low state leaks 0.020 pW.
``tests/test_leakage.py`` holds that state of inv_1 in the committed typical Liberty within a
factor of 3 of VDD times the off current of its one off nfet (one ngspice operating point of a
lone 0.42/0.165 nfet at tt).

Every delay and transition table is checked to be monotonic in load before it is written, and a
table that falls anywhere stops the run.

Flip-flops
----------

A flip-flop has an ``[ff]`` table in ``cell.toml`` (``clocked_on``, ``next_state``, the internal
state names and the nets that hold the stored level), an arc of ``type = "rising_edge"`` from the
clock to the output, and a ``[[constraint]]`` of the data pin against the clock. The Liberty file
then holds an ``ff`` group, ``clock : true`` on the clock pin, the CLK to Q arc as
``rising_edge`` and ``non_unate``, and on the data pin a ``setup_rising`` and a ``hold_rising``
group, each with a ``rise_constraint`` and a ``fall_constraint`` table for the two edges of D.

Each point of the CLK to Q grid starts with a setting edge of CLK (ramp 0.05 ns) that stores the
level opposite to the one measured. D then moves while CLK is high, CLK falls, and 1 ns later the
measured edge, with the point's slew, stores the new level. Delay, transition, energy and the
settling check are those of the other arcs, over the measured edge's window. The capacitance of
both inputs comes from decks of their own (see Method), with the other input low.

Leakage is written for every level of CLK and D with either stored level, eight states, whose
``when`` names Q for the stored level. Each state is a copy of the cell on its own supply in one
operating point, with ``.nodeset`` on Q and on the slave's inner net S to hold the level.

Setup and hold
~~~~~~~~~~~~~~

A constraint is the least offset between the 50 % points of D and CLK at which CLK to Q is at most
10 % above its delay at the easy end of the search, and Q ends within 10 % of the level it should
store. Setup moves D before CLK and stores the new level. Hold moves D after CLK, which must store
the level D had, so Q starts at the other level. Every trial stores the starting level with a
setting edge first, as above, and Q carries 0.004 pF.

The search runs from -0.6 ns (hard end) to 1.0 ns (easy end). The easy end gives the reference
delay and must capture D, and the hard end must fail, otherwise the search stops with an error
and returns no value. Ten bisection steps follow, so the result lies at most 1.5625 ps above the
edge. The tables are 3 by 3, with the CLK transition (``index_1``) and the D transition
(``index_2``) at 0.01, 0.12 and 0.5 ns. All 36 points of a corner run together, one ngspice
process for each step.

signoff's ``arcs`` check simulates one point of each table and requires the cell to store the
level at the value and to be disturbed (a glitch, a lost level or over 1 % push-out) 30 % short of
it, so a 10 % push-out lies between the two. ``tests/test_constraint_search.py`` holds the search
to a synthetic flip-flop whose push-out grows by 1 ps for each ps short of a 150 ps edge from a
delay of 200 ps. By hand the setup is then 150 - 0.1 x 200 = 130 ps, and the search must give
130 to 131.6 ps. The test also gives each edge of D a window of its own for setup and hold in
both orders, and fails a search whose interval lies wholly inside or wholly outside the window.

The Verilog model gives the arc as an edge path, ``(posedge CLK => (Q +: D))``, and one
``$setuphold`` with the larger of the two edges' constraints at 0.12 ns on both axes.

Grid
----

Both tables are 7 by 7. ``index_1`` (input transition, ns) is 0.01, 0.03, 0.06, 0.12, 0.25, 0.5
and 1.0 for every cell. ``index_2`` (load, pF) is 0.0005, 0.001, 0.002, 0.004, 0.008, 0.016 and
0.032 for a drive of 1 and scales with the drive in the cell's name. ``max_capacitance`` of an
output is the largest load of its grid.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 15 20 15 20 30

   * - Corner
     - Model section
     - VDD
     - Temperature
     - Liberty
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - ``lib/brick7__tt_025C_1v80.lib``
   * - ss
     - ss
     - 1.60 V
     - 100 C
     - ``lib/brick7__ss_100C_1v60.lib``
   * - ff
     - ff
     - 1.95 V
     - -40 C
     - ``lib/brick7__ff_n40C_1v95.lib``

Tap and fill cells are written with their area and power pins only, and with ``dont_use``.

Verilog models
--------------

``char/verilog.py`` reads ``cells/NAME/function.v`` and the typical Liberty file and writes the
model with a ``specify`` block. Each path delay is the table entry nearest an input transition of
0.1 ns and a load of four inputs of ``brick7__inv_1`` (its ``capacitance`` from the same file), as
a rise and a fall delay in ns. A conditional arc becomes an ``if`` path.

Tables against the benches
--------------------------

``tests/test_compare.py`` reads each Liberty table at 0.06 ns, the 20 % to 80 % time of the
benches' 0.1 ns ramp, and at four ``brick7__inv_1`` pin capacitances, and holds the delay within
15 % of the bench's, where the load is four real inverters. buf_1 and dly2_1 meet it at tt, ss and
ff. inv_1's falls do not: its tables read 18 % to 21 % slower than the bench. A falling inverter
input takes 63 % of its charge below VDD/2, after the delay's threshold, which one pin
capacitance cannot show. The figure is 3.46 of 5.53 fC, from an ngspice run of the extracted
inv_1 at tt with its input ramped from 1.8 V to 0 in 0.2 ns and its output unloaded (2026-12-20;
the deck is not committed). A rising input splits its charge evenly (2.74 and 2.82 fC). The three inv_1 cases stay in the
test as expected failures, and the tables are pessimistic for such a fall.

Comparison with the kit
-----------------------

``char/compare.py`` simulates every brick7 cell beside its nearest circuit of sky130_fd_sc_hd in one
bench, so both are measured with the same models, stimulus and load. The kit's cells are extracted
by ``signoff extract`` with the same recipe as brick7's (``make kit-extract`` writes
``build/extracted/sky130_fd_sc_hd__NAME.spice``). The kit's Liberty is not read. It was not made from
these netlists with the combined models under ``$PDK_ROOT``, so a comparison of the two Liberty
files would carry that difference as well.

Each pair runs in one ngspice process at each corner of the locked limits, one thread each, in a
pool of ``JOBS`` workers. The process holds the brick7 cell and the kit's circuit, each on its own
supply, with one transient for the delays, slews, energy and pin charges and one operating point
for each leakage state. ``make compare`` checks a fresh run against ``reports/kit_comparison.txt``
and ``reports/datasheet.txt``, and ``make compare-report`` rewrites both. ``make compare-report JOBS=2`` with 7
pairs at three corners took 76 s and 90 s in two runs on two cores of a shared machine.

.. list-table:: Conditions of both cells of a pair
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Value
   * - Input
     - a straight ramp from 0 to VDD in 0.1 ns on every input, as on the balance bench
   * - Load
     - 12.4 fF on the output, four inputs of brick7__inv_1 at tt
   * - Netlists
     - ``signoff extract``, C only, for both libraries
   * - Corners
     - tt, ss and ff of the locked limits (see Corners)

.. list-table:: Figures
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Measurement
   * - Area
     - LEF SIZE, the sum of the cells for a kit circuit of several cells
   * - Rise and fall delay
     - 50 % of the input to 50 % of the output
   * - Rise and fall slew
     - 20 % to 80 % of the output
   * - Energy per cycle
     - the supply's charge times VDD over one input cycle (an output rise and fall), less
       C\ :sub:`load` VDD\ :sup:`2`
   * - Leakage
     - DC supply power at ``gmin`` 1e-15, the mean over every state the cell can hold
   * - Input capacitance
     - charge into the pin over each of its edges, divided by VDD, the mean of its edges

Every window must settle by the rule of the characteriser (Method), and a delay or slew must fall
within its own window. A measure that ngspice does not give stops the run.

The pairs are listed in ``char/pairs.toml``. A kit circuit is a list of instances whose nets carry
brick7's pin names, so a new cell is paired by one line. The list follows.

.. list-table:: Pairs
   :header-rows: 1
   :widths: 20 80

   * - brick7
     - Kit circuit
   * - inv_1
     - inv_1
   * - buf_1
     - buf_1
   * - inv_2
     - inv_2
   * - buf_2
     - buf_2
   * - tie_1
     - conb_1, which gives HI and LO in one cell
   * - cel2_1
     - maj3_1 with X fed back to C
   * - dly2_1
     - dlygate4sd1_1, against code 0 only
   * - dly2_1
     - three clkdlybuf4s50_1 in a chain and mux4_1, at codes 0 to 3
   * - tap_1, fill_1 to fill_8
     - tapvpwrvgnd_1, fill_1 to fill_8, area only

In the delay chain the input drives A0 and the first delay cell, delay cell k drives A(k) and the
next one, and code k (S1 S0) selects A(k). clkdlybuf4s50_1 was chosen from the kit's Liberty as the delay
cell whose own delay lies closest to dly2_1's mean step from code 0 to code 3. In the bench the chain
steps by 475 ps a code at tt and dly2_1 by 471 ps, as means of rise and fall. Every cell of the chain switches on every input
edge, so its energy counts all four cells.

The cycle of a cell that holds its state moves its other inputs between the edges. cel2_1's cycle
raises B, then A (Y rises), lowers B, then A (Y falls). Its energy holds B's edges too. maj3_1 drives
its own C through X, so the charge of C's gate is drawn from the kit's supply and counted. The held
states are simulated as separate copies of both circuits, each set by ``.nodeset`` on the output.
A copy whose output is more than 10 % of the swing from its rail stops the run. cel2_1 and maj3_1 are
therefore averaged over six states, and dly2_1 over each code with A low and high. The kit side
averages over its own distinct states, which for dlygate4sd1_1 are two.

The bench is checked at one point by ``tests/test_compare_bench.py``. inv_1 at tt with the 12.4 fF
load draws 46.8 fJ from its supply in one cycle. (C\ :sub:`load` + C\ :sub:`out`) VDD\ :sup:`2`
gives 44.9 fJ, where C\ :sub:`out` is 1.47 fF, the extracted capacitors on Y and its drain junctions
and overlaps at zero bias from the tt model cards. The bar is 25 %. With four brick7__inv_1 as
the load instead, the bench gives inv_1 88.57 ps rising and 87.95 ps falling, and
``signoff sim signoff/brick7.toml balance --corner tt`` at commit 306b637 gave 88.58 and 87.99 ps.
The bar is 0.3 %, below the 0.7 % between rise and fall, so a swapped edge also fails.

The datasheet
~~~~~~~~~~~~~

``char/datasheet.py`` writes ``reports/datasheet.txt`` from the committed Liberty files at tt, ss
and ff and from the figures of the comparison (``build/compare/figures.json``). For each cell it
gives the area, the leakage beside the standard-pfet release's, each pin's function and capacitance,
and each arc's delay, transition and energy at 0.1 ns input transition and four inputs of inv_1. It
then gives, for each kit circuit the cell is paired with, each figure of the comparison as better
or worse than the kit by the percentage of the ratio. Less is better for every figure. A verdict
that is the same at every corner is given once. A leakage at or below 1e-6 nW on either side is
noise.

Delay cell sizing
-----------------

``char/sizing.py`` sizes the limiters of the delay cell on its extracted layout, with the same
model file as the characteriser. Each trial size is drawn by ``src/brick7/dly2.py``, extracted by
``signoff extract`` in a folder of its own under ``build/sizing/``, and run at tt with four
extracted inv_1 loads (``build/extracted/brick7__inv_1.spice``, so ``make extract`` must have run)
and a ramp of 0.1 ns on A. The drives run in parallel, one process each, and every ngspice run
uses one thread. The script writes ``reports/brick7__dly2_N_sizing.txt`` with every trial, the
chosen lengths and their delays at tt, ss and ff. It exits with 1 when a leg misses its target or
a code is out of balance at tt by more than 3 %, 2 points inside the limit of 5 %, and with 2 when
a run fails. The method, the targets and the runs are in Library, section Delay cell. The first
release's sizing swept the schematic instead, and its sizes were moved by hand after extraction.

Run time
--------

With the redrawn delay cells, which settle for 16 ns, ``make char verilog`` took 413 s in
``.ci/run`` on two cores at commit 86f9120 (2026-12-21), and the whole of ``.ci/run`` 848 s. On 8
workers ``python -m char.run`` printed 119 s for the same cells. CI prints the time of every step
on every landing.
