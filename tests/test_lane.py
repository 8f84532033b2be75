import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lane, link, pulse, tables  # noqa: E402

import synthetic  # noqa: E402
from test_tables import sample_table  # noqa: E402

UI = lane.UNIT_INTERVAL


# STIMULUS

def test_pwl_holds_zero_through_the_operating_point():
    points = link.pwl([1, 0, 0, 1])
    assert points[0] == (0.0, 0.0)
    assert points[1] == (0.0, 0.0)
    assert points[2] == pytest.approx((link.EDGE, link.BIT_VOLTS))


def test_pwl_edges_sit_at_bit_boundaries_and_swing_both_ways():
    points = link.pwl([1, 0, 0, 1])
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    assert times == pytest.approx([0, 0, link.EDGE, UI, UI + link.EDGE, 3 * UI, 3 * UI + link.EDGE])
    assert levels == pytest.approx([0, 0, 0.8, 0.8, -0.8, -0.8, 0.8])


def test_pwl_source_splits_the_differential_between_sides():
    plus, minus = link.pwl_source("v", "a", "b", [(0.0, 0.0), (1e-12, 0.8)])
    assert plus.endswith("pwl(0.000000e+00 0.000000 1.000000e-12 0.400000)")
    assert minus.endswith("pwl(0.000000e+00 -0.000000 1.000000e-12 -0.400000)")


def test_clock_delay_wraps_to_two_ui():
    assert lane.clock_delay(500e-12, 30e-12) == pytest.approx((470e-12) % (2 * UI))
    assert lane.clock_delay(10e-12, 30e-12) == pytest.approx(2 * UI - 20e-12)


def test_pwl_with_a_delay_holds_zero_until_then():
    points = link.pwl([1, 0], delay=30e-12)
    expected = [(0, 0), (30e-12, 0), (30e-12 + link.EDGE, 0.8), (30e-12 + UI, 0.8), (30e-12 + UI + link.EDGE, -0.8)]
    assert np.ravel(points) == pytest.approx(np.ravel(expected))
    assert link.pwl([1, 0], delay=0.0) == link.pwl([1, 0])


def source_lines(path):
    return {line.split()[0]: line for line in path.read_text().splitlines()}


def source_points(line):
    """Times and values of a B source's pwl of time."""
    assert " V = pwl(time, " in line and line.endswith(")")
    numbers = [float(word) for word in line[line.index("pwl(time, ") + 10:-1].split(",")]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_sources_default_to_the_victim_grid(tmp_path):
    lane.write_sources(tmp_path / "plain.sp", 8, 500e-12, 30e-12, 0.7)
    lane.write_sources(tmp_path / "delayed.sp", 8, 500e-12, 30e-12, 0.7, aggressor_delays=(20e-12, 50e-12))
    plain, delayed = source_lines(tmp_path / "plain.sp"), source_lines(tmp_path / "delayed.sp")
    assert plain["Bvictim_txvp"] == delayed["Bvictim_txvp"]
    assert plain["Bcki"] == delayed["Bcki"]
    until = 8 * UI
    first = link.pwl(lane.measure.prbs7(8, 0x35), delay=20e-12)
    second = link.pwl(lane.measure.prbs7(8, 0x4B), delay=50e-12)
    assert delayed["Baggressor1_txa1p"] == link.time_source_pair("aggressor1", "txa1p", "txa1n", first, until)[0]
    assert delayed["Baggressor2_txa2n"] == link.time_source_pair("aggressor2", "txa2p", "txa2n", second, until)[1]
    assert plain["Baggressor1_txa1p"] == link.time_source_pair(
        "aggressor1", "txa1p", "txa1n", link.pwl(lane.measure.prbs7(8, 0x35)), until)[0]


def test_sources_follow_the_bits_and_hold_to_the_end(tmp_path):
    lane.write_sources(tmp_path / "s.sp", 8, 500e-12, 30e-12, 0.7)
    lines = source_lines(tmp_path / "s.sp")
    bits = lane.measure.prbs7(8, 0x7F)
    times, plus = source_points(lines["Bvictim_txvp"])
    _, minus = source_points(lines["Bvictim_txvn"])
    assert np.all(np.diff(times) > 0)
    middles = (np.arange(8) + 0.5) * UI
    expected = np.where(bits == 1, 0.4, -0.4)
    assert np.interp(middles, times, plus) == pytest.approx(expected)
    assert np.interp(middles, times, minus) == pytest.approx(-expected)
    # ngspice extends the last segment, so it must be flat and reach past the run.
    assert times[-1] > 8 * UI
    assert plus[-1] == plus[-2]


def test_sources_clock_matches_the_pulse_it_replaces(tmp_path):
    delay = lane.write_sources(tmp_path / "s.sp", 8, 500e-12, 30e-12, 0.7)
    lines = source_lines(tmp_path / "s.sp")
    times, cki = source_points(lines["Bcki"])
    inverse_times, ckbi = source_points(lines["Bckbi"])
    period, edge = 2 * UI, 15e-12
    assert np.interp(delay + edge + 1e-12, times, cki) == pytest.approx(0.7)
    assert np.interp(delay - 1e-12, times, cki) == pytest.approx(0.0)
    assert np.interp(delay + period / 2 + edge + 1e-12, times, cki) == pytest.approx(0.0)
    assert np.interp(delay + period / 2 + edge + 1e-12, inverse_times, ckbi) == pytest.approx(0.7)
    assert np.interp(delay + period + edge / 2, times, cki) == pytest.approx(0.35, abs=1e-3)
    assert times[-1] > 8 * UI


