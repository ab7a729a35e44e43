#!/usr/bin/env python3
"""Figures of a whole-sensor run: ones-count against the front end's own ratio,
wrong decisions, gap-order errors of bs and swap, and the simulator's cost a clock.

The deck writes, in $SIGNOFF_DIR, BENCH.txt (time clk run int_rst bs e_l e_r
outp outn, linearised) and BENCH_edges.txt (time clk phi1 phi2 phi2e ckc swap
bs strobe plates at every accepted timepoint, plates being intp - intn), both by wrdata with wr_singlescale and
wr_vecnames, and calls rusage after its transient, which lands in run.log.
"""

import argparse
import os
import sys

import numpy as np

from waveforms import crossings, log_values, read_table as read_any, report

ALPHA = 27 / 2
COLUMNS = ("time", "clk", "run", "int_rst", "bs", "e_l", "e_r", "outp", "outn")
EDGE_COLUMNS = ("time", "clk", "phi1", "phi2", "phi2e", "ckc", "swap", "bs", "strobe", "plates")
SETTLED = 1e-6
DECIDED = 5e-3
STROBE_START = 0.2
STROBE_EARLY = 1e-6
SWAP_LAG = 200e-9
SWAP_LEAD = 5e-9
CKC_STARTED = 0.1
COST_LINES = {
    "cpu_s": "Transient analysis time",
    "accepted": "Accepted timepoints",
    "timepoints": "Transient timepoints",
    "iterations": "Transient iterations",
}


class WaveformError(ValueError):
    pass


def read_table(path, columns):
    return read_any(path, columns, WaveformError)


def read_waveforms(path):
    return read_table(path, COLUMNS)


def cycles(waves):
    """One record for each whole clock: phi1 from a rising clk edge, phi2 from the falling one."""
    time, clk = waves["time"], waves["clk"]
    level = 0.5 * clk.max()
    rises = crossings(time, clk, level, True)
    falls = crossings(time, clk, level, False)

    def sample(name, at):
        return float(np.interp(at, time, waves[name]))

    records = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise WaveformError(f"clock from {start:.6g} s has {len(inside)} falling edges")
        fall = inside[0]
        middle_phi2 = 0.5 * (fall + end)
        records.append({
            "start": start,
            "fall": fall,
            "run": sample("run", middle_phi2) > level,
            "int_rst": sample("int_rst", middle_phi2) > level,
            "bs": sample("bs", middle_phi2) > level,
            "e_l1": sample("e_l", fall - SETTLED),
            "e_r1": sample("e_r", fall - SETTLED),
            "e_l2": sample("e_l", end - SETTLED),
            "e_r2": sample("e_r", end - SETTLED),
            "vo": sample("outp", end - SETTLED) - sample("outn", end - SETTLED),
        })
    return records


def conversion(records, count=None):
    """Run cycles after the last integrator reset, the first `count` of them if given."""
    resets = [index for index, record in enumerate(records) if record["int_rst"]]
    if not resets:
        raise WaveformError("the run has no integrator reset")
    runs = [record for record in records[resets[-1] + 1:] if record["run"]]
    if count is not None:
        if len(runs) < count:
            raise WaveformError(f"the run has {len(runs)} modulator cycles, not {count}")
        runs = runs[:count]
    return runs


def count_error(runs, alpha=ALPHA):
    """|ones - N mu| with mu from the packets that the front end really gave in this run."""
    ones = [record for record in runs if record["bs"]]
    zeros = [record for record in runs if not record["bs"]]
    if not ones or not zeros:
        raise WaveformError("the bitstream holds only one value")

    # dVBE packets step e_l up and e_r down, VBE packets move e_l to vss and back
    dvbe = np.mean([0.5 * ((r["e_l2"] - r["e_l1"]) + (r["e_r1"] - r["e_r2"])) for r in zeros])
    vbe = np.mean([0.5 * (r["e_l1"] + r["e_l2"]) for r in ones])
    if dvbe <= 0 or vbe <= 0:
        raise WaveformError(f"packets have the wrong sign: dVBE {dvbe:.4g} V, VBE {vbe:.4g} V")
    mu = alpha * dvbe / (vbe + alpha * dvbe)
    return {
        "count_error": abs(len(ones) - len(runs) * mu),
        "ones": len(ones),
        "cycles": len(runs),
        "mu_fe": mu,
        "vbe_mv": 1e3 * vbe,
        "dvbe_mv": 1e3 * dvbe,
        "residue_mv": 1e3 * runs[-1]["vo"],
    }


def strobe_inputs(edges):
    """Times at which the strobe starts to rise, and the plate difference the latch sees then."""
    time, strobe = edges["time"], edges["strobe"]
    level = 0.5 * edges["clk"].max()
    starts = crossings(time, strobe, STROBE_START * 2 * level, True)
    return starts, np.interp(starts, time, edges["plates"])


