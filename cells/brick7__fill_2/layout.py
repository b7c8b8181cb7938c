import sys

from bricklint.template import CellLayout


def build():
    return CellLayout("brick7__fill_2", 2, cls="fill").finish()


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brick7__fill_2.gds")
