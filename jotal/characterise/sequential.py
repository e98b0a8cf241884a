import re
from dataclasses import dataclass
from time import perf_counter

import numpy as np

from jotal.characterise.combinational import TABLES, full_ramp, instance_nets, loads, slews
from jotal.characterise.search import Outcome, SearchError, constraint, pass_fail, worst
from jotal.characterise.waveform import MeasureError, edge, integral

START = 20e-12                # s between the operating point and the first ramp
SETTLE = 0.5e-9               # s after a clock ramp for Q and the inner nodes at no load, unless a cell sets settle_ns
LOAD_TIME = 16e-9             # s a pF for Q to settle at its load
LOW = 0.3e-9                  # s after a falling clock ramp for the precharge, unless a cell sets low_ns
# The flop's tables and midpoints run with a longer step limit than the inverter's 0.99 ps, because Q's
# fastest edge takes about 19 ps. Against 0.99 ps no value of either corner moved by more than 0.17 ps
# (0.8% of a fall transition), and the two parts took half the time. Like 0.99, it is no whole picosecond.
TABLE_STEP = 2.99e-12
SETTLED = 0.3e-9              # s from the end of a D ramp to the clock edge, where D is settled
KEPT_SHARE = 0.10             # Q must stay this close to the captured rail
# A hold that leaves a stored node half written can still move Q once a weak keeper settles it, so a
# capture keeps the clock high at least this long before Q is judged.
HIGH_MIN = 2e-9
LEAKAGE_SPREAD = 20           # largest ratio of two states' leakage before an operating point is refused
END = 10e-12                  # s a capture runs past the 50% point of its last edge
PARKED = 1.0                  # s; an edge that a transient does not use lies far past its stop
CLOCK_EDGES = 5               # rising and falling in turn
DATA_EDGES = 3
FAST_SLEW = 0.01              # ns; D edges that only set a state
GUESS = {"setup": 0.05e-9, "hold": 0.0, "high": 0.1e-9, "low": 0.1e-9}
FIRST = 4                     # tolerances from a known failing point to the first try of a follow-up search
EDGES = {1: "rise", 0: "fall"}
# A clocked history: the measured edge follows a rising edge this much earlier, at 50% duty, which stores
# the old value. Some constraints read larger from it than from the idle operating point.
PERIOD = 4e-9
HISTORIES = ("idle", "clocked")


class SequentialError(RuntimeError):
    pass


# FIXTURE

def names(cell, spec):
    return {"clock": f"{spec['clock'].lower()}_{cell}", "data": f"{spec['data'].lower()}_{cell}",
            "output": f"{spec['output'].lower()}_{cell}", "supply": f"vdd_{cell}#branch",
            "clock_source": f"vck0_{cell}#branch", "data_source": f"vdt0_{cell}#branch"}


def fixture(cell, spec):
    """Sources, load and instance of a flip-flop. Every edge is a ramp of its own, stacked in series, so that
    any phase width and overlap of edges gives the right waveform, and every time is a parameter."""
    ports = instance_nets(cell, spec)
    net = names(cell, spec)
    c = f"_{cell}"
    ramp = "pwl(0 0 {{{time}-{ramp}/2}} 0 {{{time}+{ramp}/2}} {{{level}}})"
    clock = [ramp.format(time=f"ck{k}{c}", ramp="cr", level="vdd" if k % 2 == 0 else "-vdd")
             for k in range(CLOCK_EDGES)]
    lines = [f"vdd{c} vpwr{c} 0 {{vdd}}"]
    lines += [f"vck{k}{c} {upper} {lower} {waveform}" for k, (upper, lower, waveform) in enumerate(
        _chain(net["clock"], f"ckn{c}", [f"{{c0{c}}}"] + clock))]
    levels = [f"{{d0{c}}}"] + [ramp.format(time=f"dt{k}{c}", ramp="dr", level=f"da{k}{c}")
                               for k in range(DATA_EDGES)]
    lines += [f"vdt{k}{c} {upper} {lower} {waveform}" for k, (upper, lower, waveform) in enumerate(
        _chain(net["data"], f"dtn{c}", levels))]
    lines += [f"x{c} {' '.join(ports)} {cell}",
              f"cl{c} {net['output']} 0 {{cload{c}}}",
              f".ic v({net['output']})={{q0{c}}}",
              f".nodeset v({net['output']})={{q0{c}}}"]
    for number, node in enumerate(spec.get("state_nodes", {})):
        lines.append(f".nodeset v(x{c}.{node})={{ns{number}{c}}}")
    return lines


