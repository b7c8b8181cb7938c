"""brick7 beside sky130_fd_sc_hd: area, delay, energy and leakage at one reference point.

Every figure is read from the two libraries' typical Liberty files (tt, 25 C,
1.80 V) and their LEF files; nothing is simulated here. The reference point is
a 0.1 ns input transition and a load of four inputs of the library's own inv_1
(pin A capacitance). Energy is per cycle, an output rise and an output fall:
the sum of the rise_power and fall_power tables of the arc, plus the energy
tables of the input pins that switch with it. sky130_fd_sc_hd splits the load's
C*V^2 between its rise and fall tables and brick7 leaves it out of both, so the
per-cycle sum is the one figure that compares; on its own an hd fall table
reads negative.

    python -m char.compare --hd-lib HD.lib --hd-lef HD.lef [--write]
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from bricklint.model import ReadError
from bricklint.readers import read_lef_headers
from char import libread

ROOT = Path(__file__).resolve().parents[1]
BRICK7_LIB = ROOT / "lib" / "brick7__tt_025C_1v80.lib"
REPORT = ROOT / "reports" / "kit_comparison.txt"
SLEW = 0.1
FANOUT = 4
B7, HD = "brick7__", "sky130_fd_sc_hd__"
DELAY_CELLS = ["dlygate4sd1_1", "dlygate4sd2_1", "dlygate4sd3_1", "dlymetal6s2s_1", "dlymetal6s4s_1",
               "dlymetal6s6s_1", "clkdlybuf4s15_1", "clkdlybuf4s18_1", "clkdlybuf4s25_1", "clkdlybuf4s50_1"]
CODES = {0: "!S1&!S0", 1: "!S1&S0", 2: "S1&!S0", 3: "S1&S0"}


class CompareError(Exception):
    pass


@dataclass
class Arc:
    """Delays (ns) and output transitions (ns) for each output edge, and energy per cycle (pJ)."""

    delay: dict
    transition: dict
    energy: float


def cell(library, name):
    try:
        return library.named("cell", name)
    except libread.LibertyError:
        raise CompareError(f"{library.args[0]} has no cell {name}") from None


def capacitance(library, name, pin):
    return cell(library, name).named("pin", pin).number("capacitance")


def reference_load(library, prefix):
    return FANOUT * capacitance(library, prefix + "inv_1", "A")


def _one(groups, what):
    if len(groups) != 1:
        raise CompareError(f"{len(groups)} {what}")
    return groups[0]


def arc(library, name, related, output, slew, load, when=None, edges=("rise", "fall"), switching=()):
    """The figures of one arc. when=None takes the arc without a condition.

    edges names the output edges the arc is read for, and each comes from the one
    timing group whose condition matches; switching names the input pins whose own
    energy tables count with the arc."""
    pin = cell(library, name).named("pin", output)
    delay, transition, energy = {}, {}, 0.0
    for edge in edges:
        condition = when[edge] if isinstance(when, dict) else when
        label = f"{name} {related} to {output} when {condition or 'any'}"
        timing = _one([g for g in pin.all("timing") if g.attrs.get("related_pin") == related
                       and g.attrs.get("when") == condition], f"timing groups for {label}")
        power = _one([g for g in pin.all("internal_power") if g.attrs.get("related_pin") == related
                      and g.attrs.get("when") == condition], f"internal_power groups for {label}")
        for kind, into in ((f"cell_{edge}", delay), (f"{edge}_transition", transition)):
            into[edge] = libread.table(library, _one(timing.all(kind), f"{kind} tables for {label}")).at(slew, load)
        energy += libread.table(library, _one(power.all(f"{edge}_power"), f"{edge}_power tables for {label}")).at(slew, load)
    for name_in in switching:
        for edge in edges:
            energy += input_energy(library, name, name_in, edge, slew)
    return Arc(delay, transition, energy)


def input_energy(library, name, pin, edge, slew):
    """The energy table of an input pin for one input edge at this transition, 0 where the pin has none."""
    total = 0.0
    for group in cell(library, name).named("pin", pin).all("internal_power"):
        total += libread.table(library, _one(group.all(f"{edge}_power"), f"{edge}_power of {name} {pin}")).at(slew)
    return total


def closest(steps, wanted):
    """The name whose step lies closest to wanted; the first of a tie."""
    if not steps:
        raise CompareError("no delay cell to choose from")
    return min(steps, key=lambda name: abs(steps[name] - wanted))


def chain(library, delay_cell, load, slew=SLEW):
    """Four selectable delays from three chained delay cells and mux4_1.

    The input drives delay cell 1 and mux input A0; cell k drives cell k+1 and
    mux input Ak; cell 3 drives A3 alone. Code k selects Ak. Each delay cell
    gets the transition the one before it makes, and every cell of the chain
    switches on every input edge, whichever code is set."""
    mux = HD + "mux4_1"
    stage = HD + delay_cell
    d_in = capacitance(library, stage, "A")
    codes = {}
    for edge in ("rise", "fall"):
        arrival, transition, energy = 0.0, slew, 0.0
        taps = [(0.0, slew)]
        for index in range(3):
            stage_load = capacitance(library, mux, f"A{index + 1}") + (d_in if index < 2 else 0.0)
            figures = arc(library, stage, "A", "X", transition, stage_load, edges=(edge,), switching=("A",))
            energy += input_energy(library, mux, f"A{index}", edge, taps[-1][1]) + figures.energy
            arrival += figures.delay[edge]
            transition = figures.transition[edge]
            taps.append((arrival, transition))
        energy += input_energy(library, mux, "A3", edge, transition)
        for code, (start, tap_slew) in enumerate(taps):
            figures = arc(library, mux, f"A{code}", "X", tap_slew, load, edges=(edge,))
            entry = codes.setdefault(code, {"delay": {}, "energy": 0.0})
            entry["delay"][edge] = start + figures.delay[edge]
            entry["energy"] += energy + figures.energy
    return {code: Arc(entry["delay"], {}, entry["energy"]) for code, entry in codes.items()}


def sizes(path):
    try:
        return {name: macro.size[0] * macro.size[1] for name, macro in read_lef_headers(path).items() if macro.size}
    except (OSError, ReadError) as error:
        raise CompareError(f"{path}: {error}") from None


def ps(value):
    return f"{value * 1000:.1f}"


def fj(value):
    return f"{value * 1000:.2f}"


def report(brick7, hd, hd_lef_sizes, brick7_lef_sizes, hd_name, brick7_name):
    """The comparison report as text."""
    b_load, h_load = reference_load(brick7, B7), reference_load(hd, HD)
    area = {}

    def cell_area(library, name):
        area[name] = cell(library, name).number("area")
        return area[name]

    lines = [f"# generated by char/compare.py from {brick7_name} and {hd_name}, and the two libraries' LEF files",
             f"# reference point: input transition {SLEW} ns; load four inputs of each library's inv_1:"
             f" brick7 {b_load * 1000:.2f} fF, hd {h_load * 1000:.2f} fF",
             "# energy per cycle (an output rise and an output fall), the load's C*V^2 left out; leakage is cell_leakage_power",
             "", "## logic cells",
             f"{'brick7 cell':<16}{'kit equivalent':<34}{'area um2':>18}{'rise ps':>16}{'fall ps':>16}{'energy fJ':>16}{'leak nW':>16}",
             f"{'':<50}{'b7 / hd':>18}{'b7 / hd':>16}{'b7 / hd':>16}{'b7 / hd':>16}{'b7 / hd':>16}"]

    def row(left, right, a, b, leak_a, leak_b, arc_a=None, arc_b=None):
        cells = [f"{a:.3f} / {b:.3f}"]
        if arc_a is None:
            cells += ["-", "-", "-"]
        else:
            cells += [f"{ps(arc_a.delay[e])} / {ps(arc_b.delay[e])}" for e in ("rise", "fall")]
            cells.append(f"{fj(arc_a.energy)} / {fj(arc_b.energy)}")
        cells.append(f"{leak_a:.3f} / {leak_b:.3f}")
        lines.append(f"{left:<16}{right:<34}" + "".join(f"{c:>16}" if i else f"{c:>18}" for i, c in enumerate(cells)))

    for name, kit, pins in (("inv_1", "inv_1", ("A", "Y", "A", "Y")), ("buf_1", "buf_1", ("A", "X", "A", "X"))):
        b, h = cell(brick7, B7 + name), cell(hd, HD + kit)
        row(name, kit, cell_area(brick7, B7 + name), cell_area(hd, HD + kit),
            b.number("cell_leakage_power"), h.number("cell_leakage_power"),
            arc(brick7, B7 + name, pins[0], pins[1], SLEW, b_load), arc(hd, HD + kit, pins[2], pins[3], SLEW, h_load))
    conb = cell(hd, HD + "conb_1")
    for name in ("tiehi", "tielo"):
        row(name, "conb_1 (HI and LO in one)", cell_area(brick7, B7 + name), cell_area(hd, HD + "conb_1"),
            cell(brick7, B7 + name).number("cell_leakage_power"), conb.number("cell_leakage_power"))
    maj_load = h_load + capacitance(hd, HD + "maj3_1", "C")
    row("cel2_1", "maj3_1, X fed back to C", cell_area(brick7, B7 + "cel2_1"), cell_area(hd, HD + "maj3_1"),
        cell(brick7, B7 + "cel2_1").number("cell_leakage_power"), cell(hd, HD + "maj3_1").number("cell_leakage_power"),
        arc(brick7, B7 + "cel2_1", "A", "Y", SLEW, b_load, when={"rise": "B", "fall": "!B"}),
        arc(hd, HD + "maj3_1", "A", "X", SLEW, maj_load, switching=("A", "C")))
    lines.append("# cel2_1: A to Y rising with B high and falling with B low; maj3_1: A to X with its own C"
                 f" input added to the load ({maj_load * 1000:.2f} fF), the energy tables of A and C counted")

    dly = cell(brick7, B7 + "dly2_1")
    b_codes = {code: arc(brick7, B7 + "dly2_1", "A", "Y", SLEW, b_load, when=when) for code, when in CODES.items()}
    mean = {code: sum(figure.delay.values()) / 2 for code, figure in b_codes.items()}
    step = (mean[3] - mean[0]) / 3
    stages = {}
    for name in DELAY_CELLS:
        single = arc(hd, HD + name, "A", "X", SLEW, capacitance(hd, HD + name, "A"))
        stages[name] = sum(single.delay.values()) / 2
    chosen = closest(stages, step)
    h_codes = chain(hd, chosen, h_load)
    kit_area = cell(hd, HD + "mux4_1").number("area") + 3 * cell(hd, HD + chosen).number("area")
    kit_leak = cell(hd, HD + "mux4_1").number("cell_leakage_power") + 3 * cell(hd, HD + chosen).number("cell_leakage_power")
    area["dly2_1 kit set"] = kit_area
    for code in CODES:
        row(f"dly2_1 code {code}", f"3 x {chosen} + mux4_1", dly.number("area"), kit_area,
            dly.number("cell_leakage_power"), kit_leak, b_codes[code], h_codes[code])
    lines.append(f"# dly2_1: mean step {ps(step)} ps from code 0 to code 3; the kit delay cell chosen is the one whose"
                 " own delay, driving one input like it, lies closest to that step:")
    lines.append("#   " + ", ".join(f"{name} {ps(stages[name])}" for name in DELAY_CELLS))
    lines.append("# the kit set's leakage is the sum of its cells' cell_leakage_power")

    lines += ["", "## physical cells (area from LEF SIZE; the kit's are not in its Liberty file)",
              f"{'brick7 cell':<16}{'kit equivalent':<34}{'area um2':>18}"]
    for name, kit in (("tap_1", "tapvpwrvgnd_1"), ("fill_1", "fill_1"), ("fill_2", "fill_2"),
                      ("fill_4", "fill_4"), ("fill_8", "fill_8")):
        for side, table in ((B7 + name, brick7_lef_sizes), (HD + kit, hd_lef_sizes)):
            if side not in table:
                raise CompareError(f"no LEF SIZE for {side}")
        lines.append(f"{name:<16}{kit:<34}{brick7_lef_sizes[B7 + name]:>8.3f} / {hd_lef_sizes[HD + kit]:.3f}")
    return "\n".join(lines) + "\n", area


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--hd-lib", required=True)
    parser.add_argument("--hd-lef", required=True)
    parser.add_argument("--write", action="store_true", help="rewrite reports/kit_comparison.txt")
    args = parser.parse_args(argv)
    try:
        brick7 = libread.read(BRICK7_LIB)
        hd = libread.read(args.hd_lib)
        b7_sizes = {}
        for lef in sorted((ROOT / "lef").glob("brick7__*.lef")):
            b7_sizes.update(sizes(lef))
        text, _ = report(brick7, hd, sizes(args.hd_lef), b7_sizes, Path(args.hd_lib).name, BRICK7_LIB.name)
    except (libread.LibertyError, CompareError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return publish("compare", text, REPORT, args.write)


def publish(tool, text, report_path, write):
    """Write the report, or print the fresh text and fail when the committed report differs from it."""
    if write:
        report_path.write_text(text)
        print(f"wrote {report_path.relative_to(ROOT)}")
        return 0
    sys.stdout.write(text)
    if not report_path.is_file() or report_path.read_text() != text:
        print(f"{tool}: {report_path.relative_to(ROOT)} differs from this run; `make compare-report` rewrites it",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
