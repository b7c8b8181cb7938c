import argparse
import sys
import time

from . import checks, generate, report
from .model import Result
from .readers import read_library
from .rules import RuleError, load


def run_checks(library, cells, names):
    """Verdicts {cell: {check: Result}}; each check's own figures and CPU time go to standard error."""
    verdicts = {cell: {} for cell in cells}
    for name in names:
        start = time.process_time()
        if library.errors:
            results = {cell: Result.failed_to_run("; ".join(library.errors)) for cell in cells}
        else:
            results = checks.run(name, library, cells)
        seconds = time.process_time() - start
        for cell in cells:
            verdicts[cell][name] = results[cell]
        stats = getattr(checks.module(name).run, "last_stats", None) or {}
        figures = ", ".join(f"{key.replace('_', ' ')} {value}" for key, value in stats.items())
        print(f"bricklint: {name}: {figures + ', ' if figures else ''}{seconds:.2f} s", file=sys.stderr)
    return verdicts


def unmatched(library):
    """Cells with a GDS cell and no LEF macro, or the other way round: library findings, not checks."""
    found = [(name, "in the GDS with no LEF macro") for name, cell in library.cells.items() if cell.macro is None]
    found += [(name, "a LEF macro with no GDS cell") for name, cell in library.cells.items()
              if cell.macro is not None and not cell.vertices]
    return sorted(found)


def check(argv):
    parser = argparse.ArgumentParser(prog="bricklint check", description="check a library against its rule file")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--gds", required=True, nargs="+")
    parser.add_argument("--lef", required=True, nargs="+")
    parser.add_argument("--cells", nargs="+")
    parser.add_argument("--checks", nargs="+", choices=checks.NAMES, default=list(checks.NAMES))
    parser.add_argument("--json")
    parser.add_argument("--markers")
    args = parser.parse_args(argv)

    try:
        rules = load(args.rules)
    except RuleError as error:
        print(f"bricklint: {error}", file=sys.stderr)
        return 2
    library = read_library(rules, args.gds, args.lef, args.cells)

    # a cell that was named must be judged; one found in only one of the views is a library finding
    missing = [] if args.cells or library.errors else unmatched(library)
    cells = [name for name in library.cells if name not in {cell for cell, _ in missing}]
    if not cells:
        for error in library.errors:
            print(f"bricklint: {error}", file=sys.stderr)
        print("bricklint: no cell to check", file=sys.stderr)
        return 2

    verdicts = run_checks(library, cells, args.checks)
    sys.stdout.write(report.table(verdicts, args.checks, missing))
    if args.json:
        report.write_json(args.json, verdicts, args.checks, missing)
    if args.markers:
        report.write_markers(args.markers, verdicts, args.checks, missing)
    return report.exit_code(verdicts, missing)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"check": check, "generate": generate.main}
    if not argv or argv[0] not in commands:
        print("usage: bricklint {check,generate} ...", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
