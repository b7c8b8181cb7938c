bricklint
=========

bricklint holds a standard-cell library to the template of one rule file. It reads the cells'
GDS with klayout.db, the LEF geometry with klayout.db's own LEF reader, and every LEF statement
with a reader of its own, which gives the fields klayout.db does not expose (CLASS, SITE,
SYMMETRY, SIZE, ORIGIN, FOREIGN, PROPERTY, pin USE and DIRECTION). It then runs five checks and
gives one verdict for each cell and check.

Verdicts
--------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Verdict
     - Meaning
   * - PASS
     - The check ran and found nothing.
   * - FAIL
     - The check ran and found a fault in the cell. Each finding names the rule, the layer, the
       place in um and, where there is one, the measured value.
   * - ERROR
     - The check could not run: a missing or garbled file (the message names the file and, for a
       text file, the line), two LEF definitions of one site that differ, a cell without its GDS
       or LEF, a layer the check needs and the cell lacks, or a crash of the check. An ERROR is
       never counted as a pass.

Command line
------------

::

    bricklint check --rules RULES --gds GDS [GDS ...] --lef LEF [LEF ...]
                    [--cells CELL ...] [--checks CHECK ...] [--json FILE] [--markers FILE.lyrdb]

The command prints a table with a row for each cell and a column for each check, then every
finding and error, then a summary line. It exits with 0 when every verdict is PASS, 1 when there
is a FAIL and no ERROR, and 2 on any ERROR. The cells are those named by ``--cells``, or else every
cell of the GDS and LEF files. The LEF files must also define the SITE that the cells name, in a
LEF of its own or in the kit's technology LEF. Each check prints its CPU time and its own figures
on standard error, so the table on standard output holds no times and can be compared between
runs.

Bad input exits with 2 before any check runs and before any output, with one line on standard
error that names the file and the key or path at fault:

* a rule file that cannot be read or is not valid TOML,
* a key or table that no part of bricklint reads (a misspelt ``widht``, for example),
* a value of the wrong type, off the manufacturing grid or past its limit, such as a pitch or a
  width of 0,
* a ``process.kit`` that is not a folder of ``$PDK_ROOT``, or an unset ``PDK_ROOT``,
* a ``--json`` or ``--markers`` path that is a folder or lies in a folder that does not exist,
* inputs that give no cell at all.

A check that crashes, or whose module cannot be imported, gives an ERROR for every cell. Any
other crash prints one line with the exception and exits with 2, never with the 1 of a FAIL.
``python -m bricklint.survey`` and ``python -m bricklint.benchmark`` read the rule file the same
way and exit with 2 on the same faults.

``python -m bricklint.benchmark`` takes ``--rules``, ``--gds`` and ``--lef`` once for each library
and times the libraries one after the other on one core. For each it prints the time klayout.db
alone takes to read the GDS and the ``.lef`` files, bricklint's reading and checks beside it, the
abutment check's counts and the peak memory so far.

``--json`` writes the verdicts and findings as JSON. Each finding has its point (``x``, ``y``)
and its box (``box``, left, bottom, right and top in um), which is the box the finding names or
else a square of 0.02 um on its point. ``--markers`` writes a KLayout marker database with the
same boxes, a category for each check and an item for each finding or error in the cell it
names. Its original file lists the GDS files given, and its top cell is the cell checked when there is
only one. It opens in KLayout's marker browser over the cell's GDS.

``make lint`` runs the command on the built GDS and the committed LEF of brick7, with the site
LEF ``lef/brick7_site.lef``, and writes
``reports/brick7.txt``, ``build/lint/brick7.json`` and ``build/lint/brick7.lyrdb``. CI runs it
and fails on exit 1 or 2.

LEF reader
----------

The reader follows the LEF 5.8 grammar of the blocks it knows and reads every statement of them:

