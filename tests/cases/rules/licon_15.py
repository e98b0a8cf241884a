import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import LICON_X, box, gate_contact, nfet, poly_contact, ptap, sd_contact  # noqa: E402

RULE = "licon.15"

# The npc box is the poly licon grown on every side.
W = 420


def draw(cell, past):
    nfet(cell, W)
    bottom = (W - 170) // 2
    for left in LICON_X:
        sd_contact(cell, left, bottom)

    contact = gate_contact(cell, W)
    poly_contact(cell, contact)
    grow = 95 if past else 100
    box(cell, "npc", contact.left - grow, contact.bottom - grow, contact.right + grow, contact.top + grow)

    ptap(cell)
