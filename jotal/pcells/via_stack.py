import klayout.db as db

from jotal.layers import layer
from jotal.pcells.base import JotalPCell
from jotal.pcells.grid import GRID, fill
from jotal.tech import TableError, nm, tech


LEVELS = {"diff": 0, "tap": 0, "poly": 0, "li1": 1, "met1": 2, "met2": 3}
BOTTOMS = ("diff", "tap", "poly", "li1", "met1")
TOPS = ("li1", "met1", "met2")
CUTS = {0: "licon1", 1: "mcon", 2: "via"}     # cut above each level

# cut: size rule, spacing rule
CUT_RULES = {
    "licon1": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via": ("via.1a", "via.2"),
}

# (layer, cut): enclosure rule on every side, rule on the ends along the long side
ENCLOSURES = {
    ("diff", "licon1"): ("licon.5a", "licon.5c"),
    ("tap", "licon1"): ("licon.5a", "licon.7"),
    ("poly", "licon1"): ("licon.8", "licon.8a"),
    ("li1", "licon1"): (None, "li.5"),
    ("li1", "mcon"): (None, None),
    ("met1", "mcon"): ("m1.4", "m1.5"),
    ("met1", "via"): ("via.4a", "via.5a"),
    ("met2", "via"): ("m2.4", "m2.5"),
}


class ViaStackError(ValueError):
    pass


def _length(value, where):
    try:
        value = nm(value, where)
    except TableError as error:
        raise ViaStackError(str(error)) from None
    if value % GRID:
        raise ViaStackError(f"{where} = {value / 1000:.4f} um is off the {GRID} nm grid")
    return value


def _rule(name, t):
    return t[name] if name else 0


def via_stack_geometry(bottom="li1", top="met2", width=0.32, height=0.26, t=None):
    """Boxes of a via stack, lengths in um, centred at the origin.

    Every layer from bottom to top is one box of width by height. Layer areas
    are not checked, because routing on the same layer usually joins the stack.
    """
    t = t or tech()
    if bottom not in BOTTOMS:
        raise ViaStackError(f"bottom must be one of {', '.join(BOTTOMS)}, not {bottom}")
    if top not in TOPS:
        raise ViaStackError(f"top must be one of {', '.join(TOPS)}, not {top}")
    if LEVELS[top] <= LEVELS[bottom]:
        raise ViaStackError(f"top {top} is not above bottom {bottom}")
    width = _length(width, "width")
    height = _length(height, "height")

    # LAYER BOXES
    left = -(width // 2 - (width // 2) % GRID)
    lower = -(height // 2 - (height // 2) % GRID)
    outline = db.Box(left, lower, left + width, lower + height)
    layers = [bottom] + [name for name in ("li1", "met1", "met2") if LEVELS[bottom] < LEVELS[name] <= LEVELS[top]]
    shapes = {name: [db.Box(outline)] for name in layers}

    # CUT FILL
    for below, above in zip(layers, layers[1:]):
        cut = CUTS[LEVELS[below]]
        size, space = (t[name] for name in CUT_RULES[cut])
        across = max(_rule(ENCLOSURES[(name, cut)][0], t) for name in (below, above))
        along = max(_rule(ENCLOSURES[(name, cut)][1], t) for name in (below, above))
        x_enclosure, y_enclosure = (along, across) if width >= height else (across, along)
        xs = fill(outline.left, outline.right, size, space, x_enclosure)
        ys = fill(outline.bottom, outline.top, size, space, y_enclosure)
        if not xs or not ys:
            need = (size + 2 * x_enclosure, size + 2 * y_enclosure)
            raise ViaStackError(f"{width / 1000} by {height / 1000} um holds no {cut} between {below} "
                                f"and {above}, which needs {need[0] / 1000} by {need[1] / 1000} um")
        shapes[cut] = [db.Box(x, y, x + size, y + size) for y in ys for x in xs]

    # NPC OVER POLY LICONS
    if bottom == "poly":
        extent = db.Box()
        for box in shapes["licon1"]:
            extent += box
        shapes["npc"] = [extent.enlarged(t["licon.15"], t["licon.15"])]
    return shapes


class ViaStack(JotalPCell):
    def __init__(self):
        super().__init__()
        self.param("bottom", self.TypeString, "Bottom layer", default="li1",
                   choices=[[name, name] for name in BOTTOMS])
        self.param("top", self.TypeString, "Top layer", default="met2",
                   choices=[[name, name] for name in TOPS])
        self.param("width", self.TypeDouble, "Width", default=0.32, unit="um")
        self.param("height", self.TypeDouble, "Height", default=0.26, unit="um")

    def display_text_impl(self):
        return f"via_stack {self.bottom}-{self.top} {self.width}x{self.height}"

    def produce_shapes(self):
        shapes = via_stack_geometry(self.bottom, self.top, self.width, self.height)
        layout = self.cell.layout()
        for name, boxes in shapes.items():
            index = layer(layout, name)
            for box in boxes:
                self.cell.shapes(index).insert(box)
