#!/usr/bin/env python3
"""Model bench"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import classe  # noqa: E402
import pout  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("bias_buffer", "pa_driver", "pa_core", "c2_switch", "output_network")
HARMONICS = 12
LOAD_OHM = 50.0
RECORD_S = 80e-9
DRIVE_CYCLES, JUDGED_CYCLES = 30, 10
THRESHOLD_RANGE_DBM = (-40.0, 0.0)
THRESHOLD_STEPS = 8

# band name, carrier, band pin as a fraction of vdd, whole-circuit bench
BANDS = {"900": (0.9e9, 0, "pa_900"), "1800": (1.8e9, 1, "pa_1800")}


class BenchError(Exception):
    """A block simulation or the model failed."""


def deck(bench, params=""):
    """A bench deck with the corner's header and netlist, and params set just before its control block."""
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    body = classe.inline_includes(body, tuple(f"cells/{cell}.spice" for cell in LEAF_CELLS))
    if params:
        body = body.replace(".control", f"{params}\n.control", 1)
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body])


def ngspice(text, folder, name):
    """Run one deck in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^\s*(Error|error:)", done.stdout + done.stderr, re.M):
        raise BenchError(f"ngspice failed on {folder / name}, see {name}.log")
    return done.stdout


def figures(log, names):
    """The named figures that a log prints as 'name = value'."""
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


# Block simulations

def stack(folder):
    print("model: stack on-resistance, saturation and leakage (pa_core)", flush=True)
    log = ngspice(deck("model_stack.sp"), folder / "stack", "stack.sp")
    return figures(log, ("ron_ohm", "isat_ma", "idle_ma"))


def shunt(folder):
    print("model: shunt capacitance in each band state (pa_core, shunt_cap)", flush=True)
    log = ngspice(deck("shunt_cap.sp"), folder / "shunt", "shunt.sp")
    return figures(log, ("c_low_pf", "c_high_pf"))


def network(folder):
    """Drain impedance at each harmonic, DC feed resistance and loss at the carrier."""
    print("model: load network impedance and loss (output_network, c2_switch)", flush=True)
    log = ngspice(deck("model_network.sp"), folder / "network", "network.sp")
    result = {}
    for band, (frequency, _, _) in BANDS.items():
        result[band] = read_network(folder / "network" / f"network_{band}.txt", frequency)
        result[band]["rdc_ohm"] = figures(log, (f"rdc_{band}_ohm",))[f"rdc_{band}_ohm"]
    return result


def read_network(path, frequency):
    """Drain impedance at each harmonic and the loss at the carrier from an AC record with 1 A into the drain."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if table.shape != (HARMONICS, 4) or not np.allclose(table[:, 0], frequency * np.arange(1, HARMONICS + 1)):
        raise BenchError(f"{path} does not hold harmonics 1 to {HARMONICS} of {frequency:g} Hz")
    z_re, z_im, load = table[:, 1], table[:, 2], table[:, 3]
    if z_re[0] <= 0 or load[0] <= 0:
        raise BenchError(f"{path} gives no power into the network or the load at the carrier")

    # Power in is Re(Z) / 2, power out |v(load)|^2 / 2 R
    loss_db = 10 * math.log10((z_re[0] / 2) / (load[0] ** 2 / (2 * LOAD_OHM)))
    return {"z_re": z_re, "z_im": z_im, "loss_db": loss_db}


def drive(folder, band, level_dbm, vdd):
    """g1's high and low levels and duty cycle over the last cycles at one input level."""
    frequency, band_level, _ = BANDS[band]
    run = folder / "driver" / f"{band}_{level_dbm:+.3f}"
    ngspice(deck("model_driver.sp", f".param fband={frequency} band_level={band_level * vdd} level_dbm={level_dbm}"),
            run, "driver.sp")
    return g1_levels(run / "driver.txt", frequency, vdd)


def g1_levels(path, frequency, vdd):
    """g1's high and low levels and its duty cycle above vdd / 2 over the last cycles of a record."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    period = 1 / frequency
    if table.shape[1] != 2 or table[-1, 0] < DRIVE_CYCLES * period * (1 - 1e-6):
        raise BenchError(f"{path} ends before {DRIVE_CYCLES} cycles")
    grid = np.linspace(table[-1, 0] - JUDGED_CYCLES * period, table[-1, 0], JUDGED_CYCLES * 2000, endpoint=False)
    g1 = np.interp(grid, table[:, 0], table[:, 1])
    return {"high": g1.max(), "low": g1.min(), "duty": float(np.mean(g1 > vdd / 2))}


def rail_to_rail(levels, vdd):
    return levels["high"] > 0.9 * vdd and levels["low"] < 0.1 * vdd


def driver(folder, band, vdd):
    """Duty at 0 dBm and the lowest input level at which g1 still swings rail to rail."""
    print(f"model: gate drive threshold at {band} MHz (bias_buffer, pa_driver)", flush=True)
    nominal = drive(folder, band, 0.0, vdd)
    if not rail_to_rail(nominal, vdd):
        raise BenchError(f"g1 does not swing rail to rail at 0 dBm in the {band} MHz band "
                         f"({nominal['low']:.3f} to {nominal['high']:.3f} V)")
    low, high = THRESHOLD_RANGE_DBM
    if rail_to_rail(drive(folder, band, low, vdd), vdd):
        raise BenchError(f"g1 still swings rail to rail at {low} dBm, below the search range")
    for _ in range(THRESHOLD_STEPS):
        middle = (low + high) / 2
        if rail_to_rail(drive(folder, band, middle, vdd), vdd):
            high = middle
        else:
            low = middle
    return {"duty": nominal["duty"], "threshold_dbm": high}


# Verilator model

def svh_array(rows):
    return "'{" + ", ".join("'{" + ", ".join(f"{value:.6g}" for value in row) + "}" for row in rows) + "}"


def write_params(path, parameters):
    """The model's parameters as the macro that model_run passes to the model."""
    bands = list(BANDS)
    pair = lambda key: "'{" + ", ".join(f"{parameters[band][key]:.6g}" for band in bands) + "}"  # noqa: E731
    lines = [
        "// Generated by scripts/model_bench.py from the block simulations of one corner",
        "`define ESKDUALBANDPA_PARAMS \\",
        f"    .HARMONICS({HARMONICS}), \\",
        f"    .RON_OHM({parameters['ron_ohm']:.6g}), .ISAT_MA({parameters['isat_ma']:.6g}), "
        f".IDLE_MA({parameters['idle_ma']:.6g}), \\",
        f"    .FREQ_HZ('{{{', '.join(f'{BANDS[band][0]:.6g}' for band in bands)}}}), .CSH_PF({pair('csh_pf')}), "
        f".DUTY({pair('duty')}), \\",
        f"    .THRESHOLD_DBM({pair('threshold_dbm')}), .RDC_OHM({pair('rdc_ohm')}), .LOSS_DB({pair('loss_db')}), \\",
        f"    .ZRE_OHM({svh_array(parameters[band]['z_re'] for band in bands)}), \\",
        f"    .ZIM_OHM({svh_array(parameters[band]['z_im'] for band in bands)})",
        ""]
    path.write_text("\n".join(lines))