def decision_errors(records, strobes, plates):
    """Modulator cycles whose bs disagrees with the sign of the C_int plates at the strobe
    that decided it, where the plates were at least DECIDED apart.

    The strobe that decides the bs of a clock fires in that clock's gap, after its clk
    rises and before clk falls, and exactly one must be found there. The linearised
    table places clk's rising edge up to one grid step late, so the window opens
    STROBE_EARLY ahead of it.
    """
    errors = 0
    for before, after in zip(records[:-1], records[1:]):
        if not (before["run"] and after["run"]):
            continue
        opens = after["start"] - STROBE_EARLY
        inside = np.nonzero((strobes >= opens) & (strobes < after["fall"]))[0]
        if len(inside) != 1:
            raise WaveformError(f"clock from {after['start']:.6g} s has {len(inside)} strobes")
        seen = plates[inside[0]]
        errors += abs(seen) >= DECIDED and (seen > 0) != after["bs"]
    return errors


def gap_order_errors(edges):
    """Clocks in which bs or swap moved outside the gap order.

    bs may move only between ckc rising and phi1 rising, while phi2 and phi2e are low. The
    flip-flop can answer before ckc reaches half the supply, so ckc need only have begun
    to rise (CKC_STARTED of the supply).
    swap may move only with phi2 (within SWAP_LAG after it, or SWAP_LEAD before it),
    and may fall only once phi2e is low.
    """
    time, clk = edges["time"], edges["clk"]
    level = 0.5 * clk.max()
    starts = crossings(time, clk, level, True)
    phi2_rises = crossings(time, edges["phi2"], level, True)
    phi2_falls = crossings(time, edges["phi2"], level, False)
    if len(starts) < 2:
        raise WaveformError("the edge record holds fewer than two clocks")
    if abs(len(phi2_falls) - len(starts)) > 1 or abs(len(phi2_rises) - len(starts)) > 1:
        raise WaveformError(f"phi2 has {len(phi2_rises)} rising and {len(phi2_falls)} falling "
                            f"edges in {len(starts)} clocks, so the clock generator stopped")

    def high(name, at):
        return np.interp(at, time, edges[name]) > level

    def with_phi2(at, phi2_edges):
        lag = at - phi2_edges
        return bool(np.any((lag >= -SWAP_LEAD) & (lag <= SWAP_LAG)))

    bad = []
    for at in np.concatenate([crossings(time, edges["bs"], level, rising) for rising in (True, False)]):
        started = np.interp(at, time, edges["ckc"]) > CKC_STARTED * 2 * level
        if high("phi1", at) or high("phi2", at) or high("phi2e", at) or not started:
            bad.append(at)
    for at in crossings(time, edges["swap"], level, True):
        if not with_phi2(at, phi2_rises):
            bad.append(at)
    for at in crossings(time, edges["swap"], level, False):
        if high("phi2e", at) or not with_phi2(at, phi2_falls):
            bad.append(at)
    return len({int(np.searchsorted(starts, at)) for at in bad})


def clock_count(waves):
    time, clk = waves["time"], waves["clk"]
    rises = crossings(time, clk, 0.5 * clk.max(), True)
    if len(rises) < 3:
        raise WaveformError("fewer than three clock edges, so the clock period is unknown")
    period = float(np.median(np.diff(rises)))
    return (time[-1] - time[0]) / period


def run_cost(log_text, clocks):
    """CPU seconds, accepted timepoints and Newton iterations a clock, from ngspice's rusage."""
    values = log_values(log_text, COST_LINES.values(), WaveformError)
    found = {key: values[label] for key, label in COST_LINES.items()}
    if clocks <= 0 or found["timepoints"] <= 0:
        raise WaveformError("no clocks or no timepoints to divide by")
    return {
        "cpu_s_per_clock": found["cpu_s"] / clocks,
        "timepoints_per_clock": found["accepted"] / clocks,
        "iterations_per_point": found["iterations"] / found["timepoints"],
    }


def figures_of_run(options):
    base = os.path.join(options.folder, options.bench)
    waves = read_waveforms(base + ".txt")
    records = cycles(waves)
    figures = count_error(conversion(records, options.cycles))
    edges = read_table(base + "_edges.txt", EDGE_COLUMNS)
    figures["decision_errors"] = decision_errors(records, *strobe_inputs(edges))
    figures["gap_order_errors"] = gap_order_errors(edges)
    try:
        with open(os.path.join(options.folder, "run.log")) as stream:
            log_text = stream.read()
    except OSError as error:
        raise WaveformError(f"cannot read run.log: {error}") from None
    figures.update(run_cost(log_text, clock_count(waves)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", help="bench name; reads BENCH.txt, BENCH_edges.txt and run.log")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cycles", type=int, help="modulator cycles to count after the reset")
    options = parser.parse_args(argv)
    return report("whole_sensor", lambda: figures_of_run(options), WaveformError)


if __name__ == "__main__":
    sys.exit(main())
