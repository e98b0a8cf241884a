import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "tech" / "jotal.toml"

KITS = ("sky130A",)

RULES = (
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8",
    "licon.8a", "licon.9", "licon.11a", "licon.11", "licon.14", "licon.15", "licon.13",
    "licon.16", "licon.17", "licon.12",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "difftap.1", "difftap.3", "difftap.8", "difftap.9", "difftap.10",
    "difftap.11", "nsd.5a", "nsd.1", "nsd.10b", "nwell.1", "npc.1",
    "li.1", "li.3", "li.5", "li.6", "ct.1", "ct.2",
    "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
    "via.1a", "via.2", "via.4a", "via.5a", "m2.1", "m2.2", "m2.4", "m2.5", "m2.6",
)
AREA_RULES = ("li.6", "m1.6", "nsd.10b", "m2.6")
BARE_RULES = ("licon.16", "licon.17")
RULE_KEYS = {"name", "value", "meaning", "magic", "klayout"}
RULE_OPTIONAL = {"own"}

TEMPLATE_LENGTHS = (
    "site_width", "height", "track_pitch", "rail_width", "li1_rail_width",
    "nwell_edge", "implant_edge", "well_overhang", "pin_offset", "pin_width",
    "tap_pitch_max", "tap_reach_max",
)
TEMPLATE_KEYS = set(TEMPLATE_LENGTHS) | {"site", "marker", "flop_sites_max"}
DEVICE_KEYS = {"name", "model", "polarity", "w_min", "l_min"}
KEEPER_KEYS = {"l_min", "l_max"}
TOP_KEYS = {"kit", "rule", "template", "device", "keeper"}


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: int | None      # nm, or nm2 for an area; None for a rule with no number
    meaning: str
    magic: str
    klayout: str
    own: str = "none"         # output of tech/jotal_extra.drc


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    w_min: int
    l_min: int


class Tech:
    def __init__(self, data, source="table"):
        self.source = source
        _keys(data, TOP_KEYS, TOP_KEYS, source)

        self.kit = data["kit"]
        if self.kit not in KITS:
            raise TableError(f"{source}: kit '{self.kit}' is not supported (only {', '.join(KITS)})")
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        if not (Path(root) / self.kit / "libs.tech").is_dir():
            raise TableError(f"{source}: kit '{self.kit}' is not installed under {root}")

        self.rules = {}
        for row in _list(data, "rule", source):
            _keys(row, RULE_KEYS, RULE_KEYS | RULE_OPTIONAL, f"{source}: rule {row.get('name', '?')}")
            name = row["name"]
            if name in self.rules:
                raise TableError(f"{source}: rule {name} is given twice")
            if name not in RULES:
                raise TableError(f"{source}: unknown rule {name}")
            row.setdefault("own", "none")
            for place in ("magic", "klayout", "meaning", "own"):
                if not isinstance(row[place], str) or not row[place].strip():
                    raise TableError(f"{source}: rule {name} has no {place}")
            self.rules[name] = Rule(name, _rule_value(name, row["value"], source),
                                    row["meaning"], row["magic"], row["klayout"], row["own"])
        missing = [name for name in RULES if name not in self.rules]
        if missing:
            raise TableError(f"{source}: missing rule rows {', '.join(missing)}")

        template = data["template"]
        _keys(template, TEMPLATE_KEYS, TEMPLATE_KEYS, f"{source}: template")
        self.template = {key: nm(template[key], f"{source}: template.{key}") for key in TEMPLATE_LENGTHS}
        for key in ("site", "marker"):
            if not isinstance(template[key], str) or not template[key]:
                raise TableError(f"{source}: template.{key} must be a name")
        self.site = template["site"]
        self.marker = template["marker"]
        self.flop_sites_max = template["flop_sites_max"]
        if not isinstance(self.flop_sites_max, int) or self.flop_sites_max < 1:
            raise TableError(f"{source}: template.flop_sites_max must be a whole number of sites")
        if self.template["height"] % self.template["track_pitch"]:
            raise TableError(f"{source}: template.height is no whole number of tracks")

        self.devices = {}
        for row in _list(data, "device", source):
            _keys(row, DEVICE_KEYS, DEVICE_KEYS, f"{source}: device {row.get('name', '?')}")
            if row["polarity"] not in ("n", "p"):
                raise TableError(f"{source}: device {row['name']} polarity must be n or p")
            self.devices[row["name"]] = Device(
                row["name"], row["model"], row["polarity"],
                nm(row["w_min"], f"{source}: device {row['name']}.w_min"),
                nm(row["l_min"], f"{source}: device {row['name']}.l_min"))
        for name in ("nfet_01v8", "pfet_01v8"):
            if name not in self.devices:
                raise TableError(f"{source}: missing device row {name}")

        keeper = data["keeper"]
        _keys(keeper, KEEPER_KEYS, KEEPER_KEYS, f"{source}: keeper")
        self.keeper = {key: nm(keeper[key], f"{source}: keeper.{key}") for key in KEEPER_KEYS}

    def __getitem__(self, name):
        """Rule value in nm, or template length in nm."""
        if name in self.rules:
            value = self.rules[name].value
            if value is None:
                raise TableError(f"{self.source}: rule {name} has no number")
            return value
        if name in self.template:
            return self.template[name]
        raise KeyError(name)


def nm(value, where):
    """A length in um to whole nanometres; refuses anything off the 1 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"{where}: '{value}' is not a number in um")
    scaled = round(value * 1000)
    if abs(value * 1000 - scaled) > 1e-6 or scaled < 0:
        raise TableError(f"{where}: {value} um is not a whole number of nm")
    return scaled


def _rule_value(name, value, source):
    where = f"{source}: rule {name}"
    if name in BARE_RULES:
        if value != "rule":
            raise TableError(f"{where}: value must be \"rule\"")
        return None
    if name in AREA_RULES:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise TableError(f"{where}: '{value}' is not an area in um2")
        scaled = round(value * 1e6)
        if abs(value * 1e6 - scaled) > 1e-3:
            raise TableError(f"{where}: {value} um2 is not a whole number of nm2")
        return scaled
    value = nm(value, where)
    if value == 0:
        raise TableError(f"{where}: value is zero")
    return value


def _keys(table, required, allowed, where):
    if not isinstance(table, dict):
        raise TableError(f"{where}: expected a table")
    unknown = set(table) - allowed
    if unknown:
        raise TableError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    missing = required - set(table)
    if missing:
        raise TableError(f"{where}: missing key {', '.join(sorted(missing))}")


def _list(data, key, source):
    rows = data[key]
    if not isinstance(rows, list) or not rows:
        raise TableError(f"{source}: [[{key}]] rows expected")
    return rows


def load(path=TABLE):
    path = Path(path)
    try:
        text = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot read the table ({error.strerror})") from None
    try:
        data = tomllib.loads(text.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a valid table ({error})") from None
    return Tech(data, str(path))


_loaded = None


def tech():
    global _loaded
    if _loaded is None:
        _loaded = load()
    return _loaded
