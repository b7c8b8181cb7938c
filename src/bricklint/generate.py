import argparse
import importlib.util
import sys
from pathlib import Path

from .lef import write_lef, write_site
from .rules import RuleError, load
from .template import DEFAULT_RULES, ROOT


def load_generator(cell):
    path = ROOT / "cells" / cell / "layout.py"
    # generators share modules of their own in cells/
    if str(ROOT / "cells") not in sys.path:
        sys.path.insert(0, str(ROOT / "cells"))
    if not path.exists():
        raise FileNotFoundError(f"{path}: no layout generator for {cell}")
    spec = importlib.util.spec_from_file_location(f"cells_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bricklint.generate",
                                     description="write a brick7 cell's GDS and LEF from its generator")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write, each from cells/CELL/layout.py")
    parser.add_argument("--gds", type=Path, help="folder for NAME.gds")
    parser.add_argument("--lef", type=Path, help="folder for NAME.lef")
    parser.add_argument("--site", type=Path, help="write the SITE LEF to this file")
    parser.add_argument("--rules", type=Path, default=DEFAULT_RULES, help="rule file (default: rules/brick7.toml)")
    args = parser.parse_args(argv)
    try:
        rules = load(args.rules)
        if args.site:
            write_site(rules, args.site)
        for cell in args.cells:
            layout = load_generator(cell).build()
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
