import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COPIED = ("Makefile", "pyproject.toml", "rules", "cells", "src")
GENERATORS = sorted(str(path.relative_to(ROOT)) for folder in ("src/brick7", "cells", "src/bricklint/pcells")
                    for path in (ROOT / folder).rglob("*.py"))


@pytest.fixture
def built(tmp_path):
    """A copy of the generators and the Makefile whose GDS and LEF stamps are newer than every source."""
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            shutil.copy(source, tmp_path / name)
    for path in tmp_path.rglob("*"):
        os.utime(path, (1_000_000, 1_000_000))
    for stamp in (".venv/.installed", "build/gds/.stamp", "build/lef/.stamp"):
        (tmp_path / stamp).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / stamp).touch()
        os.utime(tmp_path / stamp, (2_000_000, 2_000_000))
    return tmp_path


def up_to_date(folder, target):
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "-q", target], cwd=folder, env=environment, capture_output=True).returncode


def test_generators_are_found():
    assert "src/brick7/drawing.py" in GENERATORS
    assert "cells/brick7__inv_1/layout.py" in GENERATORS
    assert "cells/__init__.py" in GENERATORS


def test_stamps_newer_than_every_source_are_current(built):
    assert up_to_date(built, "gds") == 0
    assert up_to_date(built, "lef") == 0


@pytest.mark.parametrize("source", GENERATORS + ["cells/cells.txt", "rules/brick7.toml"])
def test_touched_source_makes_the_views_stale(built, source):
    os.utime(built / source, (3_000_000, 3_000_000))
    assert up_to_date(built, "gds") == 1
    assert up_to_date(built, "lef") == 1


def test_a_new_generator_module_is_a_source(built):
    path = built / "src" / "brick7" / "added.py"
    path.write_text("")
    assert up_to_date(built, "gds") == 1
