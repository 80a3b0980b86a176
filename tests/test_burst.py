"""Tests of the burst figures"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import burst  # noqa: E402

FREQ = 900e6
VDD = 1.8
EN_RISE, RAMP_UP, HOLD_END, RAMP_DOWN, EN_FALL, END = 200e-9, 300e-9, 1200e-9, 1300e-9, 1800e-9, 1900e-9
LAG = 20e-9


def code_at(time, top=203):
    """A 16-step ramp to top, 20 ns a step, held, then the same steps down."""
    up = np.clip((time - RAMP_UP) / 20e-9, 0, 16)
    down = np.clip((time - RAMP_DOWN) / 20e-9, 0, 16)
    steps = np.floor(up) - np.floor(down)
    return np.round(top * steps / 16).astype(int)


def write_burst(path, amplitude=2.0, skip=()):
    time = np.linspace(0, END, 120001)
    code = code_at(time)
    target = VDD * code / 256
    supply = np.interp(time - LAG, time, target, left=0)
    enable = VDD * ((time > EN_RISE) & (time < EN_FALL))
    rfout = amplitude * supply / VDD * np.sin(2 * np.pi * FREQ * time)
    columns = {"time": time, "v(rfout)": rfout, "v(xdut.vddpa_reg)": supply, "v(en_pa)": enable,
               "v(vdd_pad)": np.full_like(time, VDD)}
    columns.update({f"v(code{bit})": VDD * ((code >> bit) & 1) for bit in range(8)})
    names = [name for name in columns if name not in skip]
    lines = ["".join(f" {name:<18}" for name in names) + "\n"]
    lines += ["".join(f"{columns[name][row]: .8e} " for name in names) + "\n" for row in range(0, len(time))]
    path.write_text("".join(lines))
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "burst.py"), "--freq", str(FREQ),
                           "--hold-end", str(HOLD_END), "--waves", str(path)], capture_output=True, text=True)


def test_known_burst(tmp_path):
    result = run(write_burst(tmp_path / "burst.txt"))
    assert result.returncode == 0, result.stderr
    figure = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    held = 2.0 * 203 / 256
    assert figure["pout_hold_dbm"] == pytest.approx(10 * math.log10(held ** 2 / 100 / 1e-3), abs=0.01)
    assert figure["en_on_supply_v"] == pytest.approx(0.0, abs=1e-6)
    assert figure["en_off_supply_v"] == pytest.approx(0.0, abs=1e-6)
    assert figure["ramp_lag_ns"] == pytest.approx(LAG * 1e9, abs=0.5)


def test_supply_left_high_at_the_falling_edge(tmp_path):
    path = write_burst(tmp_path / "burst.txt")
    waves = burst.read_burst(path)
    waves["v(xdut.vddpa_reg)"] = waves["v(xdut.vddpa_reg)"] + 0.3 * (waves["time"] > 1.75e-6)
    on, off = burst.enable_edges(waves)
    assert on == pytest.approx(0.0, abs=1e-6) and off == pytest.approx(0.3, abs=1e-3)
    waves["v(xdut.vddpa_reg)"] = waves["v(xdut.vddpa_reg)"] - 0.6 * (waves["time"] > 1.75e-6)
    assert burst.enable_edges(waves)[1] == pytest.approx(0.3, abs=1e-3)


def test_lag_takes_the_worse_direction(tmp_path):
    waves = burst.read_burst(write_burst(tmp_path / "burst.txt"))
    time = waves["time"]
    late = np.interp(time - 50e-9, time, waves["v(xdut.vddpa_reg)"])
    waves["v(xdut.vddpa_reg)"] = np.where(time > HOLD_END, late, waves["v(xdut.vddpa_reg)"])
    assert burst.ramp_lag(waves, HOLD_END) * 1e9 == pytest.approx(70, abs=0.5)


def test_missing_column_fails(tmp_path):
    result = run(write_burst(tmp_path / "burst.txt", skip=("v(code3)",)))
    assert result.returncode == 1 and "v(code3)" in result.stderr


def test_enable_that_never_falls_fails(tmp_path):
    waves = burst.read_burst(write_burst(tmp_path / "burst.txt"))
    waves["v(en_pa)"] = VDD * (waves["time"] > EN_RISE)
    with pytest.raises(burst.pout.RecordError, match="rise and then fall"):
        burst.enable_edges(waves)


def test_supply_ahead_of_its_target_gives_a_negative_lag(tmp_path):
    waves = burst.read_burst(write_burst(tmp_path / "burst.txt"))
    time = waves["time"]
    early = np.interp(time + 30e-9, time, burst.code_target(waves))
    waves["v(xdut.vddpa_reg)"] = early
    assert burst.ramp_lag(waves, HOLD_END) * 1e9 == pytest.approx(-30, abs=0.5)
