#!/usr/bin/env python3
"""Output power at each held level of the power-control benches"""

import argparse
import math
import os
import sys

import pout

LEVELS = (15, 10, 5, 0)
LOAD = 50.0
CYCLES = 10


def window_power(time, rfout, end, freq):
    """Pout in W over the whole cycles that end at end."""
    period = 1 / freq
    start = end - CYCLES * period
    if start < time[0] or end > time[-1] * (1 + pout.END_TOLERANCE):
        raise pout.RecordError(f"the record does not hold {CYCLES} cycles before {end:.4g} s")
    return pout.output_power(time, rfout, start, period, CYCLES, LOAD)


def level_power(waves, end, freq, begin):
    """Pout in dBm over the last cycles before end, which must have settled since begin."""
    time, rfout = waves["time"], waves["v(rfout)"]
    power = window_power(time, rfout, end, freq)
    if power <= 0:
        raise pout.RecordError(f"no output at the carrier before {end:.4g} s")
    earlier = end - CYCLES / freq
    if earlier - CYCLES / freq < begin:
        raise pout.RecordError(f"the level from {begin:.4g} s to {end:.4g} s holds fewer than {2 * CYCLES} cycles")
    before = window_power(time, rfout, earlier, freq)
    change = 10 * math.log10(power / before) if before > 0 else math.inf
    if abs(change) > pout.SETTLE_LIMIT_DB:
        raise pout.RecordError(
            f"not settled before {end:.4g} s: Pout changed by {change:+.3f} dB between the last {CYCLES} "
            f"cycles and the {CYCLES} before them (limit {pout.SETTLE_LIMIT_DB} dB)")
    return 10 * math.log10(power / 1e-3)


def figures(powers):
    """range_db from the top level to the bottom one, and the smallest step per level between neighbours."""
    ordered = [powers[level] for level in LEVELS]
    steps = [(upper - lower) / (high - low)
             for (high, upper), (low, lower) in zip(zip(LEVELS, ordered), zip(LEVELS[1:], ordered[1:]))]
    return ordered[0] - ordered[-1], min(steps)


def read(path):
    waves = pout.read_waves(path)
    if "v(rfout)" not in waves:
        raise pout.RecordError(f"{path} has no column v(rfout)")
    return waves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--freq", type=float, required=True, help="carrier frequency, Hz")
    parser.add_argument("--ends", help="times at which levels 15, 10, 5 and 0 end, s, with commas between them")
    parser.add_argument("--single", type=float, metavar="TSTOP", help="print pout_dbm of one held record ending here")
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt"))
    arguments = parser.parse_args()

    try:
        waves = read(arguments.waves)
        if arguments.single:
            print(f"pout_dbm = {level_power(waves, arguments.single, arguments.freq, waves['time'][0]):.4f}")
            return 0
        ends = [float(value) for value in (arguments.ends or "").split(",") if value]
        if len(ends) != len(LEVELS) or sorted(ends) != ends:
            raise pout.RecordError(f"--ends must give {len(LEVELS)} rising times, not {arguments.ends!r}")
        begins = [waves["time"][0]] + ends[:-1]
        powers = {level: level_power(waves, end, arguments.freq, begin)
                  for level, end, begin in zip(LEVELS, ends, begins)}
    except (pout.RecordError, ValueError) as error:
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
