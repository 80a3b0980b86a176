"""Tests of the model bench's measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402

FREQUENCY = 1e9
VDD = 1.8


def write_g1(path, duty, high=VDD, low=0.0, cycles=model_bench.DRIVE_CYCLES, points=400):
    time = np.linspace(0, cycles / FREQUENCY, cycles * points + 1)
    phase = (time * FREQUENCY) % 1
    g1 = np.where(phase < duty, high, low)
    np.savetxt(path, np.column_stack([time, g1]), header="time v(g1)", comments="")


def test_duty_of_a_known_pulse(tmp_path):
    print("model_bench: g1 at duty 0.3")
    write_g1(tmp_path / "driver.txt", 0.3)
    levels = model_bench.g1_levels(tmp_path / "driver.txt", FREQUENCY, VDD)
    assert levels["duty"] == pytest.approx(0.3, abs=0.01)
    assert levels["high"] == pytest.approx(VDD)
    assert levels["low"] == pytest.approx(0.0)
    assert model_bench.rail_to_rail(levels, VDD)


def test_inverted_pulse_reads_its_own_duty(tmp_path):
    print("model_bench: g1 at duty 0.7")
    write_g1(tmp_path / "driver.txt", 0.7)
    assert model_bench.g1_levels(tmp_path / "driver.txt", FREQUENCY, VDD)["duty"] == pytest.approx(0.7, abs=0.01)


def test_partial_swing_is_not_rail_to_rail(tmp_path):
    print("model_bench: g1 from 0.4 to 1.4 V")
    write_g1(tmp_path / "driver.txt", 0.5, high=1.4, low=0.4)
    assert not model_bench.rail_to_rail(model_bench.g1_levels(tmp_path / "driver.txt", FREQUENCY, VDD), VDD)


def test_short_record_fails(tmp_path):
    print("model_bench: a record of 10 cycles")
    write_g1(tmp_path / "driver.txt", 0.5, cycles=10)
    with pytest.raises(model_bench.BenchError):
        model_bench.g1_levels(tmp_path / "driver.txt", FREQUENCY, VDD)


def test_missing_record_fails(tmp_path):
    print("model_bench: no record")
    with pytest.raises(model_bench.BenchError):
        model_bench.g1_levels(tmp_path / "driver.txt", FREQUENCY, VDD)


def write_network(path, z_re, z_im, load, harmonics=model_bench.HARMONICS, frequency=FREQUENCY):
    frequencies = frequency * np.arange(1, harmonics + 1)
    table = np.column_stack([frequencies, np.full(harmonics, z_re), np.full(harmonics, z_im), np.full(harmonics, load)])
    np.savetxt(path, table, header="frequency z_re z_im load_mag", comments="")


def test_network_loss_of_a_known_divider(tmp_path):
    print("model_bench: 20 ohm in, half the power into 50 ohm")
    # 1 A into 20 ohm is 10 W; 10 W / 2 into 50 ohm needs |v| = sqrt(500) V
    write_network(tmp_path / "network.txt", 20.0, 5.0, math.sqrt(500.0))
    network = model_bench.read_network(tmp_path / "network.txt", FREQUENCY)
    assert network["loss_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert network["z_re"][0] == pytest.approx(20.0)
    assert network["z_im"][0] == pytest.approx(5.0)


def test_network_at_the_wrong_carrier_fails(tmp_path):
    print("model_bench: network record at twice the carrier")
    write_network(tmp_path / "network.txt", 20.0, 5.0, 10.0, frequency=2 * FREQUENCY)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_network(tmp_path / "network.txt", FREQUENCY)


def test_network_with_missing_harmonics_fails(tmp_path):
    print("model_bench: network record of 6 harmonics")
    write_network(tmp_path / "network.txt", 20.0, 5.0, 10.0, harmonics=6)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_network(tmp_path / "network.txt", FREQUENCY)


def test_garbled_network_fails(tmp_path):
    print("model_bench: garbled network record")
    (tmp_path / "network.txt").write_text("frequency z_re z_im load_mag\n1e9 20 five 10\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_network(tmp_path / "network.txt", FREQUENCY)


def test_missing_figure_fails():
    print("model_bench: a log without ron_ohm")
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("isat_ma = 155.2\n", ("ron_ohm", "isat_ma"))


def test_figures_read_as_printed():
    print("model_bench: a log with both figures")
    assert model_bench.figures("ron_ohm = 2.83\nisat_ma = 1.55e+02\n", ("ron_ohm", "isat_ma")) == {
        "ron_ohm": 2.83, "isat_ma": 155.0}
