from types import SimpleNamespace

import klayout.db as db

from ..rules import DEVICE_RULES


def devices(rules):
    """The rule file's device rules as attributes, with the manufacturing grid."""
    values = {name: rules.get(f"devices.{name}") for name in DEVICE_RULES}
    return SimpleNamespace(grid=rules.grid, **values)


def box_writer(layout, cell, rules):
    """box(layer, left, bottom, right, top) in um, drawn into a cell of the layout."""
    unit = 1 / layout.dbu

    def box(layer, left, bottom, right, top):
        index = layout.layer(*rules.layer(layer))
        cell.shapes(index).insert(db.Box(round(left * unit), round(bottom * unit), round(right * unit), round(top * unit)))

    return box
