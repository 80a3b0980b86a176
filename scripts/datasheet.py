#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import math
import os
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pout  # noqa: E402

CONFIG = "signoff/eskdualbandpa.toml"
CORNERS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
BANDS = {900: ("pa_900", 900e6, "900 MHz"), 1800: ("pa_1800", 1.8e9, "1.8 GHz")}
SUPPLIES = (1.71, 1.8, 1.89)
CARRIER_STEPS = (0.95, 1.0, 1.05)
CORES = 3
CARRIER_TOLERANCE = 0.005
SIZE = (8, 5)
DPI = 80
SIZE_LIMIT = 100_000
LEAST_SPAN = {"pout_dbm": 1.0, "drain_eff_pct": 5.0}
MODEL = "model"
TRANSISTORS = "transistors (extracted pa_core, tt)"
SWEEPS = {
    "supply": ("pout_vs_supply.csv", "vddpa_v"),
    "input": ("pout_vs_input.csv", "pin_dbm"),
}
COLUMNS = ("corner", "band", "pout_dbm", "idc_ma")
NO_CARRIER_DBM = -200.0


class DatasheetError(Exception):
    """A step that cannot give a trustworthy figure."""


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_sweep(folder, kind):
    name, axis = SWEEPS[kind]
    path = folder / name
    if not path.is_file():
        raise DatasheetError(f"no model sweep {shown(path)}: run `make sweep` first")
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in (axis, *COLUMNS) if column not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{shown(path)} has no column {', '.join(missing)} (remake it with `make sweep`)")
        for number, row in enumerate(reader, start=2):
            try:
                corner = row["corner"].strip()
                band = int(row["band"])
                values = (float(row[axis]), float(row["pout_dbm"]), float(row["idc_ma"]))
            except (AttributeError, TypeError, ValueError):
                raise DatasheetError(f"{shown(path)} line {number}: cannot read {dict(row)}")
            if corner not in CORNERS or band not in BANDS:
                raise DatasheetError(f"{shown(path)} line {number}: unknown corner {corner!r} or band {band}")
            if not all(math.isfinite(value) for value in values):
                raise DatasheetError(f"{shown(path)} line {number}: a value is not finite")
            curves.setdefault((corner, band), []).append(values)
    absent = [f"{corner} {band}" for corner in CORNERS for band in BANDS if (corner, band) not in curves]
    if absent:
        raise DatasheetError(f"{shown(path)} has no rows for {', '.join(absent)} (remake it with `make sweep`)")
    return {key: np.array(sorted(rows)) for key, rows in curves.items()}


def efficiency(pout_dbm, vddpa_v, idc_ma):
    if np.any(idc_ma <= 0):
        raise DatasheetError("the model sweep holds a supply current that is not positive")
    return 100 * 10 ** (pout_dbm / 10) / 1000 / (vddpa_v * idc_ma / 1000)


def simulate(bench, name, values, label, runs):
    out = runs / label
    log = runs / f"{label}.log"
    swept = ",".join(values)
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0",
               "--at", f"{name}={swept}", "-j", str(CORES), "--out", str(out)]
    say(f"simulate {bench} at tt, {name}={swept} (log {shown(log)})")

    # A missed row such as zvs_900 makes signoff exit 1, so judge the run by its records
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, check=False)

    prefix = f"tt_{name}_"
    found = {}
    for folder in (out / "spec" / bench).glob(prefix + "*"):
        try:
            found[float(folder.name[len(prefix):])] = folder
        except ValueError:
            continue
    folders = {}
    for value in values:
        match = [key for key in found if math.isclose(key, float(value), rel_tol=1e-9)]
        if not match:
            raise DatasheetError(f"{bench} at {name}={value} left no run folder in {shown(out)}/spec/{bench} "
                                 f"(see {shown(log)})")
        folders[float(value)] = found[match[0]]
    return folders


