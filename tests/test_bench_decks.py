import re
import subprocess

import pytest

from conftest import ROOT

RUNS = ROOT / "build" / "signoff" / "jotal.sim.margins" / "spec" / "margins"
ECHO = re.compile(r"^(dfftspc_4_\w+) = (\S+)$", re.M)


def margins(width_ns):
    """Echoed figures of one nominal margins run at tt with the 0.1 ns copies' CLK high for width_ns."""
    command = ["signoff", "sim", "signoff/jotal.toml", "margins", "--corner", "tt", "--samples", "0",
               "--at", f"dfftspc_4_min_high_100ps={width_ns}e-9"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    logs = list(RUNS.glob("tt*/run.log"))
    assert len(logs) == 1, f"{len(logs)} run logs in {RUNS}"
    figures = {name: float(value) for name, value in ECHO.findall(logs[0].read_text())}
    assert "dfftspc_4_capture_margin_ps" in figures, result.stdout
    return figures


# Widths either side of where the 0.1 ns copies stop capturing at tt: both copies capture at
# 0.16 ns, only the copy that captures 0 at 0.15 ns, and neither at 0.12 ns.
def test_capture_just_inside_prints_a_positive_margin():
    figures = margins(0.16)
    assert figures["dfftspc_4_margin_1_f_ps"] > 0
    assert figures["dfftspc_4_margin_0_f_ps"] > 0


def test_one_failed_copy_gives_the_least_margin():
    figures = margins(0.15)
    assert figures["dfftspc_4_margin_0_f_ps"] > 0
    assert figures["dfftspc_4_margin_1_f_ps"] == pytest.approx(-figures["dfftspc_4_window_1_f_ps"])
    assert figures["dfftspc_4_capture_margin_ps"] == pytest.approx(figures["dfftspc_4_margin_1_f_ps"])


def test_failed_capture_prints_minus_the_window():
    figures = margins(0.12)
    for value in (1, 0):
        window = figures[f"dfftspc_4_window_{value}_f_ps"]
        assert window > 0
        assert figures[f"dfftspc_4_margin_{value}_f_ps"] == pytest.approx(-window)
    assert figures["dfftspc_4_capture_margin_ps"] < 0


def test_internal_clock_that_never_rises_prints_minus_the_clock_width():
    figures = margins(0.06)
    assert figures["dfftspc_4_window_1_f_ps"] == 0
    assert figures["dfftspc_4_margin_1_f_ps"] == pytest.approx(-60)
    assert figures["dfftspc_4_pulse_width_ps"] == 0
