#!/usr/bin/env python3
"""Pout against the DAC code at tt, for the level table"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "modes/modes.toml"
BENCH = "pout_code"
OUT = ROOT / "build" / "levels"
# Codes around the square law's table, denser at the bottom where a code is about 1 dB
CODES = (6, 7, 8, 9, 10, 11, 12, 13, 14, 16, 18, 20, 23, 26, 29, 32, 36, 40, 45, 51, 57, 64, 72, 81, 91,
         102, 114, 128, 144, 161, 181, 203, 228, 255)
LINE = re.compile(rf"^{BENCH} tt code_char=(\d+)(?:\.0)?: (.*)$")


def read_runs(text, codes):
    """Pout of each code from signoff's figure lines, which must cover every code."""
    found, failed = {}, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        code = int(match[1])
        figures = dict(item.split("=", 1) for item in match[2].split(", ") if "=" in item and " " not in item)
        if "pout_dbm" in figures:
            found[code] = float(figures["pout_dbm"])
        else:
            failed[code] = match[2]
    for code, reason in sorted(failed.items()):
        print(f"level_char: code {code} gave no Pout: {reason[:160]}", flush=True)
    missing = [code for code in codes if code not in found]
    if missing:
        raise SystemExit(f"level_char: no figure for codes {', '.join(map(str, missing))}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", default="3")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", "0", "-j", arguments.cores,
               "--at", "code_char=" + ",".join(map(str, CODES)), "--out", str(OUT / "runs")]
    print("level_char: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "runs.log").write_text(result.stdout + result.stderr)
    powers = read_runs(result.stdout, CODES)

    table = OUT / "pout_vs_code.csv"
    table.write_text("code,pout_dbm\n" + "".join(f"{code},{powers[code]:.4f}\n" for code in CODES))
    for code in CODES:
        print(f"  code {code:3d}: {powers[code]:8.3f} dBm")
    print(f"level_char: wrote {table}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "level_table.py"), "--from", str(table)],
                          cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
