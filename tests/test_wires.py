"""Tests of the strap ladder of pa_core"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wires  # noqa: E402

STRAPS = {"columns": 6, "column_um": 47.5, "g1_feed_ohm": 0.04, "g1_column_ohm": 0.37, "g1_gate_ohm": 0.004,
          "cg_column_ohm": 0.59, "cg_decap_ohm": 0.004, "drain_column_ohm": 0.083, "drain_edge_ohm": 0.053,
          "mid_column_ohm": 0.01, "mid_tie_ohm": 1.1, "vss_riser_ohm": 0.016, "side_riser_ohm": 0.15,
          "plane_ohm": 0.07, "top_riser_ohm": 0.04, "top_strap_ohm": 0.33, "c3_strap_ohm": 0.14,
          "n3_bus_ohm": 0.68, "m3_source_ohm": 0.02, "stack_strips_ohm": 0.024,
          "decap_offsets_um": [-85.3, -31.9, 31.9, 85.3], "rcg_offset_um": -140.0}

NETLIST = """* pa_core, extracted by Magic
.subckt pa_core drain g1 g3 vb3 vdd vss
X0 mid cg drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=168 m=168
X1 mid g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=168 m=168
X2 vss gate3 n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 mult=78 m=78
X3 drain n3 sky130_fd_pr__cap_mim_m3_1 l=11.935 w=11.935
X4 cg vss sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X5 vdd cg vss sky130_fd_pr__res_high_po_1p41 l=2.2
Cw0 cg drain 2e-13
Cw1 n3 vss 2.5e-13
.ends pa_core
"""


def straps_file(folder, values):
    path = folder / "straps.txt"
    lines = ["# test straps"] + [f"{name} {','.join(map(str, value)) if isinstance(value, list) else value}"
                                 for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def ladder(folder, netlist=NETLIST):
    path = folder / "core.spice"
    path.write_text(netlist)
    return wires.ladder(wires.read_straps(straps_file(folder, STRAPS)), *wires.read_netlist(path))


def test_stack_splits_over_the_columns(tmp_path):
    text = ladder(tmp_path)
    stack = [line for line in text.split("\n") if line.startswith(("X0_", "X1_"))]
    assert len(stack) == 12
    assert all("mult=28 m=28" in line for line in stack)
    assert "X1_2 mid gate1_2 vss_2 vss " in text
    assert "X0_0 mid2_0 cg_0 drain_0 vss " in text


def test_ports_and_probed_nets_stay(tmp_path):
    text = ladder(tmp_path)
    assert ".subckt pa_core drain g1 g3 vb3 vdd vss" in text
    for net in (" cg ", " mid ", " n3 ", " gate3 "):
        assert net in text


def test_wiring_capacitance_keeps_its_total(tmp_path):
    text = ladder(tmp_path)
    spread = [float(line.split()[3]) for line in text.split("\n") if line.startswith("Cw0_")]
    assert len(spread) == 6
    assert sum(spread) == pytest.approx(2e-13)
    assert "Cw1 n3 vss_m3 2.5e-13" in text


def test_ladder_resistors_follow_the_straps(tmp_path):
    text = ladder(tmp_path)
    assert "g1 g1_feed 0.04" in text
    assert "drain drain_0 0.053" in text and "drain drain_5 0.053" in text
    assert "drain_centre c3_top 0.14" in text


def test_missing_strap_fails(tmp_path):
    values = dict(STRAPS)
    del values["plane_ohm"]
    with pytest.raises(SystemExit, match="plane_ohm"):
        wires.read_straps(straps_file(tmp_path, values))


def test_stack_not_divisible_by_columns_fails(tmp_path):
    with pytest.raises(SystemExit, match="multiple"):
        ladder(tmp_path, NETLIST.replace("mult=168 m=168", "mult=100 m=100", 1))


def test_netlist_without_wiring_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("\n".join(line for line in NETLIST.split("\n") if not line.startswith("Cw")))
    with pytest.raises(SystemExit, match="wiring"):
        wires.read_netlist(path)
