import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jotal.layers import LAYERS
from jotal.tech import TableError, tech

CHECKS = ("outline", "rails", "nwell", "implants", "marker", "pins", "devices", "keepers")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# A cell's CDL names its keeper, pulse-generator and dynamic-node devices on a
# comment line inside the subckt, for example "*.ROLES XK1:keeper XP2:pulse XN3:dynamic".
ROLES = ("keeper", "pulse", "dynamic")
GDS_HEADER = b"\x00\x06\x00\x02"      # first record of every GDS stream
ROLE_ITEM = re.compile(r"([^:\s]+):(\S+)")


class TemplateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Problem:
    check: str
    text: str

    def __str__(self):
        return f"{self.check}: {self.text}"


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    device: str               # name of the table's device row
    w: int                    # nm
    l: int                    # nm
    line: int


def _um(value):
    return f"{value / 1000:.3f}"


def _where(box):
    return f"({_um(box.left)}, {_um(box.bottom)}) to ({_um(box.right)}, {_um(box.top)}) um"


# TABLE

def _limits(t):
    try:
        t = t or tech()
        names = ("site_width", "height", "rail_width", "li1_rail_width", "nwell_edge",
                 "implant_edge", "well_overhang", "pin_offset", "pin_width")
        limits = {name: t[name] for name in names}
        limits["flop_sites_max"] = t.flop_sites_max
        limits["keeper_l_min"] = t.keeper["l_min"]
        limits["keeper_l_max"] = t.keeper["l_max"]
        limits["marker"] = t.marker
        limits["devices"] = dict(t.devices)
        for name in ("nfet_01v8", "pfet_01v8"):
            limits[name] = t.devices[name]
    except (KeyError, AttributeError, TypeError) as error:
        raise TemplateError(f"the table has no key {error}") from None
    except TableError as error:
        raise TemplateError(str(error)) from None
    if limits["marker"] not in LAYERS:
        raise TemplateError(f"the table's marker {limits['marker']} is no known layer")
    return limits


# CDL

def _logical_lines(path):
    try:
        physical = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise TemplateError(f"{path}: cannot read the CDL ({reason})") from None
    lines = []
    for number, text in enumerate(physical, 1):
        stripped = text.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def _length(value, where):
    try:
        number = float(value)
    except ValueError:
        raise TemplateError(f"{where}: '{value}' is not a length in um") from None
    scaled = round(number * 1000) if math.isfinite(number) else 0
    if scaled <= 0 or abs(number * 1000 - scaled) > 1e-6:
        raise TemplateError(f"{where}: '{value}' is not a whole number of nm in um")
    return scaled


def _instance(number, text, path, models):
    where = f"{path}:{number}"
    words = text.split()
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise TemplateError(f"{where}: cannot read the parameter '{word}'")
            parameters[key.lower()] = value
        elif parameters:
            raise TemplateError(f"{where}: cannot read the device line, '{word}' follows its parameters")
        else:
            positional.append(word)
    if len(positional) < 3:
        raise TemplateError(f"{where}: cannot read the device line '{text}'")
    name, nets, model = positional[0], positional[1:-1], positional[-1]
    if model not in models:
        raise TemplateError(f"{where}: {name} has model {model}, which is no device of the table")
    if len(nets) != 4:
        raise TemplateError(f"{where}: {name} has {len(nets)} nets, not drain, gate, source and body")
    for key in ("w", "l"):
        if key not in parameters:
            raise TemplateError(f"{where}: {name} has no {key}=")
    return Instance(name, model, models[model], _length(parameters["w"], f"{where}: {name} w"),
                    _length(parameters["l"], f"{where}: {name} l"), number)


