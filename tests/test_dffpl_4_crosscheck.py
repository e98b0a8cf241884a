import os
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from jotal.characterise.combinational import full_ramp
from jotal.characterise.ngspice import spiceinit
from jotal.views.verilog import nearest
from test_sequential import PS, THRESHOLDS, VDD, liberty_table

CELL = "jotal_dffpl_4"
LIBERTY = ROOT / "build" / "lib" / "jotal__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
SEARCH_LOAD = 0.004           # pF, the load of the characteriser's constraint searches
PUSH_OUT = 1.10
KEPT = 0.10                   # share of VDD that Q may leave the captured rail
# The hold must lie within this of the Liberty's value. The two D edges' holds at the point checked
# must lie more than twice this apart and the larger more than four times this, so that a swapped
# edge or a factor of 2 falls outside.
BRACKET = 5 * PS
CLOCK_TOLERANCE = 0.01        # clock-to-Q against the table; the two edges must lie farther apart than twice this


# SECOND SIMULATION
# A plain batch deck of its own. A first rising edge stores the old value, and the measured edge
# comes after a long low phase. D moves to the new value a settled time before the measured edge and,
# for a hold, back to the old one after it. Each run writes CLK and Q, and Python judges them.

def dffpl_table(pin, timing_type, table, path=None):
    return liberty_table(pin, timing_type, table, CELL, path or LIBERTY)


def schedule(clock_slew, data_slew):
    """Edge times in s: store rise and fall, the measured edge, its fall, the stop, and the D lead."""
    clock_ramp = full_ramp(clock_slew * 1e-9, THRESHOLDS)
    data_ramp = full_ramp(data_slew * 1e-9, THRESHOLDS)
    lead = 1.5 * data_ramp + 0.3e-9
    rise = 0.2e-9 + clock_ramp / 2
    fall = rise + clock_ramp + 1e-9
    edge = fall + clock_ramp + lead + data_ramp + 0.5e-9
    return {"clock_ramp": clock_ramp, "data_ramp": data_ramp, "lead": lead, "rise": rise, "fall": fall,
            "edge": edge, "end": edge + clock_ramp + 2e-9, "stop": edge + 2 * clock_ramp + 2.5e-9}


def run_deck(folder, runs):
    """Time, CLK and Q of each run (clock slew ns, data slew ns, load pF, old, new, hold s or None)."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* plain ngspice check of {CELL}",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             f".include {NETLIST}",
             ".temp 25",
             ".param cr=10p dr=10p r1=1n f1=2n e2=4n f2=6n t1=3n t2=9n d0=0 d1=1.8 d2=1.8 cl=1f",
             "vdd vpwr 0 1.8",
             "vclk clk 0 pwl(0 0 {r1-cr/2} 0 {r1+cr/2} 1.8 {f1-cr/2} 1.8 {f1+cr/2} 0 {e2-cr/2} 0 {e2+cr/2} 1.8"
             " {f2-cr/2} 1.8 {f2+cr/2} 0)",
             "vd d 0 pwl(0 {d0} {t1-dr/2} {d0} {t1+dr/2} {d1} {t2-dr/2} {d1} {t2+dr/2} {d2})",
             f"x1 clk d q 0 0 vpwr vpwr {CELL}",
             "cl q 0 {cl}",
             ".control",
             "set num_threads=1",
             "set wr_singlescale"]
    for number, (clock_slew, data_slew, load, old, new, hold) in enumerate(runs):
        when = schedule(clock_slew, data_slew)
        returned = hold is not None
        values = {"cr": when["clock_ramp"], "dr": when["data_ramp"], "r1": when["rise"], "f1": when["fall"],
                  "e2": when["edge"], "f2": when["end"], "t1": when["edge"] - when["lead"],
                  "t2": when["edge"] + hold if returned else when["stop"] + 1e-9,
                  "d0": old * VDD, "d1": new * VDD, "d2": (old if returned else new) * VDD, "cl": load * 1e-12}
        lines += [f"alterparam {name}={value:.6e}" for name, value in values.items()]
        lines += ["reset", f"tran 1p {when['stop']:.6e} 0 1p", f"wrdata run{number}.txt v(clk) v(q)"]
    lines += [".endc", ".end"]
    deck = folder / "plain.sp"
    deck.write_text("\n".join(lines) + "\n")
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=600)
    waves = []
    for number in range(len(runs)):
        path = folder / f"run{number}.txt"
        assert result.returncode == 0 and path.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
        data = np.loadtxt(path)
        waves.append((data[:, 0], data[:, 1], data[:, 2]))
    return waves


def crossing(time, wave, level, rising, after):
    """First time after `after` that wave crosses level in the given sense, or None."""
    above = wave >= level
    for index in range(np.searchsorted(time, after), len(time) - 1):
        if above[index + 1] != above[index] and above[index + 1] == rising:
            share = (level - wave[index]) / (wave[index + 1] - wave[index])
            return time[index] + share * (time[index + 1] - time[index])
    return None


def capture(time, clock, q, edge, old, new):
    """Clock-to-Q in s of the measured edge (None when Q never reached new), and whether Q held new to the end."""
    start = crossing(time, clock, VDD / 2, True, edge - 0.5e-9)
    if start is None:
        raise ValueError("the measured clock edge is missing")
    band = np.abs(q - new * VDD) <= KEPT * VDD
    if old == new:
        return None, bool(np.all(band[time >= start]))
    middle = crossing(time, q, VDD / 2, bool(new), start)
    if middle is None:
        return None, False
    arrived = np.nonzero(band & (time >= middle))[0]
    if len(arrived) == 0:
        return middle - start, False
    return middle - start, bool(np.all(band[arrived[0]:]))


def holds(delay, kept, reference):
    return kept and (delay is None or delay <= PUSH_OUT * reference)


def judge_hold(results, reference):
    """Whether the Liberty hold is bracketed: both captures pass just above it, and one fails just below."""
    above = holds(*results[("changing", 1)], reference) and holds(*results[("steady", 1)], reference)
    below = holds(*results[("changing", -1)], reference) and holds(*results[("steady", -1)], reference)
    return above and not below


def widest_point(rise, fall):
    """Indices of the constraint point where the two D edges' holds lie farthest apart."""
    pairs = [(abs(rise[i][j] - fall[i][j]), i, j) for i in range(len(rise)) for j in range(len(rise[i]))]
    _, i, j = max(pairs)
    return i, j


