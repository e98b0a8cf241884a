import argparse
import copy
import json
import os
import sys
import time
from pathlib import Path

from jotal.characterise import sequential
from jotal.characterise.__main__ import ROOT, SETTINGS, corner_of, read_toml
from jotal.characterise.cell import circuit, say
from jotal.characterise.combinational import MAX_STEP, CharacteriseError
from jotal.characterise.ngspice import SimulationError, kit_session
from jotal.views.cdl import ports

FINE = 0.1                    # ps; tolerance of both searches of the comparison
HOLD = {"rise": 0, "fall": 1}  # value captured before D moves
SETUP = {"rise": 1, "fall": 0}


def figures(result):
    """Kind, side, clock slew, data slew, value in s and history of every constraint of a flop's results. A
    setup or hold comes from the clocked history where that history's search gave it."""
    index = result["constraint_index"]
    found = result["constraints"]
    for kind in ("setup", "hold"):
        for side in ("rise", "fall"):
            for i, clock_slew in enumerate(index):
                for j, data_slew in enumerate(index):
                    history = "idle" if found[f"{kind}_clocked"][side][i][j] is None else "clocked"
                    yield kind, side, clock_slew, data_slew, found[kind][side][i][j], history
    for phase in ("high", "low"):
        for i, clock_slew in enumerate(index):
            yield "pulse", phase, clock_slew, None, found["pulse_boundary"][phase][i], "idle"


def search(searches, kind, side, clock_slew, data_slew, start):
    if kind == "setup":
        reference = searches.reference(clock_slew, data_slew, SETUP[side])
        return searches.setup(clock_slew, data_slew, SETUP[side], reference, start).offset
    if kind == "hold":
        reference = searches.reference(clock_slew, data_slew, HOLD[side])
        return searches.hold(clock_slew, data_slew, HOLD[side], reference, start)[0].offset
    return searches.pulse(side, clock_slew, start).offset


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search every constraint of a flop again to 0.1 ps, with the "
                                                 "search step and with the inverter tables' 0.99 ps, and compare")
    parser.add_argument("results", help="results.json of one corner's characterisation")
    parser.add_argument("cell")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)

    try:
        data = json.loads(Path(args.results).read_text())
        settings = read_toml(SETTINGS)
        corner = corner_of(data["corner"]["name"])
        result = data["cells"][args.cell]
        spec = dict(settings["cells"][args.cell])
        spec["ports"] = [port for port, _ in ports(ROOT / "cells" / args.cell / f"{args.cell}.cdl", args.cell)]
        netlist = (Path(args.extracted) / f"{args.cell}.spice").resolve()
        step = data["settings"]["search"]["max_step_ps"]
        fine = copy.deepcopy(settings)
        fine["search"]["tolerance_ps"] = FINE
        os.chdir(Path(args.results).resolve().parent)
        session = kit_session()
        session.circuit(circuit(corner, args.cell, spec, netlist))
        steps = {"search": step * 1e-12, "reference": MAX_STEP}
        searches = {(name, history): sequential.Searches(sequential.Flop(
            session, corner, args.cell, spec, fine, max_step=value, history=history), fine)
            for name, value in steps.items() for history in sequential.HISTORIES}
        begin, largest = time.time(), 0.0
        checked = list(figures(result))
        for number, (kind, side, clock_slew, data_slew, value, history) in enumerate(checked, start=1):
            found = {name: search(searches[name, history], kind, side, clock_slew, data_slew, value) for name in steps}
            moved = found["reference"] - found["search"]
            largest = max(largest, abs(moved))
            where = f"{kind} {side} at {clock_slew} ns clock" + (f", {data_slew} ns data" if data_slew else "") + \
                f", {history}"
            say(f"stepcheck {corner['name']} {number} of {len(checked)}: {where}: {found['search'] * 1e12:.2f} ps "
                f"with a {step} ps step, {found['reference'] * 1e12:.2f} ps with {MAX_STEP * 1e12:.2f} ps, "
                f"moved {moved * 1e12:+.2f} ps")
    except (OSError, KeyError, ValueError, CharacteriseError, sequential.SequentialError, SimulationError) as error:
        print(f"stepcheck: {error}", file=sys.stderr)
        return 1
    tolerance = data["settings"]["search"]["tolerance_ps"]
    say(f"stepcheck {corner['name']}: largest move {largest * 1e12:.2f} ps against the search tolerance of "
        f"{tolerance} ps, {session.transients} transients in {time.time() - begin:.0f} s")
    return 0 if largest * 1e12 < tolerance else 1


if __name__ == "__main__":
    sys.exit(main())
