import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from jotal.characterise import historycheck
from jotal.characterise.ngspice import SimulationError, kit_init, spiceinit
from test_sequential import liberty_table

CELL = "jotal_dfftspc_4"
LIBERTY = ROOT / "lib" / "jotal__ss_100C_1v60.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TOLERANCE_PCT, TOLERANCE_PS = 5.0, 2.0   # the arcs tolerance of the requirements


# KIT INIT

def spinit(tmp_path, text):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / "spinit").write_text(text)
    return tmp_path


def test_kit_init_keeps_the_set_lines(tmp_path):
    root = spinit(tmp_path, "* a comment\nset ngbehavior=hsa\n\n  * another\nset ng_nomodcheck\n")
    assert kit_init(root) == ["set ngbehavior=hsa", "set ng_nomodcheck"]


def test_kit_init_of_this_machine_sets_the_compatibility_mode():
    assert "set ngbehavior=hsa" in kit_init()


@pytest.mark.parametrize("text, message", [
    ("set ngbehavior=hsa\nsource other.spinit\n", "cannot read line 'source other.spinit'"),
    ("* only a comment\n", "no set line"),
])
def test_kit_init_refuses(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        kit_init(spinit(tmp_path, text))


def test_kit_init_fails_without_the_kit(tmp_path):
    with pytest.raises(SimulationError, match="cannot read the kit's ngspice init"):
        kit_init(tmp_path / "nokit")


# HOLD OF A RISING D AT SS
# The characteriser's own hold search, in a libngspice session that first runs the kit's set lines, at
# the point where the two modes were seen to differ most: ss, 0.01 ns clock, 1.5 ns data, 4 fF on Q.

SEARCH = """
import json, sys
from jotal.characterise import sequential
from jotal.characterise.__main__ import ROOT, SETTINGS, corner_of, read_toml
from jotal.characterise.cell import circuit
from jotal.characterise.ngspice import kit_session
from jotal.views.cdl import ports

cell, corner_name, netlist, clock_slew, data_slew, start = sys.argv[1:7]
settings = read_toml(SETTINGS)
corner = corner_of(corner_name)
spec = dict(settings["cells"][cell])
spec["ports"] = [port for port, _ in ports(ROOT / "cells" / cell / f"{cell}.cdl", cell)]
session = kit_session()
session.circuit(circuit(corner, cell, spec, netlist))
flop = sequential.Flop(session, corner, cell, spec, settings, max_step=settings["search"]["max_step_ps"] * 1e-12)
searches = sequential.Searches(flop, settings)
reference = searches.reference(float(clock_slew), float(data_slew), 0)
hold = searches.hold(float(clock_slew), float(data_slew), 0, reference, float(start))[0]
print(json.dumps({"reference": reference, "hold": hold.offset}))
"""


def kit_mode_hold(corner, clock_slew, data_slew, start, folder):
    """Hold of D rising (a captured 0) in s and its reference clock-to-Q, from the characteriser's search."""
    result = subprocess.run([sys.executable, "-c", SEARCH, CELL, corner, str(NETLIST), str(clock_slew),
                             str(data_slew), str(start)], capture_output=True, text=True, cwd=folder, timeout=900,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return json.loads(result.stdout.strip().splitlines()[-1])


def optimistic(liberty, searched):
    return historycheck.optimistic(liberty, searched, TOLERANCE_PCT, TOLERANCE_PS)


@pytest.mark.parametrize("liberty, searched, result", [
    (-62.8e-12, -28.7e-12, True),       # the Liberty 34 ps below the search
    (-28.7e-12, -62.8e-12, False),      # above it: pessimistic, not a miss
    (100e-12, 105.1e-12, True),         # just past 5% and past 2 ps
    (100e-12, 104.9e-12, False),        # just inside 5%
    (10e-12, 12.1e-12, True),           # just past 2 ps and past 5%
    (10e-12, 11.9e-12, False),          # just inside 2 ps
])
def test_optimistic_just_inside_and_past_each_tolerance(liberty, searched, result):
    assert optimistic(liberty, searched) is result


def test_liberty_hold_agrees_with_the_kit_mode_search(tmp_path):
    assert NETLIST.is_file(), "no extracted netlist; run make extract"
    values, clocks, datas = liberty_table("D", "hold_rising", "rise_constraint", path=LIBERTY)
    i, j = clocks.index(0.01), datas.index(1.5)
    liberty = values[i][j] * 1e-9
    found = kit_mode_hold("ss", 0.01, 1.5, liberty, tmp_path)
    assert not optimistic(liberty, found["hold"]), \
        f"Liberty {liberty * 1e12:.1f} ps, kit-mode search {found['hold'] * 1e12:.1f} ps " \
        f"(reference clock-to-Q {found['reference'] * 1e12:.1f} ps)"


def test_spiceinit_writes_the_kit_lines_and_one_thread(tmp_path):
    lines = spiceinit(tmp_path).read_text().splitlines()
    assert lines == kit_init() + ["set num_threads=1"]


# HISTORY CHECK

def test_history_check_fails_without_results(tmp_path, capsys):
    assert historycheck.main([str(tmp_path / "absent.json"), CELL]) == 1
    assert "historycheck:" in capsys.readouterr().err


def test_history_check_fails_for_a_cell_not_in_the_results(tmp_path, capsys):
    results = tmp_path / "results.json"
    results.write_text(json.dumps({"corner": {"name": "tt"}, "cells": {}}))
    assert historycheck.main([str(results), CELL]) == 1
    assert f"has no results of {CELL}" in capsys.readouterr().err


def test_history_check_visits_every_setup_and_hold():
    index = [0.01, 0.5]
    table = [[1e-12, 2e-12], [3e-12, 4e-12]]
    unused = [[None, None], [None, None]]
    constraints = {kind: {side: table for side in ("rise", "fall")} for kind in ("setup", "hold")}
    constraints.update({f"{kind}_clocked": {side: unused for side in ("rise", "fall")} for kind in ("setup", "hold")})
    constraints["pulse_boundary"] = {"high": [1e-10, 2e-10], "low": [3e-10, 4e-10]}
    result = {"constraint_index": index, "constraints": constraints}
    found = list(historycheck.points(result))
    assert len(found) == 16
    assert found[0] == ("setup", "rise", 0.01, 0.01, 1e-12)
    assert found[-1] == ("hold", "fall", 0.5, 0.5, 4e-12)
