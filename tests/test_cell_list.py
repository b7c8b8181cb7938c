import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import cells

ROOT = Path(__file__).resolve().parents[1]


def test_list_names_each_cell_once():
    names = cells.names()
    assert names and len(names) == len(set(names))
    assert all(re.fullmatch(r"brick7__\w+", name) for name in names)


def test_every_generator_is_listed():
    folders = sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.py"))
    assert folders == sorted(cells.names())


def test_signoff_lists_the_same_cells():
    library = tomllib.loads((ROOT / "signoff" / "brick7.toml").read_text())["library"]
    assert library["cells"] == cells.names()


def test_makefile_reads_the_list():
    done = subprocess.run(["make", "--no-print-directory", "-s", "--eval", "print-cells: ; @echo $(CELLS)",
                           "print-cells"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.split() == cells.names()


def test_block_names_only_listed_cells():
    text = (ROOT / "block" / "config.mk").read_text()
    assert set(re.findall(r"\bbrick7__\w+", text)) <= set(cells.names())


def test_empty_or_missing_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "LIST", tmp_path / "cells.txt")
    with pytest.raises(FileNotFoundError):
        cells.names()
    (tmp_path / "cells.txt").write_text("\n")
    with pytest.raises(ValueError, match="names no cell"):
        cells.names()


def test_makefile_stops_on_an_empty_list(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cells.txt").write_text("")
    done = subprocess.run(["make", "-n", "-f", str(ROOT / "Makefile"), "gds"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 2
    assert "cells/cells.txt names no cell" in done.stderr
