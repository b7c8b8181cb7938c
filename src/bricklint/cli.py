import argparse
import sys

from . import generate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bricklint", description="QA kit for standard-cell libraries")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("generate", help="write brick7 cells' GDS and LEF from their generators", add_help=False)
    commands.add_parser("check", help="check a library against its rule file", add_help=False)
    args, rest = parser.parse_known_args(argv)
    if args.command == "generate":
        return generate.main(rest)
    print("bricklint check: the checks are not built yet", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
