import sys
from pathlib import Path

import numpy as np
import pytest

# The repository root is put on the path because no pytest configuration sets it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import (  # noqa: E402
    MeasurementError, capture_words, compare_bits, energy_pj_per_bit, eye_height,
    eye_peak_to_peak, eye_scan, eye_width_ui, prbs7, read_wrdata, rising_crossings,
    sample_at, serialize)

CASES = Path(__file__).resolve().parent / "cases" / "measure"
PS = 1e-12
UI = 1 / 12e9


# READ_WRDATA

def test_read_wrdata_two_vectors():
    time, values = read_wrdata(CASES / "two_vectors.dat", 2)
    assert values.shape == (2, 5)
    np.testing.assert_allclose(time, np.arange(5) * 10 * PS)
    np.testing.assert_allclose(values[0], [0.0, 0.175, 0.35, 0.525, 0.7])
    np.testing.assert_allclose(values[1], [0.7, 0.525, 0.35, 0.175, 0.0])


@pytest.mark.parametrize("name, count, message", [
    ("missing.dat", 2, "no such file"),
    ("wrong_columns.dat", 2, "wrong_columns.dat:3: 3 columns"),
    ("two_vectors.dat", 1, "two_vectors.dat:1: 4 columns"),
    ("two_vectors.dat", 3, "two_vectors.dat:1: 4 columns"),
    ("bad_token.dat", 2, "bad_token.dat:3: non-numeric"),
    ("not_finite.dat", 2, "not_finite.dat:2: value not finite"),
    ("backwards_time.dat", 2, "backwards_time.dat:4: time"),
    ("time_mismatch.dat", 2, "time_mismatch.dat:3: time columns differ"),
    ("too_short.dat", 2, "too_short.dat: 3 rows"),
])
def test_read_wrdata_refuses(name, count, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name, count)


# PRBS7

def test_prbs7_known_answer():
    bits = prbs7(254)
    assert "".join(map(str, bits[:14])) == "00000010000011"
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs7_start_state_rotates_sequence():
    reference = prbs7(127)
    other = prbs7(127, state=0x01)
    assert not np.array_equal(other, reference)
    assert any(np.array_equal(other, np.roll(reference, shift)) for shift in range(127))


@pytest.mark.parametrize("state", [0, 0x80, -1])
def test_prbs7_refuses_state(state):
    with pytest.raises(MeasurementError):
        prbs7(10, state=state)


# CAPTURE

CLOCK_PERIOD = 1 / 1.5e9
EDGE = 20 * PS
VDD = 0.7
WORDS = np.array([
    [1, 0, 1, 1, 0, 0, 1, 0],
    [0, 1, 1, 0, 1, 0, 0, 1],
    [1, 1, 0, 0, 0, 1, 0, 1],
])


def _demux_waves():
    # rising edges at T/4 + kT, falling at 3T/4 + kT, data moving on the falling edges
    rises = CLOCK_PERIOD / 4 + np.arange(3) * CLOCK_PERIOD
    falls = rises + CLOCK_PERIOD / 2
    clock_points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        clock_points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                         (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    clock_points.append((3 * CLOCK_PERIOD, 0.0))

    # 7 ps grid, off the edge centres, so that only an interpolated crossing lands on them
    time = np.arange(0.0, 3 * CLOCK_PERIOD, 7 * PS)
    clock = np.interp(time, *zip(*clock_points))
    data = []
    for bit in range(8):
        points = [(0.0, WORDS[0, bit] * VDD)]
        for word, fall in enumerate(falls[:2]):
            points += [(fall - EDGE / 2, WORDS[word, bit] * VDD), (fall + EDGE / 2, WORDS[word + 1, bit] * VDD)]
        points.append((3 * CLOCK_PERIOD, WORDS[2, bit] * VDD))
        data.append(np.interp(time, *zip(*points)))
    return time, clock, np.array(data), rises


def test_capture_words_on_rising_edges():
    time, clock, data, rises = _demux_waves()
    words, instants = capture_words(time, clock, data, VDD / 2)
    assert np.array_equal(words, WORDS)
    np.testing.assert_allclose(instants, rises, atol=0.01 * PS, rtol=0)


def test_capture_words_not_on_falling_edges():
    time, clock, data, _ = _demux_waves()
    with pytest.raises(MeasurementError, match="ps"):
        capture_words(time, VDD - clock, data, VDD / 2)


def test_rising_crossings_interpolates():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0]) * PS
    wave = np.array([0.0, 0.2, 0.6, 0.1, 0.7])
    np.testing.assert_allclose(rising_crossings(time, wave, 0.35), [13.75 * PS, (30 + 25 / 6) * PS])


