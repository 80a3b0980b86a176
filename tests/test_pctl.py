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
ENDS = (30 / FREQ, 60 / FREQ, 90 / FREQ, 120 / FREQ)


def write_stairs(path, levels_dbm, ends=ENDS, drift=None):
    """Sines stepping through the levels, with a third harmonic that must not count."""
    time = np.linspace(0, ends[-1], int(ends[-1] * FREQ) * 200 + 1)
    amplitude = np.zeros_like(time)
    begin = 0.0
    for dbm, end in zip(levels_dbm, ends):
        inside = (time >= begin) & (time <= end)
        amplitude[inside] = math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
        begin = end
    if drift is not None:
        amplitude *= drift(time)
    rfout = amplitude * np.sin(2 * np.pi * FREQ * time) + 0.3 * amplitude * np.sin(6 * np.pi * FREQ * time)
    path.write_text(" time            v(rfout)       \n" + "".join(f"{t: .8e} {v: .8e} \n" for t, v in zip(time, rfout)))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "pctl.py"), "--freq", str(FREQ), *map(str, args)],
                          capture_output=True, text=True)


def test_known_levels_give_range_and_step(tmp_path):
    path = write_stairs(tmp_path / "waves.txt", (16.0, 6.0, -3.0, -14.0))
    result = run("--ends", ",".join(map(str, ENDS)), "--waves", path)
    assert result.returncode == 0, result.stderr
    figure = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figure["pout_l15_dbm"]) == pytest.approx(16.0, abs=0.01)
    assert float(figure["pout_l5_dbm"]) == pytest.approx(-3.0, abs=0.01)
    assert float(figure["pout_l0_dbm"]) == pytest.approx(-14.0, abs=0.01)
    assert float(figure["range_db"]) == pytest.approx(30.0, abs=0.02)
    assert float(figure["min_step_db"]) == pytest.approx(9.0 / 5, abs=0.01)


def test_a_rising_step_gives_a_negative_figure():
    assert pctl.figures({15: 16.0, 10: 6.0, 5: 7.0, 0: -14.0}) == pytest.approx((30.0, -0.2))
    assert pctl.figures({15: 6.0, 10: 16.0, 5: 5.0, 0: -14.0}) == pytest.approx((20.0, -2.0))


def test_single_record(tmp_path):
    path = write_stairs(tmp_path / "waves.txt", (7.0,), ends=(30 / FREQ,))
    result = run("--single", 30 / FREQ, "--waves", path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(7.0, abs=0.01)


def test_wrong_number_of_ends_fails(tmp_path):
    path = write_stairs(tmp_path / "waves.txt", (16.0, 6.0, -3.0, -14.0))
    result = run("--ends", ",".join(map(str, ENDS[:3])), "--waves", path)
    assert result.returncode == 1 and "--ends" in result.stderr


def test_record_ending_early_fails(tmp_path):
    path = write_stairs(tmp_path / "waves.txt", (16.0, 6.0, -3.0, -14.0))
    result = run("--ends", ",".join(map(str, ENDS[:3] + (150 / FREQ,))), "--waves", path)
    assert result.returncode == 1 and "does not hold" in result.stderr


def test_unsettled_level_fails(tmp_path):
    path = write_stairs(tmp_path / "waves.txt", (16.0, 6.0, -3.0, -14.0),
                        drift=lambda time: np.where((time > ENDS[0]) & (time <= ENDS[1]),
                                                    1 + 0.5 * (time - ENDS[0]) / (ENDS[1] - ENDS[0]), 1))
    result = run("--ends", ",".join(map(str, ENDS)), "--waves", path)
    assert result.returncode == 1 and "not settled" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run("--ends", ",".join(map(str, ENDS)), "--waves", tmp_path / "absent.txt")
    assert result.returncode == 1 and "no waves file" in result.stderr
