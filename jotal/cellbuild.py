import klayout.db as db

from jotal.frame import Frame
from jotal.layers import layer
from jotal.pcells import place
from jotal.pcells.fet import fet_geometry
from jotal.tech import tech


class Island:
    """A fet PCell placed in a row, with the nets of its strips and gates.

    Rows A and C are given by the bottom edge of their diffusion and rows B and D by the top
    edge. A bottom edge y, when given, places the island off its row.
    """

    def __init__(self, builder, name, device, w, l, fingers, x, row, strips, gates, bare=(), y=None):
        self.name = name
        self.geometry = fet_geometry(device, w, l, fingers, True, bare=bare)
        self.w = self.geometry.w
        if y is None:
            edge = builder.rows[row]
            y = edge if row in ("A", "C") else edge - self.w
        self.x, self.y, self.row = x, y, row
        self.strips, self.gates = strips, gates
        place(builder.frame.cell, "fet", db.Trans(db.Vector(x, y)), device=device, w=w, l=l,
              fingers=fingers, bare=" ".join(str(index) for index in bare))
        builder.islands[name] = self

    @property
    def right(self):
        return self.x + self.geometry.shapes["diff"][0].right

    @property
    def top(self):
        return self.y + self.w

    def strip(self, index):
        """li1 box of a strip, in the cell."""
        return self.geometry.strips[index].li1.moved(db.Vector(self.x, self.y))

    def gate(self, index):
        return self.geometry.gates[index].moved(db.Vector(self.x, self.y))