@pytest.mark.parametrize("level, expected", [(0.13, 0), (0.57, 1)])
def test_capture_words_accepts_near_rail(level, expected):
    time, clock, data, _ = _demux_waves()
    data[5] = level
    words, _ = capture_words(time, clock, data, VDD / 2)
    assert np.all(words[:, 5] == expected)
    assert np.array_equal(np.delete(words, 5, axis=1), np.delete(WORDS, 5, axis=1))


@pytest.mark.parametrize("level", [0.15, 0.35, 0.55])
def test_capture_words_refuses_mid_level(level):
    time, clock, data, rises = _demux_waves()
    data[3] = level
    with pytest.raises(MeasurementError, match=rf"d3 .* at {rises[0] / PS:.1f} ps"):
        capture_words(time, clock, data, VDD / 2)


def test_capture_words_refuses_missing_clock_and_bad_shape():
    time, clock, data, _ = _demux_waves()
    with pytest.raises(MeasurementError, match="never rises"):
        capture_words(time, np.zeros_like(clock), data, VDD / 2)
    with pytest.raises(MeasurementError, match="shape"):
        capture_words(time, clock, data[:7], VDD / 2)


# SERIALIZE AND COMPARE

def test_serialize_d0_first():
    words = np.zeros((2, 8), dtype=int)
    words[0, 0] = 1
    words[1, 6] = 1
    assert serialize(words).tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("words", [np.zeros((2, 7)), np.full((1, 8), 2), np.zeros(8)])
def test_serialize_refuses(words):
    with pytest.raises(MeasurementError):
        serialize(words)


@pytest.mark.parametrize("lag", [0, 5, 20])
def test_compare_bits_finds_lag_and_counts_every_bit(lag):
    sent = prbs7(300)
    received = sent[lag:lag + 200].copy()
    received[[0, 3, 10]] ^= 1
    received[[40, 41, 199]] ^= 1
    assert compare_bits(sent, received, 20) == (lag, 200, 6)


def test_compare_bits_counts_errors_up_to_a_quarter():
    sent = prbs7(300)
    received = sent[9:137].copy()
    received[::5] ^= 1
    assert compare_bits(sent, received, 40) == (9, 128, 26)
    received[1::5] ^= 1
    with pytest.raises(MeasurementError, match="no lag"):
        compare_bits(sent, received, 40)


def test_compare_bits_refuses_inverted_stream():
    sent = prbs7(400)
    with pytest.raises(MeasurementError, match="no lag"):
        compare_bits(sent, 1 - sent[7:207], 126)


@pytest.mark.parametrize("received", [np.zeros(200, int), np.ones(200, int), np.arange(200) % 2])
def test_compare_bits_refuses_stuck_or_toggling(received):
    with pytest.raises(MeasurementError, match="no lag"):
        compare_bits(prbs7(400), received, 126)


def test_compare_bits_refuses_lag_beyond_range():
    sent = prbs7(300)
    with pytest.raises(MeasurementError, match="no lag"):
        compare_bits(sent, sent[30:230], 20)


