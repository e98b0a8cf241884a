import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jotal.frame import Frame
from jotal.pcells import place
from jotal.pcells.fet import fet_geometry
from jotal.tech import tech

NAME = "jotal_inv_8"
SITES = 5
FINGERS = 4
N_WIDTH = 1.30
P_WIDTH = 2.00
N_BOTTOM = 300                # nm above the cell's bottom edge


def build():
    t = tech()
    frame = Frame(NAME, SITES)
    nfet = fet_geometry("nfet_01v8", N_WIDTH, 0.15, FINGERS, True)
    pfet = fet_geometry("pfet_01v8", P_WIDTH, 0.15, FINGERS, True)
    length = nfet.shapes["diff"][0].width()
    x0 = (frame.width - length) // 2
    x0 -= x0 % 5
    p_bottom = t["nwell_edge"] + t["difftap.8"]
    n_trans = db.Trans(db.Vector(x0, N_BOTTOM))
    p_trans = db.Trans(db.Vector(x0, p_bottom))
    place(frame.cell, "fet", n_trans, device="nfet_01v8", w=N_WIDTH, l=0.15, fingers=FINGERS)
    place(frame.cell, "fet", p_trans, device="pfet_01v8", w=P_WIDTH, l=0.15, fingers=FINGERS)
    n_top = N_BOTTOM + nfet.w

    # GATES AND INPUT CONTACT
    for gate in nfet.gates:
        frame.box("poly", x0 + gate.left, n_top, x0 + gate.right, p_bottom)
    licon = t["licon.1"]
    a_x = x0 + nfet.strips[2].centre
    a_bottom = n_top + t["licon.14"]
    frame.box("licon1", a_x - licon // 2, a_bottom, a_x + licon // 2, a_bottom + licon)
    frame.box("poly", x0 + nfet.gates[0].left, a_bottom - t["licon.8a"],
              x0 + nfet.gates[-1].right, a_bottom + licon + t["licon.8a"])
    frame.box("npc", a_x - licon // 2 - t["licon.15"], a_bottom - t["licon.15"],
              a_x + licon // 2 + t["licon.15"], a_bottom + licon + t["licon.15"])
    frame.pin("A", a_x - licon // 2 - t["li.5"], a_bottom, a_x + licon // 2 + t["li.5"], a_bottom + licon)

    # SOURCES TO RAILS
    for index in (0, 2, 4):
        n_li1 = nfet.strips[index].li1.moved(db.Vector(x0, N_BOTTOM))
        p_li1 = pfet.strips[index].li1.moved(db.Vector(x0, p_bottom))
        frame.box("li1", n_li1.left, 0, n_li1.right, n_li1.top)
        frame.box("li1", p_li1.left, p_li1.bottom, p_li1.right, frame.height)

    # DRAINS TO OUTPUT
    drains = []
    for index in (1, 3):
        n_li1 = nfet.strips[index].li1.moved(db.Vector(x0, N_BOTTOM))
        p_li1 = pfet.strips[index].li1.moved(db.Vector(x0, p_bottom))
        frame.box("li1", n_li1.left, n_li1.bottom, n_li1.right, p_li1.top)
        drains.append(n_li1)
    strap_top = p_li1.bottom - t["li.3"]
    frame.pin("Y", drains[0].left, strap_top - t["li.1"], drains[-1].right, strap_top)

    frame.body_labels()
    return frame


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds") / f"{NAME}.gds"
    build().write(out)
