import argparse
import csv
import math
import re
import shlex
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from jotal.study import read_text, spec_check

COMMAND = "python3 -m jotal.study.mismatch"
SAMPLES = 50
COPIES = ("1_f", "0_f", "1_s", "0_s")   # value captured, then 0.1 ns (f) or clk_slew_max (s) clock slew
COPY_TITLES = ("1, 0.1 ns", "0, 0.1 ns", "1, clk_slew_max", "0, clk_slew_max")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    status: str
    text: str
    stretch: bool = False
    pending: str = ""


@dataclass(frozen=True)
class Sample:
    where: str                # tt sample 27
    seed: int
    capture_margin: float     # ps
    pulse_width: float        # ps
    margins: tuple            # ps, in COPIES order
    windows: tuple            # ps, in COPIES order


@dataclass(frozen=True)
class Flop:
    name: str
    margin_row: Row
    width_row: Row
    samples: tuple

    def least(self, field):
        value = min(getattr(sample, field) for sample in self.samples)
        return value, sorted(sample.seed for sample in self.samples if getattr(sample, field) == value)

    def spread(self, field):
        values = [getattr(sample, field) for sample in self.samples]
        return statistics.mean(values), statistics.stdev(values)

    @property
    def failing(self):
        return sorted((sample for sample in self.samples if sample.capture_margin < 0), key=lambda sample: sample.seed)


def _read(path):
    return read_text(path, MismatchError)


def _number(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise MismatchError(f"{where}: {text!r} is not a number")
    return float(text)


# SPEC ROWS FROM THE REPORT

def read_rows(report_path):
    """Rows of the spec check by name: the judged items, and the stretch rows from its notes."""
    spec = spec_check(report_path, MismatchError)
    notes = spec.get("notes", [])
    if not isinstance(notes, list):
        raise MismatchError(f"{report_path}: the notes of the spec check are not a list")

    rows = {}
    for item in spec["items"]:
        if isinstance(item, dict) and isinstance(item.get("name"), str):
            rows[item["name"]] = Row(item["name"], str(item.get("status", "")), str(item.get("text", "")),
                                     pending=str(item.get("pending", "")))

    # A stretch row is not judged, so signoff leaves it out of the items and gives it in a note.
    for note in notes:
        found = re.fullmatch(r"stretch row (\w+), ([^:]+): (.*)", str(note), re.S)
        if found and found[1] not in rows:
            rows[found[1]] = Row(found[1], found[2], found[3], stretch=True)
    return rows


def flop_names(rows):
    names = set()
    for row in rows:
        found = re.fullmatch(r"(\w+)_(capture_margin|pulse_width)", row)
        if found:
            names.add(found[1])
    return sorted(names)


def sample_count(row, pattern):
    found = re.search(pattern, row.text)
    if not found:
        raise MismatchError(f"row {row.name} gives no sample count ({row.text!r})")
    count = int(found[1])
    if count != SAMPLES:
        raise MismatchError(f"row {row.name} ran {count} samples, not {SAMPLES}")


def not_measured(row):
    """A pending row whose every run gave no value belongs to a flop the bench does not drive yet."""
    found = re.match(r"(\d+) of (\d+) runs gave no value", row.text)
    return bool(row.pending and found and found[1] == found[2])


# VALUES.CSV

def read_values(path):
    text = _read(path)
    reader = csv.DictReader(text.splitlines())
    missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
    if missing:
        raise MismatchError(f"{path}: no column {', '.join(sorted(missing))}")
    return list(reader)


def margin_values(values, flop, path):
    """Capture margin by sample label (tt sample 27), in ps."""
    row = f"{flop}_capture_margin"
    found = {}
    for line, entry in enumerate(values, start=2):
        if entry["row"] != row:
            continue
        where = f"{path} line {line}"
        if not re.fullmatch(r"\w+ sample \d+", entry["where"] or ""):
            raise MismatchError(f"{where}: {row} is at {entry['where']!r}, not at a sample")
        if entry["unit"] != "ps":
            raise MismatchError(f"{where}: {row} is in {entry['unit']!r}, not ps")
        if entry["where"] in found:
            raise MismatchError(f"{where}: {row} at {entry['where']} is given twice")
        found[entry["where"]] = _number(entry["value"] or "", where)
    if not found:
        raise MismatchError(f"{path}: no values of {row}")
    return found


def width_ratio(values, flop, path):
    row = f"{flop}_pulse_width"
    found = [entry for entry in values if entry["row"] == row]
    if len(found) != 1 or "sigma/mean" not in (found[0]["where"] or ""):
        raise MismatchError(f"{path}: {len(found)} values of {row}, not one sigma/mean")
    return _number(found[0]["value"] or "", f"{path}: {row}")


# SAMPLE RUNS

def read_figures(path, flop):
    """Our deck's echo lines for one flop, in ps."""
    figures = {}
    for number, line in enumerate(_read(path).splitlines(), start=1):
        line = line.strip()
        if not line.startswith(f"{flop}_"):
            continue
        where = f"{path} line {number}"
        found = FIGURE_LINE.fullmatch(line)
        if not found:
            raise MismatchError(f"{where}: cannot parse {line!r} as 'name = value'")
        if found[1] in figures:
            raise MismatchError(f"{where}: {found[1]} is printed twice")
        figures[found[1]] = _number(found[2], where)
    return figures


def read_seed(path):
    seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\S+)", _read(path))
    if len(seeds) != 1 or not seeds[0].isdigit():
        raise MismatchError(f"{path}: {len(seeds)} lines '.option seed=N', not one with a whole number")
    return int(seeds[0])


