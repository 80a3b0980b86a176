"""Tests of the Pout-against-code run's reader"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import level_char  # noqa: E402

TEXT = """pout_code tt code_char=81.0: vddpa_reg_v=0.54665, pout_dbm=6.4582
pout_code tt code_char=255.0: vddpa_reg_v=1.7818, pout_dbm=15.928
Not a sign-off.
"""


def test_reads_each_code():
    assert level_char.read_runs(TEXT, (81, 255)) == {81: pytest.approx(6.4582), 255: pytest.approx(15.928)}


def test_missing_code_fails():
    with pytest.raises(SystemExit, match="codes 8"):
        level_char.read_runs(TEXT, (8, 81, 255))


def test_run_without_pout_fails(capsys):
    text = TEXT.replace("vddpa_reg_v=0.54665, pout_dbm=6.4582",
                        "the post of bench pout_code exited with 1: pctl: not settled before 6e-07 s")
    with pytest.raises(SystemExit, match="codes 81"):
        level_char.read_runs(text, (81, 255))
    assert "code 81 gave no Pout: the post of bench" in capsys.readouterr().out