def read_cdl(path, name, t=None):
    """Ports, FET instances and device roles of one subckt."""
    limits = _limits(t)
    models = {device.model: key for key, device in limits["devices"].items()}
    ports, instances, roles = None, [], {}
    role_lines = []
    closed = False
    for number, text in _logical_lines(path):
        words = text.split()
        if not words:
            continue
        keyword = words[0].upper()
        if ports is None:
            if keyword == ".SUBCKT" and len(words) >= 2 and words[1] == name:
                ports = words[2:]
            continue
        if keyword == ".ENDS":
            closed = True
            break
        if keyword == ".SUBCKT":
            raise TemplateError(f"{path}:{number}: .SUBCKT inside .SUBCKT {name}")
        if keyword == "*.ROLES":
            role_lines.append((number, words[1:]))
        elif text.startswith("*"):
            continue
        elif keyword[0] in "XM":
            instances.append(_instance(number, text, path, models))
        else:
            raise TemplateError(f"{path}:{number}: cannot read the line '{text}' in .SUBCKT {name}")
    if ports is None:
        raise TemplateError(f"{path}: no .SUBCKT {name}")
    if not closed:
        raise TemplateError(f"{path}: .SUBCKT {name} has no .ENDS")

    # ROLES
    known = {}
    for instance in instances:
        if instance.name.upper() in known:
            raise TemplateError(f"{path}:{instance.line}: instance {instance.name} is given twice")
        known[instance.name.upper()] = instance
    for number, items in role_lines:
        if not items:
            raise TemplateError(f"{path}:{number}: *.ROLES names no device")
        for item in items:
            match = ROLE_ITEM.fullmatch(item)
            if not match:
                raise TemplateError(f"{path}:{number}: cannot read the role '{item}'")
            instance, role = match[1], match[2]
            if role not in ROLES:
                raise TemplateError(f"{path}:{number}: unknown role '{role}' (known: {', '.join(ROLES)})")
            if instance.upper() not in known:
                raise TemplateError(f"{path}:{number}: *.ROLES names {instance}, which is no device of {name}")
            if instance.upper() in roles:
                raise TemplateError(f"{path}:{number}: {instance} is given a role twice")
            roles[instance.upper()] = role
    return ports, instances, roles


# LAYOUT

class Layout:
    def __init__(self, gds, name):
        path = Path(gds)
        try:
            with open(path, "rb") as stream:
                head = stream.read(4)
        except OSError as error:
            raise TemplateError(f"{path}: cannot read the layout ({error.strerror})") from None
        if head != GDS_HEADER:
            raise TemplateError(f"{path}: not a GDS stream")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise TemplateError(f"{path}: cannot read the layout ({error})") from None
        if abs(self.layout.dbu - 0.001) > 1e-9:
            raise TemplateError(f"{path}: database unit is {self.layout.dbu} um, not 0.001")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise TemplateError(f"{path}: no cell {name}")

    def _index(self, name):
        number, datatype = LAYERS[name]
        return self.layout.find_layer(number, datatype)

    def region(self, name):
        index = self._index(name)
        region = db.Region()
        if index is not None:
            region.insert(self.cell.begin_shapes_rec(index))
        return region.merged()

    def texts(self, name):
        index = self._index(name)
        if index is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(index)).each())


def _spans(region, box):
    """Y intervals over which region covers box's full x range."""
    gaps = sorted((gap.bbox().bottom, gap.bbox().top) for gap in (db.Region(box) - region).each())
    spans, start = [], box.bottom
    for bottom, top in gaps:
        if bottom > start:
            spans.append((start, bottom))
        start = max(start, top)
    if box.top > start:
        spans.append((start, box.top))
    return spans


def _covers(region, box):
    return (db.Region(box) - region).is_empty()


# CHECKS

def _outline(layout, limits, flop, problems):
    boundary = layout.region("prBoundary")
    if boundary.is_empty():
        raise TemplateError(f"{layout.cell.name} has no prBoundary outline, so no template check can run")
    outline = boundary.bbox()
    if boundary.count() != 1 or not boundary.is_box():
        problems.append(Problem("outline", f"prBoundary is not one box (bounding box {_where(outline)})"))
    if outline.left != 0 or outline.bottom != 0:
        problems.append(Problem("outline", f"starts at ({_um(outline.left)}, {_um(outline.bottom)}) um, not the origin"))
    site = limits["site_width"]
    if outline.width() % site:
        problems.append(Problem("outline", f"{_um(outline.width())} um wide, no whole number of {_um(site)} um sites"))
    if outline.height() != limits["height"]:
        problems.append(Problem("outline", f"{_um(outline.height())} um tall, not {_um(limits['height'])} um"))
    if flop and outline.width() > limits["flop_sites_max"] * site:
        sites = outline.width() / site
        problems.append(Problem("outline", f"{sites:g} sites wide, over the {limits['flop_sites_max']} of a flop"))
    return outline


