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


# Switch law of the stack

def write_sweep(path, volts, amps, header="v-sweep stack_a"):
    np.savetxt(path, np.column_stack([volts, amps]), header=header, comments="")


LAW = {"ron_ohm": 2.5, "isat_a": 0.14, "knee": 1.8, "lambda_per_v": 0.03}


def test_switch_law_recovers_a_known_stack(tmp_path):
    print("model_bench: fit a sweep drawn from Ron 2.5 ohm, Isat 140 mA, n 1.8, lambda 0.03 / V")
    volts = np.linspace(0, 2.25, 101)
    write_sweep(tmp_path / "stack_sweep.txt", volts, model_bench.switch_law(volts, **LAW))
    law = model_bench.fit_switch_law(*model_bench.read_stack_sweep(tmp_path / "stack_sweep.txt"))
    assert law["ron_ohm"] == pytest.approx(2.5, rel=1e-3)
    assert law["isat_ma"] == pytest.approx(140.0, rel=1e-3)
    assert law["knee"] == pytest.approx(1.8, rel=1e-3)
    assert law["lambda_per_v"] == pytest.approx(0.03, abs=1e-4)
    assert law["law_error_pct"] < 0.01


def test_switch_law_reads_its_equation():
    print("model_bench: the law at 0.75 Ron Isat with n = 2")
    # 0.15 V on 2 ohm is 75 mA, over (1 + 0.75^2)^(1/2) = 1.25, times 1 + 2 x 0.15
    assert model_bench.switch_law(np.array([0.15]), 2.0, 0.1, 2.0, 2.0)[0] == pytest.approx(0.078)


def test_switch_law_that_misses_the_sweep_fails(tmp_path):
    print("model_bench: a stack current that falls past its peak")
    volts = np.linspace(0, 2.25, 101)
    amps = 0.15 * np.sin(np.pi * volts / 2.25) + 1e-3
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_switch_law(volts, amps)


def test_stack_sweep_with_the_current_sign_swapped_fails(tmp_path):
    print("model_bench: a sweep with negative current")
    volts = np.linspace(0, 2.25, 101)
    write_sweep(tmp_path / "stack_sweep.txt", volts, -model_bench.switch_law(volts, **LAW))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_stack_sweep(tmp_path / "stack_sweep.txt")


def test_stack_sweep_that_starts_above_zero_fails(tmp_path):
    print("model_bench: a sweep from 0.5 V")
    volts = np.linspace(0.5, 2.25, 101)
    write_sweep(tmp_path / "stack_sweep.txt", volts, model_bench.switch_law(volts, **LAW))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_stack_sweep(tmp_path / "stack_sweep.txt")


