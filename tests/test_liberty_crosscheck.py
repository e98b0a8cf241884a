import os
import re
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from jotal.views.benches import BenchesError, read_record
from jotal.views.verilog import VerilogError, _block as block

CELL = "jotal_dfftspc_4"
LIBERTIES = {"tt": ROOT / "lib" / "jotal__tt_025C_1v80.lib", "ss": ROOT / "lib" / "jotal__ss_100C_1v60.lib"}
FLOPS = ROOT / "benches" / "flops.sp"
SLEW_NS = 0.1                 # CLK slew of the flops bench, 20% to 80%
LOAD_PF = 0.020               # load on Q in the flops bench

# JOTAL_BENCHES_RECORD reads another record in place of the committed one, such as one
# written from a signoff run that is not yet committed.
RECORD = Path(os.environ.get("JOTAL_BENCHES_RECORD", ROOT / "doc" / "datasheets" / "benches.csv"))

# Q rising and Q falling lie 7% apart at tt and 13% at ss, so 3% stays under half the smaller gap.
TOLERANCE = 0.03

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLE = "total_output_net_capacitance"


# LIBERTY READING

def numbers(text):
    return [float(item) for item in text.split(",")]


def attribute(text, name, where):
    match = re.search(rf"\b{name} : \"?([^\";]+)\"?;", text)
    if not match:
        raise LookupError(f"{where}: no {name}")
    return match[1]


def delay_table(path, kind):
    """Slews (ns), loads (pF) and values (ns) of the CLK to Q table kind of CELL, values[slew][load]."""
    text = Path(path).read_text()
    where = Path(path).name
    for unit in ['time_unit : "1ns"', 'capacitive_load_unit (1.0, "pf")']:
        if unit not in text:
            raise LookupError(f"{where}: expected {unit}")

    pin = block(block(text, f'cell ("{CELL}")', where), 'pin ("Q")', where)
    arcs = []
    for match in re.finditer(r"timing \(\)", pin):
        timing = block(pin[match.start():], "timing ()", where)
        if attribute(timing, "related_pin", where) == "CLK":
            arcs.append(timing)
    if len(arcs) != 1:
        raise LookupError(f"{where}: {len(arcs)} timing groups of {CELL} Q from CLK, not one")

    head = re.search(rf'\b{kind} \("(\w+)"\)', arcs[0])
    if not head:
        raise LookupError(f"{where}: no {kind} of {CELL} Q from CLK")
    table = block(arcs[0], head[0], where)
    template = block(text, f'lu_table_template ("{head[1]}")', where)
    variables = (attribute(template, "variable_1", where), attribute(template, "variable_2", where))

    first = numbers(re.search(r'index_1 \("([^"]*)"\)', table)[1])
    second = numbers(re.search(r'index_2 \("([^"]*)"\)', table)[1])
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\);", table, re.S)[1])]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LookupError(f"{where}: {kind} does not match its index")
    if variables[0] in SLEW_VARIABLES and variables[1] == LOAD_VARIABLE:
        return first, second, rows
    if variables[0] == LOAD_VARIABLE and variables[1] in SLEW_VARIABLES:
        return second, first, [list(column) for column in zip(*rows)]
    raise LookupError(f"{where}: template {head[1]} has variables {variables}, not a slew and a load")


def bracket(points, x):
    for position in range(len(points) - 1):
        if points[position] <= x <= points[position + 1]:
            return position
    raise ValueError(f"{x:g} is outside the grid from {points[0]:g} to {points[-1]:g}")


def bilinear(slews, loads, values, slew, load):
    """Table value at (slew, load), linear in each index between the four grid points around it."""
    i, j = bracket(slews, slew), bracket(loads, load)
    s = (slew - slews[i]) / (slews[i + 1] - slews[i])
    c = (load - loads[j]) / (loads[j + 1] - loads[j])
    low = values[i][j] + c * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + c * (values[i + 1][j + 1] - values[i + 1][j])
    return low + s * (high - low)


def liberty_ps(corner, edge, path=None):
    kind = {"rise": "cell_rise", "fall": "cell_fall"}[edge]
    slews, loads, values = delay_table(path or LIBERTIES[corner], kind)
    return bilinear(slews, loads, values, SLEW_NS, LOAD_PF) * 1e3


# BENCH RECORD

def bench_ps(corner, edge, record=RECORD):
    _, rows = read_record(record)
    name = f"flops.dfftspc_4_cq_{edge}_ps"
    found = [float(row["value"]) for row in rows if row["row"] == name and row["where"] == corner]
    if len(found) != 1:
        raise LookupError(f"{record}: {len(found)} rows of {name} at {corner}, not one")
    return found[0]


# COMPARISON

def difference(bench, liberty):
    return (bench - liberty) / liberty


def agrees(bench, liberty):
    return abs(difference(bench, liberty)) <= TOLERANCE


# TESTS

@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_q_agrees_with_liberty(corner, edge):
    bench, liberty = bench_ps(corner, edge), liberty_ps(corner, edge)
    assert agrees(bench, liberty), (f"{corner} Q {edge}: bench {bench:.1f} ps, Liberty {liberty:.1f} ps, "
                                    f"{difference(bench, liberty):+.1%} against {TOLERANCE:.0%}")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swapped_edges_fail(corner):
    assert not agrees(bench_ps(corner, "rise"), liberty_ps(corner, "fall"))
    assert not agrees(bench_ps(corner, "fall"), liberty_ps(corner, "rise"))


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_doubled_or_halved_value_fails(corner, edge):
    bench, liberty = bench_ps(corner, edge), liberty_ps(corner, edge)
    assert not agrees(2 * bench, liberty)
    assert not agrees(bench / 2, liberty)


