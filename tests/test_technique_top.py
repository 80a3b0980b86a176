"""Tests of the technique bench's top level"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import technique_top  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def cell(name):
    return technique_top.subcircuit((ROOT / "cells" / f"{name}.spice").read_text(), name)


def test_core_gate_moves_to_the_bench_driver():
    text = technique_top.top(cell("eskdualbandpa"))
    core = [line for line in text.split("\n") if line.startswith("xcore ")]
    assert core == ["xcore drain g1 g3_held vb3 vdd vss pa_core"]
    assert "xm3_driver m3_band g3_held vdd vss technique_g3_driver" in text
    assert "xbuffer rfin band_pa en_pa x g3 g4 " in text


def test_driver_copies_the_g3_path_in_order():
    driver = technique_top.g3_driver(cell("bias_buffer")).split("\n")
    assert driver[0] == ".subckt technique_g3_driver band g3 vdd vss"
    assert [line.split()[0] for line in driver[1:-1]] == list(technique_top.G3_PATH)
    assert not any(";" in line for line in driver)


def test_missing_driver_device_fails():
    buffer = "\n".join(line for line in cell("bias_buffer").split("\n") if not line.startswith("xg3_n "))
    with pytest.raises(SystemExit, match="xg3_n"):
        technique_top.g3_driver(buffer)


def test_top_without_core_fails():
    with pytest.raises(SystemExit, match="pa_core"):
        technique_top.top(".subckt eskdualbandpa a b\n.ends eskdualbandpa")
