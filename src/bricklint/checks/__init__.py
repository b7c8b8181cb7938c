import importlib
import sys
import traceback

import klayout.db as db

from ..model import Finding, Result

NAMES = ("abutment", "wells", "access", "grid", "lefgds")


def module(name):
    return importlib.import_module(f"{__name__}.{name}")


def stats(name):
    """Figures that the check's last run left behind, or none when its module was never imported."""
    loaded = sys.modules.get(f"{__name__}.{name}")
    return getattr(getattr(loaded, "run", None), "last_stats", None) or {}


def run(name, library, cells):
    """One check over the given cells; a crash is an ERROR for every cell, never a pass."""
    try:
        check = module(name)
    except Exception as error:  # noqa: BLE001 - a check that cannot be imported cannot run
        message = f"{name} cannot be imported: {type(error).__name__}: {error}"
        return {cell: Result.failed_to_run(message) for cell in cells}
    try:
        results = check.run(library, cells)
    except Exception as error:  # noqa: BLE001 - any crash of a check must surface as ERROR
        where = traceback.extract_tb(error.__traceback__)[-1]
        message = f"{name} crashed: {type(error).__name__}: {error} ({where.filename.rsplit('/', 1)[-1]}:{where.lineno})"
        return {cell: Result.failed_to_run(message) for cell in cells}
    missing = [cell for cell in cells if cell not in results]
    for cell in missing:
        results[cell] = Result.failed_to_run(f"{name} gave no verdict for {cell}")
    return results


def is_row_cell(cell):
    return cell.macro is not None and (cell.macro.cls or "").split()[:1] == ["CORE"]


def profile(cell):
    """Edge profile class of a cell: its LEF CLASS names a well tap, or it is a core cell."""
    return "tap" if cell.macro is not None and "WELLTAP" in (cell.macro.cls or "") else "core"


def missing_input(cell, gds=True, lef=True):
    """The reason a check cannot judge this cell, or None."""
    reasons = []
    if gds and not cell.regions and not cell.vertices:
        reasons += [error for error in cell.errors if "GDS" in error] or [f"{cell.name} has no GDS shapes"]
    if lef and cell.macro is None:
        reasons += [error for error in cell.errors if "LEF" in error] or [f"{cell.name} has no LEF macro"]
    return "; ".join(reasons) or None


def judgeable(library, name):
    """The cell and the reason it cannot be judged by a check that needs its GDS, LEF and SIZE, if any."""
    cell = library.cells.get(name)
    if cell is None:
        return None, f"{name} is not in the library"
    reason = missing_input(cell)
    if reason is None and cell.macro.size is None:
        reason = f"LEF macro {name} has no SIZE"
    return cell, reason


def size_dbu(library, cell):
    """Width and height of a cell in dbu, from its LEF SIZE."""
    width, height = cell.macro.size
    return library.to_dbu(width), library.to_dbu(height)


def finding(library, rule, layer, x, y, message, value=None, box=None):
    """A finding at (x, y) in dbu; the box, if any, is in dbu too."""
    dbox = None if box is None else db.DBox(library.um(box.left), library.um(box.bottom),
                                            library.um(box.right), library.um(box.top))
    return Finding(rule, layer, round(library.um(x), 4), round(library.um(y), 4), message, value, dbox)
