import argparse
import re
import sys
from pathlib import Path

from jotal.views import emit, template
from jotal.views.benches import listed, read_record, shown, spec_rows
from jotal.views.cdl import ports
from jotal.views.verilog import SENTENCES, _block, nearest

ROOT = Path(__file__).resolve().parents[2]
LIBERTIES = ["lib/jotal__tt_025C_1v80.lib", "lib/jotal__ss_100C_1v60.lib"]
BENCHES = "doc/datasheets/benches.csv"
CONFIG = "signoff/jotal.toml"
SLEW_NS = 0.05                # timing is shown at the grid slew nearest this

# The page scales ns to ps, pF to fF, pJ to fJ and keeps nW, so a Liberty in
# other units is refused rather than shown a thousand times off. Internal power
# is in pJ because the units are 1 V and 1 pF.
UNITS = ['time_unit : "1ns"', 'voltage_unit : "1V"', 'leakage_power_unit : "1nW"',
         'capacitive_load_unit (1.0, "pf")']
TIMING = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
PHYSICAL = {"WELLTAP": "none, well tap", "SPACER": "none, fill"}
CHECKS = {"setup_rising": ("setup", "D rising", "D falling"), "hold_rising": ("hold", "D rising", "D falling"),
          "min_pulse_width": ("pulse width", "high", "low")}

# BENCHES BESIDE A KIT CELL
BESIDE = {"jotal_dfftspc_4": "sky130_fd_sc_hd__dfxtp_4"}
BESIDE_ROWS = [
    ("Clock-to-Q, Q rising (ps)", "flops", "cq_rise_ps"),
    ("Clock-to-Q, Q falling (ps)", "flops", "cq_fall_ps"),
    ("Setup, D rising (ps)", "flops", "setup_rise_ps"),
    ("Setup, D falling (ps)", "flops", "setup_fall_ps"),
    ("Hold, D rising (ps)", "flops", "hold_rise_ps"),
    ("Hold, D falling (ps)", "flops", "hold_fall_ps"),
    ("D-to-Q (ps)", "flops", "d_to_q_ps"),
    ("Shift margin (ps)", "flops", "shift_margin_ps"),
    ("Energy per cycle (fJ)", "energy", "energy_fj"),
    ("Captures at the largest clock slew", "clock_slew", "capture"),
    ("Glitch at the largest clock slew (%)", "clock_slew", "glitch_pct"),
]


class DatasheetError(ValueError):
    pass


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{shown(path)}: cannot read the {what} ({error.strerror})") from None


def _attribute(text, name, where):
    match = re.search(rf"\b{name} : \"?([^\";]+)\"?;", text)
    if not match:
        raise DatasheetError(f"{where}: no {name}")
    return match[1]


def _numbers(text):
    return [float(item) for item in text.split(",")]


def _table(body, head, where):
    """Index and values of a Liberty table."""
    table = _block(body, head, where)
    try:
        slews = _numbers(re.search(r'index_1 \("([^"]*)"\)', table)[1])
        loads = _numbers(re.search(r'index_2 \("([^"]*)"\)', table)[1])
        values = [_numbers(row) for row in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\);", table, re.S)[1])]
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: cannot read {head}") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise DatasheetError(f"{where}: {head} does not match its index")
    return slews, loads, values


def _blocks(body, head, where):
    """Bodies of every block that opens with head, such as pin ("A") or timing ()."""
    pattern = re.compile(rf"(?<!\w){head}")
    return [(match, _block(body[match.start():], match[0], where)) for match in pattern.finditer(body)]


def _related(body, where):
    return _attribute(body, "related_pin", where)


def _row(body, head, where):
    """Index and values of a one-dimensional Liberty table."""
    table = _block(body, head, where)
    try:
        index = _numbers(re.search(r'index_1 \("([^"]*)"\)', table)[1])
        values = _numbers(re.search(r'values\s*\("([^"]*)"\);', table)[1])
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: cannot read {head}") from None
    if len(values) != len(index):
        raise DatasheetError(f"{where}: {head} does not match its index")
    return index, values


def _constraint(body, head, where):
    """Entry of a constraint table at the index points nearest SLEW_NS, and that slew."""
    if "index_2" in _block(body, head, where):
        index, _, values = _table(body, head, where)
        point = nearest(index, SLEW_NS)
        return values[point][point], index[point]
    index, values = _row(body, head, where)
    point = nearest(index, SLEW_NS)
    return values[point], index[point]


