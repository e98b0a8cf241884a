import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import GATE, LICON_X, box, nfet, ptap, sd_contact  # noqa: E402

RULE = "licon.16"

# The past case leaves the source strip without its licon.
W = 420


def draw(cell, past):
    nfet(cell, W)
    box(cell, "poly", GATE[0], -130, GATE[1], W + 130)
    source, drain = LICON_X
    if not past:
        sd_contact(cell, source, (W - 170) // 2)
    sd_contact(cell, drain, (W - 170) // 2)

    ptap(cell)