def level(expression, state, pins):
    """0 or 1: a Liberty-style expression (!, &, |, parentheses) of the pins at the levels of state."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    values = {pin: bool(bit) for pin, bit in zip(pins, state)}
    unknown = set(re.findall(r"[A-Za-z_]\w*", text)) - set(values) - {"not", "and", "or"}
    if unknown:
        raise SequentialError(f"cannot read '{expression}': no pin {', '.join(sorted(unknown))}")
    return int(eval(text, {"__builtins__": {}}, values))


def _chain(top, middle, waveforms):
    """Upper node, lower node and waveform of each source of a series stack from ground to top."""
    nodes = ["0"] + [f"{middle}{number}" for number in range(1, len(waveforms))] + [top]
    return [(nodes[number + 1], nodes[number], waveform) for number, waveform in enumerate(waveforms)]


def parameters(cell, spec):
    c = f"_{cell}"
    values = {"cr": 1e-10, "dr": 1e-10, f"cload{c}": 1e-15, f"q0{c}": 0.0, f"d0{c}": 0.0, f"c0{c}": 0.0}
    for number in range(len(spec.get("state_nodes", {}))):
        values[f"ns{number}{c}"] = 0.0
    for k in range(CLOCK_EDGES):
        values[f"ck{k}{c}"] = PARKED + k
    for k in range(DATA_EDGES):
        values[f"dt{k}{c}"] = PARKED + k
        values[f"da{k}{c}"] = 0.0
    return values


# ONE TRANSIENT

@dataclass(frozen=True)
class Plan:
    """Times of one transient in s; clock edges at their 50% points, rising first."""
    clock_ramp: float
    data_ramp: float
    clock: tuple
    data: tuple = ()          # (time, level) of each D edge, level 0 or 1
    stop: float = 0.0

    def __post_init__(self):
        if len(self.clock) > CLOCK_EDGES or len(self.data) > DATA_EDGES:
            raise SequentialError(f"a plan of {len(self.clock)} clock and {len(self.data)} data edges does not fit "
                                  f"the fixture ({CLOCK_EDGES} and {DATA_EDGES})")
        if list(self.clock) != sorted(self.clock) or [time for time, _ in self.data] != sorted(
                time for time, _ in self.data):
            raise SequentialError("edges of a plan must follow one another")
        first = min([*self.clock, *(time for time, _ in self.data)], default=START)
        ramp = self.clock_ramp if first in self.clock else self.data_ramp
        if first - ramp / 2 < START * 0.999:
            raise SequentialError(f"an edge at {first * 1e12:.1f} ps starts before the fixture's rest ends")


@dataclass
class Capture:
    """What Q did at the measured rising edge."""
    delay: float | None       # clock-to-Q in s, None when Q did not reach the new value before the next edge
    transition: float | None  # slew_low to slew_high of Q in s
    kept: bool                # Q held the captured value up to the next rising edge
    plan: Plan
    capture: float            # 50% time of the measured edge
    next: float               # 50% time of the edge that ends the wait
    time: np.ndarray
    waves: dict

    @property
    def outcome(self):
        return Outcome(self.delay, self.kept)


def judge(time, q, vdd, thresholds, capture, next_edge, clock_ramp, old, new):
    """Clock-to-Q and transition of Q at capture, and whether Q held the new value up to next_edge."""
    start = capture - clock_ramp / 2
    before = float(np.interp(start, time, q))
    if abs(before - old * vdd) > KEPT_SHARE * vdd:
        raise SequentialError(f"Q was {before:.3f} V before the measured edge, not the old value {old}")
    band = np.abs(q - new * vdd) <= KEPT_SHARE * vdd
    inside = (time >= start) & (time <= next_edge)
    if old == new:
        return None, None, bool(np.all(band[inside]))

    until = time <= next_edge
    try:
        middle, transition = edge(time[until], q[until], vdd, bool(new), start, thresholds)
    except MeasureError:
        return None, None, False
    after = inside & (time >= middle)
    arrived = np.nonzero(after & band)[0]
    if len(arrived) == 0:
        return middle - capture, transition, False
    return middle - capture, transition, bool(np.all(band[after & (time >= time[arrived[0]])]))


class Flop:
    """One flip-flop in an ngspice session, with the Plans and measurements of its characterisation.

    With the idle history a capture starts from the operating point, where the .ic on Q and the nodesets of
    the state nodes set the old value. With the clocked history a rising edge a PERIOD before the measured
    one, at 50% duty, stores the old value first.
    """

    def __init__(self, session, corner, cell, spec, settings, max_step=TABLE_STEP, history="idle"):
        self.session, self.corner, self.cell, self.spec, self.settings = session, corner, cell, spec, settings
        self.vdd = corner["vdd"]
        self.thresholds = settings["thresholds"]
        self.max_step = max_step
        if history not in HISTORIES:
            raise SequentialError(f"history must be one of {', '.join(HISTORIES)}, not {history!r}")
        self.history = history
        self.net = names(cell, spec)
        # A pulsed latch answers the clock later and must let its pulse chain recover in the low phase
        self.settle = spec.get("settle_ns", SETTLE * 1e9) * 1e-9
        self.rest = spec.get("low_ns", LOW * 1e9) * 1e-9

    def nodesets(self, state):
        """Nodeset parameters of the state nodes in a state of CLK, D and Q."""
        pins = (self.spec["clock"], self.spec["data"], self.spec["output"])
        return {f"ns{number}_{self.cell}": level(expression, state, pins) * self.vdd
                for number, expression in enumerate(self.spec.get("state_nodes", {}).values())}

    def ramp(self, slew_ns):
        return full_ramp(slew_ns * 1e-9, self.thresholds)

    def high(self, clock_ramp, load):
        """Clock high phase, 50% to 50%, in which Q settles at this load."""
        return clock_ramp + self.settle + load * LOAD_TIME

    def low(self, clock_ramp, data_ramp=0.0):
        return clock_ramp + self.rest + data_ramp

    def run(self, plan, old, q0, load, probes=(), max_step=None):
        """One transient of plan with D resting at old and Q at q0; waves by name."""
        c = f"_{self.cell}"
        values = {"cr": plan.clock_ramp, "dr": plan.data_ramp, f"cload{c}": load * 1e-12,
                  f"q0{c}": q0 * self.vdd, f"d0{c}": old * self.vdd, f"c0{c}": 0.0, **self.nodesets((0, old, q0))}
        for k in range(CLOCK_EDGES):
            values[f"ck{k}{c}"] = plan.clock[k] if k < len(plan.clock) else PARKED + k
        level = old
        for k in range(DATA_EDGES):
            if k < len(plan.data):
                values[f"dt{k}{c}"], target = plan.data[k]
                values[f"da{k}{c}"] = (target - level) * self.vdd
                level = target
            else:
                values[f"dt{k}{c}"], values[f"da{k}{c}"] = PARKED + k, 0.0
        self.session.alter(**values)
        time = self.session.transient(1e-12, plan.stop, max_step or self.max_step)
        waves = {key: self.session.vector(self.net[key]) for key in ("clock", "data", "output")}
        waves["current"] = -self.session.vector(self.net["supply"])
        for probe in probes:
            waves[probe] = self.session.vector(probe)
        return time, waves

    # CAPTURE

    def capture(self, clock_slew, data_slew, old, new, setup=None, hold=None, load=None, high=None, low=None,
                probes=()):
        """Q holds old; D moves to new at setup before the measured edge (never, when old equals new) and to the
        other value at hold after it. high and low are the clock phases after and before the measured edge, in s
        (default: long enough to settle). Slews in ns, load in pF."""
        load = self.settings["search"]["load_pf"] if load is None else load
        clock_ramp, data_ramp = self.ramp(clock_slew), self.ramp(data_slew)
        high = max(self.high(clock_ramp, load), HIGH_MIN) if high is None else high
        edges = []
        if old != new:
            if setup is None:
                raise SequentialError("a capture that changes Q needs a setup")
            edges.append((-setup, new))
        if hold is not None:
            if edges and hold <= edges[0][0]:
                raise SequentialError(f"a hold of {hold * 1e12:.1f} ps returns D before it moved")
            edges.append((hold, 1 - new))

        # Store cycle: its rising edge comes a settle time before D moves, and a low phase under search
        # needs D settled before the clock falls. In the clocked history it comes a PERIOD early at 50% duty,
        # or earlier where D moves sooner.
        clock = []
        clocked = self.history == "clocked" and low is None
        if clocked or low is not None:
            stored = self.high(clock_ramp, load)
            if low is not None:
                before = low
            else:
                before = max(PERIOD / 2, self.low(clock_ramp))
                stored = max(PERIOD / 2, stored)
            first = -edges[0][0] if edges else 0.0
            if low is not None and first < before + clock_ramp / 2 + data_ramp / 2 + SETTLED * 0.999:
                raise SequentialError("a low-phase search needs D settled before the clock falls")
            store = max(stored + before, first + data_ramp / 2 + clock_ramp / 2 + self.settle)
            clock = [-store, -before]
        lead = max([clock_ramp / 2 - min(clock, default=0.0)] + [data_ramp / 2 - offset for offset, _ in edges])
        capture = START + lead
        next_edge = capture + high + self.low(clock_ramp)
        clock = tuple(capture + offset for offset in clock) + (capture, capture + high, next_edge)
        data = tuple((capture + offset, level) for offset, level in edges)
        plan = Plan(clock_ramp, data_ramp, clock, data, next_edge + END)
        time, waves = self.run(plan, old, old, load, probes)
        delay, transition, kept = judge(time, waves["output"], self.vdd, self.thresholds, capture, next_edge,
                                        clock_ramp, old, new)
        return Capture(delay, transition, kept, plan, capture, next_edge, time, waves)

    # CLOCK TO Q TABLES

    def table_point(self, slew, load, leaks=None):
        """Clock-to-Q and transition of both Q edges at one clock slew (ns) and load (pF), and with the leakage
        their internal energy. Q rises at the first rising edge and falls at the second; D moves in between,
        inside the low phase, so that no energy window holds a D edge."""
        clock_ramp, data_ramp = self.ramp(slew), self.ramp(FAST_SLEW)
        high = self.high(clock_ramp, load)
        first = START + clock_ramp / 2
        fall = first + high
        second = fall + self.low(clock_ramp, data_ramp + SETTLED)
        data = fall + clock_ramp / 2 + self.rest / 2 + data_ramp / 2
        plan = Plan(clock_ramp, data_ramp, (first, fall, second), ((data, 0),), second + high - clock_ramp / 2)
        time, waves = self.run(plan, 1, 0, load)
        q, current = waves["output"], waves["current"]

        values = {}
        for start, end, new in ((first, fall, 1), (second, plan.stop + clock_ramp / 2, 0)):
            side = EDGES[new]
            until = time <= end - clock_ramp / 2
            try:
                middle, transition = edge(time[until], q[until], self.vdd, bool(new), start - clock_ramp / 2,
                                          self.thresholds)
            except MeasureError:
                raise SequentialError(f"{self.cell}: Q did not {side} at the clock edge ({slew} ns, {load} pF)")
            settled = float(np.interp(end - clock_ramp / 2, time, q))
            if abs(settled - new * self.vdd) > 0.01 * self.vdd:
                raise SequentialError(f"{self.cell}: Q had not settled at the end of its window "
                                      f"({settled:.3f} V, {slew} ns, {load} pF)")
            values[f"cell_{side}"] = (middle - start) * 1e9
            values[f"{side}_transition"] = transition * 1e9
            if leaks is not None:
                window = (start - clock_ramp / 2, end - clock_ramp / 2)
                energy = self.vdd * integral(time, current, *window)
                energy -= leaks[(1, new, new)]["current"] * self.vdd * (window[1] - window[0])
                if new:
                    energy -= load * 1e-12 * self.vdd ** 2
                values[f"{side}_power"] = energy * 1e12
        for name, value in values.items():
            if not np.isfinite(value):
                raise SequentialError(f"{self.cell}: {name} at {slew} ns and {load} pF is not a number")
        return values

    # LEAKAGE

    def leakage(self):
        """Supply current at the operating point of every state of CLK, D and Q. A transient settles a weakly held
        node for tens of ns and reads nA currents with errors of the same size, so each state is an operating
        point, with Q and the cell's state nodes given as nodesets."""
        c = f"_{self.cell}"
        pins = (self.spec["clock"], self.spec["data"], self.spec["output"])
        states = {}
        for state in [(clock_level, data, q) for clock_level in (0, 1) for data in (0, 1) for q in (0, 1)]:
            values = {f"c0{c}": state[0] * self.vdd, f"d0{c}": state[1] * self.vdd, f"q0{c}": state[2] * self.vdd}
            values.update({f"ck{k}{c}": PARKED + k for k in range(CLOCK_EDGES)})
            values.update({f"dt{k}{c}": PARKED + k for k in range(DATA_EDGES)})
            values.update({f"da{k}{c}": 0.0 for k in range(DATA_EDGES)})
            values[f"cload{c}"] = self.settings["search"]["load_pf"] * 1e-12
            values.update(self.nodesets(state))
            self.session.alter(**values)
            self.session.command("op")
            levels = [float(self.session.vector(f"v({self.net[key]})")[0]) for key in ("clock", "data", "output")]
            wanted = list(state)
            for node, expression in self.spec.get("state_nodes", {}).items():
                levels.append(float(self.session.vector(f"v(x{c}.{node})")[0]))
                wanted.append(level(expression, state, pins))
            if any(abs(value - bit * self.vdd) > KEPT_SHARE * self.vdd for value, bit in zip(levels, wanted)):
                raise SequentialError(f"{self.cell}: the operating point of state {state} has "
                                      f"{', '.join(f'{level:.3f} V' for level in levels)}")
            current = -float(self.session.vector(self.net["supply"])[0])
            if current <= 0:
                raise SequentialError(f"{self.cell}: the operating point of state {state} draws {current:.3e} A")
            states[state] = {"current": current,
                             "when": "&".join(pin if bit else f"!{pin}" for pin, bit in zip(pins, state)),
                             "value_nw": current * self.vdd * 1e9}
        self.session.alter(**{f"c0{c}": 0.0})

        # An operating point with an inner node between the rails still has every pin on its rail, but draws
        # microamps where the other states draw nanoamps
        least = min(item["current"] for item in states.values())
        for state, item in states.items():
            if item["current"] > LEAKAGE_SPREAD * least:
                raise SequentialError(f"{self.cell}: the operating point of state {state} draws "
                                      f"{item['current'] * 1e9:.1f} nA, over {LEAKAGE_SPREAD} times the least state "
                                      f"({least * 1e9:.2f} nA); an inner node may sit between the rails")
        return states

    # INPUT PINS

    def clock_energy(self, slew, level, leaks):
        """Energy and charge of a clock pulse with D and Q resting at level: rise and fall, in pJ and pF."""
        clock_ramp = self.ramp(slew)
        load = self.settings["search"]["load_pf"]
        high = self.high(clock_ramp, load)
        rise = START + clock_ramp / 2
        fall = rise + high
        end = fall + self.low(clock_ramp)
        plan = Plan(clock_ramp, clock_ramp, (rise, fall), (), end)
        time, waves = self.run(plan, level, level, load)
        if np.max(np.abs(waves["output"] - level * self.vdd)) > KEPT_SHARE * self.vdd:
            raise SequentialError(f"{self.cell}: Q moved while the clock toggled with D at {level}")
        pin = -self.session.vector(self.net["clock_source"])
        return self._edges(time, waves["current"], pin, [(rise, fall, (1, level, level)),
                                                          (fall, end + clock_ramp / 2, (0, level, level))],
                           clock_ramp, leaks)

    def data_energy(self, slew, leaks):
        """Energy and charge of a D pulse with the clock low and Q at 0."""
        data_ramp = self.ramp(slew)
        span = data_ramp + self.settle
        rise = START + data_ramp / 2
        fall = rise + span
        end = fall + span
        plan = Plan(data_ramp, data_ramp, (), ((rise, 1), (fall, 0)), end)
        time, waves = self.run(plan, 0, 0, self.settings["search"]["load_pf"])
        if np.max(np.abs(waves["output"])) > KEPT_SHARE * self.vdd:
            raise SequentialError(f"{self.cell}: Q moved while D toggled with the clock low")
        pin = -self.session.vector(self.net["data_source"])
        return self._edges(time, waves["current"], pin, [(rise, fall, (0, 1, 0)),
                                                          (fall, end + data_ramp / 2, (0, 0, 0))],
                           data_ramp, leaks)

    def _edges(self, time, current, pin, windows, ramp, leaks):
        result = {}
        for (start, end, state), side in zip(windows, ("rise", "fall")):
            window = (start - ramp / 2, end - ramp / 2)
            energy = self.vdd * integral(time, current, *window)
            energy -= leaks[state]["current"] * self.vdd * (window[1] - window[0])
            result[f"{side}_power"] = energy * 1e12
            result[f"{side}_capacitance"] = abs(integral(time, pin, *window)) / self.vdd * 1e12
        return result


