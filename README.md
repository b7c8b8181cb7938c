# bricklint and brick7

bricklint is a Python QA kit for standard-cell libraries, built on klayout.db. brick7 is the dense SKY130 library that proves it: a row of 2.38 um (seven met1 pitches of 0.34 um) on a site of 0.46 um, with cells drawn by the project's own generators from one rule file, `rules/brick7.toml`: an inverter and a buffer in two drives each, a tie cell of both levels, a 2-bit delay cell in two drives, a Muller C-element, a tap and fill cells. Every pfet is the kit's high-threshold device, `sky130_fd_pr__pfet_01v8_hvt`. The library is characterised at three corners: tt (1.80 V, 25 C), ss (1.60 V, 100 C) and ff (1.95 V, -40 C).

## Commands

Both commands do all set-up on a fresh machine (a virtual environment in `.venv/` with the Python packages the project imports):

    make          # build, extract and characterise the cells, lint them, route the block and run the sign-off
    make test     # run the tests

Other targets: `make gds`, `make lef`, `make extract`, `make char` (Liberty at tt, ss and ff), `make verilog`, `make lint` (bricklint on brick7), `make block` (the routed block in OpenROAD-flow-scripts), `make survey` (bricklint on the kit's sky130_fd_sc_hd and on sky130_fd_sc_hdll, compared with `reports/sky130_fd_sc_hd.txt` and `reports/sky130_fd_sc_hdll.txt`), `make compare` (each brick7 cell simulated beside its nearest kit circuit at tt, ss and ff, both from `signoff extract` netlists, and the datasheet from brick7's three Liberty files and that comparison, checked against `reports/kit_comparison.txt` and `reports/datasheet.txt`; `make compare-report` rewrites them, and `make kit-extract` extracts the kit's cells), `make benchmark` (both libraries timed against klayout.db's reading) and `make signoff`. `make views` copies the built LEF, Liberty and Verilog into the committed `lef/`, `lib/` and `verilog/` and is run by hand after a change to a cell, never by CI.

`make char` prints a line for each cell and corner as it finishes (`char ss 12/21 brick7__dly2_1 55 s`, the seconds from the start of its first simulation to the end of its last) and runs one ngspice for each core, or `JOBS` of them (`make char JOBS=2`; `python -m char.sizing` takes `--jobs N` too). Extraction, characterisation, the Verilog models, the block and the sign-off run again only when their inputs change, so a second `make` with nothing changed does none of them. A change to a layout generator under `cells/` or `src/brick7/`, to `rules/brick7.toml`, `cells/cells.txt` or `src/bricklint/` rebuilds the GDS and so characterises again. The sign-off depends on every tracked file, because its planted faults rebuild a copy of the project.

## bricklint on another library

bricklint holds a library's GDS and LEF to a rule file that gives its template: layers, site, rails, tracks, wells, keep-outs and implant bands. Start from `rules/sky130_fd_sc_hd.toml`, which is the kit's own template, and change the values that differ. Every key is required unless the bricklint manual says otherwise, and a key that bricklint does not read is an error. `process.kit` names the kit's folder under `$PDK_ROOT` (`sky130A`, for example). The LEF files given must also define the cells' SITE, so pass the kit's technology LEF or a site LEF with the cells' LEF:

    bricklint check --rules mylib.toml --gds mylib.gds --lef tech.tlef mylib.lef \
        --json lint.json --markers lint.lyrdb

The command prints a verdict for each cell and check, then the findings, then a summary line. `bricklint check --help` lists the options.

| Exit code | Meaning |
|---|---|
| 0 | every verdict is PASS |
| 1 | a check found a fault (FAIL), or a cell is in only one of the GDS and the LEF |
| 2 | a check could not run (ERROR), or the rule file, an input or an output path is bad |

The marker file holds a category for each check and a marker for each finding, in the cell it names. `klayout mylib.gds -m lint.lyrdb` opens the GDS with the markers in KLayout's marker browser.

## Tools the project needs

The project uses the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and OpenROAD-flow-scripts under `$FLOW_HOME`, and the sign-off command `signoff`, which judges what the project has built. `signoff run signoff/brick7.toml` prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/bricklint/` | the kit, which knows nothing of brick7: rule file reader, PCells, LEF writer, GDS and LEF readers, the five checks, the report, the survey, command line |
| `src/brick7/` | brick7's drawing code: the cell template `CellLayout`, which is handed the rules, column placement, the builders of the delay and tie cells, and `python -m brick7.generate` |
| `rules/` | `brick7.toml`, the template and the device rules, and `sky130_fd_sc_hd.toml` and `sky130_fd_sc_hdll.toml`, the kit's templates as bricklint reads them |
| `cells/NAME/` | the layout generator `layout.py`, the schematic `NAME.spice`, the logic `cell.toml` and the model `function.v` of each cell, imported as the package `cells.NAME`; `cells/cells.txt` is the list of cells |
| `char/` | the characteriser, the Verilog model writer, the delay cell's sizing on its extracted layout, the Liberty reader, the comparison with the kit and the datasheet |
| `benches/` | ngspice benches that signoff runs at every corner, and `dco_routed.py`, which simulates the DCO ring with the routed block's wire capacitances |
| `block/` | the routed block: netlist, constraints, flow configuration, platform files and `tracks.py`, which writes the routing tracks from the rule file |
| `lef/`, `lib/`, `verilog/` | committed views, written by `make views` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | reference manual: the template, the library, characterisation, the SET filter, the DCO ring, the block, bricklint, the surveys of sky130_fd_sc_hd and sky130_fd_sc_hdll, the design review |
| `reports/` | the last lint of brick7, the surveys of sky130_fd_sc_hd and sky130_fd_sc_hdll, the comparison with the kit, the datasheet, the delay cells' sizing reports and `leakage_standard_pfet.txt`, the leakage of the standard-pfet release at the three corners, which the datasheet prints beside brick7's |
| `survey/` | OpenROAD's pin access on the kit's cells, its comparison with the access check, and the spot checks of the sky130_fd_sc_hdll survey |
| `tests/` | pytest, with inputs in `tests/cases/` |
