import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jotal.study import read_text, spec_check

DEVICE = "sky130_fd_pr__nfet_01v8"
MATCHING = f"sw_mm_vth0_{DEVICE}"
MISMATCH = f"{MATCHING}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
DELVTO = "swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)"

# GUARD_PAIR AS DRAWN
WIDTH = 2.0                   # um, each finger
LENGTH = 0.5                  # um
FINGERS = 2                   # a side

ROW = "guard_pair_offset"
SAMPLES = 50
BOUND_FACTOR = 1.17           # one-sided 95% limit of a 50-sample sigma

# A right estimate lands outside this window in about 0.14% of 50-sample runs, and one that is
# off by 2 lands inside it just as rarely, because sqrt(2) is halfway between them on a log scale.
WINDOW = (2 ** -0.5, 2 ** 0.5)


class OffsetError(ValueError):
    pass


@dataclass(frozen=True)
class Estimate:
    matching: float           # V um
    factor: float
    finger_mv: float
    three_sigma_mv: float

    @property
    def bound_mv(self):
        return BOUND_FACTOR * self.three_sigma_mv


@dataclass(frozen=True)
class Measured:
    samples: int
    mean_mv: float
    three_sigma_mv: float
    status: str


# KIT MODEL

def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OffsetError("PDK_ROOT is not set, so the kit's models cannot be read")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"


def _read(path):
    return read_text(path, OffsetError)


def _statements(text):
    """SPICE statements with comments dropped and continuation lines joined."""
    statements = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _squeezed(text):
    return re.sub(r"\s+", "", text)


def check_expression(path):
    """Refuse a model file whose nfet_01v8 mismatch terms differ from those coded here."""
    text = _read(path)
    start = re.search(rf"(?im)^\.subckt\s+{DEVICE}\s", text)
    if not start:
        raise OffsetError(f"{path}: no subcircuit {DEVICE}")
    body = text[start.start():]
    end = re.search(r"(?im)^\.(model|ends)\b", body)
    statements = _squeezed(" ".join(_statements(body[:end.start()] if end else body)))

    found = re.search(r"(?i)swx_vth=\{([^}]*)\}", statements)
    if not found or _squeezed(MISMATCH) not in found[1]:
        raise OffsetError(f"{path}: the swx_vth of {DEVICE} is {{{found[1] if found else 'missing'}}}, "
                          f"which has no term {MISMATCH}")
    found = re.search(r"(?i)delvto=\{([^}]*)\}", statements)
    if not found or found[1] != _squeezed(DELVTO):
        raise OffsetError(f"{path}: the delvto of {DEVICE} is {{{found[1] if found else 'missing'}}}, "
                          f"not {{{DELVTO}}}")


def read_matching(path):
    """The Vth matching constant of nfet_01v8, in V um."""
    text = _read(path)
    found = re.search(rf"(?im)^\+?\s*{MATCHING}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise OffsetError(f"{path}: no value for {MATCHING}")
    try:
        value = float(found[1])
    except ValueError:
        raise OffsetError(f"{path}: {MATCHING} = {found[1]} is not a number") from None
    if not value > 0:
        raise OffsetError(f"{path}: {MATCHING} = {value} is not positive")
    return value


# HAND ESTIMATE

def geometry_factor(width, length):
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def finger_sigma_mv(matching, width, length):
    return 1e3 * matching * geometry_factor(width, length) / math.sqrt(width * length)


def estimate(folder=None, width=WIDTH, length=LENGTH, fingers=FINGERS):
    """3 sigma offset of two diode-connected sides, each of its own fingers in parallel."""
    folder = Path(folder) if folder else models_folder()
    check_expression(folder / "models_fet.spice")
    matching = read_matching(folder / "models_global.spice")

    # Each side sits at the mean Vth of its fingers, and the offset is the difference of two sides.
    finger = finger_sigma_mv(matching, width, length)
    side = finger / math.sqrt(fingers)
    return Estimate(matching, geometry_factor(width, length), finger, 3 * math.sqrt(2) * side)


# BENCH FIGURE FROM THE REPORT

def measured(report_path, row=ROW):
    """The row's mean and 3 sigma, from the two ends (mean -/+ 3 sigma) that signoff judges."""
    spec = spec_check(report_path, OffsetError)
    items = [item for item in spec["items"] if isinstance(item, dict) and item.get("name") == row]
    if not items:
        raise OffsetError(f"{report_path}: the spec check has no row {row}")
    item = items[0]

    # The text gives both ends to 5 digits, and the figure gives the judged end in full.
    found = re.search(r"3sigma of (\d+) samples; 2 values from (\S+) to (\S+?)(,|$)", str(item.get("text", "")))
    if not found:
        raise OffsetError(f"{report_path}: row {row} has no 3sigma figure ({item.get('text', '')!r})")
    try:
        samples, low, high = int(found[1]), float(found[2]), float(found[3])
    except ValueError:
        raise OffsetError(f"{report_path}: row {row} has no 3sigma figure ({item['text']!r})") from None
    if samples != SAMPLES:
        raise OffsetError(f"{report_path}: row {row} ran {samples} samples, not {SAMPLES}")
    figure = (spec.get("figures") or {}).get(f"spec.{row}")
    value = figure.get("value") if isinstance(figure, dict) else None
    if not isinstance(value, (int, float)) or float(f"{value:.5g}") not in (low, high):
        raise OffsetError(f"{report_path}: figure spec.{row} is {value!r}, which is neither end of {low} to {high}")
    if not low < high:
        raise OffsetError(f"{report_path}: row {row} spans {low} to {high}, so no spread was measured")
    return Measured(samples, (low + high) / 2, (high - low) / 2, str(item.get("status", "")))


# COMPARISON

def compare(bench_mv, hand_mv):
    """Ratio of the bench's 3 sigma to the hand estimate, refused outside the window."""
    if not (bench_mv > 0 and hand_mv > 0):
        raise OffsetError(f"3 sigma of {bench_mv} mV against {hand_mv} mV cannot be compared")
    ratio = bench_mv / hand_mv
    low, high = WINDOW
    if not low <= ratio <= high:
        raise OffsetError(f"the bench's 3 sigma of {bench_mv:.3f} mV is {ratio:.3f} times the hand estimate "
                          f"of {hand_mv:.3f} mV, outside {low:.3f} to {high:.3f}")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the guard_pair offset bench with the hand estimate")
    parser.add_argument("report", help="report.json of signoff run signoff/pcells.toml")
    parser.add_argument("--models", help="folder of the kit's continuous models (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        hand = estimate(args.models)
        bench = measured(args.report)
        ratio = compare(bench.three_sigma_mv, hand.three_sigma_mv)
    except OffsetError as error:
        print(f"offset: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"hand estimate: {MATCHING} = {hand.matching:g} V um, geometry factor {hand.factor:.4f}, "
          f"finger sigma {hand.finger_mv:.3f} mV, 3 sigma offset {hand.three_sigma_mv:.3f} mV, "
          f"bound {hand.bound_mv:.2f} mV")
    print(f"bench: {bench.samples} samples, mean {bench.mean_mv:.3f} mV, 3 sigma {bench.three_sigma_mv:.3f} mV "
          f"(row {bench.status or 'without status'})")
    print(f"offset: PASS: bench over hand estimate {ratio:.3f}, within {WINDOW[0]:.3f} to {WINDOW[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
