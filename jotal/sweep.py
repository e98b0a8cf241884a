import argparse
import sys
from pathlib import Path

import klayout.db as db

from jotal.layers import layer
from jotal.pcells import place
from jotal.pcells.fet import fet_geometry
from jotal.pcells.tap import guard_ring_geometry, tap_geometry, tap_strip
from jotal.pcells.via_stack import via_stack_geometry
from jotal.tech import nm, tech

DEVICES = ("nfet_01v8", "pfet_01v8")

# Widths of 0.285 + 0.34 k and 0.29 + 0.34 k um sit where a licon more or less
# fits along the strip, so a rule moved by 5 nm changes the drawing there.
WIDTHS = (0.42, 0.5, 0.625, 0.63, 0.965, 0.97, 1.0, 1.305, 1.31, 1.645, 1.65, 2.0, 3.01, 5.39, 5.7)
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
FINGERS = range(1, 9)
TAP_LENGTHS = (0.745, 1.085)  # 0.405 + 0.34 k, where licon.7 sets the licon count

# Taps, guard rings and via stacks, in um
TAPS = ((0.17, 0.45), (0.42, 0.17), (0.75, 0.25), (0.41, 1.09), (2.0, 0.59))
RINGS = ((1.0, 1.0, 0.17), (2.0, 1.5, 0.25), (3.0, 3.0, 0.41))
STACKS = (("diff", "li1"), ("tap", "met1"), ("poly", "met2"), ("li1", "met1"), ("li1", "met2"), ("met1", "met2"))
STACK_SIZES = ((0.6, 0.6), (1.2, 0.5), (0.5, 1.2))

BODY_SPACE = 0.50             # room for the source bar between diff and tie
ROW_WIDTH = 60000
GAP = 2000


def cells():
    fets = [f"sweep_{device.split('_')[0]}{'_sc' if inside else ''}"
            for device in DEVICES for inside in (True, False)]
    return fets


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


def draw_box(cell, name, box):
    cell.shapes(layer(cell.layout(), name)).insert(box)


def add_label(cell, name, text, box):
    cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, db.Trans(box.center())))