def liberty(path, cell):
    text = _read(path, "Liberty")
    where = shown(path)
    missing = [unit for unit in UNITS if unit not in text]
    if missing:
        raise DatasheetError(f"{where}: expected {', '.join(missing)}")
    head = f'cell ("{cell}")'
    if head not in text:
        raise DatasheetError(f"{cell} is not in {where}")
    body = _block(text, head, where)
    where = f"{where} {cell}"
    library = re.search(r'library \("\w*?__(\w+?)_', text)
    if not library:
        raise DatasheetError(f"{where}: no library name with a corner, such as jotal__tt_025C_1v80")
    corner = {
        "name": library[1],
        "source": shown(path),
        "first_line": text.splitlines()[0],
        "voltage": float(_attribute(text, "nom_voltage", shown(path))),
        "temperature": float(_attribute(text, "nom_temperature", shown(path))),
        "physical": re.search(r"is_physical_only : true;", body) is not None,
        "leakage": {},
        "capacitance": {},
        "functions": [],
        "arcs": [],
        "checks": [],
        "pin_energy": [],
    }

    # LEAKAGE PER STATE
    for _, leakage in _blocks(body, r"leakage_power \(\)", where):
        corner["leakage"][_attribute(leakage, "when", where)] = float(_attribute(leakage, "value", where))

    # STORAGE
    flop = re.search(r'\bff \("(\w+)", ?"\w+"\) \{([^}]*)\}', body)
    if flop:
        corner["state"] = {"name": flop[1], "next_state": _attribute(flop[2], "next_state", where),
                           "clocked_on": _attribute(flop[2], "clocked_on", where)}

    # PINS AND ARCS
    for match, pin in _blocks(body, r'pin \("(\w+)"\)', where):
        name, pin_where = match[1], f"{where}/{match[1]}"
        direction = _attribute(pin, "direction", pin_where)
        if direction == "input":
            corner["capacitance"][name] = float(_attribute(pin, "capacitance", pin_where))
            for _, timing in _blocks(pin, r"timing \(\)", pin_where):
                kind = _attribute(timing, "timing_type", pin_where)
                if kind not in CHECKS:
                    raise DatasheetError(f"{pin_where}: cannot show a {kind} check")
                check, rise_name, fall_name = CHECKS[kind]
                related = _related(timing, pin_where)
                title = f"{name} {check}" if related == name else f"{check} of {name} to {related}"
                for side, side_name in (("rise", rise_name), ("fall", fall_name)):
                    value, slew = _constraint(timing, f"{side}_constraint", pin_where)
                    corner["checks"].append({"name": f"{title}, {side_name}", "value": value, "slew": slew})
            for _, power in _blocks(pin, r"internal_power \(\)", pin_where):
                when = re.search(r'\bwhen : "([^"]+)";', power)
                index, rise = _row(power, "rise_power", pin_where)
                _, fall = _row(power, "fall_power", pin_where)
                point = nearest(index, SLEW_NS)
                corner["pin_energy"].append({"name": name + (f" when {when[1]}" if when else ""),
                                             "slew": index[point], "rise": rise[point], "fall": fall[point]})
        if direction != "output":
            continue
        corner["functions"].append(f"{name} = {_attribute(pin, 'function', pin_where)}")
        energies = {_related(power, pin_where): power for _, power in _blocks(pin, r"internal_power \(\)", pin_where)}
        for _, timing in _blocks(pin, r"timing \(\)", pin_where):
            related = _related(timing, pin_where)
            arc_where = f"{pin_where} from {related}"
            tables = {kind: _table(timing, kind, arc_where) for kind in TIMING}
            slews, loads, _ = tables["cell_rise"]
            points = [0, len(loads) // 2, len(loads) - 1]
            row = nearest(slews, SLEW_NS)
            if related not in energies:
                raise DatasheetError(f"{arc_where}: no internal_power")
            energy = {kind: _table(energies[related], f"{kind}_power", arc_where)[2][row][points[1]]
                      for kind in ("rise", "fall")}
            corner["arcs"].append({
                "name": f"{related} to {name}",
                "slew": slews[row],
                "rows": [{"load": loads[point],
                          **{kind: tables[kind][2][row][point] for kind in TIMING}} for point in points],
                "middle_load": loads[points[1]],
                "energy": energy,
            })
    if not corner["physical"] and not corner["functions"]:
        raise DatasheetError(f"{where}: no output pin and not physical only")
    return corner


def lef(path, cell):
    text = _read(path, "LEF")
    where = shown(path)
    macro = re.search(rf"MACRO {cell}\b(.*?)END {cell}\b", text, re.S)
    if not macro:
        raise DatasheetError(f"{where}: no MACRO {cell}")
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", macro[1])
    kind = re.search(r"CLASS ([\w ]+?) ;", macro[1])
    if not size or not kind:
        raise DatasheetError(f"{where}: no SIZE or CLASS")
    width, height = float(size[1]), float(size[2])
    return {
        "source": where,
        "first_line": text.splitlines()[0],
        "width": width,
        "height": height,
        "area": width * height,
        "class": kind[1],
        "uses": dict(re.findall(r"PIN (\w+)\s+DIRECTION \w+ ;\s+USE (\w+) ;", macro[1])),
    }


def fixed(value, digits):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def rows_of(cell, rows, greatest=()):
    # Spec rows are named after the cell without its library prefix
    # (inv_8_delay_ratio for jotal_inv_8), so the prefix picks a cell's rows.
    prefix = cell.removeprefix("jotal_") + "_"
    return samples_folded([row for row in rows if row["row"].startswith(prefix)], greatest)


def upper_bounded(config):
    """Spec rows of a signoff configuration and its included files that have a max and no min."""
    return {name for name, row in spec_rows(config).items() if "max" in row and "min" not in row}


def samples_folded(rows, greatest=()):
    """Rows with the mismatch samples of a row and place folded into one, at the worst value:
    the greatest for the rows named in greatest, the least for the others."""
    folded, groups = [], {}
    for row in rows:
        match = re.fullmatch(r"(.+) sample (\d+)", row["where"])
        if not match:
            folded.append(row)
            continue
        key = (row["row"], match[1])
        if key not in groups:
            groups[key] = []
            folded.append(key)
        groups[key].append((float(row["value"]), int(match[2]), row))
    result = []
    for item in folded:
        if isinstance(item, dict):
            result.append(item)
            continue
        samples = groups[item]
        if item[0] in greatest:
            value, seed, row = min(samples, key=lambda sample: (-sample[0], sample[1]))
            side = "greatest"
        else:
            value, seed, row = min(samples, key=lambda sample: (sample[0], sample[1]))
            side = "least"
        result.append(dict(row, where=f"{item[1]}, {side} of {len(samples)} samples (seed {seed})"))
    return result


def shown_figure(figure, value, where):
    if figure == "capture":
        if value not in (0, 1):
            raise DatasheetError(f"{where}: capture is {value:g}, not 0 or 1")
        return "yes" if value else "no"
    if figure.endswith("_pct"):
        return f"{value:#.3g}"
    return fixed(value, 1)


def beside(cell, rows, corners, where):
    """Bench figures of cell and of the kit cell that the benches run beside it, by corner."""
    kit = BESIDE[cell]
    short = kit.split("__")[-1]
    prefixes = [(cell, cell.removeprefix("jotal_")), (short, short)]
    values = {(row["row"], row["where"]): float(row["value"]) for row in rows}
    ran = {row["row"].split(".")[0] for row in rows if "." in row["row"]}
    table, absent = [], []
    for name, bench, figure in BESIDE_ROWS:
        if bench not in ran:
            if bench not in absent:
                absent.append(bench)
            continue
        figures = []
        for corner in corners:
            for _, prefix in prefixes:
                key = f"{bench}.{prefix}_{figure}"
                if (key, corner) not in values:
                    raise DatasheetError(f"{where}: no {key} at {corner}, though the {bench} bench was run")
                figures.append(shown_figure(figure, values[key, corner], f"{where} {key} at {corner}"))
        table.append({"name": name, "figures": figures})
    return {"kit": kit, "columns": [f"{label} {corner}" for corner in corners for label, _ in prefixes],
            "rows": table, "absent": f"{listed(absent)} bench{'es' if len(absent) > 1 else ''}" if absent else ""}


def shape(corner):
    return (corner["physical"], corner["functions"], sorted(corner["leakage"]), sorted(corner["capacitance"]),
            [arc["name"] for arc in corner["arcs"]], [check["name"] for check in corner["checks"]],
            [pin["name"] for pin in corner["pin_energy"]], corner.get("state"))


def page(cell, liberties=LIBERTIES, lef_folder="lef", benches=BENCHES, config=CONFIG):
    corners = [liberty(ROOT / path, cell) for path in liberties]
    macro = lef(ROOT / lef_folder / f"{cell}.lef", cell)
    first_line, bench_rows = read_record(ROOT / benches)
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    if cell not in SENTENCES:
        raise DatasheetError(f"{cell}: no sentence in jotal/views/verilog.py")

    reference = corners[0]
    for corner in corners[1:]:
        if shape(corner) != shape(reference):
            raise DatasheetError(f"{corner['source']} and {reference['source']} differ in pins, states or arcs")

    pins = []
    for name, direction in ports(cdl, cell):
        if name not in macro["uses"]:
            raise DatasheetError(f"{macro['source']}: no PIN {name}, which {shown(cdl)} has")
        pins.append({
            "name": name,
            "direction": direction.lower(),
            "use": macro["uses"][name].lower(),
            "capacitance": [fixed(corner["capacitance"][name] * 1e3, 2) if name in corner["capacitance"] else ""
                            for corner in corners],
        })

    timing, energy = [], []
    for corner in corners:
        for arc in corner["arcs"]:
            for row in arc["rows"]:
                timing.append({"corner": corner["name"], "arc": arc["name"], "load": f"{round(row['load'] * 1e3, 4):g}",
                               **{kind: fixed(row[kind] * 1e3, 1) for kind in TIMING}})
            rise, fall = arc["energy"]["rise"] * 1e3, arc["energy"]["fall"] * 1e3
            energy.append({"corner": corner["name"], "arc": arc["name"],
                           "rise": fixed(rise, 1), "fall": fixed(fall, 1), "sum": fixed(rise + fall, 1)})
    arcs = reference["arcs"]

    checks, pin_energy = [], []
    for corner in corners:
        checks += [{"corner": corner["name"], "name": check["name"], "slew": f"{check['slew']:g}",
                    "value": fixed(check["value"] * 1e3, 1)} for check in corner["checks"]]
        pin_energy += [{"corner": corner["name"], "name": pin["name"], "slew": f"{pin['slew']:g}",
                        "rise": fixed(pin["rise"] * 1e3, 1), "fall": fixed(pin["fall"] * 1e3, 1),
                        "sum": fixed((pin["rise"] + pin["fall"]) * 1e3, 1)} for pin in corner["pin_energy"]]

    if reference["physical"]:
        function = PHYSICAL.get(macro["class"].split()[-1], "none")
    elif reference.get("state"):
        state = reference["state"]
        outputs = ", ".join(reference["functions"]).replace(state["name"], state["next_state"])
        function = f"{outputs} at the rising edge of {state['clocked_on']}"
    else:
        function = ", ".join(reference["functions"])

    return template("datasheet.md.j2").render(
        cell=cell, sentence=SENTENCES[cell], function=function, macro=macro,
        size={"width": f"{macro['width']:.3f}", "height": f"{macro['height']:.3f}", "area": f"{macro['area']:.3f}"},
        cdl=shown(cdl), pins=pins, corners=corners, inputs=any(corner["capacitance"] for corner in corners),
        conditions=[{"name": corner["name"], "voltage": f"{corner['voltage']:.2f}",
                     "temperature": f"{corner['temperature']:g}"} for corner in corners],
        slew=f"{arcs[0]['slew']:g}" if arcs else "",
        middle_load=f"{round(arcs[0]['middle_load'] * 1e3, 4):g}" if arcs else "",
        timing=timing, energy=energy, checks=checks, pin_energy=pin_energy,
        leakage=[{"when": when, "figures": [f"{corner['leakage'][when]:.3g}" for corner in corners]}
                 for when in reference["leakage"]],
        benches=shown(ROOT / benches), benches_line=first_line, bench_rows=rows_of(cell, bench_rows, upper_bounded(config)),
        beside=beside(cell, bench_rows, [corner["name"] for corner in corners], shown(ROOT / benches))
        if cell in BESIDE else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's datasheet from Liberty, LEF and the benches record")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--liberty", nargs="+", default=LIBERTIES)
    parser.add_argument("--lef", default="lef", help="folder of the committed LEF views")
    parser.add_argument("--benches", default=BENCHES)
    args = parser.parse_args(argv)
    return emit("datasheet", args.out, lambda: page(args.cell, args.liberty, args.lef, args.benches))


if __name__ == "__main__":
    sys.exit(main())
