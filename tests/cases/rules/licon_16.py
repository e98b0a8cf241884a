import klayout.db as db

from jotal.layers import layer

RULE = "licon.16"

# Single-finger nfet outside areaid.sc, so licon to gate is 0.055 (licon.11).
W = 420
DIFF_RIGHT = 680
GATE = (265, 415)
LICON_X = {"source": 40, "drain": 470}


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def ptap(cell):
    box(cell, "tap", -560, 0, -270, 410)
    box(cell, "psdm", -685, -125, -125, 535)
    box(cell, "licon1", -500, 120, -330, 290)
    box(cell, "li1", -500, 40, -330, 370)


def draw(cell, past):
    box(cell, "diff", 0, 0, DIFF_RIGHT, W)
    box(cell, "poly", GATE[0], -130, GATE[1], W + 130)
    box(cell, "nsdm", -125, -125, DIFF_RIGHT + 125, W + 125)

    # S/D CONTACTS
    bottom = (W - 170) // 2
    for strip, left in LICON_X.items():
        if past and strip == "source":
            continue
        box(cell, "licon1", left, bottom, left + 170, bottom + 170)
        box(cell, "li1", left, bottom - 80, left + 170, bottom + 250)

    # SUBSTRATE TAP
    # Magic flags any n diff more than 15 um from a ptap (LU.2).
    ptap(cell)
