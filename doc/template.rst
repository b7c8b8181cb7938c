Template
========

brick7 cells are placed in rows 2.38 um high, seven met1 pitches of 0.34 um, on a site 0.46 um
wide that matches the li1 and met2 pitch. Every other row is flipped about the x axis and shares
its rails with its neighbour, so a cell must meet any other cell, or a copy of itself, across each
of its four edges. The side edges of a cell show the well and implant profile of its class (core
or tap), which lets any two cells abut in either orientation. Towards the top and bottom edges
only the rails, nwell and implants come close, and everything else keeps far enough from the edge
to clear the flipped row.

Every number of the template, and every device rule that the cells are drawn to, is held once in
``rules/brick7.toml``. The layout generators, the LEF writer, bricklint and the block's platform
read it, and no other file repeats a value of it. This manual explains why each value was chosen,
and where the two disagree the rule file is right. All values are in um, measured from the
lower-left corner of the cell boundary, which lies on the centre line of VGND.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Location
   * - Template and device rules
     - ``rules/brick7.toml``; the device rules are its ``[devices]`` table, named after the kit's
       rules
   * - Rule reader, PCells, LEF writer, readers, checks, report, survey, command line
     - ``src/bricklint/``, the kit, which knows nothing of brick7
   * - Cell template (``CellLayout``), column placement and the rows it places in, the builders of
       the delay and tie cells, and ``python -m brick7.generate``
     - ``src/brick7/``
   * - Generator ``layout.py``, schematic, logic and model of each cell
     - ``cells/NAME/``, imported as the package ``cells.NAME``
   * - The list of cells, read by the Makefile and the tests
     - ``cells/cells.txt``; ``signoff/brick7.toml`` repeats it, and a test holds the two equal
   * - Routing tracks of the block
     - ``build/platform/make_tracks.tcl``, written by ``block/tracks.py`` from the rule file

``CellLayout`` is handed the ``Rules`` object that ``python -m brick7.generate --rules FILE``
loaded, and never opens a rule file itself. The column placement derives the rows of a cell from
the rule file as well: the gate contact band from ``diffusion.n_top`` and licon.14, the pads'
reach from the free met1 tracks, and the contact rows from li1 spacing and the widest pfet. A copy
of the rule file with one value changed therefore gives cells that follow it.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 22 33 45

   * - Item
     - Value
     - Reason
   * - Row height
     - 2.38 (7 x 0.34)
     - Below the 2.72 of sky130_fd_sc_hd, and a whole number of met1 pitches.
   * - Site
     - ``brick7_site``, 0.46 x 2.38, SYMMETRY Y, CLASS CORE
     - The width equals the li1 and met2 pitch, so vertical tracks fall at the same x in every
       cell and in its mirror image.
   * - Cell width
     - a whole number of sites
     - Cells abut on the site grid.
   * - Manufacturing grid
     - 0.005
     - Kit rule. Every vertex of the GDS and LEF lies on it.

Rails and tracks
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 33 45

   * - Item
     - Value
     - Reason
   * - met1 rails
     - 0.48 wide, centred on y = 0 (VGND) and y = 2.38 (VPWR)
     - Each rail is shared with the flipped row.
   * - li1 rails
     - 0.17 wide, on the same centre lines
     - Sources and taps are strapped to their rail on li1.
   * - Rail mcons
     - 0.17 square, centred on the rail at x = 0.23 + 0.46 k
     - One per site on the vertical track, so the cuts line up across abutted cells.
   * - Horizontal met1 tracks
     - y = 0.17 + 0.34 k
     - The tracks at 0.17 and 2.21 lie under the rails.
   * - Free met1 tracks
     - y = 0.51, 0.85, 1.19, 1.53, 1.87
     - The tracks available for pin access inside a cell.
   * - Vertical li1 and met2 tracks
     - x = 0.23 + 0.46 k
     - The pitch equals the site width.
   * - Access point
     - an mcon of 0.17 centred on a crossing of a vertical track and a free met1 track, inside a
       signal pin, with a met1 landing of 0.23 x 0.29 clear of other met1
     - This is what the router needs to reach a pin. Every signal pin has at least one.

Wells and implants
------------------

Both edge profiles below run exactly to the left and right edges of the cell, so implants continue
across every side abutment. Every class shows nsdm at VGND and psdm at VPWR, and carries those two
bands 0.19 past the bottom and top edges. The flipped row therefore always meets an implant of its
own type across the shared rail.

