import json
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .model import ERROR, FAIL, PASS


def exit_code(verdicts, unmatched=()):
    statuses = {result.status for results in verdicts.values() for result in results.values()}
    if ERROR in statuses:
        return 2
    if FAIL in statuses or unmatched:
        return 1
    return 0


def table(verdicts, checks, unmatched=()):
    """Verdict table, findings, errors and the summary line, as text with no times in it."""
    cells = list(verdicts)
    width = max([len("cell")] + [len(cell) for cell in cells])
    columns = [max(len(check), 5) for check in checks]
    lines = ["  ".join(["cell".ljust(width)] + [check.ljust(size) for check, size in zip(checks, columns)]).rstrip()]
    for cell in cells:
        row = [cell.ljust(width)] + [verdicts[cell][check].status.ljust(size) for check, size in zip(checks, columns)]
        lines.append("  ".join(row).rstrip())

    details = [f"{cell} library FAIL: {why}" for cell, why in unmatched]
    for cell in cells:
        for check in checks:
            result = verdicts[cell][check]
            if result.status == ERROR:
                details.append(f"{cell} {check} ERROR: {result.error}")
            for item in result.findings:
                details.append(f"{cell} {check} FAIL: {item.text()}")
    if details:
        lines += [""] + details

    counts = {status: sum(verdicts[cell][check].status == status for cell in cells for check in checks)
              for status in (PASS, FAIL, ERROR)}
    summary = (f"{len(cells)} cells, {len(checks)} checks: {counts[PASS]} PASS, {counts[FAIL]} FAIL, "
               f"{counts[ERROR]} ERROR")
    if unmatched:
        summary += f"; {len(unmatched)} library FAIL"
    lines += ["", summary]
    return "\n".join(lines) + "\n"


def marker_box(finding):
    """The finding's box in um, or a 0.02 um square on its point when it has none."""
    if finding.box is not None:
        return finding.box
    return db.DBox(finding.x - 0.01, finding.y - 0.01, finding.x + 0.01, finding.y + 0.01)


def box_list(box):
    return [round(value, 4) for value in (box.left, box.bottom, box.right, box.top)]


def write_json(path, verdicts, checks, unmatched=()):
    data = {
        "checks": list(checks),
        "library": [{"cell": cell, "message": why} for cell, why in unmatched],
        "cells": {
            cell: {
                check: {
                    "status": result.status,
                    "error": result.error,
                    "findings": [{"rule": item.rule, "layer": item.layer, "x": item.x, "y": item.y,
                                  "box": box_list(marker_box(item)), "message": item.message, "value": item.value}
                                 for item in result.findings],
                }
                for check, result in results.items()
            }
            for cell, results in verdicts.items()
        },
        "exit": exit_code(verdicts, unmatched),
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def write_markers(path, verdicts, checks, unmatched=(), gds=()):
    """A KLayout marker database: one category a check, one item a finding or error, in the cell it names."""
    database = rdb.ReportDatabase("bricklint")
    database.description = "bricklint check"
    database.original_file = " ".join(str(Path(name).resolve()) for name in gds)

    # a library of several cells has no one top cell, so the name is given only for a single cell
    if len(verdicts) == 1:
        database.top_cell_name = next(iter(verdicts))
    categories = {check: database.create_category(check) for check in checks}
    if unmatched:
        library = database.create_category("library")
        for cell_name, why in unmatched:
            item = database.create_item(database.create_cell(cell_name).rdb_id(), library.rdb_id())
            item.add_value(why)
    for cell_name, results in verdicts.items():
        cell = database.create_cell(cell_name)
        for check, result in results.items():
            if result.status == ERROR:
                item = database.create_item(cell.rdb_id(), categories[check].rdb_id())
                item.add_value(f"ERROR: {result.error}")
            for finding in result.findings:
                item = database.create_item(cell.rdb_id(), categories[check].rdb_id())
                item.add_value(f"{finding.rule} on {finding.layer}: {finding.message}")
                item.add_value(marker_box(finding))
    database.save(str(path))
