import argparse
import os
import resource
import sys
import time
from pathlib import Path

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import klayout.db as db  # noqa: E402

from . import checks  # noqa: E402
from .cli import guarded, run_checks  # noqa: E402
from .readers import read_library  # noqa: E402
from .rules import RuleError, load  # noqa: E402


def main(argv=None):
    return guarded("benchmark", benchmark, argv)


def floor(gds_paths, lef_paths):
    """Seconds that klayout.db alone takes to read the GDS and the LEF files, each LEF into a layout of its own."""
    start = time.perf_counter()
    for path in gds_paths:
        db.Layout().read(str(path))
    options = db.LoadLayoutOptions()
    options.lefdef_config.produce_via_geometry = True

    # klayout.db opens LEF only by the suffix .lef, so a technology LEF (.tlef) is read by bricklint alone
    for path in lef_paths:
        if Path(path).suffix.lower() == ".lef":
            db.Layout().read(str(path), options)
    return time.perf_counter() - start


def measure(name, rules, gds_paths, lef_paths):
    """Timings and figures of one library, as lines of the report, and the ERRORs of its checks."""
    # one untimed read first, so neither timing pays for a cold file cache
    floor(gds_paths, lef_paths)
    klayout = floor(gds_paths, lef_paths)

    start = time.perf_counter()
    library = read_library(rules, gds_paths, lef_paths)
    read = time.perf_counter() - start
    if library.errors:
        return [], [f"{name}: {error}" for error in library.errors]
    cells = [cell_name for cell_name, cell in library.cells.items() if cell.macro is not None and cell.vertices]
    verdicts = run_checks(library, cells, list(checks.NAMES))
    total = time.perf_counter() - start

    lines = [f"{name}: cells {len(verdicts)}"]
    for key, value in checks.stats("abutment").items():
        lines.append(f"{name}: abutment {key.replace('_', ' ')} {value}")
    lines.append(f"{name}: klayout.db reads its GDS and LEF in {klayout:.2f} s; bricklint reads them in {read:.1f} s "
                 f"({read / klayout:.1f} times that), runs all checks in {total - read:.1f} s, "
                 f"{total:.1f} s in all, {total / klayout:.1f} times the reading of klayout.db")
    lines.append(f"{name}: peak memory so far {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB")
    errors = sorted({result.error for results in verdicts.values() for result in results.values() if result.error})
    return lines, [f"{name}: {error}" for error in errors]


def benchmark(argv):
    parser = argparse.ArgumentParser(prog="python -m bricklint.benchmark",
                                     description="time every check on whole libraries on one core, one library "
                                                 "after the other, each against klayout.db reading its files")
    parser.add_argument("--rules", required=True, action="append", metavar="TOML",
                        help="a library's rule file; repeat --rules, --gds and --lef for each library")
    parser.add_argument("--gds", required=True, action="append", nargs="+", help="GDS files of the library")
    parser.add_argument("--lef", required=True, action="append", nargs="+",
                        help="LEF files of the library and of its SITE")
    args = parser.parse_args(argv)
    if not len(args.rules) == len(args.gds) == len(args.lef):
        parser.error("give --rules, --gds and --lef once for each library")
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})

    libraries = []
    for rules_path, gds_paths, lef_paths in zip(args.rules, args.gds, args.lef):
        try:
            rules = load(rules_path)
        except RuleError as error:
            print(f"benchmark: {error}", file=sys.stderr)
            return 2
        for path in [*gds_paths, *lef_paths]:
            if not Path(path).is_file():
                print(f"benchmark: {path}: no such file", file=sys.stderr)
                return 2
        libraries.append((Path(rules_path).stem, rules, gds_paths, lef_paths))

    failed = False
    for name, rules, gds_paths, lef_paths in libraries:
        lines, errors = measure(name, rules, gds_paths, lef_paths)
        for line in lines:
            print(f"benchmark: {line}")
        for error in errors:
            print(f"benchmark: ERROR: {error}", file=sys.stderr)
        failed = failed or bool(errors)
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
