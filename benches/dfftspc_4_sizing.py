"""Sizing study of jotal_dfftspc_4 beside sky130_fd_sc_hd__dfxtp_4, in plain ngspice.

    python3 benches/dfftspc_4_sizing.py                      both schematics
    python3 benches/dfftspc_4_sizing.py --w XN2A=0.84        a trial with other widths (um)
    python3 benches/dfftspc_4_sizing.py --netlist build/extracted/jotal_dfftspc_4.spice \\
        --kit-netlist build/extracted/sky130_fd_sc_hd__dfxtp_4.spice     both extracted
"""
import argparse
import os
import re
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jotal.characterise.__main__ import corner_of, read_toml  # noqa: E402
from jotal.characterise.combinational import CharacteriseError, full_ramp  # noqa: E402
from jotal.characterise.ngspice import Session  # noqa: E402
from jotal.characterise.search import Outcome, constraint, pass_fail  # noqa: E402
from jotal.characterise.waveform import MeasureError, crossing, edge  # noqa: E402

CELL = "jotal_dfftspc_4"
KIT = "sky130_fd_sc_hd__dfxtp_4"
PORTS = {CELL: ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"],
         "jotal_dffpl_4": ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"],
         KIT: ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]}
SLEW = 0.1                    # ns, clock and data
LOAD = 0.020                  # pF
MAX_SLEW = 1.5                # ns, clk_slew_max of the specification
START = 0.2e-9                # s before the first clock edge
QUIET = 1.0e-9                # s of each half period beyond the ramps
KEPT = 0.10                   # share of VDD that Q may leave the captured rail
PS = 1e-12


class StudyError(RuntimeError):
    pass


# THREE-EDGE BENCH
# The first rising edge stores the old value, the second captures the new one and is
# measured, and the third ends the time in which Q must keep it. D reaches the new value
# at `setup` before the second edge and, when `hold` is given, the other value at `hold`
# after it. Offsets are taken between the 50% points of D and CLK.

@dataclass(frozen=True)
class Timing:
    clock_ramp: float
    data_ramp: float
    half: float

    @property
    def edges(self):
        return START, START + 2 * self.half, START + 4 * self.half


def timing(settings, clock_slew):
    clock_ramp = full_ramp(clock_slew * 1e-9, settings["thresholds"])
    data_ramp = full_ramp(SLEW * 1e-9, settings["thresholds"])
    return Timing(clock_ramp, data_ramp, QUIET + clock_ramp + data_ramp + LOAD * 8e-9)


def fixture(cell):
    c = f"_{cell}"
    nets = ["0" if port in ("VGND", "VNB") else f"vpwr{c}" if port in ("VPWR", "VPB") else f"{port.lower()}{c}"
            for port in PORTS[cell]]
    clock = " ".join(["0 0", f"{{e1{c}-cr/2}} 0", f"{{e1{c}+cr/2}} {{vdd}}", f"{{f1{c}-cr/2}} {{vdd}}",
                      f"{{f1{c}+cr/2}} 0", f"{{e2{c}-cr/2}} 0", f"{{e2{c}+cr/2}} {{vdd}}", f"{{f2{c}-cr/2}} {{vdd}}",
                      f"{{f2{c}+cr/2}} 0", f"{{e3{c}-cr/2}} 0", f"{{e3{c}+cr/2}} {{vdd}}"])
    data = " ".join([f"0 {{d0{c}}}", f"{{t1{c}-dr/2}} {{d0{c}}}", f"{{t1{c}+dr/2}} {{d1{c}}}",
                     f"{{t2{c}-dr/2}} {{d1{c}}}", f"{{t2{c}+dr/2}} {{d2{c}}}"])
    return [f"vdd{c} vpwr{c} 0 {{vdd}}", f"vclk{c} clk{c} 0 pwl({clock})", f"vd{c} d{c} 0 pwl({data})",
            f"x{c} {' '.join(nets)} {cell}", f"cl{c} q{c} 0 {LOAD * 1e-12:.4e}"]


def parameters(cell):
    c = f"_{cell}"
    values = {f"{name}{c}": 1e-9 for name in ("e1", "e2", "e3", "f1", "f2", "t1", "t2")}
    values.update({f"{name}{c}": 0.0 for name in ("d0", "d1", "d2")})
    return values


@dataclass
class Capture:
    delay: float | None
    kept: bool
    time: np.ndarray
    waves: dict


