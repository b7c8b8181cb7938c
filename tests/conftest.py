from pathlib import Path

import pytest

from bricklint.rules import load

RULES = Path(__file__).resolve().parents[1] / "rules" / "brick7.toml"


@pytest.fixture(scope="session")
def rules():
    return load(RULES)
