from dataclasses import dataclass, field

import klayout.db as db

from jotal.layers import layer
from jotal.pcells.base import JotalPCell
from jotal.pcells.grid import GRID, at_least, fill
from jotal.pcells.tap import tap_strip
from jotal.tech import nm, tech


class FetError(ValueError):
    pass


@dataclass
class Strip:
    left: int
    right: int
    licons: list = field(default_factory=list)     # licon boxes, bottom to top
    li1: db.Box | None = None

    @property
    def centre(self):
        return (self.left + self.right) // 2


@dataclass
class FetGeometry:
    device: str
    w: int
    l: int
    fingers: int
    strips: list
    gates: list               # poly boxes over the diff, left to right
    shapes: dict              # layer name: list of boxes
    gate_li1: db.Box | None
    tie_li1: db.Box | None = None


def licon_count(w, t=None):
    """Licons that fit along a strip of length w nm."""
    t = t or tech()
    room = w - 2 * t["licon.5c"] - t["licon.1"]
    if room < 0:
        return 0
    return room // (t["licon.1"] + t["licon.2"]) + 1


def on_grid(value, where):
    if value % GRID:
        raise FetError(f"{where} = {value / 1000:.4f} um is off the {GRID} nm grid")
    return value


def fet_geometry(device="nfet_01v8", w=0.42, l=0.15, fingers=1, inside_sc=True,
                 gate_contact="none", bare=(), body="none", body_space=0.27, t=None):
    """Boxes of a fingered FET, lengths in um, diff lower left at the origin.

    A body tie is a tap strip along the diff on the side away from the gate
    contact, body_space from the diff.
    """
    t = t or tech()
    if device not in t.devices:
        raise FetError(f"unknown device {device}")
    spec = t.devices[device]
    w = on_grid(nm(w, "w"), "w")
    l = on_grid(nm(l, "l"), "l")
    if not isinstance(fingers, int) or fingers < 1:
        raise FetError(f"fingers must be a whole number from 1, not {fingers}")
    if w < spec.w_min:
        raise FetError(f"w = {w / 1000} um is under the {spec.w_min / 1000} um of {device}")
    if l < spec.l_min:
        raise FetError(f"l = {l / 1000} um is under the {spec.l_min / 1000} um of {device}")
    if gate_contact not in ("top", "bottom", "none"):
        raise FetError(f"gate_contact must be top, bottom or none, not {gate_contact}")
    if body not in ("tap", "none"):
        raise FetError(f"body must be tap or none, not {body}")
    bare = set(bare)
    if bare - set(range(1, fingers)):
        raise FetError(f"only inner strips 1 to {fingers - 1} may go without licons, not {sorted(bare)}")

    licon = t["licon.1"]
    pitch = licon + t["licon.2"]
    gate_space = t["licon.11a"] if inside_sc else t["licon.11"]
    count = licon_count(w, t)
    if count == 0:
        raise FetError(f"w = {w / 1000} um holds no licon, and licon.16 needs one on every source")
    if bare and w > t["licon.12"]:
        raise FetError(f"a strip {w / 1000} um long without licon is over the {t['licon.12'] / 1000} um of licon.12")

    # STRIP WIDTHS
    outer = max(gate_space + licon + t["licon.5a"], t["poly.7"])
    inner = licon + 2 * gate_space
    widths = []
    for index in range(fingers + 1):
        if index in (0, fingers):
            widths.append(outer)
        elif index in bare:
            widths.append(t["poly.2"])
        else:
            widths.append(inner)

    # STRIPS AND GATES
    strips, gates = [], []
    x = 0
    for index, width in enumerate(widths):
        strips.append(Strip(x, x + width))
        x += width
        if index < fingers:
            gates.append(db.Box(x, -t["poly.8"], x + l, w + t["poly.8"]))
            x += l
    length = x

    # LICON FILL
    rows = fill(0, w, licon, t["licon.2"], t["licon.5c"])
    bottom, span = rows[0], rows[-1] + licon - rows[0]
    for index, strip in enumerate(strips):
        if index in bare:
            continue
        if index == 0:
            left = strip.right - gate_space - licon
        elif index == fingers:
            left = strip.left + gate_space
        else:
            left = strip.left + (strip.right - strip.left - licon) // 2
        strip.licons = [db.Box(left, bottom + k * pitch, left + licon, bottom + k * pitch + licon)
                        for k in range(count)]
        strip.li1 = db.Box(left, bottom - t["li.5"], left + licon, bottom + span + t["li.5"])

    shapes = {"diff": [db.Box(0, 0, length, w)], "poly": list(gates), "licon1": [], "li1": [], "npc": []}
    for strip in strips:
        shapes["licon1"] += strip.licons
        if strip.li1:
            shapes["li1"].append(strip.li1)

    # GATE CONTACTS
    gate_li1 = None
    if gate_contact != "none":
        low = w + t["licon.14"]
        if spec.polarity == "p":
            low = max(low, w + t["nsd.5a"] + t["licon.9"])
        contacts = []
        for gate in gates:
            middle = (gate.left + gate.right) // 2
            left = middle - licon // 2
            left -= left % GRID
            contacts.append(db.Box(left, low, left + licon, low + licon))
        bar = db.Box(min(gates[0].left, contacts[0].left - t["licon.8"]), low - t["licon.8a"],
                     max(gates[-1].right, contacts[-1].right + t["licon.8"]), low + licon + t["licon.8a"])
        if bar.bottom - w < t["poly.4"]:
            raise FetError("gate contact bar is too close to the diff")
        shapes["poly"] = [db.Box(g.left, g.bottom, g.right, bar.top) for g in gates] + [bar]
        shapes["licon1"] += contacts
        npc = db.Box(contacts[0].left, low, contacts[-1].right, low + licon).enlarged(t["licon.15"], t["licon.15"])
        shapes["npc"].append(npc)
        gate_li1 = db.Box(contacts[0].left - t["li.5"], low, contacts[-1].right + t["li.5"], low + licon)
        shapes["li1"].append(gate_li1)

    # MARKER, IMPLANT AND WELL
    if inside_sc:
        extent = db.Box()
        for boxes in shapes.values():
            for box in boxes:
                extent += box
        shapes["areaid.sc"] = [extent]
    diff = shapes["diff"][0]
    implant = at_least(diff.enlarged(t["nsd.5a"], t["nsd.5a"]), t["nsd.1"])
    own, other = ("nsdm", "psdm") if spec.polarity == "n" else ("psdm", "nsdm")
    shapes[own] = [implant]
    shapes[other] = []
    well = diff.enlarged(t["difftap.8"], t["difftap.8"])
    tie = None
    if body == "tap":
        space = on_grid(nm(body_space, "body_space"), "body_space")
        if space < t["difftap.3"]:
            raise FetError(f"body_space {space / 1000} um is under the {t['difftap.3'] / 1000} um of difftap.3")
        tie = tap_strip(0, -space - licon - 2 * t["licon.5a"], length, licon + 2 * t["licon.5a"], t)
        for name, boxes in tie.items():
            shapes.setdefault(name, []).extend(boxes)
        shapes[other].append(at_least(tie["tap"][0].enlarged(t["nsd.5a"], t["nsd.5a"]), t["nsd.1"]))
        well += tie["tap"][0].enlarged(t["difftap.10"], t["difftap.10"])
    if spec.polarity == "p":
        shapes["nwell"] = [at_least(well, t["nwell.1"])]

    geometry = FetGeometry(device, w, l, fingers, strips, gates, shapes, gate_li1,
                           tie["li1"][0] if tie else None)
    if gate_contact == "bottom":
        _flip(geometry, w)
    return geometry


