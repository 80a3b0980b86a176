"""Tests of the wiring resistance of pa_core"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wires  # noqa: E402

MERGED = """* pa_core, extracted by Magic
.subckt pa_core drain g1 g3 vb3 vdd vss
X0 drain cg mid vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=168 m=168
X5 vss g1 mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=168 m=168
X3 vss gate3 n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 mult=78 m=78
X22 drain n3 sky130_fd_pr__cap_mim_m3_1 l=11.935 w=11.935
X391 cg vss sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Cw0 cg drain 2e-13
.ends pa_core
"""

RC = """* SPICE3 file created from pa_core_flat.ext - technology: sky130A
X0 drain.t1 cg.t1 mid.t1 vss.t9 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X1 mid.t2 g1 vss.t1 vss.t8 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 vss.t2 g1 mid.t3 vss.t8 sky130_fd_pr__nfet_01v8 w=5 l=0.15
R0 vss vss.t1 1.0
R1 vss.t1 vss.t2 1.0
R2 drain drain.t1 0.5
"""


def rc_file(folder, text=RC):
    path = folder / "pa_core_flat.spice"
    path.write_text(text)
    return path


def test_line_fed_at_one_end_reads_its_mean_terminal_voltage():
    # Three equal segments with a terminal after each: 1 + 5/3 + 2 over three
    resistors = [("vss", "vss.t1", 1.0), ("vss.t1", "vss.t2", 1.0), ("vss.t2", "vss.t3", 1.0)]
    ohm = wires.effective_resistance("vss", resistors, ["vss.t1", "vss.t2", "vss.t3"])
    assert ohm == pytest.approx(14 / 9, rel=1e-4)


def test_long_uniform_line_reads_a_third_of_its_resistance():
    count = 60
    resistors = [(f"drain.t{k}" if k else "drain", f"drain.t{k + 1}", 1.0 / count) for k in range(count)]
    ohm = wires.effective_resistance("drain", resistors, [f"drain.t{k + 1}" for k in range(count)])
    # (N + 1)(2N + 1) / 6N^2 of the end-to-end resistance, a third as N grows
    assert ohm == pytest.approx((count + 1) * (2 * count + 1) / (6 * count ** 2), rel=1e-4)
    assert ohm == pytest.approx(1 / 3, rel=0.03)


def test_terminals_of_the_stack_only(tmp_path):
    resistors, devices = wires.read_rc(rc_file(tmp_path))
    assert wires.terminals(devices, "vss", "sky130_fd_pr__nfet_01v8", (0, 2)) == ["vss.t1", "vss.t2"]
    assert wires.terminals(devices, "drain", "sky130_fd_pr__nfet_g5v0d10v5", (0, 2)) == ["drain.t1"]
    assert wires.effective_resistance("vss", resistors["vss"], ["vss.t1", "vss.t2"]) == pytest.approx(1.25, rel=1e-4)


def test_resistor_across_two_nets_fails(tmp_path):
    with pytest.raises(SystemExit, match="joins two nets"):
        wires.read_rc(rc_file(tmp_path, RC + "R9 vss.t2 drain.t1 1.0\n"))


def test_extraction_without_resistors_fails(tmp_path):
    text = "\n".join(line for line in RC.split("\n") if not line.startswith("R"))
    with pytest.raises(SystemExit, match="no resistors"):
        wires.read_rc(rc_file(tmp_path, text))


def test_net_without_its_port_fails():
    with pytest.raises(SystemExit, match="no port node"):
        wires.effective_resistance("vss", [("vss.t1", "vss.t2", 1.0)], ["vss.t2"])


def test_lumped_moves_the_stack_terminals_behind_the_wiring(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(MERGED)
    text = wires.lumped(path, {"vss": 0.12, "drain": 0.18, "cg": 1.6, "g1": 0.23})
    assert "X5 vss_stack g1_stack mid vss sky130_fd_pr__nfet_01v8" in text
    assert "X0 drain_stack cg_stack mid vss sky130_fd_pr__nfet_g5v0d10v5" in text
    assert "X3 vss gate3 n3 vss " in text
    assert "X391 cg vss " in text and "Cw0 cg drain 2e-13" in text
    for line in ("rwire_vss vss_stack vss 0.12", "rwire_drain drain_stack drain 0.18",
                 "rwire_cg cg_stack cg 1.6", "rwire_g1 g1_stack g1 0.23"):
        assert line in text
    assert text.index("rwire_vss") < text.index(".ends pa_core")


def test_lumped_without_the_net_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(MERGED.replace("X5 vss g1 mid vss", "X5 vss g1 mid2 vss"))
    with pytest.raises(SystemExit, match="reaches g1"):
        wires.lumped(path, {"g1": 0.23})


def test_g1_from_the_strap_report(tmp_path):
    path = tmp_path / "straps.txt"
    path.write_text("# test\ncolumns 6\ng1_feed_ohm 0.04\ng1_column_ohm 0.36\ng1_gate_ohm 0.006\n")
    assert wires.g1_from_straps(path) == pytest.approx(0.04 + 3 * 0.36 / 6 + 0.001)
    path.write_text("# test\ncolumns 6\ng1_feed_ohm 0.04\n")
    with pytest.raises(SystemExit, match="g1_column_ohm"):
        wires.g1_from_straps(path)
