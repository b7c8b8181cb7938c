brick7 library
==============

brick7 is a SKY130 standard-cell library on a row of 2.38 um and a site of 0.46 um (see
``doc/template.rst``). Its typical Liberty file is ``lib/brick7__tt_025C_1v80.lib`` and its slow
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
that the template allows, so the legs are balanced by the nfet lengths.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - dly2_1
     - dly2_2
   * - leg nfets, length
     - 0.3
     - 0.35
   * - leg pfets, length
     - 0.15
     - 0.15
   * - base nfet, length
     - 2.0
     - 3.0
   * - base pfet, length
     - 0.8
     - 1.0
   * - schematic span (code 3 over code 0)
     - 3.98
     - 5.88
   * - schematic smallest step (% of code 0)
     - 20.4
     - 27.0
   * - schematic worst mismatch at tt (%)
     - 2.8
     - 2.0

These are schematic figures only. The cells have no layout yet, so they have no extracted
figures, no Liberty and no sign-off, and their rows stand in ``signoff/pending``. The benches
``benches/dly2_1.sp`` and ``benches/dly2_2.sp`` were run once by hand on the schematic of
dly2_1 with the extracted inv_1 as load (tt, 1.8 V), which gave a span of 3.83 and a smallest step of
19.3 %.

Layout constraints found
~~~~~~~~~~~~~~~~~~~~~~~~

A layout plan on the template, worked out column by column but not drawn, showed why the cell
will be far above the 12 um2 goal of its plan:

- A poly licon can only lie from y = 0.845 to 1.015, 0.19 above the nfet diffusion (licon.14)
  and 0.11 below psdm (licon.9). The enable transistors of a leg are gated by S0 on the p side and
  by its complement on the n side, so their gates cannot share a poly column. Each such split
  column needs its own place in that band, 0.48 um of pitch for two pads of other nets.
- The base nfet alone is 2.0 um long (3.0 in dly2_2), because no nfet may be narrower than 0.42.
- The plan placed 25 columns in 10.3 um, 23 sites or about 25 um2 for dly2_1, and left four
  nets (A, the inner node, S1 and its complement) crossing the same stretch of the band, which
  two met1 tracks there cannot carry without poly bridges.
