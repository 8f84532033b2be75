import math
from pathlib import Path

import numpy as np

WORD_BITS = 8
MIN_ROWS = 4
ALIGN_MIN_BITS = 32
ALIGN_MAX_ERROR_RATE = 0.25
RAIL_BAND = 0.2


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _waveform(time, wave, name="wave"):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape:
        raise MeasurementError(f"{name}: time and values must be 1-D of one length, got {time.shape} and {wave.shape}")
    if time.size < 2:
        raise MeasurementError(f"{name}: {time.size} points, need at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError(f"{name}: values not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time not strictly increasing")
    return time, wave


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise MeasurementError(f"{name}: bits must be 1-D, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError(f"{name}: bits must be 0 or 1")
    return bits.astype(int)


# WAVEFORM FILES

def read_wrdata(path, count):
    """Read the output of ngspice `wrdata` for `count` vectors.

    Returns (time, values) with values of shape [count, rows].
    """
    path = Path(path)
    if count < 1:
        raise MeasurementError(f"{path}: vector count must be at least 1, got {count}")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    # Bytes go straight to float(), so a stray non-ASCII byte is reported as a bad token with its line.
    columns = 2 * count
    rows = []
    previous_time = -math.inf
    with path.open("rb") as stream:
        for number, line in enumerate(stream, start=1):
            tokens = line.split()
            if not tokens:
                continue
            where = f"{path}:{number}"
            if len(tokens) != columns:
                raise MeasurementError(f"{where}: {len(tokens)} columns, expected {columns} for {count} vectors")
            try:
                row = [float(token) for token in tokens]
            except ValueError:
                text = line.decode("ascii", errors="replace").strip()
                raise MeasurementError(f"{where}: non-numeric token in {text!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise MeasurementError(f"{where}: value not finite")
            times = row[0::2]
            if any(other != times[0] for other in times[1:]):
                raise MeasurementError(f"{where}: time columns differ between vectors")
            if times[0] <= previous_time:
                raise MeasurementError(f"{where}: time {times[0]:.8e} does not increase")
            previous_time = times[0]
            rows.append(row)

    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} rows, need at least {MIN_ROWS}")
    table = np.array(rows)
    return table[:, 0], table[:, 1::2].T.copy()


# BIT STREAMS

def prbs7(count, state=0x7F):
    """PRBS-7 (x^7 + x^6 + 1) as 0/1 ints, from a nonzero 7-bit start state."""
    if not 0 < state <= 0x7F:
        raise MeasurementError(f"PRBS-7 start state must be a nonzero 7-bit value, got {state:#x}")
    if count < 0:
        raise MeasurementError(f"bit count must not be negative, got {count}")

    bits = np.empty(count, dtype=int)
    for index in range(count):
        # Fibonacci form: stages 7 and 6 are XORed, and the result is output and shifted in at stage 1
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def rising_crossings(time, wave, threshold):
    """Times where wave rises through threshold, interpolated linearly."""
    time, wave = _waveform(time, wave)
    index = np.flatnonzero((wave[:-1] < threshold) & (wave[1:] >= threshold))
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def capture_words(time, clock, data, threshold):
    """Sample the data columns (d0..d7) at each rising crossing of clock.

    Returns (words, instants), words being a [words, 8] array of 0/1.
    """
    time, clock = _waveform(time, clock, "clock")
    data = np.asarray(data, dtype=float)
    if data.shape != (WORD_BITS, time.size):
        raise MeasurementError(f"data must have shape ({WORD_BITS}, {time.size}), got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError("data: values not finite")
    if threshold <= 0:
        raise MeasurementError(f"threshold must be positive, got {threshold}")

    instants = rising_crossings(time, clock, threshold)
    if instants.size == 0:
        raise MeasurementError(f"clock never rises through {threshold} V")
    levels = np.array([np.interp(instants, time, column) for column in data]).T

    # rails at 0 and twice the threshold
    swing = 2.0 * threshold
    band = RAIL_BAND * swing
    high = np.abs(levels - swing) <= band
    low = np.abs(levels) <= band
    unclear = ~(high | low)
    if np.any(unclear):
        word, bit = np.argwhere(unclear)[0]
        raise MeasurementError(
            f"d{bit} is {levels[word, bit]:.3f} V at {instants[word] * 1e12:.1f} ps, "
            f"not within {band:.3f} V of 0 or {swing:.3f} V")
    return high.astype(int), instants


def serialize(words):
    """Bits in the order received: d0 first within each word, word after word."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS:
        raise MeasurementError(f"words must have shape [words, {WORD_BITS}], got {words.shape}")
    return _bits(words.reshape(-1), "words")


def compare_bits(sent, received, max_lag):
    """Align received with sent and count the errors.

    The convention is received[k] == sent[k + lag], so lag is the number of
    sent bits that precede the first received bit. The lag that leaves the
    fewest errors over every received bit is taken, and those errors are
    counted. Any other lag leaves about half the bits wrong, so a lag whose
    errors reach a quarter of the bits fails. Returns (lag, bits_compared,
    bit_errors).
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if max_lag < 0:
        raise MeasurementError(f"max_lag must not be negative, got {max_lag}")
    if received.size < ALIGN_MIN_BITS:
        raise MeasurementError(f"{received.size} bits received, need at least {ALIGN_MIN_BITS} to align")
    if sent.size < received.size + max_lag:
        raise MeasurementError(
            f"{sent.size} bits sent, need {received.size + max_lag} to cover every lag up to {max_lag}")

    errors = np.array([
        np.count_nonzero(received != sent[lag:lag + received.size]) for lag in range(max_lag + 1)])
    lag = int(np.argmin(errors))
    if errors[lag] >= ALIGN_MAX_ERROR_RATE * received.size:
        raise MeasurementError(
            f"no lag in 0..{max_lag} aligns the {received.size} bits received, "
            f"the best (lag {lag}) has {errors[lag]} errors")
    return lag, int(received.size), int(errors[lag])


# EYE

def sample_at(time, wave, instants):
    time, wave = _waveform(time, wave)
    instants = np.asarray(instants, dtype=float)
    outside = ~((instants >= time[0]) & (instants <= time[-1]))
    if np.any(outside):
        first = instants[outside].flat[0]
        raise MeasurementError(
            f"instant {first:.6e} s lies outside the data ({time[0]:.6e} to {time[-1]:.6e} s)")
    return np.interp(instants, time, wave)


def eye_height(values, bits):
    """Lowest one minus highest zero, negative when the eye is closed."""
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    if values.shape != bits.shape:
        raise MeasurementError(f"{values.size} values for {bits.size} bits")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError(f"eye needs both bit values, got {ones.size} ones and {zeros.size} zeros")
    return float(ones.min() - zeros.max())


def eye_peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return float(values.max() - values.min())


def eye_scan(sets, offsets):
    """Eye height at each offset (seconds): the smallest of the sets' own eyes.

    Each set is (time, wave, instants, bits), sampled at instants + offset. Each set is one
    half-rate path, read by its own slicer and trimmed against its own offset, so one path's
    offset never closes another's eye.
    """
    if len(sets) == 0:
        raise MeasurementError("no waveform sets to scan")
    for number, (_, _, instants, bits) in enumerate(sets):
        if np.shape(instants) != np.shape(bits):
            raise MeasurementError(f"set {number}: {np.size(instants)} instants for {np.size(bits)} bits")

    heights = []
    for offset in np.asarray(offsets, dtype=float):
        heights.append(min(eye_height(sample_at(time, wave, np.asarray(instants, dtype=float) + offset),
                                      np.asarray(set_bits))
                           for time, wave, instants, set_bits in sets))
    return np.array(heights)


def _zero_crossing(offsets, heights, first, second):
    slope = (offsets[second] - offsets[first]) / (heights[second] - heights[first])
    return offsets[first] - heights[first] * slope


def eye_width_ui(offsets, heights, ui):
    """Width in UI of the open run of offsets that holds the offset nearest 0.

    An eye still open at an end of the scan is cut there, so the result is then
    a lower bound and the scan must be widened to measure it.
    """
    offsets = np.asarray(offsets, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or heights.shape != offsets.shape:
        raise MeasurementError(f"{offsets.size} offsets for {heights.size} heights")
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets not strictly increasing")
    if ui <= 0:
        raise MeasurementError(f"UI must be positive, got {ui}")

    center = int(np.argmin(np.abs(offsets)))
    if heights[center] <= 0:
        return 0.0
    left = center
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = center
    while right < offsets.size - 1 and heights[right + 1] > 0:
        right += 1

    start = offsets[0] if left == 0 else _zero_crossing(offsets, heights, left - 1, left)
    stop = offsets[-1] if right == offsets.size - 1 else _zero_crossing(offsets, heights, right, right + 1)
    return float((stop - start) / ui)


# ENERGY

def energy_pj_per_bit(time, supply_current, vdd, start, stop, bits):
    """Supply energy over [start, stop] in pJ per bit.

    supply_current is the ngspice current of the vdd source.
    """
    time, current = _waveform(time, supply_current, "supply current")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6e} to {stop:.6e} s is empty or lies outside the data "
            f"({time[0]:.6e} to {time[-1]:.6e} s)")
    if bits <= 0:
        raise MeasurementError(f"bit count must be positive, got {bits}")
    if vdd <= 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))

    # ngspice counts a source's current flowing in at its positive node, so a supply that delivers power reads negative
    delivered = -np.interp(grid, time, current)
    charge = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(grid))
    energy = vdd * charge

    # A zero reading is refused too, because it means the source feeds nothing.
    if energy <= 0:
        raise MeasurementError(
            f"mean supply power is {energy / (stop - start) * 1e3:.4g} mW, not positive "
            f"(wrong source or sign)")
    return float(energy / bits * 1e12)
