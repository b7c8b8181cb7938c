import sys

from tie import build as build_tie


def build():
    return build_tie(False)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brick7__tielo.gds")
