import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import link, measure, tables  # noqa: E402

import synthetic  # noqa: E402

UI = link.UNIT_INTERVAL
SAMPLES = link.SAMPLES_PER_UI
LINEAR_TAP = np.arange(64) * 0.0024


def pulse_from_cursors(values, start=10, size=256):
    pulse = np.zeros(SAMPLES * size)
    for offset, value in values.items():
        pulse[(start + offset) * SAMPLES] = value
    return pulse


# PULSE RESPONSE

def test_flat_transfer_gives_the_transmitted_bit():
    frequency = np.logspace(6, np.log10(30e9), 400)
    time, pulse = link.pulse_response(frequency, np.ones_like(frequency, dtype=complex))
    middle = np.argmin(abs(time - UI / 2 - link.EDGE / 2))
    assert pulse[middle] == pytest.approx(link.BIT_VOLTS, rel=0.02)
    assert abs(pulse[np.argmin(abs(time - 3 * UI))]) < 0.02


def test_half_gain_and_delay_are_kept():
    frequency = np.logspace(6, np.log10(30e9), 2000)
    delay = 200e-12
    transfer = 0.5 * np.exp(-2j * np.pi * frequency * delay)
    time, pulse = link.pulse_response(frequency, transfer)
    middle = np.argmin(abs(time - delay - UI / 2 - link.EDGE / 2))
    assert pulse[middle] == pytest.approx(0.4, rel=0.02)
    assert abs(pulse[np.argmin(abs(time - UI / 2))]) < 0.02


def test_inverted_transfer_gives_a_negative_pulse():
    frequency = np.logspace(6, np.log10(30e9), 400)
    time, pulse = link.pulse_response(frequency, -np.ones_like(frequency, dtype=complex))
    middle = np.argmin(abs(time - UI / 2 - link.EDGE / 2))
    assert pulse[middle] == pytest.approx(-link.BIT_VOLTS, rel=0.02)


# PEAK DISTORTION

def test_cursors_are_one_ui_apart_and_zero_outside():
    pulse = pulse_from_cursors({0: 0.2, 1: 0.05, -1: -0.01, 40: 0.003})
    offsets, values = link.cursors(pulse, 10 * SAMPLES)
    assert values[offsets == 0] == pytest.approx(0.2)
    assert values[offsets == 1] == pytest.approx(0.05)
    assert values[offsets == -1] == pytest.approx(-0.01)
    assert values[offsets == 40] == pytest.approx(0.003)
    assert link.cursors(pulse, 2 * SAMPLES)[1][0] == 0.0  # h[-4] would lie before the window


def test_worst_crosstalk_sums_magnitudes_at_the_worst_phase():
    pulse = np.zeros(SAMPLES * 8)
    pulse[3] = 0.01
    pulse[3 + SAMPLES] = -0.02
    pulse[7] = 0.025
    assert link.worst_crosstalk(pulse) == pytest.approx(0.03)
    assert link.worst_crosstalk(-pulse) == pytest.approx(0.03)
    assert link.worst_phase(pulse) == 3


@pytest.mark.parametrize("early, late", [(0.03, 0.02), (0.02, 0.03)])
def test_worst_phase_picks_the_larger_in_either_order(early, late):
    pulse = np.zeros(SAMPLES * 8)
    pulse[5], pulse[5 + SAMPLES] = early, -early / 2
    pulse[40], pulse[40 + SAMPLES] = late, -late / 2
    assert link.worst_phase(pulse) == (5 if early > late else 40)
    cursors = link.aggressor_cursors(pulse)
    offsets = link.cursor_offsets()
    assert cursors[offsets == 0][0] == pytest.approx(max(early, late))
    assert cursors[offsets == 1][0] == pytest.approx(-max(early, late) / 2)


def test_nearest_code_and_ties():
    assert link.nearest_code(LINEAR_TAP, 0.0244) == 10
    assert link.nearest_code(LINEAR_TAP, 1.0) == 63
    assert link.nearest_code(LINEAR_TAP, -0.01) == 0
    assert link.nearest_code([0.0, 1.0, 2.0], 0.5) == 0


def test_half_eye_subtracts_residual_tap_and_other_cursors():
    pulse = pulse_from_cursors({0: 0.2, 1: 0.05, 2: 0.02, -1: -0.01})
    best = link.best_instant(pulse, LINEAR_TAP, crosstalk=0.005)
    assert best["index"] == 10 * SAMPLES
    assert best["tap"] == 21
    residual = abs(0.05 - 21 * 0.0024)
    assert best["half_eye"] == pytest.approx(0.2 - 0.02 - 0.01 - residual - 0.005)