def test_held_points_keep_the_later_value_and_refuse_going_back():
    held = link.held_points([(0.0, 0.0), (0.0, 0.4), (1e-12, 0.8)], 5e-12)
    assert held[:2] == [(0.0, 0.4), (1e-12, 0.8)]
    assert held[-1] == (5e-12 + UI, 0.8)
    with pytest.raises(link.ModelError, match="comes after"):
        link.held_points([(0.0, 0.0), (2e-12, 0.4), (1e-12, 0.8)], 5e-12)
    with pytest.raises(link.ModelError, match="at least one"):
        link.held_points([], 5e-12)


def test_sources_refuse_a_delay_past_one_ui(tmp_path):
    with pytest.raises(lane.ModelError, match="outside one UI"):
        lane.write_sources(tmp_path / "s.sp", 8, 500e-12, 30e-12, 0.7, aggressor_delays=(0.0, UI))


def run_lane(*arguments):
    return subprocess.run([sys.executable, "-m", "model.lane", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_sources_command_takes_delays(tmp_path):
    path = tmp_path / "sources.sp"
    result = run_lane("sources", path, "--bits", 8, "--instant", 500, "--sample-delay", 30, "--vdd", 0.7,
                      "--aggressor2-delay", 41.5)
    assert result.returncode == 0, result.stderr
    assert " 4.150000e-11, 0.000000" in source_lines(path)["Baggressor2_txa2p"]
    assert "4.150000e-11" not in source_lines(path)["Baggressor1_txa1p"]


# MODEL OF THE LANE'S OWN BITS

LANE = ["--bits", 240, "--lead", 32, "--compared", 136]


def lane_table(folder):
    table = sample_table()
    table["tap"] = np.interp(np.arange(64), [0, 32, 63], [0.0, 0.04, 0.075])
    return tables.write(Path(folder) / "table.txt", table)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


INSTANT = UI / 2 + 10e-12
LINEAR = 1e3            # V, a limit far above any swing here


def test_model_eye_of_a_flat_lane(tmp_path):
    # A flat front end puts 0.198 V on the summer at the peak of a bit, so the eye is 396 mV less
    # twice the tap (0.04 V at code 32) and twice each aggressor's 5 mV share.
    folder = synthetic.lane_folder(tmp_path)
    pulse.write_fit(folder, 4, INSTANT, LINEAR)
    table = lane_table(tmp_path)
    base = ["model-eye", folder, "--table", table, "--boost", 4, "--instant", 1e12 * INSTANT, *LANE,
            "--aggressor1-delay", 0, "--aggressor2-delay", 0]
    alone = run_lane(*base, "--tap", 0)
    assert alone.returncode == 0, alone.stderr
    assert figures(alone.stdout)["model_eye_mv"] == pytest.approx(396 - 20, abs=5)
    tapped = run_lane(*base, "--tap", 32, "--lane-eye", 300)
    result = figures(tapped.stdout)
    assert result["model_eye_mv"] == pytest.approx(396 - 80 - 20, abs=5)
    assert result["model_error_pct"] == pytest.approx(abs(result["model_eye_mv"] - 300) / 3, abs=1e-3)


def test_model_eye_through_the_limit(tmp_path):
    # Through a limit of 0.2 V the victim and the aggressors, 0.188 V at worst, come out as
    # 0.2 tanh(0.94) = 0.147 V; the tap of 0.04 V is summed after the limit.
    folder = synthetic.lane_folder(tmp_path)
    pulse.write_fit(folder, 4, INSTANT, 0.2)
    result = run_lane("model-eye", folder, "--table", lane_table(tmp_path), "--boost", 4, "--tap", 32,
                      "--instant", 1e12 * INSTANT, *LANE, "--aggressor1-delay", 0, "--aggressor2-delay", 0)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["model_eye_mv"] == pytest.approx(2e3 * (0.2 * np.tanh(0.188 / 0.2) - 0.04), abs=4)
    assert found["model_eye_mv"] == pytest.approx(214, abs=4)
    assert found["model_eye_small_signal_mv"] == pytest.approx(396 - 80 - 20, abs=5)


def test_model_eye_needs_the_pulse_run_of_its_code_and_instant(tmp_path):
    folder = synthetic.lane_folder(tmp_path)
    table = lane_table(tmp_path)
    base = ["model-eye", folder, "--table", table, "--tap", 0, *LANE, "--aggressor1-delay", 0, "--aggressor2-delay", 0]
    missing = run_lane(*base, "--boost", 4, "--instant", 1e12 * INSTANT)
    assert missing.returncode != 0
    assert "lane_pulse_fit.txt: no such file" in missing.stderr
    pulse.write_fit(folder, 5, INSTANT, 0.2)
    other_code = run_lane(*base, "--boost", 4, "--instant", 1e12 * INSTANT)
    assert other_code.returncode != 0
    assert "boost code 5, not 4" in other_code.stderr
    other_instant = run_lane(*base, "--boost", 5, "--instant", 1e12 * INSTANT + 1.3)
    assert other_instant.returncode != 0
    assert "checked at" in other_instant.stderr


def test_aggressor_delay_command(tmp_path):
    folder = synthetic.lane_folder(tmp_path, aggressor_pads=(0.0125, 0.025))
    pulse.write_fit(folder, 4, INSTANT, LINEAR)
    table = lane_table(tmp_path)
    result = run_lane("aggressor-delay", folder, "--table", table, "--boost", 4, "--tap", 0,
                      "--instant", 1e12 * INSTANT, *LANE)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert 0 <= found["aggressor1_delay_ps"] < 1e12 * UI
    assert 0 <= found["aggressor2_delay_ps"] < 1e12 * UI
    assert found["model_eye_alone_mv"] == pytest.approx(396, abs=5)
    assert found["model_eye_worst_mv"] == pytest.approx(396 - 10 - 20, abs=5)
    assert found["model_eye_worst_mv"] <= found["model_eye_on_grid_mv"]


def test_aggressor_delay_through_the_limit(tmp_path):
    # Victim and aggressors together, 0.198 - 0.005 - 0.010 V at worst, through a limit of 0.2 V.
    folder = synthetic.lane_folder(tmp_path, aggressor_pads=(0.0125, 0.025))
    pulse.write_fit(folder, 4, INSTANT, 0.2)
    result = run_lane("aggressor-delay", folder, "--table", lane_table(tmp_path), "--boost", 4, "--tap", 0,
                      "--instant", 1e12 * INSTANT, *LANE)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["model_eye_alone_mv"] == pytest.approx(2e3 * 0.2 * np.tanh(0.198 / 0.2), abs=4)
    assert found["model_eye_worst_mv"] == pytest.approx(2e3 * 0.2 * np.tanh(0.183 / 0.2), abs=4)


def test_model_eye_refuses_missing_runs(tmp_path):
    folder = synthetic.lane_folder(tmp_path)
    pulse.write_fit(folder, 4, 50e-12, LINEAR)
    (folder / "lane_ac_victim_9.txt").unlink()
    result = run_lane("model-eye", folder, "--table", lane_table(tmp_path), "--boost", 4, "--tap", 0,
                      "--instant", 50, *LANE, "--aggressor1-delay", 0, "--aggressor2-delay", 0)
    assert result.returncode != 0
    assert "lane_ac_victim_9.txt: no such data file" in result.stderr


def test_model_error_needs_an_open_lane_eye():
    assert lane.model_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.model_error_pct(90.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(lane.ModelError, match="closed"):
        lane.model_error_pct(90.0, -5.0)


# SEARCH ON THE LANE'S AC RUNS

def test_search_picks_the_code_with_the_widest_eye(tmp_path):
    folder = synthetic.lane_folder(tmp_path, gains={7: 0.3})
    best, rows = link.search(link.load_pulses(folder), np.arange(64) * 0.0024)
    assert best["code"] == 7
    assert len(rows) == 16
    result = run_lane("search", folder, "--tap-step", 0.0024)
    assert result.returncode == 0, result.stderr
    assert "boost_code = 7" in result.stdout.splitlines()


def test_aggressor_goes_through_each_code_front_end(tmp_path):
    # Code 3's front end has twice the gain of the others, so aggressor 1 reaches its summer at twice the level.
    folder = synthetic.lane_folder(tmp_path, gains={3: 0.5})
    pulses = link.load_pulses(folder)
    assert link.worst_crosstalk(pulses.aggressors[0, 3]) == pytest.approx(
        2 * link.worst_crosstalk(pulses.aggressors[0, 2]), rel=1e-6)
    assert link.worst_crosstalk(pulses.aggressors[0, 2]) == pytest.approx(0.8 * 0.5 * 0.0125, rel=0.01)


def test_unequal_sweeps_fail(tmp_path):
    folder = synthetic.lane_folder(tmp_path)
    flat = np.ones(synthetic.FREQUENCY.size, dtype=complex)
    synthetic.write_pair(folder / "lane_ac_aggressor2.txt", flat, flat, synthetic.FREQUENCY * 1.01)
    with pytest.raises(lane.AcDataError, match="frequencies differ"):
        link.load_pulses(folder)


# TAP STEP

def test_tap_command(tmp_path):
    path = tmp_path / "tap.txt"
    path.write_text("".join(f"tap {code} {-0.0024 * code:.6f} {0.0024 * code:.6f}\n" for code in range(64)))
    result = run_lane("tap", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["tap_step_v = 2.400000e-03", "tap_full_scale_mv = 151.20",
                                          "tap_half_scale_mv = 76.80"]
    path.write_text("tap 0 -0.1512\n")
    assert run_lane("tap", path).returncode != 0
