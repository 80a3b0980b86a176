#!/usr/bin/env python3
"""Drain efficiency gained by the right state of M3"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pout  # noqa: E402

BANDS = {"900": 0.9e9, "1800": 1.8e9}


def efficiency(path, freq, tstop, cycles):
    power, supply, _, _ = pout.measure(pout.read_record(path), freq, tstop, 50.0, cycles)
    return 100 * power / supply


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tstop", type=float, required=True, help="transient stop time, s")
    parser.add_argument("--cycles", type=int, default=10, help="whole cycles to measure over")
    parser.add_argument("--folder", help="folder of the records (default $SIGNOFF_DIR or .)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")

    try:
        for band, freq in BANDS.items():
            right = efficiency(str(folder / f"waves_{band}_right.txt"), freq, arguments.tstop, arguments.cycles)
            other = efficiency(str(folder / f"waves_{band}_other.txt"), freq, arguments.tstop, arguments.cycles)
            print(f"technique: {band} MHz, drain efficiency {right:.2f}% in the right state, {other:.2f}% in the other")
            print(f"gain_{band}_pts = {right - other:.4f}")
    except pout.RecordError as error:
        print(f"technique: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
