import sys
from pathlib import Path

from bricklint.rules import ACCESS_METALS, RuleError, load


def number(value):
    return f"{value:.2f}" if round(value, 2) == value else f"{value:g}"


def tracks(rules):
    """(layer, x offset, x pitch, y offset, y pitch) of every routing layer, from the bottom of the stack."""
    horizontal = (rules.get("tracks.horizontal_offset"), rules.get("tracks.horizontal_pitch"))
    vertical = (rules.get("tracks.vertical_offset"), rules.get("tracks.vertical_pitch"))
    own = {}
    for metal in ACCESS_METALS:
        try:
            own[metal] = (rules.get(f"tracks.{metal}.offset"), rules.get(f"tracks.{metal}.pitch"))
        except RuleError:
            continue

    # a layer with tracks of its own keeps them both ways; the cells' layers take the site's
    # vertical tracks across and the met1 tracks up
    found = [(layer, *vertical, *horizontal) for layer in rules.get("tracks.vertical_layers") if layer not in own]
    layer = rules.get("tracks.horizontal_layer")
    if layer not in own:
        found.append((layer, *horizontal, *horizontal))
    found += [(metal, *own[metal], *own[metal]) for metal in ACCESS_METALS if metal in own]
    return found


def write(rules, path):
    lines = [f"# written by block/tracks.py from {rules.path}"]
    for layer, x_offset, x_pitch, y_offset, y_pitch in tracks(rules):
        lines.append(f"make_tracks {layer} -x_offset {number(x_offset)} -x_pitch {number(x_pitch)} "
                     f"-y_offset {number(y_offset)} -y_pitch {number(y_pitch)}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: tracks.py RULES.toml make_tracks.tcl", file=sys.stderr)
        return 2
    try:
        write(load(argv[0]), argv[1])
    except RuleError as error:
        print(f"tracks: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
