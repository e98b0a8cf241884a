import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import box, contacted_nfet, ptap  # noqa: E402

RULE = "licon.15"

# The npc box is the poly licon grown on every side.
W = 420


def draw(cell, past):
    _, contact = contacted_nfet(cell, W)
    grow = 95 if past else 100
    box(cell, "npc", contact.left - grow, contact.bottom - grow, contact.right + grow, contact.top + grow)

    ptap(cell)