* VERSION, BUSBITCHARS, DIVIDERCHAR, MANUFACTURINGGRID, UNITS and PROPERTYDEFINITIONS,
* SITE with CLASS, SYMMETRY and SIZE,
* LAYER, VIA, VIARULE, NONDEFAULTRULE and SPACING of a technology LEF, whose statements are
  passed to klayout.db,
* MACRO with CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE and PROPERTY, its pins with any number
  of PORTs, and OBS with LAYER, RECT, POLYGON, PATH and VIA,
* comments, and quoted strings that hold ``#`` or ``;`` or run over several lines.

Keywords are read in any case, and a BEGINEXT block is passed over whole. A statement the reader
does not know in its block, a statement without its ``;``, an END that does not close its block
and a quoted string that is never closed are errors naming the file and line, so a construct is
never skipped unread. Vias placed in an OBS or a PORT are read as geometry of that OBS or pin. A
VIA that the file does not define gives no geometry in klayout.db and is therefore an error, as is
VIA ITERATE. A pin given twice in one macro, as in some pad cells of the kit, adds its ports to the
first. A test reads every LEF file under ``$PDK_ROOT`` and the platforms of OpenROAD-flow-scripts,
374 files on the machine of 2026-12-21, without an error. The cases under ``tests/cases/lef/``
hold one construct each.

Layer roles
-----------

The checks name no LEF layer. The table ``[lef]`` of the rule file gives the LEF layer of each
role, and the checks look up pin and OBS geometry under those names.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Key
     - Role
   * - ``lef.nwell``
     - the well, carrying VPB
   * - ``lef.pwell``
     - the substrate, carrying VNB
   * - ``lef.local_interconnect``
     - the layer of ``layers.li1``
   * - ``lef.first_metal``
     - the layer of ``layers.met1``
   * - ``lef.upper_metals``
     - the metals described by ``[tracks.met2]`` to ``[tracks.met5]``, in that order (optional)

``rails.layers`` names the layers of ``[layers]`` that carry VGND and VPWR, li1 and met1 or
either alone, and each needs its ``rails.LAYER_width``. The abutment check leaves these rail
bands out of the side keep-out and holds each rail to both side edges, and the wells check holds
them at the edge. A library whose LEF calls its layers by other names, or whose rails run on met1
only, therefore needs a rule file of its own and no change to bricklint.

Device rules and PCells
-----------------------

The PCells of ``bricklint.pcells`` (``stack``, ``run``, ``tap`` and ``pin``) are drawn to the
``[devices]`` table of the rule file: licon size and spacing, the enclosures of licon by
diffusion, tap, poly, npc and li1, poly spacing, endcap and diffusion past a gate, diffusion and
li1 spacing, and mcon size, spacing and met1 enclosure. Each key is named after the kit's rule
in ``rules/brick7.toml``. The checks read none of them, so a rule file that is only checked may
leave the table out, and a PCell placed without it stops with the missing key. Each PCell class
only declares its parameters, and a plain function of the same module draws the device from the
rules, so a generator can call the drawing without a PCell. The PCells are registered in the
layout that places them, so layouts drawn to two rule files can be built in one process.

Checks
------

Every check reads its numbers from the rule file. Cells are placed in the row's frame, with the
origin at the lower left corner of the cell's LEF SIZE.

