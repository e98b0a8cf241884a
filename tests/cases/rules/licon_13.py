import klayout.db as db

from jotal.layers import layer

RULE = "licon.13"

# Single-finger nfet outside areaid.sc with its gate contact above the diff. The
# npc box reaches down over the gate, past its licon.15 enclosure, until it is
# 0.090 um (or 0.085 um) from the tops of both S/D licons.
W = 420
DIFF_RIGHT = 680
GATE = (265, 415)
LICON_X = (40, 470)


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def ptap(cell):
    box(cell, "tap", -560, 0, -270, 410)
    box(cell, "psdm", -685, -125, -125, 535)
    box(cell, "licon1", -500, 120, -330, 290)
    box(cell, "li1", -500, 40, -330, 370)


def draw(cell, past):
    box(cell, "diff", 0, 0, DIFF_RIGHT, W)
    box(cell, "nsdm", -125, -125, DIFF_RIGHT + 125, W + 125)

    # S/D CONTACTS
    bottom = (W - 170) // 2
    for left in LICON_X:
        box(cell, "licon1", left, bottom, left + 170, bottom + 170)
        box(cell, "li1", left, bottom - 80, left + 170, bottom + 250)

    # GATE CONTACT
    contact = db.Box(255, W + 190, 425, W + 360)
    pad = db.Box(contact.left - 50, contact.bottom - 80, contact.right + 50, contact.top + 80)
    box(cell, "poly", GATE[0], -130, GATE[1], pad.bottom)
    box(cell, "poly", pad.left, pad.bottom, pad.right, pad.top)
    box(cell, "licon1", contact.left, contact.bottom, contact.right, contact.top)
    box(cell, "li1", contact.left - 80, contact.bottom, contact.right + 80, contact.top)
    space = 85 if past else 90
    box(cell, "npc", contact.left - 100, bottom + 170 + space, contact.right + 100, contact.top + 100)

    # SUBSTRATE TAP
    # Magic flags any n diff more than 15 um from a ptap (LU.2).
    ptap(cell)
