import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from jotal.characterise.combinational import full_ramp, loads, slews
from jotal.characterise.ngspice import spiceinit
from jotal.characterise.waveform import MeasureError, crossing, edge, integral
from jotal.views.verilog import nearest

LIBERTY = ROOT / "lib" / "jotal__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "jotal_inv_8.spice"
CASES = ROOT / "tests" / "cases" / "characterise"
THRESHOLDS = {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8, "slew_derate": 1.0}


def table(text, name, slew_ns, load_pf):
    """Value, slew and load of the grid point nearest slew_ns and load_pf."""
    body = text[text.index('cell ("jotal_inv_8")'):]
    block = body[body.index(f"{name} (") :]
    values = block[block.index("values"):]
    rows = re.findall(r'"([^"]*)"', values[:values.index(");")])
    index_1 = [float(value) for value in re.search(r'index_1 \("([^"]*)"\)', block)[1].split(",")]
    index_2 = [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', block)[1].split(",")]
    i, j = nearest(index_1, slew_ns), nearest(index_2, load_pf)
    return float(rows[i].split(",")[j]), index_1[i], index_2[j]


def plain_deck(tmp_path, slew_ns, load_pf):
    ramp = full_ramp(slew_ns * 1e-9, THRESHOLDS)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = tmp_path / "plain.sp"
    deck.write_text(f"""* plain ngspice check of jotal_inv_8
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {NETLIST}
.temp 25
vdd vpwr 0 1.8
va a 0 pwl(0 0 1n 0 {1e-9 + ramp:.6e} 1.8 4n 1.8 {4e-9 + ramp:.6e} 0)
x1 a y 0 0 vpwr vpwr jotal_inv_8
cl y 0 {load_pf * 1e-12:.6e}
.tran 1p 7n 0 1p
.meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran charge integ i(va) from=0.9n to=3.9n
.control
set num_threads=1
run
.endc
.end
""")
    spiceinit(tmp_path)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    figures = dict(re.findall(r"^(fall|rise|charge)\s*=\s*([-0-9.e+]+)", result.stdout, re.M))
    assert set(figures) == {"fall", "rise", "charge"}, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_liberty_against_plain_ngspice(tmp_path):
    assert NETLIST.is_file(), "no extracted netlist; run make extract"
    text = LIBERTY.read_text()
    cell_fall, slew, load = table(text, "cell_fall", 0.05, 0.022)
    cell_rise, _, _ = table(text, "cell_rise", 0.05, 0.022)
    rise_capacitance = float(re.search(r"rise_capacitance : ([0-9.e-]+);", text[text.index('pin ("A")'):])[1])
    figures = plain_deck(tmp_path, slew, load)
    assert figures["fall"] * 1e9 == pytest.approx(cell_fall, rel=0.02)
    assert figures["rise"] * 1e9 == pytest.approx(cell_rise, rel=0.02)

    # The source current flows out of va while it charges the pin, so the integral is negative
    assert -figures["charge"] / 1.8 * 1e12 == pytest.approx(rise_capacitance, rel=0.02)


def run_characteriser(*arguments, extracted):
    return subprocess.run([sys.executable, "-m", "jotal.characterise", *arguments, "--extracted", str(extracted),
                           "--out", str(extracted / "out")], capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=600)


def test_missing_netlist_fails(tmp_path):
    result = run_characteriser("tt", "jotal_inv_8", extracted=tmp_path)
    assert result.returncode == 1
    assert "no extracted netlist" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = run_characteriser("tt", "jotal_nokit_cell", extracted=tmp_path)
    assert result.returncode == 1
    assert "no [cells.jotal_nokit_cell]" in result.stderr


def test_failing_simulation_fails(tmp_path):
    (tmp_path / "jotal_inv_8.spice").write_text((CASES / "broken.spice").read_text())
    result = run_characteriser("tt", "jotal_inv_8", extracted=tmp_path)
    assert result.returncode == 1
    assert "ngspice" in result.stderr


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, values, 0.25, True) == pytest.approx(1.25)
    assert crossing(time[::-1] * -1 + 3, values[::-1], 0.75, False) == pytest.approx(1.25)


def test_missing_crossing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, np.zeros(11), 0.5, True)


def test_edge_slew_is_twenty_to_eighty():
    time = np.linspace(0, 1e-9, 1001)
    values = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.8
    middle, transition = edge(time, values, 1.8, True, 0.0, THRESHOLDS)
    assert middle == pytest.approx(0.45e-9, rel=1e-3)
    assert transition == pytest.approx(0.3e-9, rel=1e-3)


def test_integral_window():
    time = np.linspace(0, 1, 101)
    assert integral(time, np.ones(101), 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        integral(time, np.ones(101), 0.5, 0.5)


def test_load_grid():
    settings = {"grid": {"load_min_pf": 0.0005, "load_points": 5}, "cells": {"cell": {"max_capacitance_pf": 1.0}}}
    grid = loads(settings, "cell")
    assert grid[0] == 0.0005 and grid[-1] == 1.0 and len(grid) == 5
    assert all(low < high for low, high in zip(grid, grid[1:]))


def test_slew_grid_is_geometric():
    settings = {"grid": {"input_slew_min_ns": 0.01, "input_slew_max_ns": 1.5, "input_slew_points": 10}}
    grid = slews(settings)
    assert grid[0] == 0.01 and grid[-1] == 1.5 and len(grid) == 10
    ratios = [high / low for low, high in zip(grid, grid[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-3)


def test_singular_circuit_raises(tmp_path):
    script = """
from jotal.characterise.ngspice import Session, SimulationError
session = Session()
session.circuit(["* two sources in a loop", "v1 a 0 1", "v2 a 0 2", "r1 a 0 1k", ".end"])
try:
    session.transient(1e-12, 1e-9, 1e-12)
except SimulationError as error:
    print("raised:", error)
"""
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=120)
    assert "raised:" in result.stdout, result.stdout + result.stderr
