import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import LICON_X, box, gate_contact, nfet, poly_contact, ptap, sd_contact  # noqa: E402

RULE = "licon.17"

# The S/D licons sit low in a 0.84 um strip, so that the gate contact's li1
# stays clear of theirs when the past case moves that licon down to overlap the
# diff by 5 nm. The npc stays put, so our deck also flags licon.15 in that case.
W = 840
LICON_BOTTOM = 60


def draw(cell, past):
    nfet(cell, W)
    for left in LICON_X:
        sd_contact(cell, left, LICON_BOTTOM)

    contact = gate_contact(cell, W)
    box(cell, "npc", contact.left - 100, contact.bottom - 100, contact.right + 100, contact.top + 100)
    if past:
        contact.move(0, W - 5 - contact.bottom)
    poly_contact(cell, contact)

    ptap(cell)