def wire(cell, geometry, trans, names, t):
    """Sources to an li1 bar on the tie side, drains to a met1 bar, and port labels.

    names gives the gate, source and drain nets; returns the source bar.
    """
    gate, source, drain = names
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
    for strip in sources:
        draw_box(cell, "li1", db.Box(strip.left, min(strip.bottom, bar.bottom),
                                     strip.right, max(strip.top, bar.top)).transformed(trans))
    draw_box(cell, "li1", bar.transformed(trans))
    add_label(cell, "li1.label", source, bar.transformed(trans))

    # DRAINS
    half = t["ct.1"] // 2
    mcons = []
    for strip in drains:
        middle = strip.center()
        mcon = db.Box(middle.x - half, middle.y - half, middle.x + half, middle.y + half)
        mcons.append(mcon)
        draw_box(cell, "mcon", mcon.transformed(trans))
    metal = db.Box(mcons[0].left - t["m1.5"], mcons[0].bottom - t["m1.4"],
                   mcons[-1].right + t["m1.5"], mcons[0].top + t["m1.4"])
    least = -(-t["m1.6"] // metal.height())
    if metal.width() < least:
        grow = least - metal.width() + 10
        metal = db.Box(metal.left - grow // 2, metal.bottom, metal.right + grow // 2, metal.top)
    draw_box(cell, "met1", metal.transformed(trans))
    add_label(cell, "met1.label", drain, metal.transformed(trans))

    add_label(cell, "li1.label", gate, geometry.gate_li1.transformed(trans))
    return bar.transformed(trans)


def _extent(shapes):
    extent = db.Box()
    for items in shapes.values():
        for item in items:
            extent += item.bbox()
    return extent


def structures(top, y, t):
    """Taps, guard rings and via stacks over their parameters from height y; returns their ports."""
    ports = []

    # TAPS
    x = 0
    height = 0
    for kind in ("ptap", "ntap"):
        for width, tall in TAPS:
            shapes = tap_geometry(kind, width, tall, t)
            extent = _extent(shapes)
            trans = db.Trans(db.Vector(x - extent.left, y - extent.bottom))
            place(top, "tap", trans, kind=kind, width=width, height=tall)
            li1 = shapes["li1"][0].transformed(trans)
            if kind == "ntap":
                ports.append(f"TW{len(ports)}")
                add_label(top, "li1.label", ports[-1], li1)
            x += extent.width() + GAP
            height = max(height, extent.height())
    y += height + GAP

    # GUARD RINGS
    x = 0
    height = 0
    for kind in ("ptap", "ntap"):
        for inner_width, inner_height, ring in RINGS:
            shapes = guard_ring_geometry(kind, inner_width, inner_height, ring, t)
            extent = _extent(shapes)
            trans = db.Trans(db.Vector(x - extent.left, y - extent.bottom))
            place(top, "guard_ring", trans, kind=kind, inner_width=inner_width,
                  inner_height=inner_height, ring=ring)
            if kind == "ntap":
                ports.append(f"TW{len(ports)}")
                li1 = db.Region([item for item in shapes["li1"]]).bbox().transformed(trans)
                point = db.Box(li1.left, li1.bottom, li1.right, li1.bottom + t["licon.1"])
                add_label(top, "li1.label", ports[-1], point)
            x += extent.width() + GAP
            height = max(height, extent.height())
    y += height + GAP

    # VIA STACKS
    # A diff stack gets its own nsdm, and a tap stack psdm, so it ties the substrate.
    x = 0
    height = 0
    for bottom, upper in STACKS:
        for width, tall in STACK_SIZES:
            shapes = via_stack_geometry(bottom, upper, width, tall, t)
            extent = _extent(shapes).enlarged(t["nsd.5a"], t["nsd.5a"])
            trans = db.Trans(db.Vector(x - extent.left, y - extent.bottom))
            place(top, "via_stack", trans, bottom=bottom, top=upper, width=width, height=tall)
            base = shapes[bottom][0].transformed(trans)
            if bottom in ("diff", "tap"):
                implant = "nsdm" if bottom == "diff" else "psdm"
                draw_box(top, implant, base.enlarged(t["nsd.5a"], t["nsd.5a"]))
            if bottom != "tap":
                ports.append(f"TV{len(ports)}")
                add_label(top, f"{upper}.label", ports[-1], shapes[upper][0].transformed(trans))
            x += extent.width() + GAP
            height = max(height, extent.height())
    return ports


def layout(name, t=None):
    t = t or tech()
    sweep = db.Layout()
    sweep.dbu = 0.001
    top = sweep.create_cell(name)
    x = y = 0
    row_height = 0
    for index, row in enumerate(parameters(name)):
        geometry = fet_geometry(**row, body="tap", body_space=BODY_SPACE, t=t)
        extent = _extent(geometry.shapes)
        if x and x + extent.width() > ROW_WIDTH:
            x, y = 0, y + row_height + GAP
            row_height = 0
        trans = db.Trans(db.Vector(x - extent.left, y - extent.bottom))
        place(top, "fet", trans, **row, body="tap", body_space=BODY_SPACE)
        wire(top, geometry, trans, (f"G{index}", f"S{index}", f"D{index}"), t)
        tie = geometry.tie_li1.transformed(trans)
        if row["device"].startswith("pfet"):
            add_label(top, "li1.label", f"W{index}", tie)
        elif index == 0:
            add_label(top, "li1.label", "VSUB", tie)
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
                    draw_box(top, layer_name, box)
            draw_box(top, "psdm", strip["tap"][0].enlarged(t["nsd.5a"], t["nsd.5a"]))
            x += strip["tap"][0].width() + GAP
    if name == "sweep_nfet":
        structures(top, y + 2 * GAP, t)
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
    if name == "sweep_nfet":
        scratch = db.Layout()
        scratch.dbu = 0.001
        ports += structures(scratch.create_cell("scratch"), 0, tech())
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
