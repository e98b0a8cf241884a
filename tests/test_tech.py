import copy
import tomllib

import pytest

from conftest import ROOT
from jotal import tech

CASES = ROOT / "tests" / "cases" / "tech"


@pytest.fixture
def data():
    with open(tech.TABLE, "rb") as handle:
        return tomllib.load(handle)


def rule(data, name):
    return next(row for row in data["rule"] if row["name"] == name)


def test_table_loads_in_nm():
    table = tech.load()
    assert table["licon.1"] == 170
    assert table["licon.12"] == 5700
    assert table["li.6"] == 56100
    assert table["height"] == 5440
    assert table.rules["licon.16"].value is None


def test_missing_rule_row(data):
    data["rule"] = [row for row in data["rule"] if row["name"] != "licon.5a"]
    with pytest.raises(tech.TableError, match="missing rule rows licon.5a"):
        tech.Tech(data)


def test_missing_template_key(data):
    del data["template"]["nwell_edge"]
    with pytest.raises(tech.TableError, match="missing key nwell_edge"):
        tech.Tech(data)


@pytest.mark.parametrize("value", ["0.17x", "", True, -0.17, 0.1705])
def test_garbled_value(data, value):
    rule(data, "licon.2")["value"] = value
    with pytest.raises(tech.TableError, match="licon.2"):
        tech.Tech(data)


def test_bare_rule_needs_word_rule(data):
    rule(data, "licon.16")["value"] = 1.0
    with pytest.raises(tech.TableError, match="licon.16"):
        tech.Tech(data)


def test_unknown_key_in_rule(data):
    rule(data, "licon.1")["colour"] = "red"
    with pytest.raises(tech.TableError, match="unknown key colour"):
        tech.Tech(data)


def test_unknown_top_key(data):
    data["extra"] = {}
    with pytest.raises(tech.TableError, match="unknown key extra"):
        tech.Tech(data)


def test_unknown_rule_name(data):
    extra = copy.deepcopy(rule(data, "licon.1"))
    extra["name"] = "licon.99"
    data["rule"].append(extra)
    with pytest.raises(tech.TableError, match="unknown rule licon.99"):
        tech.Tech(data)


def test_duplicate_rule(data):
    data["rule"].append(copy.deepcopy(rule(data, "licon.1")))
    with pytest.raises(tech.TableError, match="given twice"):
        tech.Tech(data)


def test_missing_place(data):
    rule(data, "licon.14")["magic"] = " "
    with pytest.raises(tech.TableError, match="licon.14 has no magic"):
        tech.Tech(data)


def test_kit_nokit(data):
    data["kit"] = "nokit"
    with pytest.raises(tech.TableError, match="kit 'nokit' is not supported"):
        tech.Tech(data)


def test_kit_not_installed(data, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TableError, match="not installed"):
        tech.Tech(data)


def test_garbled_file():
    with pytest.raises(tech.TableError, match="not a valid table"):
        tech.load(CASES / "garbled.toml")


def test_missing_file(tmp_path):
    with pytest.raises(tech.TableError, match="cannot read the table"):
        tech.load(tmp_path / "absent.toml")
