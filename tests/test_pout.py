"""Tests of the Pout script"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "pout.py"
CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["time", "v(rfout)", "v(vddpa)", "i(vvddpa)", "v(vdd)", "i(vvdd)", "v(xdut.g1)", "v(xdut.drain)"]


def steps(freq, cycles, seed=1, points=200):
    period = 1 / freq
    generator = np.random.default_rng(seed)
    sizes = generator.uniform(0.5, 1.5, size=int(cycles * points * 1.2)) * period / points
    time = np.concatenate(([0.0], np.cumsum(sizes)))
    time = time[time < cycles * period]
    return np.append(time, cycles * period)


def write_waves(path, columns, names=NAMES):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names) + "\n"]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row) + "\n")
    path.write_text("".join(lines))
    return path


def switching(phase, sign=1.0):
    """g1 rises at -30 degrees and falls at 150 (sign -1 swaps the edges).

    The drain, 2 + 2 sin, is then 1 V at the rising edge and 3 V at the falling one against its 4 V peak.
    """
    gate = 0.9 + sign * 0.9 * np.tanh(20 * np.sin(phase + np.pi / 6))
    drain = 2 + 2 * np.sin(phase)
    return gate, drain


def record(path, freq, cycles=30, amplitude=2.0, ipa=-0.05, idd=-0.01, names=NAMES, edge=1.0,
           second=0.5, third=0.0, points=200):
    """rfout carries a second and a third harmonic of the given peak amplitudes, each at its own phase."""
    time = steps(freq, cycles, points=points)
    phase = 2 * np.pi * freq * time
    rfout = (0.3 + amplitude * np.sin(phase + 0.4) + second * np.sin(2 * phase)
             + third * np.sin(3 * phase - 1.1))
    supply = np.full_like(time, 1.8)
    gate, drain = switching(phase, edge)
    columns = [time, rfout, supply, np.full_like(time, ipa), supply, np.full_like(time, idd), gate, drain]
    return write_waves(path, columns, names)


def run(path, freq, tstop, *extra):
    command = [sys.executable, str(SCRIPT), "--freq", str(freq), "--tstop", str(tstop),
               "--file", str(path), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def measured(path, freq, tstop, *extra):
    result = run(path, freq, tstop, *extra)
    assert result.returncode == 0, result.stderr
    return figures(result)


def assert_fails(result, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert figures(result) == {}


def dbm(amplitude, load=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def level(dbc, amplitude=2.0):
    """Peak amplitude of a harmonic dbc under a carrier of the given peak amplitude."""
    return amplitude * 10 ** (dbc / 20)


def test_steps_are_not_uniform():
    sizes = np.diff(steps(9e8, 30))
    assert sizes.max() > 2 * sizes.min()


def test_prints_exactly_six_figures_in_order(tmp_path):
    result = run(record(tmp_path / "waves.txt", 9e8), 9e8, 30 / 9e8)
    assert result.returncode == 0, result.stderr
    assert list(figures(result)) == ["pout_dbm", "drain_eff_pct", "pdc_total_mw", "von_ratio",
                                     "h2_dbc", "h3_dbc"]


def test_pout_of_2v_sine_at_900mhz_is_16_02_dbm(tmp_path):
    found = measured(record(tmp_path / "waves.txt", 9e8), 9e8, 30 / 9e8)
    assert dbm(2.0) == pytest.approx(16.0206, abs=1e-4)
    assert found["pout_dbm"] == pytest.approx(dbm(2.0), abs=0.01)


def test_pout_of_1v5_sine_at_1800mhz(tmp_path):
    path = record(tmp_path / "waves.txt", 1.8e9, amplitude=1.5)
    found = measured(path, 1.8e9, 30 / 1.8e9)
    assert found["pout_dbm"] == pytest.approx(dbm(1.5), abs=0.01)


def test_pout_uses_the_load_option(tmp_path):
    path = record(tmp_path / "waves.txt", 9e8)
    found = measured(path, 9e8, 30 / 9e8, "--load", "25")
    assert found["pout_dbm"] == pytest.approx(dbm(2.0, 25.0), abs=0.01)


def test_drain_efficiency_and_total_dc_power(tmp_path):
    found = measured(record(tmp_path / "waves.txt", 9e8), 9e8, 30 / 9e8)
    assert found["drain_eff_pct"] == pytest.approx(100 * 40 / 90, rel=2e-3)
    assert found["pdc_total_mw"] == pytest.approx(90 + 18, rel=1e-6)


def test_vdd_power_is_added_to_total(tmp_path):
    with_vdd = measured(record(tmp_path / "a.txt", 9e8), 9e8, 30 / 9e8)
    without = measured(record(tmp_path / "b.txt", 9e8, idd=0.0), 9e8, 30 / 9e8)
    assert with_vdd["pdc_total_mw"] - without["pdc_total_mw"] == pytest.approx(18, rel=1e-6)
    assert with_vdd["drain_eff_pct"] == pytest.approx(without["drain_eff_pct"], rel=1e-9)


def test_swapped_supply_columns_change_efficiency(tmp_path):
    swapped = ["time", "v(rfout)", "v(vdd)", "i(vvdd)", "v(vddpa)", "i(vvddpa)", "v(xdut.g1)", "v(xdut.drain)"]
    right = measured(record(tmp_path / "a.txt", 9e8), 9e8, 30 / 9e8)
    wrong = measured(record(tmp_path / "b.txt", 9e8, names=swapped), 9e8, 30 / 9e8)
    assert right["drain_eff_pct"] == pytest.approx(100 * 40 / 90, rel=2e-3)
    assert wrong["drain_eff_pct"] == pytest.approx(100 * 40 / 18, rel=2e-3)


def test_dc_power_is_time_weighted_on_nonuniform_steps(tmp_path):
    # Steps four times denser in the half cycle where the current is high, as
    # ngspice does on fast edges: a plain mean of the samples would be biased.
    freq, cycles = 9e8, 30
    period = 1 / freq
    cycle = np.concatenate((np.linspace(0, 0.5, 401)[:-1], np.linspace(0.5, 1, 101)[:-1]))
    time = np.append((np.arange(cycles)[:, None] + cycle).ravel(), cycles) * period
    phase = 2 * np.pi * freq * time
    current = -0.05 * (1 + np.sin(phase))
    supply = np.full_like(time, 1.8)
    columns = [time, 2 * np.sin(phase), supply, current, supply, np.zeros_like(time), *switching(phase)]
    found = measured(write_waves(tmp_path / "waves.txt", columns), freq, cycles * period)
    assert found["pdc_total_mw"] == pytest.approx(90, rel=1e-3)


def test_branch_name_form_of_current_columns(tmp_path):
    names = ["time", "v(rfout)", "v(vddpa)", "vvddpa#branch", "v(vdd)", "vvdd#branch", "v(xdut.g1)", "v(xdut.drain)"]
    found = measured(record(tmp_path / "waves.txt", 9e8, names=names), 9e8, 30 / 9e8)
    assert found["pdc_total_mw"] == pytest.approx(108, rel=1e-6)


def test_reads_waves_from_signoff_dir(tmp_path):
    record(tmp_path / "waves.txt", 9e8)
    command = [sys.executable, str(SCRIPT), "--freq", "9e8", "--tstop", str(30 / 9e8)]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(command, capture_output=True, text=True, env=environment,
                            cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert figures(result)["pout_dbm"] == pytest.approx(dbm(2.0), abs=0.01)


def test_default_record_has_second_harmonic_of_half_a_volt(tmp_path):
    found = measured(record(tmp_path / "waves.txt", 9e8), 9e8, 30 / 9e8)
    assert found["h2_dbc"] == pytest.approx(20 * math.log10(0.5 / 2.0), abs=0.1)
    assert found["h3_dbc"] < -60


def test_known_harmonic_levels(tmp_path):
    path = record(tmp_path / "waves.txt", 9e8, second=level(-20), third=level(-35))
    found = measured(path, 9e8, 30 / 9e8)
    assert found["h2_dbc"] == pytest.approx(-20, abs=0.1)
    assert found["h3_dbc"] == pytest.approx(-35, abs=0.1)
    assert found["pout_dbm"] == pytest.approx(dbm(2.0), abs=0.01)


@pytest.mark.parametrize("h2, h3", [(-12, -30), (-30, -12)])
def test_second_and_third_harmonic_are_not_swapped(tmp_path, h2, h3):
    path = record(tmp_path / "waves.txt", 1.8e9, amplitude=1.5,
                  second=level(h2, 1.5), third=level(h3, 1.5))
    found = measured(path, 1.8e9, 30 / 1.8e9)
    assert found["h2_dbc"] == pytest.approx(h2, abs=0.1)
    assert found["h3_dbc"] == pytest.approx(h3, abs=0.1)


def test_steps_too_coarse_for_the_third_harmonic_fail(tmp_path):
    # Steps of up to 1.5/25 of a period, over the period/30 that the third harmonic needs.
    path = record(tmp_path / "waves.txt", 9e8, points=25, third=level(-30))
    assert_fails(run(path, 9e8, 30 / 9e8), "too coarse for the third harmonic")


def test_one_gap_in_the_window_fails(tmp_path):
    # Rows dropped over a twentieth of a period in the last ten cycles leave one step too long.
    path = record(tmp_path / "waves.txt", 9e8)
    header, *rows = path.read_text().splitlines(keepends=True)
    period = 1 / 9e8
    kept = [row for row in rows if not 25 * period < float(row.split()[0]) < 25.05 * period]
    assert len(kept) < len(rows)
    path.write_text(header + "".join(kept))
    assert_fails(run(path, 9e8, 30 / 9e8), "too coarse for the third harmonic")


def test_steps_of_a_fortieth_of_a_period_pass(tmp_path):
    # Steps of up to 1.5/60 of a period, a fortieth, under the period/30 limit, where linear
    # interpolation costs the third harmonic under 0.2 dB.
    path = record(tmp_path / "waves.txt", 9e8, points=60, third=level(-30))
    found = measured(path, 9e8, 30 / 9e8)
    assert found["h3_dbc"] == pytest.approx(-30, abs=0.2)


def test_record_too_short_for_the_harmonics_window_fails(tmp_path):
    path = record(tmp_path / "waves.txt", 9e8, cycles=9.5, third=level(-30))
    assert_fails(run(path, 9e8, 9.5 / 9e8), "fewer than 10")


def test_positive_supply_current_fails(tmp_path):
    path = record(tmp_path / "waves.txt", 9e8, ipa=0.05)
    assert_fails(run(path, 9e8, 30 / 9e8), "DC power of vddpa")


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "waves.txt", 9e8, 30 / 9e8), "no waves file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    assert_fails(run(path, 9e8, 30 / 9e8), "is empty")


def test_missing_column_fails(tmp_path):
    time = steps(9e8, 30)
    path = write_waves(tmp_path / "waves.txt", [time] * 7, NAMES[:4] + NAMES[5:])
    assert_fails(run(path, 9e8, 30 / 9e8), "no column v(vdd)")


def test_garbled_line_fails():
    assert_fails(run(CASES / "garbled_waves.txt", 9e8, 5e-10), "line 5: cannot read")


def test_short_line_fails(tmp_path):
    path = record(tmp_path / "waves.txt", 9e8)
    path.write_text(path.read_text() + " 1.0e-7  2.0e+00\n")
    assert_fails(run(path, 9e8, 30 / 9e8), "2 fields where the header has 8")


def test_non_finite_value_fails(tmp_path):
    path = record(tmp_path / "waves.txt", 9e8)
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace(lines[100].split()[1], "nan", 1)
    path.write_text("".join(lines))
    assert_fails(run(path, 9e8, 30 / 9e8), "non-finite")


def test_record_ending_early_fails(tmp_path):
    path = record(tmp_path / "waves.txt", 9e8)
    assert_fails(run(path, 9e8, 31 / 9e8), "ends early")


def test_fewer_than_ten_cycles_fails(tmp_path):
    path = record(tmp_path / "waves.txt", 9e8, cycles=9.5)
    assert_fails(run(path, 9e8, 9.5 / 9e8), "9 whole cycles")


def test_unsettled_record_fails(tmp_path):
    freq, cycles = 9e8, 30
    time = steps(freq, cycles)
    rising = 1 + 0.5 * time * freq / cycles
    supply = np.full_like(time, 1.8)
    columns = [time, rising * np.sin(2 * np.pi * freq * time), supply,
               np.full_like(time, -0.05), supply, np.full_like(time, -0.01),
               *switching(2 * np.pi * freq * time)]
    path = write_waves(tmp_path / "waves.txt", columns)
    assert_fails(run(path, freq, cycles / freq), "not settled")


def test_von_ratio_of_known_waveform_is_a_quarter(tmp_path):
    found = measured(record(tmp_path / "waves.txt", 9e8), 9e8, 30 / 9e8)
    assert found["von_ratio"] == pytest.approx(0.25, abs=0.005)


def test_von_ratio_follows_the_rising_edge(tmp_path):
    found = measured(record(tmp_path / "waves.txt", 1.8e9, edge=-1.0), 1.8e9, 30 / 1.8e9)
    assert found["von_ratio"] == pytest.approx(0.75, abs=0.005)


def test_missing_gate_column_fails(tmp_path):
    names = NAMES[:6] + ["v(xdut.g3)", "v(xdut.drain)"]
    path = record(tmp_path / "waves.txt", 9e8, names=names)
    assert_fails(run(path, 9e8, 30 / 9e8), "no column v(xdut.g1)")


def test_gate_that_never_crosses_fails(tmp_path):
    time = steps(9e8, 30)
    phase = 2 * np.pi * 9e8 * time
    supply = np.full_like(time, 1.8)
    columns = [time, 2 * np.sin(phase), supply, np.full_like(time, -0.05), supply,
               np.full_like(time, -0.01), np.full_like(time, 0.3), 2 + 2 * np.sin(phase)]
    path = write_waves(tmp_path / "waves.txt", columns)
    assert_fails(run(path, 9e8, 30 / 9e8), "crosses 0.900 V upward 0 times")
