#!/usr/bin/env python3
"""Whole circuit with pa_core's strap resistances"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import classe  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STRAPS = ROOT / "build" / "layout" / "pa_core_straps.txt"
EXTRACTED = ROOT / "build" / "extracted" / "pa_core_merged.spice"
LADDER = ROOT / "build" / "wires" / "pa_core_ladder.spice"
LADDERED = ("g1", "cg", "drain", "vss", "mid")
LIMIT_DB = 0.1
CORNER = "ss_hot"


def read_straps(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split(None, 1)
            values[name] = [float(item) for item in value.split(",")] if "," in value else float(value)
    for name in ("columns", "column_um", "g1_feed_ohm", "g1_column_ohm", "g1_gate_ohm", "cg_column_ohm",
                 "cg_decap_ohm", "drain_column_ohm", "drain_edge_ohm", "mid_column_ohm", "mid_tie_ohm",
                 "vss_riser_ohm", "side_riser_ohm", "plane_ohm", "top_riser_ohm", "top_strap_ohm", "c3_strap_ohm", "n3_bus_ohm",
                 "m3_source_ohm", "stack_strips_ohm", "decap_offsets_um", "rcg_offset_um"):
        if name not in values:
            raise SystemExit(f"wires: {path} gives no {name}")
    return values


def read_netlist(path):
    """The subcircuit's ports, device lines and wiring capacitors of a merged extraction."""
    text = Path(path).read_text()
    header = re.search(r"^\.subckt pa_core (.*)$", text, re.M)
    if not header:
        raise SystemExit(f"wires: {path} holds no pa_core subcircuit")
    devices = re.findall(r"^(X\S+) (.*)$", text, re.M)
    wiring = [(name, a, b, float(value)) for name, a, b, value in re.findall(r"^(Cw\d+) (\S+) (\S+) (\S+)$", text, re.M)]
    if not devices or not wiring:
        raise SystemExit(f"wires: {path} holds no devices or no wiring capacitance")
    return header[1].split(), devices, wiring


def column_of(offset, straps):
    """The column nearest to an offset from the core's centre."""
    count = int(straps["columns"])
    return min(range(count), key=lambda k: abs((k - (count - 1) / 2) * straps["column_um"] - offset))