def read_sample(folder, flop, where):
    log = folder / "run.log"
    figures = read_figures(log, flop)

    def figure(name):
        if f"{flop}_{name}_ps" not in figures:
            raise MismatchError(f"{log}: no line '{flop}_{name}_ps = number'")
        return figures[f"{flop}_{name}_ps"]

    sample = Sample(where, read_seed(folder / "run.sp"), figure("capture_margin"), figure("pulse_width"),
                    tuple(figure(f"margin_{copy}") for copy in COPIES),
                    tuple(figure(f"window_{copy}") for copy in COPIES))

    # The deck takes the least in seconds and prints every figure to about 6 digits, so the least of
    # the printed copies is held to the printed least only to the last printed digit.
    for total, parts, name in ((sample.capture_margin, sample.margins, "capture_margin"),
                               (sample.pulse_width, sample.windows, "pulse_width")):
        if not math.isclose(total, min(parts), rel_tol=1e-5, abs_tol=1e-9):
            raise MismatchError(f"{log}: {flop}_{name}_ps is {total:g}, but the least of its four copies is "
                                f"{min(parts):g}")
    return sample


def read_flop(rows, values, values_path, margins_folder, flop):
    margin_row = rows.get(f"{flop}_capture_margin")
    width_row = rows.get(f"{flop}_pulse_width")
    for name, row in ((f"{flop}_capture_margin", margin_row), (f"{flop}_pulse_width", width_row)):
        if row is None:
            raise MismatchError(f"the spec check has no row {name}")
    if not_measured(margin_row):
        return Flop(flop, margin_row, width_row, ())

    # Counts
    sample_count(margin_row, r"; (\d+) values from ")
    sample_count(width_row, r"sigma/mean of (\d+) samples")
    margins = margin_values(values, flop, values_path)
    if len(margins) != SAMPLES:
        raise MismatchError(f"{values_path}: {flop}_capture_margin ran {len(margins)} samples, not {SAMPLES}")
    if not margins_folder.is_dir():
        raise MismatchError(f"{margins_folder}: no folder of sample runs")
    folders = {path.name for path in margins_folder.glob("*_sample_*")}
    expected = {where.replace(" ", "_") for where in margins}
    if folders != expected:
        odd = sorted(folders ^ expected)
        raise MismatchError(f"{margins_folder}: sample folders {', '.join(odd[:3])} do not match the samples "
                            f"of {flop}_capture_margin in values.csv")

    # Samples
    samples = tuple(read_sample(margins_folder / where.replace(" ", "_"), flop, where)
                    for where in sorted(margins, key=lambda where: int(where.split()[-1])))
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise MismatchError(f"{margins_folder}: two samples of {flop} ran with the same seed")
    result = Flop(flop, margin_row, width_row, samples)

    # Agreement with values.csv
    least, _ = result.least("capture_margin")
    listed = min(margins.values())
    if least != listed:
        raise MismatchError(f"{values_path}: the least {flop}_capture_margin is {listed:g} ps, but the sample "
                            f"logs give {least:g} ps")
    for sample in samples:
        if margins[sample.where] != sample.capture_margin:
            raise MismatchError(f"{values_path}: {flop}_capture_margin at {sample.where} is "
                                f"{margins[sample.where]:g} ps, but its log gives {sample.capture_margin:g} ps")
    mean, sigma = result.spread("pulse_width")
    ratio = width_ratio(values, flop, values_path)
    if not math.isclose(ratio, sigma / mean, rel_tol=1e-9):
        raise MismatchError(f"{values_path}: {flop}_pulse_width is {ratio:g}, but the sample logs give "
                            f"sigma/mean {sigma / mean:g}")
    return result


def study(report_path):
    report_path = Path(report_path)
    rows = read_rows(report_path)
    names = flop_names(rows)
    if not names:
        raise MismatchError(f"{report_path}: the spec check has no capture_margin or pulse_width row of any flop")
    values_path = report_path.parent / "spec" / "values.csv"
    values = read_values(values_path)
    flops = [read_flop(rows, values, values_path, report_path.parent / "spec" / "margins", name) for name in names]
    if not any(flop.samples for flop in flops):
        raise MismatchError(f"{report_path}: no flop was measured by the margins bench")
    return flops


