import argparse
import csv
import datetime
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from jotal.views import emit

ROOT = Path(__file__).resolve().parents[2]
HEADER = ["row", "where", "value", "unit", "netlist"]
PREFIX = "# Recorded from "
BENCHES = ["flops", "clock_slew", "energy", "retention"]
CELLS = ["dfftspc_4", "dfxtp_4"]  # prefixes of the echo lines we record
UNITS = {"ps": "ps", "fj": "fJ", "pct": "%"}

# ECHO LINES
# Our decks echo "name = number" with one space each side, while ngspice pads a
# measure's name to a column and may add at=, from= and to= parts.
OURS = re.compile(rf"^(?:{'|'.join(CELLS)})_.*=")
MEASURE = re.compile(r"^\S+ {2,}= ")
ECHO = re.compile(rf"^((?:{'|'.join(CELLS)})_\w+) = (\S+)$")


class BenchesError(ValueError):
    pass


def shown(path):
    """Path as the project names it, relative to the root where it can be."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _rows(lines, where):
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != HEADER:
        raise BenchesError(f"{where}: header is {','.join(header or [])!r}, not {','.join(HEADER)!r}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(HEADER):
            raise BenchesError(f"{where}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row = dict(zip(HEADER, fields))
        if not re.fullmatch(r"(\w+\.)?\w+", row["row"]) or not row["where"] or not row["netlist"] \
                or not math.isfinite(_number(row["value"])):
            raise BenchesError(f"{where}:{number}: cannot read row {','.join(fields)!r}")
        rows.append(row)
    if not rows:
        raise BenchesError(f"{where}: no rows")
    return rows


def _number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchesError(f"{shown(path)}: cannot read ({error.strerror})") from None


def read_values(path):
    """Rows of signoff's values.csv."""
    return _rows(_read(path).splitlines(), path)


def read_record(path):
    """First line and rows of a committed benches record."""
    lines = _read(path).splitlines()
    if not lines or not lines[0].startswith(PREFIX):
        raise BenchesError(f"{path}: first line does not begin with '{PREFIX.strip()}'")
    return lines[0], _rows(lines[1:], path)


def figures(text, where):
    """Figures that our echo lines print in a run log, in order, as {name: text}."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if not OURS.match(line) or MEASURE.match(line):
            continue
        echo = ECHO.match(line)
        if not echo or not math.isfinite(_number(echo[2])):
            raise BenchesError(f"{where}:{number}: cannot read {line!r} as 'name = number'")
        if echo[1] in found:
            raise BenchesError(f"{where}:{number}: {echo[1]} is printed twice")
        found[echo[1]] = echo[2]
    if not found:
        raise BenchesError(f"{where}: no line 'name = number' of {' or '.join(CELLS)}")
    return found


def unit(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "")


def _toml(path):
    try:
        return tomllib.loads(_read(path))
    except tomllib.TOMLDecodeError as error:
        raise BenchesError(f"{shown(path)}: {error}") from None


def spec_rows(config):
    """Spec rows of a signoff configuration and of the files it includes, as {row: its table}."""
    tables = [_toml(ROOT / config)]
    included = tables[0].get("include", [])
    tables += [_toml(ROOT / name) for name in ([included] if isinstance(included, str) else included)]
    return {row["name"]: row for table in tables for row in table.get("spec", [])}


def spec_figures(config):
    """Spec rows of a signoff configuration and of the files it includes, as {row: (bench, figure)}."""
    return {name: tuple(row["figure"].lower().split(".", 1))
            for name, row in spec_rows(config).items() if "." in row.get("figure", "")}


def bench_rows(folder, values, config, without=()):
    """Rows of the figures that the runs of BENCHES printed, one per figure and place."""
    # Signoff names a run's folder after its place with every character but
    # letters, digits and . + - made _, so tt temp=25 runs in tt_temp_25.
    places = {re.sub(r"[^\w.+-]", "_", row["where"]): row["where"] for row in values}
    order = list(dict.fromkeys(row["where"] for row in values))
    found = {(row["row"], row["where"]): row for row in values}
    spec = spec_figures(config)
    rows = []
    for bench in BENCHES:
        folder_of_bench = Path(folder) / bench
        if bench in without:
            if folder_of_bench.exists():
                raise BenchesError(f"{shown(folder_of_bench)} exists, so the {bench} bench was in the run")
            continue
        if not folder_of_bench.is_dir():
            raise BenchesError(f"{shown(folder_of_bench)}: no such folder, so the {bench} bench was not in the run")
        runs = [path for path in folder_of_bench.iterdir() if path.is_dir()]
        if not runs:
            raise BenchesError(f"{shown(folder_of_bench)}: no runs")
        for run in runs:
            if run.name not in places:
                raise BenchesError(f"{shown(run)}: values.csv has no place that runs in a folder of this name")
        for run in sorted(runs, key=lambda path: order.index(places[path.name])):
            where, log = places[run.name], run / "run.log"
            if not log.is_file():
                raise BenchesError(f"{shown(run)}: no run.log")
            printed = figures(_read(log), shown(log))

            # MATCH TO VALUES.CSV
            # Signoff leaves the log of a run that it voided, with figures that may be wrong. It gives
            # no value there, so every spec row that reads a figure of the log must hold the printed
            # value at this place. Those rows also give the netlist.
            netlists = set()
            for name, (source, figure) in spec.items():
                if source != bench or figure not in printed:
                    continue
                row = found.get((name, where))
                if not row or not math.isclose(_number(row["value"]), float(printed[figure]), rel_tol=1e-9):
                    held = row["value"] if row else "no value"
                    raise BenchesError(f"{shown(log)} prints {figure} = {printed[figure]}, but values.csv has "
                                       f"{held} for {name} at {where}")
                netlists.add(row["netlist"])
            if len(netlists) != 1:
                raise BenchesError(f"{shown(log)}: the spec rows of {config} that read its figures give "
                                   f"{len(netlists)} netlists, not one")
            netlist = netlists.pop()
            rows += [{"row": f"{bench}.{name}", "where": where, "value": value, "unit": unit(name), "netlist": netlist}
                     for name, value in printed.items()]
    return rows


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode:
        raise BenchesError(f"git rev-parse: {result.stderr.strip()}")
    return result.stdout.strip()


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def record(values, config, without=()):
    ran = [bench for bench in BENCHES if bench not in without]
    left = [bench for bench in BENCHES if bench in without]
    if not ran:
        raise BenchesError("every bench is left out")
    rows = read_values(values)
    rows += bench_rows(Path(values).parent, rows, config, left)
    out = io.StringIO()
    out.write(f"{PREFIX}{shown(values)} and the run logs of the {listed(ran)} bench{'es' if len(ran) > 1 else ''} beside it, "
              f"of signoff run {config} at commit {commit()} on {datetime.date.today().isoformat()} "
              f"by jotal/views/benches.py")
    if left:
        out.write(f", without the {listed(left)} bench{'es' if len(left) > 1 else ''}")
    out.write("\n")
    writer = csv.DictWriter(out, fieldnames=HEADER, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record signoff's bench figures for the datasheets")
    parser.add_argument("values", help="values.csv written by signoff run, with the run folders of the benches beside it")
    parser.add_argument("out")
    parser.add_argument("--config", default="signoff/jotal.toml", help="the configuration that signoff ran")
    parser.add_argument("--without", action="append", default=[], choices=BENCHES,
                        help="a bench that was not in the run; its figures are left out")
    args = parser.parse_args(argv)
    return emit("benches", args.out, lambda: record(args.values, args.config, args.without))


if __name__ == "__main__":
    sys.exit(main())