def ladder(straps, ports, devices, wiring):
    """pa_core with every strap as a resistor ladder over its columns."""
    count = int(straps["columns"])
    pitch = straps["column_um"]
    left, right = count // 2 - 1, count // 2
    lines = ["* pa_core with strap resistances, written by scripts/wires.py", f".subckt pa_core {' '.join(ports)}"]

    def resistor(a, b, ohm):
        lines.append(f"rw{len(lines)} {a} {b} {ohm:.6g}")

    # Keep the inner nets' own names at one column, where the benches probe them
    def node(net, k):
        return net if net in ("cg", "mid") and k == left else f"{net}_{k}"

    # Feed g1 at the centre, the strap running out both ways
    resistor("g1", "g1_feed", straps["g1_feed_ohm"])
    resistor("g1_feed", f"g1_{left}", straps["g1_column_ohm"] / 2)
    resistor("g1_feed", f"g1_{right}", straps["g1_column_ohm"] / 2)
    for k in range(count):
        resistor(f"g1_{k}", f"gate1_{k}", straps["g1_gate_ohm"])
        if k < count - 1 and k != left:
            resistor(f"g1_{k}", f"g1_{k + 1}", straps["g1_column_ohm"])

    # Take the drain from both side edges, with the C3 strap at the centre
    resistor("drain", "drain_0", straps["drain_edge_ohm"])
    resistor("drain", f"drain_{count - 1}", straps["drain_edge_ohm"])
    for k in range(count - 1):
        if k == left:
            resistor(f"drain_{k}", "drain_centre", straps["drain_column_ohm"] / 2)
            resistor("drain_centre", f"drain_{k + 1}", straps["drain_column_ohm"] / 2)
        else:
            resistor(f"drain_{k}", f"drain_{k + 1}", straps["drain_column_ohm"])
    resistor("drain_centre", "c3_top", straps["c3_strap_ohm"])

    # Join each column's mid sheet, the tie, the cascode-gate rail and the ground risers
    # The strips' li1 share four ways: half goes with the mid sheets and half with the ground risers.
    for k in range(count):
        resistor(f"mid2_{k}", node("mid", k), straps["mid_column_ohm"] + straps["stack_strips_ohm"] * count / 2)
        resistor("vss", f"vss_{k}", straps["vss_riser_ohm"] + straps["stack_strips_ohm"] * count / 2)
        if k < count - 1:
            resistor(node("mid", k), node("mid", k + 1), straps["mid_tie_ohm"])
            resistor(node("cg", k), node("cg", k + 1), straps["cg_column_ohm"])
    # Return the decoupling and M3 through the side risers and the planes between them
    resistor("vss", "vss_side", straps["side_riser_ohm"] / 2)
    resistor("vss_side", "vss_decap", straps["plane_ohm"] / 2)
    resistor("vss_side", "vss_top_side", straps["top_riser_ohm"] / 2)
    resistor("vss_top_side", "vss_top", straps["top_strap_ohm"] / 2)
    resistor("vss_top", "vss_m3", straps["m3_source_ohm"] / 6)
    resistor("n3", "n3_c3", straps["n3_bus_ohm"] / 6)
    rcg_end = abs(straps["rcg_offset_um"]) - (count - 1) / 2 * pitch
    resistor("cg_rcg", node("cg", 0), straps["cg_column_ohm"] * rcg_end / pitch)

    # Split the stack's merged fingers over the columns, and place the other devices on their nodes
    decaps = iter(straps["decap_offsets_um"])
    for name, body in devices:
        words = body.split()
        model = next(word for word in words if word.startswith("sky130_"))
        nodes = words[:words.index(model)]
        rest = words[words.index(model):]
        if model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5") and "mid" in nodes:
            copies = int(re.search(r"\bm=(\d+)", body)[1])
            if copies % count:
                raise SystemExit(f"wires: {name} has m={copies}, not a multiple of {count} columns")
            rest = [re.sub(r"^(mult|m)=\d+$", rf"\1={copies // count}", word) for word in rest]
            hv = model.endswith("g5v0d10v5")
            for k in range(count):
                mapping = ({"mid": f"mid2_{k}", "cg": node("cg", k), "drain": f"drain_{k}"} if hv else
                           {"mid": node("mid", k), "g1": f"gate1_{k}", "vss": f"vss_{k}"})
                mapped = [mapping.get(net, net) for net in nodes[:3]] + nodes[3:]
                lines.append(f"{name}_{k} {' '.join(mapped + rest)}")
        elif model.endswith("g5v0d10v5"):
            lines.append(f"{name} {' '.join(['vss_m3' if net == 'vss' else net for net in nodes[:3]] + nodes[3:] + rest)}")
        elif nodes == ["cg", "vss"]:
            column = column_of(next(decaps), straps)
            resistor(node("cg", column), f"cg_decap{name}", straps["cg_decap_ohm"])
            lines.append(f"{name} cg_decap{name} vss_decap {' '.join(rest)}")
        elif nodes == ["drain", "n3"]:
            lines.append(f"{name} c3_top n3_c3 {' '.join(rest)}")
        elif nodes[:2] == ["gate3", "vss"]:
            lines.append(f"{name} gate3 vss_m3 {' '.join(nodes[2:] + rest)}")
        elif nodes[:2] == ["vdd", "cg"]:
            lines.append(f"{name} vdd cg_rcg {' '.join(nodes[2:] + rest)}")
        else:
            lines.append(f"{name} {body}")

    # Spread the wiring capacitance of each laddered net over its columns, and keep that of the upper
    # half's nets (C3, M3 and its gate) on the nodes of the upper half
    upper = {"vss": "vss_m3", "drain": "c3_top"}
    for name, a, b, farad in wiring:
        spread = [net in LADDERED for net in (a, b)]
        if {a, b} & {"n3", "gate3", "g3", "vb3"}:
            lines.append(f"{name} {upper.get(a, a)} {upper.get(b, b)} {farad:.6g}")
        elif any(spread):
            for k in range(count):
                ends = [node(net, k) if laddered else net for net, laddered in zip((a, b), spread)]
                lines.append(f"{name}_{k} {ends[0]} {ends[1]} {farad / count:.6g}")
        else:
            lines.append(f"{name} {a} {b} {farad:.6g}")

    lines += [".ends pa_core", ""]
    return "\n".join(lines)


def run(netlist, frequency):
    return classe.whole_circuit(CORNER, frequency, classe.network_values(), core=netlist)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--straps", default=str(STRAPS))
    parser.add_argument("--core", default=str(EXTRACTED))
    parser.add_argument("--output", default=str(LADDER))
    arguments = parser.parse_args()

    straps = read_straps(arguments.straps)
    ports, devices, wiring = read_netlist(arguments.core)
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(ladder(straps, ports, devices, wiring))
    print(f"wires: wrote {arguments.output}", flush=True)

    print(f"wires: pa_900 and pa_1800 at {CORNER}, with and without the ladders", flush=True)
    cases = [(netlist, frequency) for netlist in (Path(arguments.core), Path(arguments.output))
             for frequency in (classe.LOW, classe.HIGH)]
    with ThreadPoolExecutor(4) as pool:
        figures = list(pool.map(lambda case: run(*case), cases))
    plain, laddered = figures[:2], figures[2:]

    worst = 0.0
    print(f"  {'band':8s} {'Pout (dBm)':>11s} {'with straps':>12s} {'change (dB)':>12s} {'DE (%)':>8s} {'with straps':>12s}")
    for band, before, after in zip(("900 MHz", "1.8 GHz"), plain, laddered):
        change = after["pout_dbm"] - before["pout_dbm"]
        worst = max(worst, abs(change))
        print(f"  {band:8s} {before['pout_dbm']:11.3f} {after['pout_dbm']:12.3f} {change:12.3f} "
              f"{before['drain_eff_pct']:8.2f} {after['drain_eff_pct']:12.2f}")
    if worst > LIMIT_DB:
        print(f"wires: the straps move Pout by {worst:.3f} dB, more than {LIMIT_DB} dB")
        return 1
    print(f"wires: the straps move Pout by at most {worst:.3f} dB (limit {LIMIT_DB} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