def test_compare_bits_noise_raises_or_fails():
    # Random bits never align over 200 bits
    sent = prbs7(400)
    aligned = 0
    for seed in range(10):
        noise = np.random.default_rng(seed).integers(0, 2, 200)
        try:
            _, compared, errors = compare_bits(sent, noise, 126)
        except MeasurementError:
            continue
        aligned += 1
    assert aligned == 0


def test_compare_bits_refuses_short_streams():
    sent = prbs7(300)
    with pytest.raises(MeasurementError, match="align"):
        compare_bits(sent, sent[:31], 10)
    with pytest.raises(MeasurementError, match="bits sent"):
        compare_bits(sent[:100], sent[:100], 10)


# EYE

def test_sample_at_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    wave = np.array([0.0, 1.0, 3.0, 2.0])
    np.testing.assert_allclose(sample_at(time, wave, np.array([0.5, 1.25, 2.5, 3.0]) * 1e-9),
                               [0.5, 1.5, 2.5, 2.0])


@pytest.mark.parametrize("instant", [-0.1e-9, 3.1e-9])
def test_sample_at_refuses_outside(instant):
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    with pytest.raises(MeasurementError, match="outside"):
        sample_at(time, np.zeros(4), [1e-9, instant])


def test_sample_at_refuses_backwards_time():
    with pytest.raises(MeasurementError, match="increasing"):
        sample_at([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])


@pytest.mark.parametrize("values, bits, height", [
    ([0.3, 0.5, -0.2, -0.4], [1, 1, 0, 0], 0.5),
    ([-0.4, -0.2, 0.5, 0.3], [0, 0, 1, 1], 0.5),
    ([0.4, 0.1, 0.2, -0.3], [1, 1, 0, 0], -0.1),
    ([-0.3, 0.2, 0.1, 0.4], [0, 0, 1, 1], -0.1),
])
def test_eye_height(values, bits, height):
    assert eye_height(values, bits) == pytest.approx(height)


@pytest.mark.parametrize("values, bits", [([0.1, 0.2], [1, 1]), ([0.1, 0.2], [0, 0]), ([0.1], [1, 0])])
def test_eye_height_refuses(values, bits):
    with pytest.raises(MeasurementError):
        eye_height(values, bits)


def test_eye_peak_to_peak():
    assert eye_peak_to_peak([0.1, -0.3, 0.25]) == pytest.approx(0.55)
    assert eye_peak_to_peak([0.25, -0.3, 0.1]) == pytest.approx(0.55)


AMPLITUDE = 0.1
TRANSITION = 20 * PS
DELAY = 20 * PS


def _nrz(bits, delay):
    # linear transitions centred on the bit boundaries, exact as a piecewise-linear wave
    levels = AMPLITUDE * (2 * bits - 1)
    time = [0.0]
    wave = [levels[0]]
    for index in range(1, bits.size):
        boundary = index * UI
        time += [boundary - TRANSITION / 2, boundary + TRANSITION / 2]
        wave += [levels[index - 1], levels[index]]
    time.append(bits.size * UI)
    wave.append(levels[-1])
    return np.array(time) + delay, np.array(wave)


def _eye_sets():
    bits = prbs7(130)
    even = np.arange(2, 126, 2)
    odd = np.arange(3, 127, 2)
    centres = (np.arange(bits.size) + 0.5) * UI
    return [(*_nrz(bits, 0.0), centres[even], bits[even]),
            (*_nrz(bits, DELAY), centres[odd], bits[odd])]


def _expected_height(offset):
    # each set closes linearly over the last half transition before its boundary
    openings = [(UI / 2 - abs(offset - delay)) / (TRANSITION / 2) for delay in (0.0, DELAY)]
    return 2 * AMPLITUDE * min(1.0, *openings)


def test_eye_scan_combines_sets():
    offsets = np.array([-30.0, -20.0, 0.0, 30.0, 35.0]) * PS
    heights = eye_scan(_eye_sets(), offsets)
    np.testing.assert_allclose(heights, [_expected_height(offset) for offset in offsets], atol=1e-9)
    np.testing.assert_allclose(heights, [-1 / 6, 1 / 30, 0.2, 0.2, 2 / 15], atol=1e-9)


