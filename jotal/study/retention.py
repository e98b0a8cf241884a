import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from jotal.study import read_text

CELL = "jotal_dfftspc_4"
FIGURE = "dfftspc_4_droop_pct"
CASES = ("100", "110", "101", "111", "000", "010", "001", "011")   # clock level, stored value, D moved
STORAGE = ("x", "y", "qb")
RAILS = ("vgnd", "vpwr")

SETTLE = 10e-9                # s, the bench judges a node from 10 ns after its copy's clock edge
INTO_HOLD = 1e-6              # s, the waveform point between the window start and the end of the hold
MOVE = 0.05                   # of VDD, the move of the bare node that the comparison waits for
SWEEP = 1e-3                  # V, step of the held node for the keeper's on-resistance
AC_FREQUENCY = 100e6          # Hz
REFERENCE_STEP = 2e-12        # s, largest step of the rerun of the worst case
REFERENCE_SPAN = 30e-9        # s, from the window start
TIMEOUT = 900                 # s, a run
OPERATING = ("cgg", "capbd", "capbs", "w", "l")      # figures of a device at the operating point
MODEL = ("cgdo", "cgso", "cgbo", "cf")               # figures of its model

# A right hand figure lands well inside this window, and one that is off by 2 lands outside it,
# because sqrt(2) is halfway between 1 and 2 on a log scale.
WINDOW = (2 ** -0.5, 2 ** 0.5)

# The signoff tool starts ngspice with these settings. Without them the bench's figure at ss, 125 C
# moves from 1.164 to 1.016%, so the study would not reproduce the run it is given.
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|simulation\(s\) aborted|singular matrix|"
                     r"no matching instances|warning from checkvalid|unknown subckt|could not find|"
                     r"unable to open|no such vector|undefined parameter", re.I)
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:,\s*\S+)?(?:\s+at=\s*([-+0-9.eE]+))?\s*$")
FIGURE_LINE = re.compile(rf"^{FIGURE}\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


class StudyError(RuntimeError):
    pass


# CASES OF THE BENCH

def bits(case):
    if not re.fullmatch(r"[01]{3}", case):
        raise StudyError(f"case {case!r} is not three bits")
    clock, stored, moved = (int(bit) for bit in case)
    return clock, stored, stored ^ moved


def levels(case):
    """The level each node must hold in the case, 1 for VDD, as the bench's own formulas give it."""
    clock, stored, data = bits(case)
    return {"x": (1 - data) * (1 - clock * stored), "y": 1 - clock * (1 - stored), "qb": 1 - stored, "q": stored}


def floats(case, node):
    """Whether the stage that drives the node is off in the held state, so only the keeper holds it."""
    clock, stored, data = bits(case)
    if node == "x":
        return clock == 1 and data == 0
    if node == "y":
        return clock == 1 and levels(case)["x"] == 0
    if node == "qb":
        return clock == 0
    return False


def describe(case):
    clock, stored, _ = bits(case)
    moved = ", D moved" if case[2] == "1" else ""
    return f"case {case} (clock {'high' if clock else 'low'}, stores {stored}{moved})"


# EXTRACTED NETLIST

def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not found:
        raise StudyError(f"{text!r} is not a number")
    return float(found[1]) * SCALES.get(found[2], 1.0)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float              # um as drawn
    length: float
    multiplier: float

    @property
    def kind(self):
        return "n" if "nfet" in self.model.lower() else "p"


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farad: float


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple
    text: str                 # the subcircuit as written, .subckt to .ends


def statements(lines):
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def parse_circuit(text, cell=CELL, where="netlist"):
    """The subcircuit's transistors and capacitors. Any other line stops the study."""
    start = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text)
    if not start:
        raise StudyError(f"{where}: no subcircuit {cell}")
    end = re.search(r"(?im)^\.ends\b.*$", text[start.start():])
    if not end:
        raise StudyError(f"{where}: subcircuit {cell} has no .ends")
    body = text[start.start():start.start() + end.end()]

    lines = statements(body.splitlines())
    ports = tuple(net.lower() for net in lines[0].split()[2:])
    devices, capacitors = [], []
    for line in lines[1:-1]:
        fields = line.split()
        letter = fields[0][0].lower()
        if letter in "xm" and len(fields) >= 6 and "fet" in fields[5].lower():
            params = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            if "w" not in params or "l" not in params:
                raise StudyError(f"{where}: device {fields[0]} has no w or l: {line}")
            multiplier = math.prod(number(params.get(name, "1")) for name in ("m", "nf", "mult"))
            drain, gate, source, body_net = (net.lower() for net in fields[1:5])
            devices.append(Device(fields[0].lower(), drain, gate, source, body_net, fields[5],
                                  number(params["w"]), number(params["l"]), multiplier))
        elif letter == "c" and len(fields) >= 4:
            capacitors.append(Capacitor(fields[0].lower(), fields[1].lower(), fields[2].lower(), number(fields[3])))
        else:
            raise StudyError(f"{where}: cannot read line of {cell}: {line}")
    return Circuit(cell, ports, tuple(devices), tuple(capacitors), body)


