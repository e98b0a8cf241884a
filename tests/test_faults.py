import importlib.util
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "cases" / "faults"


def fault_entries():
    with open(ROOT / "signoff" / "pcells.toml", "rb") as handle:
        return tomllib.load(handle)["fault"]


def generator(name):
    spec = importlib.util.spec_from_file_location(name, FAULTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_table_patches_are_current():
    module = generator("table_faults")
    text = (ROOT / "tech" / "jotal.toml").read_text()
    for rule, value in module.PAST.items():
        name = "table_" + rule.replace(".", "_") + ".patch"
        assert (FAULTS / name).read_text() == module.patch(rule, value, text), f"{name} is stale; run make fault-patches"


def test_code_patches_are_current():
    module = generator("code_faults")
    for name in module.FAULTS:
        assert (FAULTS / f"{name}.patch").read_text() == module.patch(name), f"{name} is stale; run make fault-patches"


@pytest.mark.parametrize("entry", fault_entries(), ids=lambda entry: entry["name"])
def test_fault_patch_applies_and_says_so(entry):
    if "patch" not in entry:
        return
    path = ROOT / entry["patch"]
    assert path.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_rule_past_limit_has_a_fault():
    names = {entry["name"] for entry in fault_entries()}
    for rule in ("1", "2", "5a", "5c", "7", "8", "8a", "11", "11a", "14", "15", "12", "13", "16", "17"):
        assert any(name.startswith(f"licon_{rule}_") for name in names), f"no fault for licon.{rule}"
