import json
import math
import re
import shutil

import pytest

from conftest import ROOT
from jotal.characterise.ngspice import SimulationError
from jotal.checks import interpolation
from jotal.checks.interpolation import InterpolationError, Point, compare, midpoints, parse, simulate, worst

LIBERTY = ROOT / "lib" / "jotal__tt_025C_1v80.lib"
CASES = ROOT / "tests" / "cases" / "interpolation"
TOLERANCE = {"pct": 5.0, "ps": 2.0}


def report(values):
    """report_dcalc text for points {(i, j): {table: ns}}, in OpenSTA's layout."""
    lines = []
    for (i, j), tables in values.items():
        lines += [f"point {i} {j}", "Library: jotal__tt_025C_1v80", "Cell: jotal_inv_8",
                  "A ^ -> Y v", "Table value = 0", f"Delay = {tables['cell_fall']:.6f}", "",
                  f"Slew = {tables['fall_transition']:.6f}", "Driver waveform slew = 0", "",
                  "A v -> Y ^", f"Delay = {tables['cell_rise']:.6f}", "",
                  f"Slew = {tables['rise_transition']:.6f}", ""]
    return "\n".join(lines) + "\n"


def results(tmp_path, simulated, cell="jotal_inv_8"):
    data = {"corner": {"name": "tt"},
            "settings": {"interpolation": {"tolerance_pct": 5.0, "tolerance_ps": 2.0}},
            "cells": {cell: {"midpoints": [{"related": "A", "pin": "Y", **simulated}]}}}
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data))
    return path


def flat(value):
    return {name: value for name in interpolation.TABLES}


def one_point(simulated_ns, liberty_ns):
    """One midpoint whose tables all read simulated_ns in ngspice and liberty_ns in OpenSTA."""
    simulated = {"index_1": [0.1], "index_2": [0.01],
                 "tables": {name: [[simulated_ns]] for name in interpolation.TABLES}}
    return simulated, {(0, 0): flat(liberty_ns)}


# LIMITS

@pytest.mark.parametrize("simulated, liberty, missed", [
    (0.100, 0.10501, True),       # 5.01% and 5.01 ps
    (0.100, 0.10499, False),      # 4.99%
    (0.100, 0.09499, True),       # -5.01%, below
    (0.030, 0.03201, True),       # 2.01 ps and 6.7%
    (0.030, 0.03199, False),      # 1.99 ps
    (0.030, 0.02799, True),       # -2.01 ps
])
def test_limits(simulated, liberty, missed):
    assert Point("cell_rise", 0.1, 0.01, simulated, liberty).missed(TOLERANCE) is missed


def test_zero_simulated_value_judged_by_time():
    assert not Point("cell_fall", 1.0, 0.001, 0.0, 0.0019).missed(TOLERANCE)
    assert Point("cell_fall", 1.0, 0.001, 0.0, 0.0021).missed(TOLERANCE)


# WORST POINT

def test_worst_in_both_orders():
    small = Point("cell_rise", 0.1, 0.01, 0.100, 0.103)
    large = Point("cell_rise", 0.2, 0.02, 0.100, 0.092)
    assert worst([small, large], TOLERANCE) is large
    assert worst([large, small], TOLERANCE) is large


def test_worst_weighs_share_against_time():
    # 10% of 10 ps is 1 ps, inside the time limit, so 4% of 1 ns is worse
    short = Point("cell_fall", 0.1, 0.01, 0.010, 0.011)
    long = Point("cell_fall", 0.1, 0.01, 1.000, 1.040)
    assert worst([short, long], TOLERANCE) is long
    assert worst([long, short], TOLERANCE) is long


def test_worst_of_nothing_fails():
    with pytest.raises(InterpolationError, match="no point"):
        worst([], TOLERANCE)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_table_reports_its_own_worst(tmp_path, monkeypatch, order):
    simulated = {"index_1": [0.1, 0.2], "index_2": [0.01],
                 "tables": {name: [[0.100], [0.100]] for name in interpolation.TABLES}}
    sta = {(0, 0): flat(0.100), (1, 0): flat(0.100)}

    # cell_rise misses by 8% at one point and 3% at the other; cell_fall by 4% and 1%
    big, small = order
    sta[(big, 0)]["cell_rise"], sta[(small, 0)]["cell_rise"] = 0.108, 0.103
    sta[(small, 0)]["cell_fall"], sta[(big, 0)]["cell_fall"] = 0.104, 0.101
    monkeypatch.setattr(interpolation, "run_sta", lambda tcl, folder: report(sta))
    pending = tmp_path / "pending"
    pending.write_text("")
    lines, failures = interpolation.check(results(tmp_path, simulated), LIBERTY, ["jotal_inv_8"], pending,
                                          tmp_path / "out")

    assert failures == 1
    rise = next(line for line in lines if " cell_rise:" in line)
    fall = next(line for line in lines if " cell_fall:" in line)
    assert f"worst at {simulated['index_1'][big]:g} ns" in rise and "+8.00%" in rise and "FAIL, 1 of 2" in rise
    assert f"worst at {simulated['index_1'][small]:g} ns" in fall and "+4.00%" in fall and fall.endswith("pass")


