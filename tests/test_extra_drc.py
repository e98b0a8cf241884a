import importlib.util
import re

import klayout.db as db
import pytest

from conftest import ROOT
from jotal.checks.extra_drc import DECK, ExtraDrcError, main, parse_report, run

CASES = ROOT / "tests" / "cases" / "rules"
LIMIT = re.compile(r"^([A-Z0-9_]+)\s*=\s*([0-9.]+)\s*#\s*(licon\.\w+)")


def load(name):
    spec = importlib.util.spec_from_file_location(f"rule_case_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(name, past, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name.upper())
    load(name).draw(cell, past)
    path = folder / f"{name}_{'past' if past else 'inside'}.gds"
    layout.write(str(path))
    return path


# RULE CASES

@pytest.mark.parametrize("name", ["licon_9", "licon_12", "licon_15", "licon_16"])
def test_inside_passes_and_past_is_flagged(name, tmp_path):
    inside = write(name, False, tmp_path)
    past = write(name, True, tmp_path)
    violations = run([inside, past])
    assert violations
    assert {violation.file for violation in violations} == {str(past)}
    assert {violation.rule for violation in violations} == {load(name).RULE}
    assert {violation.cell for violation in violations} == {name.upper()}


def test_command_exit_codes(tmp_path, capsys):
    assert main([str(write("licon_16", False, tmp_path))]) == 0
    assert main([str(write("licon_16", True, tmp_path))]) == 1
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert "licon.16 in LICON_16" in capsys.readouterr().out


# CHECKS THAT CANNOT RUN

def test_missing_gds(tmp_path):
    with pytest.raises(ExtraDrcError, match="cannot read the GDS"):
        run([tmp_path / "absent.gds"])


def test_garbled_gds():
    with pytest.raises(ExtraDrcError, match="klayout exited"):
        run([ROOT / "tests" / "cases" / "cdl" / "garbled.gds.txt"])


def test_klayout_not_on_path(tmp_path, monkeypatch):
    gds = write("licon_16", False, tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ExtraDrcError, match="klayout is not on PATH"):
        run([gds])


def test_garbled_report():
    with pytest.raises(ExtraDrcError, match="cannot read the report"):
        parse_report(CASES / "garbled.lyrdb")


def test_report_with_foreign_category():
    with pytest.raises(ExtraDrcError, match="unknown category 'poly.2'"):
        parse_report(CASES / "foreign_category.lyrdb")


# LIMITS

def test_limits_block():
    limits = {}
    for line in DECK.read_text().splitlines():
        match = LIMIT.match(line)
        if match:
            limits[match.group(3)] = (match.group(1), float(match.group(2)))
    assert limits == {"licon.9": ("LICON_9_SPACE", 0.110), "licon.12": ("LICON_12_MAX", 5.700),
                      "licon.15": ("LICON_15_ENCLOSURE", 0.100)}
