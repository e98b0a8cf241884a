import argparse
import json
import multiprocessing
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from jotal.characterise import combinational, sequential
from jotal.characterise.cell import PARTS, characterise_part
from jotal.characterise.ngspice import SimulationError
from jotal.characterise.waveform import MeasureError
from jotal.checks import interpolation
from jotal.views.cdl import CdlError, ports

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ROOT / "characterise" / "settings.toml"
LIMITS = ROOT / "signoff" / "jotal.limits.toml"
BUDGET = 900                  # s a corner, the characterisation stage of CI


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise combinational.CharacteriseError(f"{path}: {error}") from None


def corner_of(name):
    for corner in read_toml(LIMITS).get("corner", []):
        if corner["name"] == name:
            return corner
    raise combinational.CharacteriseError(f"{LIMITS}: no corner {name}")


def stop(pool):
    """End the parts still running after one has failed. The executor has no public way to end running work."""
    for process in list(pool._processes.values()):
        process.terminate()
    pool.shutdown(cancel_futures=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the cells at one corner")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--jobs", type=int, default=1, help="parts characterised side by side, one process each")
    args = parser.parse_args(argv)

    try:
        settings = read_toml(SETTINGS)
        corner = corner_of(args.corner)
        specs, netlists = {}, {}
        for cell in args.cells:
            if cell not in settings.get("cells", {}):
                raise combinational.CharacteriseError(f"{SETTINGS}: no [cells.{cell}]")
            spec = dict(settings["cells"][cell])
            spec["ports"] = [port for port, _ in ports(ROOT / "cells" / cell / f"{cell}.cdl", cell)]
            specs[cell] = spec
            netlist = Path(args.extracted) / f"{cell}.spice"
            if not netlist.is_file():
                raise combinational.CharacteriseError(f"no extracted netlist {netlist}; run make extract")
            netlists[cell] = netlist.resolve()

        folder = (Path(args.out) / corner["name"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        start = time.time()
        results = {"corner": corner, "settings": settings, "cells": {cell: {"parts": {}} for cell in args.cells}}
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max(args.jobs, 1), mp_context=context, max_tasks_per_child=1) as pool:
            jobs = {pool.submit(characterise_part, corner, cell, specs[cell], netlists[cell], settings, folder,
                                part): cell for cell in args.cells for part in PARTS[specs[cell]["kind"]]}
            try:
                for job in as_completed(jobs):
                    part = job.result()
                    result = results["cells"][jobs[job]]
                    result["parts"].update(part.pop("parts"))
                    result.update(part)
            except BrokenProcessPool:
                stop(pool)
                raise SimulationError("an ngspice process stopped") from None
            except Exception:
                stop(pool)
                raise
        for result in results["cells"].values():
            result["transients"] = sum(part["transients"] for part in result["parts"].values())
        results["transients"] = sum(result["transients"] for result in results["cells"].values())
        results["seconds"] = time.time() - start
        (folder / "results.json").write_text(json.dumps(results, indent=1))
        print(f"characterise {corner['name']}: {results['transients']} transients in {results['seconds']:.1f} s, "
              f"against a budget of {BUDGET} s a corner")
    except (combinational.CharacteriseError, sequential.SequentialError, interpolation.InterpolationError,
            SimulationError, MeasureError, CdlError) as error:
        print(f"characterise {args.corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