class Builder:
    """Frame, islands and routed shapes of one row cell, with the nets of the shapes for shorts()."""

    def __init__(self, name, sites, rows):
        self.t = tech()
        self.frame = Frame(name, sites)
        self.rows = dict(rows)        # row name: bottom (A, C) or top (B, D) of diffusion, nm
        self.islands = {}
        self.nets = []                # (layer, net, box) of every routed shape

    def box(self, layer, left, bottom, right, top, net=None):
        self.frame.box(layer, left, bottom, right, top)
        if net:
            self.nets.append((layer, net, db.Box(left, bottom, right, top)))

    def gate_contact(self, net, x, y, wide=False, across=None):
        """Poly licon centred at (x, y) with its poly pad, npc and li1 pad. The pad encloses the
        licon by licon.8a above and below, or at its sides when wide. The li1 pad runs across
        (sideways) when wide, unless across says otherwise."""
        t = self.t
        half = t["licon.1"] // 2
        side, end = (t["licon.8a"], t["licon.8"]) if wide else (t["licon.8"], t["licon.8a"])
        self.box("licon1", x - half, y - half, x + half, y + half)
        self.box("poly", x - half - side, y - half - end, x + half + side, y + half + end, net)
        self.box("npc", x - half - t["licon.15"], y - half - t["licon.15"],
                 x + half + t["licon.15"], y + half + t["licon.15"])
        if wide if across is None else across:
            self.box("li1", x - half - t["li.5"], y - half, x + half + t["li.5"], y + half, net)
        else:
            self.box("li1", x - half, y - half - t["li.5"], x + half, y + half + t["li.5"], net)

    def mcon(self, net, x, y, horizontal=True):
        """mcon centred at (x, y) with a met1 pad that encloses it by m1.5 along the wire."""
        t = self.t
        half = t["ct.1"] // 2
        along, across = half + t["m1.5"], half + t["m1.4"]
        self.box("mcon", x - half, y - half, x + half, y + half)
        if horizontal:
            self.box("met1", x - along, y - across, x + along, y + across, net)
        else:
            self.box("met1", x - across, y - along, x + across, y + along, net)

    def via(self, net, x, y):
        """via centred at (x, y) with met1 and met2 pads that enclose it by 85 nm left and right."""
        half = 75
        self.box("via", x - half, y - half, x + half, y + half)
        self.box("met1", x - half - 85, y - half - 55, x + half + 85, y + half + 55, net)
        self.box("met2", x - half - 85, y - half - 55, x + half + 85, y + half + 55, net)

    def stack(self, net, x, y):
        """li1 to met2 at one point."""
        self.mcon(net, x, y)
        self.via(net, x, y)

    def met2(self, net, left, bottom, right, top):
        self.box("met2", left, bottom, right, top, net)

    def li1(self, net, left, bottom, right, top):
        self.box("li1", left, bottom, right, top, net)

    def met1(self, net, left, bottom, right, top):
        self.box("met1", left, bottom, right, top, net)

    def poly(self, net, left, bottom, right, top):
        self.box("poly", left, bottom, right, top, net)

    def clip_nwell(self):
        """Cut the PCells' nwell at the template's edge; the frame's own nwell covers the rest."""
        self.frame.cell.flatten(-1, True)
        index = layer(self.frame.layout, "nwell")
        shapes = self.frame.cell.shapes(index)
        keep = db.Box(-10000, self.t["nwell_edge"], self.frame.width + 10000, self.frame.height + 10000)
        region = db.Region(shapes) & db.Region(keep)
        shapes.clear()
        shapes.insert(region.merged())

    def merge_npc(self):
        """Replace npc boxes closer than npc.2 by the box round both, as the rule asks."""
        index = layer(self.frame.layout, "npc")
        shapes = self.frame.cell.shapes(index)
        boxes = [shape.bbox() for shape in shapes.each()]
        space = self.t["npc.1"]
        merged = True
        while merged:
            merged = False
            for i, box in enumerate(boxes):
                for j in range(i + 1, len(boxes)):
                    if box.enlarged(space - 1, space - 1).overlaps(boxes[j]):
                        boxes[i] = box + boxes[j]
                        del boxes[j]
                        merged = True
                        break
                if merged:
                    break
        shapes.clear()
        for box in boxes:
            shapes.insert(box)

    def close_npc(self):
        """Fill every npc gap narrower than npc.2 without growing the shapes, so that no npc box
        reaches over a diffusion licon the way merge_npc's bounding boxes can."""
        index = layer(self.frame.layout, "npc")
        shapes = self.frame.cell.shapes(index)
        half = self.t["npc.1"] // 2
        region = db.Region(shapes).merged().sized(half).sized(-half)
        shapes.clear()
        shapes.insert(region)

    def shorts(self):
        """Pairs of shapes of different nets on one layer that touch or lie closer than its spacing."""
        t = self.t
        space = {"li1": t["li.3"], "met1": t["m1.2"], "poly": t["poly.2"], "met2": 140}
        shapes = list(self.nets)
        for island in self.islands.values():
            for index, net in enumerate(island.strips):
                if island.geometry.strips[index].li1:
                    shapes.append(("li1", net, island.strip(index)))
            for index, net in enumerate(island.gates):
                shapes.append(("poly", net, island.gate(index)))
        found = []
        for i, (layer, net, box) in enumerate(shapes):
            for other_layer, other_net, other in shapes[i + 1:]:
                if layer != other_layer or net == other_net:
                    continue
                dx = max(0, other.left - box.right, box.left - other.right)
                dy = max(0, other.bottom - box.top, box.bottom - other.top)
                if dx * dx + dy * dy < space[layer] ** 2:
                    found.append(f"{layer} {net} {box} against {other_net} {other}")
        return found

    def write(self, path, npc="merge"):
        """Check for shorts, tidy npc (merge_npc or close_npc) and nwell, and write the GDS."""
        if npc not in ("merge", "close"):
            raise ValueError(f"npc must be merge or close, not {npc}")
        problems = self.shorts()
        if problems:
            raise SystemExit(f"{self.frame.name}: " + "\n".join(problems))
        if npc == "close":
            self.close_npc()
        else:
            self.merge_npc()
        self.clip_nwell()
        return self.frame.write(path)
