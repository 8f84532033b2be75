import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import lane  # noqa: E402

UI = lane.UNIT_INTERVAL
CASES = Path(__file__).resolve().parent / "cases" / "lane"


def write_ac(path, frequency, transfer):
    rows = [f"{f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(frequency, transfer)]
    path.write_text("\n".join(rows) + "\n")


# STIMULUS

def test_pwl_holds_zero_through_the_operating_point():
    points = lane.pwl([1, 0, 0, 1])
    assert points[0] == (0.0, 0.0)
    assert points[1] == (0.0, 0.0)
    assert points[2] == pytest.approx((lane.EDGE, lane.BIT_VOLTS))


def test_pwl_edges_sit_at_bit_boundaries_and_swing_both_ways():
    points = lane.pwl([1, 0, 0, 1])
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    assert times == pytest.approx([0, 0, lane.EDGE, UI, UI + lane.EDGE, 3 * UI, 3 * UI + lane.EDGE])
    assert levels == pytest.approx([0, 0, 0.8, 0.8, -0.8, -0.8, 0.8])


def test_pwl_source_splits_the_differential_between_sides():
    plus, minus = lane.pwl_source("v", "a", "b", [(0.0, 0.0), (1e-12, 0.8)])
    assert plus.endswith("pwl(0.000000e+00 0.000000 1.000000e-12 0.400000)")
    assert minus.endswith("pwl(0.000000e+00 -0.000000 1.000000e-12 -0.400000)")


def test_clock_delay_wraps_to_two_ui():
    assert lane.clock_delay(500e-12, 30e-12) == pytest.approx((470e-12) % (2 * UI))
    assert lane.clock_delay(10e-12, 30e-12) == pytest.approx(2 * UI - 20e-12)


# PULSE RESPONSE

def test_flat_transfer_gives_the_transmitted_bit():
    frequency = np.logspace(6, np.log10(30e9), 400)
    time, pulse = lane.pulse_response(frequency, np.ones_like(frequency, dtype=complex))
    middle = np.argmin(abs(time - UI / 2 - lane.EDGE / 2))
    assert pulse[middle] == pytest.approx(lane.BIT_VOLTS, rel=0.02)
    assert abs(pulse[np.argmin(abs(time - 3 * UI))]) < 0.02


def test_half_gain_and_delay_are_kept():
    frequency = np.logspace(6, np.log10(30e9), 2000)
    delay = 200e-12
    transfer = 0.5 * np.exp(-2j * np.pi * frequency * delay)
    time, pulse = lane.pulse_response(frequency, transfer)
    middle = np.argmin(abs(time - delay - UI / 2 - lane.EDGE / 2))
    assert pulse[middle] == pytest.approx(0.4, rel=0.02)
    assert abs(pulse[np.argmin(abs(time - UI / 2))]) < 0.02


# PEAK DISTORTION

def pulse_from_cursors(values, start=10):
    pulse = np.zeros(lane.SAMPLES_PER_UI * 64)
    for offset, value in values.items():
        pulse[(start + offset) * lane.SAMPLES_PER_UI] = value
    return pulse


def test_worst_crosstalk_sums_magnitudes_at_the_worst_phase():
    pulse = np.zeros(lane.SAMPLES_PER_UI * 8)
    pulse[3] = 0.01
    pulse[3 + lane.SAMPLES_PER_UI] = -0.02
    pulse[7] = 0.025
    assert lane.worst_crosstalk(pulse) == pytest.approx(0.03)
    assert lane.worst_crosstalk(-pulse) == pytest.approx(0.03)


def test_tap_code_rounds_and_clips():
    assert lane.tap_code(0.0244, 0.0024) == 10
    assert lane.tap_code(1.0, 0.0024) == 63
    assert lane.tap_code(-0.01, 0.0024) == 0
    with pytest.raises(lane.ModelError):
        lane.tap_code(0.01, 0.0)


def test_best_instant_subtracts_residual_tap_and_other_cursors():
    pulse = pulse_from_cursors({0: 0.2, 1: 0.05, 2: 0.02, -1: -0.01})
    best = lane.best_instant(pulse, 0.0024, crosstalk=0.005)
    assert best["index"] == 10 * lane.SAMPLES_PER_UI
    assert best["tap"] == 21
    residual = abs(0.05 - 21 * 0.0024)
    assert best["half_eye"] == pytest.approx(0.2 - 0.02 - 0.01 - residual - 0.005)


def write_ac_pair(path, frequency, summer, pads):
    rows = [f"{f:.8e} {s.real:.8e} {s.imag:.8e} {f:.8e} {p.real:.8e} {p.imag:.8e}"
            for f, s, p in zip(frequency, summer, pads)]
    path.write_text("\n".join(rows) + "\n")


def test_search_picks_the_code_with_the_widest_eye(tmp_path):
    frequency = np.logspace(6, np.log10(30e9), 300)
    flat = np.ones_like(frequency, dtype=complex)
    for code in range(lane.CODES):
        gain = 0.3 if code == 7 else 0.2
        write_ac_pair(tmp_path / f"lane_ac_victim_{code}.txt", frequency, gain * flat, 0.5 * flat)
    for aggressor in ("aggressor1", "aggressor2"):
        write_ac_pair(tmp_path / f"lane_ac_{aggressor}.txt", frequency, 0.01 * flat, 0.02 * flat)
    best, table = lane.search(tmp_path, 0.0024)
    assert best["code"] == 7
    assert len(table) == lane.CODES


def test_aggressor_goes_through_each_code_front_end(tmp_path):
    frequency = np.logspace(6, np.log10(30e9), 300)
    flat = np.ones_like(frequency, dtype=complex)
    path = tmp_path / "lane_ac_aggressor1.txt"
    write_ac_pair(path, frequency, 7.0 * flat, 0.02 * flat)
    front_end = 3.0 * flat
    assert lane.aggressor_at_summer(front_end, frequency, path) == pytest.approx(0.06 * flat)
    with pytest.raises(lane.ModelError, match="frequencies differ"):
        lane.aggressor_at_summer(front_end, frequency * 1.01, path)


# INPUT CHECKS

def test_read_ac_refuses_a_missing_file(tmp_path):
    with pytest.raises(lane.ModelError, match="no such file"):
        lane.read_ac(tmp_path / "absent.txt")


def test_read_ac_refuses_garbled_rows(tmp_path):
    path = tmp_path / "bad.txt"
    frequency = np.logspace(6, 9, 30)
    write_ac(path, frequency, np.ones(30, dtype=complex))
    text = path.read_text().replace("1.00000000e+00", "one", 1)
    path.write_text(text)
    with pytest.raises(lane.ModelError, match="not a number"):
        lane.read_ac(path)


def test_read_ac_refuses_a_short_file(tmp_path):
    path = tmp_path / "short.txt"
    write_ac(path, np.logspace(6, 9, 5), np.ones(5, dtype=complex))
    with pytest.raises(lane.ModelError, match="too few"):
        lane.read_ac(path)


def test_tap_step_known_answer_and_sign(tmp_path):
    path = tmp_path / "tap.txt"
    path.write_text("full_high -0.1512\nfull_low 0.1512\nhalf_low 0.0768\nhalf_high -0.0768\n")
    step, full, half = lane.tap_step(path)
    assert step == pytest.approx(0.0024)
    assert full == pytest.approx(0.1512)
    assert half == pytest.approx(0.0768)
    path.write_text("full_high 0.1512\nfull_low -0.1512\nhalf_low -0.0768\nhalf_high 0.0768\n")
    with pytest.raises(lane.ModelError, match="adds to the eye"):
        lane.tap_step(path)


def test_tap_step_refuses_a_missing_entry(tmp_path):
    path = tmp_path / "tap.txt"
    path.write_text("full_high -0.1512\nfull_low 0.1512\n")
    with pytest.raises(lane.ModelError, match="no half_high"):
        lane.tap_step(path)
