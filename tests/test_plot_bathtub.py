import contextlib
import io
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import link, pulse, tables  # noqa: E402

import plot_bathtub  # noqa: E402
import synthetic  # noqa: E402

SAMPLES = link.SAMPLES_PER_UI
START = 10 * SAMPLES
SIGMA = 1.5e-3


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def pulse_from_cursors(values, size=256):
    wave = np.zeros(SAMPLES * size)
    for offset, value in values.items():
        wave[START + offset * SAMPLES] = value
    return wave


# INTERFERENCE

def test_interference_of_two_terms_on_the_grid():
    voltage, probability = plot_bathtub.interference([1e-3, -2e-3], step=1e-3)
    found = {round(v * 1e3): p for v, p in zip(voltage, probability) if p > 0}
    assert found == pytest.approx({-3: 0.25, -1: 0.25, 1: 0.25, 3: 0.25})


def test_interference_shares_a_term_between_grid_points():
    voltage, probability = plot_bathtub.interference([0.5e-3], step=1e-3)
    assert probability.sum() == pytest.approx(1.0)
    assert np.dot(voltage, probability) == pytest.approx(0.0, abs=1e-12)
    assert probability[np.argmin(np.abs(voltage))] == pytest.approx(0.5)
    assert probability[np.argmin(np.abs(voltage - 1e-3))] == pytest.approx(0.25)


def test_no_interference_is_one_point_at_zero():
    voltage, probability = plot_bathtub.interference([0.0, 0.0])
    assert list(voltage) == [0.0]
    assert list(probability) == [1.0]


# MARGIN SCAN

def test_margin_scan_known_answer_and_tap_sign():
    # h0 200 mV, h1 50 mV, tap 40 mV: 200 - 10 - (10 + 5 + 0.2 x 50 + 10.5) = 164.5 mV at t*.
    # A tap added to h1 would leave 74.5 mV. Away from t* only the budget and the tap remain.
    victim = pulse_from_cursors({0: 0.2, 1: 0.05})
    offsets, margins = plot_bathtub.margin_scan(victim, [], START, 0.04, None, NOISE, SETTLED)
    assert offsets[0] == -plot_bathtub.SPAN and offsets[-1] == plot_bathtub.SPAN
    assert margins[offsets == 0][0] == pytest.approx(0.1545, abs=1e-9)
    assert margins[offsets == 5][0] == pytest.approx(-0.04 - 0.0255, abs=1e-9)


def test_margin_scan_takes_both_aggressors_off():
    victim = pulse_from_cursors({0: 0.2})
    quiet = plot_bathtub.margin_scan(victim, [], START, 0.0, None, NOISE, SETTLED)[1]
    for first, second in ((0.01, 0.02), (0.02, 0.01)):
        aggressors = [pulse_from_cursors({0: first}), pulse_from_cursors({3: -second})]
        loud = plot_bathtub.margin_scan(victim, aggressors, START, 0.0, None, NOISE, SETTLED)[1]
        assert loud - quiet == pytest.approx(np.full(quiet.size, -0.03), abs=1e-12)


def test_margin_scan_through_the_limit():
    # V = 0.3 tanh(x / 0.3): the worst ones are V(0.25) after a one and V(0.15) after a zero.
    victim = pulse_from_cursors({0: 0.2, 1: 0.05})
    after_one = 0.3 * math.tanh(0.25 / 0.3)
    after_zero = 0.3 * math.tanh(0.15 / 0.3)
    first = (after_one - after_zero) / 2
    half = min(after_one - 0.04, after_zero + 0.04)
    offsets, margins = plot_bathtub.margin_scan(victim, [], START, 0.04, 0.3, NOISE, SETTLED)
    assert margins[offsets == 0][0] == pytest.approx(half - link.budget(first, NOISE, SETTLED), abs=1e-9)


# ERROR RATE

def test_one_cursor_gives_the_gaussian_tail():
    victim = pulse_from_cursors({0: 0.01})
    rate = plot_bathtub.noise_error_rate(victim, np.zeros(0), START, 0.0, None, SIGMA)
    assert rate == pytest.approx(0.5 * math.erfc(0.01 / (SIGMA * math.sqrt(2))), rel=1e-9)
    assert rate == pytest.approx(1.31e-11, rel=0.01)


