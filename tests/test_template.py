import copy
import re

import pytest

from conftest import ROOT
from jotal.checks import template
from jotal.checks.template import TemplateError, check
from jotal.frame import Frame
from jotal.layers import layer
from jotal.tech import tech
from test_frame import build

CASES = ROOT / "tests" / "cases" / "template"
NAME = "template_case"


def frame(sites=2):
    cell = Frame(NAME, sites)
    cell.body_labels()
    return cell


def redraw(cell, name, *boxes):
    cell.cell.shapes(layer(cell.layout, name)).clear()
    for box in boxes:
        cell.box(name, *box)


def run(cell, tmp_path, cdl="frame.cdl", flop=False):
    gds = cell.write(tmp_path / f"{cell.name}.gds")
    return check(gds, CASES / cdl, cell.name, flop=flop)


def text(problems):
    return "\n".join(str(problem) for problem in problems)


def checks(problems):
    return sorted({problem.check for problem in problems})


# REAL CELLS

@pytest.mark.parametrize("name", ["jotal_inv_8", "jotal_tap"])
def test_real_cell_passes(name, tmp_path):
    gds = build(name).write(tmp_path / f"{name}.gds")
    assert check(gds, ROOT / "cells" / name / f"{name}.cdl", name) == []


def test_frame_passes(tmp_path):
    assert run(frame(), tmp_path) == []


def test_tap_with_row_implant_swapped_at_rail(tmp_path):
    tap = build("jotal_tap")
    tap.box("psdm", 0, -tech()["well_overhang"], tap.width, 0)
    problems = check(tap.write(tmp_path / "jotal_tap.gds"), ROOT / "cells/jotal_tap/jotal_tap.cdl", "jotal_tap")
    assert [str(problem) for problem in problems] == [
        "implants: psdm lies in the bottom strip (0.000, -0.190) to (0.460, 0.000) um"]


# OUTLINE

@pytest.mark.parametrize("sites, flop, passes", [(19, True, True), (20, True, False), (20, False, True)])
def test_flop_width(sites, flop, passes, tmp_path):
    problems = run(frame(sites), tmp_path, flop=flop)
    assert (problems == []) is passes
    if not passes:
        assert str(problems[0]) == "outline: 20 sites wide, over the 19 of a flop"


@pytest.mark.parametrize("box, message", [
    ((0, 0, 925, 5440), "0.925 um wide, no whole number"),
    ((0, 0, 920, 5445), "5.445 um tall, not 5.440 um"),
    ((5, 0, 925, 5440), "starts at (0.005, 0.000) um, not the origin"),
])
def test_outline_off(box, message, tmp_path):
    cell = frame()
    redraw(cell, "prBoundary", box)
    assert message in text(run(cell, tmp_path))


def test_no_outline_cannot_run(tmp_path):
    cell = frame()
    redraw(cell, "prBoundary")
    with pytest.raises(TemplateError, match="no prBoundary"):
        run(cell, tmp_path)


# RAILS

def rail_boxes(cell, bottom, top):
    return (0, bottom[0], cell.width, bottom[1]), (0, cell.height + top[0], cell.width, cell.height + top[1])


@pytest.mark.parametrize("bottom, top, message", [
    ((-480, 475), (-480, 480), "bottom met1 rail covers y = -0.480 to 0.475 um"),
    ((-475, 480), (-480, 480), "bottom met1 rail covers y = -0.475 to 0.480 um"),
    ((-475, 485), (-480, 480), "bottom met1 rail covers y = -0.475 to 0.485 um"),
    ((-480, 480), (-485, 475), "top met1 rail covers y = 4.955 to 5.915 um"),
    ((-480, 480), (-480, 485), "top met1 rail covers y = 4.960 to 5.925 um"),
    ((-480, 480), (5, 965), "no met1 rail over the full width at the top edge"),
])
def test_met1_rail_off(bottom, top, message, tmp_path):
    cell = frame()
    redraw(cell, "met1", *rail_boxes(cell, bottom, top))
    problems = run(cell, tmp_path)
    assert checks(problems) == ["rails"]
    assert message in str(problems[0])


def test_met1_rail_short_of_full_width(tmp_path):
    cell = frame()
    redraw(cell, "met1", (0, -480, cell.width - 5, 480), (0, cell.height - 480, cell.width, cell.height + 480))
    assert "no met1 rail over the full width at the bottom edge" in text(run(cell, tmp_path))


def test_strap_on_rail_is_kept(tmp_path):
    cell = frame()
    cell.box("met1", 300, 0, 440, 1500)
    assert run(cell, tmp_path) == []


def test_li1_rail_off(tmp_path):
    cell = frame()
    redraw(cell, "li1", (0, -240, cell.width, 235), (0, cell.height - 240, cell.width, cell.height + 240))
    assert "bottom li1 rail covers y = -0.240 to 0.235 um" in text(run(cell, tmp_path))


