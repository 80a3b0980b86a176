#!/usr/bin/env python3
"""Crossings outside CI"""

import csv
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
PARALLEL = 2

BLOCKS = [
    ("pa_core", ["shunt_cap"]),
    ("bias_buffer and pa_driver", ["startup", "input_loop"]),
    ("c2_switch and output_network", ["pa_900", "pa_1800"]),
]
WRONG_BAND = [
    ("band_high_900", "high", "900 MHz"),
    ("band_low_1800", "low", "1.8 GHz"),
]
BAND_FIGURES = ["pout_dbm", "drain_eff_pct"]

ROW_LINE = re.compile(r"^row (\w+), (.*?): (.*)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def number(value):
    return f"{value:.4g}"


class Job:
    def __init__(self, bench, corner, samples=0, cores=1):
        self.bench = bench
        self.corner = corner
        self.samples = samples
        self.name = f"{bench}.{corner}" + (f".samples{samples}" if samples else "")
        self.out = OUT / self.name
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
                        "--samples", str(samples), "--out", str(self.out), "-j", str(cores)]
        self.verdicts = {}
        self.values = {}
        self.failures = []
        self.seconds = 0.0

    def text(self):
        return " ".join(self.command)

    def run(self):
        start = time.monotonic()
        result = subprocess.run(self.command, capture_output=True, text=True)
        self.seconds = time.monotonic() - start
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / f"{self.name}.log").write_text(result.stdout + result.stderr)

        # Take each row's verdict as signoff printed it
        for line in result.stdout.splitlines():
            match = ROW_LINE.match(line)
            if match:
                self.verdicts[match.group(1)] = (match.group(2), match.group(3))

        # Take every judged value, one per corner or sample
        table = self.out / "spec" / "values.csv"
        if table.is_file():
            with open(table, newline="") as handle:
                for entry in csv.DictReader(handle):
                    try:
                        self.values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
                    except (KeyError, ValueError):
                        self.failures.append(f"unreadable line in {table}: {entry}")

        if result.returncode not in (0, 1):
            last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
            self.failures.append(f"signoff exited with {result.returncode} ({last[0]})")
        for row, (status, detail) in self.verdicts.items():
            if not status.startswith(("met", "missed")):
                self.failures.append(f"row {row} {status}: {detail}")
        if result.returncode == 1 and not any(s.startswith("missed") for s, _ in self.verdicts.values()):
            if not self.failures:
                self.failures.append("signoff failed with no missed row")
        return self

    def expect(self, rows):
        for row in rows:
            if row["name"] not in self.verdicts:
                self.failures.append(f"row {row['name']} was not reported")
            elif row["name"] not in self.values and not self.failures:
                self.failures.append(f"row {row['name']} has no value in values.csv")

    def figures(self):
        found = {}
        folder = self.out / "spec" / self.bench / self.corner
        for log in ("run.log", "post.log"):
            path = folder / log
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.match(line)
                    if match:
                        found[match.group(1)] = float(match.group(2))
        return found

    def status(self, row):
        if row not in self.verdicts:
            return "FAILED, not reported"
        status = self.verdicts[row][0]
        if status.startswith("met"):
            return "met"
        if status.startswith("missed"):
            return "**missed**"
        return f"FAILED, {status}"


def run_all(jobs, parallel):
    done = 0
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        for future in as_completed([pool.submit(job.run) for job in jobs]):
            job = future.result()
            done += 1
            counts = [sum(1 for s, _ in job.verdicts.values() if s.startswith(word))
                      for word in ("met", "missed")]
            state = f"{counts[0]} met, {counts[1]} missed"
            if job.failures:
                state += ", FAILED: " + "; ".join(job.failures)
            print(f"crossings: [{done}/{len(jobs)}] {job.bench} at {job.corner}: {state} "
                  f"({job.seconds:.0f} s)", flush=True)


def git_state():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with changes not yet committed" if dirty else "")


