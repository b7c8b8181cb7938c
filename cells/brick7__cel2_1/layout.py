import sys

from cel2 import build


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brick7__cel2_1.gds")