# LARGE SIGNAL

def test_limit_known_answer_and_symmetry():
    assert link.limited(0.1, 0.2) == pytest.approx(0.2 * np.tanh(0.5))
    assert link.limited(0.1, 0.2) == pytest.approx(0.09242, abs=1e-5)
    assert link.limited(-0.1, 0.2) == pytest.approx(-0.09242, abs=1e-5)
    assert link.limited(0.001, 0.2) == pytest.approx(0.001, rel=1e-4)
    assert link.limited([0.1, -0.3], None) == pytest.approx([0.1, -0.3])


@pytest.mark.parametrize("limit", [0.0, -0.2, np.inf, np.nan])
def test_limit_must_be_a_positive_voltage(limit):
    with pytest.raises(link.ModelError, match="positive voltage"):
        link.limited(0.1, limit)


def test_limited_half_eye_without_a_limit_is_the_half_eye():
    values = np.zeros(link.cursor_offsets().size)
    offsets = link.cursor_offsets()
    values[offsets == 0], values[offsets == 1], values[offsets == 2], values[offsets == -1] = 0.2, 0.05, 0.02, -0.01
    for tap in (0.0, 0.04, 0.05, 0.07):
        assert link.limited_half_eye(values, tap, 0.005, None) == pytest.approx(link.half_eye(values, tap, 0.005))
    assert link.limited_first(values, 0.005, None) == pytest.approx(0.05)


def test_limited_half_eye_known_answer():
    # R = 0.03 V. After a one 0.25 tanh(0.22 / 0.25) = 0.1766 V, after a zero 0.25 tanh(0.12 / 0.25)
    # = 0.1116 V, so h1 meets the tap as 0.0325 V; a tap of 0.04 V leaves 0.1366 V.
    values = np.zeros(link.cursor_offsets().size)
    offsets = link.cursor_offsets()
    values[offsets == 0], values[offsets == 1], values[offsets == 2], values[offsets == -1] = 0.2, 0.05, 0.02, -0.01
    assert link.worst_ones(values, 0.0, 0.25) == pytest.approx((0.17660, 0.11156), abs=1e-5)
    assert link.limited_first(values, 0.0, 0.25) == pytest.approx(0.03252, abs=1e-5)
    assert link.limited_half_eye(values, 0.04, 0.0, 0.25) == pytest.approx(0.13660, abs=1e-5)
    assert link.limited_half_eye(values, 0.02, 0.0, 0.25) == pytest.approx(0.13156, abs=1e-5)


# MARGIN

NOISE = 1.5e-3
SETTLED = 0.9

def test_margin_known_answer():
    # An eye of 103 mV with h1 of 30 mV leaves 20 mV: 51.5 less 10 + 5 + 6 + 10.5.
    assert link.budget(0.030, NOISE, SETTLED) == pytest.approx(0.0315)
    assert link.margin(0.103 / 2, 0.030, NOISE, SETTLED) == pytest.approx(0.020, abs=1e-9)


def test_margin_takes_noise_and_settling_from_their_runs():
    # 2 mV of noise costs 7 x 0.5 mV more than 1.5 mV; a tap step 5% over is as bad as 5% short.
    assert link.budget(0.030, 2e-3, SETTLED) == pytest.approx(0.0315 + 0.0035)
    assert link.budget(0.030, NOISE, 1.05) == pytest.approx(link.budget(0.030, NOISE, 0.95))
    assert link.budget(0.030, NOISE, 0.95) == pytest.approx(0.0315 - 0.003)
    for noise, settled in ((0.0, 0.9), (-1e-3, 0.9), (1e-3, 0.0), (1e-3, float("nan")), (float("nan"), 0.9)):
        with pytest.raises(link.ModelError):
            link.budget(0.030, noise, settled)


def test_margin_takes_every_term_off_half_the_eye():
    # Taken off the whole eye the same case would give 71.5 mV, and a tap term of 10% of h1
    # rather than of 2 h1 would give 23 mV.
    assert link.margin(0.103 / 2, 0.030, NOISE, SETTLED) != pytest.approx(0.0715, abs=1e-3)
    assert link.margin(0.103 / 2, 0.030, NOISE, SETTLED) != pytest.approx(0.023, abs=1e-3)