.. list-table::
   :header-rows: 1
   :widths: 12 44 28 16

   * - Check
     - What passes
     - Rules reported
     - ERROR when
   * - ``abutment``
     - Every ordered pair of row cells, each unflipped or mirrored about its vertical axis (four
       placements a pair), has no two shapes of one layer of ``[keepout.side]`` closer across
       the seam than twice that layer's keep-out, outside the rail bands of ``rails.layers`` and
       of the mcon between li1 and met1 rails. Each rail reaches both side edges at its width.
       The top and bottom edges are held to ``[keepout.end]`` against every edge on the same
       rail, at every site offset and in both x flips. A cell of an even number of rows ends on
       VGND at the top, so its top edge meets bottom edges and the tops of such cells.
     - ``abutment.side.LAYER``, ``abutment.end.LAYER``, ``abutment.rail.met1``,
       ``abutment.rail.li1``, one finding for each cell and rule with the worst spacing as
       value, naming the other cell and the placement
     - no LEF, no GDS, no SIZE, no met1 or li1
   * - ``wells``
     - Each side edge shows the edge profile of its class (``tap`` for CLASS CORE WELLTAP,
       else ``core``): nwell from ``nwell.bottom`` to the height plus ``nwell.top_overhang``,
       exactly ``nwell.side_overhang`` past the edge; each band of the profile (nsdm, psdm, and
       hvtp where the profile names it) ending exactly at the edge and held for
       ``implants.end_overhang`` into the cell; met1 and li1 only as rails at the edge.
     - ``wells.nwell overhang``, ``wells.nsdm edge``, ``wells.psdm edge``, ``wells.hvtp edge``,
       ``wells.LAYER in BAND band``, ``wells.LAYER outside band``, ``wells.met1 rail edge``,
       ``wells.li1 rail edge``
     - no LEF or GDS, a missing nwell, implant, profile or rail layer, a cell that is not CLASS
       CORE
   * - ``access``
     - Each signal pin has ``access.min_points`` access points in every placement that its
       SYMMETRY allows (N, FN, FS, S), at every site and row offset that moves a track under
       it. Candidate points are made as described below. A point on li1 holds an mcon of
       ``access.cut`` inside the pin and clear of other li1, with a met1 landing of
       ``access.landing_width`` by ``access.landing_length`` clear of all other met1, rails
       included. A point on met1 holds a square of ``access.met1_width`` inside the pin and
       clear of other met1. A point on a metal above met1 holds a square of
       ``tracks.METAL.width`` inside the pin, clear by ``tracks.METAL.spacing`` of that
       metal's GDS drawing when ``layers.METAL`` is named.
     - ``access.min_points``, with the count of distinct points found as value
     - no LEF or GDS, no SIZE, no met1 drawing, no drawing of a named metal that a pin is on,
       a rule key that a pin needs
   * - ``grid``
     - Every vertex of the GDS and of the LEF lies on ``process.grid``. A row cell is a whole
       number of sites wide and ``site.height`` tall, with ORIGIN 0 0 and SITE ``site.name``.
       That site is defined in a LEF file given, with SIZE ``site.width`` BY ``site.height``,
       the SYMMETRY ``site.symmetry`` and the CLASS ``site.class``. Each signal pin is crossed
       by a vertical track and by a free horizontal track of any of the cell's rows, every
       other row flipped.
     - ``grid.vertex``, ``grid.width``, ``grid.height``, ``grid.origin``, ``grid.site``,
       ``grid.pin vertical track``, ``grid.pin horizontal track``
     - no LEF or GDS
   * - ``lefgds``
     - SIZE equals the GDS boundary (a cell without one is a FAIL finding). Each LEF pin shape
       on li1 or met1 lies on drawn metal of its layer whose net carries a label of the pin's
       name, where a net is the poly, li1 and met1 joined through licon and mcon. Each GDS pin
       (a pin-purpose shape under its label) lies on the LEF pin of that name, or, where that
       pin has no shape on the layer, on a net that reaches the pin's shapes. Each label lies on
       a pin shape, and no li1 and met1 net carries two names. Every LEF shape on ``lef.nwell``
       lies on the GDS nwell, every shape on ``lef.pwell`` lies on the cell outside nwell or on a
       pwell pin shape, and each labelled well pin of the GDS lies on the LEF pin of its name on
       that layer. A GDS that draws nwell needs a LEF pin on ``lef.nwell``. Every li1 and met1
       drawing shape lies under an OBS or a LEF pin.
     - ``lefgds.size``, ``lefgds.pin`` (also a label on no pin shape or two names on one net),
       ``lefgds.well``, ``lefgds.obs``
     - no LEF or GDS, a LEF pin with no geometry that names no well, a missing layer or
       ``lef`` key in the rule file