@pytest.mark.parametrize("shifted", [0, 1])
def test_eye_scan_judges_each_path_on_its_own(shifted):
    # A 50 mV offset on one path leaves each path's eye at 0.2 V; pooled, they would give 0.1 V.
    sets = _eye_sets()
    time, wave, instants, bits = sets[shifted]
    sets[shifted] = (time, wave + 0.05, instants, bits)
    assert eye_scan(sets, [0.0])[0] == pytest.approx(0.2, abs=1e-9)
    time, wave, instants, bits = sets[1 - shifted]
    sets[1 - shifted] = (time, 0.5 * wave, instants, bits)
    assert eye_scan(sets, [0.0])[0] == pytest.approx(0.1, abs=1e-9)


def test_eye_scan_and_width_end_to_end():
    offsets = np.arange(-50, 51, 5) * PS
    heights = eye_scan(_eye_sets(), offsets)
    assert eye_width_ui(offsets, heights, UI) == pytest.approx(1 - DELAY / UI, abs=1e-9)


def test_eye_scan_refuses_offset_beyond_data():
    with pytest.raises(MeasurementError, match="outside"):
        eye_scan(_eye_sets(), [-300 * PS])


@pytest.mark.parametrize("heights, width", [
    ([-1, 1, 2, 2, 1, -3], 0.375),
    ([-3, 1, 2, 2, 3, -1], 0.40),
])
def test_eye_width_interpolates_edges(heights, width):
    offsets = np.array([-20, -10, 0, 10, 20, 30]) * PS
    assert eye_width_ui(offsets, heights, 100 * PS) == pytest.approx(width)


def test_eye_width_keeps_run_around_zero():
    offsets = np.arange(-40, 41, 10) * PS
    heights = [1, 1, -1, 1, 2, 1, -1, 2, 2]
    assert eye_width_ui(offsets, heights, 100 * PS) == pytest.approx(0.30)


def test_eye_width_nearest_offset_not_zero():
    offsets = np.array([-25, -12, 3, 18]) * PS
    assert eye_width_ui(offsets, [-1, 1, 1, -3], 100 * PS) == pytest.approx((6.75 + 18.5) / 100)


def test_eye_width_closed_centre_and_open_ends():
    offsets = np.array([-20, -10, 0, 10, 20]) * PS
    assert eye_width_ui(offsets, [1, 2, -0.1, 2, 1], 100 * PS) == 0.0
    assert eye_width_ui(offsets, [1, 2, 3, 2, 1], 100 * PS) == pytest.approx(0.40)


def test_eye_width_refuses_unsorted_offsets():
    with pytest.raises(MeasurementError, match="increasing"):
        eye_width_ui(np.array([0, -10, 10]) * PS, [1, 1, 1], 100 * PS)


# ENERGY

def test_energy_constant_current():
    time = np.arange(0, 21) * 1e-9
    current = np.full(time.size, -2e-3)
    assert energy_pj_per_bit(time, current, 0.7, 5.5e-9, 15.5e-9, 120) == pytest.approx(14.0 / 120)


def test_energy_window_between_samples():
    time = np.arange(0, 11) * 1e-9
    current = -1e-3 * time / 10e-9
    assert energy_pj_per_bit(time, current, 0.7, 2.5e-9, 7.5e-9, 60) == pytest.approx(1.75 / 60)


def test_energy_refuses_negative_power():
    time = np.arange(0, 11) * 1e-9
    with pytest.raises(MeasurementError, match="not positive"):
        energy_pj_per_bit(time, np.full(time.size, 2e-3), 0.7, 1e-9, 9e-9, 96)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)])
def test_energy_refuses_window(start, stop):
    time = np.arange(0, 11) * 1e-9
    with pytest.raises(MeasurementError, match="window"):
        energy_pj_per_bit(time, np.full(time.size, -2e-3), 0.7, start, stop, 96)
