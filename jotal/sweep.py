import argparse
import sys
from pathlib import Path

import klayout.db as db

from jotal.layers import layer
from jotal.pcells import place
from jotal.pcells.fet import fet_geometry
from jotal.pcells.tap import tap_strip
from jotal.tech import nm, tech

DEVICES = ("nfet_01v8", "pfet_01v8")

# Widths of 0.285 + 0.34 k and 0.29 + 0.34 k um sit where a licon more or less
# fits along the strip, so a rule moved by 5 nm changes the drawing there.
WIDTHS = (0.42, 0.5, 0.625, 0.63, 0.965, 0.97, 1.0, 1.305, 1.31, 1.645, 1.65, 2.0, 3.01, 5.39, 5.7)
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
FINGERS = range(1, 9)
TAP_LENGTHS = (0.745, 1.085)  # 0.405 + 0.34 k, where licon.7 sets the licon count

BODY_SPACE = 0.50             # room for the source bar between diff and tie
ROW_WIDTH = 60000
GAP = 2000


def cells():
    return [f"sweep_{device.split('_')[0]}{'_sc' if inside else ''}"
            for device in DEVICES for inside in (True, False)]


def parameters(name):
    """The FETs of one sweep cell; the layout and the schematic are both made from this list."""
    device = next(device for device in DEVICES if name.startswith(f"sweep_{device.split('_')[0]}"))
    inside = name.endswith("_sc")
    rows = []
    for w in WIDTHS:
        rows.append(dict(w=w, l=0.15, fingers=2, gate_contact="top"))
    for l in LENGTHS[1:]:
        rows.append(dict(w=0.42, l=l, fingers=1, gate_contact="top"))
        rows.append(dict(w=1.0, l=l, fingers=3, gate_contact="bottom"))
    for fingers in FINGERS:
        rows.append(dict(w=1.0, l=0.15, fingers=fingers, gate_contact="bottom" if fingers % 2 else "top"))
    for row in rows:
        row.update(device=device, inside_sc=inside)
    return rows


def _box(cell, name, box):
    cell.shapes(layer(cell.layout(), name)).insert(box)


def _label(cell, name, text, box):
    cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, db.Trans(box.center())))


def _wire(cell, geometry, index, trans, t):
    """Sources to an li1 bar on the tie side, drains to a met1 bar, and port labels."""
    away = -1 if geometry.gate_li1.center().y > 0 else 1    # from the diff toward the tie
    sources = [strip.li1 for number, strip in enumerate(geometry.strips) if number % 2 == 0]
    drains = [strip.li1 for number, strip in enumerate(geometry.strips) if number % 2 == 1]

    # SOURCES
    if away < 0:
        edge = min(box.bottom for box in drains) - t["li.3"]
        bar = db.Box(sources[0].left, edge - t["li.1"], sources[-1].right, edge)
    else:
        edge = max(box.top for box in drains) + t["li.3"]
        bar = db.Box(sources[0].left, edge, sources[-1].right, edge + t["li.1"])
    for source in sources:
        _box(cell, "li1", db.Box(source.left, min(source.bottom, bar.bottom),
                                 source.right, max(source.top, bar.top)).transformed(trans))
    _box(cell, "li1", bar.transformed(trans))
    _label(cell, "li1.label", f"S{index}", bar.transformed(trans))

    # DRAINS
    half = t["ct.1"] // 2
    mcons = []
    for drain in drains:
        middle = drain.center()
        mcon = db.Box(middle.x - half, middle.y - half, middle.x + half, middle.y + half)
        mcons.append(mcon)
        _box(cell, "mcon", mcon.transformed(trans))
    metal = db.Box(mcons[0].left - t["m1.5"], mcons[0].bottom - t["m1.4"],
                   mcons[-1].right + t["m1.5"], mcons[0].top + t["m1.4"])
    least = -(-t["m1.6"] // metal.height())
    if metal.width() < least:
        grow = least - metal.width() + 10
        metal = db.Box(metal.left - grow // 2, metal.bottom, metal.right + grow // 2, metal.top)
    _box(cell, "met1", metal.transformed(trans))
    _label(cell, "met1.label", f"D{index}", metal.transformed(trans))

    _label(cell, "li1.label", f"G{index}", geometry.gate_li1.transformed(trans))
    return bar


def layout(name, t=None):
    t = t or tech()
    sweep = db.Layout()
    sweep.dbu = 0.001
    top = sweep.create_cell(name)
    x = y = 0
    row_height = 0
    for index, row in enumerate(parameters(name)):
        geometry = fet_geometry(**row, body="tap", body_space=BODY_SPACE, t=t)
        extent = db.Box()
        for boxes in geometry.shapes.values():
            for box in boxes:
                extent += box
        if x and x + extent.width() > ROW_WIDTH:
            x, y = 0, y + row_height + GAP
            row_height = 0
        trans = db.Trans(db.Vector(x - extent.left, y - extent.bottom))
        place(top, "fet", trans, **row, body="tap", body_space=BODY_SPACE)
        _wire(top, geometry, index, trans, t)
        tie = geometry.tie_li1.transformed(trans)
        if row["device"].startswith("pfet"):
            _label(top, "li1.label", f"W{index}", tie)
        elif index == 0:
            _label(top, "li1.label", "VSUB", tie)
        x += extent.width() + GAP
        row_height = max(row_height, extent.height())

    # LONE SUBSTRATE TAPS
    if name.startswith("sweep_nfet"):
        y += row_height + GAP
        x = 0
        for length in TAP_LENGTHS:
            strip = tap_strip(x, y, nm(length, "tap length"), t["licon.1"] + 2 * t["licon.5a"], t)
            for layer_name, boxes in strip.items():
                for box in boxes:
                    _box(top, layer_name, box)
            _box(top, "psdm", strip["tap"][0].enlarged(t["nsd.5a"], t["nsd.5a"]))
            x += strip["tap"][0].width() + GAP
    top.flatten(-1, True)
    for cell in list(sweep.each_cell()):
        if cell.cell_index() != top.cell_index():
            cell.delete()
    return sweep


def schematic(name):
    rows = parameters(name)
    lines = [f"* {name}, generated by jotal/sweep.py from its parameter list"]
    ports = []
    devices = []
    for index, row in enumerate(rows):
        if row["device"].startswith("pfet"):
            body = f"W{index}"
            ports += [f"G{index}", f"S{index}", f"D{index}", body]
        else:
            body = "VSUB"
            ports += [f"G{index}", f"S{index}", f"D{index}"]
        devices.append(f"X{index} D{index} G{index} S{index} {body} sky130_fd_pr__{row['device']} "
                       f"w={row['w']:g} l={row['l']:g} m={row['fingers']}")
    if any(row["device"].startswith("nfet") for row in rows):
        ports.append("VSUB")
    lines.append(f".SUBCKT {name}")
    lines += [f"+ {' '.join(ports[k:k + 12])}" for k in range(0, len(ports), 12)]
    lines += devices
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the PCell sweep layouts and schematics")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    for name in cells():
        layout(name).write(str(folder / f"{name}.gds"), options)
        (folder / f"{name}.spice").write_text(schematic(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