A cell found in the GDS with no LEF macro, or the other way round, is a ``library`` finding
rather than a verdict of any check. ``bricklint check`` lists it with the findings, adds it to
the summary line and exits with 1. A cell named with ``--cells`` that lacks either view is an
ERROR of every check.

The abutment check does not scale with the square of the cell count. An edge whose shapes all
keep the keep-out from the seam is clean against any other such edge, so it is never placed.
Only an intruding edge is placed against every edge, in every flip. Edges with identical strips
are grouped and judged once. A pair is judged first from per-layer distance profiles of the two
strips on the manufacturing grid, computed with NumPy, and every pair that the profiles flag is
measured with klayout.db's space check before it is reported. The check prints the cells, the
ordered placements, the edges, the intruding edges and the pairs judged after screening.

Access points
-------------

Access points are counted as OpenROAD's detailed router generates them (OpenROAD,
src/drt/src/pa/FlexPA_acc_point.cpp, genAPsFromRect, genAPCosted, genAPCentered,
genViaEnclosedCoords and filterViaAccess; src/drt/src/pa/FlexPA_init.cpp, initTrackCoords).
Each pin shape is split into its maximal rectangles. Along the axis across the pin layer's
direction, a rectangle gives these coordinates:

* every track of the layer inside the rectangle,
* every half track, midway between two tracks and rounded down onto the grid,
* the centre of the rectangle, rounded down onto the grid, when fewer than three tracks cross it,
* the two ends where the cut or wire just fits at the rectangle's edges.

li1 is vertical and takes the vertical tracks (``tracks.vertical_pitch`` and
``tracks.vertical_offset``). Its other coordinate is a free met1 track
(``tracks.horizontal_free``, every other row flipped), because the router tries the met1
coordinate on its track first. A met1 pin is counted the same way, with x on the vertical
tracks, which are those of met2, and y on the free met1 tracks. A pin on a metal above met1
takes its own coordinates from ``[tracks.METAL]`` and the other axis from the tracks, half
tracks and centre of the next metal up (met4 for met5). Every coordinate is worked out in the
placed frame, so rounding and track phases follow the flip and the site and row offset.

A point counts once, however many rectangles or layers give it. Candidates are kept only with
the met1 coordinate on a free track. The router also tries met1 at half tracks and centres, so
bricklint can miss a point that the router would use. The router also stops looking once it
has enough points of the lowest cost, so its counts are often lower than bricklint's, and only
whether a pin is reached at all is compared with it (see the survey of the kit). The cut must lie inside the li1 pin. The router asks for that only of its
enclosure-fitted points and on layers set for via-in-pin, and it also runs its own design-rule
check, of which bricklint keeps only the spacing of li1, met1 and the upper metal. Spacing
between mcons is not checked.

On the kit's library every signal pin has at least one point in every placement, and the
check took about 5 s for the 1765 signal pins when the survey was run on 2026-12-21.

Planted faults
--------------

Three faults under ``tests/faults/`` are patches that signoff's ``faults`` check applies to a
copy of the project. Each starts with lines saying that it is a deliberate test bug, and each is
caught by ``make lint`` on the copy, while the same command passes on a clean copy.

.. list-table::
   :header-rows: 1
   :widths: 18 50 16 16

   * - Fault
     - Patch
     - Build
     - Caught by
   * - ``pin_no_access``
     - the generator of inv_1 draws a met1 shape over the whole of pin A, so the landing of
       every mcon on the pin overlaps it
     - ``make gds lef``, then the built LEF of inv_1 is copied to ``lef/``
     - access: FAIL
   * - ``well_gap_edge``
     - the generator of inv_1 pulls nwell back 0.2 um from the right edge
     - ``make gds``
     - wells: FAIL
   * - ``lef_pin_shift``
     - the committed LEF of inv_1 has pin A shifted 0.1 um along x
     - none, because a rebuild must not mend the planted view
     - lefgds: FAIL
