from pathlib import Path

LIST = Path(__file__).with_name("cells.txt")


def names():
    """The library's cells, in the order of the list."""
    found = LIST.read_text().split()
    if not found:
        raise ValueError(f"{LIST}: names no cell")
    return found
