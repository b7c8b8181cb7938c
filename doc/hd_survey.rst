Survey of sky130_fd_sc_hd
=========================

The survey runs bricklint on the whole of the kit's standard-cell library sky130_fd_sc_hd, in
place under ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd``. It reads the GDS
``gds/sky130_fd_sc_hd.gds``, the two LEF files ``lef/sky130_fd_sc_hd.lef`` and
``lef/sky130_ef_sc_hd.lef``, and the technology LEF ``techlef/sky130_fd_sc_hd__nom.tlef``, which
alone defines the sites unithd and unithddbl, and holds them to the rule file
``rules/sky130_fd_sc_hd.toml``. Without the technology LEF, grid.site would report all 445 cells,
because no LEF given would define their site. That
rule file is the kit's template as bricklint reads it. Each of its values carries a comment that
names where it was read, which is the kit's technology LEF, the track definition of the flow, or
the GDS and LEF of sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__tapvpwrvgnd_1. The library is taken
to be its 445 LEF macros. A GDS cell without a macro, or a macro without a GDS cell, is reported
as a finding of its own. The checks are described in the bricklint manual, section Checks.

``make survey`` runs ``python -m bricklint.survey`` on these inputs and passes only when the fresh
findings equal the committed report ``reports/sky130_fd_sc_hd.txt``. That report was written by
``make survey-report``, the same command with ``--write``, on 2026-12-21. It holds one line for
each failing cell, check and rule, with the first finding and the number of further ones, and
ends with the number of cells for each rule. ``make survey`` also compares the access check pin by
pin with OpenROAD's pin access, as described under access below.

``make benchmark`` timed the whole survey on one core on 2026-12-21, in the run that also timed
sky130_fd_sc_hdll. Reading took 1.3 s, where klayout.db alone reads the GDS and LEF in 0.13 s,
and all checks 7.3 s, 8.7 s in all, at a peak memory of 159 MB. The abutment check placed 792,100
ordered side placements and 20,372,100 top and bottom placements. No edge intruded on its
keep-out, so no pair was left to judge after screening. ``make survey`` also surveys
sky130_fd_sc_hdll, which has a document of its own.

Below, cells of sky130_fd_sc_hd are named without their prefix ``sky130_fd_sc_hd__``, and cells of
sky130_ef_sc_hd keep their full name.

Verdicts by check
-----------------

No check gave an ERROR. The rule ``lefgds.obs`` found nothing, so every li1 and met1 drawing of
the kit lies under an OBS or a pin of its LEF.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Check
     - Cells passing
     - Cells failing
   * - ``abutment``
     - 445
     - 0
   * - ``wells``
     - 350
     - 95
   * - ``access``
     - 445
     - 0
   * - ``grid``
     - 427
     - 18
   * - ``lefgds``
     - 436
     - 9

Classes of finding
------------------

Each line of the report is one cell, check and rule. A line is one of three kinds.

* Kit defect. The kit's own views disagree with each other or with the process grid.
* Template difference. The kit follows a convention that the rule file does not describe, and
  its geometry was found sound where it was measured.
* False alarm. The check reports something that is not wrong in the kit, because bricklint's
  model of it falls short.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - Rule
     - Lines
     - Verdict
   * - ``wells.psdm edge``
     - 92
     - Template difference
   * - ``grid.pin vertical track``
     - 14
     - Template difference
   * - ``grid.height``
     - 7
     - Template difference
   * - ``lefgds.pin``
     - 7
     - Kit defect in 6 cells (labels off their pin squares). False alarm in probec_p_8.
   * - ``wells.nsdm edge``
     - 6
     - Template difference
   * - ``wells.psdm in nsdm band``
     - 6
     - Template difference
   * - ``wells.psdm outside band``
     - 6
     - Template difference
   * - ``wells.nsdm in psdm band``
     - 4
     - Template difference
   * - ``wells.nsdm outside band``
     - 4
     - Template difference
   * - ``grid.site``
     - 4
     - Template difference
   * - ``wells.nwell overhang``
     - 3
     - Template difference
   * - ``lefgds.well``
     - 2
     - Kit defect
   * - ``wells.met1 rail edge``
     - 1
     - Template difference
   * - ``grid.vertex``
     - 1
     - Kit defect, on a pin-purpose layer only
   * - ``library: in the GDS with no LEF macro``
     - 1
     - Kit defect

