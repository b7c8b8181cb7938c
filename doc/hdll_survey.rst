Survey of sky130_fd_sc_hdll
===========================

The survey runs bricklint on the whole of sky130_fd_sc_hdll, in place under
``$PDK_ROOT/sky130_fd_sc_hdll``, as the survey of sky130_fd_sc_hd runs it on that library. The
library was written without bricklint in view. Its cells share the SKY130 process and the 2.72 um
row on a 0.46 um site with sky130_fd_sc_hd, but they are drawn apart from it, with their own pin
shapes and tap cells. The survey reads the GDS ``gds/sky130_fd_sc_hdll.gds`` and the merged LEF
``lef/sky130_fd_sc_hdll_merged.lef`` and holds them to the rule file
``rules/sky130_fd_sc_hdll.toml``. The library is taken to be its 332 LEF macros.

The library ships no technology LEF, and OpenROAD-flow-scripts has no platform for it here. Every
one of its macros names the site unithd, which is defined in the technology LEF of
sky130_fd_sc_hd. The survey therefore also reads ``techlef/sky130_fd_sc_hd__nom.tlef`` of that
library, and the rule file takes the site, the manufacturing grid and the tracks and widths of
the routing layers from it. All other values were read from the GDS and LEF of
sky130_fd_sc_hdll__inv_1 and sky130_fd_sc_hdll__tapvpwrvgnd_1, and each carries a comment naming
where. They came out equal to those of sky130_fd_sc_hd, except the name of the tap cell.

``make survey`` checks both libraries. For sky130_fd_sc_hdll it runs ``python -m
bricklint.survey`` on the inputs above and passes only when the findings equal
``reports/sky130_fd_sc_hdll.txt``, which ``make survey-report`` writes. The report has the form of
the hd report, one line for each failing cell, check and rule with its first finding. The
evidence quoted below was printed by ``python -m survey.spot_check --drc build/spot_check``, which
reads the library's GDS and LEF with klayout.db and bricklint's LEF reader. It spot-checks these
findings:

* abutment.end.poly, by the poly of every macro near its top and bottom edges and by the kit's DRC
  deck on a placed pair,
* the two GDS top cells with no LEF macro,
* access.min_points of pin X of probe_p_8 and of VPB of clkbuf_1,
* lefgds.size of muxb8to1_4,
* wells.li1 rail edge of a32oi_1, ebufn_1 and o31ai_1,
* lefgds.well of muxb4to1_2 and muxb16to1_2,
* lefgds.pin, for all 262 labels without a pin square,
* wells.psdm edge, by the start of psdm at every side edge.

Cells are named below without their prefix ``sky130_fd_sc_hdll__``.

Verdicts by check
-----------------

No check gave an ERROR on the library, so no ERROR needs a reason.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Check
     - Cells passing
     - Cells failing
   * - ``abutment``
     - 12
     - 320
   * - ``wells``
     - 279
     - 53
   * - ``access``
     - 330
     - 2
   * - ``grid``
     - 327
     - 5
   * - ``lefgds``
     - 195
     - 137

Classes of finding
------------------

The classes are those of the hd survey. A kit defect is a disagreement of the kit's views with
each other or with the process rules. A template difference is a convention of the kit that the
rule file does not describe, with geometry found sound where it was measured. A false alarm is a
finding that bricklint's model of the cell gets wrong.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - Rule
     - Lines
     - Verdict
   * - ``abutment.end.poly``
     - 320
     - Kit defect, in the poly of eight muxb cells
   * - ``lefgds.pin``
     - 131
     - Kit defect in 130 cells (labels off their pin squares). False alarm in probec_p_8.
   * - ``wells.psdm edge``
     - 47
     - Template difference
   * - ``lefgds.well``
     - 8
     - Kit defect
   * - ``grid.height``
     - 4
     - Template difference
   * - ``wells.li1 rail edge``
     - 3
     - Template difference
   * - ``wells.nwell overhang``
     - 3
     - Template difference
   * - ``access.min_points``
     - 2
     - Kit defect
   * - ``library: in the GDS with no LEF macro``
     - 2
     - Kit defect
   * - ``grid.pin horizontal track``
     - 1
     - Kit defect
   * - ``lefgds.size``
     - 1
     - Kit defect
   * - ``wells.nwell outside band``
     - 1
     - Template difference

Of the 523 lines, 464 are kit defects (88.7 %), 58 template differences and 1 a false alarm. The
share is set by the 320 abutment lines, which come from eight cells. Without them, 144 of 203
lines are kit defects, and most of those are labels without pin squares, of the kind found in six
cells of sky130_fd_sc_hd.

