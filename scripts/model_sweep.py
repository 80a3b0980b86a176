#!/usr/bin/env python3
"""Model sweeps over supply and input level"""

import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweep"
CONFIG = "signoff/eskdualbandpa.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SUPPLY_V = np.round(np.arange(1.5, 2.0 + 1e-9, 0.05), 2)
INPUT_DBM = np.arange(-10.0, 5.0 + 1e-9, 1.0)
ERROR_FIGURES = (("pout_model", "dbm"), ("pout_transistor", "dbm"), ("pout_error", "db"),
                 ("de_model", "pct"), ("de_transistor", "pct"), ("de_error", "pts"))


def model_run(corner):
    """The model bench at one corner, through signoff; returns its run folder and printed figures."""
    out = OUT / f"model_{corner}"
    print(f"sweep: model bench at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0",
                           "--out", str(out.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (OUT / f"model_{corner}.log").write_text(done.stdout + done.stderr)
    # signoff exits 1 when a model row misses at a corner that it does not bind, so the figures decide
    folder = out / "spec" / "model" / corner
    log = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}
    binary = folder / "obj" / "Vmodel_run"
    expected = [f"{name}_{band}_{unit}" for name, unit in ERROR_FIGURES for band in model_bench.BANDS]
    if any(name not in figures for name in expected) or not binary.is_file():
        raise SystemExit(f"sweep: the model bench failed at {corner}, see {OUT / f'model_{corner}.log'}")
    return folder, binary, figures


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # Run the corners one after another, since each bench already runs three simulations at once
    runs = {corner: model_run(corner) for corner in CORNERS}

    supply_rows, input_rows, error_rows = [], [], []
    for corner, (folder, binary, figures) in runs.items():
        vdd = float(re.search(r"^\.param vdd=(\S+)", (folder / "header.spice").read_text(), re.M)[1])
        for band, (_, band_pin, _) in model_bench.BANDS.items():
            print(f"sweep: {corner}, {band} MHz", flush=True)
            points = [(band_pin, 1, 0.0, supply) for supply in SUPPLY_V]
            for supply, (pout_dbm, idc_ma) in zip(SUPPLY_V, model_bench.run_model(binary, points, folder)):
                supply_rows.append([corner, band, f"{supply:.2f}", f"{pout_dbm:.3f}", f"{idc_ma:.3f}"])
            points = [(band_pin, 1, level, vdd) for level in INPUT_DBM]
            for level, (pout_dbm, idc_ma) in zip(INPUT_DBM, model_bench.run_model(binary, points, folder)):
                input_rows.append([corner, band, f"{level:.1f}", f"{pout_dbm:.3f}", f"{idc_ma:.3f}"])
            error_rows.append([corner, band] + [figures[f"{name}_{band}_{unit}"] for name, unit in ERROR_FIGURES])

    # Write the tables
    tables = {"pout_vs_supply.csv": (["corner", "band", "vddpa_v", "pout_dbm", "idc_ma"], supply_rows),
              "pout_vs_input.csv": (["corner", "band", "pin_dbm", "pout_dbm", "idc_ma"], input_rows),
              "model_error.csv": (["corner", "band", "pout_model_dbm", "pout_transistor_dbm", "error_db",
                                   "de_model_pct", "de_transistor_pct", "de_error_pts"], error_rows)}
    for name, (header, rows) in tables.items():
        with open(OUT / name, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(rows)
        print(f"sweep: wrote {OUT / name} ({len(rows)} rows)")

    print("sweep: model against transistors at 0 dBm in")
    print("  corner    band      Pout model  transistors  error     DE model  transistors  error")
    for corner, band, model_dbm, transistor_dbm, error_db, model_pct, transistor_pct, error_pts in error_rows:
        print(f"  {corner:8s} {band:>4s} MHz  {model_dbm:6.2f} dBm  {transistor_dbm:6.2f} dBm   {error_db:.2f} dB   "
              f"{model_pct:5.1f}%    {transistor_pct:5.1f}%      {error_pts:.1f} pts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