# TESTS ON THE EXTRACTED CELL

def test_clock_to_q_and_hold_against_plain_ngspice(tmp_path):
    assert NETLIST.is_file(), "no extracted netlist; run make extract"
    rise, slews, loads = dffpl_table("Q", "rising_edge", "cell_rise")
    fall, _, _ = dffpl_table("Q", "rising_edge", "cell_fall")
    i, j = nearest(slews, 0.05), nearest(loads, 0.022)
    hold_rise, clocks, datas = dffpl_table("D", "hold_rising", "rise_constraint")
    hold_fall, _, _ = dffpl_table("D", "hold_rising", "fall_constraint")
    k, m = widest_point(hold_rise, hold_fall)

    # D rising after the edge is the hold of a captured 0, and falling that of a captured 1
    runs = [(slews[i], 0.01, loads[j], 0, 1, None), (slews[i], 0.01, loads[j], 1, 0, None)]
    plan = {}
    for side, table, captured in (("rise", hold_rise, 0), ("fall", hold_fall, 1)):
        hold = table[k][m] * 1e-9
        plan[(side, "reference")] = len(runs)
        runs.append((clocks[k], datas[m], SEARCH_LOAD, 1 - captured, captured, None))
        for sign in (1, -1):
            plan[(side, "changing", sign)] = len(runs)
            runs.append((clocks[k], datas[m], SEARCH_LOAD, 1 - captured, captured, hold + sign * BRACKET))
            plan[(side, "steady", sign)] = len(runs)
            runs.append((clocks[k], datas[m], SEARCH_LOAD, captured, captured, hold + sign * BRACKET))
    waves = run_deck(tmp_path, runs)

    def judged(number):
        _, _, _, old, new, _ = runs[number]
        when = schedule(*runs[number][:2])
        return capture(*waves[number], when["edge"], old, new)

    for number, (side, table) in enumerate((("rise", rise), ("fall", fall))):
        delay, kept = judged(number)
        assert kept and delay is not None, f"Q did not {side} at the clock edge"
        assert delay * 1e9 == pytest.approx(table[i][j], rel=CLOCK_TOLERANCE), \
            f"Q {side}: plain ngspice {delay / PS:.1f} ps, Liberty {table[i][j] * 1e3:.1f} ps"

    for side, table in (("rise", hold_rise), ("fall", hold_fall)):
        reference, kept = judged(plan[(side, "reference")])
        assert kept and reference is not None
        results = {(kind, sign): judged(plan[(side, kind, sign)]) for kind in ("changing", "steady")
                   for sign in (1, -1)}
        edge = "rising" if side == "rise" else "falling"
        assert judge_hold(results, reference), \
            f"hold of D {edge} at {clocks[k]} ns clock, {datas[m]} ns data: Liberty {table[k][m] * 1e3:.1f} ps is " \
            f"not bracketed within {BRACKET / PS:.0f} ps: {results}"


