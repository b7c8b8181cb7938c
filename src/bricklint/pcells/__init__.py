from .pin import Pin
from .run import Run
from .stack import Stack, stack_length
from .tap import Tap

DECLARATIONS = {"stack": Stack, "tap": Tap, "pin": Pin, "run": Run}


def register(layout, rules):
    """Declare the PCells in a layout, drawn to the device rules of this rule file."""
    for name, declaration in DECLARATIONS.items():
        layout.register_pcell(name, declaration(rules))


__all__ = ["DECLARATIONS", "Pin", "Run", "Stack", "Tap", "register", "stack_length"]
