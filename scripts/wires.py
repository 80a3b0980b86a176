#!/usr/bin/env python3
"""Whole circuit with pa_core's wiring resistance from Magic's RC extraction"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import classe  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "pa_core.gds"
STRAPS = ROOT / "build" / "layout" / "pa_core_straps.txt"
EXTRACTED = ROOT / "build" / "extracted" / "pa_core_merged.spice"
FOLDER = ROOT / "build" / "wires"
LIMIT_DB = 0.1
CORNER = "ss_hot"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# Net, the stack device whose terminals draw its current, and their positions in the device line
STACK_NETS = {
    "vss": ("sky130_fd_pr__nfet_01v8", (0, 2)),
    "drain": ("sky130_fd_pr__nfet_g5v0d10v5", (0, 2)),
    "cg": ("sky130_fd_pr__nfet_g5v0d10v5", (1,)),
}


def extract_rc(gds, folder):
    """Run Magic's RC extraction of the flattened core and return the netlist's path."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc",
               str(ROOT / "scripts" / "pa_core_rc.tcl"), str(gds), str(folder)]
    print("wires: " + " ".join(command), flush=True)
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    netlist = folder / "pa_core_flat.spice"
    if result.returncode or not netlist.exists():
        raise SystemExit(f"wires: Magic's RC extraction failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist


def read_rc(path):
    """Resistors of each net and the device lines of an RC extraction."""
    text = Path(path).read_text()
    resistors = defaultdict(list)
    for a, b, ohm in re.findall(r"^R\S+ (\S+) (\S+) (\S+)", text, re.M):
        net = a.split(".")[0]
        if b.split(".")[0] != net:
            raise SystemExit(f"wires: resistor from {a} to {b} joins two nets")
        resistors[net].append((a, b, float(ohm)))
    devices = []
    for body in re.findall(r"^X\S+ (.*)$", text, re.M):
        words = body.split()
        model = next((word for word in words if word.startswith("sky130_")), None)
        if model is None:
            raise SystemExit(f"wires: no model on the device line {body}")
        devices.append((model, words[:words.index(model)]))
    if not resistors or not devices:
        raise SystemExit(f"wires: {path} holds no resistors or no devices")
    return resistors, devices


def terminals(devices, net, model, pins):
    """Every terminal node of the net on the given pins of the given model."""
    return [nodes[pin] for kind, nodes in devices if kind == model
            for pin in pins if nodes[pin].split(".")[0] == net]


def solve_deck(net, resistors, injected):
    """DC deck: 1 A shared equally by the terminals, the port held at 0 V."""
    def node(name):
        return "0" if name == net else name.replace(".", "_")

    lines = [f"* {net}: effective resistance, written by scripts/wires.py"]
    lines += [f"r{k} {node(a)} {node(b)} {max(ohm, 1e-6):.6g}" for k, (a, b, ohm) in enumerate(resistors)]
    lines += [f"i{k} 0 {node(name)} {1.0 / len(injected):.9g}" for k, name in enumerate(injected)]
    lines += [".control", "set num_threads=1", "op", "let total=0"]
    lines += [f"let total=total+v({node(name)})" for name in injected]
    lines += [f'echo "effective {net} $&total {len(injected)}"', ".endc", ".end", ""]
    return "\n".join(lines)


def effective_resistance(net, resistors, injected):
    """Mean terminal voltage over the total current, one ngspice operating point."""
    if not injected:
        raise SystemExit(f"wires: no stack terminal on {net}")
    if not any(net in (a, b) for a, b, _ in resistors):
        raise SystemExit(f"wires: the RC extraction has no port node {net}")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / f"{net}.cir"
        deck.write_text(solve_deck(net, resistors, injected))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    found = re.search(rf"^effective {net} (\S+) (\d+)", result.stdout, re.M)
    if not found:
        raise SystemExit(f"wires: the DC solve of {net} printed no figure\n{result.stdout[-2000:]}")
    return float(found[1]) / int(found[2])


def g1_from_straps(path):
    """g1 from the strap report: the feed, then each half of the strap as a line fed at one end."""
    values = dict(line.split(None, 1) for line in Path(path).read_text().splitlines()
                  if line.strip() and not line.startswith("#"))
    try:
        columns = int(values["columns"])
        feed, column, gate = (float(values[name]) for name in ("g1_feed_ohm", "g1_column_ohm", "g1_gate_ohm"))
    except KeyError as missing:
        raise SystemExit(f"wires: {path} gives no {missing}")
    half = columns / 2 * column
    return feed + half / 3 / 2 + gate / columns


def lumped(netlist_path, resistance):
    """The merged extraction with each stack net's effective resistance in series at its port."""
    text = Path(netlist_path).read_text()
    if not re.search(r"^\.subckt pa_core ", text, re.M):
        raise SystemExit(f"wires: {netlist_path} holds no pa_core subcircuit")
    inner = {net: f"{net}_stack" for net in resistance}
    lines = []
    moved = defaultdict(int)
    for line in text.splitlines():
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_")), None)
        if line.startswith("X") and model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5") \
                and "mid" in words[1:4]:
            nodes = words[1:5]
            low_voltage = model == "sky130_fd_pr__nfet_01v8"
            mapped = []
            for position, net in enumerate(nodes):
                channel = position in (0, 2)
                if low_voltage and ((channel and net == "vss") or (position == 1 and net == "g1")) or \
                        not low_voltage and ((channel and net == "drain") or (position == 1 and net == "cg")):
                    if net in inner:
                        moved[net] += 1
                        net = inner[net]
                mapped.append(net)
            line = " ".join([words[0]] + mapped + words[5:])
        if line.startswith(".ends"):
            lines.append("* Wiring resistance of the stack's nets, from scripts/wires.py")
            for net, ohm in resistance.items():
                lines.append(f"rwire_{net} {inner[net]} {net} {ohm:.6g}")
        lines.append(line)
    for net in resistance:
        if not moved[net]:
            raise SystemExit(f"wires: no stack device of {netlist_path} reaches {net}")
    return "\n".join(lines) + "\n"


def run(netlist, frequency):
    return classe.whole_circuit(CORNER, frequency, classe.network_values(), core=netlist)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--straps", default=str(STRAPS))
    parser.add_argument("--core", default=str(EXTRACTED))
    parser.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    # Solve each stack net of the RC extraction at DC
    resistors, devices = read_rc(extract_rc(Path(arguments.gds), folder / "rc"))
    resistance = {}
    print(f"  {'net':8s} {'terminals':>10s} {'R (ohm)':>10s}  source", flush=True)
    for net, (model, pins) in STACK_NETS.items():
        injected = terminals(devices, net, model, pins)
        resistance[net] = effective_resistance(net, resistors[net], injected)
        print(f"  {net:8s} {len(injected):10d} {resistance[net]:10.4f}  RC extraction, DC solve", flush=True)
    resistance["g1"] = g1_from_straps(arguments.straps)
    print(f"  {'g1':8s} {'':10s} {resistance['g1']:10.4f}  strap report (Magic's extresist leaves a net of "
          "gates alone)", flush=True)

    output = folder / "pa_core_wired.spice"
    output.write_text(lumped(arguments.core, resistance))
    print(f"wires: wrote {output}", flush=True)

    # Run both bands with and without the wiring
    print(f"wires: pa_900 and pa_1800 at {CORNER}, with and without the wiring resistance", flush=True)
    cases = [(netlist, frequency) for netlist in (Path(arguments.core), output)
             for frequency in (classe.LOW, classe.HIGH)]
    with ThreadPoolExecutor(4) as pool:
        figures = list(pool.map(lambda case: run(*case), cases))
    plain, wired = figures[:2], figures[2:]

    worst = 0.0
    print(f"  {'band':8s} {'Pout (dBm)':>11s} {'with wiring':>12s} {'change (dB)':>12s} {'DE (%)':>8s} {'with wiring':>12s}")
    for band, before, after in zip(("900 MHz", "1.8 GHz"), plain, wired):
        change = after["pout_dbm"] - before["pout_dbm"]
        worst = max(worst, abs(change))
        print(f"  {band:8s} {before['pout_dbm']:11.3f} {after['pout_dbm']:12.3f} {change:12.3f} "
              f"{before['drain_eff_pct']:8.2f} {after['drain_eff_pct']:12.2f}")
    if worst > LIMIT_DB:
        print(f"wires: the wiring moves Pout by {worst:.3f} dB, more than {LIMIT_DB} dB")
        return 1
    print(f"wires: the wiring moves Pout by at most {worst:.3f} dB (limit {LIMIT_DB} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