Of the 158 lines, 10 are kit defects (6.3 %), 147 template differences and 1 a false alarm. In
the report before this one, written on 2026-12-20 with the earlier pin and access models, 722
lines were FAIL lines. 445 of them were lefgds.pin lines and 109 access lines, all but a few of
which were false alarms. The count of defect lines did not change, and the share went from 1.4 %
to 6.3 %. The template differences would disappear with a rule file that let psdm start
anywhere above 1.355 um and that knew the double-height site, neither of which the rule file can
yet say.

Method
------

The report gives only the first finding of each line. Every finding was therefore collected
again by running the checks through bricklint's own ``run_checks`` on the same inputs, in
scratch scripts outside the project. The kit's GDS and LEF were read with bricklint's reader
(``read_library``) under the survey's rule file, and the GDS was also read directly with
klayout.db to see its cell hierarchy. The measurements described in the sections below were made
with klayout.db on the regions that reader gives. Process rules quoted below are those of the
kit's main KLayout DRC deck, and layer names those of the kit's KLayout layer properties.

lefgds.pin
----------

The kit marks each pin in its GDS with small pin-purpose squares on li1 (67/16) and met1 (68/16),
0.17 um square in most cells, placed under the labels. In inv_1, pin A is marked by one square
from (0.36, 1.105) to (0.53, 1.275), while its LEF pin is the whole li1 shape from (0.32, 1.075)
to (0.65, 1.315). The check therefore holds each LEF pin to the drawn metal of its net, which is
the poly, li1 and met1 joined through licon and mcon that carries a label of the pin's name. Each
pin square must lie on the LEF pin of its name. A pin square whose LEF pin has no shape on its
layer must lie on a net that reaches the LEF pin's shapes, which is how the kit gives RESET_B of
dfrtp_1, SET_B of dfstp_1 and CLK of dlclkp_1 (labelled on li1, with LEF ports on the met1 above,
joined by mcons). Poly is part of the net because a31oi_2 draws pin A1 as two li1 islands joined
only through their gate poly, and the LEF pin covers both. Two labels on one net are reported,
with poly left out of that test, because conb_1 ties HI and LO to the rails through poly
resistors.

With this model no LEF pin of the kit reaches off the drawn metal of its net, and every pin
square lies on its LEF pin. The 7 cells of the class fail for two reasons.

Six cells label a pin where no pin square lies, which is a minor kit defect. In and2b_2, five of
its eight li1 labels (A_N at (0.23, 0.85) and (0.23, 1.19), B at (2.095, 1.87), X at (2.555, 0.51)
and (2.555, 1.87)) have no square, and each of its pins has one square under another label. In
dfbbp_1 the RESET_B label at (9.43, 1.19) lies 0.04 um left of its square, which spans x = 9.47 to
9.64. fah_1, fahcin_1 and fahcon_1 have a met1 label B with no met1 square under it. In xor3_4
the met1 labels VGND at (0.22, 0) and VPWR at (0.23, 2.72) lie 0.015 and 0.005 um left of their
squares, which start at x = 0.235. All of these labels lie on the metal of their LEF pin, so the
net they name is clear. Only a reader that takes pins from the pin-purpose layers misses them.

probec_p_8 is a false alarm. Its LEF gives VGND and VPWR on met3 to met5 only, while its GDS
labels and marks them on the li1 and met1 rails, which met2 and vias join to those upper pins at
the cell's right end. bricklint follows nets through li1 and met1 only, so it cannot see the
join and reports the four pin squares as "not joined to LEF pin VGND (LEF: met3, met4, met5)".

macro_sparecell is the only cell of the GDS with child cells. bricklint's reader takes labels and
pin-purpose shapes from a cell's own shapes only, while the drawing layers are flattened, so the
labels of its children are not read as pins of the macro. It passes.

lefgds.well
-----------

The well pins are held to the wells. Every LEF shape on ``lef.nwell`` (nwell) must lie on the
GDS nwell, and every shape on ``lef.pwell`` (pwell) on the cell outside nwell or on a pwell pin
square (122/16), which the kit draws under the VNB label where the p-tap meets the rail. Each
labelled well pin square must lie on the LEF pin of its name on that layer. In inv_1 the LEF gives
VPB as the nwell rectangle from (-0.19, 1.305) to (1.57, 2.91), exactly the drawn nwell, and VNB
as three rectangles over the nfet region and the tap square. Two cells fail.

The second pwell pin square of a2111oi_1, under its VNB label at (2.06, 0.018), spans y = -0.067
to 0.103, off the 0.005 um grid (see grid.vertex). Its lower 0.002 um lies outside the LEF pin VNB,
which starts at y = -0.065, over 0.00034 um2. sdfrbp_1 carries a second VPB and VNB label at
x = 11.715 with no pin square under either. Both are minor kit defects, of the same kind as the
labels of lefgds.pin.

