import klayout.db as db

from jotal.layers import layer

RULE = "licon.17"

# Single-finger nfet outside areaid.sc with its gate contact above the diff. The
# S/D licons sit low in a 0.84 um strip, so that the gate contact's li1 stays
# clear of theirs when the past case moves that licon down to overlap the diff
# by 5 nm. The npc stays put, so our deck also flags licon.15 in that case.
W = 840
DIFF_RIGHT = 680
GATE = (265, 415)
LICON_X = (40, 470)
LICON_BOTTOM = 60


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
    for left in LICON_X:
        box(cell, "licon1", left, LICON_BOTTOM, left + 170, LICON_BOTTOM + 170)
        box(cell, "li1", left, LICON_BOTTOM - 80, left + 170, LICON_BOTTOM + 250)

    # GATE CONTACT
    contact = db.Box(255, W + 190, 425, W + 360)
    pad = db.Box(contact.left - 50, contact.bottom - 80, contact.right + 50, contact.top + 80)
    box(cell, "poly", GATE[0], -130, GATE[1], pad.bottom)
    box(cell, "poly", pad.left, pad.bottom, pad.right, pad.top)
    box(cell, "npc", contact.left - 100, contact.bottom - 100, contact.right + 100, contact.top + 100)
    if past:
        contact.move(0, W - 5 - contact.bottom)
    box(cell, "licon1", contact.left, contact.bottom, contact.right, contact.top)
    box(cell, "li1", contact.left - 80, contact.bottom, contact.right + 80, contact.top)

    # SUBSTRATE TAP
    # Magic flags any n diff more than 15 um from a ptap (LU.2).
    ptap(cell)