def build_model(folder):
    """Compile model_run with the parameters in folder."""
    command = ["verilator", "-f", str(ROOT / "model/verilator.f"), "--Mdir", str(folder / "obj"), f"-I{folder}",
               str(ROOT / "model/eskdualbandpa_model.sv"), str(ROOT / "model/model_run.sv"),
               "--top-module", "model_run"]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"Verilator failed, see {folder / 'verilator.log'}")
    return folder / "obj" / "Vmodel_run"


def run_model(binary, points, folder):
    """Run the model at (band, en, pin_dbm, vddpa_v) points and return (pout_dbm, idc_ma) for each."""
    path = folder / "points.txt"
    path.write_text("".join(f"{band} {en} {pin:.4f} {vddpa:.4f}\n" for band, en, pin, vddpa in points))
    done = subprocess.run([str(binary), f"+points={path}"], capture_output=True, text=True)
    results = [(float(pout_dbm), float(idc_ma)) for pout_dbm, idc_ma in
               re.findall(r"^point .* pout_dbm (\S+) idc_ma (\S+)$", done.stdout, re.M)]
    if done.returncode or len(results) != len(points):
        raise BenchError(f"the model gave {len(results)} of {len(points)} points:\n{done.stdout[-1000:]}{done.stderr}")
    return results


# Whole circuit

def whole_circuit(folder, band):
    frequency, _, bench = BANDS[band]
    print(f"model: whole circuit at {band} MHz ({bench})", flush=True)
    run = folder / bench
    ngspice(deck(f"{bench}.sp"), run, f"{bench}.sp")
    columns = pout.read_record(str(run / "waves.txt"))
    power, _, _, _ = pout.measure(columns, frequency, RECORD_S, LOAD_OHM, 10)
    return 10 * math.log10(power / 1e-3)


def parameters_of(folder, vdd):
    """Every model parameter from the block simulations of this corner."""
    parameters = stack(folder)
    shunt_pf = shunt(folder)
    bands = network(folder)
    for band in BANDS:
        bands[band].update(driver(folder, band, vdd))
    bands["900"]["csh_pf"] = shunt_pf["c_low_pf"]
    bands["1800"]["csh_pf"] = shunt_pf["c_high_pf"]
    parameters.update(bands)
    return parameters


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        parameters = parameters_of(folder, vdd)
        write_params(folder / "model_params.svh", parameters)

        # Build the model while the transistors run
        with ThreadPoolExecutor(3) as pool:
            binary = pool.submit(build_model, folder)
            transistors = {band: pool.submit(whole_circuit, folder, band) for band in BANDS}
            binary = binary.result()
            transistors = {band: job.result() for band, job in transistors.items()}
        print("model: Verilator model at 0 dBm in, vddpa at vdd", flush=True)
        results = run_model(binary, [(BANDS[band][1], 1, 0.0, vdd) for band in BANDS], folder)
    except (BenchError, pout.RecordError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Report the parameters and the agreement
    print(f"ron_ohm = {parameters['ron_ohm']:.4f}")
    print(f"isat_ma = {parameters['isat_ma']:.2f}")
    print(f"idle_ma = {parameters['idle_ma']:.4g}")
    for band in BANDS:
        values = parameters[band]
        print(f"csh_{band}_pf = {values['csh_pf']:.4f}")
        print(f"duty_{band} = {values['duty']:.4f}")
        print(f"threshold_{band}_dbm = {values['threshold_dbm']:.2f}")
        print(f"rdc_{band}_ohm = {values['rdc_ohm']:.4f}")
        print(f"loss_{band}_db = {values['loss_db']:.4f}")
        print(f"zre_{band}_ohm = {values['z_re'][0]:.3f}")
        print(f"zim_{band}_ohm = {values['z_im'][0]:.3f}")
    for band, (model_dbm, idc_ma) in zip(BANDS, results):
        print(f"pout_model_{band}_dbm = {model_dbm:.3f}")
        print(f"idc_model_{band}_ma = {idc_ma:.2f}")
        print(f"pout_transistor_{band}_dbm = {transistors[band]:.3f}")
        print(f"pout_error_{band}_db = {abs(model_dbm - transistors[band]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