.. list-table::
   :header-rows: 1
   :widths: 22 33 45

   * - Item
     - Value
     - Reason
   * - nwell
     - y = 1.03 to 2.57, and 0.19 past both side edges
     - nwell merges with the flipped row above and with every side neighbour, and encloses a tap
       or a pfet at the end of a row by 0.18 (diff/tap.8, diff/tap.10).
   * - nwell bottom edge
     - 1.03
     - Set between the nfet and pfet regions (see `Device budget`_). The p-tap of the tap cell
       ends 0.13 below it (diff/tap.11).
   * - Core profile
     - nsdm from -0.19 to 1.125, psdm from 1.125 to 2.57
     - The split lies 0.125 below the lowest pfet diffusion, the psdm enclosure of p-diffusion.
   * - Tap profile
     - nsdm from -0.19 to 0.19 and 1.505 to 2.165, psdm from 0.19 to 1.505 and 2.165 to 2.57
     - The tap cell has bands of its own around its two taps (see `Tap cell`_).
   * - hvtp, both profiles
     - 1.07 to 2.38, the top edge
     - Every pfet is ``sky130_fd_pr__pfet_01v8_hvt``. The band starts 0.18 below the lowest pfet
       diffusion (hvtp.3) and merges with the flipped row's band at the top edge and with every
       side neighbour, so no gap under 0.38 (hvtp.2) is left. The tap and fill cells carry it too.
   * - Overhang at the top and bottom edges
     - 0.19 (``implants.end_overhang``)
     - The tap's edge bands lie only 0.19 (nsdm) and 0.215 (psdm) inside the cell, less than
       the implant width of 0.38 (nsdm.2, psdm.2). Core cells must cross too, because otherwise
       a tap's band below a core neighbour's edge is a sliver 0.19 wide.

Implant rule names follow the kit's KLayout deck, in which nsdm.1 and psdm.1 are the spacing and
nsdm.2 and psdm.2 the width, each 0.38.

bricklint's ``wells`` check holds each side edge to every band of its profile, hvtp included:
each band must run exactly to the edge and hold for 0.19 inside it. Neither of signoff's DRC decks
reports hvtp.3: in a copy of the project whose band was moved up to start at 1.12, 0.13 below the
pfet diffusion, every cell passed ``signoff run signoff/brick7.toml --only drc,lvs`` on 2026-12-20. ``tests/test_implants.py``
therefore holds every pfet gate of every built cell to an hvtp enclosure of 0.18, and fails a
gate 0.005 short below or beside it.

Diffusion regions
-----------------

.. list-table::
   :header-rows: 1
   :widths: 22 33 45

   * - Item
     - Value
     - Reason
   * - nfet diffusion
     - from y = 0.235 to at most 0.655
     - A gate's poly endcap then keeps the poly keep-out towards the row below. The upper limit
       leaves room for a gate contact.
   * - pfet diffusion
     - from at least y = 1.25 to 2.145
     - The same two limits, mirrored.
   * - Along x
     - from 0.135 inside each side edge
     - The side keep-out of diff.

Edge keep-outs
--------------

Every shape keeps half the kit's spacing for its layer from the cell edges, so two cells that each
keep it abut without a spacing error. The rails are excepted. At the top and bottom edges li1,
mcon and met1 are taken by the rails, so only the front-end layers have an end keep-out.

.. list-table::
   :header-rows: 1
   :widths: 16 18 24 42

   * - Layer
     - Side edges
     - Top and bottom edges
     - Kit spacing
   * - diff, tap
     - 0.135
     - 0.135
     - 0.27 (difftap.3)
   * - poly
     - 0.105
     - 0.105
     - 0.21 (poly.2)
   * - licon
     - 0.085
     - 0.085
     - 0.17 (licon.2)
   * - npc
     - 0.135
     - 0.135
     - 0.27 (npc.2)
   * - li1
     - 0.085
     - none
     - 0.17 (li.3)
   * - mcon
     - 0.095
     - none
     - 0.19 (ct.2)
   * - met1
     - 0.07
     - none
     - 0.14 (m1.2)

The npc keep-out is needed although every other keep-out is met. A gate contact near a side edge
has its npc 0.1 around the licon (licon.15), and with poly and licon at their keep-outs two
mirrored neighbours would place their npc only 0.11 apart.

Tap cell
--------

``brick7__tap_1`` is one site wide (LEF CLASS CORE WELLTAP) and uses the tap profile. Fill cells
``brick7__fill_1``, ``_2``, ``_4`` and ``_8`` use the core profile and contain rails, nwell and
implants only.

.. list-table::
   :header-rows: 1
   :widths: 22 33 45

   * - Item
     - Value
     - Reason
   * - p-tap
     - x = 0.135 to 0.325, y = 0.315 to 0.9, one licon, strapped on li1 to VGND
     - The width is the site less both side keep-outs.
   * - n-tap
     - x = 0.135 to 0.325, y = 1.63 to 2.04, one licon, strapped on li1 to VPWR
     - As above.
   * - Tap spacing
     - every diffusion within 15 of a tap (``tap.max_distance``)
     - signoff's tap distance for sky130.