# REPORT

def _cell(text):
    return text.replace("|", "\\|").replace("\n", " ")


def _seeds(seeds):
    return ", ".join(str(seed) for seed in seeds)


def flop_section(flop):
    lines = [f"## jotal_{flop.name}", ""]
    lines += ["| Row | Status | Signoff text |", "|---|---|---|"]
    for row in (flop.margin_row, flop.width_row):
        status = f"{row.status} (stretch)" if row.stretch else row.status
        lines.append(f"| {row.name} | {status} | {_cell(row.text)} |")
    lines.append("")

    margin, margin_seeds = flop.least("capture_margin")
    width, width_seeds = flop.least("pulse_width")
    margin_mean, margin_sigma = flop.spread("capture_margin")
    width_mean, width_sigma = flop.spread("pulse_width")
    lines += [
        "| Figure | Value | Seed |",
        "|---|---|---|",
        f"| Samples | {len(flop.samples)} | |",
        f"| Least capture margin | {margin:g} ps | {_seeds(margin_seeds)} |",
        f"| Least window width | {width:g} ps | {_seeds(width_seeds)} |",
        f"| Capture margin mean | {margin_mean:.2f} ps | |",
        f"| Capture margin sigma | {margin_sigma:.2f} ps | |",
        f"| Pulse width mean | {width_mean:.2f} ps | |",
        f"| Pulse width sigma | {width_sigma:.2f} ps | |",
        f"| Pulse width sigma/mean | {width_sigma / width_mean:.4g} | |",
        "",
    ]

    failing = flop.failing
    if not failing:
        lines += ["No sample failed.", ""]
        return lines
    lines += [f"{len(failing)} of {len(flop.samples)} samples failed to capture. The margins of the four copies "
              "are given by value captured and clock slew.", ""]
    lines.append("| Seed | Capture margin (ps) | " + " | ".join(f"{title} (ps)" for title in COPY_TITLES) + " |")
    lines.append("|---" * (2 + len(COPIES)) + "|")
    for sample in failing:
        lines.append(f"| {sample.seed} | {sample.capture_margin:g} | "
                     + " | ".join(f"{value:g}" for value in sample.margins) + " |")
    lines.append("")
    return lines


def render(flops, command, report_path, commit=None):
    lines = [f"Written by `{command}` from {report_path}."]
    if commit:
        lines.append(f"The signoff run was of commit {commit}.")
    lines += [
        "",
        "# Capture margin under mismatch",
        "",
        f"The margins bench was run in {SAMPLES} mismatch samples at tt. It places four copies of each flop, "
        "which capture 1 and 0 at a 0.1 ns clock slew and at clk_slew_max, with CLK high for the Liberty "
        "min_pulse_width. The capture margin of a copy is the end of its write window less the "
        "time its storage node crosses VDD/2, and a failed capture is given as minus the window width. A "
        "sample's capture margin and pulse width are the least of its four copies.",
        "",
        "Every figure below was read from the sample logs. The least capture margin and the sigma/mean of the "
        "pulse width agree with values.csv. Sigma is the sample standard deviation (n - 1), as signoff uses "
        "for sigma/mean.",
        "",
    ]
    for flop in flops:
        if flop.samples:
            lines += flop_section(flop)

    waiting = [flop for flop in flops if not flop.samples]
    if waiting:
        lines += ["## Not measured", "",
                  "These flops have rows in the specification, but the margins bench does not drive them yet.", ""]
        lines += [f"- jotal_{flop.name}: {flop.margin_row.pending}" for flop in waiting]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the capture margin and pulse width of the margins bench "
                                                 "over its mismatch samples")
    parser.add_argument("report", help="report.json of signoff run signoff/jotal.toml")
    parser.add_argument("out", help="markdown file to write")
    parser.add_argument("--commit", help="commit the report was run at, written under the first line")
    args = parser.parse_args(argv)
    command = f"{COMMAND} {shlex.join([args.report, args.out])}"

    try:
        flops = study(args.report)
        text = render(flops, command, args.report, args.commit)
        try:
            Path(args.out).write_text(text)
        except OSError as error:
            raise MismatchError(f"{args.out}: cannot write ({error.strerror})") from None
    except MismatchError as error:
        print(f"mismatch: FAIL: {error}", file=sys.stderr)
        return 1

    for flop in flops:
        if flop.samples:
            margin, seeds = flop.least("capture_margin")
            print(f"mismatch: jotal_{flop.name}: {len(flop.samples)} samples, least capture margin {margin:g} ps "
                  f"(seed {_seeds(seeds)}), {len(flop.failing)} failing")
    print(f"mismatch: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