def test_margin_falls_with_every_term():
    assert link.margin(0.06, 0.040, NOISE, SETTLED) < link.margin(0.06, 0.030, NOISE, SETTLED)
    assert link.margin(0.06, -0.040, NOISE, SETTLED) == pytest.approx(link.margin(0.06, 0.040, NOISE, SETTLED))
    assert link.margin(0.05, 0.030, NOISE, SETTLED) == pytest.approx(link.margin(0.06, 0.030, NOISE, SETTLED) - 0.01)


# THE LANE'S OWN BITS

def test_victim_samples_known_pulse():
    pulse = pulse_from_cursors({0: 0.2, 1: 0.05, 2: 0.02})
    bits = measure.prbs7(200)
    indices = np.arange(20, 180)
    index = 10 * SAMPLES
    # With the tap at h1 only h2 is left: 2 (0.2 - 0.02).
    cancelled = link.victim_samples(pulse, index, bits, 0.05)
    assert link.eye_height(cancelled, bits, indices) == pytest.approx(0.36)
    assert link.eye_height(link.victim_samples(pulse, index, bits, 0.0), bits, indices) == pytest.approx(0.26)
    assert link.eye_height(link.victim_samples(pulse, index, bits, -0.05), bits, indices) == pytest.approx(0.16)
    symbols = 2 * bits - 1
    assert cancelled[50] == pytest.approx(0.2 * symbols[50] + 0.02 * symbols[48])


def test_aggressor_samples_follow_the_delay():
    pulse = pulse_from_cursors({0: 0.01, 1: -0.004})
    bits = measure.prbs7(60, 0x35)
    symbols = 2 * bits - 1
    index = 10 * SAMPLES
    on_grid = link.aggressor_samples(pulse, index, bits, 0.0)
    assert on_grid[30] == pytest.approx(0.01 * symbols[30] - 0.004 * symbols[29])
    # One UI late, each bit lands one sample later.
    late = link.aggressor_samples(pulse, index, bits, UI)
    assert late[30] == pytest.approx(on_grid[29])
    # A quarter of a sample late, the sample falls a quarter of the way to the one before.
    pulse = np.zeros(SAMPLES * 64)
    pulse[10 * SAMPLES] = 1.0
    quarter = link.aggressor_samples(pulse, 10 * SAMPLES + 1, np.ones(20, int), 1.25 * UI / SAMPLES)
    assert quarter[5] == pytest.approx(0.75)


@pytest.mark.parametrize("first_worst, second_worst", [(5, 50), (50, 5)])
def test_worst_delays_pick_the_lowest_eye_in_either_order(first_worst, second_worst):
    bits = measure.prbs7(100)
    indices = np.arange(10, 90)
    victim = 0.2 * (2 * bits - 1)
    symbols = 2 * bits - 1
    first = np.zeros((64, bits.size))
    second = np.zeros((64, bits.size))
    first[first_worst] = -0.03 * symbols
    first[first_worst + 1] = -0.02 * symbols
    second[second_worst] = -0.01 * symbols
    (one, two), eye = link.worst_delays(victim, (first, second), bits, indices, np.zeros(bits.size), None)
    assert (one, two) == (first_worst, second_worst)
    assert eye == pytest.approx(2 * (0.2 - 0.03 - 0.01))
    # Through a limit of 0.3 V the worst one is 0.3 tanh(0.16 / 0.3).
    (one, two), eye = link.worst_delays(victim, (first, second), bits, indices, np.zeros(bits.size), 0.3)
    assert (one, two) == (first_worst, second_worst)
    assert eye == pytest.approx(2 * 0.3 * np.tanh(0.16 / 0.3))


def test_worst_delays_sum_the_tap_after_the_limit():
    # h0 of 0.2 V and h1 of 0.05 V, which the tap cancels before the limit but not after it: the
    # worst one is 0.3 tanh(0.25 / 0.3) - 0.05 = 0.1547 V after a one, 0.1886 V after a zero.
    bits = measure.prbs7(100)
    indices = np.arange(10, 90)
    victim = link.victim_samples(pulse_from_cursors({0: 0.2, 1: 0.05}), 10 * SAMPLES, bits, 0.0)
    tap = link.tap_samples(bits, 0.05)
    quiet = np.zeros((64, bits.size))
    _, eye = link.worst_delays(victim, (quiet, quiet), bits, indices, tap, 0.3)
    assert eye == pytest.approx(2 * (0.3 * np.tanh(0.25 / 0.3) - 0.05), abs=1e-6)
    assert eye == pytest.approx(0.3094, abs=1e-4)
    _, linear = link.worst_delays(victim, (quiet, quiet), bits, indices, tap, None)
    assert linear == pytest.approx(0.4)