Cell outline
------------

Every one of the 446 GDS cells draws the standard-cell area layer 81/4 (areaid.sc), and in all
445 cells with a macro it is exactly the rectangle of the LEF SIZE, the double-height cells
included. The rule file takes its outline from that layer. Layer 236/0, which inv_1 also draws,
is missing in twelve cells (the fill and tap cells and probec_p_8) and covers only the lower row
of the seven double-height level shifters. With 236/0 as the outline, the report of 2026-12-20
gave 19 lefgds.size lines, none of them a defect.

grid.height and grid.site
-------------------------

The seven lpflow_lsbuf isowell level shifters are two rows tall, with a SIZE height of 5.44 um.
The rule file knows only the one-row site unithd, so grid.height reports each of them ("SIZE
height 5.44 um differs from the site height of 2.72 um"). Four of them,
lpflow_lsbuf_lh_hl_isowell_tap_1 and _2 and lpflow_lsbuf_lh_isowell_tap_1 and _2, name the site
unithddbl, which the kit's technology LEF defines as 0.46 by 5.44 with SYMMETRY Y and CLASS CORE.
grid.site reports these four ("SITE unithddbl, the template's site is unithd"). Both classes are
template differences, because the rule file has no site for double-height cells.

The other three, lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4 and
lpflow_lsbuf_lh_isowell_tap_4, name SITE unithd with a height of 5.44. That disagrees with the
kit's own site definitions and with the other four, and is an inconsistency of the kit's LEF.
grid.site does not report it, because it holds the name and the definition of the site to the rule
file, and the definition of unithd agrees with it. Only grid.height compares SIZE with the site.

access and grid.pin vertical track
----------------------------------

The access check counts access points as OpenROAD's detailed router generates them (see Access
points in the bricklint manual). A li1 pin is reached through an mcon whose met1 landing lies on a
free met1 track, and the cut may lie on a vertical track, midway between two, at the centre of the
pin or where it just fits at the pin's edge. A met1 pin is reached on the met1 tracks, and a pin on
an upper metal alone on that metal's tracks. Every one of the 1,765 signal pins has an access point
in all four placements, so the check passes all 445 cells. The earlier model, which put the cut
only where a vertical track crosses a free met1 track, failed 181 pins in 109 cells, among them
the X pins of probe_p_8 and probec_p_8, which lie on met2 to met5 alone.

``make survey-access`` gives a second opinion. The script ``survey/pin_access.tcl`` places every
CORE macro of the flow's sky130hd platform once in each orientation its SYMMETRY allows (N and FN
in R0 rows, FS and S in flipped rows, four empty sites apart), runs OpenROAD's ``pin_access`` on
one thread with met1 to met5 as routing layers, and writes the number of access points of each
signal pin in each placement to ``reports/sky130_fd_sc_hd_pin_access.txt``. The run of 2026-12-21
with OpenROAD 26Q2 took 16 minutes on one core with jemalloc preloaded and 30 minutes without, so
CI does not run it. A second run in check mode reproduced the report exactly. It placed 445 cells
in 1,780 placements, and every one of the 7,064 pin placements had at least one access point.
``sky130_ef_sc_hd__decap_12`` is of CLASS BLOCK in the platform's LEF and was not placed, and
``sky130_ef_sc_hd__fakediode_2`` is in the platform's LEF but not in the kit's files surveyed.

``make survey`` compares the two pin by pin with ``survey/compare_access.py`` and passes only when
the result equals ``reports/sky130_fd_sc_hd_access_agreement.txt``. A pin counts as reached when
bricklint finds at least ``access.min_points`` points and OpenROAD at least one. For a pin on tracks
that are not a whole number of sites, bricklint's least count over the site offsets is used.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Pin placements compared
     - 7,060
   * - reached by both
     - 7,060
   * - reached by bricklint only
     - 0
   * - reached by OpenROAD only
     - 0
   * - bricklint's count equal to OpenROAD's
     - 1,142
   * - bricklint's count above OpenROAD's
     - 4,904
   * - bricklint's count below OpenROAD's
     - 1,014

The two agree on every pin placement, so no disagreement is listed. The counts differ because
the router stops generating points once it has three of the lowest cost that lie apart, which is
why no OpenROAD count is below 3, and because bricklint does not try met1 off its tracks. OpenROAD
counts 1,766 signal pins, one more than bricklint, because it also places
sky130_ef_sc_hd__fakediode_2. Since every kit pin is reached by both, the comparison cannot
show whether bricklint would miss an unreachable pin of the kit. The planted fault
``pin_no_access`` of brick7 (see the bricklint manual) is such a pin, and bricklint fails it, but
it was not run through OpenROAD.

