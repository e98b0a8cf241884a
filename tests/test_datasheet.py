import re
import shutil

import pytest

from conftest import KEPT_LOG, ROOT, signoff_run
from jotal.views import benches, datasheet

CASES = ROOT / "tests" / "cases" / "datasheet"
SPEC = CASES / "spec"
CONFIG = "tests/cases/datasheet/signoff.toml"
TT = ROOT / "lib" / "jotal__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    path = tmp_path_factory.mktemp("benches") / "benches.csv"
    spec = signoff_run(SPEC, ROOT / "build" / "tests" / "datasheet" / "spec")
    path.write_text(benches.record(spec / "values.csv", CONFIG))
    return path


@pytest.fixture
def run(tmp_path):
    """A copy of the signoff run in tests/cases/datasheet/spec, to spoil."""
    return signoff_run(SPEC, tmp_path / "spec")


def spoil(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def liberty_row(table, slew_ns):
    """Load index and the values row nearest slew_ns of a jotal_inv_8 table, read straight from the text."""
    text = TT.read_text()
    text = text[text.index('cell ("jotal_inv_8")'):]
    text = text[text.index(table):]
    text = text[:text.index("}")]
    slews = [float(item) for item in re.search(r'index_1 \("([^"]*)"\)', text)[1].split(",")]
    loads = [float(item) for item in re.search(r'index_2 \("([^"]*)"\)', text)[1].split(",")]
    rows = re.findall(r'"([^"]*)"', text[text.index("values"):])
    row = min(range(len(slews)), key=lambda i: abs(slews[i] - slew_ns))
    return loads, [float(item) for item in rows[row].split(",")]


# RECORDER

def test_record_keeps_rows(record):
    lines = record.read_text().splitlines()
    assert re.fullmatch(r"# Recorded from build/tests/datasheet/spec/values.csv and the run logs of the flops, "
                        r"clock_slew, energy and retention benches beside it, of signoff run "
                        r"tests/cases/datasheet/signoff.toml at commit [0-9a-f]{4,} on \d{4}-\d{2}-\d{2} "
                        r"by jotal/views/benches.py", lines[0])
    values = (SPEC / "values.csv").read_text().splitlines()
    assert lines[1:1 + len(values)] == values


def test_record_adds_the_echo_lines_of_each_run(record):
    lines = record.read_text().splitlines()
    added = [line for line in lines[1:] if re.match(r"\w+\.", line)]
    echoes = [line for log in SPEC.glob(f"*/*/{KEPT_LOG}") for line in log.read_text().splitlines()
              if re.match(r"(dfftspc_4|dfxtp_4)_\w+ = ", line)]
    assert len(added) == len(echoes) == 76
    assert all(re.match(r"(flops|clock_slew|energy|retention)\.(dfftspc_4|dfxtp_4)_\w+,", line) for line in added)
    for line in [
        "flops.dfftspc_4_cq_rise_ps,tt,311.019,ps,layout",
        "flops.dfxtp_4_cq_fall_ps,ss,631.926,ps,layout",
        "flops.dfftspc_4_d_to_q_ratio,tt,0.711156,,layout",
        "clock_slew.dfxtp_4_capture,ss,1,,layout",
        "energy.dfftspc_4_energy_fj,tt,246.069,fJ,layout",
        "retention.dfftspc_4_droop_pct,tt temp=25,0.491444,%,layout",
        "retention.dfftspc_4_droop_x_pct,ss temp=125,1.16433,%,layout",
    ]:
        assert line in added
    flops = [line.split(",")[1] for line in added if line.startswith("flops.")]
    assert flops == ["tt"] * 21 + ["ss"] * 21


@pytest.mark.parametrize("line, read", [
    ("dfftspc_4_cq_rise_ps = 311.019", {"dfftspc_4_cq_rise_ps": "311.019"}),
    ("dfftspc_4_cq_rise_ps  = 311.019", {}),
    ("dfftspc_4_low       =  1.660191e+00 at=  4.188333e-09", {}),
    ("dfxtp_4_hold_rise_ps = -3.75488e+01", {"dfxtp_4_hold_rise_ps": "-3.75488e+01"}),
    ("dfxtp_40_hold_rise_ps = 1", {}),
    ("xdfftspc_4_cq_rise_ps = 1", {}),
    ("dfftspc_4_x                            1.8", {}),
])
def test_echo_lines(line, read):
    assert benches.figures(f"dfxtp_4_d_to_q_ps = 515.292\n{line}\n", "run.log") == \
        {"dfxtp_4_d_to_q_ps": "515.292", **read}


@pytest.mark.parametrize("line", [
    "dfftspc_4_cq_rise_ps = 311.0.1",
    "dfftspc_4_cq_rise_ps = nan",
    "dfftspc_4_cq_rise_ps = ",
    "dfftspc_4_cq_rise_ps=311",
    "dfftspc_4_cq_rise_ps = 311 ps",
    "dfftspc_4_cq_rise_ps = $&ps",
    "dfftspc_4_{$figure}_ps = 311",
])
def test_garbled_echo_line_fails(line):
    with pytest.raises(benches.BenchesError, match=re.escape(f"run.log:2: cannot read {line.rstrip()!r}")):
        benches.figures(f"dfxtp_4_d_to_q_ps = 515.292\n{line}\n", "run.log")


def test_figure_printed_twice_fails():
    with pytest.raises(benches.BenchesError, match="run.log:3: dfxtp_4_d_to_q_ps is printed twice"):
        benches.figures("dfxtp_4_d_to_q_ps = 515.292\nref  =  1\ndfxtp_4_d_to_q_ps = 515.292\n", "run.log")


def test_log_without_figures_fails():
    with pytest.raises(benches.BenchesError, match="run.log: no line 'name = number' of dfftspc_4 or dfxtp_4"):
        benches.figures("ref                 =  4.111019e-09\n", "run.log")


def test_spec_figures_follow_the_include():
    figures = benches.spec_figures("signoff/jotal.toml")
    assert figures["tap_rail_current"] == ("tap", "tap_rail_current_na")
    assert figures["dfftspc_4_shift_margin"] == ("flops", "dfftspc_4_shift_margin_ps")


def test_record_without_a_bench(run):
    shutil.rmtree(run / "energy")
    text = benches.record(run / "values.csv", CONFIG, ["energy"])
    assert re.search(r" and the run logs of the flops, clock_slew and retention benches beside it, .* "
                     r"by jotal/views/benches.py, without the energy bench\n", text.splitlines(keepends=True)[0])
    assert "\nenergy." not in text and "\nflops." in text


@pytest.mark.parametrize("change, without, message", [
    (lambda run: (run / "flops" / "ss" / "run.log").unlink(), [], "flops/ss: no run.log"),
    (lambda run: spoil(run / "flops" / "tt" / "run.log", "dfxtp_4_hold_fall_ps = -50.7324", "dfxtp_4_hold_fall_ps = -50.7324e"),
     [], "flops/tt/run.log:33: cannot read 'dfxtp_4_hold_fall_ps = -50.7324e'"),
    (lambda run: shutil.rmtree(run / "energy"), [], "energy: no such folder, so the energy bench was not in the run"),
    (lambda run: None, ["energy"], "energy exists, so the energy bench was in the run"),
    (lambda run: None, ["energy", "flops", "clock_slew", "retention"], "every bench is left out"),
    (lambda run: [shutil.rmtree(place) for place in (run / "clock_slew").iterdir()], [], "clock_slew: no runs"),
    (lambda run: (run / "retention" / "tt_temp_25").rename(run / "retention" / "tt_temp_85"), [],
     "retention/tt_temp_85: values.csv has no place that runs in a folder of this name"),
    (lambda run: spoil(run / "values.csv", "dfftspc_4_d_to_q_ratio,ss,0.622597,,layout\n", ""), [],
     "flops/ss/run.log prints dfftspc_4_d_to_q_ratio = 0.622597, but values.csv has no value for "
     "dfftspc_4_d_to_q_ratio at ss"),
    (lambda run: spoil(run / "values.csv", "tt,0.197069", "tt,0.197070"), [],
     "clock_slew/tt/run.log prints dfftspc_4_glitch_pct = 0.197069, but values.csv has 0.197070"),
    (lambda run: spoil(run / "energy" / "tt" / "run.log", "dfftspc_4_energy_ratio = 1.81544\n", ""), [],
     "energy/tt/run.log: the spec rows of tests/cases/datasheet/signoff.toml that read its figures give 0 netlists"),
    (lambda run: spoil(run / "values.csv", "shift_margin,tt,116.697,ps,layout", "shift_margin,tt,116.697,ps,schematic"),
     [], "flops/tt/run.log: the spec rows of tests/cases/datasheet/signoff.toml that read its figures give 2 netlists"),
])
def test_record_refuses_a_spoilt_run(run, change, without, message):
    change(run)
    with pytest.raises(benches.BenchesError, match=re.escape(message)):
        benches.record(run / "values.csv", CONFIG, without)


@pytest.mark.parametrize("case, message", [
    ("garbled_header.csv", "header is 'row,corner,value,unit,netlist'"),
    ("bad_row.csv", "bad_row.csv:2: cannot read row"),
    ("absent.csv", "cannot read"),
])
def test_record_refuses(case, message):
    with pytest.raises(benches.BenchesError, match=re.escape(message)):
        benches.record(CASES / case, CONFIG)


def test_record_command_fails_on_missing_file(tmp_path, capsys):
    assert benches.main([str(CASES / "absent.csv"), str(tmp_path / "benches.csv")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "benches.csv").exists()


def test_record_command_fails_on_missing_log(run, tmp_path, capsys):
    (run / "retention" / "ss_temp_125" / "run.log").unlink()
    assert benches.main([str(run / "values.csv"), str(tmp_path / "benches.csv"), "--config", CONFIG]) == 1
    assert "ss_temp_125: no run.log" in capsys.readouterr().err
    assert not (tmp_path / "benches.csv").exists()


# DATASHEET

def test_inverter_page(record):
    text = datasheet.page("jotal_inv_8", benches=record)
    lines = text.splitlines()
    assert lines[0] == ("<!-- Generated by jotal/views/datasheet.py from lib/, lef/ and "
                        "doc/datasheets/benches.csv; do not edit. -->")
    assert lines[1] == "# jotal_inv_8"
    assert "| Function | Y = !A |" in lines
    assert "| Area | 12.512 um2 |" in lines
    assert TT.read_text().splitlines()[0] in text

    loads, rise = liberty_row("cell_rise", 0.05)
    middle = len(loads) // 2
    load = f"{round(loads[middle] * 1e3, 4):g}"
    assert any(line.startswith(f"| tt | A to Y | {load} | {rise[middle] * 1e3:.1f} |") for line in lines)

    capacitance = float(re.search(r"\bcapacitance : ([0-9.]+);", TT.read_text())[1])
    assert re.search(rf"^\| A \| input \| signal \| {capacitance * 1e3:.2f} \|", text, re.M)


def test_tap_page(record):
    text = datasheet.page("jotal_tap", benches=record)
    assert "| Function | none, well tap |" in text
    assert "| Width | 0.460 um |" in text
    assert "| tap_rail_current | tt | 0.25 | nA | layout |" in text
    assert "Rise delay" not in text


def test_rows_of_other_cells_are_left_out(record):
    text = datasheet.page("jotal_inv_8", benches=record)
    assert "| inv_8_delay_ratio | tt | 0.5 |" in text
    assert "inv_16_delay_ratio" not in text
    assert "tap_rail_current" not in text


def test_flop_page_sets_benches_beside_the_kit(record):
    lines = datasheet.page("jotal_dfftspc_4", benches=record).splitlines()
    table = lines.index("### Benches beside sky130_fd_sc_hd__dfxtp_4")
    assert lines.index("### Specification rows") > table
    for line in [
        "| Figure | jotal_dfftspc_4 tt | dfxtp_4 tt | jotal_dfftspc_4 ss | dfxtp_4 ss |",
        "| Clock-to-Q, Q rising (ps) | 311.0 | 381.2 | 474.7 | 606.5 |",
        "| Clock-to-Q, Q falling (ps) | 288.9 | 395.8 | 417.7 | 631.9 |",
        "| Setup, D rising (ps) | -44.5 | 68.8 | -62.1 | 135.2 |",
        "| Hold, D falling (ps) | -46.8 | -50.7 | -56.0 | -65.2 |",
        "| D-to-Q (ps) | 366.5 | 515.3 | 522.6 | 839.3 |",
        "| Shift margin (ps) | 116.7 | 375.8 | 158.7 | 590.6 |",
        "| Energy per cycle (fJ) | 246.1 | 135.5 | 193.7 | 108.4 |",
        "| Captures at the largest clock slew | yes | yes | yes | yes |",
        "| Glitch at the largest clock slew (%) | 0.197 | 0.00539 | 0.170 | 0.00737 |",
        "| dfftspc_4_shift_margin | tt | 116.697 | ps | layout |",
        f"The figures are from `{benches.shown(record)}`, whose first line is `{record.read_text().splitlines()[0]}`.",
    ]:
        assert line in lines
    assert len([line for line in lines[table:] if line.startswith("| ") and " (ps) |" in line]) == 8
    assert not any("holds no figures" in line for line in lines)


def without(record, tmp_path, pattern):
    """Copy of a record less the rows that match pattern."""
    path = tmp_path / "benches.csv"
    path.write_text("".join(line for line in record.read_text().splitlines(keepends=True)
                            if not re.match(pattern, line)))
    return path


def test_flop_page_leaves_out_a_bench_that_was_not_run(record, tmp_path):
    text = datasheet.page("jotal_dfftspc_4", benches=without(record, tmp_path, r"energy\."))
    assert "| Energy per cycle" not in text
    assert "| Clock-to-Q, Q rising (ps) | 311.0 |" in text
    assert "holds no figures of the energy bench, so the table leaves them out." in text


def test_flop_page_with_no_bench_figures(record, tmp_path):
    text = datasheet.page("jotal_dfftspc_4", benches=without(record, tmp_path, r"\w+\."))
    assert "| Figure |" not in text
    assert "holds no figures of the flops, energy and clock_slew benches, so the table leaves them out." in text
    assert "| dfftspc_4_shift_margin | tt | 116.697 | ps | layout |" in text


def test_flop_page_refuses_a_bench_with_a_figure_missing(record, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no flops.dfxtp_4_cq_rise_ps at ss, though the flops bench was run"):
        datasheet.page("jotal_dfftspc_4", benches=without(record, tmp_path, r"flops\.dfxtp_4_cq_rise_ps,ss,"))


@pytest.mark.parametrize("value, shown", [(1.0, "yes"), (0.0, "no"), (0.5, None), (2.0, None), (-1.0, None)])
def test_capture_is_yes_or_no(value, shown):
    if shown:
        assert datasheet.shown_figure("capture", value, "record") == shown
    else:
        with pytest.raises(datasheet.DatasheetError, match=f"record: capture is {value:g}, not 0 or 1"):
            datasheet.shown_figure("capture", value, "record")


def test_kit_cells_have_no_benches_table(record):
    assert "Benches beside" not in datasheet.page("jotal_inv_8", benches=record)


@pytest.mark.parametrize("cell, options, message", [
    ("jotal_inv_99", {}, "jotal_inv_99 is not in lib/jotal__tt_025C_1v80.lib"),
    ("jotal_inv_8", {"liberties": ["lib/absent.lib"]}, "lib/absent.lib: cannot read the Liberty"),
    ("jotal_inv_8", {"lef_folder": "tests/cases/datasheet"}, "jotal_inv_8.lef: cannot read the LEF"),
    ("jotal_inv_8", {"benches": "tests/cases/datasheet/absent.csv"}, "absent.csv: cannot read"),
    ("jotal_inv_8", {"benches": "tests/cases/datasheet/spec/values.csv"}, "first line does not begin with '# Recorded from'"),
])
def test_page_refuses(cell, options, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        datasheet.page(cell, **options)


def test_page_command_fails_on_unknown_cell(tmp_path, capsys):
    assert datasheet.main(["jotal_inv_99", str(tmp_path / "jotal_inv_99.md")]) == 1
    assert "jotal_inv_99 is not in" in capsys.readouterr().err


def test_samples_fold_to_the_least_in_either_order():
    rows = [{"row": "dfftspc_4_capture_margin", "where": f"tt sample {seed}", "value": value, "unit": "ps",
             "netlist": "layout"} for seed, value in ((1, "5.0"), (2, "-0.5"), (3, "7.0"))]
    other = {"row": "dfftspc_4_shift_margin", "where": "tt", "value": "116.7", "unit": "ps", "netlist": "layout"}
    for ordered in (rows, rows[::-1]):
        folded = datasheet.samples_folded([other] + ordered)
        assert folded[0] == other
        assert len(folded) == 2
        assert folded[1]["value"] == "-0.5"
        assert folded[1]["where"] == "tt, least of 3 samples (seed 2)"


def test_samples_fold_to_the_greatest_where_the_row_has_only_a_max():
    rows = [{"row": "dfftspc_4_precharge_clkbuf", "where": f"ss temp=25 sample {seed}", "value": value,
             "unit": "bits", "netlist": "layout"} for seed, value in ((1, "0.0"), (2, "4.0"), (3, "3.0"))]
    for ordered in (rows, rows[::-1]):
        folded = datasheet.samples_folded(ordered, {"dfftspc_4_precharge_clkbuf"})
        assert len(folded) == 1
        assert folded[0]["value"] == "4.0"
        assert folded[0]["where"] == "ss temp=25, greatest of 3 samples (seed 2)"
        assert datasheet.samples_folded(ordered)[0]["where"] == "ss temp=25, least of 3 samples (seed 1)"


def test_upper_bounded_rows_are_those_with_a_max_and_no_min():
    greatest = datasheet.upper_bounded(datasheet.CONFIG)
    assert {"dfftspc_4_precharge_clkbuf", "dfftspc_4_retention", "tap_rail_current"} <= greatest
    assert not {"dfftspc_4_capture_margin", "dfftspc_4_shift_margin"} & greatest