# PENDING ROWS

def run_check(tmp_path, monkeypatch, simulated_ns, liberty_ns, rows):
    simulated, sta = one_point(simulated_ns, liberty_ns)
    monkeypatch.setattr(interpolation, "run_sta", lambda tcl, folder: report(sta))
    pending = tmp_path / "pending"
    pending.write_text(rows)
    return interpolation.check(results(tmp_path, simulated), LIBERTY, ["jotal_inv_8"], pending, tmp_path / "out")


def test_listed_miss_does_not_fail(tmp_path, monkeypatch):
    rows = "".join(f"interpolation:jotal_inv_8/tt/{name}   6% over\n" for name in interpolation.TABLES)
    lines, failures = run_check(tmp_path, monkeypatch, 0.100, 0.106, rows)
    assert failures == 0
    assert all("listed miss" in line for line in lines)


def test_unlisted_miss_fails(tmp_path, monkeypatch):
    rows = "interpolation:jotal_inv_8/ss/cell_rise   listed for the other corner\n"
    lines, failures = run_check(tmp_path, monkeypatch, 0.100, 0.106, rows)
    assert failures == 4


def test_listed_row_that_passes_fails(tmp_path, monkeypatch):
    lines, failures = run_check(tmp_path, monkeypatch, 0.100, 0.101,
                                "interpolation:jotal_inv_8/tt/cell_fall   was 6% over\n")
    assert failures == 1
    assert "remove the row" in next(line for line in lines if " cell_fall:" in line)


def test_garbled_pending_row_fails(tmp_path, monkeypatch):
    with pytest.raises(InterpolationError, match="cannot read the row"):
        run_check(tmp_path, monkeypatch, 0.100, 0.101, "interpolation:jotal_inv_8 cell_fall\n")


def test_missing_pending_list_fails(tmp_path, monkeypatch):
    simulated, sta = one_point(0.1, 0.1)
    monkeypatch.setattr(interpolation, "run_sta", lambda tcl, folder: report(sta))
    with pytest.raises(InterpolationError, match="cannot read the pending list"):
        interpolation.check(results(tmp_path, simulated), LIBERTY, ["jotal_inv_8"], tmp_path / "nothing",
                            tmp_path / "out")


# INPUTS THAT MUST FAIL

def test_missing_liberty_fails(tmp_path):
    simulated, _ = one_point(0.1, 0.1)
    with pytest.raises(InterpolationError, match="no Liberty"):
        interpolation.check(results(tmp_path, simulated), tmp_path / "none.lib", ["jotal_inv_8"],
                            ROOT / "signoff" / "pending", tmp_path / "out")


def test_opensta_error_fails(tmp_path):
    simulated, _ = one_point(0.1, 0.1)
    with pytest.raises(InterpolationError, match="OpenSTA failed"):
        interpolation.check(results(tmp_path, simulated), CASES / "garbled.lib", ["jotal_inv_8"],
                            ROOT / "signoff" / "pending", tmp_path / "out")


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(InterpolationError, match="not on PATH"):
        interpolation.run_sta(tmp_path / "x.tcl", tmp_path)


def test_cell_without_midpoints_fails(tmp_path):
    simulated, _ = one_point(0.1, 0.1)
    with pytest.raises(InterpolationError, match="jotal_nokit_cell has no midpoint simulation"):
        interpolation.check(results(tmp_path, simulated), LIBERTY, ["jotal_nokit_cell"],
                            ROOT / "signoff" / "pending", tmp_path / "out")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text("{ not json")
    with pytest.raises(InterpolationError, match="cannot read the corner"):
        interpolation.check(path, LIBERTY, ["jotal_inv_8"], ROOT / "signoff" / "pending", tmp_path / "out")


def test_report_without_a_point_fails():
    text = report({(0, 0): flat(0.1)})
    with pytest.raises(InterpolationError, match="printed nothing"):
        parse(text, [0.1, 0.2], [0.01])


def test_report_without_a_slew_fails():
    text = report({(0, 0): flat(0.1)}).replace("Slew = 0.100000\n", "", 1)
    with pytest.raises(InterpolationError, match="gave no fall_transition"):
        parse(text, [0.1], [0.01])