def test_garbled_stack_sweep_fails(tmp_path):
    print("model_bench: garbled and missing stack sweeps")
    (tmp_path / "stack_sweep.txt").write_text("v-sweep stack_a\n0 0\n0.1 nan-ish\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_stack_sweep(tmp_path / "stack_sweep.txt")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_stack_sweep(tmp_path / "missing.txt")


# C3 and M3's series resistance

OMEGA = 2 * math.pi * 0.9e9


def branch_readings(c3=2.6e-12, r3=2.5, c_on=1e-12, c_off=0.8e-12, stack=0.3e-3 + 1j * OMEGA * 1.5e-12):
    """Drain admittance and n3 per volt at the drain of a stack beside C3 into M3 (R3 || c_on, or c_off)."""
    readings = []
    for y_n3 in (1 / r3 + 1j * OMEGA * c_on, 1j * OMEGA * c_off):
        n3 = 1j * OMEGA * c3 / (1j * OMEGA * c3 + y_n3)
        readings.append((stack + 1j * OMEGA * c3 * (1 - n3), n3))
    (y_on, n3_on), (y_off, n3_off) = readings
    return y_on, y_off, n3_on, n3_off


def test_branch_of_a_known_c3_and_m3():
    print("model_bench: C3 2.6 pF into M3 of 2.5 ohm")
    branch = model_bench.switched_branch(*branch_readings(c_on=0.0), OMEGA)
    assert branch["c3_pf"] == pytest.approx(2.6, rel=1e-9)
    assert branch["r3_ohm"] == pytest.approx(2.5, rel=1e-9)


def test_branch_takes_the_series_part_of_m3():
    print("model_bench: M3 of 2.5 ohm beside 1 pF, read as its series resistance")
    branch = model_bench.switched_branch(*branch_readings(), OMEGA)
    assert branch["c3_pf"] == pytest.approx(2.6, rel=1e-9)
    assert branch["r3_ohm"] == pytest.approx(2.5 / (1 + (OMEGA * 2.5 * 1e-12) ** 2), rel=1e-9)


def test_branch_with_the_states_swapped_fails():
    print("model_bench: M3 on and off readings swapped")
    y_on, y_off, n3_on, n3_off = branch_readings()
    with pytest.raises(model_bench.BenchError):
        model_bench.switched_branch(y_off, y_on, n3_off, n3_on, OMEGA)


def test_branch_with_n3_unmoved_fails():
    print("model_bench: n3 equal in both states")
    y_on, y_off, n3_on, _ = branch_readings()
    with pytest.raises(model_bench.BenchError):
        model_bench.switched_branch(y_on, y_off, n3_on, n3_on, OMEGA)


# Drain range and efficiency

def drain_columns(trough, peak, cycles=30, points=200):
    time = np.linspace(0, cycles / FREQUENCY, cycles * points + 1)
    middle, amplitude = (peak + trough) / 2, (peak - trough) / 2
    return {"time": time, "drain": middle + amplitude * np.sin(2 * np.pi * FREQUENCY * time)}


def test_drain_range_of_a_known_sine():
    print("model_bench: drain from 0.3 to 3.9 V")
    assert model_bench.drain_range(drain_columns(0.3, 3.9), FREQUENCY, 10) == {
        "trough_v": pytest.approx(0.3, abs=1e-4), "peak_v": pytest.approx(3.9, abs=1e-4)}


def test_drain_range_of_a_short_record_fails():
    print("model_bench: drain record of 5 cycles")
    with pytest.raises(model_bench.BenchError):
        model_bench.drain_range(drain_columns(0.3, 3.9, cycles=5), FREQUENCY, 10)


def test_drain_range_without_the_drain_fails():
    print("model_bench: record without the drain")
    columns = drain_columns(0.3, 3.9)
    del columns["drain"]
    with pytest.raises(model_bench.BenchError):
        model_bench.drain_range(columns, FREQUENCY, 10)


def test_shunt_range_in_units_of_vdd():
    print("model_bench: drain ranges 0.18 to 4.14 V and 0.36 to 4.5 V at 1.8 V")
    ranges = {"900": {"trough_v": 0.18, "peak_v": 4.14}, "1800": {"trough_v": 0.36, "peak_v": 4.5}}
    assert model_bench.shunt_range_params(ranges, 1.8) == (
        ".param low_trough=0.10000 low_peak=2.30000 high_trough=0.20000 high_peak=2.50000")


def test_inverted_shunt_range_fails():
    print("model_bench: a drain whose trough is over its peak")
    ranges = {"900": {"trough_v": 4.14, "peak_v": 0.18}, "1800": {"trough_v": 0.36, "peak_v": 4.5}}
    with pytest.raises(model_bench.BenchError):
        model_bench.shunt_range_params(ranges, 1.8)


def test_model_efficiency_of_known_powers():
    print("model_bench: 20 dBm from 2 V at 100 mA, and 10 dBm")
    assert model_bench.model_efficiency(20.0, 2.0, 100.0) == pytest.approx(50.0)
    assert model_bench.model_efficiency(10.0, 2.0, 100.0) == pytest.approx(5.0)


def test_model_efficiency_without_dc_power_fails():
    print("model_bench: a model current of -50 mA and of 0 mA")
    for idc_ma in (-50.0, 0.0):
        with pytest.raises(model_bench.BenchError):
            model_bench.model_efficiency(20.0, 2.0, idc_ma)