def inverse(circuit, node):
    """The net an inverter drives from the node: an nFET and a pFET gated by it, each from a rail."""
    driven = {}
    for device in circuit.devices:
        if device.gate != node:
            continue
        for rail, other in ((device.source, device.drain), (device.drain, device.source)):
            if rail in RAILS and other not in RAILS:
                driven.setdefault(other, set()).add(device.kind)
    found = sorted(net for net, kinds in driven.items() if kinds == {"n", "p"})
    if len(found) != 1:
        raise StudyError(f"{circuit.name}: node {node} drives {len(found)} inverters ({', '.join(found) or 'none'}), "
                         f"not one, so its keeper cannot be told")
    return found[0]


def keeper(circuit, node):
    """The devices gated by the node's inverse that drive the node."""
    node = node.lower()
    if not any(node in (device.drain, device.source, device.gate) for device in circuit.devices):
        raise StudyError(f"{circuit.name}: no device connects to node {node}")
    feedback = inverse(circuit, node)
    devices = tuple(device for device in circuit.devices
                    if device.gate == feedback and node in (device.drain, device.source))
    if not devices:
        raise StudyError(f"{circuit.name}: no device gated by {feedback} drives {node}, so {node} has no keeper")
    return feedback, devices


def variant(circuit, name, drop=(), port=None):
    """The subcircuit renamed, without the dropped devices, with the node as an extra port if asked."""
    drop = {device.name for device in drop}
    lines = []
    for line in circuit.text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            line = f".subckt {name} {' '.join(fields[2:])}" + (f" {port}" if port else "")
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {name}"
        elif fields and fields[0].lower() in drop:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


# HAND FIGURES

@dataclass(frozen=True)
class Capacitance:
    wiring: float             # F, the extracted capacitors at the node
    gates: float              # F, intrinsic gate capacitance of the devices the node drives
    overlaps: float           # F, gate overlap and fringe at the node
    junctions: float          # F, drain and source junctions on the node

    @property
    def total(self):
        return self.wiring + self.gates + self.overlaps + self.junctions


def node_devices(circuit, node):
    gated = tuple(device for device in circuit.devices if device.gate == node)
    joined = tuple(device for device in circuit.devices if node in (device.drain, device.source))
    return gated, joined


