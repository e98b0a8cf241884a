import numpy as np

from jotal.characterise.waveform import edge, integral

SETTLE = 0.3e-9               # s of quiet before the first input edge
MAX_STEP = 1e-12              # s; a coarser step moved slews at large loads by 6%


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


def fixture(cell, spec):
    """Sources, load and instance of a one-input cell; its nets carry the cell's name."""
    ports = []
    for port in spec["ports"]:
        if port in ("VGND", "VNB"):
            ports.append("0")
        elif port in ("VPWR", "VPB"):
            ports.append(f"vpwr_{cell}")
        else:
            ports.append(f"{port.lower()}_{cell}")
    source = f"{spec['input'].lower()}_{cell}"
    output = f"{spec['output'].lower()}_{cell}"
    return [
        f"vdd_{cell} vpwr_{cell} 0 {{vdd}}",
        f"vin_{cell} {source} 0 pwl(0 {{a0_{cell}}} {{t1}} {{a0_{cell}}} {{t1+ramp}} {{a1_{cell}}} "
        f"{{t2}} {{a1_{cell}}} {{t2+ramp}} {{a0_{cell}}})",
        f"x_{cell} {' '.join(ports)} {cell}",
        f"cl_{cell} {output} 0 {{cload_{cell}}}",
    ]


def parameters(cell):
    return {f"a0_{cell}": 0.0, f"a1_{cell}": 0.0, f"cload_{cell}": 1e-15}


def window(ramp, load_pf):
    """Time given to one edge: the input ramp, then room for the output at this load."""
    return 0.5e-9 + 2 * ramp + load_pf * 8e-9


def characterise(session, corner, cell, spec, settings, progress):
    thresholds = settings["thresholds"]
    vdd = corner["vdd"]
    slews = settings["grid"]["input_slew_ns"]
    load_index = loads(settings, cell)
    output, source, supply = f"{spec['output'].lower()}_{cell}", f"{spec['input'].lower()}_{cell}", f"vdd_{cell}#branch"

    # LEAKAGE
    leakage = []
    for level in (0, 1):
        session.alter(**{f"a0_{cell}": level * vdd, f"a1_{cell}": level * vdd})
        session.command("op")
        current = -float(session.vector(supply)[0])
        when = spec["input"] if level else f"!{spec['input']}"
        leakage.append({"when": when, "value_nw": current * vdd * 1e9, "current": current})
    session.alter(**{f"a0_{cell}": 0.0, f"a1_{cell}": vdd})

    tables = {name: [[0.0] * len(load_index) for _ in slews]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    capacitance = {}
    total = len(slews) * len(load_index)
    done = 0
    for i, slew in enumerate(slews):
        for j, load in enumerate(load_index):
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
            for edge_index, (start, input_rising) in enumerate(((t1, True), (t2, False))):
                output_rising = input_rising != (spec["sense"] == "negative_unate")
                reference, _ = edge(time, source_wave, vdd, input_rising, start - 1e-15, thresholds)
                middle, transition = edge(time, out, vdd, output_rising, start - 1e-15, thresholds)
                charge = integral(time, current, start, start + span)
                energy = vdd * charge - leakage[1 if input_rising else 0]["current"] * vdd * span
                if output_rising:
                    energy -= load * 1e-12 * vdd * vdd
                    tables["cell_rise"][i][j] = (middle - reference) * 1e9
                    tables["rise_transition"][i][j] = transition * 1e9
                    tables["rise_power"][i][j] = energy * 1e12
                else:
                    tables["cell_fall"][i][j] = (middle - reference) * 1e9
                    tables["fall_transition"][i][j] = transition * 1e9
                    tables["fall_power"][i][j] = energy * 1e12

                # Pin capacitance: charge over swing, at the second slew and the least load
                if i == 1 and j == 0:
                    input_current = -session.vector(f"vin_{cell}#branch")
                    charge = integral(time, input_current, start, start + span)
                    capacitance["rise" if input_rising else "fall"] = abs(charge) / vdd * 1e12
            done += 1
            progress(f"{cell} {corner['name']}: point {done} of {total}")

    for name, table in tables.items():
        if not np.all(np.isfinite(table)):
            raise CharacteriseError(f"{cell} {corner['name']}: {name} holds a value that is not a number")
    return {
        "kind": "combinational",
        "input": spec["input"],
        "output": spec["output"],
        "function": spec["function"],
        "sense": spec["sense"],
        "max_capacitance": settings["cells"][cell]["max_capacitance_pf"],
        "index_1": slews,
        "index_2": load_index,
        "tables": tables,
        "capacitance": capacitance,
        "leakage": [{"when": item["when"], "value_nw": item["value_nw"]} for item in leakage],
    }
