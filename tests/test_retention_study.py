import re
import shutil

import pytest

from conftest import ROOT, signoff_run
from jotal.study import retention

CASES = ROOT / "tests" / "cases" / "retention"
RUN = ROOT / "tests" / "fixtures" / "retention" / "ss_temp_125"


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return signoff_run(RUN, tmp_path_factory.mktemp("retention") / "ss_temp_125")
CDL = ROOT / "cells" / "jotal_dfftspc_4" / "jotal_dfftspc_4.cdl"


def latch(name="latch.spice"):
    return retention.parse_circuit((CASES / name).read_text(), "latch", name)


def names(devices):
    return sorted(device.name for device in devices)


# BENCH CASES

def test_levels_follow_the_bench():
    for case in retention.CASES:
        clock, stored, moved = (bool(int(bit)) for bit in case)
        data = stored != moved
        assert retention.levels(case) == {"x": int(not data and (not clock or not stored)),
                                          "y": int(not clock or stored), "qb": int(not stored), "q": int(stored)}


@pytest.mark.parametrize("node, cases", [
    ("x", {"100", "111"}),
    ("y", {"101", "110", "111"}),
    ("qb", {"000", "001", "010", "011"}),
    ("q", set()),
])
def test_floating_cases(node, cases):
    assert {case for case in retention.CASES if retention.floats(case, node)} == cases


def test_case_refused():
    with pytest.raises(retention.StudyError, match="not three bits"):
        retention.levels("12")


def excursion(peak, beyond, end):
    return retention.Excursion("001", "x", 0, peak, 6.3e-9, beyond, peak, peak, end / 2, end, 6e-9, 50e-6)


@pytest.mark.parametrize("beyond, end, kind", [
    (17e-3, 8e-6, "ringing past the rail"),
    (0, 9e-3, "steady offset"),
    (1e-3, 2e-3, "settling tail"),
])
def test_kind_of_excursion(beyond, end, kind):
    assert excursion(18e-3, beyond, end).kind == kind


# KEEPER OF A NODE

def test_latch_keeper():
    feedback, devices = retention.keeper(latch(), "x")
    assert feedback == "xb"
    assert names(devices) == ["xkd", "xku"]


def test_netlist_without_keeper_fails():
    with pytest.raises(retention.StudyError, match="no device gated by xb drives x, so x has no keeper"):
        retention.keeper(latch("no_keeper.spice"), "x")


def test_node_without_inverter_fails():
    with pytest.raises(retention.StudyError, match="node s1 drives 0 inverters"):
        retention.keeper(latch(), "s1")


def test_absent_node_fails():
    with pytest.raises(retention.StudyError, match="no device connects to node z"):
        retention.keeper(latch(), "z")


@pytest.mark.parametrize("node, feedback, devices", [
    ("x", "xb", ["xkxd1", "xkxu2"]),
    ("y", "yb", ["xkyn", "xkyp"]),
    ("qb", "q", ["xkqn", "xkqp"]),
])
def test_schematic_keepers_are_its_keeper_devices(node, feedback, devices):
    circuit = retention.parse_circuit(CDL.read_text())
    found, keepers = retention.keeper(circuit, node)
    assert (found, names(keepers)) == (feedback, devices)
    roles = re.search(r"(?m)^\*\.ROLES (.*)$", CDL.read_text())[1]
    assert all(f"{device.upper()}:keeper" in roles for device in devices)


def test_extracted_keeper_of_x(run_folder):
    circuit = retention.read_bench(run_folder).circuit
    feedback, devices = retention.keeper(circuit, "x")
    assert (feedback, names(devices)) == ("xb", ["x0", "x32"])
    assert len(circuit.devices) == 33 and len(circuit.capacitors) == 108


def test_unread_line_fails():
    with pytest.raises(retention.StudyError, match="cannot read line of latch: R1 x xb 1meg"):
        latch("resistor.spice")


def test_continuation_line_is_joined():
    device = [device for device in latch().devices if device.name == "xqp"][0]
    assert (device.width, device.length) == (0.84, 0.15)


def test_variant_drops_the_keeper():
    circuit = latch()
    _, keepers = retention.keeper(circuit, "x")
    text = retention.variant(circuit, "latch_probe_bare", keepers, port="x")
    assert text.splitlines()[0] == ".subckt latch_probe_bare CLK D Q VGND VNB VPB VPWR x"
    assert text.splitlines()[-1] == ".ends latch_probe_bare"
    bare = retention.parse_circuit(text, "latch_probe_bare")
    assert names(bare.devices) == sorted(set(names(circuit.devices)) - {"xkd", "xku"})
    with pytest.raises(retention.StudyError, match="x has no keeper"):
        retention.keeper(bare, "x")