grid.pin vertical track reports 27 pins in 14 cells that no vertical track crosses, for example pin
D of edfxbp_1 at 0.085 um from the nearest. The rule file asks each pin to be crossed by a
vertical track, which brick7 keeps and the kit does not, so the class is a template difference.
Both bricklint and OpenROAD reach each of these pins off the vertical tracks.

wells.psdm edge
---------------

The rule file reads the core edge profile from inv_1, with nsdm from -0.19 to 1.015 and psdm from
1.355 to 2.91 and no implant between. The side edges of the 433 single-height cells outside the
welltap class were measured in a strip 0.005 um wide at each edge. At all 866 edges nsdm spans
exactly -0.19 to 1.015 and psdm ends at 2.91. The start of psdm varies, as the table shows, and
the band without implant between nsdm and psdm varies with it. The five single-height tap cells
show the tap profile and pass. Both profiles also name the kit's hvtp band, from 1.25 to the top
edge. Every one of the 445 cells carries it as one band across its whole width (1.25 to 4.19 in
the seven double-height cells), so it adds no finding, and the report did not change when it was
added on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - psdm starts at y
     - Edges
     - Examples
   * - 1.355
     - 752
     - inv_1 and most other cells
   * - 1.36 to 1.485
     - 48
     - a222oi_1 (1.36), buf_1 (1.42), the decap cells and sky130_ef_sc_hd__fill_12 (1.485)
   * - 1.57 to 1.725
     - 60
     - left edge of the latches and flip-flops such as dfxtp_1 (1.685), mux4_2 (1.715),
       a21bo_1 (1.725)
   * - 1.865 to 2.53
     - 6
     - a2bb2o_1 (1.865), and2_0 (1.91), conb_1 (2.53)

87 single-height cells have an edge where psdm starts above 1.355, and with five of the
double-height level shifters they make up the 92 cells of the class. The report gives "psdm stops
0.945 um short of the left edge from y 1.355 to 1.725 um" for a21bo_1 and "no psdm at the left edge
from y 1.355 to 1.485 um" for sky130_ef_sc_hd__decap_12.

The abutment check holds no keep-out for nsdm, psdm or nwell, so whether the varying edges abut
cleanly was measured separately. The 890 side edges of the library give 60 distinct strips,
reaching 1.2 um into the cell and 0.4 um out of it, 54 of one row and 6 of two rows. Every pair
of strips was placed edge to edge, which covers each cell in either orientation on either side of
the seam (1,830 pairs). A double-height strip was placed against a column of two copies of one
single-height strip, the upper copy flipped. The merged nsdm, psdm and nwell were checked near the
seam for width, for space between polygons and for notches, at 0.38 um for nsdm and psdm
(nsdm.1, psdm.1, n/psdm.1), 0.84 um for nwell width (nwell.1) and 1.27 um for nwell space
(nwell.2a), and nsdm was checked for overlap with psdm. No pair gave an error at the seam. The
same test reported a space of 0.1 um when a gap of 0.1 um was put into a seam. The class is a
template difference. A core profile in which psdm may start anywhere above 1.355, at a width of
at least 0.38 um, would describe the kit.

Double-height level shifters
----------------------------

