"""Tests of the area estimate"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area  # noqa: E402


def test_block_sums_its_devices(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt block a b\n.param side=10\n"
                    "xc a b sky130_fd_pr__cap_mim_m3_1 w={side} l={side} ; a comment w=99\n"
                    "xm a b b b sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=20\n"
                    "xr a b b sky130_fd_pr__res_high_po w=0.35 l=10\n.ends block\n")
    expected = (10 + 3.2) * (10 + 2.0) + 1.24 * 100 + (0.35 + 1.7) * (10 + 5.8)
    assert area.block_area(path) == pytest.approx(expected)


def test_small_device_takes_its_ring(tmp_path):
    assert area.footprint("sky130_fd_pr__pfet_01v8", {"w": 1.0, "l": 0.15}) == 9.0
    assert area.footprint("sky130_fd_pr__pfet_01v8", {"w": 100.0, "l": 0.15}) == pytest.approx(75.0)


def test_unknown_device_fails():
    with pytest.raises(SystemExit, match="no footprint"):
        area.footprint("sky130_fd_pr__pnp_05v5", {})
