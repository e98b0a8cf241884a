import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jotal.pcells import place
from jotal.pcells.fet import fet_geometry
from jotal.pcells.tap import guard_ring_geometry
from jotal.sweep import add_label, draw_box, wire
from jotal.tech import tech

NAME = "guard_pair"
FET = dict(device="nfet_01v8", w=2.0, l=0.5, fingers=2, inside_sc=False, gate_contact="top")
SPACE = 1000                  # nm between the two FETs
MARGIN = 600                  # nm from the devices' wiring to the ring
RING = 0.25


def build():
    t = tech()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    geometry = fet_geometry(**FET, t=t)
    diff = geometry.shapes["diff"][0]

    # PAIR
    bars = []
    for index, x in enumerate((0, diff.width() + SPACE), start=1):
        trans = db.Trans(db.Vector(x, 0))
        place(top, "fet", trans, **FET)
        bars.append(wire(top, geometry, trans, (f"G{index}", "S", f"D{index}"), t))
    extent = top.bbox()
    extent += db.Box(bars[0].left, bars[0].bottom, bars[1].right, bars[1].top)

    # COMMON SOURCE ON MET1
    half = t["ct.1"] // 2
    for bar in bars:
        middle = bar.center()
        draw_box(top, "mcon", db.Box(middle.x - half, middle.y - half, middle.x + half, middle.y + half))
    left, right = bars[0].center().x, bars[1].center().x
    y = bars[0].center().y
    strap = db.Box(left - half - t["m1.5"], y - half - t["m1.4"], right + half + t["m1.5"], y + half + t["m1.4"])
    draw_box(top, "met1", strap)
    extent += strap

    # GUARD RING
    inner = extent.enlarged(MARGIN, MARGIN)
    inner = db.Box(inner.left - inner.left % 5, inner.bottom - inner.bottom % 5,
                   inner.right + (-inner.right) % 5, inner.top + (-inner.top) % 5)
    place(top, "guard_ring", db.Trans(db.Vector(inner.left, inner.bottom)), kind="ptap",
          inner_width=inner.width() / 1000, inner_height=inner.height() / 1000, ring=RING)
    ring = guard_ring_geometry("ptap", inner.width() / 1000, inner.height() / 1000, RING, t)
    li1 = db.Region(ring["li1"]).bbox().moved(db.Vector(inner.left, inner.bottom))
    add_label(top, "li1.label", "VSUB", db.Box(li1.left, li1.bottom, li1.right, li1.bottom + t["li.1"]))

    top.flatten(-1, True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            cell.delete()
    return layout


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/pcells") / f"{NAME}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    build().write(str(out), options)
