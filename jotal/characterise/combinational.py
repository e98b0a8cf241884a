import numpy as np

from jotal.characterise.waveform import edge, integral

SETTLE = 0.3e-9               # s of quiet before the first input edge
# A coarser step than 1 ps moved slews at large loads by 6%. With exactly 1 ps, full
# steps reached an edge on a whole picosecond with a rounding error and ngspice stopped
# with "timestep too small" (tt, 0.6507 ns, 1 pF), so the limit is just under 1 ps.
MAX_STEP = 0.99e-12           # s
CAPACITANCE_SLEW = 0.05       # ns; pin capacitance is taken at the grid slew nearest this, at the least load
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class CharacteriseError(RuntimeError):
    pass


def loads(settings, cell):
    """Load index in pF, geometric from the least load to the cell's max_capacitance."""
    top = settings["cells"][cell]["max_capacitance_pf"]
    low = settings["grid"]["load_min_pf"]
    count = settings["grid"]["load_points"]
    return [float(f"{value:.4g}") for value in np.geomspace(low, top, count)]


def full_ramp(slew, thresholds):
    """0 to 100% time of a straight ramp whose slew_low to slew_high time is slew."""
    return slew * thresholds["slew_derate"] / (thresholds["slew_high"] - thresholds["slew_low"])


def instance_nets(cell, spec):
    """Nets of the cell's ports in order: ground, the cell's own supply, or the port's name and the cell's."""
    nets = []
    for port in spec["ports"]:
        if port in ("VGND", "VNB"):
            nets.append("0")
        elif port in ("VPWR", "VPB"):
            nets.append(f"vpwr_{cell}")
        else:
            nets.append(f"{port.lower()}_{cell}")
    return nets


def fixture(cell, spec):
    """Sources, load and instance of a one-input cell; its nets carry the cell's name."""
    ports = instance_nets(cell, spec)
    source = f"{spec['input'].lower()}_{cell}"
    output = f"{spec['output'].lower()}_{cell}"
    return [
        f"vdd_{cell} vpwr_{cell} 0 {{vdd}}",
        f"vin_{cell} {source} 0 pwl(0 {{a0_{cell}}} {{t1}} {{a0_{cell}}} {{t1+ramp}} {{a1_{cell}}} "
        f"{{t2}} {{a1_{cell}}} {{t2+ramp}} {{a0_{cell}}})",
        f"x_{cell} {' '.join(ports)} {cell}",
        f"cl_{cell} {output} 0 {{cload_{cell}}}",
    ]


def parameters(cell, spec=None):
    return {"ramp": 1e-10, "t1": 1e-9, "t2": 2e-9, f"a0_{cell}": 0.0, f"a1_{cell}": 0.0, f"cload_{cell}": 1e-15}


def window(ramp, load_pf):
    """Time given to one edge: the input ramp, then room for the output at this load."""
    return 0.5e-9 + 2 * ramp + load_pf * 8e-9


def slews(settings):
    """Input slew index in ns, geometric over the grid's range."""
    grid = settings["grid"]
    values = np.geomspace(grid["input_slew_min_ns"], grid["input_slew_max_ns"], grid["input_slew_points"])
    return [float(f"{value:.4g}") for value in values]


def leakage(session, corner, cell, spec):
    """Supply leakage with the input held low, then high."""
    vdd = corner["vdd"]
    supply = f"vdd_{cell}#branch"
    states = []
    for level in (0, 1):
        session.alter(**{f"a0_{cell}": level * vdd, f"a1_{cell}": level * vdd})
        session.command("op")
        current = -float(session.vector(supply)[0])
        when = spec["input"] if level else f"!{spec['input']}"
        states.append({"when": when, "value_nw": current * vdd * 1e9, "current": current})
    session.alter(**{f"a0_{cell}": 0.0, f"a1_{cell}": vdd})
    return states


def measure(session, corner, cell, spec, settings, slew, load, leaks=None, capacitance=None):
    """Delay, transition and, given the leakage, internal energy of both output edges at one input slew (ns)
    and load (pF)."""
    thresholds = settings["thresholds"]
    vdd = corner["vdd"]
    output, source, supply = f"{spec['output'].lower()}_{cell}", f"{spec['input'].lower()}_{cell}", f"vdd_{cell}#branch"
    ramp = full_ramp(slew * 1e-9, thresholds)
    span = window(ramp, load)
    t1 = SETTLE
    t2 = t1 + span
    stop = t2 + span
    session.alter(ramp=ramp, t1=t1, t2=t2, **{f"cload_{cell}": load * 1e-12})
    time = session.transient(1e-12, stop, MAX_STEP)
    out = session.vector(output)
    source_wave = session.vector(source)
    current = -session.vector(supply)

    # First edge: input rises at t1, second: input falls at t2
    values = {}
    for start, input_rising in ((t1, True), (t2, False)):
        output_rising = input_rising != (spec["sense"] == "negative_unate")
        reference, _ = edge(time, source_wave, vdd, input_rising, start - 1e-15, thresholds)
        middle, transition = edge(time, out, vdd, output_rising, start - 1e-15, thresholds)
        side = "rise" if output_rising else "fall"
        values[f"cell_{side}"] = (middle - reference) * 1e9
        values[f"{side}_transition"] = transition * 1e9
        if leaks is not None:
            charge = integral(time, current, start, start + span)
            energy = vdd * charge - leaks[1 if input_rising else 0]["current"] * vdd * span
            if output_rising:
                energy -= load * 1e-12 * vdd * vdd
            values[f"{side}_power"] = energy * 1e12

        # Pin capacitance: charge over swing
        if capacitance is not None:
            input_current = -session.vector(f"vin_{cell}#branch")
            charge = integral(time, input_current, start, start + span)
            capacitance["rise" if input_rising else "fall"] = abs(charge) / vdd * 1e12

    for name, value in values.items():
        if not np.isfinite(value):
            raise CharacteriseError(f"{cell} {corner['name']}: {name} at {slew} ns and {load} pF is not a number")
    return values


def characterise(session, corner, cell, spec, settings, progress):
    slew_index = slews(settings)
    load_index = loads(settings, cell)
    leaks = leakage(session, corner, cell, spec)

    tables = {name: [[0.0] * len(load_index) for _ in slew_index] for name in TABLES}
    capacitance = {}
    nearest = min(range(len(slew_index)), key=lambda i: abs(np.log(slew_index[i] / CAPACITANCE_SLEW)))
    total = len(slew_index) * len(load_index)
    done = 0
    for i, slew in enumerate(slew_index):
        for j, load in enumerate(load_index):
            probe = capacitance if (i == nearest and j == 0) else None
            values = measure(session, corner, cell, spec, settings, slew, load, leaks, probe)
            for name, value in values.items():
                tables[name][i][j] = value
            done += 1
            progress(f"{cell} {corner['name']}: point {done} of {total}")

    return {
        "kind": "combinational",
        "input": spec["input"],
        "output": spec["output"],
        "function": spec["function"],
        "sense": spec["sense"],
        "max_capacitance": settings["cells"][cell]["max_capacitance_pf"],
        "index_1": slew_index,
        "index_2": load_index,
        "tables": tables,
        "capacitance": capacitance,
        "leakage": [{"when": item["when"], "value_nw": item["value_nw"]} for item in leaks],
    }