# CONSTRAINTS

def serpentine(size):
    """Grid points in an order where each is next to the one before, for warm starts."""
    order = []
    for i in range(size):
        row = range(size) if i % 2 == 0 else range(size - 1, -1, -1)
        order += [(i, j) for j in row]
    return order


def hold_setup(data_ramp):
    """Setup of the D edge before a hold search. The range of the search then starts where D has returned
    a whole settle time before the clock edge, so that its low end always fails."""
    return 1.5 * data_ramp + SETTLED


def predict(found, i, j, ramps, guess):
    """Start of a search at grid point (i, j) from the points already found: the point one clock slew back,
    moved as much as the last finished point of this row moved against its own; along the first row, a straight
    line in data ramp through the two nearest points."""
    if (i - 1, j) in found:
        moves = [found[(i, k)] - found[(i - 1, k)] for k in range(len(ramps))
                 if (i, k) in found and (i - 1, k) in found]
        return found[(i - 1, j)] + (moves[-1] if moves else 0.0)
    row = sorted(k for line, k in found if line == i)
    if len(row) >= 2:
        k1, k2 = sorted(row, key=lambda k: abs(k - j))[:2]
        slope = (found[(i, k2)] - found[(i, k1)]) / (ramps[k2] - ramps[k1])
        return found[(i, k1)] + slope * (ramps[j] - ramps[k1])
    if row:
        return found[(i, row[0])]
    return guess


