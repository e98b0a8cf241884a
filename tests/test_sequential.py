import math
import os
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT
from jotal.characterise import sequential
from jotal.characterise.combinational import full_ramp
from jotal.characterise.ngspice import spiceinit
from jotal.characterise.search import Outcome
from jotal.characterise.sequential import Searches, SequentialError, judge, predict
from jotal.views.verilog import _block, nearest

CELL = "jotal_dfftspc_4"
LIBERTY = ROOT / "build" / "lib" / "jotal__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
THRESHOLDS = {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8, "slew_derate": 1.0}
PS = 1e-12
VDD = 1.8


# SECOND SIMULATION
# A plain deck of its own: CLK low from the operating point with Q set by .ic, one rising edge, D moving
# a given time before it. Clock-to-Q is read with .meas, and setup is where clock-to-Q has grown by 10%
# over a run with D settled 2.5 ns early, found between five runs 1% apart round the Liberty's value.

def liberty_table(pin, timing_type, table, cell=CELL, path=LIBERTY):
    """Values and indices of one table of a flop's Liberty, from the built library."""
    assert path.is_file(), f"no {path}; run make characterise liberty"
    text = path.read_text()
    assert f'cell ("{cell}")' in text, f"{cell} is not in {path}; run make characterise liberty"
    body = _block(text, f'cell ("{cell}")', path)
    body = _block(body, f'pin ("{pin}")', path)
    for timing in re.finditer(r"timing \(\)", body):
        group = _block(body[timing.start():], "timing ()", path)
        if f'timing_type : "{timing_type}"' in group:
            block = _block(group, f"{table} (", path)
            index_1 = [float(item) for item in re.search(r'index_1 \("([^"]*)"\)', block)[1].split(",")]
            index_2 = [float(item) for item in re.search(r'index_2 \("([^"]*)"\)', block)[1].split(",")]
            rows = re.findall(r'"([^"]*)"', block[block.index("values"):])
            return [[float(item) for item in row.split(",")] for row in rows], index_1, index_2
    raise AssertionError(f"no {timing_type} {table} on {pin} of {cell}")