def test_unreadable_number_fails():
    text = report({(0, 0): flat(0.1)}).replace("Delay = 0.100000", "Delay = 0.1x", 1)
    with pytest.raises(InterpolationError, match="unreadable Delay"):
        parse(text, [0.1], [0.01])


# MIDPOINT SIMULATION

def test_midpoints_are_geometric():
    assert midpoints([0.01, 0.04, 0.36]) == [0.02, 0.12]


def test_simulation_visits_every_midpoint():
    seen = []

    def measure(slew, load):
        seen.append((slew, load))
        return flat(slew + load)

    tables = simulate([0.01, 0.04, 0.16], [0.001, 0.004], measure)
    assert seen == [(0.02, 0.002), (0.08, 0.002)]
    assert tables["tables"]["cell_rise"] == [[0.022], [0.082]]


def test_failing_simulation_fails():
    def measure(slew, load):
        raise SimulationError("ngspice failed during 'tran': timestep too small")

    with pytest.raises(SimulationError, match="timestep too small"):
        simulate([0.01, 0.04], [0.001, 0.004], measure)


def test_simulation_without_a_value_fails():
    def measure(slew, load):
        values = flat(0.1)
        values["fall_transition"] = math.nan
        return values

    with pytest.raises(InterpolationError, match="no fall_transition"):
        simulate([0.01, 0.04], [0.001, 0.004], measure)


# OPENSTA AGAINST A HAND CALCULATION

def liberty_table(text, name):
    body = text[text.index('cell ("jotal_inv_8")'):]
    block = body[body.index(f"{name} ("):]
    numbers = lambda key: [float(item) for item in re.search(rf'{key} \("([^"]*)"\)', block)[1].split(",")]
    start = block.index("values")
    rows = re.findall(r'"([^"]*)"', block[start:block.index(");", start)])
    return numbers("index_1"), numbers("index_2"), [[float(item) for item in row.split(",")] for row in rows]


def bilinear(slews, loads, values, slew, load):
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def test_opensta_interpolates_as_a_hand_calculation(tmp_path):
    slews, loads, values = liberty_table(LIBERTY.read_text(), "cell_rise")

    # A point a third of the way along one axis and two thirds along the other, so
    # that reading the table with its axes swapped gives another value
    slew = slews[3] + (slews[4] - slews[3]) / 3
    load = loads[8] + 2 * (loads[9] - loads[8]) / 3
    hand = bilinear(slews, loads, values, slew, load)
    swapped = bilinear(slews, loads, values, slews[3] + 2 * (slews[4] - slews[3]) / 3,
                       loads[8] + (loads[9] - loads[8]) / 3)
    assert abs(swapped - hand) > 0.05 * hand

    verilog = tmp_path / "one.v"
    verilog.write_text(interpolation.netlist("jotal_inv_8", "A", "Y"))
    tcl = tmp_path / "one.tcl"
    tcl.write_text(interpolation.script(LIBERTY, verilog, "A", "Y", [slew], [load]))
    sta = parse(interpolation.run_sta(tcl, tmp_path), [slew], [load])[(0, 0)]["cell_rise"]
    assert sta == pytest.approx(hand, rel=1e-3)


# FLOP ARC
# A two by two rising_edge table in tests/cases, read by OpenSTA itself, so that the report of a clock-to-Q arc
# ("CLK ^ -> Q ^") is parsed as the check meets it. The midpoint values are the tables' bilinear reading.

FLOP_MIDPOINT = {"cell_rise": 0.23, "rise_transition": 0.04, "cell_fall": 0.206667, "fall_transition": 0.026667}


@pytest.mark.parametrize("scale, failures", [(1.0, 0), (1.08, 4)])
def test_flop_arc_through_opensta(tmp_path, scale, failures):
    simulated = {"index_1": [0.02], "index_2": [0.002],
                 "tables": {name: [[value * scale]] for name, value in FLOP_MIDPOINT.items()}}
    data = {"corner": {"name": "tt"},
            "settings": {"interpolation": {"tolerance_pct": 5.0, "tolerance_ps": 2.0}},
            "cells": {"case_flop": {"midpoints": [{"related": "CLK", "pin": "Q", **simulated}]}}}
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data))
    pending = tmp_path / "pending"
    pending.write_text("")
    lines, found = interpolation.check(path, CASES / "flop.lib", ["case_flop"], pending, tmp_path / "out")
    assert found == failures
    assert len(lines) == 4 and all(" case_flop CLK->Q " in line for line in lines)
