import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import box, nfet, ptap  # noqa: E402

RULE = "licon.12"

# Two-finger nfet outside areaid.sc whose middle strip, at poly.2 width, has no
# licon. The strip's length is the device width, 5.700 um or 5.705 um.
GATES = ((265, 415), (625, 775))
DIFF_RIGHT = 1040
LICON_X = (40, 830)
PITCH = 340


def draw(cell, past):
    width = 5705 if past else 5700
    nfet(cell, width, DIFF_RIGHT)
    for left, right in GATES:
        box(cell, "poly", left, -130, right, width + 130)

    # OUTER STRIP CONTACTS
    count = (width - 2 * 60 - 170) // PITCH + 1
    span = count * PITCH - 170
    bottom = (width - span) // 2 // 5 * 5
    for left in LICON_X:
        for index in range(count):
            y = bottom + index * PITCH
            box(cell, "licon1", left, y, left + 170, y + 170)
        box(cell, "li1", left, bottom - 80, left + 170, bottom + span + 80)

    ptap(cell)
