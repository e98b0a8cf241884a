import klayout.db as db

from jotal.layers import layer

RULE = "licon.12"

# Two-finger nfet outside areaid.sc whose middle strip, at poly.2 width, has no
# licon. The strip's length is the device width, 5.700 um or 5.705 um.
GATES = ((265, 415), (625, 775))
DIFF_RIGHT = 1040
LICON_X = (40, 830)
PITCH = 340


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def ptap(cell):
    box(cell, "tap", -560, 0, -270, 410)
    box(cell, "psdm", -685, -125, -125, 535)
    box(cell, "licon1", -500, 120, -330, 290)
    box(cell, "li1", -500, 40, -330, 370)


def draw(cell, past):
    width = 5705 if past else 5700
    box(cell, "diff", 0, 0, DIFF_RIGHT, width)
    for left, right in GATES:
        box(cell, "poly", left, -130, right, width + 130)
    box(cell, "nsdm", -125, -125, DIFF_RIGHT + 125, width + 125)

    # OUTER STRIP CONTACTS
    count = (width - 2 * 60 - 170) // PITCH + 1
    span = count * PITCH - 170
    bottom = (width - span) // 2 // 5 * 5
    for left in LICON_X:
        for index in range(count):
            y = bottom + index * PITCH
            box(cell, "licon1", left, y, left + 170, y + 170)
        box(cell, "li1", left, bottom - 80, left + 170, bottom + span + 80)

    # SUBSTRATE TAP
    # Magic flags any n diff more than 15 um from a ptap (LU.2).
    ptap(cell)
