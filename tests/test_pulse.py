import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import link, measure, pulse  # noqa: E402

import synthetic  # noqa: E402

UI = link.UNIT_INTERVAL
DELAY = 200e-12               # the channel's, so the summer rests at time zero as in the deck
INSTANT = DELAY + UI / 2 + 10e-12
BOOST = 4


def delayed_folder(folder):
    """The synthetic flat lane with BOOST's victim run behind DELAY, summer and pads alike."""
    folder = synthetic.lane_folder(folder)
    frequency = synthetic.FREQUENCY
    late = np.exp(-(frequency / synthetic.ROLL_OFF) ** 2 - 2j * np.pi * frequency * DELAY)
    synthetic.write_pair(folder / f"lane_ac_victim_{BOOST}.txt", 0.25 * late, 0.5 * late)
    return folder


def run_pulse(*arguments):
    return subprocess.run([sys.executable, "-m", "model.pulse", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def pattern_wave(folder, limit, offset=0.0, scale=1.0, stop=None, start=0.0):
    """The pattern's summer output on a 1 ps grid: every bit's pulse summed, through the limit."""
    pulses = link.load_pulses(folder, cal=False)
    step = UI / link.SAMPLES_PER_UI
    small = np.zeros(pulses.time.size)
    for number, bit in enumerate(pulse.PATTERN):
        small += (2 * bit - 1) * link.shifted(pulses.victim[BOOST], np.arange(small.size) - number * link.SAMPLES_PER_UI)
    stop = pulse.stop_time(INSTANT) if stop is None else stop
    time = start + np.arange(int(round((stop - start) / 1e-12)) + 1) * 1e-12
    wave = scale * link.limited(np.interp(time, pulses.time, small), limit)
    return time, wave + offset, step


def write_wave(path, time, difference, swap=False):
    plus, minus = 0.45 + difference / 2, 0.45 - difference / 2
    if swap:
        plus, minus = minus, plus
    rows = [f"{t:.6e} {p:.9e} {t:.6e} {m:.9e}" for t, p, m in zip(time, plus, minus)]
    Path(path).write_text("\n".join(rows) + "\n")
    return path


def check_run(folder, wave):
    return run_pulse("check", folder, wave, "--boost", BOOST, "--instant", 1e12 * INSTANT, "--tap",
                     folder / "tap_step.txt", "--noise-mv", 1.5, "--tap-settled", 0.9)


# STIMULUS

def test_sources_write_the_pattern_and_the_stop(tmp_path):
    path = tmp_path / "sources.sp"
    result = run_pulse("sources", path, "--instant", 363.28)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"stop_s = {363.28e-12 + 12 * UI + 10e-12:.6e}"]
    assert path.read_text().splitlines() == link.pwl_source("victim", "txvp", "txvn", link.pwl(pulse.PATTERN))


def test_the_pattern_holds_both_isolated_bits():
    assert pulse.isolated(pulse.PATTERN, 1) == 4
    assert pulse.isolated(pulse.PATTERN, 0) == 11
    with pytest.raises(pulse.ModelError, match="no isolated 0"):
        pulse.isolated([0, 0, 1, 1, 1, 0], 0)


# THE CHECK

def test_check_finds_a_known_limit(tmp_path):
    # A flat front end that limits at 0.15 V, with a static offset of 40 mV from the held tap.
    folder = delayed_folder(tmp_path)
    time, wave, _ = pattern_wave(folder, 0.15, offset=0.04)
    result = check_run(folder, write_wave(tmp_path / "lane_pulse.txt", time, wave))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["pulse_bits"] == 13
    assert found["pulse_limit_mv"] == pytest.approx(150, rel=0.01)
    assert found["pulse_fit_error_pct"] < 0.5
    # Every bit sits near 0.198 V, which the limit brings to 0.15 tanh(1.32) = 0.130 V.
    assert found["pulse_check_error_pct"] == pytest.approx(100 * (1 - 0.15 * np.tanh(0.198 / 0.15) / 0.198), abs=1.5)
    assert found["pulse_isolated_one_ratio"] == pytest.approx(0.66, abs=0.02)
    assert pulse.limit_at(folder, BOOST, INSTANT) == pytest.approx(0.15, rel=0.01)


def test_check_of_a_linear_run_puts_the_limit_far_above_the_swing(tmp_path):
    folder = delayed_folder(tmp_path)
    time, wave, _ = pattern_wave(folder, None)
    result = check_run(folder, write_wave(tmp_path / "lane_pulse.txt", time, wave))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["pulse_limit_mv"] > 2000
    assert found["pulse_check_error_pct"] < 0.5
    assert found["pulse_isolated_one_ratio"] == pytest.approx(1.0, abs=0.01)


def test_check_margin_known_answer(tmp_path):
    # Flat front end: h0 of 0.198 V and no h1, so the tap code is 0 (no tap) and the half eye is
    # 0.15 tanh((0.198 - 0.010) / 0.15) with both aggressors' 5 mV at their worst.
    folder = delayed_folder(tmp_path)
    time, wave, _ = pattern_wave(folder, 0.15)
    found = figures(check_run(folder, write_wave(tmp_path / "lane_pulse.txt", time, wave)).stdout)
    assert found["pd_tap_code"] == 0
    assert found["pd_eye_mv"] == pytest.approx(2e3 * 0.15 * np.tanh(0.188 / 0.15), abs=2)
    assert found["pd_eye_mv"] == pytest.approx(254, abs=2)
    assert found["pd_budget_mv"] == pytest.approx(25.5, abs=0.2)
    assert found["pd_margin_mv"] == pytest.approx(found["pd_eye_mv"] / 2 - found["pd_budget_mv"], abs=0.01)


def test_check_budget_takes_the_noise_and_settling_given(tmp_path):
    # 2 mV of noise adds 7 x 0.5 mV to 25.5 mV, and a bad noise figure stops the check.
    folder = delayed_folder(tmp_path)
    time, wave, _ = pattern_wave(folder, 0.15)
    path = write_wave(tmp_path / "lane_pulse.txt", time, wave)
    found = figures(run_pulse("check", folder, path, "--boost", BOOST, "--instant", 1e12 * INSTANT, "--tap",
                              folder / "tap_step.txt", "--noise-mv", 2.0, "--tap-settled", 0.9).stdout)
    assert found["pd_budget_mv"] == pytest.approx(29.0, abs=0.2)
    result = run_pulse("check", folder, path, "--boost", BOOST, "--instant", 1e12 * INSTANT, "--tap",
                       folder / "tap_step.txt", "--noise-mv", 0, "--tap-settled", 0.9)
    assert result.returncode != 0


@pytest.mark.parametrize("one, zero", [(0.7, 0.9), (0.9, 0.7)])
def test_isolated_ratios_in_either_order(one, zero):
    bits = np.array(pulse.PATTERN)
    predicted = np.where(bits == 1, 0.1, -0.1)
    transient = predicted.copy()
    transient[4] *= one
    transient[11] *= zero
    found = pulse.check(predicted, transient, bits)
    assert found.isolated_one_ratio == pytest.approx(one)
    assert found.isolated_zero_ratio == pytest.approx(zero)


def test_fit_of_a_known_curve_and_of_a_clipped_one():
    predicted = np.linspace(-0.25, 0.25, 13)
    assert pulse.fit_limit(predicted, 0.12 * np.tanh(predicted / 0.12)) == pytest.approx(0.12, rel=1e-3)
    assert pulse.fit_limit(predicted, 0.24 * np.tanh(predicted / 0.24)) == pytest.approx(0.24, rel=1e-3)
    with pytest.raises(pulse.ModelError, match="bottom of its range"):
        pulse.fit_limit(predicted, 0.002 * np.sign(predicted))


def test_swapped_probe_fails(tmp_path):
    folder = delayed_folder(tmp_path)
    time, wave, _ = pattern_wave(folder, 0.15)
    result = check_run(folder, write_wave(tmp_path / "lane_pulse.txt", time, wave, swap=True))
    assert result.returncode != 0
    assert "runs against the AC prediction" in result.stderr
    assert not (folder / pulse.FIT_FILE).exists()


def test_a_run_the_limit_cannot_describe_fails():
    bits = np.array(pulse.PATTERN)
    predicted = np.where(bits == 1, 0.1, -0.1)
    transient = predicted * np.where(np.arange(bits.size) % 2, -0.9, 1.0)
    with pytest.raises(pulse.ModelError, match="cannot describe the run"):
        pulse.check(predicted, transient, bits)


def test_missing_and_garbled_runs_fail(tmp_path):
    folder = delayed_folder(tmp_path)
    missing = check_run(folder, tmp_path / "lane_pulse.txt")
    assert missing.returncode != 0
    assert "lane_pulse.txt: no such file" in missing.stderr

    time, wave, _ = pattern_wave(folder, 0.15)
    path = write_wave(tmp_path / "lane_pulse.txt", time, wave)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    garbled = check_run(folder, path)
    assert garbled.returncode != 0
    assert "non-numeric token" in garbled.stderr
    assert not (folder / pulse.FIT_FILE).exists()


def test_a_short_run_or_one_without_its_operating_point_fails(tmp_path):
    folder = delayed_folder(tmp_path)
    time, wave, _ = pattern_wave(folder, 0.15, stop=pulse.stop_time(INSTANT) - 20e-12)
    short = check_run(folder, write_wave(tmp_path / "short.txt", time, wave))
    assert short.returncode != 0
    assert "before the last bit's instant" in short.stderr
    time, wave, _ = pattern_wave(folder, 0.15, start=5e-12)
    late = check_run(folder, write_wave(tmp_path / "late.txt", time, wave))
    assert late.returncode != 0
    assert "not at its operating point" in late.stderr


def test_check_needs_the_ac_runs(tmp_path):
    folder = delayed_folder(tmp_path)
    time, wave, _ = pattern_wave(folder, 0.15)
    path = write_wave(tmp_path / "lane_pulse.txt", time, wave)
    (folder / f"lane_ac_victim_{BOOST}.txt").unlink()
    result = check_run(folder, path)
    assert result.returncode != 0
    assert f"lane_ac_victim_{BOOST}.txt: no such data file" in result.stderr


# THE FIT FILE

def test_fit_file_round_trip(tmp_path):
    pulse.write_fit(tmp_path, 11, 355.47e-12, 0.2817)
    assert pulse.read_fit(tmp_path) == {"boost_code": 11, "instant_ps": pytest.approx(355.47),
                                        "limit_mv": pytest.approx(281.7)}
    assert pulse.limit_at(tmp_path, 11, 355.47e-12) == pytest.approx(0.2817)


@pytest.mark.parametrize("text, message", [
    ("boost_code 4\ninstant_ps 50\n", "no limit_mv"),
    ("boost_code 4\ninstant_ps 50\nlimit_mv 0.2x\n", "is not a number"),
    ("boost_code 4\ninstant_ps 50\nlimit_mv 200\ngain 2\n", "expected one of"),
    ("boost_code 4\ninstant_ps 50\nlimit_mv 200\nlimit_mv 300\n", "expected one of"),
    ("boost_code 4\ninstant_ps 50\nlimit_mv 200 300\n", "expected one of"),
    ("boost_code 4\ninstant_ps 50\nlimit_mv -200\n", "not a positive voltage"),
    ("boost_code 4.5\ninstant_ps 50\nlimit_mv 200\n", "is not a number"),
])
def test_garbled_fit_file_fails(tmp_path, text, message):
    (tmp_path / pulse.FIT_FILE).write_text(text)
    with pytest.raises(pulse.ModelError, match=message):
        pulse.read_fit(tmp_path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(pulse.ModelError, match="no such file"):
        pulse.read_fit(tmp_path)
