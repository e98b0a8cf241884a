import re
from pathlib import Path

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}


class CdlError(ValueError):
    pass


def ports(path, name):
    """Port names in order and their directions from a cell's CDL."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CdlError(f"{path}: cannot read ({error.strerror})") from None
    order, directions = None, {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            order = words[2:]
        elif order is not None and line.upper().startswith("*.PININFO"):
            for item in words[1:]:
                match = re.fullmatch(r"(\w+):([IOB])", item)
                if not match:
                    raise CdlError(f"{path}: cannot read PININFO item '{item}'")
                directions[match[1]] = DIRECTIONS[match[2]]
    if order is None:
        raise CdlError(f"{path}: no .SUBCKT {name}")
    if not order:
        raise CdlError(f"{path}: .SUBCKT {name} has no ports")
    missing = [port for port in order if port not in directions]
    if missing:
        raise CdlError(f"{path}: PININFO gives no direction for {', '.join(missing)}")
    return [(port, directions[port]) for port in order]