abutment.end.poly
-----------------

The muxb cells draw poly closer to their top and bottom edges than half of the poly spacing rule
poly.2 (0.21 um), which every other cell keeps. The spot check measured the distance of each
macro's poly from both edges.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Height (um)
     - Poly from the bottom edge (um)
     - Poly from the top edge (um)
   * - muxb16to1_2, muxb16to1_4, muxb8to1_4
     - 5.44
     - 0.095
     - 0.095
   * - muxb4to1_2, muxb4to1_4, muxb8to1_2
     - 2.72
     - 0.095
     - 0.105
   * - muxb4to1_1, muxb8to1_1
     - 2.72
     - 0.105
     - 0.1

inv_1 and the other cells end their poly 0.105 um from the edge, so a cell placed against one of
these edges meets poly 0.2 um away. The report gives one line for every cell that draws poly,
320 in all, most of them naming muxb16to1_2 as the worst partner, for example "0.2000 from
sky130_fd_sc_hdll__muxb16to1_2 with sky130_fd_sc_hdll__a211o_1 in the row above
sky130_fd_sc_hdll__muxb16to1_2". The 12 cells that pass, the diode, fill and tap cells, draw no
poly. The spot
check placed inv_1 unflipped on top of muxb16to1_2 and ran the kit's KLayout DRC deck with its
front-end checks on the pair. It reported 4 poly.2 errors, and none on a control pair of two
inv_1 mirrored about their shared rail. The muxb cells can therefore not be placed below or above
an ordinary cell without a poly spacing error.

lefgds.pin
----------

130 cells carry labels with no pin square under them, 262 labels in all. xor2_1, for example,
labels A at (1.16, 1.19), while its nearest li1 pin square spans x = 1.175 to 1.345. Every one of
the 262 labels lies on the LEF pin of its name, so the net is clear and only a reader that takes
pins from the pin-purpose layers misses them. This is the minor kit defect found in six cells of
sky130_fd_sc_hd, here in 39 % of the library.

probec_p_8 is the false alarm known from sky130_fd_sc_hd. Its LEF gives VGND and VPWR on met5 only,
and bricklint follows nets through poly, li1 and met1 only, so it cannot see the li1 and met1
rails join the met5 pins ("GDS pin VGND on li1 is not joined to LEF pin VGND (LEF: met5)").

access.min_points and grid.pin horizontal track
-----------------------------------------------

The LEF pin X of probe_p_8 is one met5 rectangle from (1.25, 1.95) to (4.27, 2.16), 0.21 um tall,
while the met5 WIDTH of the technology LEF is 1.6 um, so no met5 wire fits on it in any placement.
The GDS draws the met5 of the pin from (1.25, 0.56) to (4.27, 2.16), and the LEF of
sky130_fd_sc_hd__probe_p_8 gives the pin four ports on met3, met4 and met5. The abstract has lost
all but a sliver of its pin, which is a kit defect. The same pin is the one line of grid.pin
horizontal track.

In clkbuf_1 the LEF pin VPB has DIRECTION INPUT and no USE, so it is read as a signal pin with no
shape on a routing metal ("pin VPB has 0 access points"). It is the only VPB of the library without
USE POWER, and clkbuf_1 has no VNB pin at all, which elsewhere only the three tap cells lack. This
is a kit defect of the LEF.

lefgds.well
-----------

Eight cells fail, all by small disagreements of LEF and GDS, which are minor kit defects.

* clkbuf_1 labels VPB at (1.15, 2.72), 0.015 um left of its nwell pin square, and sedfxbp_1 and
  sedfxbp_2 carry a VNB label with no pwell pin square under it.
* muxb4to1_2, muxb4to1_4, muxb8to1_2, muxb16to1_2 and muxb16to1_4 give VNB a pwell rectangle that
  bridges two p-tap squares past the cell edge, such as x = 6.125 to 6.755 below y = 0, where the
  GDS draws tap and pwell pin squares only at its ends. The part from x = 6.295 to 6.585 lies over
  neither. The spot check found one such piece in muxb4to1_2 and six in muxb16to1_2.

Cell outline
------------

The areaid.sc rectangle of muxb8to1_4 runs from x = -0.01 to 24.83, while its LEF SIZE is 24.84
BY 5.44 with ORIGIN 0 0 ("SIZE 24.84 x 5.44 but the boundary spans (-0.01, 0.0) to (24.83,
5.44)"). Every other cell, muxb8to1_2 among them, draws areaid.sc exactly at its SIZE. The
outline is shifted 0.01 um left, which is a kit defect.

