import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from brick7 import dly2
from bricklint.rules import load

from . import workers
from .cells import ROOT
from .measure import MeasureError
from .spice import MODELS, run

CODES = {0: (0, 0), 1: (1, 0), 2: (0, 1), 3: (1, 1)}

# each leg is sized at the code that adds it to the legs already sized
STAGES = [("base", 3), ("leg3", 2), ("leg2", 1), ("leg1", 0)]

# schematic devices of each leg's limiters, nfets then pfets
LIMITERS = {
    "base": (["XBLN"], ["XBLP"]),
    "leg1": (["X1LN1", "X1LN0"], ["X1LP1", "X1LP0"]),
    "leg2": (["X2LN"], ["X2LP"]),
    "leg3": (["X3ALN", "X3BLN"], ["X3ALP", "X3BLP"]),
}

SHORTEST, LONGEST, GRID = 0.15, 4.0, 0.01
STEPS, REFINE_STEPS, REFINE_SPAN = 10, 6, 1.5
LIMIT_TT = 5.0
MARGIN = 2.0


def snap(length):
    """A gate length on the 0.01 grid that columns centred on the 0.005 grid need, within the limits."""
    return min(LONGEST, max(SHORTEST, round(round(length / GRID) * GRID, 2)))


def schematic(text, size):
    """The cell's own schematic with every limiter's length set to the size's."""
    for leg, sides in LIMITERS.items():
        for names, length in zip(sides, size[leg]):
            for name in names:
                text, count = re.subn(rf"^({name} .*\bl=)\S+", rf"\g<1>{length:g}", text, flags=re.M)
                if count != 1:
                    raise ValueError(f"schematic: {count} lines of {name}, one expected")
    return text


def narrow(low, high, lengths, delays, target):
    """Each side's bracket after one run: a delay under the target lengthens that side's limiter."""
    low, high = list(low), list(high)
    for side, (length, delay) in enumerate(zip(lengths, delays)):
        if delay < target:
            low[side] = length
        else:
            high[side] = length
    return low, high


def nearest(history, side, target):
    """The length of one side whose delay came nearest the target; the shorter one on a tie."""
    return min(history, key=lambda entry: (abs(entry[1][side] - target), entry[0][side]))[0][side]


def figures(rise, fall):
    """Mean, mismatch, span, smallest step and step ratio of the four codes, as the delay benches give them."""
    mean = [(up + down) / 2 for up, down in zip(rise, fall)]
    mismatch = [200 * abs(up - down) / (up + down) for up, down in zip(rise, fall)]
    steps = [mean[code + 1] - mean[code] for code in range(3)]
    return {"mean": mean, "mismatch": mismatch, "span": mean[3] / mean[0],
            "step": 100 * min(steps) / mean[0], "ratio": max(steps) / min(steps)}


def corners():
    data = tomllib.loads((ROOT / "signoff" / "brick7.limits.toml").read_text())
    return {entry["name"]: (entry["process"], entry["vdd"], entry["temp"]) for entry in data["corner"]}


