DCO ring
========

The digitally controlled oscillator is a ring of ``brick7__nand2_1`` and four ``brick7__dly2_1``
cells. EN drives input A of the NAND, the Y of the fourth delay cell drives its input B, and the
NAND's output drives the first delay cell. Only the NAND inverts, so the ring oscillates while EN
is 1, with a period of twice the sum of the five stage delays. While EN is 0 the NAND's output is
held high and every node of the ring rests high. A ``brick7__buf_1`` on the fourth stage's output
drives the DCO output, so that a probe or a port never loads the ring.

The ring is closed on input B because B is the nfet next to Y in the NAND's stack and is the faster
input (Library, section NAND). EN only moves at start-up.

Code word
---------

Each delay cell takes its own two code bits, so the code word is 8 bits wide. In the routed block
the word is the input port ``code[7:0]``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Stage
     - S0
     - S1
     - Ring node driven
   * - 1
     - ``code[0]``
     - ``code[1]``
     - ``ring[1]``
   * - 2
     - ``code[2]``
     - ``code[3]``
     - ``ring[2]``
   * - 3
     - ``code[4]``
     - ``code[5]``
     - ``ring[3]``
   * - 4
     - ``code[6]``
     - ``code[7]``
     - ``ring[4]``, which also drives B of the NAND and the output buffer

The NAND drives ``ring[0]``. A higher code slows its stage (Library, section Delay cell), so the
frequency falls as the word steps through the thermometer sequence below, in which one stage at
a time moves up by one code, the first stage first.

Frequency against setting
-------------------------

``benches/dco.sp`` runs the 13 settings of the sequence in one ngspice process. For each setting
it raises EN at 1 ns, lets two periods pass and takes the mean of the next four, from the third to
the seventh rising edge of the output at VDD/2. Each setting's window is 12 periods of the one
before, so a setting that is more than about 1.5 times slower than the one before it fails the
run. The figures below are those of the signoff run at commit 9f365c1 on eight cores (2026-12-21),
on the extracted netlists.

.. list-table:: Frequency (MHz)
   :header-rows: 1
   :widths: 12 22 18 16 16 16

   * - Setting
     - Stage codes 1 to 4
     - ``code[7:0]``
     - tt
     - ss
     - ff
   * - 0
     - 0 0 0 0
     - 00000000
     - 193.7
     - 116.0
     - 287.8
   * - 1
     - 1 0 0 0
     - 00000001
     - 177.6
     - 106.1
     - 265.7
   * - 2
     - 1 1 0 0
     - 00000101
     - 163.9
     - 97.8
     - 246.8
   * - 3
     - 1 1 1 0
     - 00010101
     - 152.2
     - 90.6
     - 230.3
   * - 4
     - 1 1 1 1
     - 01010101
     - 142.4
     - 84.7
     - 216.5
   * - 5
     - 2 1 1 1
     - 01010110
     - 123.2
     - 73.1
     - 189.2
   * - 6
     - 2 2 1 1
     - 01011010
     - 108.5
     - 64.2
     - 167.8
   * - 7
     - 2 2 2 1
     - 01101010
     - 96.9
     - 57.3
     - 150.8
   * - 8
     - 2 2 2 2
     - 10101010
     - 87.9
     - 51.9
     - 137.4
   * - 9
     - 3 2 2 2
     - 10101011
     - 78.8
     - 46.4
     - 124.0
   * - 10
     - 3 3 2 2
     - 10101111
     - 71.4
     - 42.0
     - 112.9
   * - 11
     - 3 3 3 2
     - 10111111
     - 65.3
     - 38.3
     - 103.7
   * - 12
     - 3 3 3 3
     - 11111111
     - 60.3
     - 35.3
     - 96.0

The bench prints the period of each setting (``period_ns_sK``) and the figures below. The range is
the fastest frequency of the sequence over the slowest, the step the largest change of period
between neighbouring settings as a share of the shorter of the two, and a reversal a setting whose
period is not longer than the one before it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``range``
     - at least 3
     - 3.213
     - 3.286
     - 2.998
   * - ``step_max_pct``
     - at most 30
     - 15.60
     - 15.90
     - 14.46
   * - ``reversals``
     - at most 0
     - 0
     - 0
     - 0
   * - ``start_ns``
     - none
     - 8.95
     - 14.73
     - 5.96

