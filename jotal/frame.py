from pathlib import Path

import klayout.db as db

from jotal.layers import layer
from jotal.tech import tech


class FrameError(ValueError):
    pass


class Frame:
    """A row cell of the template: outline, rails, wells, implants, marker and pins."""

    def __init__(self, name, sites, implants=True, t=None):
        self.t = t or tech()
        if not isinstance(sites, int) or sites < 1:
            raise FrameError(f"{name}: sites must be a whole number from 1, not {sites}")
        self.name = name
        self.sites = sites
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.width = sites * self.t["site_width"]
        self.height = self.t["height"]
        self.pins = []
        self._draw_template(implants)

    def box(self, name, left, bottom, right, top):
        self.cell.shapes(layer(self.layout, name)).insert(db.Box(left, bottom, right, top))

    def _draw_template(self, implants):
        t, width, height = self.t, self.width, self.height
        self.box("prBoundary", 0, 0, width, height)
        self.box("areaid.sc", 0, 0, width, height)

        # RAILS
        half_rail = t["rail_width"] // 2
        half_li1 = t["li1_rail_width"] // 2
        for net, y in (("VGND", 0), ("VPWR", height)):
            self.box("met1", 0, y - half_rail, width, y + half_rail)
            self.box("met1.pin", 0, y - half_rail, width, y + half_rail)
            self.box("li1", 0, y - half_li1, width, y + half_li1)
            for site in range(self.sites):
                x = t["pin_offset"] + site * t["site_width"]
                half = t["ct.1"] // 2
                self.box("mcon", x - half, y - half, x + half, y + half)
            self.label("met1.label", net, t["pin_offset"], y)

        # WELLS AND IMPLANTS
        overhang = t["well_overhang"]
        self.box("nwell", -overhang, t["nwell_edge"], width + overhang, height + overhang)
        if implants:
            self.box("nsdm", 0, -overhang, width, t["implant_edge"])
            self.box("psdm", 0, t["implant_edge"], width, height + overhang)

    def label(self, layer_name, text, x, y):
        self.cell.shapes(layer(self.layout, layer_name)).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def body_labels(self):
        """VPB on the nwell and VNB on the substrate of a tapless cell."""
        x = self.t["pin_offset"]
        self.label("nwell.label", "VPB", x, self.height)
        self.label("pwell.label", "VNB", x, 0)

    def grid_positions(self):
        return [self.t["pin_offset"] + k * self.t["site_width"] for k in range(self.sites)]

    def pin(self, net, left, bottom, right, top):
        """A signal pin on li1; the box must cover a site-grid x at the pin width."""
        half = self.t["pin_width"] // 2
        if top - bottom < self.t["pin_width"]:
            raise FrameError(f"{self.name}: pin {net} is {(top - bottom) / 1000} um tall, under the pin width")
        on_grid = [x for x in self.grid_positions() if left <= x - half and x + half <= right]
        if not on_grid:
            raise FrameError(f"{self.name}: pin {net} at x {left / 1000}..{right / 1000} um covers no site-grid x")
        self.box("li1", left, bottom, right, top)
        self.box("li1.pin", left, bottom, right, top)
        self.label("li1.label", net, on_grid[0], (bottom + top) // 2)
        self.pins.append(net)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.cell.flatten(-1, True)
        for index in list(self.layout.each_cell()):
            if index.cell_index() != self.cell.cell_index():
                index.delete()
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path