def read_figures(path):
    if not path.is_file():
        raise DatasheetError(f"no post log {shown(path)}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals and name.strip() in ("pout_dbm", "drain_eff_pct"):
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise DatasheetError(f"{shown(path)}: cannot read {line.strip()!r}")
    for name in ("pout_dbm", "drain_eff_pct"):
        if name not in figures or not math.isfinite(figures[name]):
            raise DatasheetError(f"{shown(path)} has no {name} line")
    return figures


def check_carrier(folder, frequency):
    try:
        columns = pout.read_record(str(folder / "waves.txt"))
    except pout.RecordError as error:
        raise DatasheetError(str(error))
    time_axis, rfout = columns["time"], columns["rfout"]
    window = time_axis >= 0.75 * time_axis[-1]
    times, values = time_axis[window], rfout[window] - np.mean(rfout[window])
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if len(rising) < 5:
        raise DatasheetError(f"{shown(folder)}: v(rfout) crosses its mean upward {len(rising)} times, too few")
    share = -values[rising] / (values[rising + 1] - values[rising])
    crossings = times[rising] + share * (times[rising + 1] - times[rising])
    measured = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    if abs(measured / frequency - 1) > CARRIER_TOLERANCE:
        raise DatasheetError(f"{shown(folder)}: v(rfout) is at {measured / 1e6:.2f} MHz, "
                             f"not the carrier {frequency / 1e6:.2f} MHz")
    return measured


def post_command(bench, frequency):
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    entries = [entry for entry in config.get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1 or "post" not in entries[0]:
        raise DatasheetError(f"{CONFIG} has no single bench {bench} with a post line")
    words = shlex.split(entries[0]["post"])
    if "--freq" not in words[:-1]:
        raise DatasheetError(f"the post line of {bench} in {CONFIG} has no --freq")
    words[words.index("--freq") + 1] = f"{frequency:.6g}"
    return words


def analyse(bench, folder, frequency):
    log = folder / "datasheet_post.log"
    command = post_command(bench, frequency)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    with open(log, "w") as handle:
        handle.write(f"# {shlex.join(command)}\n")
        handle.flush()
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, check=False).returncode
    if status != 0:
        raise DatasheetError(f"scripts/pout.py failed on {shown(folder)} at {frequency / 1e6:g} MHz "
                             f"(see {shown(log)})")
    return read_figures(log)


def supply_points(band, runs):
    bench, frequency, _ = BANDS[band]
    label = f"supply_{band}"
    folders = simulate(bench, "vdd", [f"{value:g}" for value in SUPPLIES], label, runs)
    points = {}
    for value, folder in sorted(folders.items()):
        check_carrier(folder, frequency)
        points[value] = read_figures(folder / "post.log")
        say(f"{bench} tt vdd={value:g} V: Pout {points[value]['pout_dbm']:.2f} dBm, "
            f"drain efficiency {points[value]['drain_eff_pct']:.1f} %")
    return points, runs / label


def band_points(band, runs):
    bench, centre, _ = BANDS[band]
    label = f"band_{band}"
    carriers = [centre * step for step in CARRIER_STEPS]

    # signoff's --at writes fband after the deck's own .param, and ngspice keeps the last
    # definition, so the whole deck moves to the new carrier. The bench's post line keeps
    # --freq at the centre, so every record is analysed again by scripts/pout.py at its own
    # carrier, and the carrier is first measured on v(rfout).
    folders = simulate(bench, "fband", [f"{carrier / 1e6:g}e6" for carrier in carriers], label, runs)
    points = {}
    for carrier, folder in sorted(folders.items()):
        measured = check_carrier(folder, carrier)
        points[carrier] = analyse(bench, folder, carrier)
        say(f"{bench} tt fband={carrier / 1e6:g} MHz (v(rfout) at {measured / 1e6:.2f} MHz): "
            f"Pout {points[carrier]['pout_dbm']:.2f} dBm, "
            f"drain efficiency {points[carrier]['drain_eff_pct']:.1f} %")
    return points, runs / label


SWITCHING = ("idle_vdd_ma", "idle_vddpa_ma", "disabled_vdd_ma", "enable_ns", "disable_ns", "band_up_ns",
             "band_down_ns")


def switching(runs):
    out = runs / "switching"
    log = runs / "switching.log"
    say(f"simulate pa_switching at {', '.join(CORNERS)} (log {shown(log)})")
    with open(log, "w") as handle:
        subprocess.run(["signoff", "sim", CONFIG, "pa_switching", "--corner", ",".join(CORNERS), "--samples", "0",
                        "-j", str(CORES), "--out", str(out)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                       check=False)
    rows = []
    for corner in CORNERS:
        path = out / "spec" / "pa_switching" / corner / "run.log"
        if not path.is_file():
            raise DatasheetError(f"pa_switching left no log at {shown(path)} (see {shown(log)})")
        found = {}
        for line in path.read_text().splitlines():
            name, equals, value = line.partition("=")
            if equals and name.strip() in SWITCHING:
                found[name.strip()] = float(value.split()[0])
        missing = [name for name in SWITCHING if name not in found or not math.isfinite(found[name])]
        if missing:
            raise DatasheetError(f"{shown(path)} has no {', '.join(missing)}")
        rows.append([corner] + [f"{found[name]:.4g}" for name in SWITCHING])
        say(f"pa_switching {corner}: " + ", ".join(f"{name} {found[name]:.4g}" for name in SWITCHING))
    with open(runs / "switching.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner",) + SWITCHING)
        writer.writerows(rows)
    say(f"wrote {shown(runs / 'switching.csv')}")


def save(figure, path, source):
    figure.savefig(path, dpi=DPI, metadata={"Source": source})
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise DatasheetError(f"{shown(path)} is {size} bytes, over {SIZE_LIMIT}")
    say(f"wrote {shown(path)} ({size // 1000} kB)")
    return path


def widen(axes, values, span):
    """Show at least the given span so that small changes do not fill the panel."""
    low, high = min(values), max(values)
    margin = max(span - (high - low), 0) / 2 + 0.1 * (high - low)
    axes.set_ylim(low - margin, high + margin)


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray", ha="left", va="bottom")


def plot_supply(band, model, points, sweep_path, run_folder, path):
    _, _, name = BANDS[band]
    figure, (power, drain) = plt.subplots(1, 2, figsize=SIZE)
    for corner, colour in CORNERS.items():
        vddpa, pout_dbm, idc_ma = model[(corner, band)].T
        power.plot(vddpa, pout_dbm, color=colour, label=f"{MODEL}, {corner}")
        drain.plot(vddpa, efficiency(pout_dbm, vddpa, idc_ma), color=colour)
    supplies = sorted(points)
    power.plot(supplies, [points[value]["pout_dbm"] for value in supplies], "D", color="darkorange",
               markeredgecolor="black", label=TRANSISTORS)
    drain.plot(supplies, [points[value]["drain_eff_pct"] for value in supplies], "D", color="darkorange",
               markeredgecolor="black")
    power.set_ylabel("Pout into 50 ohm (dBm)")
    drain.set_ylabel("drain efficiency (%)")
    for axes in (power, drain):
        axes.set_xlabel("vddpa (V)")
        axes.grid(alpha=0.3)
    power.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"{name} band, 0 dBm in: lines from the model, markers from {TRANSISTORS}", fontsize=9)
    footer(figure, f"model: {shown(sweep_path)}, transistors: signoff sim {shown(run_folder)} (vdd = vddpa)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path, f"{shown(sweep_path)}, {shown(run_folder)}")


def plot_input(model, sweep_path, path):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, (band, (_, _, name)) in zip(panels, BANDS.items()):
        for corner, colour in CORNERS.items():
            pin_dbm, pout_dbm, _ = model[(corner, band)].T
            carrier = pout_dbm > NO_CARRIER_DBM
            axes.plot(pin_dbm[carrier], pout_dbm[carrier], color=colour, label=f"{MODEL}, {corner}")
            # Mark where the model's driver stops switching and the carrier ends
            if not carrier.all():
                axes.axvline(pin_dbm[~carrier].max(), color=colour, linestyle=":")
        axes.set_title(f"{name} band", fontsize=9)
        axes.set_xlabel("input level (dBm)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("Pout into 50 ohm (dBm)")
    panels[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Pout against input level, model (dotted: no carrier at and below)", fontsize=9)
    footer(figure, f"model: {shown(sweep_path)}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path, shown(sweep_path))


def plot_band(points, run_folders, path):
    figure, panels = plt.subplots(2, 2, figsize=SIZE, sharex="col")
    for column, (band, (_, _, name)) in enumerate(BANDS.items()):
        carriers = sorted(points[band])
        megahertz = [carrier / 1e6 for carrier in carriers]
        power, drain = panels[0][column], panels[1][column]
        for axes, quantity, colour in ((power, "pout_dbm", "tab:blue"), (drain, "drain_eff_pct", "tab:red")):
            values = [points[band][carrier][quantity] for carrier in carriers]
            axes.plot(megahertz, values, "o-", color=colour)
            widen(axes, values, LEAST_SPAN[quantity])
            axes.grid(alpha=0.3)
        power.set_title(f"{name} band", fontsize=9)
        drain.set_xlabel("carrier (MHz)")
        drain.set_xticks(megahertz)
    panels[0][0].set_ylabel("Pout (dBm)")
    panels[1][0].set_ylabel("drain efficiency (%)")
    figure.suptitle(f"Pout and drain efficiency across each band, 0 dBm in, {TRANSISTORS}", fontsize=9)
    folders = ", ".join(shown(folder) for folder in run_folders)
    footer(figure, f"transistors: signoff sim {folders}, each record analysed at its own carrier")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path, folders)


def plot_waveforms(runs, started):
    log = runs / "plot_waveforms.log"
    say(f"plot the tt waveforms with scripts/plot_waveforms.py (log {shown(log)})")
    with open(log, "w") as handle:
        status = subprocess.run([sys.executable, "scripts/plot_waveforms.py"], cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT, check=False).returncode
    if status != 0:
        raise DatasheetError(f"scripts/plot_waveforms.py exited with {status} (see {shown(log)})")
    written = [ROOT / "doc" / f"{bench}_waveforms.png" for bench, _, _ in BANDS.values()]
    for path in written:
        if not path.is_file() or path.stat().st_mtime < started:
            raise DatasheetError(f"scripts/plot_waveforms.py did not write {shown(path)} (see {shown(log)})")
    return written


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    parser.add_argument("--sweep-dir", type=Path, default=ROOT / "build/sweep",
                        help="folder of the model sweeps (default build/sweep, from make sweep)")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc",
                        help="folder for the datasheet PNGs (default doc)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/datasheet",
                        help="folder for the whole-circuit runs (default build/datasheet)")
    arguments = parser.parse_args()
    sweeps = arguments.sweep_dir.resolve()
    doc = arguments.doc.resolve()
    runs = arguments.runs.resolve()
    started = time.time()
    written = []

    try:
        # Read the model sweeps
        say(f"read the model sweeps in {shown(sweeps)}")
        supply_model = read_sweep(sweeps, "supply")
        input_model = read_sweep(sweeps, "input")

        # Simulate the transistor points
        runs.mkdir(parents=True, exist_ok=True)
        doc.mkdir(parents=True, exist_ok=True)
        supply = {band: supply_points(band, runs) for band in BANDS}
        carrier = {band: band_points(band, runs) for band in BANDS}
        switching(runs)

        # Draw the figures
        for band in BANDS:
            points, folder = supply[band]
            written.append(plot_supply(band, supply_model, points, sweeps / SWEEPS["supply"][0], folder,
                                       doc / f"datasheet_supply_{band}.png"))
        written.append(plot_input(input_model, sweeps / SWEEPS["input"][0], doc / "datasheet_input.png"))
        written.append(plot_band({band: carrier[band][0] for band in BANDS},
                                 [carrier[band][1] for band in BANDS], doc / "datasheet_band.png"))

        # Redraw the waveforms
        written.extend(plot_waveforms(runs, started))
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    say(f"done in {time.time() - started:.0f} s, wrote:")
    for path in written:
        print(f"  {shown(path)} ({path.stat().st_size // 1000} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