@pytest.mark.parametrize("ratio, agreed", [
    (1 + TOLERANCE - 0.001, True), (1 + TOLERANCE + 0.001, False),
    (1 - TOLERANCE + 0.001, True), (1 - TOLERANCE - 0.001, False),
])
def test_tolerance_edges(ratio, agreed):
    assert agrees(300.0 * ratio, 300.0) is agreed


def test_bench_drives_as_the_comparison_reads():
    deck = FLOPS.read_text()
    assert re.search(r"^\.param slew = 0\.1n$", deck, re.M) and SLEW_NS == 0.1
    assert re.search(r"^\.param ramp = \{slew/0\.6\}$", deck, re.M)
    assert re.search(r"^\.param cload = 20f$", deck, re.M) and LOAD_PF == 0.020
    assert re.search(r"^let half = vddv/2$", deck, re.M)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_measures_as_the_bench_does(corner):
    text = LIBERTIES[corner].read_text()
    for name, value in [("input_threshold_pct_rise", "50"), ("input_threshold_pct_fall", "50"),
                        ("output_threshold_pct_rise", "50"), ("output_threshold_pct_fall", "50"),
                        ("slew_lower_threshold_pct_rise", "20"), ("slew_lower_threshold_pct_fall", "20"),
                        ("slew_upper_threshold_pct_rise", "80"), ("slew_upper_threshold_pct_fall", "80"),
                        ("slew_derate_from_library", "1.0")]:
        assert attribute(text, name, corner) == value, name
    thresholds = tomllib.loads((ROOT / "characterise" / "settings.toml").read_text())["thresholds"]
    assert thresholds == {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8, "slew_derate": 1.0}


def test_bilinear_reads_between_points():
    slews, loads, values = [0.1, 0.2], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]]
    assert bilinear(slews, loads, values, 0.1, 0.01) == pytest.approx(1.0)
    assert bilinear(slews, loads, values, 0.2, 0.03) == pytest.approx(5.0)
    assert bilinear(slews, loads, values, 0.15, 0.02) == pytest.approx(2.75)
    assert bilinear(slews, loads, values, 0.1, 0.02) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="outside the grid"):
        bilinear(slews, loads, values, 0.21, 0.02)
    with pytest.raises(ValueError, match="outside the grid"):
        bilinear(slews, loads, values, 0.15, 0.009)


LIBERTY = """library ("test") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "%s";
        variable_2 : "%s";
    }
    cell ("jotal_dfftspc_4") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_template") {
                    index_1 ("%s");
                    index_2 ("%s");
                    values (%s);
                }
            }
        }
    }
}
"""


def test_template_variable_order_is_followed(tmp_path):
    slew_first = tmp_path / "slew_first.lib"
    slew_first.write_text(LIBERTY % ("input_net_transition", LOAD_VARIABLE, "0.05, 0.2", "0.01, 0.03",
                                     '"0.2, 0.4", "0.3, 0.5"'))
    load_first = tmp_path / "load_first.lib"
    load_first.write_text(LIBERTY % (LOAD_VARIABLE, "input_net_transition", "0.01, 0.03", "0.05, 0.2",
                                     '"0.2, 0.3", "0.4, 0.5"'))
    assert liberty_ps("tt", "rise", slew_first) == pytest.approx(liberty_ps("tt", "rise", load_first))
    assert liberty_ps("tt", "rise", slew_first) == pytest.approx((0.2 + (0.1 - 0.05) / 0.15 * 0.1 + 0.5 * 0.2) * 1e3)


@pytest.mark.parametrize("variables, message", [
    (("input_net_transition", "input_net_transition"), "not a slew and a load"),
    (("constrained_pin_transition", LOAD_VARIABLE), "not a slew and a load"),
])
def test_unknown_template_variables_fail(tmp_path, variables, message):
    path = tmp_path / "odd.lib"
    path.write_text(LIBERTY % (*variables, "0.05, 0.2", "0.01, 0.03", '"0.2, 0.4", "0.3, 0.5"'))
    with pytest.raises(LookupError, match=message):
        liberty_ps("tt", "rise", path)


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (", "cell_fall_gone (", "no cell_fall of jotal_dfftspc_4 Q from CLK"),
    ('related_pin : "CLK";\n                timing_sense', 'related_pin : "D";\n                timing_sense',
     "0 timing groups of jotal_dfftspc_4 Q from CLK"),
    ('cell ("jotal_dfftspc_4")', 'cell ("jotal_dfftspc_5")', 'no cell ("jotal_dfftspc_4")'),
    ('time_unit : "1ns"', 'time_unit : "1ps"', 'expected time_unit : "1ns"'),
])
def test_missing_table_fails(tmp_path, old, new, message):
    text = LIBERTIES["tt"].read_text()
    assert old in text
    path = tmp_path / "broken.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises((LookupError, VerilogError), match=re.escape(message)):
        liberty_ps("tt", "fall", path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        liberty_ps("tt", "rise", tmp_path / "absent.lib")


def test_missing_bench_figure_fails(tmp_path):
    record = tmp_path / "benches.csv"
    record.write_text("# Recorded from a run without the flops bench\nrow,where,value,unit,netlist\n"
                      "flops.dfftspc_4_cq_rise_ps,tt,311.0,ps,layout\n")
    assert bench_ps("tt", "rise", record) == 311.0
    with pytest.raises(LookupError, match="0 rows of flops.dfftspc_4_cq_fall_ps at tt, not one"):
        bench_ps("tt", "fall", record)
    with pytest.raises(LookupError, match="0 rows of flops.dfftspc_4_cq_rise_ps at ss, not one"):
        bench_ps("ss", "rise", record)
    with pytest.raises(BenchesError, match="cannot read"):
        bench_ps("tt", "rise", tmp_path / "absent.csv")
