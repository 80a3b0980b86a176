"""Tests of the technique script"""

import subprocess
import sys
from pathlib import Path

import pytest

from test_pout import figures, record

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "technique.py"
CYCLES = 30


def records(folder, currents):
    """Four records, each 40 mW out, with the vddpa current given per band and state."""
    for (band, state), current in currents.items():
        freq = 0.9e9 if band == "900" else 1.8e9
        record(folder / f"waves_{band}_{state}.txt", freq, cycles=CYCLES, ipa=current)


def run(folder):
    command = [sys.executable, str(SCRIPT), "--tstop", str(CYCLES / 1.8e9), "--folder", str(folder)]
    return subprocess.run(command, capture_output=True, text=True)


def test_gain_is_right_minus_other(tmp_path):
    records(tmp_path, {("900", "right"): -0.05, ("900", "other"): -0.08,
                       ("1800", "right"): -0.08, ("1800", "other"): -0.05})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["gain_900_pts"] == pytest.approx(100 * 40 / 90 - 100 * 40 / 144, abs=0.05)
    assert found["gain_1800_pts"] == pytest.approx(100 * 40 / 144 - 100 * 40 / 90, abs=0.05)


def test_missing_record_fails(tmp_path):
    records(tmp_path, {("900", "right"): -0.05, ("900", "other"): -0.08, ("1800", "right"): -0.05})
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no waves file" in result.stderr
    assert "gain_1800_pts" not in figures(result)
