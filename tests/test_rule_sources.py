import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from jotal import tech
from jotal.checks import rule_sources

CASES = ROOT / "tests" / "cases" / "rule_sources"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
MAGIC = KIT / "magic" / "sky130A.tech"
DECK = KIT / "klayout" / "drc" / "sky130A_mr.drc"
OWN = CASES / "own.drc"


# HELPERS

def table_with(tmp_path, name, **changes):
    """A copy of the real table with keys of one row replaced."""
    text = tech.TABLE.read_text()
    head, marker, rest = text.partition(f'name = "{name}"\n')
    assert marker, name
    row, gap, tail = rest.partition("\n\n")
    for key, value in changes.items():
        literal = f"'{value}'" if isinstance(value, str) else str(value)
        row, count = re.subn(rf"^{key} = .*$", lambda _: f"{key} = {literal}", row, flags=re.M)
        if not count:
            row += f"\n{key} = {literal}"
    path = tmp_path / "jotal.toml"
    path.write_text(head + marker + row + gap + tail)
    return path


def edited(tmp_path, source, old, new, count=1):
    """A copy of a kit file with one pattern replaced exactly count times."""
    text, found = re.subn(old, new, source.read_text())
    assert found == count, f"{old} found {found} times in {source}"
    path = tmp_path / source.name
    path.write_text(text)
    return path


def result(results, name):
    return next((ok, text) for rule, ok, text in results if rule == name)


def failures(results):
    return {rule: text for rule, ok, text in results if not ok}


LICON_2_MAGIC = r'170( touching_\w+ \\\n\s*"Diffusion contact spacing < %d \(licon\.2\)")'
LICON_2_DECK = r"licon_peri\.space\(0\.17,"


# REAL SOURCES

def test_real_table_agrees_with_kit_and_own_deck():
    # Runs on the kit installed at $PDK_ROOT and on tech/jotal_extra.drc.
    assert MAGIC.is_file() and DECK.is_file(), f"kit not found under {KIT}"
    results = rule_sources.compare(tech.TABLE, MAGIC, DECK, rule_sources.OWN_DECK)
    assert failures(results) == {}
    assert {rule for rule, _, _ in results} == set(tech.RULES)


def test_real_table_agrees_with_stand_in_deck():
    assert failures(rule_sources.compare(tech.TABLE, MAGIC, DECK, OWN)) == {}


def test_main_exit_codes(tmp_path, capsys):
    assert rule_sources.main(["--own", str(OWN)]) == 0
    assert "licon.12   5.700" in capsys.readouterr().out

    table = table_with(tmp_path, "licon.2", value=0.165)
    assert rule_sources.main(["--table", str(table), "--own", str(OWN)]) == 1
    assert f"1 of {len(tech.RULES)} disagree: licon.2" in capsys.readouterr().out

    assert rule_sources.main(["--magic", str(tmp_path / "none.tech"), "--own", str(OWN)]) == 2
    assert "cannot read the Magic tech file" in capsys.readouterr().err


# VALUES

def test_table_past_magic(tmp_path):
    table = table_with(tmp_path, "licon.2", value=0.165)
    deck = edited(tmp_path, DECK, LICON_2_DECK, "licon_peri.space(0.165,")
    text = failures(rule_sources.compare(table, MAGIC, deck, OWN))["licon.2"]
    assert text.endswith("magic has 0.170")


def test_table_past_deck(tmp_path):
    table = table_with(tmp_path, "licon.2", value=0.165)
    magic = edited(tmp_path, MAGIC, LICON_2_MAGIC, r"165\1", count=3)
    text = failures(rule_sources.compare(table, magic, DECK, OWN))["licon.2"]
    assert text.endswith("kit deck has 0.170")


def test_area_rule_in_nm2(tmp_path):
    table = table_with(tmp_path, "li.6", value=0.0562)
    text = failures(rule_sources.compare(table, MAGIC, DECK, OWN))["li.6"]
    assert "magic has 0.0561" in text and "kit deck has 0.0561" in text


def test_unreadable_deck_limit(tmp_path):
    deck = edited(tmp_path, DECK, r'licon\.width\(0\.17, euclidian\)\.output\("licon\.3", "licon\.3: min\. licon width : 0\.17um"\)',
                  'licon.width(LICON_WIDTH, euclidian).output("licon.3", "licon.3: min. licon width")')
    text = failures(rule_sources.compare(tech.TABLE, MAGIC, deck, OWN))["licon.1"]
    assert "has no limit to read" in text


# PLACES

def test_deck_output_missing(tmp_path):
    table = table_with(tmp_path, "licon.13", klayout="licon.99")
    text = failures(rule_sources.compare(table, MAGIC, DECK, OWN))["licon.13"]
    assert "kit deck has no output licon.99" in text


def test_none_where_deck_has_output(tmp_path):
    table = table_with(tmp_path, "licon.2", klayout="none: said to be missing")
    text = failures(rule_sources.compare(table, MAGIC, DECK, OWN))["licon.2"]
    assert "has output licon.2 although the row says none" in text


def test_none_where_magic_has_tag(tmp_path):
    table = table_with(tmp_path, "licon.14", magic="none: said to be missing")
    text = failures(rule_sources.compare(table, MAGIC, DECK, OWN))["licon.14"]
    assert "tagged (licon.14) although the row says none" in text


