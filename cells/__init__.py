from pathlib import Path

LIST = Path(__file__).with_name("cells.txt")


def names():
    """The library's cells, in the order of the list."""
    return LIST.read_text().split()