class Searches:
    """Setup, hold and pulse-width searches of one flop; measure is a Flop or a stand-in with its capture().
    With clocked, a second such measure of the clocked history, each setup and hold is the larger of the
    two histories'."""

    def __init__(self, measure, settings, progress=lambda text: None, label="", clocked=None):
        self.measure = measure
        self.clocked = clocked
        self.settings = settings
        self.search = settings["search"]
        self.index = settings["grid"]["constraint_slew_ns"]
        self.progress = progress
        self.label = label
        self.tolerance = self.search["tolerance_ps"] * 1e-12
        self.counts = {"reference": 0, "setup": 0, "hold": 0, "pulse": 0, "clocked": 0}

    def _ramp(self, slew):
        return full_ramp(slew * 1e-9, self.settings["thresholds"])

    def _say(self, text):
        self.progress(f"{self.label}{text}")

    def _limits(self, low, high, start):
        return {"tolerance": self.tolerance, "max_steps": self.search["max_steps"],
                "start": min(max(start, low), high)}

    def reference(self, clock_slew, data_slew, new, measure=None):
        """Clock-to-Q with D settled long before the edge."""
        setup = hold_setup(self._ramp(data_slew))
        capture = (measure or self.measure).capture(clock_slew, data_slew, 1 - new, new, setup)
        self.counts["reference"] += 1
        if capture.delay is None or not capture.kept:
            raise SequentialError(f"no capture of {new} with D settled {setup * 1e12:.0f} ps before the edge "
                                  f"({clock_slew} ns clock, {data_slew} ns data)")
        return capture.delay

    def _captures(self, phase, clock_slew, new, width):
        clock_ramp, data_ramp = self._ramp(clock_slew), self._ramp(FAST_SLEW)
        setup = width + (clock_ramp + data_ramp) / 2 + SETTLED if phase == "low" else hold_setup(data_ramp)
        capture = self.measure.capture(clock_slew, FAST_SLEW, 1 - new, new, setup, **{phase: width})
        return capture.delay is not None and capture.kept

    def setup(self, clock_slew, data_slew, new, reference, start, measure=None):
        measure = measure or self.measure
        low, high = -1e-9, self._ramp(data_slew) + 0.5e-9
        found = constraint(lambda offset: measure.capture(clock_slew, data_slew, 1 - new, new, offset).outcome,
                           reference, low, high, push_out=self.search["push_out"], **self._limits(low, high, start))
        self.counts["setup"] += found.simulations
        return found

    def hold(self, clock_slew, data_slew, captured, reference, start, measure=None):
        """Hold of D after capturing captured: the largest of the hold that lets Q change and the hold with D equal to
        Q before the edge. The second is searched only where it fails at the first, since it passes at every
        larger hold. Returns the hold and both searches, the second None where it was not needed."""
        measure = measure or self.measure
        data_ramp = self._ramp(data_slew)
        setup = hold_setup(data_ramp)
        low, high = -setup + data_ramp + self.tolerance, 1e-9
        changing = constraint(
            lambda offset: measure.capture(clock_slew, data_slew, 1 - captured, captured, setup, offset).outcome,
            reference, low, high, push_out=self.search["push_out"], **self._limits(low, high, start))
        self.counts["hold"] += changing.simulations + 1

        def steady(offset):
            return measure.capture(clock_slew, data_slew, captured, captured, None, offset).kept

        if steady(changing.offset):
            return changing, changing, None
        found = pass_fail(steady, changing.offset, high,
                          **self._limits(changing.offset, high, changing.offset + FIRST * self.tolerance))
        self.counts["hold"] += found.simulations
        return worst([changing, found]), changing, found

    def _passes(self, outcome, reference):
        return outcome.delay is not None and outcome.kept and outcome.delay <= reference * (1 + self.search["push_out"])

    def clocked_setup(self, clock_slew, data_slew, new, idle):
        """Setup of the clocked history where it exceeds idle, the idle history's; None where the clocked
        history captures at idle, so that its setup is no larger."""
        reference = self.reference(clock_slew, data_slew, new, self.clocked)
        outcome = self.clocked.capture(clock_slew, data_slew, 1 - new, new, idle).outcome
        self.counts["clocked"] += 1
        if self._passes(outcome, reference):
            return None
        found = self.setup(clock_slew, data_slew, new, reference, idle + FIRST * self.tolerance, self.clocked)
        return max(found.offset, idle + self.tolerance)

    def clocked_hold(self, clock_slew, data_slew, captured, idle):
        """Hold of the clocked history where it exceeds idle, the idle history's; None where the clocked
        history passes at idle, with D changing and with D steady."""
        reference = self.reference(clock_slew, data_slew, captured, self.clocked)
        setup = hold_setup(self._ramp(data_slew))
        changing = self.clocked.capture(clock_slew, data_slew, 1 - captured, captured, setup, idle).outcome
        self.counts["clocked"] += 1
        if self._passes(changing, reference):
            self.counts["clocked"] += 1
            if self.clocked.capture(clock_slew, data_slew, captured, captured, None, idle).kept:
                return None
        found = self.hold(clock_slew, data_slew, captured, reference, idle + FIRST * self.tolerance, self.clocked)[0]
        return max(found.offset, idle + self.tolerance)

    def pulse(self, phase, clock_slew, start):
        """Shortest clock phase, high after the capturing edge or low before it, that still captures both values.
        The second value is searched only where it fails at the width found for the first."""
        low, high = self.tolerance, self._ramp(clock_slew) + 2e-9
        first = pass_fail(lambda width: self._captures(phase, clock_slew, 1, width), low, high,
                          **self._limits(low, high, start))
        self.counts["pulse"] += first.simulations + 1
        if self._captures(phase, clock_slew, 0, first.offset):
            return first
        second = pass_fail(lambda width: self._captures(phase, clock_slew, 0, width), first.offset, high,
                           **self._limits(first.offset, high, first.offset + FIRST * self.tolerance))
        self.counts["pulse"] += second.simulations
        return second

    def run(self):
        size = len(self.index)
        ramps = [self._ramp(slew) for slew in self.index]
        order = serpentine(size)
        table = lambda: [[None] * size for _ in range(size)]
        result = {kind: {"rise": table(), "fall": table()}
                  for kind in ("reference", "setup", "hold", "hold_changing", "hold_steady", "setup_idle", "hold_idle",
                               "setup_clocked", "hold_clocked")}

        # REFERENCES
        for done, (i, j) in enumerate(order, start=1):
            for new in (1, 0):
                result["reference"][EDGES[new]][i][j] = self.reference(self.index[i], self.index[j], new)
            self._say(f"reference clock-to-Q, point {done} of {size * size}")

        # SETUP
        for new in (1, 0):
            side, found = EDGES[new], {}
            for done, (i, j) in enumerate(order, start=1):
                start = predict(found, i, j, ramps, GUESS["setup"])
                one = self._searching(f"setup {side}", i, j, lambda: self.setup(
                    self.index[i], self.index[j], new, result["reference"][side][i][j], start))
                found[(i, j)] = result["setup"][side][i][j] = result["setup_idle"][side][i][j] = one.offset
                if self.clocked is not None:
                    clocked = self._searching(f"clocked setup {side}", i, j, lambda: self.clocked_setup(
                        self.index[i], self.index[j], new, one.offset))
                    result["setup_clocked"][side][i][j] = clocked
                    if clocked is not None:
                        result["setup"][side][i][j] = clocked
                self._say(f"setup {side}, point {done} of {len(order)}")

        # HOLD
        # D rising after the edge is the hold of a captured 0, and falling that of a captured 1.
        for captured, side in ((0, "rise"), (1, "fall")):
            found = {}
            for done, (i, j) in enumerate(order, start=1):
                start = predict(found, i, j, ramps, GUESS["hold"])
                hold, changing, steady = self._searching(f"hold {side}", i, j, lambda: self.hold(
                    self.index[i], self.index[j], captured, result["reference"][EDGES[captured]][i][j], start))
                result["hold"][side][i][j] = result["hold_idle"][side][i][j] = hold.offset
                found[(i, j)] = result["hold_changing"][side][i][j] = changing.offset
                result["hold_steady"][side][i][j] = None if steady is None else steady.offset
                if self.clocked is not None:
                    clocked = self._searching(f"clocked hold {side}", i, j, lambda: self.clocked_hold(
                        self.index[i], self.index[j], captured, hold.offset))
                    result["hold_clocked"][side][i][j] = clocked
                    if clocked is not None:
                        result["hold"][side][i][j] = clocked
                self._say(f"hold {side}, point {done} of {len(order)}")

        # PULSE WIDTHS
        result["pulse_boundary"] = {"high": [None] * size, "low": [None] * size}
        result["min_pulse_width"] = {"high": [None] * size, "low": [None] * size}
        for phase in ("high", "low"):
            start = GUESS[phase]
            for i, slew in enumerate(self.index):
                if i:
                    start = result["pulse_boundary"][phase][i - 1] + (ramps[i] - ramps[i - 1]) / 2
                found = self._searching(f"{phase} pulse", i, None, lambda: self.pulse(phase, slew, start))
                result["pulse_boundary"][phase][i] = found.offset
                result["min_pulse_width"][phase][i] = found.offset * self.search["pulse_guard"]
                self._say(f"{phase} pulse width, point {i + 1} of {size}")
        result["simulations"] = dict(self.counts)
        return result

    def _searching(self, what, i, j, search):
        where = f"{self.index[i]} ns clock" + ("" if j is None else f", {self.index[j]} ns data")
        try:
            return search()
        except SearchError as error:
            raise SequentialError(f"{self.label}{what} at {where}: {error}") from None