Device budget
-------------

The vertical budget of a core cell, from VGND to VPWR, is set by the rules below. The gate contact
sits between the two diffusions, so its three terms fix the gap between the nfet and the pfet.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - From
     - To
     - Span
     - Set by
   * - 0
     - 0.105
     - 0.105
     - poly keep-out, half of poly.2
   * - 0.105
     - 0.235
     - 0.13
     - poly endcap past diffusion (poly.8)
   * - 0.235
     - 0.655
     - 0.42
     - nfet diffusion, the smallest width the kit's models accept
   * - 0.655
     - 0.845
     - 0.19
     - poly licon to diffusion (licon.14)
   * - 0.845
     - 1.015
     - 0.17
     - gate contact licon
   * - 1.015
     - 1.125
     - 0.11
     - poly licon to psdm (licon.9)
   * - 1.125
     - 1.25
     - 0.125
     - psdm enclosure of p-diffusion
   * - 1.25
     - 2.145
     - 0.895
     - pfet diffusion
   * - 2.145
     - 2.275
     - 0.13
     - poly endcap (poly.8)
   * - 2.275
     - 2.38
     - 0.105
     - poly keep-out, half of poly.2

The gap between the diffusions is 0.595. nwell at 1.03 meets both of its rules with margin. The
nfet diffusion must keep 0.34 from nwell (diff/tap.9), and 0.655 + 0.34 = 0.995. nwell must enclose
the pfet diffusion by 0.18 (diff/tap.8), and 1.03 + 0.18 = 1.21.

Note that a gate contact between the diffusions has no margin at all. Its licon must lie from
0.845 to 1.015 whatever the width of the pfet, because the psdm split is fixed at 1.125 by the core
profile. Magic's full rules check licon.14 and the combined 0.235 from a poly contact to
p-diffusion (licon.9 with the psdm enclosure), but neither Magic nor the kit's KLayout deck checks
licon.9 against psdm itself. A contact that drifts upwards in a cell with a narrow pfet is
therefore not caught by signoff's drc, and ``tests/test_implants.py`` checks licon.9 on every
built cell.

One pfet finger can be at most 0.895, a p/n ratio of 2.1 over the 0.42 nfet. The first release
drew standard pfets and balanced inv_1 at tt with two fingers of 0.6. The hvt pfet is weaker, so
an inverter balances at tt with a p/n ratio of about 4.7, and two fingers of 0.895 give only 4.26
over a 0.42/0.15 nfet. ``brick7__inv_1`` therefore has two 0.895/0.15 fingers sharing the drain
and an nfet lengthened to 0.42/0.165. The balance bench on the extracted cell gave a mismatch of
0.68 % at tt, 20.30 % at ss and 20.41 % at ff (``.ci/run`` of commit 8b1ef29 on 2026-12-20), so
the slow and fast corners sit about 5 points inside their limit of 25 %, and cells are sized to
within about 3 % at tt. The pfet diffusion is 1.11 long, exactly the 1.38 - 2 x 0.135 that three
sites allow, and the longer nfet moves its drain contact 0.015 to the right, under the wider Y
pin. A cell that needs more drive uses more fingers.

Tap budget
~~~~~~~~~~

A tap licon needs 0.12 of tap in one direction (licon.7). A tap 0.19 wide can only give that
vertically, so each tap is at least 0.17 + 2 x 0.12 = 0.41 tall.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - From
     - To
     - Span
     - Set by
   * - -0.19
     - 0.19
     - 0.38
     - nsdm band at VGND, the implant width (nsdm.2) across the edge
   * - 0.19
     - 0.315
     - 0.125
     - psdm enclosure of the p-tap
   * - 0.315
     - 0.9
     - 0.585
     - p-tap
   * - 0.9
     - 1.03
     - 0.13
     - p-tap to nwell (diff/tap.11)
   * - 1.03
     - 1.505
     - 0.475
     - psdm continues until the tap's nsdm is 0.38 (nsdm.1) from a core neighbour's nsdm, which
       ends at 1.125
   * - 1.505
     - 1.63
     - 0.125
     - nsdm enclosure of the n-tap
   * - 1.63
     - 2.04
     - 0.41
     - n-tap, the smallest tap for one licon
   * - 2.04
     - 2.165
     - 0.125
     - nsdm enclosure of the n-tap
   * - 2.165
     - 2.57
     - 0.405
     - psdm band at VPWR across the edge, at least the implant width (psdm.2)

nwell encloses the n-tap by far more than the 0.18 of diff/tap.10, with 0.6 below it, 0.53 above it
and 0.325 at each side.