def _rails(layout, limits, outline, problems):
    width, height = outline.right, limits["height"]
    grid = range(limits["pin_offset"], width, limits["site_width"])
    met1, li1, mcon = layout.region("met1"), layout.region("li1"), layout.region("mcon")
    for edge, y in (("bottom", 0), ("top", height)):
        window = db.Box(0, y - height // 2, width, y + height // 2)
        for layer, region, rail_width in (("met1", met1, limits["rail_width"]),
                                          ("li1", li1, limits["li1_rail_width"])):
            wanted = (y - rail_width // 2, y + rail_width // 2)
            found = [span for span in _spans(region, window) if span[0] <= y <= span[1]]
            if not found:
                problems.append(Problem("rails", f"no {layer} rail over the full width at the {edge} edge"))
            elif found[0] != wanted:
                bottom, top = found[0]
                problems.append(Problem("rails", f"{edge} {layer} rail covers y = {_um(bottom)} to {_um(top)} um "
                                                 f"over the full width, not {_um(wanted[0])} to {_um(wanted[1])} um"))

        # MCON ON EVERY SITE
        band_bottom = y - limits["li1_rail_width"] // 2
        band_top = y + limits["li1_rail_width"] // 2
        centres = {box.left + box.right for box in (polygon.bbox() for polygon in mcon.each())
                   if band_bottom <= box.bottom and box.top <= band_top}
        for x in grid:
            if 2 * x not in centres:
                problems.append(Problem("rails", f"no mcon centred on x = {_um(x)} um on the {edge} rail"))


def _nwell(layout, limits, outline, problems):
    overhang = limits["well_overhang"]
    well = db.Box(-overhang, limits["nwell_edge"], outline.right + overhang, limits["height"] + overhang)
    nwell = layout.region("nwell")
    inside = nwell & db.Region(outline)
    if inside.is_empty():
        problems.append(Problem("nwell", "no nwell inside the outline"))
    elif inside.bbox().bottom != limits["nwell_edge"]:
        problems.append(Problem("nwell", f"lowest edge inside the outline at y = {_um(inside.bbox().bottom)} um, "
                                         f"not {_um(limits['nwell_edge'])} um"))
    missing = db.Region(well) - nwell
    if not missing.is_empty():
        problems.append(Problem("nwell", f"does not cover {_where(missing.bbox())} of the well {_where(well)}"))
    extra = nwell - db.Region(well)
    if not extra.is_empty():
        problems.append(Problem("nwell", f"reaches {_where(extra.bbox())}, beyond the well {_where(well)}"))


def _implants(layout, limits, outline, tap, problems):
    overhang, edge, width = limits["well_overhang"], limits["implant_edge"], outline.right
    top = limits["height"] + overhang
    regions = {"nsdm": layout.region("nsdm"), "psdm": layout.region("psdm")}

    if tap:
        # The tap swaps the implant round each tap, so only the strips where
        # it meets its neighbours are held.
        strips = (("nsdm", "bottom strip", db.Box(0, -overhang, width, 0)),
                  ("psdm", "top strip", db.Box(0, limits["height"], width, top)),
                  ("nsdm", "strip just below the implant edge", db.Box(0, edge - 1, width, edge)),
                  ("psdm", "strip just above the implant edge", db.Box(0, edge, width, edge + 1)))
        for implant, place, box in strips:
            other = "psdm" if implant == "nsdm" else "nsdm"
            if not _covers(regions[implant], box):
                problems.append(Problem("implants", f"{implant} does not cover the {place} {_where(box)}"))
            if regions[other].overlapping(db.Region(box)).count():
                problems.append(Problem("implants", f"{other} lies in the {place} {_where(box)}"))
        return

    boxes = {"nsdm": db.Box(0, -overhang, width, edge), "psdm": db.Box(0, edge, width, top)}
    for implant, box in boxes.items():
        missing = db.Region(box) - regions[implant]
        if not missing.is_empty():
            problems.append(Problem("implants", f"{implant} does not cover {_where(missing.bbox())} of {_where(box)}"))
        extra = regions[implant] - db.Region(box)
        if not extra.is_empty():
            problems.append(Problem("implants", f"{implant} reaches {_where(extra.bbox())}, beyond {_where(box)}"))


def _marker(layout, limits, outline, problems):
    marker = layout.region(limits["marker"])
    if marker.is_empty():
        problems.append(Problem("marker", f"no {limits['marker']} marker"))
        return
    outline_region = db.Region(outline)
    missing = outline_region - marker
    if not missing.is_empty():
        problems.append(Problem("marker", f"{limits['marker']} leaves {_where(missing.bbox())} of the outline uncovered"))
    extra = marker - outline_region
    if not extra.is_empty():
        problems.append(Problem("marker", f"{limits['marker']} reaches {_where(extra.bbox())}, outside the outline"))


def _pins(layout, limits, outline, ports, problems):
    li1 = layout.region("li1")
    labels = layout.texts("li1.label")
    half = limits["pin_width"] // 2
    grid = range(limits["pin_offset"], outline.right, limits["site_width"])
    for port in ports:
        if port in SUPPLIES:
            continue
        found = [text for text in labels if text.string == port]
        if not found:
            problems.append(Problem("pins", f"port {port} has no li1.label text"))
            continue
        for text in found:
            point = text.position()
            piece = li1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if piece.is_empty():
                problems.append(Problem("pins", f"label {port} at ({_um(point.x)}, {_um(point.y)}) um is on no li1 shape"))
                continue
            bbox = piece.bbox()
            held = [x for x in grid
                    if _spans(piece, db.Box(x - half, bbox.bottom, x + half, bbox.top))]
            if not held:
                problems.append(Problem("pins", f"li1 of {port} ({_where(bbox)}) covers no site-grid x "
                                                f"over the {_um(limits['pin_width'])} um pin width"))


def _devices(layout, limits, instances, problems):
    for instance in instances:
        device = limits["devices"][instance.device]
        if instance.w < device.w_min:
            problems.append(Problem("devices", f"{instance.name}: w = {_um(instance.w)} um is under the "
                                               f"{_um(device.w_min)} um of {device.name}"))
        if instance.l < device.l_min:
            problems.append(Problem("devices", f"{instance.name}: l = {_um(instance.l)} um is under the "
                                               f"{_um(device.l_min)} um of {device.name}"))

    # Gate width is half the length of the gate's edges that border source or drain.
    diff, nwell = layout.region("diff"), layout.region("nwell")
    gates = (layout.region("poly") & diff).merged()
    diff_edges = diff.edges()
    for gate in gates.each():
        region = db.Region(gate)
        width = (region.edges() - diff_edges).length() // 2
        device = limits["pfet_01v8"] if region.overlapping(nwell).count() else limits["nfet_01v8"]
        if width < device.w_min:
            problems.append(Problem("devices", f"gate at {_where(gate.bbox())} is {_um(width)} um wide, under the "
                                               f"{_um(device.w_min)} um of {device.name}"))


def _keepers(limits, instances, roles, problems):
    low, high = limits["keeper_l_min"], limits["keeper_l_max"]
    for instance in instances:
        role = roles.get(instance.name.upper())
        if role and not low <= instance.l <= high:
            problems.append(Problem("keepers", f"{instance.name} ({role}): l = {_um(instance.l)} um is outside "
                                               f"{_um(low)} to {_um(high)} um"))


def check(gds, cdl, name, flop=False, t=None):
    """Every way the built cell departs from the row template, empty when it passes."""
    limits = _limits(t)
    ports, instances, roles = read_cdl(cdl, name, t)
    layout = Layout(gds, name)

    problems = []
    outline = _outline(layout, limits, flop, problems)
    _rails(layout, limits, outline, problems)
    _nwell(layout, limits, outline, problems)
    tap = not instances and not layout.region("tap").is_empty()
    _implants(layout, limits, outline, tap, problems)
    _marker(layout, limits, outline, problems)
    _pins(layout, limits, outline, ports, problems)
    _devices(layout, limits, instances, problems)
    _keepers(limits, instances, roles, problems)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold a built row cell to the template")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--flop", action="store_true", help="also hold the width to the flop limit")
    args = parser.parse_args(argv)
    try:
        problems = check(args.gds, args.cdl, args.cell, args.flop)
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 2

    for name in CHECKS:
        found = [problem.text for problem in problems if problem.check == name]
        result = "fail, " + "; ".join(found) if found else "pass"
        print(f"{args.cell} {name}: {result}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
