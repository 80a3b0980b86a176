"""Tests of the finger merge"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"

NMOS = "sky130_fd_pr__nfet_01v8"
HV = "sky130_fd_pr__nfet_g5v0d10v5"
INNER = "ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15"
EDGE = "ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15"

EXTRACTION = f"""* cell, extracted by Magic
.subckt cell d g s b
X0 d g s b {NMOS} {INNER}
X1 d g s b {NMOS} {INNER}
X2 d g s b {NMOS} {EDGE}
X3 s g d b {NMOS} {INNER}
X4 d g s b {NMOS} ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.5
X5 d g s b {NMOS} ad=0.825 pd=5.33 as=0.825 ps=5.33 w=3 l=0.15
X6 d g s b {HV} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X7 d g s b {HV} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X8 d s sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X9 g b s sky130_fd_pr__res_high_po_0p35 l=54
Cw0 d s 1.5e-15
Cw1 g b 2e-16
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "cell.spice"
    target = tmp_path / "cell_merged.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    lines = target.read_text().splitlines() if target.exists() else []
    return result, lines


def params(line):
    return dict(token.split("=", 1) for token in line.split() if "=" in token)


def mos(lines):
    return [line for line in lines if "fet_" in line]


def test_parallel_fingers_become_one_instance(tmp_path):
    result, lines = run(tmp_path, EXTRACTION)
    assert result.returncode == 0
    same = [line for line in mos(lines) if line.split()[1:6] == ["d", "g", "s", "b", NMOS]
            and params(line)["w"] == "5" and params(line)["l"] == "0.15"]
    assert len(same) == 1
    merged = params(same[0])
    assert merged["m"] == "3"
    assert merged["mult"] == "3"

    # Check the junction sums survive the mean
    assert float(merged["ad"]) * 3 == pytest.approx(0.825 * 2 + 1.55)
    assert float(merged["pd"]) * 3 == pytest.approx(5.33 * 2 + 10.62)
    assert float(merged["as"]) * 3 == pytest.approx(0.825 * 3)

    hv = [line for line in mos(lines) if HV in line]
    assert len(hv) == 1
    assert params(hv[0])["m"] == "2"
    assert f"{NMOS}: 6 devices into 4 instances" in result.stdout
    assert f"{HV}: 2 devices into 1 instance" in result.stdout


def test_other_nets_and_sizes_stay_apart(tmp_path):
    result, lines = run(tmp_path, EXTRACTION)
    assert result.returncode == 0
    nmos = mos(lines)
    assert len(nmos) == 5

    # Check swapped drain and source, other l and other w
    swapped = [line for line in nmos if line.split()[1:5] == ["s", "g", "d", "b"]]
    assert len(swapped) == 1 and params(swapped[0])["m"] == "1"
    assert sum(params(line)["l"] == "0.5" and NMOS in line for line in nmos) == 1
    assert sum(params(line)["w"] == "3" for line in nmos) == 1
    assert sum(int(params(line)["m"]) for line in nmos) == 8


def test_passives_and_ports_are_kept(tmp_path):
    result, lines = run(tmp_path, EXTRACTION)
    assert result.returncode == 0
    source = EXTRACTION.splitlines()
    for line in source:
        if line.startswith(("Cw", ".subckt", ".ends")) or "cap_mim" in line or "res_high" in line:
            assert line in lines


@pytest.mark.parametrize("garbled", [
    f"X10 d g s b {NMOS} ad=0.825 pd=5.33 as=0.825 ps=5.33 w= l=0.15",
    f"X10 d g s {NMOS} ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15",
    f"X10 d g s b {NMOS} ad=0.825 pd=5.33 w=5 l=0.15 stray",
    f"X10 d g s b {NMOS} ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5u0 l=0.15",
    "M10 d g s b nmos w=5 l=0.15",
    "Cw2 d",
])
def test_garbled_line_fails(tmp_path, garbled):
    text = EXTRACTION.replace(".ends cell", garbled + "\n.ends cell")
    result, lines = run(tmp_path, text)
    assert result.returncode != 0
    assert "line 15" in result.stderr
    assert not lines
