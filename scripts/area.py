#!/usr/bin/env python3
"""Area estimate of the whole IP"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bias_buffer", "pa_driver", "c2_switch", "output_network")
ROUTING = 1.25


# Footprint of one device (um^2), each with the spacing that its generator's neighbours keep
# The MOS figures come from pa_core's drawn units with their guard rings: 46.2 x 7.3 um for 280 um of
# g5v0d10v5 and 28.6 x 7.1 um for 280 um of nfet_01v8, at least 3 x 3 um for a small device.
def footprint(model, size):
    w, l = size.get("w", 0.0), size.get("l", 0.0)
    if model.startswith("sky130_fd_pr__cap_mim_m3_1"):
        return (w + 3.2) * (l + 2.0)
    if model.startswith("sky130_fd_pr__res_high_po"):
        return (w + 1.7) * (l + 5.8)
    if model == "sky130_fd_pr__nfet_g5v0d10v5":
        return max(9.0, 1.24 * w)
    if model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        return max(9.0, 0.75 * w)
    raise SystemExit(f"area: no footprint for {model}")


def block_area(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            values.update({name: value for name, value in re.findall(r"(\w+)=(\S+)", line)})
    total = 0.0
    for line in text.splitlines():
        body = line.split(";")[0]
        words = body.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_")), None)
        if model is None:
            continue
        size = {}
        for name, value in re.findall(r"\b(w|l)=(\S+)", body):
            value = values.get(value.strip("{}"), value)
            size[name] = float(value)
        total += footprint(model, size)
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core-um2", type=float, required=True, help="pa_core's drawn area")
    arguments = parser.parse_args()

    print(f"area: {'block':16s} {'um^2':>10s}")
    print(f"area: {'pa_core':16s} {arguments.core_um2:10.0f}  drawn")
    total = arguments.core_um2
    for block in BLOCKS:
        area = block_area(ROOT / "cells" / f"{block}.spice") * ROUTING
        total += area
        print(f"area: {block:16s} {area:10.0f}  devices and {ROUTING - 1:.0%} for wiring")
    print(f"area: {'whole IP':16s} {total:10.0f}  ({total / 1e6:.3f} mm^2), coils and bondwires off chip")
    return 0


if __name__ == "__main__":
    sys.exit(main())
