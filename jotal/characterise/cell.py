import os
import time
from pathlib import Path

from jotal.characterise import combinational, sequential
from jotal.characterise.ngspice import kit_session
from jotal.checks import interpolation

KINDS = {"combinational": combinational, "flop": sequential}
PARTS = {"combinational": ("grid",), "flop": ("grid", "constraints", "midpoints")}


def say(text):
    print(text, flush=True)


def circuit(corner, cell, spec, netlist):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    kind = KINDS[spec["kind"]]
    lines = [f"* jotal characterisation of {cell}, corner {corner['name']}",
             f".lib {pdk}/libs.tech/combined/sky130.lib.spice {corner['process']}",
             f".include {netlist}"]
    parameters = {"vdd": corner["vdd"], **kind.parameters(cell, spec)}
    lines.append(".param " + " ".join(f"{name}={value:.6e}" for name, value in parameters.items()))
    lines.append(f".temp {corner['temp']}")
    lines += kind.fixture(cell, spec)
    lines.append(".end")
    return lines


def characterise_part(corner, cell, spec, netlist, settings, folder, part):
    """One part of a cell's characterisation in a process and ngspice session of its own. A second cell's fixture
    in the same circuit would be simulated in every transient, and a flop beside jotal_inv_8 made the inverter's
    transients five times slower."""
    os.chdir(folder)
    start = time.time()
    session = kit_session()
    session.circuit(circuit(corner, cell, spec, netlist))
    name = corner["name"]
    say(f"characterise {name}: {cell} {part}: models and netlist loaded in {time.time() - start:.1f} s")

    if spec["kind"] == "combinational":
        result = combinational.characterise(session, corner, cell, spec, settings, say)
        measure = lambda slew, load: combinational.measure(session, corner, cell, spec, settings, slew, load)
        result["midpoints"] = midpoints(spec["input"], spec["output"], result["index_1"], result["index_2"],
                                        measure, f"{cell} {name}")
    elif part == "grid":
        result = sequential.grid(session, corner, cell, spec, settings, say)
    elif part == "constraints":
        result = sequential.constraints(session, corner, cell, spec, settings, say)
    else:
        flop = sequential.Flop(session, corner, cell, spec, settings)
        result = {"midpoints": midpoints(spec["clock"], spec["output"], combinational.slews(settings),
                                         combinational.loads(settings, cell), flop.table_point, f"{cell} {name}")}
    result["parts"] = {part: {"transients": session.transients, "seconds": time.time() - start}}
    say(f"characterise {name}: {cell} {part} took {session.transients} transients in {time.time() - start:.1f} s")
    return result


def midpoints(related, pin, index_1, index_2, measure, label):
    """Tables at the midpoints for the interpolation check, in the session that holds the grid's models."""
    return [{"related": related, "pin": pin,
             **interpolation.simulate(index_1, index_2, measure, lambda text: say(f"{label}: {text}"))}]