def test_tap_cancels_h1_and_the_rest_spreads():
    # h0 10 mV, h1 3 mV less a 2 mV tap, h3 2 mV, one aggressor cursor of 1 mV.
    victim = pulse_from_cursors({0: 0.01, 1: 0.003, 3: 0.002})
    rate = plot_bathtub.noise_error_rate(victim, np.array([0.001]), START, 0.002, None, SIGMA)
    expected = np.mean([q((0.01 + a * 0.001 + b * 0.002 + c * 0.001) / SIGMA)
                        for a in (1, -1) for b in (1, -1) for c in (1, -1)])
    assert rate == pytest.approx(expected, rel=1e-9)
    swapped = np.mean([q((0.01 + a * 0.005 + b * 0.002 + c * 0.001) / SIGMA)
                       for a in (1, -1) for b in (1, -1) for c in (1, -1)])
    assert rate < swapped / 2


def test_rate_through_the_limit():
    victim = pulse_from_cursors({0: 0.02})
    rate = plot_bathtub.noise_error_rate(victim, np.zeros(0), START, 0.0, 0.01, SIGMA)
    assert rate == pytest.approx(q(0.01 * math.tanh(2.0) / SIGMA), rel=1e-9)


def test_jitter_wall_is_the_gaussian_tail():
    # The main cursor steps from +0.2 V to -0.2 V halfway between samples 10 and 11 after t*, so
    # without jitter the rate steps from 0 to 1 there and with it follows Q(distance / sigma).
    victim = np.zeros(SAMPLES * 256)
    victim[START - 20:START + 11] = 0.2
    victim[START + 11:START + 30] = -0.2
    jitter = 4e-12
    edge = 10.5 * plot_bathtub.SAMPLE
    phases, rates = plot_bathtub.bathtub(victim, [], START, 0.0, None, SIGMA, jitter)
    assert np.diff(phases) == pytest.approx(np.full(phases.size - 1, 1 / plot_bathtub.FINE))
    for distance in (2 * jitter, 1 * jitter, -2 * jitter):
        nearest = int(np.argmin(np.abs(phases * plot_bathtub.SAMPLE - (edge - distance))))
        actual = edge - phases[nearest] * plot_bathtub.SAMPLE
        assert rates[nearest] == pytest.approx(q(actual / jitter), rel=0.01)
    still = plot_bathtub.bathtub(victim, [], START, 0.0, None, SIGMA, 0.0)[1]
    assert set(np.round(still, 12)) <= {0.0, 0.5, 1.0}
    assert still[np.argmin(np.abs(phases))] < 1e-20


def test_width_at_the_target_rate():
    phases = np.arange(-8, 9) / 2
    rates = np.where(np.abs(phases) <= 2, 1e-15, 1e-3)
    width = plot_bathtub.rate_width_ui(phases, rates)
    assert 4 / SAMPLES < width < 5 / SAMPLES


def test_bad_noise_or_jitter_fails():
    victim = pulse_from_cursors({0: 0.01})
    with pytest.raises(plot_bathtub.RunError):
        plot_bathtub.bathtub(victim, [], START, 0.0, None, 0.0, 1e-12)
    with pytest.raises(plot_bathtub.RunError):
        plot_bathtub.bathtub(victim, [], START, 0.0, None, SIGMA, -1e-12)


# RUN FOLDER

NOISE = 1.5e-3
SETTLED = 0.9

def test_figures_are_read_by_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code 3: pd eye 69.61 mV at 367.19 ps\ninstant_ps = 358.07\nboost_code = 12\n"
                   "tap_code = 14\nconverged = 1\nboost_code = 12\nsearch_boost_code = 9\nnoise_mv = 1.76\n"
                   "budget_tap_settled = 0.97\n")
    assert plot_bathtub.read_figures(log) == {"instant_ps": 358.07, "boost_code": 12, "tap_code": 14, "converged": 1,
                                              "noise_mv": 1.76, "budget_tap_settled": 0.97}


