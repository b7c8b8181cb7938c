import sys

from buf import build


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brick7__buf_1.gds")
