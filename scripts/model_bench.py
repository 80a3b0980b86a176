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
HARMONICS = 12
LOAD_OHM = 50.0
RECORD_S = 80e-9
DRIVE_CYCLES, JUDGED_CYCLES = 30, 10
THRESHOLD_RANGE_DBM = (-40.0, 0.0)
THRESHOLD_STEPS = 8
LAW_TOLERANCE = 0.05
LAW_ITERATIONS = 200

# band name, carrier, band pin as a fraction of vdd, whole-circuit bench
BANDS = {"900": (0.9e9, 0, "pa_900"), "1800": (1.8e9, 1, "pa_1800")}


class BenchError(Exception):
    """A block simulation or the model failed."""


def deck(bench, params=""):
    """A bench deck with the corner's header and netlist, and params set just before its control block."""
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    body = classe.inline_includes(body, tuple(f"cells/{cell}.spice" for cell in classe.LEAF_CELLS))
    if params:
        body = body.replace(".control", f"{params}\n.control", 1)
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body])


def ngspice(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^\s*(Error|error:)", done.stdout + done.stderr, re.M):
        raise BenchError(f"ngspice failed on {folder / name}, see {name}.log")
    return done.stdout


def figures(log, names):
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


# Block simulations

def stack(folder):
    """The stack's switch law, fitted to its DC sweep with g1 at vdd, and its leakage."""
    print("model: stack switch law and leakage (pa_core)", flush=True)
    log = ngspice(deck("model_stack.sp"), folder / "stack", "stack.sp")
    volts, amps = read_stack_sweep(folder / "stack" / "stack_sweep.txt")
    law = fit_switch_law(volts, amps)
    law.update(figures(log, ("idle_ma",)))
    return law


def read_stack_sweep(path):
    """Drain voltage and stack current of a DC sweep that starts at 0 V."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if table.shape[1] != 2 or len(table) < 20 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} does not hold a sweep of 20 points or more")
    volts, amps = table[:, 0], table[:, 1]
    if volts[0] != 0 or np.any(np.diff(volts) <= 0):
        raise BenchError(f"{path} does not sweep the drain upward from 0 V")
    if np.any(amps[1:] <= 0):
        raise BenchError(f"{path} holds a stack current that is not positive")
    return volts, amps


def switch_law(volts, ron_ohm, isat_a, knee, lambda_per_v):
    """i = (v / Ron) (1 + lambda v) / (1 + (v / (Ron Isat))^n)^(1/n)"""
    return volts / ron_ohm * (1 + lambda_per_v * volts) / (1 + (volts / (ron_ohm * isat_a)) ** knee) ** (1 / knee)


def fit_switch_law(volts, amps):
    """Ron, Isat, the knee exponent n and lambda, by Levenberg-Marquardt on the relative error."""
    volts, amps = volts[volts > 0], amps[volts > 0]

    def residual(p):
        if p[0] <= 0 or p[1] <= 0 or p[2] <= 0:
            return np.full(len(volts), np.inf)
        return switch_law(volts, *p) / amps - 1

    # Start from the first point's resistance and the last point's current
    p = np.array([volts[0] / amps[0], amps[-1], 2.0, 0.0])
    r = residual(p)
    damping = 1e-3
    for _ in range(LAW_ITERATIONS):
        jacobian = np.empty((len(r), len(p)))
        for j in range(len(p)):
            step = np.zeros(len(p))
            step[j] = 1e-7 * max(abs(p[j]), 1e-3)
            jacobian[:, j] = (residual(p + step) - r) / step[j]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        if not np.all(np.isfinite(normal)):
            break
        while damping < 1e12:
            try:
                trial = p - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            except np.linalg.LinAlgError:
                break
            trial_r = residual(trial)
            if np.sum(trial_r ** 2) < np.sum(r ** 2):
                p, r, damping = trial, trial_r, max(damping / 3, 1e-12)
                break
            damping *= 4
        else:
            break

    error = float(np.max(np.abs(r)))
    if not np.isfinite(error) or error > LAW_TOLERANCE:
        raise BenchError(f"the switch law misses the stack's DC sweep by {100 * error:.1f}% "
                         f"(at most {100 * LAW_TOLERANCE:.0f}%)")
    return {"ron_ohm": p[0], "isat_ma": 1e3 * p[1], "knee": p[2], "lambda_per_v": p[3],
            "law_error_pct": 100 * error}


def switch(folder):
    """C3 and the series resistance of M3 when on, from an AC run of pa_core at 900 MHz in both band states."""
    print("model: C3 and M3's series resistance (pa_core)", flush=True)
    frequency = BANDS["900"][0]
    log = ngspice(deck("model_switch.sp", f".param fband={frequency}"), folder / "switch", "switch.sp")
    values = figures(log, ("y_on_re", "y_on_im", "n3_on_re", "n3_on_im",
                           "y_off_re", "y_off_im", "n3_off_re", "n3_off_im"))
    pair = lambda name: complex(values[f"{name}_re"], values[f"{name}_im"])  # noqa: E731
    return switched_branch(pair("y_on"), pair("y_off"), pair("n3_on"), pair("n3_off"), 2 * math.pi * frequency)


def switched_branch(y_on, y_off, n3_on, n3_off, omega):
    """C3 and M3's series resistance from the drain admittance and C3's bottom plate (n3) per volt
    at the drain, with M3 on and off. Only the branch changes between the states, so the change of
    current is j omega C3 times the change of n3."""
    if n3_off == n3_on:
        raise BenchError("n3 does not move between the band states")
    c3 = (y_on - y_off) / (1j * omega * (n3_off - n3_on))
    if not c3.real > 0 or abs(c3.imag) > 1e-3 * c3.real:
        raise BenchError(f"C3 comes out as {c3 * 1e12:.4g} pF, not a positive capacitance")
    r3 = (n3_on / (1j * omega * c3.real * (1 - n3_on))).real
    if not r3 > 0:
        raise BenchError(f"M3's series resistance comes out as {r3:.4g} ohm, not positive")
    return {"c3_pf": 1e12 * c3.real, "r3_ohm": r3}


def shunt(folder, ranges, vdd):
    """C_sh in each band state, over the drain's trough and peak of each band's whole-circuit run."""
    print("model: shunt capacitance in each band state (pa_core, shunt_cap)", flush=True)
    log = ngspice(deck("shunt_cap.sp", shunt_range_params(ranges, vdd)), folder / "shunt", "shunt.sp")
    return figures(log, ("c_low_pf", "c_high_pf"))


def shunt_range_params(ranges, vdd):
    """shunt_cap's drain range in units of vdd, band low from the 900 MHz run and band high from 1.8 GHz."""
    for band, values in ranges.items():
        if not values["trough_v"] < values["peak_v"]:
            raise BenchError(f"the drain's trough at {band} MHz ({values['trough_v']:.3f} V) is not under "
                             f"its peak ({values['peak_v']:.3f} V)")
    low, high = ranges["900"], ranges["1800"]
    return (f".param low_trough={low['trough_v'] / vdd:.5f} low_peak={low['peak_v'] / vdd:.5f} "
            f"high_trough={high['trough_v'] / vdd:.5f} high_peak={high['peak_v'] / vdd:.5f}")


def network(folder):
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


def drive(folder, band, level_dbm, vdd, feed_ohm):
    frequency, band_level, _ = BANDS[band]
    run = folder / "driver" / f"{band}_{level_dbm:+.3f}"
    ngspice(deck("model_driver.sp", f".param fband={frequency} band_level={band_level * vdd} level_dbm={level_dbm} "
                                    f"feed_ohm={feed_ohm:.4f}"), run, "driver.sp")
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


def driver(folder, band, vdd, feed_ohm):
    """Duty at 0 dBm and the lowest input level at which g1 still swings rail to rail, with the stack's
    drain fed through the real part that the network presents at the carrier."""
    print(f"model: gate drive threshold at {band} MHz, drain fed through {feed_ohm:.1f} ohm "
          "(bias_buffer, pa_driver)", flush=True)
    nominal = drive(folder, band, 0.0, vdd, feed_ohm)
    if not rail_to_rail(nominal, vdd):
        raise BenchError(f"g1 does not swing rail to rail at 0 dBm in the {band} MHz band "
                         f"({nominal['low']:.3f} to {nominal['high']:.3f} V)")
    low, high = THRESHOLD_RANGE_DBM
    if rail_to_rail(drive(folder, band, low, vdd, feed_ohm), vdd):
        raise BenchError(f"g1 still swings rail to rail at {low} dBm, below the search range")
    for _ in range(THRESHOLD_STEPS):
        middle = (low + high) / 2
        if rail_to_rail(drive(folder, band, middle, vdd, feed_ohm), vdd):
            high = middle
        else:
            low = middle
    return {"duty": nominal["duty"], "threshold_dbm": high}


# Verilator model

def svh_array(rows):
    return "'{" + ", ".join("'{" + ", ".join(f"{value:.6g}" for value in row) + "}" for row in rows) + "}"


def write_params(path, parameters):
    bands = list(BANDS)
    pair = lambda key: "'{" + ", ".join(f"{parameters[band][key]:.6g}" for band in bands) + "}"  # noqa: E731
    lines = [
        "// Generated by scripts/model_bench.py from the block simulations of one corner",
        "`define ESKDUALBANDPA_PARAMS \\",
        f"    .HARMONICS({HARMONICS}), \\",
        f"    .RON_OHM({parameters['ron_ohm']:.6g}), .ISAT_MA({parameters['isat_ma']:.6g}), "
        f".KNEE({parameters['knee']:.6g}), .LAMBDA_PER_V({parameters['lambda_per_v']:.6g}), \\",
        f"    .IDLE_MA({parameters['idle_ma']:.6g}), .C3_PF({parameters['c3_pf']:.6g}), "
        f".R3_OHM({parameters['r3_ohm']:.6g}), \\",
        f"    .FREQ_HZ('{{{', '.join(f'{BANDS[band][0]:.6g}' for band in bands)}}}), .CSH_PF({pair('csh_pf')}), "
        f".DUTY({pair('duty')}), \\",
        f"    .THRESHOLD_DBM({pair('threshold_dbm')}), .RDC_OHM({pair('rdc_ohm')}), .LOSS_DB({pair('loss_db')}), \\",
        f"    .ZRE_OHM({svh_array(parameters[band]['z_re'] for band in bands)}), \\",
        f"    .ZIM_OHM({svh_array(parameters[band]['z_im'] for band in bands)})",
        ""]
    path.write_text("\n".join(lines))


def build_model(folder):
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


def model_efficiency(pout_dbm, vddpa_v, idc_ma):
    """Drain efficiency in percent of the model's Pout over vddpa times its DC current."""
    if not (idc_ma > 0 and vddpa_v > 0):
        raise BenchError(f"the model draws {idc_ma:.4g} mA from {vddpa_v:.4g} V, not a positive DC power")
    return 100 * 10 ** (pout_dbm / 10) * 1e-3 / (vddpa_v * idc_ma * 1e-3)


# Whole circuit

def drain_range(columns, frequency, cycles):
    if "drain" not in columns:
        raise BenchError("the record has no drain voltage")
    time, drain = columns["time"], columns["drain"]
    period = 1 / frequency
    if time[-1] - time[0] < cycles * period * (1 - 1e-6):
        raise BenchError(f"the record holds fewer than {cycles} cycles of {frequency:g} Hz")
    samples = pout.resample(time, drain, time[-1] - cycles * period, period, cycles)
    return {"trough_v": float(samples.min()), "peak_v": float(samples.max())}


def whole_circuit(folder, band):
    frequency, _, bench = BANDS[band]
    print(f"model: whole circuit at {band} MHz ({bench})", flush=True)
    run = folder / bench
    ngspice(deck(f"{bench}.sp"), run, f"{bench}.sp")
    columns = pout.read_record(str(run / "waves.txt"))
    power, supply, _, _ = pout.measure(columns, frequency, RECORD_S, LOAD_OHM, JUDGED_CYCLES)
    result = {"pout_dbm": 10 * math.log10(power / 1e-3), "de_pct": 100 * power / supply}
    result.update(drain_range(columns, frequency, JUDGED_CYCLES))
    return result


def parameters_of(folder, vdd):
    parameters = stack(folder)
    parameters.update(switch(folder))
    bands = network(folder)

    # Run the whole circuit beside the drivers, whose feed follows the network
    with ThreadPoolExecutor(3) as pool:
        transistors = {band: pool.submit(whole_circuit, folder, band) for band in reversed(BANDS)}
        drivers = {band: pool.submit(driver, folder, band, vdd, bands[band]["z_re"][0]) for band in BANDS}
        transistors = {band: job.result() for band, job in transistors.items()}
        for band, job in drivers.items():
            bands[band].update(job.result())

    # Take C_sh over the drain's own range in each band
    shunt_pf = shunt(folder, transistors, vdd)
    bands["900"]["csh_pf"] = shunt_pf["c_low_pf"]
    bands["1800"]["csh_pf"] = shunt_pf["c_high_pf"]
    if not parameters["c3_pf"] < shunt_pf["c_low_pf"]:
        raise BenchError(f"C3 ({parameters['c3_pf']:.3f} pF) is not a part of C_sh at 900 MHz "
                         f"({shunt_pf['c_low_pf']:.3f} pF)")
    parameters.update(bands)
    return parameters, transistors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        parameters, transistors = parameters_of(folder, vdd)
        write_params(folder / "model_params.svh", parameters)
        binary = build_model(folder)
        print("model: Verilator model at 0 dBm in, vddpa at vdd", flush=True)
        results = run_model(binary, [(BANDS[band][1], 1, 0.0, vdd) for band in BANDS], folder)
        efficiencies = [model_efficiency(pout_dbm, vdd, idc_ma) for pout_dbm, idc_ma in results]
    except (BenchError, pout.RecordError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Report the parameters and the agreement
    print(f"ron_ohm = {parameters['ron_ohm']:.4f}")
    print(f"isat_ma = {parameters['isat_ma']:.2f}")
    print(f"knee = {parameters['knee']:.4f}")
    print(f"lambda_per_v = {parameters['lambda_per_v']:.5f}")
    print(f"law_error_pct = {parameters['law_error_pct']:.2f}")
    print(f"idle_ma = {parameters['idle_ma']:.4g}")
    print(f"c3_pf = {parameters['c3_pf']:.4f}")
    print(f"r3_ohm = {parameters['r3_ohm']:.4f}")
    for band in BANDS:
        values = parameters[band]
        print(f"drain_trough_{band}_v = {transistors[band]['trough_v']:.4f}")
        print(f"drain_peak_{band}_v = {transistors[band]['peak_v']:.4f}")
        print(f"csh_{band}_pf = {values['csh_pf']:.4f}")
        print(f"duty_{band} = {values['duty']:.4f}")
        print(f"threshold_{band}_dbm = {values['threshold_dbm']:.2f}")
        print(f"rdc_{band}_ohm = {values['rdc_ohm']:.4f}")
        print(f"loss_{band}_db = {values['loss_db']:.4f}")
        print(f"zre_{band}_ohm = {values['z_re'][0]:.3f}")
        print(f"zim_{band}_ohm = {values['z_im'][0]:.3f}")
    for band, (model_dbm, idc_ma), model_pct in zip(BANDS, results, efficiencies):
        transistor = transistors[band]
        print(f"pout_model_{band}_dbm = {model_dbm:.3f}")
        print(f"idc_model_{band}_ma = {idc_ma:.2f}")
        print(f"pout_transistor_{band}_dbm = {transistor['pout_dbm']:.3f}")
        print(f"pout_error_{band}_db = {abs(model_dbm - transistor['pout_dbm']):.3f}")
        print(f"de_model_{band}_pct = {model_pct:.2f}")
        print(f"de_transistor_{band}_pct = {transistor['de_pct']:.2f}")
        print(f"de_error_{band}_pts = {abs(model_pct - transistor['de_pct']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
