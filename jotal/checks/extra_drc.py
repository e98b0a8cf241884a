import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

DECK = Path(__file__).resolve().parents[2] / "tech" / "jotal_extra.drc"
RULES = ("licon.9", "licon.12", "licon.15", "licon.16")
TIMEOUT = 600                 # s, one klayout run
SHAPES = ("polygon:", "box:", "edge:", "edge-pair:")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", re.IGNORECASE)


class ExtraDrcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    file: str
    rule: str
    cell: str
    box: tuple                # left, bottom, right, top in um

    def __str__(self):
        left, bottom, right, top = self.box
        return (f"{self.file}: {self.rule} in {self.cell} at "
                f"({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um")


def _location(item, report):
    numbers = []
    for value in item.iter("value"):
        text = (value.text or "").strip()
        if not text.startswith(SHAPES):
            raise ExtraDrcError(f"{report}: cannot read the item value '{text}'")
        numbers += [float(number) for number in NUMBER.findall(text.split(":", 1)[1])]
    if not numbers or len(numbers) % 2:
        raise ExtraDrcError(f"{report}: an item has no readable location")
    xs, ys = numbers[0::2], numbers[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def parse_report(report, gds=None):
    """Violations in a lyrdb report written by the extra deck."""
    report = Path(report)
    gds = str(gds if gds is not None else report)
    try:
        root = ET.parse(report).getroot()
    except (OSError, ET.ParseError) as error:
        raise ExtraDrcError(f"{report}: cannot read the report ({error})") from error
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ExtraDrcError(f"{report}: not a KLayout report database")

    # CATEGORIES
    names = [category.findtext("name", "") for category in categories.iter("category")]
    for name in names:
        if name not in RULES:
            raise ExtraDrcError(f"{report}: unknown category '{name}'")
    for rule in RULES:
        if rule not in names:
            raise ExtraDrcError(f"{report}: no category for {rule}, so the rule did not run")

    # ITEMS
    violations = []
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in RULES:
            raise ExtraDrcError(f"{report}: an item has unknown category '{rule}'")
        cell = item.findtext("cell", "").strip("'")
        violations.append(Violation(gds, rule, cell, _location(item, report)))
    return violations


def _check(path, klayout, folder):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            stream.read(1)
    except OSError as error:
        raise ExtraDrcError(f"{path}: cannot read the GDS ({error.strerror})") from error

    report = Path(folder) / "extra_drc.lyrdb"
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(DECK), "-rd", f"input={path.resolve()}", "-rd", f"report={report}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise ExtraDrcError(f"{path}: klayout did not finish within {TIMEOUT} s") from error
    if result.returncode != 0:
        output = (result.stderr or result.stdout).strip().splitlines()
        raise ExtraDrcError(f"{path}: klayout exited with {result.returncode}: " + " / ".join(output[:3]))
    if not report.is_file():
        raise ExtraDrcError(f"{path}: klayout wrote no report")
    return parse_report(report, path)


def run(paths):
    """Run the extra deck on each GDS file in turn, and return every violation."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    klayout = shutil.which("klayout")
    if klayout is None:
        raise ExtraDrcError("klayout is not on PATH")
    if not DECK.is_file():
        raise ExtraDrcError(f"{DECK}: the deck is missing")
    violations = []
    with tempfile.TemporaryDirectory(prefix="jotal_extra_drc_") as folder:
        for path in paths:
            violations += _check(path, klayout, folder)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check GDS files against the extra licon deck")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            violations = run([path])
        except ExtraDrcError as error:
            print(f"extra_drc: {error}", file=sys.stderr)
            return 2
        for violation in violations:
            print(violation)
        if violations:
            count = len(violations)
            print(f"{path}: {count} violation{'s' * (count != 1)} in the own deck")
            failed = True
        else:
            print(f"{path}: clean in {', '.join(RULES)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