The largest step is the one from setting 4 to 5, where the first stage goes from code 1 to code 2,
the largest step of the delay cell itself. The range misses its limit at ff by 0.002. It is bound
by the delay cell's own span at ff (3.04 into four inverters, Library, section Delay cell), which
the NAND's delay and the code-independent part of each stage lower further. Three changes of the
circuit were simulated at ff with the same bench (``signoff sim`` on a copy of the bench in
``build/``, extracted netlists of commit df55b62):

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Ring
     - Range at ff
   * - dly2_2 as the fourth stage, which drives the NAND and the output buffer
     - 3.018
   * - dly2_2 in all four stages
     - 3.109
   * - four dly2_1, output buffer on the second stage instead of the fourth
     - 3.004

Each of them meets the row at ff, by 0.1 to 3.6 %, but leaves the ring of four dly2_1 with its
output on the last stage that the architecture sets, so none was taken and they were not run at
tt and ss. The row stands open in the pending list with these values.

Start-up
--------

With EN at 0 the ring rests with every node high, which is also the DC operating point each
setting's transient starts from. When EN rises, the NAND pulls ``ring[0]`` low and the edge runs
once around the ring before the first rise of the output. ``start_ns`` is the time from EN
crossing VDD/2 to the output's first fall below 10 % of VDD, the latest of the 13 settings, which
is setting 12 at every corner. A setting whose output never makes that edge, or makes fewer than
seven rising edges in its window, stops the run with a message, so no figure is printed and every
row of the bench fails. ``tests/test_dco.py`` runs the ring with EN held at 0 and with a window too
short for setting 12, and both must stop.

Hand check
----------

The period is checked by hand as 2 (3 d + d_4 + d_nand). d is the mean delay of a dly2_1 driving
the A input of another dly2_1, d_4 that of a dly2_1 driving the NAND's B input and a buf_1, and
d_nand the mean delay of the NAND from B into a dly2_1, each from a ramp of 0.1 ns as in the
delay cell and balance benches. ``tests/test_dco.py`` measures the three on the extracted netlists
at tt and holds the bench's own ring to them within 15 % at settings 0 and 12. At commit df55b62
it gave:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Setting
     - Ring (ns)
     - Hand (ns)
     - Difference (%)
   * - 0
     - 5.164
     - 5.081
     - 1.6
   * - 12
     - 16.599
     - 16.237
     - 2.2

Routed ring
-----------

The DCO is placed and routed in the block (Routed block). The flow's RC extraction writes the
wire capacitance of every net into ``6_final.spef`` under ``build/block/results/``.
``benches/dco_routed.py`` reads the five ring nets from it, adds each net's total, coupling
included, as a capacitor to ground on that node of the bench's own ring, and simulates the period
at settings 0 and 12 at tt with and without the wires. The wire resistance (14 to 48 ohm a net) is
left out. A net that is missing, a garbled line or a total that does not agree with its entries
stops the script. ``make block`` and then ``python3 benches/dco_routed.py --spef
build/block/results/brick7/brick7_block/base/6_final.spef`` at commit 33178a3 on two cores gave:

.. list-table:: Wire capacitance
   :header-rows: 1
   :widths: 40 60

   * - Net
     - Capacitance (fF)
   * - ``ring[0]``
     - 2.282
   * - ``ring[1]``
     - 2.668
   * - ``ring[2]``
     - 1.826
   * - ``ring[3]``
     - 1.321
   * - ``ring[4]``
     - 0.865

.. list-table:: Period at tt
   :header-rows: 1
   :widths: 25 25 25 25

   * - Setting
     - Bench (ns)
     - Routed (ns)
     - Difference (%)
   * - 0
     - 5.164
     - 5.348
     - 3.56
   * - 12
     - 16.599
     - 16.899
     - 1.81

The script's bench periods equal those of the signoff run above. The routed ring must stay within
15 % of the bench, and the script exits 1 when it does not.
