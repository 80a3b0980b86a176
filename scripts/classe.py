#!/usr/bin/env python3
"""Class-E sizing and network search"""

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pout  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TUNED = ROOT / "scripts" / "classe_tuned.json"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

LOW, HIGH = 0.9e9, 1.8e9
BENCH = {LOW: "pa_900", HIGH: "pa_1800"}
Q_LOW = 2.0
COIL_Q, BONDWIRE_Q, BONDWIRE_L = 10.0, 30.0, 1e-9
CHOKE_DC_OHM = 0.5
CHOKE_TIMES = 20.0
CHOKE_SHUNT_TERM = 0.6
SWITCH_LOSS = 1.365
CLASS_E_PEAK = 3.56
BIAS_SHARE = 15 / 19
LOAD = 50.0
# M4 on, and M4 off as a capacitance with its series resistance, at tt (an AC run of c2_switch at n4)
M4_RON, M4_COFF, M4_ROFF = 0.53, 2.89e-12, 0.4
MIM_F_PER_UM2 = 2e-15
RECORD_NS = 80e-9

# process, temperature, supply, res and cap
CORNERS = {"tt": ("tt", 27, 1.8, "typical"), "ss_hot": ("ss", 85, 1.71, "high"),
           "ss_cold": ("ss", -40, 1.71, "high"), "ff_cold": ("ff", -40, 1.89, "low")}

# the specification's rows, and the margins and switching floor of the search
TARGET_DBM = {LOW: 14.0, HIGH: 13.0}
TARGET_DE = {LOW: 30.0, HIGH: 20.0}
PDC_MW = 200.0
VON_FLOOR = 0.12
MARGIN_DB = 0.25
MARGIN_PTS = 2.0
HARMONIC_DBC = -30.0
HARMONIC_MARGIN_DB = 2.0
HARMONIC_WEIGHT = 1.0
TECHNIQUE_PTS = 3.0
TECHNIQUE_MARGIN_PTS = 1.0
NAMES = ("lchoke", "l2", "c2", "ls", "lp", "csw", "lnotch", "ltrap", "cblk")
SCALES = {"lchoke": (1e9, "nH"), "l2": (1e9, "nH"), "c2": (1e12, "pF"), "ls": (1e9, "nH"),
          "lp": (1e9, "nH"), "csw": (1e12, "pF"), "lnotch": (1e9, "nH"), "ltrap": (1e9, "nH"),
          "cblk": (1e12, "pF")}
# Ls is held near 0.01 nH by the searches so far, where a step of a fifth moves no figure
SEARCHED = tuple(name for name in NAMES if name != "ls")


def omega(frequency):
    return 2 * math.pi * frequency


def ngspice(deck, folder, name="deck.sp"):
    path = Path(folder) / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if done.returncode or re.search(r"^\s*(Error|error:)", done.stdout, re.M):
        raise SystemExit(f"classe: ngspice failed on {path}:\n{done.stdout[-2000:]}")
    return done.stdout


def header(corner):
    process, temp, vdd, rescap = CORNERS[corner]
    level = {"typical": "nom"}.get(rescap, rescap)
    lines = [f"* classe {corner}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{level}", f"parameters_cap_{level}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}", ".option method=gear reltol=1e-3"]
    return "\n".join(lines) + "\n"


# Stack characterisation

def characterise(corner):
    """Ron times width (ohm um) and charge per um of width of the M1/M2 stack and of an off g5v0d10v5."""
    body = (ROOT / "scripts" / "stack_char.sp").read_text().split("\n", 1)[1]
    with tempfile.TemporaryDirectory() as folder:
        log = ngspice(header(corner) + body, folder)
        table = np.loadtxt(Path(folder) / "charge.txt", skiprows=1)
    value = {name: float(number) for name, number in re.findall(r"^(ron_\w+)\s*=\s*(\S+)", log, re.M)}
    return {"ron_stack": value["ron_stack_ohm"] * 100, "ron_hv": value["ron_hv_ohm"] * 100,
            "volts": table[:, 1], "stack": table[:, 2] / 100, "hv": table[:, 3] / 100,
            "gate_volts": table[:, 4], "gate": table[:, 5] / 100}


