import klayout.db as db

from jotal.pcells.base import JotalPCell
from jotal.pcells.grid import GRID, at_least, fill
from jotal.tech import nm, tech



class TapError(ValueError):
    pass


def _grid(value, where):
    value = nm(value, where)
    if value % GRID:
        raise TapError(f"{where} = {value / 1000:.4f} um is off the {GRID} nm grid")
    return value


def _licons(low, high, enclosure, t):
    return fill(low, high, t["licon.1"], t["licon.2"], enclosure)


def tap_strip(left, bottom, length, height, t=None):
    """A horizontal tap strip with one row of licons and li1 over them, lengths in nm."""
    t = t or tech()
    licon = t["licon.1"]
    xs = _licons(left, left + length, t["licon.7"], t)
    if not xs or height < licon:
        raise TapError(f"a tap {length / 1000} by {height / 1000} um holds no licon")
    middle = bottom + (height - licon) // 2
    middle -= middle % GRID
    licons = [db.Box(x, middle, x + licon, middle + licon) for x in xs]
    li1 = db.Box(xs[0] - t["li.5"], middle, xs[-1] + licon + t["li.5"], middle + licon)
    return {"tap": [db.Box(left, bottom, left + length, bottom + height)], "licon1": licons, "li1": [li1]}


def _implant_and_well(kind, box, t):
    """Implant round a tap box and, for an ntap, its nwell, each at least its least width."""
    shapes = {"psdm" if kind == "ptap" else "nsdm": [at_least(box.enlarged(t["nsd.5a"], t["nsd.5a"]), t["nsd.1"])]}
    if kind == "ntap":
        shapes["nwell"] = [at_least(box.enlarged(t["difftap.10"], t["difftap.10"]), t["nwell.1"])]
    return shapes


def tap_geometry(kind="ptap", width=0.41, height=0.25, t=None):
    """An isolated tap at the origin, filled with licons, lengths in um.

    The licons keep licon.7 along the longer side. The rule document asks
    licon.5a of diff only, and Magic checks only licon.7 on taps, so a tap may
    be as narrow as its licon.
    """
    t = t or tech()
    if kind not in ("ntap", "ptap"):
        raise TapError(f"kind must be ntap or ptap, not {kind}")
    width = _grid(width, "width")
    height = _grid(height, "height")
    if width * height < t["nsd.10b"]:
        raise TapError(f"a tap of {width * height / 1e6:.4f} um2 is under the {t['nsd.10b'] / 1e6} um2 of nsd.10b")
    along, across = t["licon.7"], 0
    if width >= height:
        xs, ys = _licons(0, width, along, t), _licons(0, height, across, t)
    else:
        xs, ys = _licons(0, width, across, t), _licons(0, height, along, t)
    if not xs or not ys:
        raise TapError(f"a tap {width / 1000} by {height / 1000} um holds no licon")
    licon = t["licon.1"]
    licons = [db.Box(x, y, x + licon, y + licon) for x in xs for y in ys]
    span = db.Box(xs[0], ys[0], xs[-1] + licon, ys[-1] + licon)
    if width >= height:
        li1 = db.Box(span.left - t["li.5"], span.bottom, span.right + t["li.5"], span.top)
    else:
        li1 = db.Box(span.left, span.bottom - t["li.5"], span.right, span.top + t["li.5"])
    box = db.Box(0, 0, width, height)
    shapes = {"tap": [box], "licon1": licons, "li1": [li1]}
    shapes.update(_implant_and_well(kind, box, t))
    return shapes


def guard_ring_geometry(kind="ptap", inner_width=2.0, inner_height=2.0, ring=0.25, t=None):
    """A closed tap ring round a hole whose lower left is the origin, lengths in um."""
    t = t or tech()
    if kind not in ("ntap", "ptap"):
        raise TapError(f"kind must be ntap or ptap, not {kind}")
    inner_width = _grid(inner_width, "inner_width")
    inner_height = _grid(inner_height, "inner_height")
    ring = _grid(ring, "ring")
    licon = t["licon.1"]
    if ring < licon:
        raise TapError(f"a ring {ring / 1000} um wide holds no licon")
    inner = db.Box(0, 0, inner_width, inner_height)
    outer = inner.enlarged(ring, ring)
    taps = db.Region(outer) - db.Region(inner)

    # LICONS ALONG EVERY SIDE
    # The side rows stop a licon space short of the end rows, which run into the corners.
    offset = (ring - licon) // 2
    offset -= offset % GRID
    # The end rows also stay li.5 inside the li1 ring's corners.
    licons = []
    ends = max(t["licon.7"], offset + t["li.5"])
    for y in (outer.bottom + offset, outer.top - offset - licon):
        licons += [db.Box(x, y, x + licon, y + licon) for x in _licons(outer.left, outer.right, ends, t)]
    low = outer.bottom + offset + licon + t["licon.2"]
    high = outer.top - offset - licon - t["licon.2"]
    for x in (outer.left + offset, outer.right - offset - licon):
        licons += [db.Box(x, y, x + licon, y + licon) for y in _licons(low, high, 0, t)]

    li1_outer = outer.enlarged(-offset, -offset)
    li1 = db.Region(li1_outer) - db.Region(li1_outer.enlarged(-licon, -licon))
    implant = "psdm" if kind == "ptap" else "nsdm"
    shapes = {"tap": list(taps.each()), "licon1": licons, "li1": list(li1.each()),
              implant: list(taps.sized(t["nsd.5a"]).each())}
    if kind == "ntap":
        shapes["nwell"] = [outer.enlarged(t["difftap.10"], t["difftap.10"])]
    return shapes


def draw(cell, shapes, trans=db.Trans()):
    from jotal.layers import layer
    layout = cell.layout()
    for name, items in shapes.items():
        index = layer(layout, name)
        for item in items:
            cell.shapes(index).insert(item.transformed(trans))


class Tap(JotalPCell):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind", default="ptap",
                   choices=[["ptap", "ptap"], ["ntap", "ntap"]])
        self.param("width", self.TypeDouble, "Width", default=0.41, unit="um")
        self.param("height", self.TypeDouble, "Height", default=0.25, unit="um")

    def display_text_impl(self):
        return f"{self.kind} {self.width} x {self.height}"

    def produce_shapes(self):
        draw(self.cell, tap_geometry(self.kind, self.width, self.height))


class GuardRing(JotalPCell):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind", default="ptap",
                   choices=[["ptap", "ptap"], ["ntap", "ntap"]])
        self.param("inner_width", self.TypeDouble, "Inner width", default=2.0, unit="um")
        self.param("inner_height", self.TypeDouble, "Inner height", default=2.0, unit="um")
        self.param("ring", self.TypeDouble, "Ring width", default=0.25, unit="um")

    def display_text_impl(self):
        return f"{self.kind} ring {self.inner_width} x {self.inner_height}"

    def produce_shapes(self):
        draw(self.cell, guard_ring_geometry(self.kind, self.inner_width, self.inner_height, self.ring))
