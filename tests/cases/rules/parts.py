import klayout.db as db

from jotal.layers import layer

# Single-finger nfet outside areaid.sc: diff 0.68 um long, gate at 0.265 um,
# S/D licons 0.055 um from the gate (licon.11)
DIFF_RIGHT = 680
GATE = (265, 415)
LICON_X = (40, 470)


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def nfet(cell, width, right=DIFF_RIGHT):
    box(cell, "diff", 0, 0, right, width)
    box(cell, "nsdm", -125, -125, right + 125, width + 125)


def sd_contact(cell, left, bottom):
    box(cell, "licon1", left, bottom, left + 170, bottom + 170)
    box(cell, "li1", left, bottom - 80, left + 170, bottom + 250)


def gate_contact(cell, diff_top):
    """Poly stem and pad above the diff at licon.14; returns the licon box, not yet drawn."""
    contact = db.Box(255, diff_top + 190, 425, diff_top + 360)
    pad = db.Box(contact.left - 50, contact.bottom - 80, contact.right + 50, contact.top + 80)
    box(cell, "poly", GATE[0], -130, GATE[1], pad.bottom)
    box(cell, "poly", pad.left, pad.bottom, pad.right, pad.top)
    return contact


def poly_contact(cell, contact):
    box(cell, "licon1", contact.left, contact.bottom, contact.right, contact.top)
    box(cell, "li1", contact.left - 80, contact.bottom, contact.right + 80, contact.top)


def ptap(cell):
    # Magic flags any n diff more than 15 um from a ptap (LU.2).
    box(cell, "tap", -560, 0, -270, 410)
    box(cell, "psdm", -685, -125, -125, 535)
    box(cell, "licon1", -500, 120, -330, 290)
    box(cell, "li1", -500, 40, -330, 370)


def contacted_nfet(cell, width):
    """The nfet with both S/D licons at mid-height and its gate contact drawn; returns the S/D licon bottom and the gate licon."""
    nfet(cell, width)
    bottom = (width - 170) // 2
    for left in LICON_X:
        sd_contact(cell, left, bottom)
    contact = gate_contact(cell, width)
    poly_contact(cell, contact)
    return bottom, contact