def main():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in config["corner"]}
    rows = config["spec"]

    # Sort the rows into crossings, wrong band and mismatch
    shortest = [bench for _, benches in BLOCKS for bench in benches]
    crossing_rows = [row for row in rows if bench_of(row) in shortest and not row.get("samples")]
    crossing_corners = [name for name in corners
                        if any(name in row["corners"] for row in crossing_rows)]
    band_rows = {bench: [row for row in rows if bench_of(row) == bench] for bench, _, _ in WRONG_BAND}
    band_corner = band_rows[WRONG_BAND[0][0]][0]["corners"][0]
    sample_rows = [row for row in rows if row.get("samples")]
    samples = sample_rows[0]["samples"]
    sample_corner = sample_rows[0]["corners"][0]
    sample_bench = bench_of(sample_rows[0])

    # Build the job list, two simulations at a time
    crossing_jobs = {(bench, corner): Job(bench, corner)
                     for corner in crossing_corners for bench in shortest}
    band_jobs = {bench: Job(bench, band_corner) for bench, _, _ in WRONG_BAND}
    mismatch_job = Job(sample_bench, sample_corner, samples=samples, cores=PARALLEL)

    started = time.monotonic()
    print(f"crossings: {len(crossing_jobs)} crossing runs at {', '.join(crossing_corners)}, "
          f"{len(band_jobs)} wrong-band runs at {band_corner}, "
          f"{sample_bench} with {samples} samples at {sample_corner}", flush=True)
    run_all(list(crossing_jobs.values()) + list(band_jobs.values()), PARALLEL)
    print(f"crossings: {sample_bench} at {sample_corner} with {samples} samples", flush=True)
    run_all([mismatch_job], 1)
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # Check that every expected figure came back
    for (bench, corner), job in crossing_jobs.items():
        job.expect([row for row in crossing_rows if bench_of(row) == bench and corner in row["corners"]])
    band_figures = {}
    for bench, job in band_jobs.items():
        job.expect(band_rows[bench])
        band_figures[bench] = job.figures()
        for figure in BAND_FIGURES:
            if figure not in band_figures[bench]:
                job.failures.append(f"no {figure} printed")
    mismatch_job.expect(sample_rows)
    for row in sample_rows:
        got = len(mismatch_job.values.get(row["name"], {}))
        if got != samples:
            mismatch_job.failures.append(f"row {row['name']} has {got} of {samples} samples")

    jobs = list(crossing_jobs.values()) + list(band_jobs.values()) + [mismatch_job]
    failed = [job for job in jobs if job.failures]
    misses = [(row, corner, crossing_jobs[(bench_of(row), corner)])
              for corner in crossing_corners for row in crossing_rows
              if corner in row["corners"]
              and crossing_jobs[(bench_of(row), corner)].status(row["name"]) == "**missed**"]

    # Write the page
    lines = [
        "# eskdualbandpa at the crossings",
        "",
        "This page is written by `scripts/crossings.py` (`make crossings`). Edit the script, "
        "not the page, and run it again after any change to the circuits.",
        "",
        "The corners that CI runs move process, passives, supply and temperature together. "
        "The crossings below take them apart inside the specification's ranges (1.71 to 1.89 V, "
        "-40 to 85 C): fast transistors hot at the lowest supply, and the MIM and poly corners "
        "set against the transistor corner at both temperature ends. On sky130 res and cap "
        "of a corner are both low or both high. The shunt ratio is the figure most at risk, "
        "because a 15% shift of C3 against the junctions moves it by about 0.17.",
        "",
        "Each block's shortest bench is run once at each crossing, with pa_core from its extraction "
        "and the other blocks from their schematics, by "
        "`signoff sim` on `crossings/crossings.toml`. That configuration holds the same limits "
        "as the specification's rows, and signoff judges each figure. These runs are not part of CI. "
        f"The figures below come from one run of `make crossings` on {git_state()}.",
        "",
        "| corner | process | vdd (V) | temp (C) | res and cap |",
        "|---|---|---|---|---|",
    ]
    for name in crossing_corners + [band_corner, sample_corner]:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} |")
    lines.append("")

    for blocks, benches in BLOCKS:
        lines += [f"## {blocks}", "",
                  "| corner | row | figure | value | limit | result | command |",
                  "|---|---|---|---|---|---|---|"]
        for corner in crossing_corners:
            for bench in benches:
                job = crossing_jobs[(bench, corner)]
                for row in crossing_rows:
                    if bench_of(row) != bench or corner not in row["corners"]:
                        continue
                    value = job.values.get(row["name"], {}).get(corner)
                    shown = number(value) if value is not None else "not measured"
                    lines.append(f"| {corner} | {row['name']} | {row['figure']} | {shown} | "
                                 f"{limit_text(row)} | {job.status(row['name'])} | `{job.text()}` |")
        lines.append("")

    lines += ["## Misses", ""]
    if misses:
        lines += ["The rows below miss their limit at a crossing. Each is a figure of the present "
                  "design and stays listed until the block is mended and the case becomes a row.", "",
                  "| row | corner | value | limit |", "|---|---|---|---|"]
        for row, corner, job in misses:
            lines.append(f"| {row['name']} | {corner} | "
                         f"{number(job.values[row['name']][corner])} | {limit_text(row)} |")
    else:
        lines.append("Every row is met at every crossing.")
    if any(job.failures for job in crossing_jobs.values()):
        lines += ["", "Some runs failed, so their rows are not judged:", ""]
        for job in crossing_jobs.values():
            for failure in job.failures:
                lines.append(f"- {job.bench} at {job.corner}: {failure} (`{job.text()}`)")
    lines.append("")

    # Describe the wrong band setting
    lines += ["## Wrong band setting", "",
              f"The whole circuit is run at {band_corner} with the band pin set for the other "
              "carrier. The decks include the same fixture as the pa_900 and pa_1800 benches and "
              "change only the band level.", "",
              "| band pin | carrier | " + " | ".join(row["figure"].split(".")[1] + f" ({row['unit']})"
                                                   for row in band_rows[WRONG_BAND[0][0]])
              + " | Pout (dBm) | drain efficiency (%) | command |",
              "|---|---|---|---|---|---|---|"]
    over = []
    for bench, level, carrier in WRONG_BAND:
        job = band_jobs[bench]
        cells = []
        for row in band_rows[bench]:
            value = job.values.get(row["name"], {}).get(band_corner)
            if value is None:
                cells.append("not measured")
                continue
            cells.append(number(value))
            if job.status(row["name"]) == "**missed**":
                over.append(f"{row['figure']} reaches {number(value)} V with band {level} and a "
                            f"{carrier} carrier, past its limit of {row['max']} V")
        for figure in BAND_FIGURES:
            value = band_figures[bench].get(figure)
            cells.append(number(value) if value is not None else "not measured")
        lines.append(f"| {level} | {carrier} | " + " | ".join(cells) + f" | `{job.text()}` |")
    lines.append("")
    if over:
        lines.append("A wrong band setting overstresses the devices at "
                     f"{band_corner}: " + ", and ".join(over) + ". The datasheet will therefore "
                     "state the band setting as an absolute-maximum condition.")
    else:
        limits = " and ".join(f"{row['figure'].split('.')[1]} {limit_text(row)}"
                              for row in band_rows[WRONG_BAND[0][0]])
        lines.append(f"Neither peak passes its limit ({limits}) at {band_corner}, so a wrong "
                     "band setting does not overstress the devices there.")
    for job in band_jobs.values():
        for failure in job.failures:
            lines.append(f"\n{job.bench} FAILED: {failure}")
    lines.append("")

    # List the mismatch samples
    idle_row, off_row = sample_rows[0], sample_rows[1]
    lines += ["## Start-up under mismatch", "",
              f"The startup deck runs with {samples} mismatch samples at {sample_corner}, as the bench "
              f"{sample_bench} of the crossings configuration, whose rows "
              f"{idle_row['name']} and {off_row['name']} carry samples = {samples}. "
              f"{idle_row['figure']} is g1 at rest with en high and no input (at 400 ns), and "
              f"{off_row['figure']} is the highest g1 between 500 and 600 ns with en low. "
              f"Both must stay {limit_text(idle_row)} (10% of the lowest supply). "
              f"The run is `{mismatch_job.text()}`.", "",
              f"| sample | {idle_row['figure']} (V) | {off_row['figure']} (V) |", "|---|---|---|"]
    idle_values = mismatch_job.values.get(idle_row["name"], {})
    off_values = mismatch_job.values.get(off_row["name"], {})
    high = []
    for index in range(1, samples + 1):
        where = f"{sample_corner} sample {index}"
        pair = [idle_values.get(where), off_values.get(where)]
        for row, value in zip((idle_row, off_row), pair):
            if value is not None and value > row["max"]:
                high.append(f"{row['figure']} in sample {index}")
        lines.append(f"| {index} | " + " | ".join(
            number(value) if value is not None else "not measured" for value in pair) + " |")
    lines.append("")
    if mismatch_job.failures:
        lines.append("The mismatch run FAILED: " + "; ".join(mismatch_job.failures) + ".")
    elif high:
        lines.append("g1 does not rest low in every sample: " + ", ".join(high) + ".")
    else:
        lines.append("g1 rests low in every sample, with en high and no input and with en low.")
    lines.append("")

    lines += ["## Run time", "",
              f"`make crossings` made {len(crossing_jobs) + len(band_jobs) + 1} `signoff sim` "
              f"calls, at most {PARALLEL} ngspice processes at once on one thread each. "
              f"It took {wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} minutes of CPU.", ""]

    DOC.write_text("\n".join(lines))
    print(f"crossings: wrote {DOC}", flush=True)
    print(f"crossings: {len(misses)} rows missed at a crossing, {len(failed)} runs failed, "
          f"{wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)
    for job in failed:
        print(f"crossings: FAILED {job.bench} at {job.corner}: " + "; ".join(job.failures), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