# HAND FIGURES

def figures(**change):
    values = {"cgg": 1e-16, "capbd": 2e-16, "capbs": 3e-16, "w": 0.42e-6, "l": 0.18e-6,
              "cgdo": 2e-10, "cgso": 3e-10, "cgbo": 1e-10, "cf": 1e-11} | change
    return {device.name: dict(values) for device in latch().devices}


def test_node_capacitance():
    parts = retention.capacitance(latch(), "x", figures())
    assert parts.wiring == pytest.approx(1.5e-15)
    assert parts.gates == pytest.approx(2e-16)                           # XIN, XIP
    overlap = 0.42e-6
    gated = 2 * ((2e-10 + 3e-10 + 2e-11) * overlap + 1e-10 * 0.18e-6)
    drains = 2 * (2e-10 + 1e-11) * overlap                               # XP2, XKD
    sources = 2 * (3e-10 + 1e-11) * overlap                              # XN1, XKU
    assert parts.overlaps == pytest.approx(gated + drains + sources)
    assert parts.junctions == pytest.approx(2 * 2e-16 + 2 * 3e-16)
    assert parts.total == pytest.approx(1.5e-15 + 2e-16 + gated + drains + sources + 1e-15)


def test_capacitance_needs_every_figure():
    values = figures()
    del values["xn1"]["capbs"]
    with pytest.raises(retention.StudyError, match="no capbs for device xn1"):
        retention.capacitance(latch(), "x", values)


def test_fingers_at_the_node_are_refused():
    with pytest.raises(retention.StudyError, match="device xin at x has 2 fingers or copies"):
        retention.capacitance(latch("fingers.spice"), "x", figures())


def test_hand_figures_at_ss_125():
    assert retention.droop(5.268e-9, 69.28e-9, 4.576e-15) == pytest.approx(79.76e-3, rel=1e-3)
    assert retention.offset(9513, 5.442e-9) == pytest.approx(51.77e-6, rel=1e-3)
    assert retention.on_resistance(1e-3, -1.0512e-7, 6.76e-12) == pytest.approx(9512, rel=1e-3)
    assert retention.on_resistance(-1e-3, 1.0512e-7, -6.76e-12) == pytest.approx(9512, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: retention.droop(0, 1e-6, 1e-15),
    lambda: retention.droop(1e-9, 1e-6, 0),
    lambda: retention.droop(-1e-9, 1e-6, 1e-15),
    lambda: retention.offset(1e4, 0),
    lambda: retention.on_resistance(1e-3, 2e-9, 2e-9),
])
def test_hand_figures_refused(call):
    with pytest.raises(retention.StudyError, match="cannot be formed|no on-resistance"):
        call()


@pytest.mark.parametrize("ratio, inside", [
    (retention.WINDOW[0] * 1.001, True),
    (retention.WINDOW[0] * 0.999, False),
    (retention.WINDOW[1] * 0.999, True),
    (retention.WINDOW[1] * 1.001, False),
    (1.0, True),
    (0.5, False),
    (2.0, False),
])
def test_window(ratio, inside):
    comparison = retention.compare(ratio * 3e-6, 3e-6)
    assert comparison.ratio == pytest.approx(ratio)
    assert comparison.inside == inside


@pytest.mark.parametrize("simulated, hand", [(0, 1e-6), (1e-6, 0), (-1e-6, 1e-6)])
def test_comparison_refused(simulated, hand):
    with pytest.raises(retention.StudyError, match="cannot be compared"):
        retention.compare(simulated, hand)


# WAVEFORM WITHOUT THE KEEPER

def test_move_of_a_low_node():
    rows = [(0, 0.0), (1e-9, 0.01), (101e-9, 0.11)]
    time, move = retention.bare_move(rows, 0, 1.6, 1e-9, 101e-9)
    assert time == pytest.approx(80e-9) and move == pytest.approx(0.08)


def test_move_of_a_high_node():
    rows = [(0, 1.8), (2e-9, 1.8), (102e-9, 1.6)]
    time, move = retention.bare_move(rows, 1, 1.8, 2e-9, 102e-9)
    assert time == pytest.approx(45e-9) and move == pytest.approx(0.09)