def per_um(device, kind, swing):
    """Charge-based capacitance per um over 0 to swing volts."""
    return float(np.interp(swing, device["volts"], device[kind])) / swing


def sokal(q):
    """Sokal's finite-Q factors: power, shunt and series capacitor."""
    power = 0.576801 * (1.0000086 - 0.414395 / q - 0.557501 / q ** 2 + 0.205967 / q ** 3)
    shunt = (0.99866 + 0.91424 / q - 1.03175 / q ** 2) / 34.2219
    series = (1.00121 + 1.01468 / (q - 1.7879)) / (q - 0.104823)
    return power, shunt, series


def optimum_resistance(c_shunt, frequency, q, choke):
    """R for which Sokal's shunt capacitance, less the choke's term, equals c_shunt."""
    _, shunt, _ = sokal(q)
    return shunt / (frequency * (c_shunt - CHOKE_SHUNT_TERM / (omega(frequency) ** 2 * choke)))


# Linear model of the load network

def coil(inductance, frequency, band):
    """The series resistance gives Q = 10 at the band's carrier and stays fixed at other frequencies."""
    return 1j * omega(frequency) * inductance + omega(band) * inductance / COIL_Q


def capacitor(capacitance, frequency):
    return 1 / (1j * omega(frequency) * capacitance)


def switch_branch(values, frequency, band):
    """lnotch and Csw to ground through M4 on (high band), or through M4's off capacitance with the trap across it."""
    branch = coil(values["lnotch"], frequency, band) + capacitor(values["csw"], frequency)
    if band == HIGH:
        return branch + M4_RON
    off = M4_ROFF + capacitor(M4_COFF, frequency)
    trap = coil(values["ltrap"], frequency, band) + capacitor(values["cblk"], frequency)
    return branch + 1 / (1 / off + 1 / trap)


def drain_model(values, frequency, band):
    load = LOAD + 1j * omega(frequency) * BONDWIRE_L + omega(band) * BONDWIRE_L / BONDWIRE_Q
    port = 1 / (1 / load + 1 / coil(values["lp"], frequency, band))
    switch = switch_branch(values, frequency, band)
    node_b = 1 / (1 / (coil(values["ls"], frequency, band) + port) + 1 / switch)
    network = coil(values["l2"], frequency, band) + node_b + capacitor(values["c2"], frequency)
    choke = 1 / (1 / (1j * omega(frequency) * values["lchoke"] + CHOKE_DC_OHM)
                 + 1 / (omega(band) * values["lchoke"] * COIL_Q))
    return 1 / (1 / network + 1 / choke)


def solve_network(targets, l2, choke, fixed):
    """C2, Ls, Lp and Csw for the drain impedance targets of both bands; fixed holds lnotch, ltrap and cblk."""
    def values_of(logs):
        return dict(fixed, **dict(zip(("c2", "ls", "lp", "csw"), np.exp(logs))), lchoke=choke, l2=l2)

    def residual(logs):
        errors = [drain_model(values_of(logs), band, band) - targets[band] for band in (LOW, HIGH)]
        return np.array([part for error in errors for part in (error.real, error.imag)])

    for start in itertools.product([2e-12, 5e-12, 12e-12], [0.2e-9, 1e-9, 3e-9], [3e-9, 8e-9], [2e-12, 6e-12]):
        logs = np.log(np.array(start))
        for _ in range(60):
            error = residual(logs)
            jacobian = np.array([(residual(logs + step) - error) / 1e-6 for step in np.eye(4) * 1e-6]).T
            logs += np.clip(np.linalg.lstsq(jacobian, -error, rcond=None)[0], -0.4, 0.4)
        if np.max(abs(residual(logs))) < 1e-3:
            return values_of(logs)
    return None


