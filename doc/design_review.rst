Design review
=============

This table holds every finding against the brick7 template, its cells and its sign-off flow, with
the fix and the check that covers it. Rows 1 to 10 come from the review of the plan ("Design
review of the first plan"), rows 11 to 13 from the second review of the plan, rows 14 to 20 were
found while the cells of the first release were drawn and signed off, rows 21 to 24 are rows 14 to
17 of the review of the second plan ("Design review of the second plan"), rows 25 and 26 were
found while every pfet was moved to the hvt device, rows 27 and 28 are rows 11 and 12 of the review
of the second plan, and rows 29 to 31 were found while the delay cell was redrawn.

A signoff check named in the last column passed in the run ``signoff run signoff/brick7.toml`` of
2026-12-20 (signoff 1.6c), repeated on the same day after the fix of row 16. That run covered the six cells built so far (``brick7__inv_1``,
``brick7__tap_1`` and ``brick7__fill_1``, ``_2``, ``_4``, ``_8``) and passed drc (the kit's KLayout
deck and Magic's full rules, each cell placed between taps), lvs, pex, lef, original, abutment and
rebuilt. Rows 27 to 31 name the signoff run of ``.ci/run`` at commit 86f9120 on two cores (2026-12-21)
(``signoff run signoff/brick7.toml``) instead. Where the check does not exist yet, the column names
the later work that adds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - nwell drawn flush with the side edges. A one-site tap then keeps at most 0.145 of nwell
       around its n-tap against the 0.18 of diff/tap.10, and a pfet at the side keep-out fails
       diff/tap.8 at the end of a row.
     - high
     - nwell runs 0.19 past both side edges in every cell and merges with its neighbours.
     - signoff run of 2026-12-20, checks drc, abutment and routed (taps at both ends of every
       row of the block). ``tests/test_check_wells.py`` fails an nwell overhang 0.005 short.
   * - 2
     - The build copied ``build/`` into the committed views, so ``[[rebuilt]]`` compared a file
       with its own copy and could not fail, and the ``lef_pin_shift`` fault was undone by its own
       rebuild.
     - high
     - Build steps write only into ``build/``. ``make views``, run by hand and never by CI,
       copies the views. Everything downstream reads the committed views, and ``lef_pin_shift``
       has no build step.
     - signoff run of 2026-12-20, check rebuilt (the seven committed LEF files equal their
       rebuilt copies). ``tests/test_lef.py`` compares the committed LEF of inv_1 with a fresh
       one. The fault comes with bricklint's checks (lefgds).
   * - 3
     - A delay cell whose legs share one starving node reached a code 3 to code 0 ratio of only
       1.8 (pre-layout, tt). A longer base leg loads the shared node, and scaled p copies of n
       legs drift apart because the n/p drive ratio is 2.4 at 0.15 and 4.9 at 1 um.
     - high
     - Three inverting legs in parallel, each with its own input transistors. The base leg is a
       weak inverter with its p and n lengths sized separately (pre-layout ratio 4.5 to 5,
       mismatch within 8 % at tt and ss).
     - ``benches/dly2_1.sp`` and ``benches/dly2_2.sp`` in the signoff run of 2026-12-20: span
       4.71 and 7.51 at tt (at least 3), smallest step 20.8 % and 26.3 % (at least 15 %)
   * - 4
     - An inverter of nfet 0.42 and pfet 0.90 is 15 % unbalanced at tt. Balance needs a p/n ratio
       of about 2.7, and the balancing ratio drifts by about 20 points of mismatch between tt and
       ss, so no single size balances both.
     - medium
     - Cells are sized for equal rise and fall at tt within 5 %, and the mismatch at every corner
       is bounded at 25 %. The single pfet finger of 1.09 planned here no longer fits (row 11),
       so inv_1 has two fingers of 0.6 (ratio 2.9, pre-layout at tt).
     - ``benches/balance.sp`` in signoff's spec check: on 2026-12-20 (``signoff sim
       signoff/brick7.toml balance``) inv_1 gave 77.2 ps rise, 77.9 ps fall and 0.87 % at tt,
       and 95.0 ps, 117.5 ps and 21.2 % at ss, within the rows' 5 % and 25 %. The ss mismatch
       is 3.8 points from its limit.
   * - 5
     - A gate contact between the diffusions needs 0.19 to the nfet (licon.14), 0.17 of licon and
       0.235 to the pfet (licon.9 with the psdm enclosure), 0.595 in all, where the plan allowed
       0.55. The KLayout deck has no licon.9, and Magic's full rules have the 0.235.
     - medium
     - nfet diffusion up to 0.655, pfet diffusion from 1.25, nwell from 1.03 and the implant split
       at 1.125, as worked in the template's device budget.
     - signoff run of 2026-12-20, check drc (Magic's full rules) on all six cells. licon.9 to
       psdm itself is not checked (row 16).
   * - 6
     - The tap cell must invert the implants around its taps, so its edges cannot show the core
       profile. bricklint's wells check would fail a correct tap, or slivers of 0.02 would leave
       0.04 between two abutted taps (nsdm.1, psdm.1).
     - medium
     - Each cell class has its own edge profile in the rule file (``profile.core``,
       ``profile.tap``), and each edge is judged against its class.
     - signoff run of 2026-12-20, check abutment. ``tests/test_rules.py`` rejects a rule file
       without the tap profile. ``tests/test_check_wells.py``: ``test_tap_without_its_band``,
       ``test_tap_drawn_with_core_profile`` and ``test_core_drawn_with_tap_profile``. The
       planted fault ``well_gap_edge`` is caught by the wells check in signoff's faults check.
   * - 7
     - The survey of the kit always has findings, so bricklint exits 1 on it. CI would either
       always fail or ignore the exit status, and then a crash or a missing kit file would pass.
     - medium
     - Exit 0 when all pass, 1 on findings and 2 when a check cannot run. CI accepts exit 1 on
       the kit only when the fresh findings equal the committed report.
     - ``make survey`` in CI on every landing. ``tests/test_survey.py``: a changed report and a
       missing kit file fail, and an ERROR is never accepted even when the report holds it.
   * - 8
     - Hashing edge strips leaves about 700 distinct strips in the kit and 490,000 pairs at about
       0.3 ms each, 2 to 4 minutes against a goal of one minute.
     - medium
     - Each edge is screened against the half-spacing keep-outs, and only intruding edges (about
       20 of 846 in the kit) are paired with every edge and judged by vectorised distance
       profiles.
     - ``tests/test_check_abutment.py``: ``test_screening_drops_no_failing_placement`` compares
       the screened result with a klayout.db space check of every placement on generated
       libraries, ``test_screening_at_the_keepout_and_one_step_past`` does the same for an edge
       exactly at its keep-out and one a grid step past, and ``test_stats_count_placements``
       counts the placements. ``make benchmark`` runs every check on the whole kit on one core
       in CI. On 2026-12-20 it took 8.7 s in all, of which abutment 1.5 s. The kit's rule
       file has no npc keep-out (the kit runs npc as a band to its side edges), and with it no
       edge of the kit intrudes, where the plan expected about 20.
   * - 9
     - Implants drawn past the top and bottom edges reach into the flipped row and cover its tap
       diffusion with the wrong implant.
     - medium
     - Superseded by row 14. Together with the planned tap profile, the planned fix (implants
       stop exactly at the top and bottom edges) let two taps placed diagonally touch corner to
       corner. Every class now shows nsdm at VGND and psdm at
       VPWR and carries both bands 0.19 past the edge, so the flipped row always meets an implant
       of its own type and the failing case cannot occur.
     - signoff run of 2026-12-20, checks drc, abutment and routed (15 rows, flipped in turn).
   * - 10
     - A bisection of I0 over 14 steps resolves the filtered width to 84 ps when the decay
       constant is 70 ps.
     - low
     - The decay constant is at least 100 ps, and the search bisects the logarithm of I0.
     - the C-element and SET filter study, with the ``setf_1`` and ``setf_2`` benches
   * - 11
     - With diffusion 0.135 from the top and bottom edges, a gate's poly endcap of 0.13 (poly.8)
       ends 0.005 from the edge, so the gates of two rows that share a rail end 0.01 apart
       against 0.21 (poly.2).
     - high
     - Diffusion keeps 0.235 from the top and bottom edges, half of poly.2 plus the endcap. One
       pfet finger is then at most 0.895 and wider devices use more fingers.
     - signoff run of 2026-12-20, checks drc and abutment, for the cells built so far.
       ``tests/test_pcells.py`` holds the 0.13 endcaps of the stack, and
       ``tests/test_check_abutment.py`` fails gate ends 0.005 from a shared rail. signoff's
       routed check of the same run judged 15 rows that share rails.
   * - 12
     - A gate contact near a side edge has its npc 0.1 around the licon (licon.15). With every
       keep-out of the plan met, the npc shapes of two mirrored neighbours sit 0.11 apart against 0.27
       (npc.2).
     - medium
     - An npc keep-out of 0.135 from every edge (``keepout.side.npc``, ``keepout.end.npc``). The
       npc of inv_1 lies exactly on it at the left edge.
     - signoff run of 2026-12-20, check abutment. Later bricklint's checks (abutment).
   * - 13
     - The plan has no comparison of brick7 cells with the kit's own cells in area, delay and
       energy, so the gain of the dense template is never measured.
     - medium
     - ``make compare`` writes ``reports/kit_comparison.txt``: every brick7 cell beside its nearest
       sky130_fd_sc_hd equivalent in area, delay, energy and leakage, read from the two
       libraries' typical Liberty files at 0.1 ns and four inv_1 inputs of each library. The
       kit's cells are not simulated here; their figures are the kit's own tables. Only tt is
       compared.
     - ``tests/test_compare.py``: one delay and one area against a hand calculation, Liberty
       delays against the benches, and the committed report against a fresh run
   * - 14
     - With the planned tap profile (psdm at the bottom edge of the tap), two taps placed
       diagonally across a shared rail touch corner to corner, which gives nsdm.1, nsdm.2, psdm.1
       and psdm.2 errors. Found by signoff's abutment check.
     - high
     - Every class shows nsdm at VGND and psdm at VPWR. The tap keeps only 0.19 (nsdm) and 0.215
       (psdm) of these bands inside the cell, narrower than the implant width of 0.38, so every class carries the bands
       0.19 past the top and bottom edges (``implants.end_overhang``). Core cells cross too,
       because a tap's band below a core neighbour's edge is otherwise a sliver 0.19 wide.
     - signoff run of 2026-12-20, checks drc, abutment and routed. ``tests/test_rules.py``
       rejects profile bands that reach further than ``implants.end_overhang``, and
       ``tests/test_check_wells.py`` judges each class against its own profile.
   * - 15
     - In the signoff run of 2026-12-20, check spec, the row ``inv_1_area`` reads 5.0336 um2
       against at most 3.29, because signoff takes the area as the bounding box of every drawn
       layer (1.76 x 2.86, the rails and the nwell overhang included). The cell boundary is 1.38 x 2.38 = 3.2844 um2, the value the
       same run records for ``brick7__inv_1.area_um2`` under lvs.
     - low
     - No change to the cell. The row stands in ``signoff/pending`` with a reason that starts
       with "tool:".
     - ``tests/test_area.py`` checks that the SIZE of inv_1 in the committed LEF is within
       3.29 um2, and that a macro one grid step wider would fail.
   * - 16
     - The first gate contact licon of inv_1 (y = 0.935 to 1.105) lay 0.02 below the psdm band
       that starts at 1.125, against the 0.11 of licon.9. The kit's KLayout deck does not code
       licon.9, and Magic checks only the 0.235 from a poly contact to p-diffusion, which the
       pfet at 1.545 meets, so signoff's drc passed the cell. Found by a klayout.db separation
       check of the built GDS.
     - high
     - The licon now lies from 0.845 to 1.015, 0.19 above the nfet diffusion (licon.14) and
       0.11 below the implant split (licon.9). The nfet source is strapped with li1 past the
       licon's sides, so pin A can reach down to its access point at y = 0.85. signoff cannot
       check licon.9, so the row ``own:drc:licon.9`` in ``signoff/pending`` says so with a reason
       that starts with "tool:".
     - ``tests/test_implants.py``: a licon exactly 0.11 from psdm passes, one 0.105 away fails,
       every built cell with a poly licon (found from its layout) keeps licon.9, and a copy of
       the tie cells' generator patched to draw psdm 0.10 from their poly licons fails.
   * - 17
     - The delay cell cannot meet the 12 um2 goal of its plan on this template. Its enable
       transistors have complementary gates, so each needs a poly contact of its own in the band
       from 0.845 to 1.015, and its base nfet is 2.0 um long (3.0 um in dly2_2) because no nfet
       is narrower than 0.42.
     - medium
     - Drawn at 24 sites (26.275 um2) for dly2_1 and 28 sites (30.654 um2) for dly2_2, with every
       locked row of both cells met with standard pfets. With hvt pfets in the same sizes dly2_1
       misses its 5 % balance at tt at codes 0 and 1, and the locked step ratio is missed by both
       cells (``signoff/pending``). The goal stays unmet and is recorded in ``doc/library.rst``.
       The redrawn cell of rows 27 to 29 is 56 sites (61.31 um2) and 59 sites (64.59 um2) and
       meets every dly2 row.
     - signoff run of 2026-12-20: drc, lvs, pex, lef, original, abutment, logic, liberty, arcs
       and spec rows ``dly2_*`` for both cells
   * - 18
     - The characteriser first measured each falling edge right after a rising one. With code 3
       the legs that are off leave their inner nodes floating, so a delay depends on what came
       before the edge. signoff's arcs check simulated the fall of dly2_2 at ss from the state
       A = S0 = S1 = 1 and read 1675 ps, against 1517 ps in the table.
     - high
     - Each edge of every arc now starts from the DC state before it.
     - signoff's arcs check, 130 of 130 items, in the run of 2026-12-20
   * - 19
     - The characteriser's settling window took the load in pF where the formula had farads, so
       every window lacked its load term. The C-element at ss and 32 fF was still charging its
       load when the window closed, and its rise energy came out negative (-13.6 fJ against
       32.4 fJ in ngspice).
     - high
     - The window takes the load in farads again. ``tests/test_char.py`` computes one window
       by hand.
     - signoff's arcs check, 158 of 158 items, in the run of 2026-12-20
   * - 20
     - The widest filtered SET glitch grows much more slowly than the delay cell's delay: about
       twice the delay at code 0 and half of it at code 3, so the filter spans 1.59 and 1.76
       where the plan expected at least 2, with ratios from 0.43 to 2.07. With hvt pfets the
       spans are 1.46 to 2.01 and the ratios 0.41 to 1.96 over tt, ss and ff (``.ci/run`` of
       commit 8b1ef29).
     - medium
     - Open. The rows stand in ``signoff/pending`` with their values; ``doc/set_filter.rst``
       gives the tables and the reasons seen. With the redrawn delay cell the measured ratios lie
       between 0.98 and 1.18, and the slower codes cannot be measured (row 29).
     - ``benches/setf_1.sp`` and ``benches/setf_2.sp`` in the signoff run of 2026-12-20
   * - 21
     - An inverter with hvt pfets balances at tt only at a p/n ratio of about 4.7. Two fingers of
       0.895 over a 0.42/0.15 nfet give 4.26, 5.9 % at tt and 25.8 % at ff on the extracted cell,
       and a third finger needs a fourth site.
     - high
     - The nfet of inv_1 is lengthened to 0.42/0.165 and its pfet is two 0.895/0.15 fingers.
       Cells are sized to within about 3 % at tt, because ss and ff then sit only about 5 points
       inside their limit of 25 %: buf_1 has 0.895 fingers in both stages, and cel2_1's main
       nfets are 0.2 long instead of 0.25 (0.15 since cel2_1 was resized for speed).
     - ``balance`` rows at tt, ss and ff in ``.ci/run`` of commit 8b1ef29 on two cores: inv_1
       0.68, 20.30 and 20.41 %, buf_1 0.66, 0.44 and 5.03 %, cel2_1 0.81, 5.75 and 4.38 %
   * - 22
     - The plan quoted a leakage gain of about four orders of magnitude from hvt pfets. Like for
       like, both libraries extracted and averaged over the input states, the gain on inv_1 is
       far smaller and depends on the corner.
     - medium
     - The gain is quoted per corner from characterised Liberty: inv_1 leaks 57.8 times less at
       tt, 496 times at ss and 2.97 times at ff. cel2_1 leaks 1.6 times more at ff than before,
       because its main nfets were shortened at the same time.
     - ``reports/leakage_standard_pfet.txt`` (make char at commit 13bb734, standard pfets, gmin
       1e-15) beside ``reports/datasheet.txt``, which ``make compare`` checks against a fresh
       run; ``tests/test_datasheet.py`` computes one ratio by hand
   * - 23
     - The leakage deck ran at ngspice's default gmin of 1e-12, which alone puts VDD\ :sup:`2`
       x gmin = 3.24 pW on an inverter output held at 1.8 V. The hvt inverter's real A-low
       figure is 0.020 pW, so the default reads its off state more than 100 times high, and
       signoff's arcs check accepts Liberty at the gmin that its own runs use.
     - medium
     - The leakage deck sets ``.option gmin=1e-15``.
     - ``tests/test_leakage.py``: the deck carries the option, and inv_1's A-low leakage lies
       within a factor of 3 of VDD times its off nfet's current and under a tenth of the gmin
       floor
   * - 24
     - Neither of signoff's DRC decks judges hvtp.3, the 0.18 enclosure of a pfet gate by hvtp:
       in a copy of the project whose bands were moved up to start at 1.12, 0.13 below the pfet
       diffusion, every cell passed drc and lvs in ``signoff run signoff/brick7.toml --only
       drc,lvs`` on 2026-12-20.
     - medium
     - hvtp is a layer of both edge profiles in ``rules/brick7.toml``, drawn by the template from
       1.07 to the top edge. The row ``own:drc:hvtp.3`` in ``signoff/pending`` records what
       signoff does not judge, with a reason that starts with "tool:".
     - ``tests/test_implants.py`` holds every pfet gate of every built cell to 0.18 and fails a
       gate 0.005 short below or beside it; ``tests/test_check_wells.py`` fails an hvtp band
       short of an edge or too shallow
   * - 25
     - At ss the starved inner node of dly2_2's code 3 still drew about 1.45 uA from the supply
       when the characteriser's window closed, 4 ns after the edge. That current was taken for
       leakage, and 10 fJ was subtracted from a cycle, so code 3 read 43.4 fJ, below code 2.
     - medium
     - The characteriser fails any edge whose supply current over the last tenth of its window,
       drawn for the whole window, exceeds 1 % of the arc's charge per cycle. The delay cells
       settle for 10 ns, and code 3 of dly2_2 at ss now reads 52.1 fJ. The redrawn cells settle
       for 16 ns (Characterisation, section Method).
     - ``tests/test_char.py``: a tail at the limit passes and one just past it fails, with the
       edges in both orders; ``make char`` at commit 01b9a22 passed the check at every point
   * - 26
     - ``make gds`` did not list the generators' shared modules (``cells/*.py``) among its
       inputs, so a change to ``cells/buf.py`` left the old GDS in place, and the extraction
       compared it with the new schematic.
     - low
     - The Makefile's sources include ``cells/*.py``.
     - none beyond the build itself; a stale GDS still fails lvs in ``signoff extract``
   * - 27
     - With binary-weighted legs the S0 leg is the increment of both the code 0 to 1 and the code
       2 to 3 steps, so the largest step over the smallest exceeds the span. It was 13.96 for
       dly2_1 and 20.13 for dly2_2 at tt in the signoff run of commit c45a995, against at most 3.
     - high
     - Thermometer legs, each the increment of one step of the code (``doc/library.rst``,
       section Delay cell).
     - dly2 rows span, step and step_ratio in the run of ``.ci/run`` at commit 86f9120: step ratio 2.52 to
       2.78, smallest step 33.7 % to 39.3 %, span 3.04 to 3.35
   * - 28
     - A limiter gated at a rail and placed next to the rail holds about half its channel's charge
       on the inner node between it and the switch, and dumps it onto N when the switch turns on.
     - high
     - Every leg runs from the rail through the A-gated switch and the limiter to N.
     - ``tests/test_delay_hand.py`` holds the code 3 rise within a factor of 1.5 of a hand
       calculation from the base leg's current (1771 against 1996 ps for dly2_1, 1991 against
       2027 ps for dly2_2). In the SET benches of the run of ``.ci/run`` at commit 86f9120 the delay from a
       glitch's edge is 0.82 to 1.10 times the clean delay (``doc/set_filter.rst``)
   * - 29
     - Leg 1 has two limiters in series on each side and cannot be made stronger than its
       shortest limiters. It sets code 0 at about 610 ps at tt (526/610 ps for dly2_1 and 505/600
       ps for dly2_2 at the shortest limiters, ``reports/brick7__dly2_*_sizing.txt``), so the cell
       is about three times slower than the first release, and the slower codes are out of reach
       of the SET bench's glitch source.
     - medium
     - Open. The SET rows that cannot be measured stand in ``signoff/pending``.
     - ``benches/setf_1.sp`` and ``benches/setf_2.sp`` in the run of ``.ci/run`` at commit 86f9120: codes 2
       and 3 at tt, 1 to 3 at ss and 3 at ff cannot be measured
   * - 30
     - The SET benches' windows of 4 ns ended before Y's upset or X's return for the slower
       redrawn delay cell, so the bench could miss either of them.
     - high
     - The glitch runs last 10 ns and the clean edge holds X high for 8 ns. The source, its
       interval and the 10 % criterion are unchanged.
     - ``benches/setf_1.sp`` and ``benches/setf_2.sp`` in the run of ``.ci/run`` at commit 86f9120
   * - 31
     - signoff's drc found met1 spacing of 0.11 between N's landing on the track at 1.87 and S1's
       on 1.53 in adjacent columns of the delay cell.
     - high
     - Room beside each N contact (``room()`` in ``cells/dly2.py``) keeps 0.38 between the
       centres of landings on neighbouring tracks.
     - drc of both delay cells in the run of ``.ci/run`` at commit 86f9120
   * - 32
     - H and L of the delay cells came from two devices gated by each other's output; cold, both
       powered up off for microseconds.
     - high
     - L's nfet is gated by a diode-connected pfet, H's pfet by L.
     - ``benches/powerup.sp``, rows ``dly2_N_powerup_*``

Not covered yet
---------------

The signoff run of ``.ci/run`` at commit 8b1ef29 (2026-12-20) covers layout, connectivity,
abutment, logic, Liberty and arcs of twelve cells (inv_1, buf_1, tiehi, tielo, dly2_1, dly2_2,
cel2_1, tap_1 and the four fill cells) at tt, ss and ff, the rows of inv_1, buf_1, dly2_1, dly2_2
and cel2_1, the SET filter benches, the routed block of every row cell, and the three planted
faults. The signoff run of ``.ci/run`` at commit 86f9120 on two cores (2026-12-21) judged the redrawn delay
cells and the resized C-element, with drc on both delay cells (row 31) and the rows of every
bench. Every dly2 row is met there. The stretch span of 4.5 is missed by both delay cells (3.04 to
3.35), which does not fail a run. The following stand in ``signoff/pending``:

- the SET filter's rows that cannot be measured with the bench's glitch source: ``ratio_c1`` at
  ss, ``ratio_c2`` at tt and ss, and ``ratio_c3`` and ``span`` at every corner, for both benches
  (rows 20 and 29);
- inv_1's area row, because signoff takes the bounding box of every drawn layer (row 15);
- licon.9 and hvtp.3, which signoff cannot check and ``tests/test_implants.py`` stands in for
  (rows 16 and 24);
- the cells, benches and rows of the second release (NAND2, flip-flop, DCO ring and TDC).

An earlier signoff run of the same cells on 2026-12-21, with ``benches/setf.py`` as it was before
commit 86f9120, printed no SET figures at all, because the post step stopped at the first code it
could not measure. The run of ``.ci/run`` at commit 86f9120 records ``ratio_c0`` of both benches at
every corner, and its other figures equal those of the earlier run.

The timing of the routed block is not signed off either: it has only a virtual clock, and no
check of the cells kind judges it.
