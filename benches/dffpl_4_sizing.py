"""Sizing study of jotal_dffpl_4 beside sky130_fd_sc_hd__dfxtp_4, in plain ngspice.

    python3 benches/dffpl_4_sizing.py                        both schematics at tt
    python3 benches/dffpl_4_sizing.py --corner ss --no-kit   our schematic at ss
    python3 benches/dffpl_4_sizing.py --w XPP=1.26 --l XC2N=0.3    a trial with other sizes (um)
    python3 benches/dffpl_4_sizing.py --netlist build/extracted/jotal_dffpl_4.spice \\
        --kit-netlist build/extracted/sky130_fd_sc_hd__dfxtp_4.spice     both extracted
"""
import multiprocessing
import os
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dfftspc_4_sizing as base  # noqa: E402
from dfftspc_4_sizing import MAX_SLEW, PS, SLEW, Bench, circuit  # noqa: E402
from jotal.characterise.ngspice import Session  # noqa: E402
from jotal.characterise.waveform import MeasureError, crossing  # noqa: E402

CELL = "jotal_dffpl_4"
NODES = ("ckb", "ck", "ckd", "pb", "p", "dd", "m", "mb")


def probes():
    return {name: f"v(x_{CELL}.{name})" for name in NODES}


def pulse(bench, clock_slew, old, new):
    """Times of one capture at the measured edge, in s after CLK's 50% point: the pulse's rise and fall at
    VDD/2, the crossings of the clock nets, m, mb and Q, and the extremes of pb and p as shares of VDD."""
    nodes = probes()
    capture, when = bench.run(CELL, clock_slew, old, new, 0.8e-9, probes=list(nodes.values()))
    vdd, t = bench.corner["vdd"], capture.time
    e2 = crossing(t, capture.waves["clock"], vdd / 2, True, when.edges[1] - when.clock_ramp)
    p = capture.waves[nodes["p"]]
    result = {"p_rise": crossing(t, p, vdd / 2, True, e2 - 50 * PS) - e2}
    for name, rising in (("ckb", False), ("ck", True), ("pb", False)):
        result[name] = crossing(t, capture.waves[nodes[name]], vdd / 2, rising, e2 - when.clock_ramp) - e2
    result["ckd"] = crossing(t, capture.waves[nodes["ckd"]], vdd / 2, False, e2) - e2
    result["p_fall"] = crossing(t, p, vdd / 2, False, e2 + result["p_rise"]) - e2
    window = (t > e2) & (t < e2 + result["p_fall"] + 0.2e-9)
    result["pb_low"] = float(np.min(capture.waves[nodes["pb"]][window])) / vdd
    result["p_high"] = float(np.max(p[window])) / vdd
    if old != new:
        result["m"] = crossing(t, capture.waves[nodes["m"]], vdd / 2, bool(new), e2) - e2
        result["mb"] = crossing(t, capture.waves[nodes["mb"]], vdd / 2, not new, e2) - e2
        result["q"] = crossing(t, capture.waves["q"], vdd / 2, bool(new), e2) - e2
    return result


def d_delay(bench):
    """50% delay from D to dd for both edges of D, which moves in the low phase before the measured edge."""
    nodes = probes()
    result = {}
    for new in (1, 0):
        capture, when = bench.run(CELL, SLEW, 1 - new, new, 0.8e-9, probes=[nodes["dd"], "v(d_jotal_dffpl_4)"])
        vdd, t = bench.corner["vdd"], capture.time
        start = when.edges[1] - 0.8e-9 - when.data_ramp
        moved = crossing(t, capture.waves["v(d_jotal_dffpl_4)"], vdd / 2, bool(new), start)
        result["rise" if new else "fall"] = crossing(t, capture.waves[nodes["dd"]], vdd / 2, bool(new), start) - moved
    return result


def sample(job):
    """Pulse figures of one mismatch sample, in a process and ngspice session of its own."""
    netlist, corner, settings, max_step, seed, load = job
    base.LOAD = load
    os.chdir(tempfile.mkdtemp(prefix=f"dffpl_4_sample_{seed}_"))
    session = Session()
    session.command("set num_threads=1")
    session.command(f"setseed {seed}")
    # Mismatch comes from the kit's _mm section of the same process
    lines = circuit(corner, netlist, None, (CELL,))
    lines[1] = lines[1].rstrip() + "_mm"
    session.circuit(lines)
    bench = Bench(session, corner, settings, max_step)
    result = {"seed": seed}
    try:
        result["d_delay"] = d_delay(bench)
        for clock_slew in (SLEW, MAX_SLEW):
            for old, new in ((0, 1), (1, 0)):
                result[(clock_slew, new)] = pulse(bench, clock_slew, old, new)
    except MeasureError as error:
        result["failed"] = str(error)
    return result