@pytest.mark.parametrize("last, message", [
    ((610, 5355, 780, 5525), "no mcon centred on x = 0.690 um on the top rail"),
    ((605, -85, 775, 85), "no mcon centred on x = 0.690 um on the top rail"),
    ((145, 5355, 315, 5525), "no mcon centred on x = 0.690 um on the top rail"),
])
def test_mcon_off_grid(last, message, tmp_path):
    cell = frame()
    boxes = [(x - 85, y - 85, x + 85, y + 85) for x in cell.grid_positions() for y in (0, cell.height)]
    redraw(cell, "mcon", *boxes[:-1], last)
    assert [str(problem) for problem in run(cell, tmp_path)] == [f"rails: {message}"]


# WELLS AND IMPLANTS

@pytest.mark.parametrize("offset", [-5, 5])
def test_nwell_edge_off(offset, tmp_path):
    cell = frame()
    edge = tech()["nwell_edge"] + offset
    redraw(cell, "nwell", (-190, edge, cell.width + 190, cell.height + 190))
    problems = run(cell, tmp_path)
    assert checks(problems) == ["nwell"]
    assert f"lowest edge inside the outline at y = {edge / 1000:.3f} um, not 2.720 um" in str(problems[0])


def test_nwell_short_of_side(tmp_path):
    cell = frame()
    redraw(cell, "nwell", (-185, 2720, cell.width + 190, cell.height + 190))
    assert "nwell: does not cover (-0.190, 2.720) to (-0.185, 5.630) um" in str(run(cell, tmp_path)[0])


@pytest.mark.parametrize("offset", [-5, 5])
def test_implant_edge_off(offset, tmp_path):
    cell = frame()
    edge = tech()["implant_edge"] + offset
    redraw(cell, "nsdm", (0, -190, cell.width, edge))
    redraw(cell, "psdm", (0, edge, cell.width, cell.height + 190))
    problems = run(cell, tmp_path)
    assert checks(problems) == ["implants"]
    assert len(problems) == 2


def test_implant_past_side(tmp_path):
    cell = frame()
    redraw(cell, "psdm", (0, 2720, cell.width + 5, cell.height + 190))
    assert "psdm reaches (0.920, 2.720) to (0.925, 5.630) um" in str(run(cell, tmp_path)[0])


# MARKER

def test_inner_marker_box_is_kept(tmp_path):
    cell = frame()
    cell.box("areaid.sc", 100, 100, 500, 500)
    assert run(cell, tmp_path) == []


@pytest.mark.parametrize("box, message", [
    ((0, 0, 915, 5440), "leaves (0.915, 0.000) to (0.920, 5.440) um of the outline uncovered"),
    ((0, -5, 920, 5440), "reaches (0.000, -0.005) to (0.920, 0.000) um, outside the outline"),
])
def test_marker_off(box, message, tmp_path):
    cell = frame()
    redraw(cell, "areaid.sc", box)
    problems = run(cell, tmp_path)
    assert checks(problems) == ["marker"]
    assert message in str(problems[0])


# PINS