def capacitance(circuit, node, values):
    """Node capacitance from the netlist's capacitors and the kit model's figures for each device.

    values maps a device name to its operating point (cgg, capbd, capbs, w, l in metres) and its model's
    cgdo, cgso, cgbo and cf. The intrinsic channel charge of a device whose drain or source is the node is
    left out, because every such device is off or has no voltage across it while the node is held."""
    wiring = sum(capacitor.farad for capacitor in circuit.capacitors
                 if node in (capacitor.first, capacitor.second) and capacitor.first != capacitor.second)
    gated, joined = node_devices(circuit, node)
    for device in gated + joined:
        if device.multiplier != 1:
            raise StudyError(f"device {device.name} at {node} has {device.multiplier:g} fingers or copies, "
                             f"which the hand capacitance does not count")

    def value(device, name):
        try:
            return values[device.name][name]
        except KeyError:
            raise StudyError(f"no {name} for device {device.name}") from None

    gates = sum(value(device, "cgg") for device in gated)
    overlaps = sum((value(device, "cgdo") + value(device, "cgso") + 2 * value(device, "cf")) * value(device, "w")
                   + value(device, "cgbo") * value(device, "l") for device in gated)
    junctions = 0.0
    for device in joined:
        for terminal, junction, overlap in ((device.drain, "capbd", "cgdo"), (device.source, "capbs", "cgso")):
            if terminal == node:
                junctions += value(device, junction)
                overlaps += (value(device, overlap) + value(device, "cf")) * value(device, "w")
    return Capacitance(wiring, gates, overlaps, junctions)


def droop(leak, time, farad):
    """Move of a floating node that the leakage charges, in V."""
    if not (leak > 0 and time > 0 and farad > 0):
        raise StudyError(f"a droop from {leak:g} A over {time:g} s into {farad:g} F cannot be formed")
    return leak * time / farad


def offset(resistance, leak):
    """Steady offset of a kept node, in V."""
    if not (resistance > 0 and leak > 0):
        raise StudyError(f"an offset from {resistance:g} ohm and {leak:g} A cannot be formed")
    return resistance * leak


def on_resistance(step, kept_slope, bare_slope):
    """Keeper's resistance from the change of the node's current when it is moved by step, with and without it."""
    conductance = abs(kept_slope - bare_slope) / abs(step)
    if not conductance > 0:
        raise StudyError("the keeper passes no current when the node is moved, so it has no on-resistance")
    return 1 / conductance


@dataclass(frozen=True)
class Comparison:
    simulated: float
    hand: float
    ratio: float

    @property
    def inside(self):
        return WINDOW[0] <= self.ratio <= WINDOW[1]


def compare(simulated, hand):
    if not (simulated > 0 and hand > 0):
        raise StudyError(f"a simulated {simulated:g} against a hand {hand:g} cannot be compared")
    return Comparison(simulated, hand, simulated / hand)


# RUN FOLDER

@dataclass(frozen=True)
class Bench:
    folder: Path
    title: str
    netlist: str              # run.sp up to its control block
    tran: str
    signoff: float            # % of VDD, the figure of signoff's run
    cells: str
    circuit: Circuit


def read(path):
    return read_text(path, StudyError)


def read_bench(folder):
    folder = Path(folder)
    deck = read(folder / "run.sp")
    control = re.search(r"(?im)^\.control\b", deck)
    if not control:
        raise StudyError(f"{folder / 'run.sp'}: no .control block")
    netlist = deck[:control.start()]
    trans = re.findall(r"(?im)^\s*(tran\s.*?)\s*$", deck[control.start():])
    if len(trans) != 1:
        raise StudyError(f"{folder / 'run.sp'}: {len(trans)} tran lines in the control block, not one")
    if len(re.findall(r"(?im)^\.include\s+\"?cells\.spice\"?\s*$", netlist)) != 1:
        raise StudyError(f"{folder / 'run.sp'}: no single .include cells.spice")
    for case in CASES:
        if len(re.findall(rf"(?im)^x{case}\s.*\s{CELL}\s*$", netlist)) != 1:
            raise StudyError(f"{folder / 'run.sp'}: no single copy x{case} of {CELL}")

    found = FIGURE_LINE.findall(read(folder / "run.log"))
    if len(found) != 1:
        raise StudyError(f"{folder / 'run.log'}: {len(found)} lines '{FIGURE} = number', not one")
    cells = read(folder / "cells.spice")
    title = deck.splitlines()[0].lstrip("* ").strip() if deck else ""
    return Bench(folder, title, netlist, trans[0], float(found[0]), cells,
                 parse_circuit(cells, where=str(folder / "cells.spice")))


