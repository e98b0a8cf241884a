import os
import shutil
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from jotal.layers import layer
from jotal.pcells.via_stack import ViaStack, ViaStackError, via_stack_geometry

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"

# Cut rules in nm, written out from the SKY130 rules rather than read from the table:
#   licon 0.170 square at 0.170 (licon.1, licon.2)
#     diff:  0.080 on the ends (li.5 over licon.5c 0.060), 0.040 across (licon.5a)
#     tap:   0.120 on the ends (licon.7), 0.040 across (licon.5a)
#     poly:  0.080 on the ends (licon.8a and li.5), 0.050 across (licon.8)
#   mcon 0.170 square at 0.190 (ct.1, ct.2), 0.060 on the ends (m1.5), 0.030 across (m1.4)
#   via 0.150 square at 0.170 (via.1a, via.2), 0.085 on the ends (via.5a, m2.5), 0.055 across (via.4a, m2.4)
# Along a side of length L, n = floor((L - 2 * end - size) / (size + space)) + 1.
CASES = {
    "licon_diff": ("diff", "li1", "licon1", 170, 170, 80, 40),
    "licon_tap": ("tap", "li1", "licon1", 170, 170, 120, 40),
    "licon_poly": ("poly", "li1", "licon1", 170, 170, 80, 50),
    "mcon": ("li1", "met1", "mcon", 170, 190, 60, 30),
    "via": ("met1", "met2", "via", 150, 170, 85, 55),
}


def hand_count(length, size, space, enclosure):
    return max(0, (length - 2 * enclosure - size) // (size + space) + 1)


def grid(cuts):
    """Distinct columns and rows of a cut array."""
    return len({box.left for box in cuts}), len({box.bottom for box in cuts})


def enclosure(outer, cut):
    return (min(cut.left - outer.left, outer.right - cut.right),
            min(cut.bottom - outer.bottom, outer.top - cut.top))


# CUT COUNTS

@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("count", [2, 3])
@pytest.mark.parametrize("tall", [False, True], ids=["wide", "tall"])
def test_cut_count_at_each_limit(case, count, tall):
    bottom, top, cut, size, space, end, across = CASES[case]
    long_enough = 2 * end + size + (count - 1) * (size + space)
    short_enough = 2 * across + size + (size + space)
    for long in (long_enough, long_enough - 5):
        for short in (short_enough, short_enough - 5):
            width, height = (short, long) if tall else (long, short)
            shapes = via_stack_geometry(bottom, top, width / 1000, height / 1000)
            along = hand_count(long, size, space, end)
            beside = hand_count(short, size, space, across)
            assert grid(shapes[cut]) == ((beside, along) if tall else (along, beside)), (width, height)
            assert along == (count if long == long_enough else count - 1)
            assert beside == (2 if short == short_enough else 1)

            ends = (across, end) if tall else (end, across)
            for name in (bottom, top):
                for box in shapes[cut]:
                    x, y = enclosure(shapes[name][0], box)
                    assert x >= ends[0] and y >= ends[1], (name, box)


def test_square_uses_the_end_enclosure_in_x():
    shapes = via_stack_geometry("met1", "met2", 0.32, 0.32)
    assert enclosure(shapes["met2"][0], shapes["via"][0]) == (85, 85)
    shapes = via_stack_geometry("met1", "met2", 0.64, 0.64)
    assert grid(shapes["via"]) == (2, 2)
    assert enclosure(shapes["met1"][0], shapes["via"][0])[0] == 85


def test_full_stack_fills_every_cut_layer():
    shapes = via_stack_geometry("poly", "met2", 1.015, 0.585)
    assert grid(shapes["licon1"]) == (hand_count(1015, 170, 170, 80), hand_count(585, 170, 170, 50))
    assert grid(shapes["mcon"]) == (hand_count(1015, 170, 190, 60), hand_count(585, 170, 190, 30))
    assert grid(shapes["via"]) == (hand_count(1015, 150, 170, 85), hand_count(585, 150, 170, 55))
    npc = shapes["npc"][0]
    for box in shapes["licon1"]:
        assert min(*enclosure(npc, box)) >= 100   # licon.15
    assert "npc" not in via_stack_geometry("diff", "met2", 1.015, 0.585)


def test_odd_size_stays_on_grid():
    shapes = via_stack_geometry("li1", "met2", 0.965, 0.585)
    for boxes in shapes.values():
        for box in boxes:
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), box
    assert shapes["met2"][0].width() == 965


# REFUSALS

@pytest.mark.parametrize("size", [(0.315, 0.26), (0.26, 0.315), (0.32, 0.255)])
def test_size_without_a_via_is_refused(size):
    with pytest.raises(ViaStackError, match="holds no via between met1 and met2"):
        via_stack_geometry("li1", "met2", *size)


@pytest.mark.parametrize("size", [(0.322, 0.26), (0.32, 0.2605)])
def test_off_grid_size_is_refused(size):
    with pytest.raises(ViaStackError, match="grid|whole number of nm"):
        via_stack_geometry("li1", "met2", *size)


@pytest.mark.parametrize("size", [(-0.32, 0.26), ("0.32", 0.26), (None, 0.26)])
def test_garbled_size_is_refused(size):
    with pytest.raises(ViaStackError):
        via_stack_geometry("li1", "met2", *size)


@pytest.mark.parametrize("layers", [("met1", "li1"), ("met1", "met1"), ("li1", "li1")])
def test_top_not_above_bottom_is_refused(layers):
    with pytest.raises(ViaStackError, match="is not above"):
        via_stack_geometry(*layers, 0.64, 0.64)


@pytest.mark.parametrize("layers", [("met2", "met2"), ("li1", "met3"), ("", "met1")])
def test_unknown_layer_is_refused(layers):
    with pytest.raises(ViaStackError, match="must be one of"):
        via_stack_geometry(*layers, 0.64, 0.64)


# KIT DECK

def kit_drc(gds, report):
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert DECK.is_file(), f"no kit deck at {DECK}"
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
                          "-rd", "feol=true", "-rd", "beol=true"], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    root = ET.parse(report).getroot()
    categories = {category.findtext("name", "").strip("'") for category in root.iter("category")}
    assert {"via.2", "via.5a", "m2.4", "m2.5", "m1.5", "ct.2"} <= categories, "the BEOL checks did not run"
    return [(item.findtext("category"), item.findtext("values/value")) for item in root.find("items")]


@pytest.mark.parametrize("size", [(0.32, 0.26), (0.585, 1.015)], ids=["smallest", "tall"])
def test_li1_to_met2_is_clean_in_kit_deck(size, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.register_pcell("via_stack", ViaStack())
    top = layout.create_cell("TOP")
    stack = layout.create_cell("via_stack", {"bottom": "li1", "top": "met2", "width": size[0], "height": size[1]})
    top.insert(db.CellInstArray(stack.cell_index(), db.Trans()))
    for name, boxes in via_stack_geometry("li1", "met2", *size).items():
        drawn = [shape.box for shape in stack.shapes(layer(layout, name)).each()]
        assert sorted(map(str, drawn)) == sorted(map(str, boxes)), name
    gds = tmp_path / "via_stack.gds"
    layout.write(str(gds))
    assert kit_drc(gds, tmp_path / "via_stack.lyrdb") == []
