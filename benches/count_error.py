#!/usr/bin/env python3
"""Ones-count of a whole-sensor run against the ratio of its own front end.

The deck writes clk, run, int_rst, bs, e_l, e_r, outp and outn with wrdata
(wr_singlescale, wr_vecnames) to $SIGNOFF_DIR/BENCH.txt.
"""

import argparse
import os
import sys

import numpy as np

ALPHA = 27 / 2
COLUMNS = ("time", "clk", "run", "int_rst", "bs", "e_l", "e_r", "outp", "outn")
SETTLED = 1e-6


class WaveformError(ValueError):
    pass


def read_waveforms(path):
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    if any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path} has a row of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path} has a value that is not a number") from None
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} is empty or holds nan")
    waves = {name: table[:, names.index(name)] for name in COLUMNS}
    if np.any(np.diff(waves["time"]) <= 0):
        raise WaveformError(f"{path} has time that does not increase")
    return waves


def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", help="bench name; reads BENCH.txt in $SIGNOFF_DIR or the folder given")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cycles", type=int, help="modulator cycles to count after the reset")
    options = parser.parse_args(argv)
    try:
        runs = conversion(cycles(read_waveforms(os.path.join(options.folder, options.bench + ".txt"))),
                          options.cycles)
        figures = count_error(runs)
    except WaveformError as error:
        print(f"count_error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