def test_holds_of_the_two_edges_lie_apart():
    hold_rise, _, _ = dffpl_table("D", "hold_rising", "rise_constraint")
    hold_fall, _, _ = dffpl_table("D", "hold_rising", "fall_constraint")
    k, m = widest_point(hold_rise, hold_fall)
    larger, smaller = sorted((hold_rise[k][m], hold_fall[k][m]), reverse=True)
    assert (larger - smaller) * 1e-9 > 2 * BRACKET
    assert larger * 1e-9 > 4 * BRACKET


def test_clock_to_q_edges_lie_apart():
    rise, slews, loads = dffpl_table("Q", "rising_edge", "cell_rise")
    fall, _, _ = dffpl_table("Q", "rising_edge", "cell_fall")
    i, j = nearest(slews, 0.05), nearest(loads, 0.022)
    assert abs(rise[i][j] - fall[i][j]) > 2 * CLOCK_TOLERANCE * max(rise[i][j], fall[i][j])


# TESTS OF THE JUDGING

def wave(points, stop=3e-9):
    time = np.linspace(0, stop, 3001)
    return time, np.interp(time, [point[0] for point in points], [point[1] for point in points])


def test_capture_measures_clock_to_q():
    time, clock = wave([(0, 0), (0.99e-9, 0), (1.01e-9, VDD), (3e-9, VDD)])
    _, q = wave([(0, 0), (1.15e-9, 0), (1.25e-9, VDD), (3e-9, VDD)])
    delay, kept = capture(time, clock, q, 1e-9, 0, 1)
    assert delay == pytest.approx(200 * PS, abs=1 * PS) and kept


def test_capture_lost_again_fails():
    time, clock = wave([(0, 0), (0.99e-9, 0), (1.01e-9, VDD), (3e-9, VDD)])
    _, q = wave([(0, 0), (1.15e-9, 0), (1.25e-9, VDD), (1.5e-9, VDD), (1.6e-9, 0), (3e-9, 0)])
    delay, kept = capture(time, clock, q, 1e-9, 0, 1)
    assert delay is not None and not kept


def test_steady_glitch_past_the_band_fails():
    time, clock = wave([(0, 0), (0.99e-9, 0), (1.01e-9, VDD), (3e-9, VDD)])
    for peak, kept in ((0.099 * VDD, True), (0.101 * VDD, False)):
        _, q = wave([(0, 0), (1.2e-9, 0), (1.3e-9, peak), (1.4e-9, 0), (3e-9, 0)])
        assert capture(time, clock, q, 1e-9, 0, 0) == (None, kept)


def test_missing_clock_edge_fails():
    time, clock = wave([(0, 0), (3e-9, 0)])
    with pytest.raises(ValueError, match="clock edge is missing"):
        capture(time, clock, clock, 1e-9, 0, 1)


@pytest.mark.parametrize("delay, passed", [(219.9 * PS, True), (220.1 * PS, False)])
def test_push_out_just_inside_and_past(delay, passed):
    assert holds(delay, True, 200 * PS) is passed


def test_bracket_needs_a_failure_below_and_passes_above():
    good, bad = (200 * PS, True), (None, False)
    steady_good, steady_bad = (None, True), (None, False)
    passing = {("changing", 1): good, ("steady", 1): steady_good, ("changing", -1): bad, ("steady", -1): steady_good}
    assert judge_hold(passing, 200 * PS)
    assert judge_hold({**passing, ("changing", -1): good, ("steady", -1): steady_bad}, 200 * PS)
    assert not judge_hold({**passing, ("changing", -1): good}, 200 * PS)
    assert not judge_hold({**passing, ("changing", 1): bad}, 200 * PS)
    assert not judge_hold({**passing, ("steady", 1): steady_bad}, 200 * PS)


@pytest.mark.parametrize("rise, fall, point", [
    ([[10, 50], [20, 30]], [[10, 5], [20, 30]], (0, 1)),
    ([[10, 5], [20, 30]], [[10, 50], [20, 30]], (0, 1)),
])
def test_widest_point_in_both_orders(rise, fall, point):
    assert widest_point(rise, fall) == point


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(AssertionError, match="no .*absent.lib"):
        dffpl_table("D", "hold_rising", "rise_constraint", tmp_path / "absent.lib")


def test_liberty_without_the_table_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(f'library ("x") {{ cell ("{CELL}") {{ pin ("D") {{ timing () {{ timing_type : "setup_rising"; '
                    f'}} }} }} }}\n')
    with pytest.raises(AssertionError, match="no hold_rising rise_constraint on D"):
        dffpl_table("D", "hold_rising", "rise_constraint", path)
