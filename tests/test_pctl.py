"""Tests of the power-control figures"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pctl  # noqa: E402

FREQ = 900e6
CYCLES = 30


def write_level(folder, level, dbm, tstop=CYCLES / FREQ):
    """A sine of the level's Pout into 50 ohm, with a third harmonic that must not count."""
    time = np.linspace(0, tstop, CYCLES * 200 + 1)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
    rfout = amplitude * np.sin(2 * np.pi * FREQ * time) + 0.3 * amplitude * np.sin(6 * np.pi * FREQ * time)
    lines = [" time            v(rfout)       \n"] + [f"{t: .8e} {v: .8e} \n" for t, v in zip(time, rfout)]
    (folder / f"waves_l{level}.txt").write_text("".join(lines))


def run(folder, tstop=CYCLES / FREQ):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "pctl.py"), "--freq", str(FREQ),
                           "--tstop", str(tstop), "--folder", str(folder)], capture_output=True, text=True)


def test_known_levels_give_range_and_step(tmp_path):
    for level, dbm in ((15, 16.0), (10, 6.0), (5, -3.0), (0, -14.0)):
        write_level(tmp_path, level, dbm)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figure = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figure["pout_l15_dbm"]) == pytest.approx(16.0, abs=0.01)
    assert float(figure["pout_l0_dbm"]) == pytest.approx(-14.0, abs=0.01)
    assert float(figure["range_db"]) == pytest.approx(30.0, abs=0.02)
    assert float(figure["min_step_db"]) == pytest.approx(9.0 / 5, abs=0.01)


def test_a_rising_step_gives_a_negative_figure():
    assert pctl.figures({15: 16.0, 10: 6.0, 5: 7.0, 0: -14.0}) == pytest.approx((30.0, -0.2))
    assert pctl.figures({15: 6.0, 10: 16.0, 5: 5.0, 0: -14.0}) == pytest.approx((20.0, -2.0))


def test_missing_level_fails(tmp_path):
    for level, dbm in ((15, 16.0), (10, 6.0), (0, -14.0)):
        write_level(tmp_path, level, dbm)
    result = run(tmp_path)
    assert result.returncode == 1 and "waves_l5.txt" in result.stderr


def test_short_record_fails(tmp_path):
    for level in pctl.LEVELS:
        write_level(tmp_path, level, 0.0, tstop=5 / FREQ)
    result = run(tmp_path)
    assert result.returncode == 1 and "ends early" in result.stderr


def test_unsettled_level_fails(tmp_path):
    for level in pctl.LEVELS:
        write_level(tmp_path, level, 0.0)
    time = np.linspace(0, CYCLES / FREQ, CYCLES * 200 + 1)
    rfout = (0.2 + 0.4 * time / time[-1]) * np.sin(2 * np.pi * FREQ * time)
    lines = [" time            v(rfout)       \n"] + [f"{t: .8e} {v: .8e} \n" for t, v in zip(time, rfout)]
    (tmp_path / "waves_l10.txt").write_text("".join(lines))
    result = run(tmp_path)
    assert result.returncode == 1 and "not settled" in result.stderr
