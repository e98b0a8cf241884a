import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT
from jotal.frame import Frame, FrameError
from jotal.layers import layer
from jotal.tech import tech


def build(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    frame = module.build()
    frame.cell.flatten(-1, True)
    return frame


def region(frame, name):
    return db.Region(frame.cell.begin_shapes_rec(layer(frame.layout, name))).merged()


@pytest.fixture(scope="module")
def inverter():
    return build("jotal_inv_8")


def test_rails(inverter):
    t = tech()
    rails = region(inverter, "met1").interacting(db.Region(db.Box(0, -1, inverter.width, 1)))
    assert rails.bbox() == db.Box(0, -t["rail_width"] // 2, inverter.width, t["rail_width"] // 2)
    top = db.Region(db.Box(0, inverter.height - 1, inverter.width, inverter.height + 1))
    rails = region(inverter, "met1").interacting(top)
    assert rails.bbox() == db.Box(0, inverter.height - 480, inverter.width, inverter.height + 480)
    mcons = region(inverter, "mcon").interacting(db.Region(db.Box(0, -1, inverter.width, 1)))
    assert mcons.count() == inverter.sites


def test_nwell_and_implant_edges(inverter):
    t = tech()
    assert region(inverter, "nwell").bbox().bottom == t["nwell_edge"]
    assert region(inverter, "nsdm").bbox().top == t["implant_edge"]
    assert region(inverter, "psdm").bbox().bottom == t["implant_edge"]
    assert region(inverter, "nwell").bbox().top == inverter.height + t["well_overhang"]


def test_marker_and_outline(inverter):
    outline = db.Box(0, 0, inverter.width, inverter.height)
    assert region(inverter, "prBoundary").bbox() == outline
    assert region(inverter, "areaid.sc").bbox() == outline
    assert inverter.width % tech()["site_width"] == 0


def test_tap_keeps_row_implant_at_rails():
    tap = build("jotal_tap")
    t = tech()
    nsdm, psdm = region(tap, "nsdm"), region(tap, "psdm")
    bottom = db.Region(db.Box(0, -t["well_overhang"], tap.width, 0))
    assert (bottom - nsdm).is_empty()
    assert (db.Region(db.Box(0, t["implant_edge"], tap.width, t["implant_edge"] + 1)) - psdm).is_empty()


def test_pin_on_grid_is_kept():
    frame = Frame("grid_case", 2)
    frame.pin("A", 145, 1000, 315, 1170)
    assert frame.pins == ["A"]


@pytest.mark.parametrize("left, right", [(146, 316), (300, 470), (144, 314)])
def test_pin_off_grid_refused(left, right):
    frame = Frame("grid_case", 2)
    with pytest.raises(FrameError, match="covers no site-grid x"):
        frame.pin("A", left, 1000, right, 1170)


def test_pin_too_short_refused():
    with pytest.raises(FrameError, match="under the pin width"):
        Frame("grid_case", 2).pin("A", 145, 1000, 315, 1165)


def test_sites_must_be_whole():
    with pytest.raises(FrameError, match="sites"):
        Frame("grid_case", 0)
