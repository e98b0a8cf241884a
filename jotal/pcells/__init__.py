import klayout.db as db

from jotal.pcells.base import ERRORS
from jotal.pcells.fet import Fet
from jotal.pcells.tap import GuardRing, Tap
from jotal.pcells.via_stack import ViaStack

LIBRARY = "jotal"


class JotalLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Jotal device PCells for sky130A"
        self.layout().dbu = 0.001
        self.layout().register_pcell("fet", Fet())
        self.layout().register_pcell("tap", Tap())
        self.layout().register_pcell("guard_ring", GuardRing())
        self.layout().register_pcell("via_stack", ViaStack())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = db.Library.library_by_name(LIBRARY) or JotalLibrary()
    return _library


def place(cell, name, trans=db.Trans(), **parameters):
    """Insert a variant of a jotal PCell into cell."""
    library()
    layout = cell.layout()
    ERRORS.clear()
    variant = layout.create_cell(name, LIBRARY, parameters)
    if variant is None:
        raise ValueError(f"no PCell {name} in library {LIBRARY}")
    if ERRORS:
        raise ERRORS[0]
    cell.insert(db.CellInstArray(variant.cell_index(), trans))
    return variant
