#!/usr/bin/env python3
"""Top level of the technique bench"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bias_buffer's band filter, its two inverters and the g3 driver, in signal order
G3_PATH = ("xband_r", "xband_c", "xband1_p", "xband1_n", "xband2_p", "xband2_n", "xg3_p", "xg3_n")


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    if not found:
        raise SystemExit(f"technique_top: no subcircuit {name}")
    return found[0]


def g3_driver(buffer):
    lines = {line.split()[0]: line.split(";")[0].rstrip() for line in buffer.split("\n")
             if line.split() and line.split()[0] in G3_PATH}
    missing = [name for name in G3_PATH if name not in lines]
    if missing:
        raise SystemExit(f"technique_top: bias_buffer has no {', '.join(missing)}")
    return "\n".join([".subckt technique_g3_driver band g3 vdd vss"] + [lines[name] for name in G3_PATH]
                     + [".ends technique_g3_driver"])


def top(text):
    core = re.search(r"^(xcore \S+ \S+ )g3( .*pa_core)$", text, re.M)
    if not core:
        raise SystemExit("technique_top: the top level has no pa_core instance with g3 as its third pin")
    text = text.replace(core[0], core[1] + "g3_held" + core[2])
    driver = ("* Hold M3 from the bench's own band pin through a copy of bias_buffer's g3 path\n"
              "vm3_band m3_band 0 {m3_band_level}\n"
              "xm3_driver m3_band g3_held vdd vss technique_g3_driver\n"
              "cwire_g3_held g3_held vss 10f\n")
    return text.replace("\n.ends eskdualbandpa", "\n" + driver + ".ends eskdualbandpa")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "benches" / "technique_top.inc"))
    arguments = parser.parse_args()

    buffer = subcircuit((ROOT / "cells" / "bias_buffer.spice").read_text(), "bias_buffer")
    whole = subcircuit((ROOT / "cells" / "eskdualbandpa.spice").read_text(), "eskdualbandpa")
    lines = ["* Top level of the technique bench, written by scripts/technique_top.py from cells/eskdualbandpa.spice",
             "* and bias_buffer. pa_core's g3 comes from its own band pin, m3_band, and the rest is the top level.",
             "", g3_driver(buffer), "", top(whole), ""]
    output = Path(arguments.output).resolve()
    output.write_text("\n".join(lines))
    print(f"technique_top: wrote {output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
