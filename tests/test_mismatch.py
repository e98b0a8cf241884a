import csv
import io
import json
import re
import shutil
import statistics
import tomllib

import pytest

from conftest import KEPT_LOG, ROOT
from jotal.study import mismatch

CASES = ROOT / "tests" / "cases" / "mismatch"
FIXTURES = ROOT / "tests" / "fixtures" / "mismatch"
REPORT = FIXTURES / "report.json"
VALUES = FIXTURES / "values.csv"
LOG = (FIXTURES / "tt_sample_27" / KEPT_LOG).read_text()
DECK = (FIXTURES / "tt_sample_27" / "run.sp").read_text()


def copies(n):
    """Margins and windows of the four copies in sample n, in ps, rising with n."""
    margins = {"1_f": 150.0 + n, "0_f": 100.0 + n, "1_s": 1380.0 + n, "0_s": 1430.0 + n}
    windows = {"1_f": 255.0 + n, "0_f": 240.0 + n, "1_s": 1490.0 + n, "0_s": 1560.0 + n}
    return margins, windows


def set_figure(text, name, value):
    text, count = re.subn(rf"(?m)^dfftspc_4_{name}_ps = .*$", f"dfftspc_4_{name}_ps = {value:g}", text)
    assert count == 1
    return text


def write_run(folder, change=None, count=mismatch.SAMPLES, change_values=None, change_report=None):
    """A signoff run of count samples from the sample 27 templates, and its report.json."""
    spec = folder / "spec"
    listed = {}
    widths = []
    for n in range(1, count + 1):
        margins, windows = copies(n)
        if change:
            change(n, margins, windows)
        log = LOG
        for copy in mismatch.COPIES:
            log = set_figure(log, f"margin_{copy}", margins[copy])
            log = set_figure(log, f"window_{copy}", windows[copy])
        log = set_figure(log, "capture_margin", min(margins.values()))
        log = set_figure(log, "pulse_width", min(windows.values()))
        sample = spec / "margins" / f"tt_sample_{n}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(log)
        (sample / "run.sp").write_text(DECK.replace(".option seed=27", f".option seed={n}"))
        listed[n] = float(f"{min(margins.values()):g}")
        widths.append(float(f"{min(windows.values()):g}"))

    # VALUES.CSV
    if change_values:
        change_values(listed)
    rows = [row for row in csv.reader(io.StringIO(VALUES.read_text()))
            if row[0] not in ("dfftspc_4_capture_margin", "dfftspc_4_pulse_width")]
    rows += [["dfftspc_4_capture_margin", f"tt sample {n}", f"{value:g}", "ps", "layout"]
             for n, value in listed.items()]
    rows.append(["dfftspc_4_pulse_width", f"tt, sigma/mean of {count} samples",
                 repr(statistics.stdev(widths) / statistics.mean(widths)), "", "layout"])
    with open(spec / "values.csv", "w", newline="") as file:
        csv.writer(file, lineterminator="\n").writerows(rows)

    # REPORT.JSON
    text = REPORT.read_text().replace("; 50 values from", f"; {count} values from")
    text = text.replace("sigma/mean of 50 samples", f"sigma/mean of {count} samples")
    report = json.loads(text)
    if change_report:
        change_report(report["checks"]["spec"])
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


def dfftspc_4(report):
    flops = {flop.name: flop for flop in mismatch.study(report)}
    return flops["dfftspc_4"]


def run(report, out, capsys):
    code = mismatch.main([str(report), str(out)])
    return code, capsys.readouterr().err


# REPORT

