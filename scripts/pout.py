#!/usr/bin/env python3
"""Output power, drain efficiency and harmonics"""

import argparse
import math
import os
import sys

import numpy as np

POINTS_PER_CYCLE = 256
SETTLE_LIMIT_DB = 0.1
END_TOLERANCE = 1e-6

# The columns the script needs, each with the header names it may carry.
# ngspice names a column as it was written on the wrdata line; a branch current
# asked for as vvddpa#branch keeps that name.
COLUMNS = {
    "rfout": ("v(rfout)",),
    "vddpa": ("v(vddpa)",),
    "ivddpa": ("i(vvddpa)", "vvddpa#branch"),
    "vdd": ("v(vdd)",),
    "ivdd": ("i(vvdd)", "vvdd#branch"),
    "g1": ("v(xdut.g1)",),
    "drain": ("v(xdut.drain)",),
}


class RecordError(Exception):
    """A waves file that cannot give trustworthy figures."""


def read_waves(path):
    if not os.path.isfile(path):
        raise RecordError(f"no waves file at {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"waves file {path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise RecordError(f"{path}: first line is not a header starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(
                f"{path} line {number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path} line {number}: cannot read a number in {line.strip()!r}")
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds non-finite values (nan or inf)")
    return {name: table[:, index] for index, name in enumerate(names)}


def pick_columns(waves, path):
    picked = {}
    for key, choices in COLUMNS.items():
        found = [name for name in choices if name in waves]
        if not found:
            raise RecordError(f"{path} has no column {' or '.join(choices)}")
        picked[key] = waves[found[0]]
    return picked


def read_record(path):
    waves = read_waves(path)
    columns = pick_columns(waves, path)
    columns["time"] = waves["time"]
    return columns


def resample(time, values, start, period, cycles):
    steps = np.arange(cycles * POINTS_PER_CYCLE)
    grid = start + steps * (period / POINTS_PER_CYCLE)
    return np.interp(grid, time, values)


def harmonic(samples, cycles, order=1):
    """Peak amplitude at order times the carrier. The samples must span whole cycles on a uniform grid."""
    phase = 2 * np.pi * order * cycles * np.arange(len(samples)) / len(samples)
    return 2 * abs(np.sum(samples * np.exp(-1j * phase))) / len(samples)


def output_power(time, rfout, start, period, cycles, load):
    amplitude = harmonic(resample(time, rfout, start, period, cycles), cycles)
    return amplitude ** 2 / (2 * load)


def dc_power(time, voltage, current, start, period, cycles):
    """Power delivered by a source whose current is recorded flowing into its + terminal, as ngspice gives it."""
    product = resample(time, voltage * current, start, period, cycles)
    return -float(np.mean(product))


def switch_on_ratio(time, g1, drain, vdd, start, period, cycles):
    """Drain voltage at each rising mid-supply crossing of g1 over that cycle's drain peak, averaged."""
    grid = start + np.arange(cycles * POINTS_PER_CYCLE + 1) * (period / POINTS_PER_CYCLE)
    gate = np.interp(grid, time, g1)
    drain = np.interp(grid, time, drain)
    middle = 0.5 * float(np.mean(np.interp(grid, time, vdd)))
    ratios = []
    for cycle in range(cycles):
        first, last = cycle * POINTS_PER_CYCLE, (cycle + 1) * POINTS_PER_CYCLE
        below = gate[first:last] < middle
        rising = np.nonzero(below & (gate[first + 1:last + 1] >= middle))[0]
        if len(rising) != 1:
            raise RecordError(
                f"g1 crosses {middle:.3f} V upward {len(rising)} times in cycle {cycle + 1} "
                f"of the last {cycles}, not once")
        index = first + rising[0]
        share = (middle - gate[index]) / (gate[index + 1] - gate[index])
        at_turn_on = drain[index] + share * (drain[index + 1] - drain[index])
        peak = float(np.max(drain[first:last + 1]))
        if peak <= 0:
            raise RecordError(f"drain peak is {peak:.3g} V in cycle {cycle + 1}, not positive")
        ratios.append(at_turn_on / peak)
    return float(np.mean(ratios))


def window(time, freq, tstop, cycles):
    """Return (start, held): where the last whole cycles begin, and how many whole cycles the record holds."""
    if np.any(np.diff(time) < 0):
        raise RecordError("time goes backwards in the record")
    end = time[-1]
    if end < tstop * (1 - END_TOLERANCE):
        raise RecordError(f"record ends early, at {end:.6g} s before --tstop {tstop:.6g} s")
    period = 1 / freq
    held = math.floor((end - time[0]) / period + END_TOLERANCE)
    if held < cycles:
        raise RecordError(
            f"record spans {held} whole cycles of {freq:.6g} Hz, fewer than {cycles}")
    return end - cycles * period, held


def distortion(columns, freq, tstop, cycles):
    """Return (h2_dbc, h3_dbc): the second and third harmonic of rfout over the carrier, last whole cycles."""
    time = columns["time"]
    start, _ = window(time, freq, tstop, cycles)
    period = 1 / freq
    # The third harmonic needs ten recorded points a period, so no step in the window may
    # exceed period/30; the whole-circuit benches save a point every period/200 at most.
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    largest = float(np.max(np.diff(time[first:])))
    if largest > period / 30:
        raise RecordError(
            f"too coarse for the third harmonic: a time step of {largest:.4g} s in the last "
            f"{cycles} cycles, over a tenth of its period ({period / 30:.4g} s)")
    samples = resample(time, columns["rfout"], start, period, cycles)
    carrier = harmonic(samples, cycles)
    if carrier <= 0:
        raise RecordError("no output at the carrier in the last cycles")
    return tuple(20 * math.log10(harmonic(samples, cycles, order) / carrier) for order in (2, 3))


def measure(columns, freq, tstop, load, cycles):
    """Return (pout_w, pdc_pa_w, pdc_vdd_w, von_ratio) over the last whole cycles of the record."""
    time = columns["time"]
    start, held = window(time, freq, tstop, cycles)
    period = 1 / freq
    pout = output_power(time, columns["rfout"], start, period, cycles, load)
    if held >= 2 * cycles:
        before = output_power(time, columns["rfout"], start - cycles * period,
                              period, cycles, load)
        if pout <= 0 or before <= 0:
            raise RecordError("no output at the carrier in the last cycles")
        change = 10 * math.log10(pout / before)
        if abs(change) > SETTLE_LIMIT_DB:
            raise RecordError(
                f"not settled: Pout changed by {change:+.3f} dB between the last "
                f"{cycles} cycles and the {cycles} before them (limit {SETTLE_LIMIT_DB} dB)")
    if pout <= 0:
        raise RecordError("no output at the carrier in the last cycles")
    pdc_pa = dc_power(time, columns["vddpa"], columns["ivddpa"], start, period, cycles)
    if pdc_pa <= 0:
        raise RecordError(
            f"DC power of vddpa is {pdc_pa * 1e3:.6g} mW, not positive "
            "(a swapped current sign or a dead power stage)")
    pdc_vdd = dc_power(time, columns["vdd"], columns["ivdd"], start, period, cycles)
    von_ratio = switch_on_ratio(time, columns["g1"], columns["drain"], columns["vdd"],
                                start, period, cycles)
    return pout, pdc_pa, pdc_vdd, von_ratio


def waves_path(given):
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, "waves.txt") if folder else "waves.txt"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--freq", type=float, required=True, help="carrier frequency, Hz")
    parser.add_argument("--tstop", type=float, required=True, help="transient stop time, s")
    parser.add_argument("--load", type=float, default=50.0, help="load resistance, ohm")
    parser.add_argument("--cycles", type=int, default=10, help="whole cycles to measure over")
    parser.add_argument("--file", help="waves file (default $SIGNOFF_DIR/waves.txt or ./waves.txt)")
    arguments = parser.parse_args()
    for name in ("freq", "tstop", "load", "cycles"):
        value = getattr(arguments, name)
        if not (math.isfinite(value) and value > 0):
            parser.error(f"--{name} must be a positive number")

    path = waves_path(arguments.file)
    try:
        columns = read_record(path)
        print(f"pout: read {len(columns['time'])} points from {path}")
        h2_dbc, h3_dbc = distortion(columns, arguments.freq, arguments.tstop, arguments.cycles)
        pout, pdc_pa, pdc_vdd, von_ratio = measure(columns, arguments.freq, arguments.tstop,
                                                   arguments.load, arguments.cycles)
    except RecordError as error:
        print(f"pout: error: {error}", file=sys.stderr)
        return 1

    print(f"pout: last {arguments.cycles} cycles of {arguments.freq:.6g} Hz "
          f"into {arguments.load:g} ohm")
    print(f"pout_dbm = {10 * math.log10(pout / 1e-3):.4f}")
    print(f"drain_eff_pct = {100 * pout / pdc_pa:.4f}")
    print(f"pdc_total_mw = {(pdc_pa + pdc_vdd) * 1e3:.4f}")
    print(f"von_ratio = {von_ratio:.4f}")
    print(f"h2_dbc = {h2_dbc:.4f}")
    print(f"h3_dbc = {h3_dbc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