# Cells with a candidate network

def mim_side(capacitance, units):
    return math.sqrt(capacitance / units / MIM_F_PER_UM2) - 0.15


CORE = {"netlist": ROOT / "cells" / "pa_core.spice"}


# The analog top level's leaf cells
LEAF_CELLS = ("bias_buffer", "pa_driver", "pa_core", "c2_switch", "output_network", "ramp_dac", "supply_reg")


def cells_text(values, core=None):
    text = ""
    for cell in LEAF_CELLS:
        path = (core or CORE["netlist"]) if cell == "pa_core" else ROOT / "cells" / f"{cell}.spice"
        body = path.read_text()
        if cell == "output_network":
            line = (f".param lchoke={values['lchoke']:.4g} lseries={values['l2']:.4g} "
                    f"c2_side={mim_side(values['c2'], 4):.2f} lmatch={values['ls']:.4g} lport={values['lp']:.4g}")
            body = re.sub(r"^\.param lchoke=.*$", line, body, flags=re.M)
        if cell == "c2_switch":
            body = re.sub(r"^\.param lnotch=.*$", f".param lnotch={values['lnotch']:.4g} ltrap={values['ltrap']:.4g}",
                          body, flags=re.M)
            for prefix, name in (("xcsw", "csw"), ("xcblk", "cblk")):
                side = mim_side(values[name], 4)
                body = re.sub(rf"^({prefix}\w+ .*) w=\S+ l=\S+", rf"\1 w={side:.2f} l={side:.2f}", body, flags=re.M)
        text += body + "\n"
    return text


def network_values():
    network = (ROOT / "cells" / "output_network.spice").read_text()
    found = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param lchoke=.*$", network, re.M)[0]))
    number = {name: float(found[name].replace("n", "e-9")) for name in ("lchoke", "lseries", "lmatch", "lport")}
    c2_side = float(found["c2_side"])
    switch = (ROOT / "cells" / "c2_switch.spice").read_text()
    coils = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param lnotch=.*$", switch, re.M)[0]))
    sides = {name: float(re.search(rf"^{prefix}\w+ .* w=(\S+)", switch, re.M)[1])
             for prefix, name in (("xcsw", "csw"), ("xcblk", "cblk"))}
    values = {"lchoke": number["lchoke"], "l2": number["lseries"], "c2": 4 * (c2_side + 0.15) ** 2 * MIM_F_PER_UM2,
              "ls": number["lmatch"], "lp": number["lport"]}
    values.update({name: float(coils[name].replace("n", "e-9")) for name in ("lnotch", "ltrap")})
    values.update({name: 4 * (side + 0.15) ** 2 * MIM_F_PER_UM2 for name, side in sides.items()})
    return values


# Whole circuit

def inline_includes(text, dropped=()):
    """Replace every project include by its file, or drop it if it is named in dropped.

    ngspice resolves a nested relative include from its working folder, not from the including file.
    """
    def replace(match):
        return "" if match[1] in dropped else inline_includes((ROOT / match[1]).read_text(), dropped)
    return re.sub(r"^\.include (\S+)$", replace, text, flags=re.M)


