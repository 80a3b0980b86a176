"""Tests of the load network's linear model and of the candidate cells in classe.py"""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import classe  # noqa: E402

VALUES = {"lchoke": 21.1e-9, "l2": 3.2e-9, "c2": 7.6e-12, "ls": 0.013e-9, "lp": 5.55e-9,
          "csw": 2.0e-12, "lnotch": 0.95e-9, "ltrap": 0.73e-9, "cblk": 15.9e-12}


def test_notch_is_resistive_at_its_resonance_with_m4_on():
    frequency = 1 / (2 * math.pi * math.sqrt(VALUES["lnotch"] * VALUES["csw"]))
    branch = classe.switch_branch(VALUES, frequency, classe.HIGH)
    resistance = classe.omega(classe.HIGH) * VALUES["lnotch"] / classe.COIL_Q + classe.M4_RON
    assert branch.imag == pytest.approx(0.0, abs=1e-9)
    assert branch.real == pytest.approx(resistance)


def test_branch_has_a_zero_near_the_low_band_third_harmonic_with_m4_off():
    # Above its own resonance (1.5 GHz here) the trap is inductive across M4's off capacitance,
    # so with M4 off the branch's reactance rises through zero between 2.5 and 2.9 GHz.
    below = classe.switch_branch(VALUES, 2.5e9, classe.LOW).imag
    above = classe.switch_branch(VALUES, 2.9e9, classe.LOW).imag
    assert below < 0 < above


def test_trap_is_shorted_with_m4_on():
    with_trap = classe.switch_branch(VALUES, 1.8e9, classe.HIGH)
    without = classe.switch_branch(dict(VALUES, ltrap=1e-6, cblk=1e-15), 1.8e9, classe.HIGH)
    assert with_trap == pytest.approx(without)


def test_cells_text_writes_the_branch_values():
    text = classe.cells_text(VALUES)
    switch = text[text.index(".subckt c2_switch"):]
    assert re.search(r"^\.param lnotch=9\.5e-10 ltrap=7\.3e-10$", switch, re.M)
    for prefix, name in (("xcsw", "csw"), ("xcblk", "cblk")):
        sides = re.findall(rf"^{prefix}\w+ .* w=(\S+) l=(\S+)", switch, re.M)
        assert len(sides) == 4
        for width, length in sides:
            assert float(width) == float(length) == pytest.approx(classe.mim_side(VALUES[name], 4), abs=0.005)


def test_network_values_read_every_name():
    values = classe.network_values()
    assert set(values) == set(classe.NAMES)
    assert all(value > 0 for value in values.values())