def only(netlist, case, cell=None):
    """The bench's netlist with one copy and its load. A renamed cell comes from the variants."""
    lines = []
    for line in netlist.splitlines():
        found = re.match(r"(?i)^([xc])([01]{3})\s", line)
        if found and found[2] != case:
            continue
        if found and found[1].lower() == "x" and cell:
            line = re.sub(rf"\s{CELL}\s*$", f" {cell}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if cell:
        text = re.sub(r"(?im)^\.include\s+\"?cells\.spice\"?\s*$", ".include variants.spice", text)
    return text


def header(netlist):
    """Title, kit models, corner and the cells, without the bench's sources and copies."""
    end = re.search(r"(?im)^\.include\s+\"?cells\.spice\"?\s*$", netlist)
    return netlist[:end.start()] + ".include variants.spice\n"


# SIMULATION

def simulate(folder, name, deck):
    """Run a deck in the folder with the signoff tool's settings. Returns the log's name = value lines."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise StudyError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{name}: ngspice ran over {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        shown = "; ".join(failures[:3]) or f"exit code {done.returncode}"
        raise StudyError(f"{name}: ngspice failed: {shown} (see {folder / (name + '.log')})")

    values = {}
    for line in log.splitlines():
        found = VALUE.match(line.strip())
        if found:
            values[found[1].lower()] = float(found[2])
            if found[3]:
                values[found[1].lower() + "@"] = float(found[3])
    return values


def need(values, name, run):
    try:
        return values[name.lower()]
    except KeyError:
        raise StudyError(f"{run}: no value {name} was printed") from None


# WITH THE KEEPER, EVERY CASE

@dataclass(frozen=True)
class Excursion:
    case: str
    node: str
    level: int
    peak: float               # V, the bench's excursion toward the other rail
    peak_at: float            # s
    beyond: float             # V, the largest swing past the rail the node holds
    early: float              # V, the excursion over the window's first REFERENCE_SPAN
    start: float              # V, the move at the window start
    micro: float              # V, INTO_HOLD after the clock edge
    end: float                # V, at the end of the hold
    start_at: float           # s
    end_at: float             # s

    @property
    def kind(self):
        # A node between the rails cannot swing past its own rail by half its droop, so such a swing
        # is the integration ringing, not the circuit.
        if self.beyond >= 0.5 * self.peak:
            return "ringing past the rail"
        if self.end >= 0.5 * self.peak:
            return "steady offset"
        return "settling tail"


def probe_name(case, node):
    return f"v(x{case}.{node})" if node != "q" else f"v(q{case})"


def bench_control(tran):
    # ngspice rounds a time it substitutes to 7 digits, and a find past the last time point fails,
    # so the end of the hold is read 1 ns before it.
    lines = [".control", "print vddv", tran]
    for case in CASES:
        clock = bits(case)[0]
        lines += [f"let from_{case} = {'e1v' if clock else 'f1v'} + {SETTLE!r}",
                  f"let to_{case} = from_{case} + holdv - {SETTLE!r}",
                  f"let early_{case} = from_{case} + {REFERENCE_SPAN!r}",
                  f"let micro_{case} = from_{case} - {SETTLE!r} + {INTO_HOLD!r}",
                  f"let end_{case} = to_{case} - 1e-9",
                  f"print from_{case} to_{case}"]
        for node, level in levels(case).items():
            key = f"{case}_{node}"
            moved = f"vddv - {probe_name(case, node)}" if level else probe_name(case, node)
            span = f"from=$&from_{case} to=$&to_{case}"
            lines += [f"let dev_{key} = {moved}",
                      f"meas tran peak_{key} max dev_{key} {span}",
                      f"meas tran low_{key} min dev_{key} {span}",
                      f"meas tran early_{key} max dev_{key} from=$&from_{case} to=$&early_{case}",
                      f"meas tran start_{key} find dev_{key} at=$&from_{case}",
                      f"meas tran micro_{key} find dev_{key} at=$&micro_{case}",
                      f"meas tran end_{key} find dev_{key} at=$&end_{case}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_bench(bench, folder):
    values = simulate(folder, "bench", bench.netlist + bench_control(bench.tran))
    excursions = []
    for case in CASES:
        for node, level in levels(case).items():
            key = f"{case}_{node}"
            excursions.append(Excursion(
                case, node, level, need(values, f"peak_{key}", "bench"), need(values, f"peak_{key}@", "bench"),
                -need(values, f"low_{key}", "bench"), need(values, f"early_{key}", "bench"),
                need(values, f"start_{key}", "bench"), need(values, f"micro_{key}", "bench"),
                need(values, f"end_{key}", "bench"), need(values, f"from_{case}", "bench"),
                need(values, f"to_{case}", "bench")))
    return need(values, "vddv", "bench"), excursions


def worst(excursions):
    return max(excursions, key=lambda excursion: excursion.peak)


def held(excursions, node):
    """The case in which only the keeper holds the node and the steady offset is largest."""
    candidates = [excursion for excursion in excursions if excursion.node == node and floats(excursion.case, node)]
    if not candidates:
        raise StudyError(f"node {node} is driven in every case, so no case tests its keeper")
    return max(candidates, key=lambda excursion: excursion.end)


# WORST CASE WITH A SHORT STEP

def run_reference(bench, excursion, folder):
    """The worst case's copy alone over the window's first REFERENCE_SPAN, with a step of REFERENCE_STEP."""
    key = f"{excursion.case}_{excursion.node}"
    probe = probe_name(excursion.case, excursion.node)
    moved = f"vddv - {probe}" if excursion.level else probe
    stop = excursion.start_at + REFERENCE_SPAN
    control = [".control", f"tran {REFERENCE_STEP / 2!r} {stop!r} 0 {REFERENCE_STEP!r}",
               f"let dev_{key} = {moved}",
               f"meas tran peak_{key} max dev_{key} from={excursion.start_at!r} to={stop!r}",
               f"meas tran low_{key} min dev_{key} from={excursion.start_at!r} to={stop!r}",
               ".endc", ".end"]
    values = simulate(folder, "reference", only(bench.netlist, excursion.case) + "\n".join(control) + "\n")
    return need(values, f"peak_{key}", "reference"), -need(values, f"low_{key}", "reference")


# WITHOUT THE KEEPER, THE HELD CASE

def read_waveform(path):
    rows = []
    for line in read(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise StudyError(f"{path}: cannot read line {line!r}") from None
    if len(rows) < 2:
        raise StudyError(f"{path}: {len(rows)} points")
    return rows


def interpolate(rows, time):
    for (time0, value0), (time1, value1) in zip(rows, rows[1:]):
        if time0 <= time <= time1:
            return value0 if time1 == time0 else value0 + (value1 - value0) * (time - time0) / (time1 - time0)
    raise StudyError(f"the waveform does not reach {time:g} s")


def bare_move(rows, level, vdd, start, end):
    """(time from start, move) when the node has moved MOVE * vdd from its value at start, or at end if it never
    does."""
    moves = [(time, (vdd - value) if level else value) for time, value in rows]
    origin = interpolate(moves, start)
    target = origin + MOVE * vdd
    for (time0, move0), (time1, move1) in zip(moves, moves[1:]):
        if time1 <= start or time0 > end:
            continue
        if move1 >= target:
            time = time0 + (time1 - time0) * (target - move0) / (move1 - move0) if move1 != move0 else time1
            return max(time, start) - start, MOVE * vdd
    return end - start, interpolate(moves, end) - origin


def write_variants(bench, node, keepers, folder):
    """The cells, the cell without the keeper, and both with the node as a port, in variants.spice."""
    (Path(folder) / "variants.spice").write_text(
        bench.cells + variant(bench.circuit, f"{CELL}_bare", keepers)
        + variant(bench.circuit, f"{CELL}_probe", port=node)
        + variant(bench.circuit, f"{CELL}_probe_bare", keepers, port=node))


def run_bare(bench, excursion, folder):
    probe = probe_name(excursion.case, excursion.node)
    control = [".control", bench.tran, f"wrdata bare.txt {probe}", ".endc", ".end"]
    simulate(folder, "bare", only(bench.netlist, excursion.case, f"{CELL}_bare") + "\n".join(control) + "\n")
    return read_waveform(Path(folder) / "bare.txt")


# OPERATING POINT OF THE HELD STATE

def internal(instance, device):
    # The kit wraps each transistor in a subcircuit of the model's name around one device m<model>.
    return f"m.{instance}.{device.name}.m{device.model.lower()}"


def probe_deck(bench, case, node, gated, joined, vdd):
    clock, _, data = bits(case)
    level = levels(case)[node]
    rails = {0: "0", 1: "{vdd}"}
    nets = {"clk": "clk", "d": "data", "vgnd": "0", "vnb": "0", "vpb": "vpwr", "vpwr": "vpwr"}
    lines = ["vpwr vpwr 0 {vdd}", f"vclk clk 0 {rails[clock]}", f"vdata data 0 {rails[data]}",
             f"vkept held_kept 0 {rails[level]}", f"vbare held_bare 0 {rails[level]} ac 1"]
    for instance, cell, held_net in (("xkept", f"{CELL}_probe", "held_kept"),
                                     ("xbare", f"{CELL}_probe_bare", "held_bare")):
        ports = []
        for port in bench.circuit.ports:
            if port == "q":
                ports.append(f"q_{instance}")
            elif port in nets:
                ports.append(nets[port])
            else:
                raise StudyError(f"{CELL} has a port {port} that the study cannot connect")
        lines.append(f"{instance} {' '.join(ports)} {held_net} {cell}")
        others = [f"v({instance}.{other})={rails[levels(case)[other]]}" for other in STORAGE if other != node]
        lines.append(f".nodeset {' '.join(others)} v(q_{instance})={rails[levels(case)['q']]}")

    towards = -SWEEP if level else SWEEP
    held_volts = vdd if level else 0.0
    control = [".control", "op", "let leak_kept = i(vkept)", "let leak_bare = i(vbare)", "print leak_kept leak_bare"]
    for device in gated + joined:
        name = internal("xbare", device)
        control += [f"let {parameter}_{device.name} = @{name}[{parameter}]" for parameter in OPERATING]
        control += [f"print {' '.join(f'{parameter}_{device.name}' for parameter in OPERATING)}",
                    f"echo model {device.name}", f"showmod {name} : {' '.join(MODEL)}"]
    control += [f"dc vkept {held_volts!r} {held_volts + towards!r} {towards!r}",
                "let slope_kept = i(vkept)[1] - i(vkept)[0]", "print slope_kept",
                f"dc vbare {held_volts!r} {held_volts + towards!r} {towards!r}",
                "let slope_bare = i(vbare)[1] - i(vbare)[0]", "print slope_bare",
                f"ac lin 1 {AC_FREQUENCY!r} {AC_FREQUENCY!r}",
                "let cap_ac = -imag(i(vbare)) / (2 * pi * real(frequency))", "print cap_ac", ".endc", ".end"]
    return header(bench.netlist) + "\n".join(lines + control) + "\n"


def read_models(path, devices):
    """The model figures of each device, from the showmod blocks that follow 'model NAME' lines."""
    models, current = {}, None
    for line in read(path).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "model" and fields[1] in {device.name for device in devices}:
            current = models.setdefault(fields[1], {})
        elif current is not None and len(fields) == 2 and fields[0] in MODEL:
            current[fields[0]] = number(fields[1])
    for device in devices:
        missing = set(MODEL) - set(models.get(device.name, {}))
        if missing:
            raise StudyError(f"{path}: no {', '.join(sorted(missing))} for the model of device {device.name}")
    return models


@dataclass(frozen=True)
class Operating:
    leak_kept: float          # A, toward the other rail, with the node held at its level
    leak_bare: float
    resistance: float         # ohm, the keeper alone
    capacitance: Capacitance
    capacitance_ac: float     # F


def run_probe(bench, case, node, keepers, vdd, folder):
    bare = Circuit(bench.circuit.name, bench.circuit.ports,
                   tuple(device for device in bench.circuit.devices if device not in keepers),
                   bench.circuit.capacitors, bench.circuit.text)
    gated, joined = node_devices(bare, node)
    values = simulate(folder, "probe", probe_deck(bench, case, node, gated, joined, vdd))
    models = read_models(Path(folder) / "probe.log", gated + joined)
    figures = {device.name: {parameter: need(values, f"{parameter}_{device.name}", "probe")
                             for parameter in OPERATING} | models[device.name]
               for device in gated + joined}

    # ngspice counts a source's current from its positive node through it, so current that the
    # leakage pushes out of a low node into the source is positive.
    sign = -1 if levels(case)[node] else 1
    return Operating(sign * need(values, "leak_kept", "probe"), sign * need(values, "leak_bare", "probe"),
                     on_resistance(SWEEP, need(values, "slope_kept", "probe"), need(values, "slope_bare", "probe")),
                     capacitance(bare, node, figures), need(values, "cap_ac", "probe"))


# STUDY

@dataclass(frozen=True)
class Result:
    bench: Bench
    vdd: float
    rerun_pct: float
    worst: Excursion
    reference_peak: float
    reference_beyond: float
    held: Excursion
    feedback: str
    keepers: tuple
    operating: Operating
    bare_time: float          # s, from the window start to the bare node's move
    without: Comparison
    kept: Comparison
    figure: Comparison


def study(folder, work, node=None):
    bench = read_bench(folder)
    (Path(work) / "cells.spice").write_text(bench.cells)
    vdd, excursions = run_bench(bench, work)
    heaviest = worst(excursions)
    rerun = heaviest.peak / vdd * 100
    if not math.isclose(rerun, bench.signoff, rel_tol=1e-3):
        raise StudyError(f"the rerun gives {FIGURE} {rerun:.6g} where {folder}/run.log has {bench.signoff:.6g}, "
                         f"so the study does not simulate what signoff did")
    reference_peak, reference_beyond = run_reference(bench, heaviest, work)

    node = node or heaviest.node
    kept_case = held(excursions, node)
    feedback, keepers = keeper(bench.circuit, node)
    write_variants(bench, node, keepers, work)
    rows = run_bare(bench, kept_case, work)
    time, move = bare_move(rows, kept_case.level, vdd, kept_case.start_at, kept_case.end_at)
    operating = run_probe(bench, kept_case.case, node, keepers, vdd, work)

    hand_droop = droop(operating.leak_bare, time, operating.capacitance.total)
    hand_offset = offset(operating.resistance, operating.leak_kept)
    return Result(bench, vdd, rerun, heaviest, reference_peak, reference_beyond, kept_case, feedback, keepers,
                  operating, time, compare(move, hand_droop), compare(kept_case.end, hand_offset),
                  compare(heaviest.peak, hand_offset))


def volts(value):
    if value == 0:
        return "0 V"
    for scale, unit in ((1, "V"), (1e-3, "mV"), (1e-6, "uV")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value / 1e-9:.4g} nV"


def seconds(value):
    for scale, unit in ((1, "s"), (1e-3, "ms"), (1e-6, "us")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value / 1e-9:.4g} ns"


def moves(excursion):
    return (f"move from the rail {volts(excursion.start)} at the window start ({seconds(excursion.start_at)}), "
            f"{volts(excursion.micro)} {seconds(INTO_HOLD)} into the hold, "
            f"{volts(excursion.end)} at the end ({seconds(excursion.end_at)})")


def report(result):
    worst_case, kept, operating = result.worst, result.held, result.operating
    parts = operating.capacitance
    lines = [f"retention study of {result.bench.folder} ({result.bench.title})",
             f"{FIGURE} {result.bench.signoff:.6g} in run.log, {result.rerun_pct:.6g} rerun",
             "",
             "WORST CASE",
             f"node {worst_case.node}, {describe(worst_case.case)}: {volts(worst_case.peak)} at "
             f"{seconds(worst_case.peak_at)}, {worst_case.kind}",
             moves(worst_case),
             f"largest swing past the rail {volts(max(worst_case.beyond, 0))}",
             f"first {seconds(REFERENCE_SPAN)} of the window: {volts(worst_case.early)} in the bench, "
             f"{volts(result.reference_peak)} with a {REFERENCE_STEP * 1e12:g} ps step "
             f"(past the rail {volts(max(result.reference_beyond, 0))})",
             "",
             "HELD CASE",
             f"node {kept.node}, {describe(kept.case)}: kept by "
             f"{', '.join(device.name.upper() for device in result.keepers)}, gated by {result.feedback}",
             moves(kept),
             f"node capacitance without the keeper {parts.total * 1e15:.3f} fF: wiring {parts.wiring * 1e15:.3f}, "
             f"gates {parts.gates * 1e15:.3f}, overlaps {parts.overlaps * 1e15:.3f}, "
             f"junctions {parts.junctions * 1e15:.3f} (by AC at {AC_FREQUENCY / 1e6:g} MHz "
             f"{operating.capacitance_ac * 1e15:.3f} fF)",
             f"leakage {operating.leak_bare * 1e9:.4g} nA without the keeper, {operating.leak_kept * 1e9:.4g} nA "
             f"with it, keeper on-resistance {operating.resistance / 1e3:.4g} kohm",
             "",
             "COMPARISON"]
    rows = [("figure", "simulated", "hand", "ratio", ""),
            (f"without keeper, {seconds(result.bare_time)} from the window start", volts(result.without.simulated),
             f"I t / C = {volts(result.without.hand)}", f"{result.without.ratio:.3f}", result.without),
            (f"with keeper, {kept.case} at the end of the hold", volts(result.kept.simulated),
             f"Ron I = {volts(result.kept.hand)}", f"{result.kept.ratio:.3f}", result.kept),
            (f"bench figure, {worst_case.case} {worst_case.node}", volts(result.figure.simulated),
             f"Ron I = {volts(result.figure.hand)}", f"{result.figure.ratio:.4g}", result.figure)]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    for row in rows:
        verdict = row[4] if isinstance(row[4], str) else ("inside" if row[4].inside else "OUTSIDE")
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row[:4], widths)) + "  " + verdict)
    lines.append(f"window {WINDOW[0]:.3f} to {WINDOW[1]:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the retention droop of jotal_dfftspc_4 with a run "
                                                 "without its keeper and with hand figures")
    parser.add_argument("folder", help="a signoff retention run folder, with run.sp, run.log and cells.spice")
    parser.add_argument("--work", help="folder for the decks and logs, kept (default: a temporary one)")
    parser.add_argument("--node", choices=STORAGE, help="node whose keeper is studied (default: the bench's worst)")
    args = parser.parse_args(argv)

    try:
        if args.work:
            Path(args.work).mkdir(parents=True, exist_ok=True)
            result = study(args.folder, args.work, args.node)
        else:
            with tempfile.TemporaryDirectory(prefix="retention.") as work:
                result = study(args.folder, work, args.node)
    except StudyError as error:
        print(f"retention: FAIL: {error}", file=sys.stderr)
        return 1

    print(report(result))
    outside = [name for name, comparison in (("without keeper", result.without), ("with keeper", result.kept),
                                             ("bench figure", result.figure)) if not comparison.inside]
    if outside:
        print(f"retention: OUTSIDE: {', '.join(outside)}")
        return 2
    print("retention: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
