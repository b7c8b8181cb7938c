import sys

from dly2 import build as build_delay


def build():
    return build_delay(2)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brick7__dly2_2.gds")
