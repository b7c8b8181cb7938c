import re
from pathlib import Path

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


def macro_size(path, macro):
    """SIZE of one MACRO in a LEF file, in um; a missing or garbled SIZE is an error naming the line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = SIZE.match(line)
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise ValueError(f"{path}:{number}: garbled SIZE: {line.strip()}") from None
            if width <= 0 or height <= 0:
                raise ValueError(f"{path}:{number}: SIZE must be positive: {line.strip()}")
            return width, height
    where = "SIZE" if inside else f"MACRO {macro}"
    raise ValueError(f"{path}: no {where} for {macro}")


def macro_area(path, macro):
    width, height = macro_size(path, macro)
    return round(width * height, 6)
