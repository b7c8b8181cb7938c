import argparse
import importlib
import sys
from pathlib import Path

from bricklint.lef import write_lef, write_site
from bricklint.rules import RuleError, load


def load_generator(cell):
    """The generator module of a cell, cells/CELL/layout.py of the cells package."""
    module = f"cells.{cell}.layout"
    try:
        return importlib.import_module(module)
    except ModuleNotFoundError as error:
        if error.name not in ("cells", f"cells.{cell}", module):
            raise
        raise FileNotFoundError(f"cells/{cell}/layout.py: no layout generator for {cell}") from None


def build(cell, rules):
    return load_generator(cell).build(rules)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brick7.generate",
                                     description="write brick7 cells' GDS and LEF from their generators")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write, each from cells/CELL/layout.py")
    parser.add_argument("--rules", type=Path, required=True, help="the library's rule file")
    parser.add_argument("--gds", type=Path, help="folder for NAME.gds")
    parser.add_argument("--lef", type=Path, help="folder for NAME.lef")
    parser.add_argument("--site", type=Path, help="write the SITE LEF to this file")
    args = parser.parse_args(argv)
    try:
        rules = load(args.rules)
        if args.site:
            write_site(rules, args.site)
        for cell in args.cells:
            layout = build(cell, rules)
            if args.gds:
                layout.write(args.gds / f"{cell}.gds")
            if args.lef:
                write_lef(layout, args.lef / f"{cell}.lef")
    except (RuleError, FileNotFoundError, ValueError) as error:
        print(f"generate: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