@pytest.mark.parametrize("text, message", [
    ("instant_ps = 358.07\nboost_code = twelve\ntap_code = 14\nconverged = 1\n", "not a number"),
    ("instant_ps = 358.07\nboost_code = 12\nboost_code = 11\ntap_code = 14\nconverged = 1\n", "12 earlier"),
    ("instant_ps = 358.07\nboost_code = 12\nconverged = 1\n", "no tap_code"),
    ("instant_ps = nan\nboost_code = 12\ntap_code = 14\nconverged = 1\n", "not finite"),
])
def test_bad_figures_fail(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(plot_bathtub.RunError, match=message):
        plot_bathtub.read_figures(log)


@pytest.fixture(scope="module")
def flat_lane(tmp_path_factory):
    """A flat lane with the table that the model bench writes, built once and copied by each test."""
    folder = synthetic.lane_folder(tmp_path_factory.mktemp("flat"), gains={7: 0.3})
    table, found, _ = link.harness_table(folder, folder / "tap_step.txt", folder / "slicer_steps.txt", "ss",
                                        NOISE, SETTLED)
    tables.write(folder / "wurrel_table.txt", table)
    return folder, found


def model_run(flat_lane, folder, limit=None, converged=1):
    """The flat lane with the log and the fit that the model bench leaves behind."""
    base, found = flat_lane
    shutil.copytree(base, folder)
    lines = [f"instant_ps = {found['instant_ps']:.2f}", f"boost_code = {found['search_boost_code']}",
             f"tap_code = {found['search_tap_code']}", f"converged = {converged}",
             f"noise_mv = {found['noise_mv']:.3f}", f"budget_tap_settled = {found['budget_tap_settled']:.4f}"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    if limit:
        pulse.write_fit(folder, found["search_boost_code"], found["instant_ps"] * 1e-12, limit)
    return folder, found


def run_plot(*arguments):
    """The script in this process, which spares each case the import of matplotlib and scipy."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = plot_bathtub.main([str(argument) for argument in arguments])
    return subprocess.CompletedProcess(arguments, code, stdout.getvalue(), stderr.getvalue())


def printed(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines()}


def test_plot_of_a_flat_lane(tmp_path, flat_lane):
    folder, found = model_run(flat_lane, tmp_path / "run", limit=1e3)
    output = tmp_path / "bathtub.png"
    result = run_plot(folder, output)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert float(figures["scan_margin_mv"]) == pytest.approx(found["ac_pd_margin_mv"], abs=0.02)
    assert figures["bathtub_rate_at_instant"] == "below 1e-20"
    assert 0.5 < float(figures["bathtub_width_ui"]) <= 1.0
    assert float(figures["jitter_sigma_ps"]) == pytest.approx(1e12 * plot_bathtub.JITTER_SIGMA)
    assert float(figures["noise_mv"]) == pytest.approx(1e3 * NOISE)
    assert output.stat().st_size < 150e3
    with Image.open(output) as image:
        assert image.format == "PNG"


def test_the_limit_lowers_the_margin(tmp_path, flat_lane):
    folder, found = model_run(flat_lane, tmp_path / "run", limit=0.1)
    result = run_plot(folder, tmp_path / "bathtub.png")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert float(figures["limit_mv"]) == pytest.approx(100.0)
    assert float(figures["scan_margin_mv"]) < found["ac_pd_margin_mv"] - 50


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "command.log").unlink(), "command.log: no such file"),
    (lambda folder: (folder / "command.log").write_text("boost_code = 7\n"), "no converged, tap_code, instant_ps"),
    (lambda folder: (folder / "lane_ac_victim_3.txt").unlink(), "lane_ac_victim_3.txt"),
    (lambda folder: (folder / "lane_ac_aggressor2.txt").write_text("1e6 garbled\n"), "lane_ac_aggressor2.txt"),
    (lambda folder: (folder / "wurrel_table.txt").write_text("corner ss\nvictim 0 1 2\n"), "wurrel_table.txt"),
    (lambda folder: (folder / "tap_step.txt").unlink(), "tap_step.txt: no such file"),
    (lambda folder: (folder / pulse.FIT_FILE).unlink(), "lane_pulse_fit.txt: no such file"),
])
def test_damaged_run_fails(tmp_path, flat_lane, damage, message):
    folder, _ = model_run(flat_lane, tmp_path / "run", limit=0.2)
    damage(folder)
    output = tmp_path / "bathtub.png"
    result = run_plot(folder, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_small_signal_needs_no_fit(tmp_path, flat_lane):
    folder, _ = model_run(flat_lane, tmp_path / "run")
    assert run_plot(folder, tmp_path / "bathtub.png").returncode != 0
    result = run_plot(folder, tmp_path / "bathtub.png", "--small-signal")
    assert result.returncode == 0, result.stderr
    assert "limit_mv" not in printed(result.stdout)


def test_missing_folder_or_training_fails(tmp_path, flat_lane):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_bathtub.py"), str(tmp_path / "nothing"),
                             str(tmp_path / "bathtub.png")], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
    folder, _ = model_run(flat_lane, tmp_path / "run", limit=0.2, converged=0)
    result = run_plot(folder, tmp_path / "bathtub.png")
    assert result.returncode != 0
    assert "did not converge" in result.stderr
