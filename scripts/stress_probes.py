#!/usr/bin/env python3
"""Terminal-voltage probes for the whole-circuit benches"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "eskdualbandpa"
INSTANCE = "xdut"
BENCH_NETS = {"rfin": "rfin_pad", "rfout": "rfout_pad", "band_pa": "band_pa", "en_pa": "en_pa",
              "reg_low": "reg_low", "vdd": "vdd_pad", "vddpa": "vddpa_pad", "vss": "vss_pad",
              **{f"code{bit}": f"code{bit}" for bit in range(8)}}
LOW_VOLTAGE = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
HIGH_VOLTAGE = ("sky130_fd_pr__nfet_g5v0d10v5",)


def read_subcircuits(folder):
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        current = None
        for line in text.split("\n"):
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].lower() == "x":
                plain = [word for word in words[1:] if "=" not in word]
                found[current][1].append((words[0], plain[:-1], plain[-1]))
    return found


def flatten(subcircuits, name, nets, path):
    ports, instances = subcircuits[name]
    for instance, nodes, master in instances:
        mapped = [nets.get(node, f"{path}.{node}") if node != "0" else "0" for node in nodes]
        if master in subcircuits:
            yield from flatten(subcircuits, master, dict(zip(subcircuits[master][0], mapped)), f"{path}.{instance}")
        else:
            yield master, mapped


def probes(subcircuits):
    """Drain-gate pairs of each g5v0d10v5 and every terminal pair of each 1.8 V device.

    Nodes are in SPICE order (d, g, s, b).
    """
    top_ports = subcircuits[TOP][0]
    nets = {port: BENCH_NETS[port] for port in top_ports}
    high, low = set(), set()
    devices = list(flatten(subcircuits, TOP, nets, INSTANCE))
    for master, nodes in devices:
        if master in HIGH_VOLTAGE:
            high.add((nodes[0], nodes[1]))
        elif master in LOW_VOLTAGE:
            for first in range(4):
                for second in range(first + 1, 4):
                    if nodes[first] != nodes[second]:
                        low.add(tuple(sorted((nodes[first], nodes[second]))))
    if not any(master in HIGH_VOLTAGE for master, _ in devices) or not any(master in LOW_VOLTAGE for master, _ in devices):
        raise SystemExit("stress_probes: the top level holds no devices of one of the two kinds")
    return sorted(high), sorted(low)


def voltage(node):
    return "0" if node == "0" else f"{{$run}}.v({node})"


def control(pairs, figure):
    lines = []
    for first, second in pairs:
        lines += [f"let probe = vecmax(abs({voltage(first)}-{voltage(second)}))",
                  f"if probe > {figure}", f"let {figure} = probe", "end"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Terminal-voltage probes")
    parser.add_argument("--output", default=str(ROOT / "benches" / "stress_probes.inc"))
    arguments = parser.parse_args()

    high, low = probes(read_subcircuits(ROOT / "cells"))
    nodes = sorted({node for pair in high + low for node in pair if node != "0"})
    print(f"stress_probes: {len(high)} drain-gate pairs, {len(low)} low-voltage pairs, {len(nodes)} nodes")
    lines = ["* Terminal-voltage probes, written by scripts/stress_probes.py from cells/*.spice", ""]
    lines += [f".save v({node})" for node in nodes]
    # Bound every record that a deck lists in stress_runs, or else the last one
    lines += ["", ".control", "if $?stress_runs = 0", "set stress_runs = ( $curplot )", "end",
              "let vdg_hv_max_v = 0", "let vpair_lv_max_v = 0", "foreach run $stress_runs"]
    lines += control(high, "vdg_hv_max_v") + control(low, "vpair_lv_max_v")
    lines += ["end", "print vdg_hv_max_v vpair_lv_max_v", ".endc", ""]
    Path(arguments.output).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