def test_move_short_of_the_target_is_read_at_the_end():
    rows = [(0, 0.0), (1e-9, 0.0), (50e-6, 0.02)]
    time, move = retention.bare_move(rows, 0, 1.6, 1e-9, 40e-6)
    assert time == pytest.approx(40e-6 - 1e-9)
    assert move == pytest.approx(0.02 * (40e-6 - 1e-9) / (50e-6 - 1e-9))


def test_short_waveform_is_refused():
    with pytest.raises(retention.StudyError, match="does not reach"):
        retention.bare_move([(0, 0.0), (1e-9, 0.0)], 0, 1.6, 2e-9, 3e-9)


# RUN FOLDER

def test_run_folder(run_folder):
    bench = retention.read_bench(run_folder)
    assert bench.signoff == pytest.approx(0.00375666)
    assert bench.tran == "tran 1n $&stopv 0 20n"
    assert bench.title == "run at ss, 1.6 V, 125 C"
    assert ".control" not in bench.netlist


def copy_run(tmp_path, change=None, drop=None):
    folder = tmp_path / "run"
    signoff_run(RUN, folder)
    if drop:
        (folder / drop).unlink()
    if change:
        path, old, new = change
        text = (folder / path).read_text()
        assert old in text
        (folder / path).write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("drop, change, message", [
    ("run.log", None, "run.log: cannot read"),
    ("cells.spice", None, "cells.spice: cannot read"),
    (None, ("run.sp", ".control", "* control"), "no .control block"),
    (None, ("run.sp", "x011 ck0", "* x011 ck0"), "no single copy x011 of jotal_dfftspc_4"),
    (None, ("run.log", "dfftspc_4_droop_pct = 0.00375666", ""), "0 lines 'dfftspc_4_droop_pct = number'"),
    (None, ("cells.spice", "Cw107 y yb 2.8272e-16", "Cw107 y yb twenty"), "'twenty' is not a number"),
])
def test_run_folder_refused(tmp_path, drop, change, message):
    with pytest.raises(retention.StudyError, match=re.escape(message)):
        retention.read_bench(copy_run(tmp_path, change, drop))


def test_command_on_incomplete_folder(tmp_path, capsys):
    assert retention.main([str(copy_run(tmp_path, drop="run.log"))]) == 1
    assert "retention: FAIL" in capsys.readouterr().err


def test_bench_control_measures_every_case_and_node():
    control = retention.bench_control("tran 1n $&stopv 0 20n")
    for case in retention.CASES:
        for node in retention.levels(case):
            for measure in ("peak", "low", "early", "start", "micro", "end"):
                assert f"meas tran {measure}_{case}_{node} " in control


def test_single_copy(run_folder):
    bench = retention.read_bench(run_folder)
    text = retention.only(bench.netlist, "111", "jotal_dfftspc_4_bare")
    assert re.findall(r"(?m)^x\d{3}\s.*$", text) == ["x111 ck1 d111 q111 0 0 vpwr vpwr jotal_dfftspc_4_bare"]
    assert re.findall(r"(?m)^c\d{3}\s.*$", text) == ["c111 q111 0 {cload}"]
    assert ".include variants.spice" in text and ".include cells.spice" not in text


# NGSPICE

def test_printed_value(tmp_path):
    shutil.copy(CASES / "divider.sp", tmp_path)
    values = retention.simulate(tmp_path, "divider", (CASES / "divider.sp").read_text())
    assert values["half"] == pytest.approx(0.75)


def test_missing_measure_fails(tmp_path):
    with pytest.raises(retention.StudyError, match="never.*failed!"):
        retention.simulate(tmp_path, "missing_measure", (CASES / "missing_measure.sp").read_text())


def test_held_state_at_ss_125(run_folder, tmp_path):
    bench = retention.read_bench(run_folder)
    _, keepers = retention.keeper(bench.circuit, "x")
    retention.write_variants(bench, "x", keepers, tmp_path)
    operating = retention.run_probe(bench, "111", "x", keepers, 1.6, tmp_path)
    assert operating.leak_bare == pytest.approx(5.268e-9, rel=1e-3)
    assert operating.leak_kept == pytest.approx(5.442e-9, rel=1e-3)
    assert operating.resistance == pytest.approx(9513, rel=1e-3)
    assert operating.capacitance.total == pytest.approx(operating.capacitance_ac, rel=0.02)
