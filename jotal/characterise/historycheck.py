import argparse
import json
import os
import sys
import time
from pathlib import Path

from jotal.characterise import sequential
from jotal.characterise.__main__ import ROOT, SETTINGS, corner_of, read_toml
from jotal.characterise.cell import circuit, say
from jotal.characterise.combinational import CharacteriseError
from jotal.characterise.ngspice import SimulationError, kit_session
from jotal.characterise.stepcheck import figures, search
from jotal.views.cdl import ports


def optimistic(value, searched, tolerance_pct, tolerance_ps):
    """Whether a constraint of the results lies below a search of it by more than both tolerances."""
    return searched - value > max(abs(value) * tolerance_pct / 100, tolerance_ps * 1e-12)


def points(result):
    """Kind, side, clock slew, data slew and value in s of every setup and hold of a flop's results."""
    for kind, side, clock_slew, data_slew, value, _ in figures(result):
        if kind != "pulse":
            yield kind, side, clock_slew, data_slew, value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search every setup and hold of a flop again from the idle and "
                                                 "the clocked history, and fail where the results lie below either "
                                                 "by more than the arcs tolerance")
    parser.add_argument("results", help="results.json of one corner's characterisation")
    parser.add_argument("cell")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)

    misses, count = [], 0
    try:
        data = json.loads(Path(args.results).read_text())
        settings = read_toml(SETTINGS)
        tolerance = settings["interpolation"]
        corner = corner_of(data["corner"]["name"])
        if args.cell not in data["cells"]:
            raise KeyError(f"{args.results} has no results of {args.cell}")
        result = data["cells"][args.cell]
        spec = dict(settings["cells"][args.cell])
        spec["ports"] = [port for port, _ in ports(ROOT / "cells" / args.cell / f"{args.cell}.cdl", args.cell)]
        netlist = (Path(args.extracted) / f"{args.cell}.spice").resolve()
        step = settings["search"]["max_step_ps"] * 1e-12
        os.chdir(Path(args.results).resolve().parent)
        session = kit_session()
        session.circuit(circuit(corner, args.cell, spec, netlist))
        searches = {history: sequential.Searches(sequential.Flop(session, corner, args.cell, spec, settings,
                                                                 max_step=step, history=history), settings)
                    for history in sequential.HISTORIES}
        begin = time.time()
        checked = list(points(result))
        for number, (kind, side, clock_slew, data_slew, value) in enumerate(checked, start=1):
            for history, one in searches.items():
                found = search(one, kind, side, clock_slew, data_slew, value)
                count += 1
                missed = optimistic(value, found, tolerance["tolerance_pct"], tolerance["tolerance_ps"])
                line = (f"{kind} {side} at {clock_slew} ns clock, {data_slew} ns data, {history}: "
                        f"{found * 1e12:.2f} ps against {value * 1e12:.2f} ps")
                if missed:
                    misses.append(line)
                say(f"historycheck {corner['name']} {number} of {len(checked)}: {line}: {'miss' if missed else 'pass'}")
    except (OSError, KeyError, ValueError, CharacteriseError, sequential.SequentialError, SimulationError) as error:
        print(f"historycheck: {error}", file=sys.stderr)
        return 1
    say(f"historycheck {corner['name']} {args.cell}: {count} searches, {len(misses)} below the results by more than "
        f"{tolerance['tolerance_pct']}% and {tolerance['tolerance_ps']} ps, {session.transients} transients in "
        f"{time.time() - begin:.0f} s")
    for line in misses:
        say(f"historycheck miss: {line}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
