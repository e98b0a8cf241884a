import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "jotal_dfftspc_4"


def corners(path):
    return {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text()).get("corner", [])}


def min_pulse(liberty, cell, constraint="rise_constraint"):
    """Index (ns) and values (ns) of a min_pulse_width table of cell: rise_constraint for the
    high phase, fall_constraint for the low phase."""
    text = Path(liberty).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ValueError(f"{liberty}: no cell {cell}")
    match = re.search(r'timing_type : "min_pulse_width";(?:\s*\w+_constraint \("\w+"\) \{[^}]*\})*?'
                      rf'\s*{constraint} \("\w+"\) \{{\s*'
                      r'index_1 \("([^"]+)"\);\s*values \("([^"]+)"\);', text[start:])
    if not match:
        raise ValueError(f"{liberty}: {cell} has no min_pulse_width {constraint}")
    return [float(x) for x in match[1].split(",")], [float(x) for x in match[2].split(",")]


def linear(index, values, x):
    """Liberty's reading of a one-dimensional table: linear between points, extended from the end pairs."""
    k = max(1, min(len(index) - 1, sum(1 for point in index if point <= x)))
    x0, x1, y0, y1 = index[k - 1], index[k], values[k - 1], values[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def test_linear_reads_between_and_beyond_points():
    assert linear([0.01, 0.5, 1.5], [1.0, 2.0, 4.0], 0.5) == pytest.approx(2.0)
    assert linear([0.01, 0.5, 1.5], [1.0, 2.0, 4.0], 1.0) == pytest.approx(3.0)
    assert linear([0.01, 0.5, 1.5], [1.0, 2.0, 4.0], 2.0) == pytest.approx(5.0)


def test_min_pulse_refuses_a_liberty_without_the_table(tmp_path):
    liberty = tmp_path / "broken.lib"
    liberty.write_text(f'cell ("{CELL}") {{ pin ("CLK") {{ }} }}\n')
    with pytest.raises(ValueError, match="no min_pulse_width"):
        min_pulse(liberty, CELL)
    with pytest.raises(ValueError, match="no cell"):
        min_pulse(liberty, "nocell")


def test_min_pulse_reads_the_phase_asked_for(tmp_path):
    liberty = tmp_path / "pulse.lib"
    liberty.write_text(f'''cell ("{CELL}") {{ pin ("CLK") {{ timing () {{
        timing_type : "min_pulse_width";
        rise_constraint ("pulse_template") {{
            index_1 ("0.01, 0.5");
            values ("0.3, 0.6");
        }}
        fall_constraint ("pulse_template") {{
            index_1 ("0.01, 0.5");
            values ("0.7, 0.8");
        }}
    }} }} }}
''')
    assert min_pulse(liberty, CELL) == ([0.01, 0.5], [0.3, 0.6])
    assert min_pulse(liberty, CELL, "fall_constraint") == ([0.01, 0.5], [0.7, 0.8])
    liberty.write_text(liberty.read_text().replace("fall_constraint", "rise_power"))
    with pytest.raises(ValueError, match="no min_pulse_width fall_constraint"):
        min_pulse(liberty, CELL, "fall_constraint")


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_margins_bench_drives_the_liberty_min_pulse_width(name):
    ours = corners(ROOT / "signoff" / "jotal.toml")[name]
    locked = corners(ROOT / "signoff" / "jotal.limits.toml")[name]
    index, values = min_pulse(ROOT / ours["lib"][0], CELL)
    slew_max = locked["params"]["clk_slew_max"] * 1e9
    assert ours["params"]["dfftspc_4_min_high_100ps"] * 1e9 == pytest.approx(linear(index, values, 0.1), rel=1e-5)
    assert ours["params"]["dfftspc_4_min_high_max_slew"] * 1e9 == pytest.approx(
        linear(index, values, slew_max), rel=1e-5)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_precharge_bench_drives_the_liberty_min_pulse_width_low(name):
    ours = corners(ROOT / "signoff" / "jotal.toml")[name]
    index, values = min_pulse(ROOT / ours["lib"][0], CELL, "fall_constraint")
    assert ours["params"]["dfftspc_4_min_low_10ps"] * 1e9 == pytest.approx(linear(index, values, 0.01), rel=1e-5)
