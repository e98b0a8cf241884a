import argparse
import sys

import klayout.db as db

from jotal.layers import LAYERS
from jotal.tech import tech
from jotal.views import emit, template
from jotal.views.cdl import SUPPLIES, ports

ROUTING = ("li1", "met1", "met2")
LABELS = {"li1.label": "li1", "met1.label": "met1", "nwell.label": "nwell", "pwell.label": "pwell"}


class LefError(ValueError):
    pass


def _um(value):
    return f"{value / 1000:.3f}"


def _rects(region):
    rects = []
    for polygon in region.decompose_trapezoids_to_region(0).each():
        box = polygon.bbox()
        if polygon.num_points() != 4 or db.Polygon(box) != polygon:
            raise LefError(f"shape {polygon} is not rectilinear")
        rects.append(f"{_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)}")
    return sorted(rects, key=lambda text: [float(word) for word in text.split()])


def _region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def _labels(layout, cell):
    found = []
    for name, target in LABELS.items():
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, target, shape.text.trans.disp))
    return found


def macro(gds, cdl, name, cell_class="CORE", t=None):
    t = t or tech()
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: cannot read the layout ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")
    boundary = _region(layout, cell, "prBoundary")
    if boundary.count() != 1:
        raise LefError(f"{gds}: {name} needs exactly one prBoundary box")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{gds}: {name} outline does not start at the origin")

    metal = {layer: _region(layout, cell, layer) for layer in ROUTING}
    wells = {"nwell": _region(layout, cell, "nwell")}
    wells["pwell"] = db.Region(outline) - wells["nwell"]
    taken = {layer: db.Region() for layer in ROUTING}
    labels = _labels(layout, cell)

    pins = []
    for port, direction in ports(cdl, name):
        found = [(target, point) for text, target, point in labels if text == port]
        if not found:
            raise LefError(f"{gds}: port {port} has no label")
        target, point = found[0]
        source = metal[target] if target in metal else wells[target]
        shapes = source.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if shapes.is_empty():
            raise LefError(f"{gds}: label {port} is on no {target} shape")
        if target in taken:
            taken[target] += shapes
        use = SUPPLIES.get(port, "SIGNAL")
        pins.append({
            "name": port,
            "direction": direction if use == "SIGNAL" else "INOUT",
            "use": use,
            "shape": "ABUTMENT" if port in ("VGND", "VPWR") else "",
            "layer": target,
            "rects": _rects(shapes),
        })

    obstructions = []
    for layer in ROUTING:
        rest = metal[layer] - taken[layer]
        if not rest.is_empty():
            obstructions.append((layer, _rects(rest)))

    return template("macro.lef.j2").render(
        name=name, cell_class=cell_class, width=_um(outline.width()), height=_um(outline.height()),
        site=t.site, pins=pins, obstructions=obstructions)


def site(t=None):
    t = t or tech()
    return template("site.lef.j2").render(
        site=t.site, width=_um(t["site_width"]), height=_um(t["height"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a LEF abstract of a built cell")
    parser.add_argument("out")
    parser.add_argument("--cell")
    parser.add_argument("--gds")
    parser.add_argument("--cdl")
    parser.add_argument("--class", dest="cell_class", default="CORE")
    parser.add_argument("--site", action="store_true", help="write the site LEF instead")
    args = parser.parse_args(argv)
    return emit("lef", args.out, lambda: site() if args.site else macro(args.gds, args.cdl, args.cell, args.cell_class),
                (LefError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
