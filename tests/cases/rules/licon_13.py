import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import box, contacted_nfet, ptap  # noqa: E402

RULE = "licon.13"

# The npc box reaches down over the gate, past its licon.15 enclosure, until it
# is 0.090 um (or 0.085 um) from the tops of both S/D licons.
W = 420


def draw(cell, past):
    bottom, contact = contacted_nfet(cell, W)
    space = 85 if past else 90
    box(cell, "npc", contact.left - 100, bottom + 170 + space, contact.right + 100, contact.top + 100)

    ptap(cell)