class Bench:
    def __init__(self, session, corner, settings, max_step):
        self.session, self.corner, self.settings, self.max_step = session, corner, settings, max_step

    def run(self, cell, clock_slew, old, new, setup, hold=None, probes=()):
        when = timing(self.settings, clock_slew)
        vdd, c = self.corner["vdd"], f"_{cell}"
        e1, e2, e3 = when.edges
        self.session.alter(cr=when.clock_ramp, dr=when.data_ramp, **{
            f"e1{c}": e1, f"f1{c}": e1 + when.half, f"e2{c}": e2, f"f2{c}": e2 + when.half, f"e3{c}": e3,
            f"t1{c}": e2 - setup, f"t2{c}": e2 + hold if hold is not None else e3 + when.half,
            f"d0{c}": old * vdd, f"d1{c}": new * vdd, f"d2{c}": ((1 - new) if hold is not None else new) * vdd})
        time_axis = self.session.transient(1e-12, e3 + when.clock_ramp / 2, self.max_step)
        waves = {"clock": self.session.vector(f"clk{c}"), "q": self.session.vector(f"q{c}")}
        for probe in probes:
            waves[probe] = self.session.vector(probe)
        return self.judge(time_axis, waves, when, old, new), when

    def judge(self, time_axis, waves, when, old, new):
        vdd, thresholds = self.corner["vdd"], self.settings["thresholds"]
        _, edge2, edge3 = when.edges
        e2 = crossing(time_axis, waves["clock"], vdd / 2, True, edge2 - when.clock_ramp)
        e3 = crossing(time_axis, waves["clock"], vdd / 2, True, edge3 - when.clock_ramp)
        q = waves["q"]
        before = q[np.searchsorted(time_axis, edge2 - when.clock_ramp)]
        if abs(before - old * vdd) > KEPT * vdd:
            raise StudyError(f"Q was {before:.3f} V before the measured edge, not {old}")
        delay, start, settle = None, e2, 0.0
        if old != new:
            try:
                middle, transition = edge(time_axis, q, vdd, bool(new), e2 - when.clock_ramp, thresholds)
            except MeasureError:
                return Capture(None, False, time_axis, waves)
            delay, start, settle = middle - e2, middle, 2 * transition
        inside = (time_axis > start + settle) & (time_axis < e3)
        kept = bool(inside.any() and np.all(np.abs(q[inside] - new * vdd) <= KEPT * vdd))
        return Capture(delay, kept, time_axis, waves)

    def outcome(self, *args):
        capture, _ = self.run(*args)
        return Outcome(capture.delay, capture.kept)

    # FIGURES
    def figures(self, cell):
        search = self.settings["search"]
        options = dict(push_out=search["push_out"], tolerance=search["tolerance_ps"] * PS,
                       max_steps=search["max_steps"])
        result = {}
        for new in (1, 0):
            side = "rise" if new else "fall"
            capture, _ = self.run(cell, SLEW, 1 - new, new, 0.8e-9)
            if capture.delay is None:
                raise StudyError(f"{cell} did not capture {new}")
            result[f"cq_{side}"] = capture.delay
            result[f"setup_{side}"] = constraint(
                lambda offset: self.outcome(cell, SLEW, 1 - new, new, offset),
                capture.delay, -0.4e-9, 0.6e-9, start=0.05e-9, **options).offset
            # Hold keeps the largest of a capture that moves Q and one with D equal to the old Q
            moving = constraint(lambda offset: self.outcome(cell, SLEW, 1 - new, new, 0.8e-9, offset),
                                capture.delay, -0.3e-9, 0.6e-9, start=0.05e-9, **options)
            steady = pass_fail(lambda offset: self.run(cell, SLEW, new, new, 0.8e-9, offset)[0].kept,
                               -0.3e-9, 0.6e-9, tolerance=options["tolerance"], max_steps=options["max_steps"],
                               start=0.05e-9)
            result[f"hold_{side}"] = max(moving.offset, steady.offset)
        result["d_to_q"] = max(result["setup_rise"] + result["cq_rise"], result["setup_fall"] + result["cq_fall"])
        result["shift_margin"] = (min(result["cq_rise"], result["cq_fall"])
                                  - max(result["hold_rise"], result["hold_fall"]))
        return result

    def slow_path(self):
        """50% crossings of each stage after CLK, with Q falling."""
        nodes = {name: f"v(x_{CELL}.{name})" for name in ("ckb", "ck", "y", "qb")}
        capture, when = self.run(CELL, SLEW, 1, 0, 0.8e-9, probes=list(nodes.values()))
        vdd, t = self.corner["vdd"], capture.time
        e2 = crossing(t, capture.waves["clock"], vdd / 2, True, when.edges[1] - when.clock_ramp)
        times = {name: crossing(t, capture.waves[probe], vdd / 2, name in ("ck", "qb"), e2 - 50 * PS) - e2
                 for name, probe in nodes.items()}
        times["Q"] = crossing(t, capture.waves["q"], vdd / 2, False, e2) - e2
        return times

    def glitch(self, clock_slew):
        """Largest excursion of Q and of qb from their held levels when D equals Q, in % of VDD."""
        vdd, probe = self.corner["vdd"], f"v(x_{CELL}.qb)"
        result = {}
        for value in (0, 1):
            capture, when = self.run(CELL, clock_slew, value, value, 0.8e-9, probes=[probe])
            window = ((capture.time > when.edges[1] - when.clock_ramp)
                      & (capture.time < when.edges[2] - when.clock_ramp))
            result[f"q_{value}"] = float(np.max(np.abs(capture.waves["q"][window] - value * vdd)) / vdd * 100)
            result[f"qb_{value}"] = float(np.max(np.abs(capture.waves[probe][window] - (1 - value) * vdd))
                                          / vdd * 100)
        return result