def plain_deck(folder, runs):
    """Clock-to-Q in s of each run (clock slew ns, data slew ns, load pF, old, new, setup s)."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    edge = 4e-9
    lines = [f"* plain ngspice check of {CELL}",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             f".include {NETLIST}",
             ".temp 25",
             ".param cr=10p dr=10p ts=1n d0=0 d1=1.8 cl=1f",
             ".ic v(q)={d0}",
             "vdd vpwr 0 1.8",
             f"vclk clk 0 pwl(0 0 {{{edge}-cr/2}} 0 {{{edge}+cr/2}} 1.8)",
             f"vd d 0 pwl(0 {{d0}} {{{edge}-ts-dr/2}} {{d0}} {{{edge}-ts+dr/2}} {{d1}})",
             f"x1 clk d q 0 0 vpwr vpwr {CELL}",
             "cl q 0 {cl}",
             ".control",
             "set num_threads=1"]
    for number, (clock_slew, data_slew, load, old, new, setup) in enumerate(runs):
        ramp = lambda slew: full_ramp(slew * 1e-9, THRESHOLDS)
        lines += [f"alterparam cr={ramp(clock_slew):.6e}", f"alterparam dr={ramp(data_slew):.6e}",
                  f"alterparam ts={setup:.6e}", f"alterparam cl={load * 1e-12:.6e}",
                  f"alterparam d0={old * VDD}", f"alterparam d1={new * VDD}", "reset",
                  f"tran 1p {edge + 0.8e-9:.6e} 0 1p",
                  f"meas tran delay trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 {'rise' if new else 'fall'}=1",
                  f'echo "run {number} $&delay"']
    lines += [".endc", ".end"]
    deck = folder / "plain.sp"
    deck.write_text("\n".join(lines) + "\n")
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=300)
    found = dict(re.findall(r"^run (\d+) ([-0-9.eE+]+)\s*$", result.stdout, re.M))
    assert len(found) == len(runs), result.stdout[-2000:] + result.stderr[-2000:]
    return [float(found[str(number)]) for number in range(len(runs))]


def test_liberty_against_plain_ngspice(tmp_path):
    assert NETLIST.is_file(), "no extracted netlist; run make extract"
    rise, slews, loads = liberty_table("Q", "rising_edge", "cell_rise")
    fall, _, _ = liberty_table("Q", "rising_edge", "cell_fall")
    i, j = nearest(slews, 0.05), nearest(loads, 0.022)

    # Setup of D falling at the fastest clock and slowest data, the largest entry, so that 2% is a few ps
    setup, clocks, datas = liberty_table("D", "setup_rising", "fall_constraint")
    k, m = 0, len(datas) - 1
    liberty_setup = setup[k][m] * 1e-9
    tries = [liberty_setup * (1 + share) for share in (-0.02, -0.01, 0.0, 0.01, 0.02)]
    runs = [(slews[i], 0.01, loads[j], 0, 1, 1e-9), (slews[i], 0.01, loads[j], 1, 0, 1e-9),
            (clocks[k], datas[m], 0.004, 1, 0, 2.5e-9)] + [(clocks[k], datas[m], 0.004, 1, 0, value) for value in tries]
    delays = plain_deck(tmp_path, runs)

    assert delays[0] * 1e9 == pytest.approx(rise[i][j], rel=0.02)
    assert delays[1] * 1e9 == pytest.approx(fall[i][j], rel=0.02)
    limit = delays[2] * 1.1
    pushed = delays[3:]
    assert pushed[0] > limit > pushed[-1], \
        f"setup lies outside 2% of the Liberty's {liberty_setup / PS:.1f} ps: clock-to-Q {pushed} against {limit}"
    for (low, late), (high, early) in zip(zip(tries, pushed), zip(tries[1:], pushed[1:])):
        if late >= limit >= early:
            found = low + (late - limit) / (late - early) * (high - low)
    assert found == pytest.approx(liberty_setup, rel=0.02)


# SEARCHES
# A made-up flop in place of the simulator: clock-to-Q of 200 ps plus 20 ps exp(-(x - setup) / 8 ps), so
# that the 10% push-out falls exactly at its setup, a returning D that stops the capture below one hold,
# and a steady D that is lost below another.

class Made:
    def __init__(self, setup=40 * PS, changing=20 * PS, steady=-10 * PS, capture=True, pulse=100 * PS):
        self.setup, self.changing, self.steady, self.capture_at_all = setup, changing, steady, capture
        self.pulse = pulse
        self.calls = 0

    def capture(self, clock_slew, data_slew, old, new, setup=None, hold=None, load=None, high=None, low=None):
        self.calls += 1
        if not self.capture_at_all:
            return SimpleNamespace(delay=None, kept=False, outcome=Outcome(None, False))
        if old == new:
            kept = hold is None or hold >= self.steady
            return SimpleNamespace(delay=None, kept=kept, outcome=Outcome(None, kept))
        width = high if high is not None else low
        if width is not None:
            delay = 200 * PS if width >= self.pulse else None
        elif hold is not None and hold < self.changing:
            delay = None
        else:
            extra = 20 * PS * math.exp(min(-(setup - self.setup) / (8 * PS), 700))
            delay = None if extra > 300 * PS else 200 * PS + extra
        return SimpleNamespace(delay=delay, kept=True, outcome=Outcome(delay, True))


SETTINGS = {"thresholds": THRESHOLDS, "grid": {"constraint_slew_ns": [0.01, 0.5, 1.5]},
            "search": {"push_out": 0.10, "tolerance_ps": 1.0, "max_steps": 30, "pulse_guard": 1.25}}
TOLERANCE = 1 * PS


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_setup_just_inside_and_past_a_tolerance_from_the_start(share):
    boundary = 40 * PS
    start = boundary + share * TOLERANCE
    searches = Searches(Made(setup=boundary), SETTINGS)
    found = searches.setup(0.01, 0.01, 1, 200 * PS, start)
    assert boundary <= found.offset <= boundary + TOLERANCE


@pytest.mark.parametrize("changing, steady", [(30 * PS, -20 * PS), (-20 * PS, 30 * PS)])
def test_largest_hold_is_kept(changing, steady):
    searches = Searches(Made(changing=changing, steady=steady), SETTINGS)
    hold, first, second = searches.hold(0.01, 0.01, 1, 200 * PS, 0.0)
    largest = max(changing, steady)
    assert largest <= hold.offset <= largest + TOLERANCE
    assert changing <= first.offset <= changing + TOLERANCE
    if steady < changing:
        assert second is None
    else:
        assert steady <= second.offset <= steady + TOLERANCE


def test_pulse_width_is_guarded():
    made = Made(pulse=100 * PS)
    result = Searches(made, SETTINGS).run()
    for phase in ("high", "low"):
        assert all(100 * PS <= value <= 101 * PS for value in result["pulse_boundary"][phase])
        assert result["min_pulse_width"][phase] == pytest.approx([value * 1.25 for value in
                                                                   result["pulse_boundary"][phase]])
    assert sum(result["simulations"].values()) == made.calls


def test_capture_that_never_happens_fails_clearly():
    with pytest.raises(SequentialError, match="no capture of 1 with D settled"):
        Searches(Made(capture=False), SETTINGS).run()


def test_setup_that_never_captures_fails_clearly():
    searches = Searches(Made(setup=5e-9), SETTINGS)
    with pytest.raises(SequentialError, match=r"setup rise at 0.01 ns clock, 0.01 ns data: no bracket"):
        searches._searching("setup rise", 0, 0, lambda: searches.setup(0.01, 0.01, 1, 200 * PS, 0.0))


def test_prediction_follows_the_neighbours():
    ramps = [1.0, 2.0, 4.0]
    assert predict({}, 0, 0, ramps, 7.0) == 7.0
    assert predict({(0, 0): 10.0, (0, 1): 20.0}, 0, 2, ramps, 0.0) == pytest.approx(40.0)
    found = {(0, 0): 10.0, (0, 1): 20.0, (0, 2): 40.0, (1, 2): 45.0}
    assert predict(found, 1, 1, ramps, 0.0) == pytest.approx(25.0)


# JUDGING ONE TRANSIENT

def wave(points):
    time = np.linspace(0, 2e-9, 2001)
    return time, np.interp(time, [point[0] for point in points], [point[1] for point in points])


def test_judge_measures_clock_to_q():
    time, q = wave([(0, 0), (1.15e-9, 0), (1.25e-9, VDD), (2e-9, VDD)])
    delay, transition, kept = judge(time, q, VDD, THRESHOLDS, 1e-9, 1.9e-9, 20 * PS, 0, 1)
    assert delay == pytest.approx(200 * PS, abs=0.5 * PS)
    assert transition == pytest.approx(60 * PS, abs=0.5 * PS)
    assert kept


def test_judge_of_a_capture_that_never_happens():
    time, q = wave([(0, 0), (2e-9, 0.05)])
    assert judge(time, q, VDD, THRESHOLDS, 1e-9, 1.9e-9, 20 * PS, 0, 1) == (None, None, False)


def test_judge_of_a_value_that_is_lost_again():
    time, q = wave([(0, 0), (1.15e-9, 0), (1.25e-9, VDD), (1.5e-9, VDD), (1.6e-9, 0), (2e-9, 0)])
    delay, _, kept = judge(time, q, VDD, THRESHOLDS, 1e-9, 1.9e-9, 20 * PS, 0, 1)
    assert delay == pytest.approx(200 * PS, abs=0.5 * PS) and not kept


def test_judge_refuses_a_wrong_old_value():
    time, q = wave([(0, VDD), (2e-9, VDD)])
    with pytest.raises(SequentialError, match="not the old value 0"):
        judge(time, q, VDD, THRESHOLDS, 1e-9, 1.9e-9, 20 * PS, 0, 1)


# CHARACTERISER

def test_missing_flop_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jotal.characterise", "tt", CELL, "--extracted", str(tmp_path),
                             "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=120)
    assert result.returncode == 1
    assert f"no extracted netlist {tmp_path}/{CELL}.spice" in result.stderr


def test_settle_and_low_phase_follow_the_cell():
    corner = {"vdd": VDD}
    spec = {"clock": "CLK", "data": "D", "output": "Q"}
    default = sequential.Flop(None, corner, CELL, spec, SETTINGS)
    slow = sequential.Flop(None, corner, CELL, {**spec, "settle_ns": 1.0, "low_ns": 0.6}, SETTINGS)
    assert default.high(10 * PS, 0.0) == pytest.approx(10 * PS + sequential.SETTLE)
    assert default.low(10 * PS) == pytest.approx(10 * PS + sequential.LOW)
    assert slow.high(10 * PS, 0.0) == pytest.approx(1010 * PS)
    assert slow.low(10 * PS) == pytest.approx(610 * PS)


def test_plan_refuses_too_many_edges():
    with pytest.raises(SequentialError, match="does not fit the fixture"):
        sequential.Plan(1e-11, 1e-11, tuple(range(1, 7)), (), 1e-8)


# HISTORIES
# The clocked history is a second Made flop; each setup and hold is the larger of the two histories'.

@pytest.mark.parametrize("idle, clocked", [(40 * PS, 60 * PS), (60 * PS, 40 * PS)])
def test_setup_is_the_larger_of_both_histories(idle, clocked):
    result = Searches(Made(setup=idle), SETTINGS, clocked=Made(setup=clocked)).run()
    larger = max(idle, clocked)
    for side in ("rise", "fall"):
        for row in result["setup"][side]:
            assert all(larger <= value <= larger + 1.1 * TOLERANCE for value in row)
        expected = None if clocked < idle else pytest.approx(clocked, abs=1.1 * TOLERANCE)
        assert result["setup_clocked"][side][0][0] == expected
        assert idle <= result["setup_idle"][side][0][0] <= idle + TOLERANCE


@pytest.mark.parametrize("idle, clocked", [((30 * PS, -20 * PS), (50 * PS, -20 * PS)),
                                           ((50 * PS, -20 * PS), (30 * PS, -20 * PS)),
                                           ((30 * PS, -20 * PS), (30 * PS, 45 * PS))])
def test_hold_is_the_larger_of_both_histories(idle, clocked):
    result = Searches(Made(changing=idle[0], steady=idle[1]), SETTINGS,
                      clocked=Made(changing=clocked[0], steady=clocked[1])).run()
    larger = max(*idle, *clocked)
    for side in ("rise", "fall"):
        assert larger <= result["hold"][side][1][1] <= larger + 1.1 * TOLERANCE
        assert (result["hold_clocked"][side][1][1] is None) == (max(clocked) <= max(idle))


def test_without_a_clocked_history_nothing_is_searched_twice():
    result = Searches(Made(), SETTINGS).run()
    assert result["simulations"]["clocked"] == 0
    assert result["setup_clocked"]["rise"][0][0] is None
    assert result["setup"] == result["setup_idle"]


def test_unknown_history_is_refused():
    with pytest.raises(SequentialError, match="history must be one of idle, clocked, not 'periodic'"):
        sequential.Flop(None, {"vdd": VDD}, CELL, {"clock": "CLK", "data": "D", "output": "Q"}, SETTINGS,
                        history="periodic")


class Planned(Exception):
    pass


def planned(history, setup, data_slew=0.01):
    """Clock edges (s, from the measured edge) of the Plan of one capture of a Flop with this history."""
    flop = sequential.Flop(None, {"vdd": VDD}, CELL, {"clock": "CLK", "data": "D", "output": "Q"},
                           {**SETTINGS, "search": {**SETTINGS["search"], "load_pf": 0.004}}, history=history)

    def run(plan, *args, **kwargs):
        raise Planned(plan)

    flop.run = run
    with pytest.raises(Planned) as caught:
        flop.capture(0.01, data_slew, 0, 1, setup)
    plan = caught.value.args[0]
    measured = plan.clock[-3]
    return [edge - measured for edge in plan.clock], [time - measured for time, _ in plan.data]


def test_idle_history_has_no_store_edge():
    clock, data = planned("idle", 50 * PS)
    assert len(clock) == 3 and clock[0] == 0.0
    assert data == [pytest.approx(-50 * PS)]


def test_clocked_history_stores_a_period_before_at_half_duty():
    clock, _ = planned("clocked", 50 * PS)
    assert clock[:3] == [pytest.approx(-sequential.PERIOD), pytest.approx(-sequential.PERIOD / 2), 0.0]


def test_clocked_store_edge_moves_before_an_early_data_edge():
    data_slew = 1.5
    ramp = full_ramp(data_slew * 1e-9, THRESHOLDS)
    setup = 3e-9
    clock, data = planned("clocked", setup, data_slew)
    assert clock[0] < -sequential.PERIOD
    assert data[0] - ramp / 2 > clock[0]
