import klayout.db as db
import pytest

from jotal.layers import layer
from jotal.pcells import place
from jotal.pcells.fet import FetError, fet_geometry, licon_count

# licons along a strip, counted by hand: 0.060 of diff at each end and a 0.340 pitch
HAND_COUNTS = {0.42: 1, 0.62: 1, 0.63: 2, 0.97: 3, 1.00: 3, 1.31: 4, 3.01: 9, 5.39: 16}


@pytest.mark.parametrize("width, count", sorted(HAND_COUNTS.items()))
def test_licon_count(width, count):
    geometry = fet_geometry("nfet_01v8", width, 0.15, 2)
    assert [len(strip.licons) for strip in geometry.strips] == [count] * 3
    assert licon_count(round(width * 1000)) == count


@pytest.mark.parametrize("width, count", sorted(HAND_COUNTS.items()))
def test_licon_count_in_built_pcell(width, count):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    place(top, "fet", device="pfet_01v8", w=width, l=0.15, fingers=3, gate_contact="top")
    top.flatten(True)
    licons = db.Region(top.begin_shapes_rec(layer(layout, "licon1")))
    diff = db.Region(top.begin_shapes_rec(layer(layout, "diff")))
    assert licons.inside(diff).count() == 4 * count
    assert licons.outside(diff).count() == 3


def test_licon_fill_keeps_end_enclosure():
    geometry = fet_geometry("nfet_01v8", 0.63, 0.15, 1)
    licons = geometry.strips[0].licons
    assert licons[0].bottom >= 60 and 630 - licons[-1].top >= 60
    assert licons[1].bottom - licons[0].top == 170


def test_gate_spacing_inside_and_outside_marker():
    inside = fet_geometry("nfet_01v8", 0.42, 0.15, 2, inside_sc=True)
    outside = fet_geometry("nfet_01v8", 0.42, 0.15, 2, inside_sc=False)
    assert inside.strips[1].right - inside.strips[1].left == 270
    assert outside.strips[1].right - outside.strips[1].left == 280
    assert "areaid.sc" in inside.shapes and "areaid.sc" not in outside.shapes


def test_bare_strip_at_limit():
    geometry = fet_geometry("nfet_01v8", 5.70, 0.15, 2, bare=[1])
    assert geometry.strips[1].licons == []


def test_bare_strip_past_limit_refused():
    with pytest.raises(FetError, match="licon.12"):
        fet_geometry("nfet_01v8", 5.705, 0.15, 2, bare=[1])


def test_outer_strip_cannot_be_bare():
    with pytest.raises(FetError, match="inner strips"):
        fet_geometry("nfet_01v8", 1.0, 0.15, 2, bare=[0])


@pytest.mark.parametrize("arguments, message", [
    (("nfet_01v8", 0.41, 0.15, 1), "under the 0.42"),
    (("nfet_01v8", 0.42, 0.14, 1), "under the 0.15"),
    (("nfet_01v8", 0.422, 0.15, 1), "off the 5 nm grid"),
    (("nfet_01v8", 0.42, 0.15, 0), "fingers"),
    (("nokit_fet", 0.42, 0.15, 1), "unknown device"),
])
def test_refused_parameters(arguments, message):
    with pytest.raises(FetError, match=message):
        fet_geometry(*arguments)


def test_gate_contact_below_mirrors_above():
    top = fet_geometry("pfet_01v8", 1.0, 0.15, 2, gate_contact="top")
    bottom = fet_geometry("pfet_01v8", 1.0, 0.15, 2, gate_contact="bottom")
    assert top.gate_li1.bottom > 1000
    assert bottom.gate_li1.top < 0
    assert top.gate_li1.bottom - 1000 == -bottom.gate_li1.top


def test_place_raises_what_the_pcell_refused():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    with pytest.raises(FetError, match="under the 0.42"):
        place(top, "fet", device="nfet_01v8", w=0.41, l=0.15, fingers=1)
