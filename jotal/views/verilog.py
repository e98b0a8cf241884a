import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from jotal.views import emit, template
from jotal.views.cdl import ports

ROOT = Path(__file__).resolve().parents[2]

# Specify delays are the Liberty tables' entry nearest a typical in-block point
SLEW_NS = 0.05
LOAD_PF = 0.004

SENTENCES = {
    "jotal_inv_8": "Inverter, drive 8.",
    "jotal_tap": "Well tap, no logic.",
    "jotal_dfftspc_4": "Rising-edge D flip-flop, true single-phase clock, drive 4.",
    "jotal_dffpl_4": "Rising-edge D flip-flop, pulsed latch, drive 4.",
}


class VerilogError(ValueError):
    pass


def _block(text, head, where):
    """Body of the first brace block that follows head."""
    start = text.find(head)
    if start < 0:
        raise VerilogError(f"{where}: no {head}")
    index = text.index("{", start)
    depth = 0
    for end in range(index, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[index + 1:end]
    raise VerilogError(f"{where}: {head} is not closed")


def nearest(values, target):
    """Position of the index value nearest target on a log scale."""
    return min(range(len(values)), key=lambda i: abs(math.log(values[i] / target)))


def _index(table, name, where):
    match = re.search(rf'{name} \("([^"]*)"\)', table)
    if not match:
        raise VerilogError(f"{where}: no {name}")
    try:
        return [float(item) for item in match[1].split(",")]
    except ValueError:
        raise VerilogError(f"{where}: cannot read {name}") from None


def _value(table, where, first=SLEW_NS, second=LOAD_PF):
    """Entry of a Liberty table nearest first on index_1 and second on index_2."""
    match = re.search(r"values\s*\((.*?)\);", table, re.S)
    if not match:
        raise VerilogError(f"{where}: no values")
    rows = re.findall(r'"([^"]*)"', match[1])
    try:
        row = rows[nearest(_index(table, "index_1", where), first)].split(",")
        column = nearest(_index(table, "index_2", where), second) if "index_2" in table else 0
        return float(row[column])
    except (IndexError, ValueError):
        raise VerilogError(f"{where}: no value near {first} and {second}") from None


def _pins(liberty, cell):
    text = Path(liberty).read_text()
    body = _block(text, f'cell ("{cell}")', liberty)
    for pin in re.finditer(r'pin \("(\w+)"\)', body):
        yield pin[1], _block(body[pin.start():], pin[0], f"{liberty} {cell}")


def _timings(pin_body, where):
    for timing in re.finditer(r"timing \(\)", pin_body):
        yield _block(pin_body[timing.start():], timing[0], where)


def arcs(liberty, cell):
    """Delay arcs of a cell in our own Liberty: related pin, output, rise and fall delay in ns."""
    found = []
    for name, pin_body in _pins(liberty, cell):
        if '"output"' not in pin_body:
            continue
        where = f"{liberty} {cell}/{name}"
        for timing_body in _timings(pin_body, where):
            related = re.search(r'related_pin : "(\w+)"', timing_body)
            if not related:
                raise VerilogError(f"{where}: timing without related_pin")
            edge = re.search(r'timing_type : "(\w+)"', timing_body)
            found.append({
                "related": related[1], "output": name,
                "edge": {"rising_edge": "posedge", "falling_edge": "negedge"}.get(edge[1] if edge else ""),
                "rise": _value(_block(timing_body, "cell_rise", where), where),
                "fall": _value(_block(timing_body, "cell_fall", where), where),
            })
    return found


def checks(liberty, cell):
    """Setup and hold of each constrained pin, the larger of its rise and fall entries nearest SLEW_NS for both
    the clock and the data slew, in ns."""
    found = {}
    for name, pin_body in _pins(liberty, cell):
        where = f"{liberty} {cell}/{name}"
        for timing_body in _timings(pin_body, where):
            kind = re.search(r'timing_type : "(setup|hold)_rising"', timing_body)
            if not kind:
                continue
            related = re.search(r'related_pin : "(\w+)"', timing_body)
            if not related:
                raise VerilogError(f"{where}: {kind[1]} without related_pin")
            values = [_value(_block(timing_body, f"{side}_constraint", where), where, SLEW_NS, SLEW_NS)
                      for side in ("rise", "fall")]
            found.setdefault((related[1], name), {})[kind[1]] = max(values)
    for (clock, data), pair in found.items():
        if set(pair) != {"setup", "hold"}:
            raise VerilogError(f"{liberty} {cell}/{data}: a setup needs a hold from {clock}, and the other way round")
    return [{"clock": clock, "data": data, **pair} for (clock, data), pair in found.items()]


def spec_of(cell, settings=ROOT / "characterise" / "settings.toml"):
    with open(settings, "rb") as handle:
        return tomllib.load(handle).get("cells", {}).get(cell, {})


def functions_of(spec):
    """Output assignments in Verilog from the Liberty-style function of the characterisation settings."""
    if "function" not in spec:
        return {}
    expression = spec["function"].replace("!", "~").replace("*", " & ").replace("+", " | ")
    return {spec["output"]: expression}


def model(cell, cdl, spec, liberty):
    cell_ports = ports(cdl, cell)
    declarations = []
    for port, direction in cell_ports:
        if port in ("VGND", "VNB", "VPB", "VPWR"):
            declarations.append((port, "inout"))
        else:
            declarations.append((port, direction.lower()))
    flop = spec.get("kind") == "flop"
    characterised = bool(spec)
    found = arcs(liberty, cell) if characterised else []
    if flop and not all(arc["edge"] == "posedge" for arc in found):
        raise VerilogError(f"{liberty} {cell}: a rising-edge flop needs rising_edge arcs")
    return template("cell.v.j2").render(
        name=cell, source=liberty if characterised else Path(cdl).resolve().relative_to(ROOT),
        sentence=SENTENCES[cell], ports=[port for port, _ in cell_ports], declarations=declarations,
        assignments=list(functions_of(spec).items()), flop=spec if flop else None, arcs=found,
        checks=checks(liberty, cell) if flop else [])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's Verilog model, with specify delays from Liberty")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--liberty", default="lib/jotal__tt_025C_1v80.lib")
    args = parser.parse_args(argv)
    cdl = ROOT / "cells" / args.cell / f"{args.cell}.cdl"
    return emit("verilog", args.out, lambda: model(args.cell, cdl, spec_of(args.cell), args.liberty))


if __name__ == "__main__":
    sys.exit(main())
