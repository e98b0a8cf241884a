import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jotal.frame import Frame
from jotal.pcells import place
from jotal.tech import tech

NAME = "jotal_tap"
SITES = 1
TAP_HEIGHT = 450              # nm, keeps the tap over its least area


def build():
    t = tech()
    frame = Frame(NAME, SITES, implants=False)
    overhang = t["well_overhang"]
    licon = t["licon.1"]
    left = (frame.width - licon) // 2

    # Each tap takes the implant opposite to the row's, with an edge strip of
    # the row's own implant kept at the rail so that abutting cells see no notch.
    edge = overhang
    ptap_bottom = edge + t["nsd.5a"]
    ptap_top = ptap_bottom + TAP_HEIGHT
    ntap_top = frame.height - edge - t["nsd.5a"]
    ntap_bottom = ntap_top - TAP_HEIGHT

    frame.box("nsdm", 0, -overhang, frame.width, edge)
    frame.box("psdm", 0, edge, frame.width, ptap_top + t["nsd.5a"])
    frame.box("nsdm", 0, ptap_top + t["nsd.5a"], frame.width, t["implant_edge"])
    frame.box("psdm", 0, t["implant_edge"], frame.width, ntap_bottom - t["nsd.5a"])
    frame.box("nsdm", 0, ntap_bottom - t["nsd.5a"], frame.width, frame.height - edge)
    frame.box("psdm", 0, frame.height - edge, frame.width, frame.height + overhang)

    # TAPS TO RAILS
    for kind, bottom, rail in (("ptap", ptap_bottom, 0), ("ntap", ntap_bottom, frame.height)):
        place(frame.cell, "tap", db.Trans(db.Vector(left, bottom)),
              kind=kind, width=licon / 1000, height=TAP_HEIGHT / 1000)
        frame.box("li1", left, min(rail, bottom), left + licon, max(rail, bottom + TAP_HEIGHT))
    return frame


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds") / f"{NAME}.gds"
    build().write(out)
