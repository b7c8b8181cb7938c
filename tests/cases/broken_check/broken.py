# a check whose module cannot be imported
from bricklint.checks.no_such_module import run  # noqa: F401
