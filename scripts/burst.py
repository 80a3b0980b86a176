#!/usr/bin/env python3
"""Figures of one burst: hold Pout, supply at the enable edges, and the supply's lag behind the code"""

import argparse
import math
import os
import sys

import numpy as np

import pout

LOAD = 50.0
CYCLES = 10
BITS = 8
COLUMNS = ["v(rfout)", "v(xdut.vddpa_reg)", "v(en_pa)", "v(vdd_pad)"] + [f"v(code{bit})" for bit in range(BITS)]


def read_burst(path):
    waves = pout.read_waves(path)
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise pout.RecordError(f"{path} has no column {', '.join(missing)}")
    return waves


def crossings(time, values, level, rising):
    """Times where values cross level in the given direction, interpolated."""
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def code_target(waves):
    """vdd x code / 256 from the code bits as the logic drives them."""
    supply = waves["v(vdd_pad)"]
    code = sum((waves[f"v(code{bit})"] > supply / 2) * (1 << bit) for bit in range(BITS))
    return supply * code / 256


def hold_power(waves, freq, hold_end):
    """Pout in dBm over the last whole cycles before hold_end."""
    time = waves["time"]
    period = 1 / freq
    start = hold_end - CYCLES * period
    if start < time[0] or hold_end > time[-1]:
        raise pout.RecordError(f"the record does not hold {CYCLES} cycles before {hold_end:.4g} s")
    power = pout.output_power(time, waves["v(rfout)"], start, period, CYCLES, LOAD)
    if power <= 0:
        raise pout.RecordError("no output at the carrier in the hold")
    return 10 * math.log10(power / 1e-3)


def enable_edges(waves):
    """Magnitude of vddpa_reg where en_pa first rises and last falls through half of vdd.

    A supply ringing below ground at an edge is as wrong as one above it, so the figures are magnitudes.
    """
    time, enable, supply = waves["time"], waves["v(en_pa)"], waves["v(xdut.vddpa_reg)"]
    middle = float(np.median(waves["v(vdd_pad)"])) / 2
    rises, falls = crossings(time, enable, middle, True), crossings(time, enable, middle, False)
    if not len(rises) or not len(falls) or falls[-1] < rises[0]:
        raise pout.RecordError("en_pa does not rise and then fall in the record")
    return abs(float(np.interp(rises[0], time, supply))), abs(float(np.interp(falls[-1], time, supply)))


def ramp_lag(waves, hold_end):
    """Larger delay of vddpa_reg behind the code's target at half the target's hold value, up and down.

    Each delay is signed, and negative where the supply crosses before its target.
    """
    time, supply = waves["time"], waves["v(xdut.vddpa_reg)"]
    target = code_target(waves)
    held = float(np.interp(hold_end, time, target))
    if held <= 0:
        raise pout.RecordError("the code's target is 0 at the end of the hold")
    half = held / 2
    lags = []
    for rising in (True, False):
        wanted = crossings(time, target, half, rising)
        reached = crossings(time, supply, half, rising)
        if not len(wanted) or not len(reached):
            raise pout.RecordError(f"the supply or its target never crosses {half:.3f} V "
                                   f"{'upward' if rising else 'downward'}")
        first = wanted[0] if rising else wanted[-1]
        # A supply that leads its target gives a negative lag, so take the nearest crossing.
        lags.append(float(reached[np.argmin(np.abs(reached - first))] - first))
    return max(lags)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--freq", type=float, required=True, help="carrier frequency, Hz")
    parser.add_argument("--hold-end", type=float, required=True, help="time at which tx_on falls, s")
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "burst.txt"))
    arguments = parser.parse_args()

    try:
        waves = read_burst(arguments.waves)
        figures = {"pout_hold_dbm": hold_power(waves, arguments.freq, arguments.hold_end)}
        figures["en_on_supply_v"], figures["en_off_supply_v"] = enable_edges(waves)
        figures["ramp_lag_ns"] = ramp_lag(waves, arguments.hold_end) * 1e9
    except pout.RecordError as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
