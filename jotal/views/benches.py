import argparse
import csv
import datetime
import io
import math
import re
import subprocess
import sys
from pathlib import Path

from jotal.views import emit

ROOT = Path(__file__).resolve().parents[2]
HEADER = ["row", "where", "value", "unit", "netlist"]
PREFIX = "# Recorded from "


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
        try:
            value = float(row["value"])
        except ValueError:
            value = math.nan
        if not re.fullmatch(r"\w+", row["row"]) or not row["where"] or not row["netlist"] \
                or not math.isfinite(value):
            raise BenchesError(f"{where}:{number}: cannot read row {','.join(fields)!r}")
        rows.append(row)
    if not rows:
        raise BenchesError(f"{where}: no rows")
    return rows


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchesError(f"{path}: cannot read ({error.strerror})") from None


def read_values(path):
    """Rows of signoff's values.csv."""
    return _rows(_read(path).splitlines(), path)


def read_record(path):
    """First line and rows of a committed benches record."""
    lines = _read(path).splitlines()
    if not lines or not lines[0].startswith(PREFIX):
        raise BenchesError(f"{path}: first line does not begin with '{PREFIX.strip()}'")
    return lines[0], _rows(lines[1:], path)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode:
        raise BenchesError(f"git rev-parse: {result.stderr.strip()}")
    return result.stdout.strip()


def record(values, config):
    rows = read_values(values)
    out = io.StringIO()
    out.write(f"{PREFIX}{shown(values)} of signoff run {config} at commit {commit()} "
              f"on {datetime.date.today().isoformat()}\n")
    writer = csv.DictWriter(out, fieldnames=HEADER, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record signoff's bench figures for the datasheets")
    parser.add_argument("values", help="values.csv written by signoff run")
    parser.add_argument("out")
    parser.add_argument("--config", default="signoff/jotal.toml", help="the configuration that signoff ran")
    args = parser.parse_args(argv)
    return emit("benches", args.out, lambda: record(args.values, args.config))


if __name__ == "__main__":
    sys.exit(main())
