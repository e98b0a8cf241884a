import klayout.db as db

# KIT LAYERS (name: GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "areaid.sc": (81, 4),
    "areaid.ce": (81, 2),
    "prBoundary": (235, 4),
}


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype, name))