def draw_pin(cell, left, right, label_x=None):
    cell.box("li1", left, 1000, right, 1170)
    cell.box("li1.pin", left, 1000, right, 1170)
    cell.label("li1.label", "A", label_x if label_x is not None else (left + right) // 2, 1085)


@pytest.mark.parametrize("left, right, passes", [
    (145, 315, True), (146, 316, False), (144, 314, False), (605, 775, True), (300, 470, False)])
def test_pin_grid(left, right, passes, tmp_path):
    cell = frame()
    draw_pin(cell, left, right)
    problems = run(cell, tmp_path, "pin.cdl")
    assert (problems == []) is passes
    if not passes:
        assert "covers no site-grid x over the 0.170 um pin width" in str(problems[0])


def test_pin_held_by_one_row_of_an_l_shape(tmp_path):
    cell = frame()
    draw_pin(cell, 145, 315)
    cell.box("li1", 146, 1170, 316, 1600)
    assert run(cell, tmp_path, "pin.cdl") == []


def test_pin_without_label(tmp_path):
    assert str(run(frame(), tmp_path, "pin.cdl")[0]) == "pins: port A has no li1.label text"


def test_label_off_li1(tmp_path):
    cell = frame()
    draw_pin(cell, 145, 315, label_x=700)
    assert "label A at (0.700, 1.085) um is on no li1 shape" in str(run(cell, tmp_path, "pin.cdl")[0])


# DEVICES

@pytest.mark.parametrize("cdl, message", [
    ("fets_w420.cdl", None),
    ("nfet_w415.cdl", "MN1: w = 0.415 um is under the 0.420 um of nfet_01v8"),
    ("pfet_w415.cdl", "XP1: w = 0.415 um is under the 0.420 um of pfet_01v8"),
    ("nfet_l145.cdl", "MN1: l = 0.145 um is under the 0.150 um of nfet_01v8"),
])
def test_device_size(cdl, message, tmp_path):
    problems = [str(problem) for problem in run(frame(), tmp_path, cdl)]
    assert problems == ([f"devices: {message}"] if message else [])


def draw_gates(cell, heights, bottom):
    left = 200
    for height in heights:
        cell.box("diff", left, bottom, left + 700, bottom + height)
        cell.box("poly", left + 275, bottom - 130, left + 425, bottom + height + 130)
        left += 1000


@pytest.mark.parametrize("heights", [(415, 420), (420, 415)])
@pytest.mark.parametrize("bottom, device", [(600, "nfet_01v8"), (3200, "pfet_01v8")])
def test_narrow_gate_in_layout(heights, bottom, device, tmp_path):
    cell = frame(5)
    draw_gates(cell, heights, bottom)
    problems = [str(problem) for problem in run(cell, tmp_path)]
    assert len(problems) == 1
    assert re.fullmatch(rf"devices: gate at .* is 0\.415 um wide, under the 0\.420 um of {device}", problems[0])


def test_wide_gates_in_layout(tmp_path):
    cell = frame(5)
    draw_gates(cell, (420, 1300), 600)
    assert run(cell, tmp_path) == []


# KEEPERS

@pytest.mark.parametrize("cdl, passes", [
    ("keeper_l150.cdl", False), ("keeper_l175.cdl", False), ("keeper_l180.cdl", True),
    ("keeper_l500.cdl", True), ("keeper_l505.cdl", False), ("continued.cdl", False)])
def test_keeper_length(cdl, passes, tmp_path):
    problems = run(frame(), tmp_path, cdl)
    assert (problems == []) is passes
    if not passes:
        assert checks(problems) == ["keepers"]
        assert "is outside 0.180 to 0.500 um" in str(problems[0])


@pytest.mark.parametrize("cdl, short", [("keepers_short_first.cdl", "XK1"), ("keepers_short_last.cdl", "XK2")])
def test_keeper_pair(cdl, short, tmp_path):
    problems = [str(problem) for problem in run(frame(), tmp_path, cdl)]
    assert problems == [f"keepers: {short} (keeper): l = 0.150 um is outside 0.180 to 0.500 um"]


# CANNOT RUN

@pytest.mark.parametrize("cdl, message", [
    ("no_width.cdl", "XN1 has no w="),
    ("bad_width.cdl", "'0.42u' is not a length in um"),
    ("three_nets.cdl", "XN1 has 3 nets"),
    ("foreign_model.cdl", "sky130_fd_pr__special_nfet_01v8, which is no device of the table"),
    ("stray_line.cdl", "cannot read the line 'C1 VGND VPWR 1f'"),
    ("role_word.cdl", "unknown role 'latch'"),
    ("role_instance.cdl", "names XK2, which is no device of template_case"),
    ("no_ends.cdl", "has no .ENDS"),
    ("absent.cdl", "cannot read the CDL"),
])
def test_cdl_cannot_run(cdl, message, tmp_path):
    gds = frame().write(tmp_path / "case.gds")
    with pytest.raises(TemplateError, match=re.escape(message)):
        check(gds, CASES / cdl, NAME)


def test_missing_subckt_cannot_run(tmp_path):
    cell = Frame("other_case", 2)
    cell.body_labels()
    with pytest.raises(TemplateError, match=r"no \.SUBCKT other_case"):
        run(cell, tmp_path)


@pytest.mark.parametrize("gds, message", [
    (CASES / "absent.gds", "cannot read the layout"),
    (ROOT / "tests" / "cases" / "cdl" / "garbled.gds.txt", "not a GDS stream"),
])
def test_layout_cannot_run(gds, message):
    with pytest.raises(TemplateError, match=message):
        check(gds, CASES / "frame.cdl", NAME)


def test_truncated_gds_cannot_run(tmp_path):
    gds = frame().write(tmp_path / "case.gds")
    gds.write_bytes(gds.read_bytes()[:100])
    with pytest.raises(TemplateError, match="cannot read the layout"):
        check(gds, CASES / "frame.cdl", NAME)


def test_missing_cell_cannot_run(tmp_path):
    gds = Frame("other_case", 2).write(tmp_path / "case.gds")
    with pytest.raises(TemplateError, match=f"no cell {NAME}"):
        check(gds, CASES / "frame.cdl", NAME)


def test_missing_table_key_cannot_run(tmp_path):
    table = copy.copy(tech())
    table.template = {key: value for key, value in tech().template.items() if key != "nwell_edge"}
    gds = frame().write(tmp_path / "case.gds")
    with pytest.raises(TemplateError, match="the table has no key 'nwell_edge'"):
        check(gds, CASES / "frame.cdl", NAME, t=table)


# COMMAND

def test_command_exit_codes(tmp_path, capsys):
    good = frame().write(tmp_path / "good" / f"{NAME}.gds")
    cell = frame()
    redraw(cell, "nwell", (-190, 2725, cell.width + 190, cell.height + 190))
    bad = cell.write(tmp_path / "bad" / f"{NAME}.gds")
    arguments = ["--cdl", str(CASES / "frame.cdl"), "--cell", NAME]

    assert template.main(["--gds", str(good)] + arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{NAME} {name}: pass" for name in template.CHECKS]

    assert template.main(["--gds", str(bad)] + arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(template.CHECKS)
    assert lines[2].startswith(f"{NAME} nwell: fail, lowest edge inside the outline at y = 2.725 um")

    assert template.main(["--gds", str(tmp_path / "absent.gds")] + arguments) == 2
    assert "cannot read the layout" in capsys.readouterr().err
