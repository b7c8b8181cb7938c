import argparse
import os
import sys
import time
import traceback
from pathlib import Path

from . import checks, report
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
        stats = checks.stats(name)
        figures = ", ".join(f"{key.replace('_', ' ')} {value}" for key, value in stats.items())
        print(f"bricklint: {name}: {figures + ', ' if figures else ''}{seconds:.2f} s", file=sys.stderr)
    return verdicts


def unmatched(library):
    """Cells with a GDS cell and no LEF macro, or the other way round: library findings, not checks."""
    found = [(name, "in the GDS with no LEF macro") for name, cell in library.cells.items() if cell.macro is None]
    found += [(name, "a LEF macro with no GDS cell") for name, cell in library.cells.items()
              if cell.macro is not None and not cell.vertices]
    return sorted(found)


def output_problem(path):
    """Why a report file cannot be written at this path, or None."""
    path = Path(path)
    if path.is_dir():
        return f"{path}: is a folder"
    if not path.parent.is_dir():
        return f"{path}: the folder {path.parent} does not exist"
    if not os.access(path.parent, os.W_OK) or (path.exists() and not os.access(path, os.W_OK)):
        return f"{path}: cannot be written"
    return None


def check(argv):
    parser = argparse.ArgumentParser(
        prog="bricklint check", description="check a library against its rule file",
        epilog="exit codes: 0 every verdict PASS, 1 a FAIL or a library finding, 2 an ERROR or bad input")
    parser.add_argument("--rules", required=True, metavar="TOML", help="the library's rule file")
    parser.add_argument("--gds", required=True, nargs="+", help="GDS files of the cells")
    parser.add_argument("--lef", required=True, nargs="+",
                        help="LEF files of the cells and of their SITE (a technology LEF may be given)")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="check only these cells (default: every cell of the GDS and LEF)")
    parser.add_argument("--checks", nargs="+", choices=checks.NAMES, default=list(checks.NAMES), metavar="CHECK",
                        help=f"run only these checks, of {', '.join(checks.NAMES)} (default: all)")
    parser.add_argument("--json", metavar="FILE", help="also write the verdicts and findings as JSON")
    parser.add_argument("--markers", metavar="FILE.lyrdb",
                        help="also write the findings as a marker database for KLayout's marker browser")
    args = parser.parse_args(argv)

    try:
        rules = load(args.rules)
    except RuleError as error:
        print(f"bricklint: {error}", file=sys.stderr)
        return 2
    for option, path in (("--json", args.json), ("--markers", args.markers)):
        problem = path and output_problem(path)
        if problem:
            print(f"bricklint: {option} {problem}", file=sys.stderr)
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
    try:
        if args.json:
            report.write_json(args.json, verdicts, args.checks, missing)
        if args.markers:
            report.write_markers(args.markers, verdicts, args.checks, missing, args.gds)
    except OSError as error:
        print(f"bricklint: {error.filename}: cannot be written ({error.strerror})", file=sys.stderr)
        return 2
    return report.exit_code(verdicts, missing)


COMMANDS = {"check": check}


def guarded(prefix, command, argv):
    """Run a command; a crash exits 2 like any ERROR, never 1 like a FAIL."""
    try:
        return command(argv)
    except Exception as error:  # noqa: BLE001 - every crash must surface as exit 2
        where = traceback.extract_tb(error.__traceback__)[-1]
        print(f"{prefix}: crashed: {type(error).__name__}: {error} ({Path(where.filename).name}:{where.lineno})",
              file=sys.stderr)
        return 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        parser = argparse.ArgumentParser(
            prog="bricklint", usage="bricklint [-h] {check} ...",
            description="QA of a standard-cell library against its rule file",
            epilog="run 'bricklint COMMAND --help' for the options of a command")
        parser.add_argument("command", choices=list(COMMANDS),
                            help="check: judge a library's GDS and LEF against its rule file")
        parser.parse_args(argv[:1])
        return 2
    return guarded("bricklint", COMMANDS[argv[0]], argv[1:])


if __name__ == "__main__":
    sys.exit(main())
