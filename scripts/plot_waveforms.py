#!/usr/bin/env python3
"""Drain and output waveforms at tt"""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"pa_900": 0.9e9, "pa_1800": 1.8e9}
SOURCE = "extracted pa_core"


def run(bench):
    folder = f"build/plots/{bench}"
    # A missed row (zvs_*) makes signoff exit 1, so the plot needs only the record, which --out empties first
    subprocess.run(["signoff", "sim", "signoff/eskdualbandpa.toml", bench, "--corner", "tt", "--samples", "0",
                    "--out", folder], cwd=ROOT, check=False)
    path = ROOT / folder / f"spec/{bench}/tt/waves.txt"
    with open(path) as handle:
        names = handle.readline().split()
    table = np.loadtxt(path, skiprows=1)
    return {name: table[:, index] for index, name in enumerate(names)}


def main():
    for bench, frequency in BENCHES.items():
        print(f"plot_waveforms: {bench}")
        waves = run(bench)
        time = waves["time"]
        window = time >= time[-1] - 3 / frequency
        shown = (time[window] - time[window][0]) * 1e9
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
        top.plot(shown, waves["v(xdut.drain)"][window], label="drain")
        top.plot(shown, waves["v(rfout)"][window], label="rfout (50 ohm)")
        top.set_ylabel("voltage (V)")
        top.set_title(f"{bench}, tt, {SOURCE}, last three cycles")
        top.grid(alpha=0.3)
        top.legend(loc="upper right")
        bottom.plot(shown, waves["v(xdut.g1)"][window], color="tab:green", label="g1")
        bottom.set_xlabel("time (ns)")
        bottom.set_ylabel("g1 (V)")
        bottom.grid(alpha=0.3)
        figure.tight_layout()
        output = ROOT / "doc" / f"{bench}_waveforms.png"
        figure.savefig(output, dpi=80)
        print(f"plot_waveforms: wrote {output.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