def _flip(geometry, w):
    """Mirror about the diff's middle, so the gate contact lies below."""
    mirror = db.Trans(db.Trans.M0, db.Vector(0, w))
    geometry.shapes = {name: [box.transformed(mirror) for box in boxes]
                       for name, boxes in geometry.shapes.items()}
    geometry.gates = [box.transformed(mirror) for box in geometry.gates]
    for strip in geometry.strips:
        strip.licons = sorted((box.transformed(mirror) for box in strip.licons), key=lambda b: b.bottom)
        if strip.li1:
            strip.li1 = strip.li1.transformed(mirror)
    if geometry.gate_li1:
        geometry.gate_li1 = geometry.gate_li1.transformed(mirror)
    if geometry.tie_li1:
        geometry.tie_li1 = geometry.tie_li1.transformed(mirror)


def draw(cell, geometry, trans=db.Trans()):
    layout = cell.layout()
    for name, boxes in geometry.shapes.items():
        index = layer(layout, name)
        for box in boxes:
            cell.shapes(index).insert(box.transformed(trans))


class Fet(JotalPCell):
    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default="nfet_01v8",
                   choices=[["nfet_01v8", "nfet_01v8"], ["pfet_01v8", "pfet_01v8"]])
        self.param("w", self.TypeDouble, "Width per finger", default=0.42, unit="um")
        self.param("l", self.TypeDouble, "Length", default=0.15, unit="um")
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("inside_sc", self.TypeBoolean, "Inside areaid.sc", default=True)
        self.param("gate_contact", self.TypeString, "Gate contact", default="none",
                   choices=[["top", "top"], ["bottom", "bottom"], ["none", "none"]])
        self.param("bare", self.TypeString, "Strips without licon", default="")
        self.param("body", self.TypeString, "Body tie", default="none",
                   choices=[["none", "none"], ["tap", "tap"]])
        self.param("body_space", self.TypeDouble, "Body tie to diff", default=0.27, unit="um")

    def display_text_impl(self):
        return f"{self.device} w={self.w} l={self.l} nf={self.fingers}"

    def produce_shapes(self):
        bare = [int(item) for item in self.bare.replace(",", " ").split()]
        geometry = fet_geometry(self.device, self.w, self.l, self.fingers, self.inside_sc,
                                self.gate_contact, bare, self.body, self.body_space)
        draw(self.cell, geometry)
