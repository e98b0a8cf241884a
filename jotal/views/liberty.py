import argparse
import json
import re
import sys
from pathlib import Path

from jotal.views import emit, template

MAX_TRANSITION = 1.5          # ns, the largest input slew of the grid


class LibertyError(ValueError):
    pass


def condition(corner):
    """Kit-style corner name, such as tt_025C_1v80."""
    return f"{corner['process']}_{int(corner['temp']):03d}C_{corner['vdd']:.2f}".replace(".", "v")


def library_name(corner):
    return f"jotal__{condition(corner)}"


def area(lef):
    match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", Path(lef).read_text())
    if not match:
        raise LibertyError(f"{lef}: no SIZE")
    return round(float(match[1]) * float(match[2]), 6)


def number(value):
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def rows(table):
    return ", \\\n                        ".join(f'"{numbers(row)}"' for row in table)


def cell_view(name, result, lef):
    if result is None:
        return {"name": name, "area": area(lef), "physical": True, "ff": None, "leakage": [], "inputs": [],
                "outputs": []}
    if result["kind"] == "flop":
        return flop_view(name, result, lef)
    capacitance = result["capacitance"]
    leakage = result["leakage"]
    return {
        "name": name,
        "area": area(lef),
        "physical": False,
        "ff": None,
        "leakage": leakage,
        "cell_leakage": sum(item["value_nw"] for item in leakage) / len(leakage),
        "inputs": [{
            "name": result["input"],
            "clock": False,
            "capacitance": max(capacitance["rise"], capacitance["fall"]),
            "rise_capacitance": capacitance["rise"],
            "fall_capacitance": capacitance["fall"],
            "power": [],
            "constraints": [],
        }],
        "outputs": [{
            "name": result["output"],
            "function": result["function"],
            "max_capacitance": result["max_capacitance"],
            "arcs": [{
                "related": result["input"],
                "sense": result["sense"],
                "index_1": result["index_1"],
                "index_2": result["index_2"],
                "tables": result["tables"],
            }],
        }],
    }


def nanoseconds(table):
    """A constraint table or row from s to ns."""
    if isinstance(table[0], list):
        return [nanoseconds(row) for row in table]
    return [value * 1e9 for value in table]


def input_pin(name, pin):
    return {
        "name": name,
        "clock": False,
        "capacitance": max(pin["rise_capacitance"], pin["fall_capacitance"]),
        "rise_capacitance": pin["rise_capacitance"],
        "fall_capacitance": pin["fall_capacitance"],
        "power": [{"when": state.get("when"), "index": pin["index"], "rise": state["rise_power"],
                   "fall": state["fall_power"]} for state in pin["states"]],
        "constraints": [],
    }


def flop_view(name, result, lef):
    """A rising-edge flip-flop: ff group, clock pin with its pulse widths, data pin with setup and hold."""
    leakage = result["leakage"]
    found = result["constraints"]
    index = result["constraint_index"]
    clock = input_pin(result["clock"], result["pins"][result["clock"]])
    data = input_pin(result["data"], result["pins"][result["data"]])
    clock["clock"] = True
    clock["constraints"].append({"type": "min_pulse_width", "related": result["clock"], "template": "pulse_template",
                                 "index_1": index, "index_2": None,
                                 "rise": nanoseconds(found["min_pulse_width"]["high"]),
                                 "fall": nanoseconds(found["min_pulse_width"]["low"])})
    for kind in ("setup", "hold"):
        data["constraints"].append({"type": f"{kind}_rising", "related": result["clock"],
                                    "template": "constraint_template", "index_1": index, "index_2": index,
                                    "rise": nanoseconds(found[kind]["rise"]), "fall": nanoseconds(found[kind]["fall"])})
    return {
        "name": name,
        "area": area(lef),
        "physical": False,
        "ff": {"next_state": result["next_state"], "clocked_on": result["clock"]},
        "leakage": leakage,
        "cell_leakage": sum(item["value_nw"] for item in leakage) / len(leakage),
        "inputs": [clock, data],
        "outputs": [{
            "name": result["output"],
            "function": "IQ",
            "max_capacitance": result["max_capacitance"],
            "arcs": [{
                "related": result["clock"],
                "sense": "non_unate",
                "type": "rising_edge",
                "index_1": result["index_1"],
                "index_2": result["index_2"],
                "tables": result["tables"],
            }],
        }],
    }


def render(results, cells, lefs):
    corner = results["corner"]
    views = [cell_view(name, results["cells"].get(name), lefs[name]) for name in cells]
    logic = [view for view in views if not view["physical"]]
    if not logic:
        raise LibertyError("no characterised cell")
    thresholds = results["settings"]["thresholds"]
    first = logic[0]["outputs"][0]["arcs"][0]
    flops = [view for view in logic if view["ff"]]
    return template("liberty.lib.j2").render(
        library=library_name(corner), condition=condition(corner), corner=corner, thresholds=thresholds,
        max_transition=MAX_TRANSITION, index_1=first["index_1"],
        index_2_template=list(range(1, len(first["index_2"]) + 1)), cells=views,
        constraint_index=results["settings"]["grid"]["constraint_slew_ns"] if flops else None,
        number=number, numbers=numbers, rows=rows, pct=lambda share: number(share * 100))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a corner's Liberty from the characterisation results")
    parser.add_argument("results")
    parser.add_argument("out")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--lef", default="lef")
    args = parser.parse_args(argv)
    lefs = {name: Path(args.lef) / f"{name}.lef" for name in args.cells}
    return emit("liberty", args.out, lambda: render(json.loads(Path(args.results).read_text()), args.cells, lefs))


if __name__ == "__main__":
    sys.exit(main())