def whole_circuit(corner, frequency, values, extra="", core=None, m3_held_off=False):
    """Run pa_900 or pa_1800 with the candidate's cells, and pa_core from core where it is given.

    With m3_held_off the top level is the technique bench's, with M3 held off whatever the band.
    """
    deck = (ROOT / "benches" / f"{BENCH[frequency]}.sp").read_text()
    title, body = deck.split("\n", 1)
    if m3_held_off:
        body = body.replace(".include cells/eskdualbandpa.spice",
                            ".param m3_band_level={vdd}\n.include benches/technique_top.inc", 1)
    body = inline_includes(body)
    with tempfile.TemporaryDirectory() as folder:
        body = body.replace(".endc", extra + "\n.endc", 1)
        Path(folder, "cells.spice").write_text(cells_text(values, core))
        log = ngspice(title + "\n" + header(corner) + ".include cells.spice\n" + body, folder)
        columns = pout.read_record(str(Path(folder) / "waves.txt"))
        power, supply, front, von = pout.measure(columns, frequency, RECORD_NS, LOAD, 10)
        second, third = pout.distortion(columns, frequency, RECORD_NS, 10)
    figure = {name: float(number) for name, number in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    figure.update(pout_dbm=10 * math.log10(power / 1e-3), drain_eff_pct=100 * power / supply,
                  pdc_total_mw=(supply + front) * 1e3, von_ratio=von, h2_dbc=second, h3_dbc=third)
    return figure


# corner, carrier, and M3 held off on the technique bench's top level
SEARCH_CASES = [("tt", LOW, False), ("tt", HIGH, False), ("ss_hot", LOW, False), ("ss_hot", HIGH, False),
                ("ff_cold", LOW, False), ("ff_cold", HIGH, False), ("tt", LOW, True)]


def score(figures):
    """Switching at tt first, then efficiency at ss_hot, with the rows at ss_hot and tt as constraints.

    Each harmonic above the row's limit less a margin costs HARMONIC_WEIGHT a dB at every corner
    searched, as much as five points of drain efficiency at ss_hot, so that a harmonic that no
    candidate brings under its limit does not buy a dB with the efficiency of both bands. The
    technique row (drain efficiency at 900 MHz with M3 on against M3 held off, at tt) is a
    constraint with a point of margin.
    """
    result = 0.0
    cases = dict(zip(SEARCH_CASES, figures))
    gain = cases[("tt", LOW, False)]["drain_eff_pct"] - cases[("tt", LOW, True)]["drain_eff_pct"]
    result -= 10 * max(0.0, TECHNIQUE_PTS + TECHNIQUE_MARGIN_PTS - gain)
    for (corner, frequency, m3_held_off), figure in zip(SEARCH_CASES, figures):
        if m3_held_off:
            continue
        for name in ("h2_dbc", "h3_dbc"):
            result -= HARMONIC_WEIGHT * max(0.0, figure[name] - (HARMONIC_DBC - HARMONIC_MARGIN_DB))
        if corner == "ff_cold":
            continue
        if corner == "tt":
            result -= 100 * max(figure["von_ratio"], VON_FLOOR)
            result -= 2 * max(0.0, figure["pdc_total_mw"] - 0.95 * PDC_MW)
        else:
            result += 0.2 * figure["drain_eff_pct"]
            result -= 100 * max(0.0, TARGET_DBM[frequency] + MARGIN_DB - figure["pout_dbm"])
            result -= 10 * max(0.0, TARGET_DE[frequency] + MARGIN_PTS - figure["drain_eff_pct"])
    return result


def search(values, steps, workers):
    pool = ThreadPoolExecutor(workers)

    def evaluate(candidates):
        jobs = [(candidate, case) for candidate in candidates for case in SEARCH_CASES]
        figures = list(pool.map(lambda job: whole_circuit(job[1][0], job[1][1], job[0], m3_held_off=job[1][2]), jobs))
        return [score(figures[index:index + len(SEARCH_CASES)])
                for index in range(0, len(figures), len(SEARCH_CASES))]

    best, = evaluate([values])
    print(f"classe: start, score {best:.2f}", flush=True)
    step = 0.2
    for count in range(steps):
        candidates = [dict(values, **{name: values[name] * math.exp(sign * step)})
                      for name in SEARCHED for sign in (-1, 1)]
        results = evaluate(candidates)
        index = int(np.argmax(results))
        if results[index] > best + 0.05:
            best, values = results[index], candidates[index]
            print(f"classe: round {count}, {SEARCHED[index // 2]} moved, score {best:.2f}", flush=True)
        else:
            step /= 2
            print(f"classe: round {count}, no move, step {step:.3f}", flush=True)
            if step < 0.02:
                break
    return values


# Report

def drain_impedance(values, corner="tt", harmonics=(1, 2, 3)):
    result = {}
    for band in (LOW, HIGH):
        lines = [header(corner), ".include cells.spice", f".param fband={band}",
                 "vvddpa vddpa 0 {vdd}", f"vg4 g4 0 {'{vdd}' if band == HIGH else 0}",
                 f"vvb4 vb4 0 {{{BIAS_SHARE:.4f}*vdd}}", "xswitch b g4 vb4 0 c2_switch",
                 "xnetwork vddpa drain b rfout 0 output_network", f"lbond rfout nbond {BONDWIRE_L}",
                 f"rbond nbond load {{6.2832*fband*{BONDWIRE_L}/{BONDWIRE_Q}}}", f"rload load 0 {LOAD}",
                 "iprobe 0 drain dc 0 ac 1", ".control"]
        for harmonic in harmonics:
            lines += [f"ac lin 1 {harmonic * band} {harmonic * band}",
                      f"print real(v(drain)) imag(v(drain))"]
        lines += [".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "cells.spice").write_text(cells_text(values))
            log = ngspice("* drain impedance\n" + "\n".join(lines) + "\n", folder)
        real = [float(value) for value in re.findall(r"real\(v\(drain\)\)\s*=\s*(\S+)", log)]
        imaginary = [float(value) for value in re.findall(r"imag\(v\(drain\)\)\s*=\s*(\S+)", log)]
        result[band] = [complex(a, b) for a, b in zip(real, imaginary)]
    return result


def sizing(tt, slow):
    print(f"  Ron x W stack {tt['ron_stack']:.0f} (tt) {slow['ron_stack']:.0f} (ss_hot) ohm um")
    swing = CLASS_E_PEAK * CORNERS["tt"][2]
    stack = per_um(tt, "stack", swing)
    hv = per_um(tt, "hv", (1 - BIAS_SHARE / CLASS_E_PEAK) * swing)
    print(f"  stack charge {stack * 1e15:.3f} fF/um, off g5v0d10v5 drain {hv * 1e15:.3f} fF/um over the swing")
    core = (ROOT / "cells" / "pa_core.spice").read_text()
    width = sum(float(w) for w in re.findall(r"^xm2\w+ .* w=(\S+)", core, re.M))
    width_m3 = sum(float(w) for w in re.findall(r"^xm3\w+ .* w=(\S+)", core, re.M))
    c3 = sum(float(w) * float(l) for w, l in re.findall(r"^xc3\w+ .* w=(\S+) l=(\S+)", core, re.M)) * MIM_F_PER_UM2
    c_high = stack * width + 1 / (1 / (hv * width_m3) + 1 / c3)
    c_low = stack * width + c3
    print(f"  W1 = W2 = {width:.0f} um, W3 = {width_m3:.0f} um, C3 about {c3 * 1e12:.2f} pF")
    print(f"  shunt capacitance from the charge: {c_low * 1e12:.2f} pF (M3 on), {c_high * 1e12:.2f} pF (M3 off), "
          f"ratio {c_low / c_high:.2f}")
    loss = SWITCH_LOSS * tt["ron_stack"] / width
    print(f"  Ron stack {tt['ron_stack'] / width:.2f} ohm (tt), {slow['ron_stack'] / width:.2f} ohm (ss_hot)")
    choke = CHOKE_TIMES * optimum_resistance(c_low, LOW, Q_LOW, 1.0) / omega(LOW)
    for frequency, q, c_shunt in ((LOW, Q_LOW, c_low), (HIGH, 2 * Q_LOW, c_high)):
        resistance = optimum_resistance(c_shunt, frequency, q, choke)
        print(f"  Sokal at {frequency / 1e9:.1f} GHz, Q_out {q:.0f}: R = {resistance:.1f} ohm for "
              f"{c_shunt * 1e12:.2f} pF, switch loss {100 * loss / resistance:.0f}% at tt")
    gate = float(np.interp(CORNERS["tt"][2], tt["gate_volts"], tt["gate"])) / CORNERS["tt"][2]
    print(f"  M1 gate {gate * 1e15:.2f} fF/um, {gate * width * 1e12:.2f} pF for the driver")
    return c_low, c_high


def report(values):
    print("classe: network: " + ", ".join(
        f"{name} {values[name] * SCALES[name][0]:.2f} {SCALES[name][1]}" for name in NAMES))
    impedance = drain_impedance(values)
    for band, label in ((LOW, "0.9 GHz, M4 off"), (HIGH, "1.8 GHz, M4 on")):
        fundamental = impedance[band][0]
        q_out = omega(band) * values["l2"] / fundamental.real
        harmonics = ", ".join(f"{z.real:.1f}{z.imag:+.1f}j" for z in impedance[band][1:])
        print(f"  drain impedance at {label}: {fundamental.real:.1f}{fundamental.imag:+.1f}j ohm, "
              f"Q_out {q_out:.1f} (omega L2 / R), harmonics 2 and 3: {harmonics} ohm")
    probes = ("meas tran n3_peak max v(xdut.xcore.n3) from={t}\nmeas tran n3_trough min v(xdut.xcore.n3) from={t}\n"
              "meas tran n4_peak max v(xdut.xswitch.n4) from={t}\nmeas tran n4_trough min v(xdut.xswitch.n4) from={t}\n"
              "meas tran drain_peak max v(xdut.drain) from={t}\nmeas tran drain_trough min v(xdut.drain) from={t}\n")
    for corner in ("tt", "ff_cold"):
        for frequency in (LOW, HIGH):
            start = RECORD_NS - 10 / frequency
            figure = whole_circuit(corner, frequency, values, extra=probes.format(t=start))
            print(f"  {corner} {frequency / 1e9:.1f} GHz: Pout {figure['pout_dbm']:.2f} dBm, drain efficiency "
                  f"{figure['drain_eff_pct']:.1f}%, von_ratio {figure['von_ratio']:.2f}, harmonics "
                  f"{figure['h2_dbc']:.1f} and {figure['h3_dbc']:.1f} dBc, drain "
                  f"{figure['drain_trough']:.2f} to {figure['drain_peak']:.2f} V, C3-M3 node {figure['n3_trough']:.2f} "
                  f"to {figure['n3_peak']:.2f} V, M4 node {figure['n4_trough']:.2f} to {figure['n4_peak']:.2f} V")


def main():
    parser = argparse.ArgumentParser(description="Class-E sizing and network search")
    parser.add_argument("--tune", action="store_true", help="search the network by simulation and rewrite the record")
    parser.add_argument("--rounds", type=int, default=30, help="rounds of the search")
    parser.add_argument("--workers", type=int, default=4, help="simulations at once")
    parser.add_argument("--core", help="pa_core netlist for the whole-circuit runs, such as the extraction "
                                       "that `signoff extract signoff/pa_core.toml pa_core` writes")
    arguments = parser.parse_args()
    if arguments.core:
        CORE["netlist"] = Path(arguments.core).resolve()
        print(f"classe: whole-circuit runs use {CORE['netlist']}")

    print("classe: characterising the stack at tt and ss_hot", flush=True)
    tt, slow = characterise("tt"), characterise("ss_hot")
    sizing(tt, slow)

    values = network_values()
    if arguments.tune:
        print("classe: searching the network on the whole circuit at tt, ss_hot and ff_cold", flush=True)
        values = search(values, arguments.rounds, arguments.workers)
        TUNED.write_text(json.dumps({"note": "written by scripts/classe.py --tune; copy into the cells", **values},
                                    indent=1) + "\n")
        print(f"classe: wrote {TUNED.relative_to(ROOT)}")
    report(values)


if __name__ == "__main__":
    main()
