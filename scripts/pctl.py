#!/usr/bin/env python3
"""Output power at each held level of the power-control benches"""

import argparse
import math
import os
import sys

import numpy as np

import pout

LEVELS = (15, 10, 5, 0)
LOAD = 50.0
CYCLES = 10


def level_power(path, freq, tstop):
    """Pout in dBm over the last whole cycles of one level's record, which must have settled."""
    waves = pout.read_waves(path)
    if "v(rfout)" not in waves:
        raise pout.RecordError(f"{path} has no column v(rfout)")
    time, rfout = waves["time"], waves["v(rfout)"]
    start, held = pout.window(time, freq, tstop, CYCLES)
    period = 1 / freq
    power = pout.output_power(time, rfout, start, period, CYCLES, LOAD)
    if power <= 0:
        raise pout.RecordError(f"{path}: no output at the carrier in the last cycles")
    if held >= 2 * CYCLES:
        before = pout.output_power(time, rfout, start - CYCLES * period, period, CYCLES, LOAD)
        change = 10 * math.log10(power / before) if before > 0 else math.inf
        if abs(change) > pout.SETTLE_LIMIT_DB:
            raise pout.RecordError(
                f"{path}: not settled, Pout changed by {change:+.3f} dB between the last {CYCLES} cycles "
                f"and the {CYCLES} before them (limit {pout.SETTLE_LIMIT_DB} dB)")
    return 10 * math.log10(power / 1e-3)


def figures(powers):
    """range_db from the top level to the bottom one, and the smallest step per level between neighbours."""
    ordered = [powers[level] for level in LEVELS]
    steps = [(upper - lower) / (high - low)
             for (high, upper), (low, lower) in zip(zip(LEVELS, ordered), zip(LEVELS[1:], ordered[1:]))]
    return ordered[0] - ordered[-1], min(steps)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--freq", type=float, required=True, help="carrier frequency, Hz")
    parser.add_argument("--tstop", type=float, required=True, help="each level's transient stop time, s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    try:
        powers = {level: level_power(os.path.join(arguments.folder, f"waves_l{level}.txt"),
                                     arguments.freq, arguments.tstop) for level in LEVELS}
    except pout.RecordError as error:
        print(f"pctl: {error}", file=sys.stderr)
        return 1
    for level in LEVELS:
        print(f"pout_l{level}_dbm = {powers[level]:.4f}")
    range_db, step_db = figures(powers)
    print(f"range_db = {range_db:.4f}")
    print(f"min_step_db = {step_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