class Cell:
    """One drive of the delay cell, drawn, extracted and simulated in a folder of its own for each size."""

    def __init__(self, drive, work):
        self.drive = drive
        self.name = f"brick7__dly2_{drive}"
        self.work = Path(work).resolve()
        self.text = (ROOT / "cells" / self.name / f"{self.name}.spice").read_text()
        self.load = ROOT / "build" / "extracted" / "brick7__inv_1.spice"
        self.rules = load(ROOT / "rules" / "brick7.toml")
        self.runs = 0

    def extract(self, size):
        self.runs += 1
        folder = self.work / f"run{self.runs}"
        source = folder / "source"
        source.mkdir(parents=True, exist_ok=True)
        dly2.build(self.rules, self.drive, size).write(source / f"{self.name}.gds")
        (source / f"{self.name}.spice").write_text(schematic(self.text, size))
        config = folder / "config.toml"
        config.write_text("\n".join([
            'include = "signoff/brick7.limits.toml"', f'name = "sizing{self.drive}"', "", "[library]",
            f'cells = ["{self.name}"]', f'layout = "{source}/{{cell}}.gds"', f'schematic = "{source}/{{cell}}.spice"', ""]))
        done = subprocess.run(["signoff", "extract", str(config), "--to", str(folder / "extracted"),
                               "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True)
        netlist = folder / "extracted" / f"{self.name}.spice"
        if done.returncode != 0 or not netlist.exists():
            raise MeasureError(f"signoff extract of {self.name} at {size} failed: {(done.stdout + done.stderr).strip()[-400:]}")
        return folder, netlist

    def simulate(self, folder, netlist, codes, corner="tt"):
        """(rise, fall) in ps of each code, four brick7 inverters on Y and a ramp of 0.1 ns on A."""
        if not self.load.exists():
            raise FileNotFoundError(f"{self.load}: run make extract first")
        process, vdd, temp = corners()[corner]
        lines = [f"* {self.name} sizing at {corner}", f'.lib "{MODELS}" {process}', f'.include "{netlist.resolve()}"',
                 f'.include "{self.load}"', f".temp {temp:g}", f"vdd vdd 0 {vdd:g}",
                 f"va a 0 pwl(0 0 1n 0 1.1n {vdd:g} 8n {vdd:g} 8.1n 0)", "vs0 s0 0 0", "vs1 s1 0 0",
                 f"xdut a s0 s1 0 0 vdd vdd y {self.name}"]
        lines += [f"xl{number} y 0 0 vdd vdd o{number} brick7__inv_1" for number in range(4)]
        lines.append(".control")
        names = []
        for code in codes:
            s0, s1 = CODES[code]
            lines += [f"alter vs0 dc={vdd * s0:g}", f"alter vs1 dc={vdd * s1:g}", "tran 5p 15n 0 5p",
                      f"meas tran rise_{code} trig v(a) val={vdd / 2:g} rise=1 targ v(y) val={vdd / 2:g} rise=1",
                      f"meas tran fall_{code} trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} fall=1"]
            names += [f"rise_{code}", f"fall_{code}"]
        lines += ["quit", ".endc", ".end"]
        values = run("\n".join(lines) + "\n", names, folder / corner)
        return {code: (values[f"rise_{code}"] * 1e12, values[f"fall_{code}"] * 1e12) for code in codes}

    def delays(self, size, codes, corner="tt"):
        folder, netlist = self.extract(size)
        return self.simulate(folder, netlist, codes, corner)


def size_leg(cell, size, leg, code, target, bracket, steps, log):
    """Bisect the n and p limiter lengths of one leg, together, for a rise and a fall of the target at its code."""
    low, high = bracket
    history = []
    for _ in range(steps):
        lengths = tuple(snap(math.sqrt(a * b)) for a, b in zip(low, high))
        trial = dict(size, **{leg: lengths})
        delays = cell.delays(trial, [code])[code]
        history.append((lengths, delays))
        low, high = narrow(low, high, lengths, delays, target)
    chosen = (nearest(history, 0, target), nearest(history, 1, target))
    log.append(f"{leg} at code {code}, target {target:.0f} ps: "
               + "; ".join(f"{n:g}/{p:g} {rise:.0f}/{fall:.0f}" for (n, p), (rise, fall) in history)
               + f"; chosen {chosen[0]:g}/{chosen[1]:g}")
    return dict(size, **{leg: chosen})


def size_cell(drive, targets, start, passes, work, log):
    cell = Cell(drive, work)
    targets = list(targets)
    size = dict(start)
    reached = True
    for number in range(passes):
        log.append(f"pass {number + 1}")
        for leg, code in STAGES:
            target = targets[code]
            if number == 0:
                # the shortest limiters give the leg's greatest current, which must reach the target
                fastest = cell.delays(dict(size, **{leg: (SHORTEST, SHORTEST)}), [code])[code]
                log.append(f"{leg} at code {code} with the shortest limiters: {fastest[0]:.0f}/{fastest[1]:.0f} ps")
                if max(fastest) > target:
                    # the slower edge keeps its shortest limiter and the other edge is balanced to it
                    reached = False
                    targets[code] = max(fastest)
                    log.append(f"{leg} cannot reach {target:.0f} ps; its target becomes {targets[code]:.0f} ps")
                    target = targets[code]
                bracket, steps = ([SHORTEST, SHORTEST], [LONGEST, LONGEST]), STEPS
            else:
                bracket = ([snap(length / REFINE_SPAN) for length in size[leg]],
                           [snap(length * REFINE_SPAN) for length in size[leg]])
                steps = REFINE_STEPS
            size = size_leg(cell, size, leg, code, target, bracket, steps, log)
    results = {corner: cell.delays(size, list(CODES), corner) for corner in corners()}
    return size, results, reached, targets


def job(arguments):
    drive, targets, start, passes, work = arguments
    log = []
    size, results, reached, targets = size_cell(drive, targets, start, passes, work, log)
    return drive, targets, size, results, reached, log


def report(drive, targets, size, results, reached, log):
    found = {corner: figures([delays[code][0] for code in CODES], [delays[code][1] for code in CODES])
             for corner, delays in results.items()}
    tt = found["tt"]
    met = reached and max(tt["mismatch"]) <= LIMIT_TT - MARGIN
    lines = [f"# generated by char/sizing.py: brick7__dly2_{drive}, limiters bisected on the extracted cell at tt",
             "# four brick7__inv_1 loads (extracted), input ramp of 0.1 ns; each leg sized at the code that adds it",
             f"# targets of codes 0 to 3: {', '.join(f'{target:.0f}' for target in targets)} ps, as reached",
             ("# every leg reached its target and every code is balanced within "
              f"{LIMIT_TT - MARGIN:g} % at tt" if met else
              "# not met: a leg missed its target, or a code is out of balance by more than "
              f"{LIMIT_TT - MARGIN:g} % at tt"), ""]
    lines += log + [""]
    lines.append("chosen limiters, n/p length in um: "
                 + ", ".join(f"{leg} {size[leg][0]:g}/{size[leg][1]:g}" for leg, _ in STAGES))
    for corner, values in found.items():
        delays = results[corner]
        lines.append(f"{corner}: rise/fall ps " + " ".join(f"{delays[code][0]:.1f}/{delays[code][1]:.1f}" for code in CODES)
                     + ", mismatch % " + " ".join(f"{value:.2f}" for value in values["mismatch"])
                     + f", span {values['span']:.2f}, smallest step {values['step']:.1f} %, step ratio {values['ratio']:.2f}")
    return "\n".join(lines) + "\n", met


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.sizing",
                                     description="size the delay cell's limiters on its extracted layout")
    parser.add_argument("--drive", type=int, action="append", required=True)
    parser.add_argument("--targets", type=float, nargs=4, required=True, metavar="PS",
                        help="delays of codes 0 to 3 at tt, mean of rise and fall")
    parser.add_argument("--passes", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--jobs", type=workers.count, default=workers.cores(), metavar="N",
                        help="drives sized at once (default: the cores this process may use)")
    args = parser.parse_args(argv)

    jobs = [(drive, args.targets, dly2.SIZES[drive], args.passes, args.work / f"dly2_{drive}") for drive in args.drive]
    status = 0
    with ProcessPoolExecutor(max_workers=min(args.jobs, len(jobs))) as pool:
        try:
            outcomes = list(pool.map(job, jobs))
        except (MeasureError, ValueError, FileNotFoundError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 2
    for drive, targets, size, results, reached, log in outcomes:
        text, met = report(drive, targets, size, results, reached, log)
        path = ROOT / "reports" / f"brick7__dly2_{drive}_sizing.txt"
        path.write_text(text)
        print(f"sizing: wrote {path.relative_to(ROOT)}")
        print("\n".join(text.splitlines()[-4:]))
        status = max(status, 0 if met else 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