def spread(samples, corner):
    """Mean and sigma over mean of the pulse width and write time, and the least room between them."""
    print(f"{len(samples)} mismatch samples at {corner}, seeds {samples[0]['seed']} to {samples[-1]['seed']}")
    failed = [item for item in samples if "failed" in item]
    for item in failed:
        print(f"seed {item['seed']} failed: {item['failed']}")
    samples = [item for item in samples if "failed" not in item]
    for clock_slew in (SLEW, MAX_SLEW):
        for new in (1, 0):
            figures = [item[(clock_slew, new)] for item in samples]
            width = np.array([item["p_fall"] - item["p_rise"] for item in figures])
            write = np.array([item["mb"] - item["p_rise"] for item in figures])
            room = width - write
            worst = samples[int(np.argmin(room))]["seed"]
            print(f"clock slew {clock_slew} ns, capturing {new}: width {width.mean() / PS:6.1f} ps "
                  f"(sigma/mean {width.std(ddof=1) / width.mean():.4f}, sigma {width.std(ddof=1) / PS:.2f} ps), "
                  f"write to mb {write.mean() / PS:6.1f} ps (sigma {write.std(ddof=1) / PS:.2f} ps), "
                  f"least width less write {room.min() / PS:6.1f} ps (seed {worst})")
    for side in ("rise", "fall"):
        delay = np.array([item["d_delay"][side] for item in samples])
        print(f"D delay {side}: mean {delay.mean() / PS:6.1f} ps, sigma {delay.std(ddof=1) / PS:.2f} ps, "
              f"least {delay.min() / PS:6.1f} ps")


def main(argv=None):
    parser = base.arguments(CELL)
    parser.add_argument("--pulse-only", action="store_true", help="print the pulse figures alone")
    parser.add_argument("--load", type=float, default=base.LOAD * 1000, help="load on Q in fF")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the pulse figures alone")
    parser.add_argument("--jobs", type=int, default=4, help="samples run side by side")
    args = parser.parse_args(argv)
    base.LOAD = args.load / 1000
    with_kit = not (args.no_kit or args.pulse_only or args.samples)
    settings, corner, cells, netlist, kit = base.prepare(args, CELL, with_kit)

    os.environ["OMP_NUM_THREADS"] = "1"
    if args.samples:
        jobs = [(netlist, corner, settings, args.max_step * PS, seed, base.LOAD)
                for seed in range(1, args.samples + 1)]
        with multiprocessing.get_context("spawn").Pool(args.jobs, maxtasksperchild=1) as pool:
            samples = pool.map(sample, jobs, chunksize=1)
        spread(samples, corner["name"])
        return
    session, bench = base.open_bench(corner, netlist, kit, cells, settings, args.max_step, CELL)
    begin = time.time()
    print(f"{Path(args.netlist).name}, corner {corner['name']}, slews {SLEW} ns, load {args.load:g} fF")
    try:
        delay = d_delay(bench)
        print(f"D delay        rise {delay['rise'] / PS:6.1f} ps, fall {delay['fall'] / PS:6.1f} ps")
        for clock_slew in (SLEW, MAX_SLEW):
            for old, new in ((0, 1), (1, 0)):
                figures = pulse(bench, clock_slew, old, new)
                width = figures["p_fall"] - figures["p_rise"]
                times = ", ".join(f"{name} {figures[name] / PS:.1f}" for name in ("ckb", "ck", "pb", "ckd", "m", "mb", "q"))
                print(f"clock slew {clock_slew} ns, Q {old} to {new}: p {figures['p_rise'] / PS:.1f} to "
                      f"{figures['p_fall'] / PS:.1f} ps (width {width / PS:.1f} ps, top {figures['p_high']:.2f} VDD, "
                      f"pb low {figures['pb_low']:.2f} VDD); {times} ps; write m "
                      f"{(figures['m'] - figures['p_rise']) / PS:.1f}, mb {(figures['mb'] - figures['p_rise']) / PS:.1f} ps")
    except MeasureError as error:
        sys.exit(f"dffpl_4_sizing: {error}")
    if args.pulse_only:
        print(f"{session.transients} transients in {time.time() - begin:.1f} s")
        return

    base.print_figures(bench, cells)
    print(f"{session.transients} transients in {time.time() - begin:.1f} s")


if __name__ == "__main__":
    main()