The classes wells.nsdm edge (6 cells), wells.psdm in nsdm band (6), wells.psdm outside band (6),
wells.nsdm in psdm band (4), wells.nsdm outside band (4) and wells.nwell overhang (3) all come from
the seven isowell level shifters, named here without their prefix ``lpflow_lsbuf_``. Six of them are
of CLASS CORE WELLTAP, so the wells check expects the tap profile of tapvpwrvgnd_1 at both edges,
in both rows, the upper row flipped. Their upper row shows that profile at both edges. Their lower
row shows the p-tap band at its foot and then psdm from 1.355 to 2.91, where the tap profile wants
nsdm from 1.395 to 2.53. This holds at both edges of the _1 cells and at the left edge of the _2
and _4 cells. For lh_isowell_tap_1 the report gives "no nsdm at the left edge from y 1.395 to 2.53
um" and "psdm inside a nsdm band reaches the left edge from y 1.395 to 2.53 um". In the _2 and _4
cells the right edge of the lower row is wholly core, with nsdm from -0.19 to 1.015 ("nsdm inside
an psdm band reaches the right edge from y 0.19 to 0.975 um"). The rule file has two edge profiles
and picks one for each cell from its LEF class, while these cells mix core and tap row by row. The
abutment measurement of the previous section includes their edges and found no error, so these
classes are template differences. The seventh cell, lh_isowell_4, is of CLASS CORE and follows the
core profile over both rows, except that psdm ends at 4.015 instead of 4.085 at its right edge
("psdm stops 1.635 um short of the right edge from y 4.015 to 4.085 um"). It is one of the five
double-height cells of wells.psdm edge.

lh_hl_isowell_tap_4, lh_isowell_4 and lh_isowell_tap_4 end their nwell 0.045 um past the right edge,
where the rule file wants 0.19 ("nwell overhang past the right edge is 0.045 um from y 1.305 to
4.135 um, 0.19 um needed"). The wells check finds nwell exactly 0.19 um past every other side edge
of the library, so the neighbour's nwell overlaps this one and the two merge. The abutment
measurement found no nwell width or space error at these edges either, and the class is a template
difference.

wells.met1 rail edge
--------------------

probec_p_8 takes its VGND and VPWR rails up to pins on met3 to met5 at its right end. Its met1
rails carry a tab 0.26 um tall (y = -0.13 to 0.13 and 2.59 to 2.85) that runs 0.32 um past the
right edge, under a met2 patch from x = 5.135 to 5.905. The LEF draws the same tab as met1 OBS and
lists VGND and VPWR on met3 to met5 only. The tab stays inside the 0.48 um rail band and meets
only the neighbour's rail of the same net. LEF and GDS agree on it, so it is part of the probe
cell's design and a template difference. The cell's met4 and met5 shapes reach further, up to 1.26
um past its left edge and 1.155 um past its right edge. No bricklint check looks at layers above
met1, and these shapes were not judged.

grid.vertex
-----------

The GDS of a2111oi_1 draws a second pwell pin square (122/16, pwell.pin) under its VNB label at
(2.06, 0.018). The square spans y = -0.067 to 0.103, so its four vertices lie 0.002 um off the
0.005 um grid ("GDS vertex (1.975, -0.067) is off the 0.005 um grid (and 3 more)"). Every other
vertex of the library lies on the grid. This is a kit defect, though a harmless one, because
122/16 is a pin-purpose layer that the kit's main KLayout DRC deck does not read. The kit's
separate KLayout script for pin and label purposes does read it, and was not run.

GDS cell with no LEF macro
--------------------------

sky130_ef_sc_hd__fill_2 is a top cell of the GDS, 0.92 by 2.72 um by its 81/4 outline, but neither
LEF file has a macro of that name. A listing of the kit's views finds the cell among the Magic
layouts (mag) and the SPICE netlists, but not among the abstract views (maglef). The other fill
and decap cells of sky130_ef_sc_hd have LEF macros. A placer cannot use this cell, which is a kit
defect. fill_2 of sky130_fd_sc_hd has the same size and a macro.

False alarms and faults of bricklint
------------------------------------

The surveys showed these faults of bricklint. The first three have been mended, and the last two stand.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Where
     - Fault
     - Effect on the report
   * - GDS reader (``read_gds``)
     - Labels and pin-purpose shapes of child cells were read as the parent's own. Mended.
     - macro_sparecell got five false lefgds.pin findings, among them "GDS pin A is not in the
       LEF".
   * - ``lefgds``
     - LEF pins were held to the pin-purpose squares instead of the drawn metal of their net.
       Mended.
     - every cell failed lefgds.pin, 2,629 LEF pins in all
   * - ``access``
     - Cuts were placed only on crossings of the vertical and free horizontal tracks, and a pin
       on an upper metal alone was counted as having no point. Mended.
     - 181 pins in 109 cells failed access.min_points
   * - ``grid``
     - grid.site holds the site's name and definition to the rule file, but not SIZE to the site.
     - Three double-height cells on the one-row site unithd are reported only by grid.height.
   * - ``lefgds``
     - Nets are followed through poly, li1 and met1 only.
     - probec_p_8 fails lefgds.pin on the four pin squares of its rails, whose LEF pins lie on
       met3 to met5.

Not looked at
-------------

No DRC or LVS was run on the kit's cells or on abutted rows, with the kit's KLayout deck or with
Magic. The abutment measurement covers only the nsdm, psdm and nwell rules named above, and pairs
a double-height cell only with a column of two copies of one single-height cell. Layers above
met1 were not judged, except for the access points of pins drawn on them alone. The kit's Magic, SPICE and Liberty views
were not opened, and the views were listed only for sky130_ef_sc_hd__fill_2. The geometry of
sky130_ef_sc_hd__fill_2 was not compared with that of fill_2.