def test_run_report(tmp_path, capsys):
    report = write_run(tmp_path)
    out = tmp_path / "mismatch.md"
    assert mismatch.main([str(report), str(out), "--commit", "257af6d"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"Written by `python3 -m jotal.study.mismatch {report} {out}` from {report}."
    assert lines[1] == "The signoff run was of commit 257af6d."
    assert "| dfftspc_4_capture_margin | pass | 97.401 ps (at least 0) at tt sample 27; 50 values from 97.401 to 126.27 |" \
        in lines
    assert "| dfftspc_4_pulse_width | met (stretch) | 0.01725081 (at most 0.05) at tt, sigma/mean of 50 samples |" \
        in lines
    assert "| Samples | 50 | |" in lines
    assert "| Least capture margin | 101 ps | 1 |" in lines
    assert "| Least window width | 241 ps | 1 |" in lines
    assert "| Capture margin mean | 125.50 ps | |" in lines
    assert "No sample failed." in lines
    assert "- jotal_dffpl_4: the margins bench and jotal_dffpl_4 are not built yet" in lines
    assert "dfrtspc_4" not in out.read_text()
    assert "least capture margin 101 ps (seed 1), 0 failing" in capsys.readouterr().out


@pytest.mark.parametrize("margin, fails", [(-0.001, True), (0.001, False)])
def test_failing_sample_is_below_zero(tmp_path, margin, fails):
    def change(n, margins, windows):
        if n == 17:
            margins["1_s"] = margin

    report = write_run(tmp_path, change)
    out = tmp_path / "mismatch.md"
    assert mismatch.main([str(report), str(out)]) == 0
    lines = out.read_text().splitlines()
    assert ("| 17 | -0.001 | 167 | 117 | -0.001 | 1447 |" in lines) == fails
    assert ("No sample failed." in lines) == (not fails)
    assert [sample.seed for sample in dfftspc_4(report).failing] == ([17] if fails else [])


@pytest.mark.parametrize("first, last, seed", [(90.0, 91.0, 1), (91.0, 90.0, 50)])
def test_least_margin(tmp_path, first, last, seed):
    def change(n, margins, windows):
        margins["0_s"] = {1: first, 50: last}.get(n, margins["0_s"])

    assert dfftspc_4(write_run(tmp_path, change)).least("capture_margin") == (90.0, [seed])


@pytest.mark.parametrize("first, last, seed", [(200.0, 201.0, 1), (201.0, 200.0, 50)])
def test_least_window_width(tmp_path, first, last, seed):
    def change(n, margins, windows):
        windows["1_s"] = {1: first, 50: last}.get(n, windows["1_s"])

    assert dfftspc_4(write_run(tmp_path, change)).least("pulse_width") == (200.0, [seed])


# REFUSED

@pytest.mark.parametrize("case, message", [
    ("no_spec.json", "no spec check with items"),
    ("garbled.json", "not JSON"),
    ("absent.json", "absent.json: cannot read"),
])
def test_report_file_refused(tmp_path, capsys, case, message):
    code, error = run(CASES / case, tmp_path / "mismatch.md", capsys)
    assert code == 1
    assert error.startswith("mismatch: FAIL: ") and message in error and error.count("\n") == 1
    assert not (tmp_path / "mismatch.md").exists()


def drop_width_row(spec):
    spec["notes"] = [note for note in spec["notes"] if "dfftspc_4_pulse_width" not in note]


def drop_flops(spec):
    spec["items"] = [item for item in spec["items"] if not item["name"].endswith("_capture_margin")]
    spec["notes"] = []


@pytest.mark.parametrize("change, message", [
    (drop_width_row, "the spec check has no row dfftspc_4_pulse_width"),
    (drop_flops, "no capture_margin or pulse_width row of any flop"),
])
def test_report_rows_refused(tmp_path, capsys, change, message):
    code, error = run(write_run(tmp_path, change_report=change), tmp_path / "mismatch.md", capsys)
    assert code == 1 and message in error


def test_missing_log(tmp_path, capsys):
    report = write_run(tmp_path)
    (tmp_path / "spec" / "margins" / "tt_sample_33" / "run.log").unlink()
    code, error = run(report, tmp_path / "mismatch.md", capsys)
    assert code == 1 and "tt_sample_33/run.log: cannot read" in error


@pytest.mark.parametrize("case, message", [
    ("garbled_value.txt", "line 14: '97.4o1' is not a number"),
    ("unparsed_line.txt", "line 22: cannot parse 'dfftspc_4_window_1_s_ps = 1491.92 ps'"),
])
def test_log_refused(tmp_path, capsys, case, message):
    report = write_run(tmp_path)
    shutil.copy(CASES / case, tmp_path / "spec" / "margins" / "tt_sample_12" / "run.log")
    code, error = run(report, tmp_path / "mismatch.md", capsys)
    assert code == 1 and message in error


def test_values_disagree_on_least(tmp_path, capsys):
    def change_values(listed):
        listed[5] = 50.0

    code, error = run(write_run(tmp_path, change_values=change_values), tmp_path / "mismatch.md", capsys)
    assert code == 1
    assert "the least dfftspc_4_capture_margin is 50 ps, but the sample logs give 101 ps" in error


@pytest.mark.parametrize("count", [49, 51])
def test_sample_count(tmp_path, capsys, count):
    code, error = run(write_run(tmp_path, count=count), tmp_path / "mismatch.md", capsys)
    assert code == 1 and f"ran {count} samples, not 50" in error


def test_rows_name_the_sample_count():
    rows = tomllib.loads((ROOT / "signoff" / "jotal.limits.toml").read_text())["spec"]
    rows = [row for row in rows if re.fullmatch(r"\w+_(capture_margin|pulse_width)", row["name"])]
    assert len(rows) == 6
    assert {(row["samples"], tuple(row["corners"])) for row in rows} == {(mismatch.SAMPLES, ("tt",))}