def trial(netlist, widths, lengths):
    """The netlist with some device widths or lengths replaced, in a temporary file."""
    text = Path(netlist).read_text()
    for table, key in ((widths, "w"), (lengths, "l")):
        for device, value in table.items():
            text, count = re.subn(rf"^({device} .*? {key}=)(\S+)", rf"\g<1>{value}", text, flags=re.M)
            if count != 1:
                raise StudyError(f"no device {device} in {netlist}")
    handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def kit_subckt(path):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {KIT} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise StudyError(f"{path}: no subckt {KIT}")
    handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    handle.write(match[0] + "\n")
    handle.close()
    return handle.name


def circuit(corner, netlist, kit, cells):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    values = {"vdd": corner["vdd"], "cr": 1e-10, "dr": 1e-10}
    lines = [f"* {cells[0]} sizing study, corner {corner['name']}",
             f".lib {pdk}/libs.tech/combined/sky130.lib.spice {corner['process']}", f".include {netlist}"]
    if KIT in cells:
        lines.append(f".include {kit}")
    for cell in cells:
        values.update(parameters(cell))
    lines.append(".param " + " ".join(f"{name}={value:.6e}" for name, value in values.items()))
    lines.append(f".temp {corner['temp']}")
    for cell in cells:
        lines += fixture(cell)
    return lines + [".end"]


def arguments(cell):
    """Options shared by the sizing studies of our flops."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    parser = argparse.ArgumentParser(description=f"Sizing study of {cell}")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / cell / f"{cell}.cdl"))
    parser.add_argument("--kit-netlist", default=str(pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice"
                                                     / "sky130_fd_sc_hd.spice"))
    parser.add_argument("--w", action="append", default=[], help="DEVICE=W in um")
    parser.add_argument("--l", action="append", default=[], help="DEVICE=L in um")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--no-kit", action="store_true", help="leave dfxtp_4 out")
    parser.add_argument("--max-step", type=float, default=1.0, help="largest time step in ps")
    return parser


def prepare(args, cell, with_kit):
    """Settings, corner, cells, trial netlist and kit netlist of a study; exits on a bad option."""
    try:
        widths = dict(item.split("=") for item in args.w)
        lengths = dict(item.split("=") for item in args.l)
        settings = read_toml(ROOT / "characterise" / "settings.toml")
        corner = corner_of(args.corner)
        cells = (cell, KIT) if with_kit else (cell,)
        netlist = trial(args.netlist, widths, lengths)
        kit = kit_subckt(args.kit_netlist) if with_kit else None
    except (StudyError, CharacteriseError, ValueError, OSError) as error:
        sys.exit(f"{cell.removeprefix('jotal_')}_sizing: {error}")
    return settings, corner, cells, netlist, kit


def open_bench(corner, netlist, kit, cells, settings, max_step_ps, cell):
    """A one-thread ngspice session of the study's cells in a folder of its own."""
    os.environ["OMP_NUM_THREADS"] = "1"
    os.chdir(tempfile.mkdtemp(prefix=f"{cell.removeprefix('jotal_')}_sizing_"))
    session = Session()
    session.command("set num_threads=1")
    session.circuit(circuit(corner, netlist, kit, cells))
    return session, Bench(session, corner, settings, max_step_ps * PS)


def print_figures(bench, cells):
    """Clock-to-Q, setup, hold, D-to-Q and shift margin of the first cell, beside the kit's where it is run."""
    figures = {cell: bench.figures(cell) for cell in cells}
    ours = cells[0]
    for name in ("cq_rise", "cq_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "d_to_q",
                 "shift_margin"):
        kit_value = f"   kit {figures[KIT][name] / PS:8.1f} ps" if KIT in figures else ""
        print(f"{name:14s} {figures[ours][name] / PS:8.1f} ps{kit_value}")
    if KIT in figures:
        print(f"d_to_q_ratio   {figures[ours]['d_to_q'] / figures[KIT]['d_to_q']:.3f}")


def main(argv=None):
    args = arguments(CELL).parse_args(argv)
    settings, corner, cells, netlist, kit = prepare(args, CELL, not args.no_kit)

    session, bench = open_bench(corner, netlist, kit, cells, settings, args.max_step, CELL)
    begin = time.time()
    print(f"{Path(args.netlist).name}, corner {corner['name']}, slews {SLEW} ns, load {LOAD * 1000:g} fF")
    print_figures(bench, cells)
    path = bench.slow_path()
    print("slow path, Q falling, 50% crossings after CLK: "
          + ", ".join(f"{name} {value / PS:.1f} ps" for name, value in path.items()))
    for clock_slew in (SLEW, MAX_SLEW):
        glitch = bench.glitch(clock_slew)
        print(f"clock slew {clock_slew} ns: Q excursion {glitch['q_0']:.2f}% (0 after 0), {glitch['q_1']:.2f}% "
              f"(1 after 1); qb excursion {glitch['qb_0']:.1f}%, {glitch['qb_1']:.1f}%")
    print(f"{session.transients} transients in {time.time() - begin:.1f} s")


if __name__ == "__main__":
    main()
