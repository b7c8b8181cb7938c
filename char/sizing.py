import argparse
import itertools
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .cells import ROOT
from .spice import MODELS

# the delay cell's circuit; the legs, their widths and lengths are the parameters swept
CIRCUIT = """
.subckt delay A S0 S1 Y VPWR VGND
* complements of the code
xs0n s0b S0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs0p s0b S0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
xs1n s1b S1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs1p s1b S1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* base leg, always on
xbn n A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l={lbn}
xbp n A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.895 l={lbp}
* S0 leg, on when S0 = 0, and the S1 leg, two copies of it, on when S1 = 0
xan0 n A m0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l={ltn}
xen0 m0 s0b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l={ltn}
xap0 n A k0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.895 l={ltp}
xep0 k0 S0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.895 l={ltp}
xan1 n A m1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l={ltn} m=2
xen1 m1 s1b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l={ltn} m=2
xap1 n A k1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.895 l={ltp} m=2
xep1 k1 S1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.895 l={ltp} m=2
* restoring output of the given drive
xon Y n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={drive}
xop Y n VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 m={2 * drive}
.ends
.subckt load A Y VPWR VGND
xn Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.165
xp Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15 m=2
.ends
"""

CODES = {0: (0, 0), 1: (1, 0), 2: (0, 1), 3: (1, 1)}
SWEEP = {
    "ltn": [0.25, 0.3, 0.35],
    "ltp": [0.15],
    "lbn": [1.5, 2.0, 2.5, 3.0],
    "lbp": [0.5, 0.6, 0.7, 0.8, 1.0, 1.2],
}
LIMIT_TT = 5.0
MARGIN = 2.0


def deck(parameters, drive):
    """All four codes in one run: the ramp of 0.1 ns up and down, four inverter loads on Y."""
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    lines = [f"* delay cell sizing, drive {drive}", f'.lib "{MODELS}" tt', ".temp 25",
             f".param {values} drive={drive}", CIRCUIT,
             "vdd vdd 0 1.8", "va a 0 pwl(0 0 1n 0 1.1n 1.8 6n 1.8 6.1n 0)", "vs0 s0 0 0", "vs1 s1 0 0",
             "xdut a s0 s1 y vdd 0 delay"]
    lines += [f"xload{number} y o{number} vdd 0 load" for number in range(4)]
    lines += [".control"]
    for code, (s0, s1) in CODES.items():
        lines += [f"alter vs0 dc={1.8 * s0}", f"alter vs1 dc={1.8 * s1}", "tran 5p 11n 0 5p",
                  f"meas tran rise_{code} trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1",
                  f"meas tran fall_{code} trig v(a) val=0.9 fall=1 targ v(y) val=0.9 fall=1"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate(job):
    parameters, drive = job
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        Path(folder, "deck.sp").write_text(deck(parameters, drive))
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {name: float(value) for name, value in re.findall(r"^((?:rise|fall)_\d)\s*=\s*(\S+)", done.stdout, re.M)}
    if len(values) != 8:
        return parameters, None
    return parameters, figures(values)


def figures(values):
    """Per-code rise, fall, mismatch, and the span and smallest step, as the bench defines them."""
    rise = [values[f"rise_{code}"] * 1e12 for code in CODES]
    fall = [values[f"fall_{code}"] * 1e12 for code in CODES]
    mean = [(up + down) / 2 for up, down in zip(rise, fall)]
    mismatch = [200 * abs(up - down) / (up + down) for up, down in zip(rise, fall)]
    steps = [(mean[code + 1] - mean[code]) / mean[0] * 100 for code in range(3)]
    return {"rise": rise, "fall": fall, "mismatch": mismatch, "span": mean[3] / mean[0], "step": min(steps)}


def choose(results):
    """The widest span among the sizes whose every code keeps MARGIN below the mismatch limit, and whether one did;
    where none does, the size with the smallest worst mismatch."""
    measured = [(parameters, found) for parameters, found in results if found]
    fit = [pair for pair in measured if max(pair[1]["mismatch"]) <= LIMIT_TT - MARGIN]
    if fit:
        return max(fit, key=lambda pair: (pair[1]["span"], -max(pair[1]["mismatch"]))), True
    return min(measured, key=lambda pair: (max(pair[1]["mismatch"]), -pair[1]["span"])), False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.sizing", description="size the delay cell's legs at tt")
    parser.add_argument("--drive", type=int, default=1)
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    keys = list(SWEEP)
    jobs = [(dict(zip(keys, values)), args.drive) for values in itertools.product(*SWEEP.values())]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(evaluate, jobs))
    failed = sum(found is None for _, found in results)
    if failed == len(results):
        print("sizing: no run gave all eight measures", file=sys.stderr)
        return 1
    (chosen, found), met = choose(results)

    lines = [f"# generated by char/sizing.py: delay cell of drive {args.drive}, tt, 1.8 V, 25 C, schematic",
             "# four brick7 inverter loads, input ramp of 0.1 ns, all four codes in one ngspice run",
             f"# swept: {', '.join(f'{key} {SWEEP[key]}' for key in keys)}; {len(results)} sizes, {failed} without a result",
             (f"# chosen: the widest span with every code's mismatch at most {LIMIT_TT - MARGIN:g} %" if met else
              f"# no size kept every code's mismatch at most {LIMIT_TT - MARGIN:g} %; chosen: the smallest worst mismatch"),
             "", "  ".join(f"{key:<5}" for key in keys) + "  span   step%  mismatch% c0..c3"]
    ranked = sorted((pair for pair in results if pair[1]), key=lambda pair: -pair[1]["span"])
    for parameters, result in ranked:
        if max(result["mismatch"]) <= LIMIT_TT:
            lines.append("  ".join(f"{parameters[key]:<5g}" for key in keys) + f"  {result['span']:<5.2f}  {result['step']:<5.1f}  "
                         + " ".join(f"{value:.1f}" for value in result["mismatch"]))
    lines += ["", "chosen: " + ", ".join(f"{key} = {chosen[key]:g}" for key in keys),
              "rise ps: " + " ".join(f"{value:.1f}" for value in found["rise"]),
              "fall ps: " + " ".join(f"{value:.1f}" for value in found["fall"]),
              "mismatch %: " + " ".join(f"{value:.2f}" for value in found["mismatch"]),
              f"span {found['span']:.2f}, smallest step {found['step']:.1f} % of code 0"]
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-5:]))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