def test_compared_bits_match_the_lane_measure():
    indices = link.compared(32, 136)
    assert indices[0] == 32
    assert indices.size == 136


def test_instant_outside_the_window_fails():
    pulses = link.Pulses(np.arange(100) * UI / SAMPLES, np.zeros((16, 100)), np.zeros((2, 16, 100)), None)
    assert link.instant_index(pulses, 10 * UI / SAMPLES) == 10
    with pytest.raises(link.ModelError, match="outside the pulse window"):
        link.instant_index(pulses, 200 * UI / SAMPLES)


# THE MODEL BENCH

def run_table(folder, out):
    return subprocess.run([sys.executable, "-m", "model.link", "table", str(folder), "--tap",
                           str(folder / "tap_step.txt"), "--steps", str(folder / "slicer_steps.txt"),
                           "--corner", "tt", "--out", str(out), "--noise-mv", "1.5", "--tap-settled", "0.9"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_table_command_on_a_flat_lane(tmp_path):
    # Code 7 has the most gain, so it wins: a main cursor of 0.3 x 0.792 V, each aggressor
    # 0.6 x 0.0125 x 0.8 V at the summer, an h1 of a step at most. Calibration puts the error
    # slicer's trim at s = 1 (4 mV a step, 4 mV at s = 0, level 0 at 0 V), and the level loop
    # settles on the ones at 238 mV, level code 59 or 60 at 4 mV a code.
    folder = synthetic.lane_folder(tmp_path / "runs", gains={7: 0.3}, cal=0.08)
    result = run_table(folder, tmp_path / "table.txt")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["search_boost_code"] == 7
    assert found["search_tap_code"] in (0, 1)
    assert found["search_trim_even"] == 0
    assert found["search_trim_error"] == 2
    assert found["search_level_code"] in (59, 60)
    assert found["main_cursor_mv"] == pytest.approx(237.7, abs=1.0)
    assert found["crosstalk_mv"] == pytest.approx(2 * 6.0, abs=0.3)
    assert found["cal_leak"] == pytest.approx(0.08, abs=0.002)
    half = (found["ac_pd_eye_mv"]) / 2
    assert found["ac_pd_budget_mv"] == pytest.approx(10 + 5 + 0.2 * found["first_post_cursor_mv"] + 10.5, abs=0.01)
    assert found["ac_pd_margin_mv"] == pytest.approx(half - found["ac_pd_budget_mv"], abs=0.01)
    assert "pd_margin_mv" not in found
    assert found["instant_ps"] == pytest.approx(52.08, abs=1.4)
    table = tables.read(tmp_path / "table.txt")
    assert table["victim"][7][4] == pytest.approx(found["main_cursor_mv"] / 1e3, abs=1e-5)
    assert table["victim"][3][4] == pytest.approx(0.25 / 0.3 * table["victim"][7][4], rel=1e-6)
    assert np.sum(np.abs(table["aggressor1"][7])) == pytest.approx(0.006, rel=0.02)
    assert table["cal_leak"] == pytest.approx(found["cal_leak"], abs=1e-4)


def test_table_command_refuses_a_swapped_trim(tmp_path):
    folder = synthetic.lane_folder(tmp_path / "runs")
    steps = folder / "slicer_steps.txt"
    steps.write_text(steps.read_text().replace("trim odd -63 0.124", "trim odd -63 -0.124").replace(
        "trim odd 63 -0.124", "trim odd 63 0.124"))
    result = run_table(folder, tmp_path / "table.txt")
    assert result.returncode != 0
    assert "trim odd" in result.stderr
    assert not (tmp_path / "table.txt").exists()


def test_table_command_needs_the_cal_run(tmp_path):
    folder = synthetic.lane_folder(tmp_path / "runs")
    (folder / "lane_ac_cal_15.txt").unlink()
    result = run_table(folder, tmp_path / "table.txt")
    assert result.returncode != 0
    assert "lane_ac_cal_15.txt: no such data file" in result.stderr