# CHARACTERISATION
# A flop is characterised in three parts, each in a process of its own: the grid (leakage, input pins and the
# clock-to-Q tables), the constraint searches and the midpoints.

def grid(session, corner, cell, spec, settings, progress):
    label = f"{cell} {corner['name']}: "
    flop = Flop(session, corner, cell, spec, settings)

    # LEAKAGE
    leaks = flop.leakage()
    progress(f"{label}leakage in {len(leaks)} states")

    # INPUT PINS
    # The clock's energy depends on D, because the precharged node discharges on every rising edge while
    # D is 0, so it is given for each level of D.
    index = settings["grid"]["constraint_slew_ns"]
    clock_pin, data_pin = spec["clock"], spec["data"]
    states = {clock_pin: [f"!{data_pin}", data_pin], data_pin: [None]}
    pins = {pin: {"index": index, "states": [{"when": when, "rise_power": [], "fall_power": []} for when in whens]}
            for pin, whens in states.items()}
    for number, slew in enumerate(index, start=1):
        measured = {clock_pin: [flop.clock_energy(slew, level, leaks) for level in (0, 1)],
                    data_pin: [flop.data_energy(slew, leaks)]}
        for pin, values in measured.items():
            for state, value in zip(pins[pin]["states"], values):
                state["rise_power"].append(value["rise_power"])
                state["fall_power"].append(value["fall_power"])
            if number == 1:
                for side in ("rise", "fall"):
                    charges = [value[f"{side}_capacitance"] for value in values]
                    pins[pin][f"{side}_capacitance"] = sum(charges) / len(charges)
        progress(f"{label}input energy and capacitance, point {number} of {len(index)}")

    # CLOCK TO Q
    slew_index, load_index = slews(settings), loads(settings, cell)
    tables = {name: [[0.0] * len(load_index) for _ in slew_index] for name in TABLES}
    total, done = len(slew_index) * len(load_index), 0
    for i, slew in enumerate(slew_index):
        for j, load in enumerate(load_index):
            for name, value in flop.table_point(slew, load, leaks).items():
                tables[name][i][j] = value
            done += 1
            progress(f"{label}{clock_pin} to {spec['output']}, point {done} of {total}")

    return {
        "kind": "flop",
        "clock": clock_pin,
        "data": data_pin,
        "output": spec["output"],
        "next_state": spec["next_state"],
        "max_capacitance": settings["cells"][cell]["max_capacitance_pf"],
        "index_1": slew_index,
        "index_2": load_index,
        "tables": tables,
        "pins": pins,
        "leakage": [{"when": item["when"], "value_nw": item["value_nw"]} for item in leaks.values()],
    }


def constraints(session, corner, cell, spec, settings, progress):
    label = f"{cell} {corner['name']}: "
    step = settings["search"]["max_step_ps"] * 1e-12
    searcher = Flop(session, corner, cell, spec, settings, max_step=step)
    clocked = Flop(session, corner, cell, spec, settings, max_step=step, history="clocked")
    begin = perf_counter()
    found = Searches(searcher, settings, progress, label, clocked).run()
    found["transients"] = session.transients
    found["seconds"] = perf_counter() - begin
    progress(f"{label}constraint searches took {found['transients']} transients in {found['seconds']:.1f} s, "
             f"against about 700 transients and 720 s a corner")
    return {"constraint_index": settings["grid"]["constraint_slew_ns"], "constraints": found}
