import klayout.db as db

from .pin import Pin
from .run import Run
from .stack import Stack, stack_length
from .tap import Tap

LIBRARY_NAME = "brick7_pcells"

_library = None


class PCellLibrary(db.Library):
    def __init__(self, rules):
        self.description = "brick7 transistor stacks, taps and pins"
        self.rules_path = rules.path
        self.layout().dbu = rules.dbu
        self.layout().add_meta_info(db.LayoutMetaInfo("rules", rules.path))
        self.layout().register_pcell("stack", Stack(rules))
        self.layout().register_pcell("tap", Tap(rules))
        self.layout().register_pcell("pin", Pin(rules))
        self.layout().register_pcell("run", Run(rules))
        self.register(LIBRARY_NAME)


def library(rules):
    """The PCell library, registered once for the rule file it was first built from."""
    global _library
    if _library is None:
        _library = PCellLibrary(rules)
    elif _library.rules_path != rules.path:
        raise ValueError(f"{LIBRARY_NAME} is registered for {_library.rules_path}, not {rules.path}")
    return _library


__all__ = ["LIBRARY_NAME", "PCellLibrary", "Pin", "Run", "Stack", "Tap", "library", "stack_length"]