def test_none_tag_is_exact(tmp_path):
    # Magic tags licon.11a's message "(licon.11)", which is not a licon.11a tag.
    table = table_with(tmp_path, "licon.11a", magic="none: tagged licon.11 only")
    ok, text = result(rule_sources.compare(table, MAGIC, DECK, OWN), "licon.11a")
    assert ok, text


def test_sum_tag_is_not_the_rule(tmp_path):
    # Magic checks licon.14 only as "(licon.14 + psdm.5a)" in this copy.
    magic = edited(tmp_path, MAGIC, r"\(licon\.14\)", "(licon.14 + psdm.5a)")
    table = table_with(tmp_path, "licon.14", magic="none: only as a sum with psdm.5a")
    ok, text = result(rule_sources.compare(table, magic, DECK, OWN), "licon.14")
    assert ok, text


def test_magic_message_missing(tmp_path):
    table = table_with(tmp_path, "licon.5a", magic='drc "Diffusion overlap of contact < %d (licon.5a)"')
    text = failures(rule_sources.compare(table, MAGIC, DECK, OWN))["licon.5a"]
    assert 'magic has no drc message "Diffusion overlap of contact < %d (licon.5a)"' in text


def test_unknown_cifoutput_claim(tmp_path):
    table = table_with(tmp_path, "licon.15", magic="cifoutput NSDM: grow 100 round poly contacts")
    text = failures(rule_sources.compare(table, MAGIC, DECK, OWN))["licon.15"]
    assert "no known cifoutput step for licon.15 on layer NSDM" in text


def test_cifoutput_value_past_magic(tmp_path):
    magic = edited(tmp_path, MAGIC, r"(templayer diffcutarea .*\n\s*grow) 90", r"\g<1> 80")
    text = failures(rule_sources.compare(tech.TABLE, magic, DECK, OWN))["licon.13"]
    assert text.endswith("magic has 0.080")


def test_npc_without_diff_cut(tmp_path):
    magic = edited(tmp_path, MAGIC, r"\n\s*and-not diffcutarea", "")
    text = failures(rule_sources.compare(tech.TABLE, magic, DECK, OWN))["licon.13"]
    assert "no 'and-not diffcutarea'" in text


@pytest.mark.parametrize("key, value", [
    ("magic", "drc N-diffusion contact width < %d (licon.1)"),
    ("magic", "cifoutput: grow 100"),
    ("magic", "none"),
    ("klayout", "licon 3"),
    ("klayout", "none"),
    ("own", "licon.1 and licon.2"),
])
def test_unparsable_place(tmp_path, key, value):
    table = table_with(tmp_path, "licon.1", **{key: value})
    with pytest.raises(rule_sources.RuleSourceError, match=f"rule licon.1: {key} place"):
        rule_sources.compare(table, MAGIC, DECK, OWN)


# OWN DECK

def test_own_limit_off(tmp_path):
    text = failures(rule_sources.compare(tech.TABLE, MAGIC, DECK, CASES / "own_off.drc"))["licon.12"]
    assert "own deck LICON_12_MAX = 5.705" in text


def test_own_limit_missing(tmp_path):
    own = edited(tmp_path, OWN, r"LICON_15_ENCLOSURE = 0\.100  # licon\.15\n", "")
    text = failures(rule_sources.compare(tech.TABLE, MAGIC, DECK, own))["licon.15"]
    assert "own deck has no limit line for licon.15" in text


def test_own_limits_name_no_rule():
    found = failures(rule_sources.compare(tech.TABLE, MAGIC, DECK, CASES / "own_stray.drc"))
    assert set(found) == {"licon.99", "GRID"}


def test_own_output_missing(tmp_path):
    table = table_with(tmp_path, "licon.14", own="licon.14")
    text = failures(rule_sources.compare(table, MAGIC, DECK, OWN))["licon.14"]
    assert "own deck has no output licon.14" in text


def test_own_none_where_own_deck_has_output(tmp_path):
    table = table_with(tmp_path, "licon.16", own="none")
    text = failures(rule_sources.compare(table, MAGIC, DECK, OWN))["licon.16"]
    assert "own deck has output licon.16 although the row says none" in text


# CANNOT RUN

@pytest.mark.parametrize("case, message", [
    ("no_drc.tech", "no drc section"),
    ("no_cifoutput.tech", "no cifoutput section"),
])
def test_garbled_tech_file(case, message):
    with pytest.raises(rule_sources.RuleSourceError, match=message):
        rule_sources.compare(tech.TABLE, CASES / case, DECK, OWN)


@pytest.mark.parametrize("which", ["magic", "klayout", "own"])
def test_missing_file(tmp_path, which):
    paths = {"magic": MAGIC, "klayout": DECK, "own": OWN, which: tmp_path / "missing"}
    with pytest.raises(rule_sources.RuleSourceError, match="cannot read"):
        rule_sources.compare(tech.TABLE, paths["magic"], paths["klayout"], paths["own"])


def test_garbled_table():
    with pytest.raises(rule_sources.RuleSourceError, match="not a valid table"):
        rule_sources.compare(ROOT / "tests" / "cases" / "tech" / "garbled.toml", MAGIC, DECK, OWN)
