import pytest

from bricklint.rules import load
from bricklint.template import DEFAULT_RULES


@pytest.fixture(scope="session")
def rules():
    return load(DEFAULT_RULES)