GDS cells with no LEF macro
---------------------------

The GDS has two top cells, sky130_fd_sc_hdll__tap and sky130_fd_sc_hdll__muxb, and neither has a
LEF macro. The first places all 332 library cells and 326 copies of tapvpwrvgnd_1 over 2,094 by
34 um. The second places the twelve mux cells side by side. They are assembly views left in the
released GDS under names of the library's own form, which is a kit defect of the packaging. Every
library cell is reached through them, because bricklint reads the cells by the names of the LEF
macros and not only from the top cells.

Template differences
--------------------

wells.psdm edge (47 cells) is the class found in sky130_fd_sc_hd. The spot check measured where
psdm starts at both side edges of the 311 single-height cells of CLASS CORE.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - psdm starts at y
     - Edges
     - Examples
   * - 1.355
     - 574
     - inv_1 and most other cells
   * - 1.36 to 1.42
     - 16
     - a222oi_1 (1.36), clkmux2_1 (1.415), buf_1 (1.42)
   * - 1.57 to 1.935
     - 30
     - dfrtp_1 (1.685), a21bo_1 (1.725), nand4bb_2 (1.935)
   * - 2.53
     - 2
     - conb_1

grid.height reports muxb16to1_1, _2 and _4 and muxb8to1_4, which are 5.44 um tall on the one-row
site unithd, as the double-height level shifters of sky130_fd_sc_hd are. The LEF names unithd for
them rather than unithddbl. wells.nwell overhang reports nwell 0.325 um past the left edge of
a2bb2oi_2, 0.195 um in a32oi_2 and 0.185 um past the right edge of nand4_4, where the rule file
asks 0.19. or4bb_4 starts its nwell 0.02 um low at the left edge (wells.nwell outside band). In
each case the nwell merges with the neighbour's, which reaches 0.19 um past its own edge.

wells.li1 rail edge reports li1 rails running 0.015 um past the right edge of a32oi_1 and 0.005
and 0.015 um past the left edge of ebufn_1 and o31ai_1. The LEF OBS of each cell reaches exactly as
far (for example x = -0.015 to 2.76 in o31ai_1), the li1 stays within the rail band, and it meets
only the neighbour's rail of the same net.

Faults of bricklint found
-------------------------

Two faults of bricklint were found by the survey and mended before the report was written.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Where
     - Fault
     - Effect on the report
   * - ``abutment``
     - The top edge of every cell was placed against the top edge of a mirrored cell. A cell of
       two rows ends on its VGND rail at the top, so the cell above meets it unflipped. Mended.
     - The 320 lines of abutment.end.poly named a placement that cannot occur. They name the
       real one now, and the count did not change.
   * - ``grid``
     - grid.pin horizontal track held a pin of a two-row cell to the free tracks of the lower row
       alone. Mended.
     - The D pins in the upper row of muxb16to1_1, _2 and _4 and muxb8to1_4 were reported 1.905
       um from the nearest track.

Neither change altered the report of sky130_fd_sc_hd or the lint of brick7.

Benchmark
---------

``make benchmark`` reads and checks both libraries in one run on one core, and times klayout.db
reading each library's GDS and LEF alone as the floor. The technology LEF is read by bricklint
only, since klayout.db does not open a ``.tlef`` file as LEF. The run of 2026-12-21 gave these
figures.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Library
     - Cells
     - klayout.db reading (s)
     - bricklint reading (s)
     - All checks (s)
     - Total (s)
     - Total over floor
   * - sky130_fd_sc_hd
     - 445
     - 0.13
     - 1.3
     - 7.3
     - 8.7
     - 66
   * - sky130_fd_sc_hdll
     - 332
     - 0.08
     - 1.4
     - 5.6
     - 6.9
     - 85

bricklint's reading builds merged regions of every layer of every cell, which klayout.db's own
reading does not. In sky130_fd_sc_hdll, 11 top and bottom edges intrude on the end keep-out, and
the abutment check judged 485,404 of the 12,863,008 end placements after screening.

Not looked at
-------------

The DRC deck was run only on the one placed pair described above. No LVS was run. The implant
edges of sky130_fd_sc_hdll were not placed against each other as those of sky130_fd_sc_hd were,
so wells.psdm edge is classed by its likeness to that library. Layers above met1 were judged only
for the access of pins drawn on them alone. The Liberty, Verilog and CDL views were not opened.
