import argparse
import os
import resource
import sys
import time

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from . import checks  # noqa: E402
from .cli import guarded, run_checks  # noqa: E402
from .readers import read_library  # noqa: E402
from .rules import RuleError, load  # noqa: E402


def main(argv=None):
    return guarded("benchmark", benchmark, argv)


def benchmark(argv):
    parser = argparse.ArgumentParser(prog="python -m bricklint.benchmark",
                                     description="time every check on a whole library on one core")
    parser.add_argument("--rules", required=True, metavar="TOML", help="the library's rule file")
    parser.add_argument("--gds", required=True, nargs="+", help="GDS files of the library")
    parser.add_argument("--lef", required=True, nargs="+", help="LEF files of the library and of its SITE")
    args = parser.parse_args(argv)
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})

    start = time.perf_counter()
    try:
        rules = load(args.rules)
    except RuleError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 2
    library = read_library(rules, args.gds, args.lef)
    read = time.perf_counter() - start
    if library.errors:
        print("benchmark: " + "; ".join(library.errors), file=sys.stderr)
        return 2
    cells = [name for name, cell in library.cells.items() if cell.macro is not None and cell.vertices]
    verdicts = run_checks(library, cells, list(checks.NAMES))
    total = time.perf_counter() - start

    stats = checks.stats("abutment")
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    print(f"benchmark: cells {len(verdicts)}")
    for key, value in stats.items():
        print(f"benchmark: abutment {key.replace('_', ' ')} {value}")
    print(f"benchmark: read {read:.1f} s, all checks {total - read:.1f} s, total {total:.1f} s on one core")
    print(f"benchmark: peak memory {peak:.0f} MB")
    errors = sorted({result.error for results in verdicts.values() for result in results.values() if result.error})
    for error in errors:
        print(f"benchmark: ERROR: {error}", file=sys.stderr)
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
