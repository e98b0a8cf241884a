import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import box, contacted_nfet, ptap  # noqa: E402

RULE = "licon.9"

# A psdm box above the gate contact, as a cell's upper half would be.
W = 420


def draw(cell, past):
    _, contact = contacted_nfet(cell, W)
    box(cell, "npc", contact.left - 100, contact.bottom - 100, contact.right + 100, contact.top + 100)
    space = 105 if past else 110
    box(cell, "psdm", -200, contact.top + space, 900, contact.top + space + 500)

    ptap(cell)
