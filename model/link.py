import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure, tables
from model.acdata import AcDataError, read_ac, same_sweep

UNIT_INTERVAL = 1 / 12e9
EDGE = 20e-12
BIT_VOLTS = 0.8          # open-circuit differential level of one bit: 1.6 Vppd behind 2 x 50 ohm
CODES = 16
SAMPLES_PER_UI = 64
WINDOW_UI = 256
CURSORS_BEFORE = 4
CURSORS_AFTER = 40
CAL_CODE = 15            # the code of the run with cal closed
PRBS_STATES = {"victim": 0x7F, "aggressor1": 0x35, "aggressor2": 0x4B}
AGGRESSORS = ("aggressor1", "aggressor2")

# HALF-EYE BUDGET, VOLTS
# Every term comes off half the eye at t*.
# The noise sigma comes from the front end's .noise run and the tap's settled share from the
# tap-loop run, both at the corner.
RESIDUAL_OFFSET = 10e-3
SLICER_SENSITIVITY = 5e-3
NOISE_SIGMAS = 7


class ModelError(ValueError):
    pass


# PULSE RESPONSE

def time_grid():
    step = UNIT_INTERVAL / SAMPLES_PER_UI
    count = SAMPLES_PER_UI * WINDOW_UI
    return step, count


def bit_spectrum(frequency):
    """One bit of BIT_VOLTS for one UI, with linear edges of EDGE: a rectangle convolved with a box."""
    shape = UNIT_INTERVAL * np.sinc(frequency * UNIT_INTERVAL) * np.exp(-1j * np.pi * frequency * UNIT_INTERVAL)
    edge = np.sinc(frequency * EDGE) * np.exp(-1j * np.pi * frequency * EDGE)
    return BIT_VOLTS * shape * edge


def on_grid(frequency, transfer, grid):
    """Interpolate magnitude and unwrapped phase; nothing above the last simulated frequency."""
    magnitude = np.interp(grid, frequency, np.abs(transfer), right=0.0)
    phase = np.interp(grid, frequency, np.unwrap(np.angle(transfer)))
    result = magnitude * np.exp(1j * phase)
    # Below the first point the transfer is taken as flat and real, since the AC coupling's
    # corner lies far below the band of a 127-bit run.
    low = grid < frequency[0]
    result[low] = np.abs(transfer[0]) * np.sign(transfer[0].real or 1.0)
    return result


def pulse_response(frequency, transfer):
    """Response to one bit starting at time zero, on a grid of SAMPLES_PER_UI points a UI."""
    step, count = time_grid()
    grid = np.fft.rfftfreq(count, step)
    spectrum = on_grid(frequency, transfer, grid) * bit_spectrum(grid)
    return np.arange(count) * step, np.fft.irfft(spectrum, count) / step


def shifted(pulse, index):
    """pulse[index] where index lies inside the window, zero elsewhere (before the bit or long after it)."""
    index = np.asarray(index)
    inside = (index >= 0) & (index < pulse.size)
    values = np.zeros(index.shape)
    values[inside] = pulse[index[inside]]
    return values


# TRANSMITTER

def pwl(bits, start_volts=0.0, delay=0.0):
    """Points of a differential PWL: zero until delay, each bit entered with an EDGE ramp from there."""
    points = [(0.0, start_volts)]
    level = start_volts
    for index, bit in enumerate(bits):
        target = BIT_VOLTS if bit else -BIT_VOLTS
        if target != level:
            points.append((delay + index * UNIT_INTERVAL, level))
            points.append((delay + index * UNIT_INTERVAL + EDGE, target))
            level = target
    return points


def pwl_source(name, plus, minus, points):
    """Each side carries half the differential open-circuit voltage."""
    lines = []
    for node, sign in ((plus, 0.5), (minus, -0.5)):
        pairs = " ".join(f"{time:.6e} {sign * volts:.6f}" for time, volts in points)
        lines.append(f"V{name}_{node} {node} 0 pwl({pairs})")
    return lines


def held_points(points, until):
    """Points with one value at each time, the later one kept, held flat from the last point to until."""
    held = []
    for time, volts in points:
        if held and time <= held[-1][0]:
            if time < held[-1][0]:
                raise ModelError(f"PWL time {time:.6e} s comes after {held[-1][0]:.6e} s")
            held[-1] = (time, volts)
            continue
        held.append((time, volts))
    if not held:
        raise ModelError("a PWL needs at least one point")
    held.append((max(until, held[-1][0]) + UNIT_INTERVAL, held[-1][1]))
    return held


def time_source(name, node, points, until, scale=1.0):
    """A B source that follows the points as a function of time, held flat to until and beyond.

    ngspice sets no breakpoint for it, where a PWL or pulse source cuts the time step to a small
    share of the interval at every corner. ngspice extends a B source's pwl with its last slope,
    so the last segment is made flat.
    """
    pairs = ", ".join(f"{time:.6e}, {scale * volts:.6f}" for time, volts in held_points(points, until))
    return f"B{name} {node} 0 V = pwl(time, {pairs})"


def time_source_pair(name, plus, minus, points, until):
    """Each side carries half the differential open-circuit voltage, as pwl_source."""
    return [time_source(f"{name}_{node}", node, points, until, sign) for node, sign in ((plus, 0.5), (minus, -0.5))]


def clock_points(high, delay, edge, width, period, until):
    """Corners of a pulse train from 0 to high, first rising at delay, through until."""
    points = [(0.0, 0.0)]
    start = delay
    while start <= until:
        points += [(start, 0.0), (start + edge, high), (start + edge + width, high), (start + 2 * edge + width, 0.0)]
        start += period
    return points


# LANE AC RUNS

@dataclass
class Pulses:
    time: np.ndarray
    victim: np.ndarray        # [code, sample] at the summer output
    aggressors: np.ndarray    # [aggressor, code, sample] at the victim's summer output
    cal: np.ndarray | None    # victim at CAL_CODE with cal closed


def ac_file(folder, name):
    return Path(folder) / f"lane_ac_{name}.txt"


def load_pulses(folder, cal=True):
    """Pulses at the summer output of every code, from the lane's AC runs.

    Each victim file holds the summer output and the pad voltage per volt of source. An
    aggressor's run gives its voltage on the victim's pads, which reaches the summer through
    each code's own front end, the ratio of summer output to pads in the victim's run. The run
    with cal closed is read when cal is set.
    """
    victims = [read_ac(ac_file(folder, f"victim_{code}"), count=2) for code in range(CODES)]
    frequency = victims[0][0]
    for code, (other, _) in enumerate(victims):
        same_sweep(frequency, other, ac_file(folder, f"victim_{code}"))
    victim = []
    aggressors = np.zeros((len(AGGRESSORS), CODES, time_grid()[1]))
    crosstalk = []
    for name in AGGRESSORS:
        path = ac_file(folder, name)
        other, (_, pads) = read_ac(path, count=2)
        same_sweep(frequency, other, path)
        crosstalk.append(pads)
    for code, (_, (summer, pads)) in enumerate(victims):
        if np.any(pads == 0):
            raise ModelError(f"{ac_file(folder, f'victim_{code}')}: zero voltage on the pads")
        time, pulse = pulse_response(frequency, summer)
        victim.append(pulse)
        for number, pads_aggressor in enumerate(crosstalk):
            aggressors[number, code] = pulse_response(frequency, summer / pads * pads_aggressor)[1]
    closed = None
    if cal:
        path = ac_file(folder, f"cal_{CAL_CODE}")
        other, (cal_summer, _) = read_ac(path, count=2)
        same_sweep(frequency, other, path)
        closed = pulse_response(frequency, cal_summer)[1]
    return Pulses(time, np.array(victim), aggressors, closed)


# PEAK DISTORTION

def cursor_offsets():
    return np.arange(-CURSORS_BEFORE, CURSORS_AFTER + 1)


def cursors(pulse, start):
    """Samples one UI apart around index start: h[-CURSORS_BEFORE] to h[CURSORS_AFTER]."""
    offsets = cursor_offsets()
    return offsets, shifted(pulse, start + offsets * SAMPLES_PER_UI)


def phase_sums(pulse):
    """Sum of cursor magnitudes at each of the SAMPLES_PER_UI phases of one UI."""
    whole = pulse[: (pulse.size // SAMPLES_PER_UI) * SAMPLES_PER_UI].reshape(-1, SAMPLES_PER_UI)
    return np.sum(np.abs(whole), axis=0)


def worst_phase(pulse):
    """The phase, in samples, at which an aggressor with free timing does the most harm."""
    return int(np.argmax(phase_sums(pulse)))


def worst_crosstalk(pulse):
    """The aggressor at its worst alignment: the largest sum of cursor magnitudes over all phases."""
    return float(phase_sums(pulse)[worst_phase(pulse)])


def aggressor_cursors(pulse):
    """Cursors at the worst phase, c[0] being the largest in magnitude."""
    phase = worst_phase(pulse)
    column = pulse[phase::SAMPLES_PER_UI]
    peak = phase + SAMPLES_PER_UI * int(np.argmax(np.abs(column)))
    return cursors(pulse, peak)[1]


def nearest_code(table, value):
    """The code whose table entry lies nearest value; the lower code on a tie."""
    return int(np.argmin(np.abs(np.asarray(table) - value)))


def half_eye(values, tap_volts, crosstalk):
    """Peak-distortion half eye: main cursor less every other cursor, the tap's residual and crosstalk.

    values are h[-CURSORS_BEFORE] to h[CURSORS_AFTER]; the tap subtracts tap_volts from h1.
    """
    offsets = cursor_offsets()
    main = values[offsets == 0][0]
    first = values[offsets == 1][0]
    others = np.sum(np.abs(values[(offsets != 0) & (offsets != 1)]))
    return main - others - abs(first - tap_volts) - crosstalk


def best_instant(pulse, tap_table, crosstalk):
    """The sample near the main cursor that leaves the widest peak-distortion eye with the tap quantised."""
    peak = int(np.argmax(pulse))
    best = None
    for start in range(max(peak - SAMPLES_PER_UI // 2, 0), min(peak + SAMPLES_PER_UI // 2, pulse.size)):
        offsets, values = cursors(pulse, start)
        first = values[offsets == 1][0]
        code = nearest_code(tap_table, first)
        half = half_eye(values, tap_table[code], crosstalk)
        if best is None or half > best["half_eye"]:
            best = {"index": start, "main": values[offsets == 0][0], "first": first, "tap": code,
                    "half_eye": half}
    return best


def search(pulses, tap_table):
    """Every boost code at its own best instant; the code with the widest eye wins."""
    table = []
    for code in range(CODES):
        crosstalk = sum(worst_crosstalk(pulses.aggressors[number, code]) for number in range(len(AGGRESSORS)))
        best = best_instant(pulses.victim[code], tap_table, crosstalk)
        best |= {"code": code, "crosstalk": crosstalk, "instant": pulses.time[best["index"]]}
        table.append(best)
    return max(table, key=lambda row: row["half_eye"]), table


# LARGE SIGNAL
# The front end limits like a differential pair, v = V_L tanh(x / V_L), where x is the small-signal
# summer output at t* of the victim and the aggressors together. The tap is summed after it.

def limited(values, limit):
    """The large-signal output for small-signal values; a limit of None leaves them as they are."""
    values = np.asarray(values, dtype=float)
    if limit is None:
        return values
    if not 0 < limit < np.inf:
        raise ModelError(f"the front end's limit must be a positive voltage, not {limit}")
    return limit * np.tanh(values / limit)


def worst_ones(values, crosstalk, limit):
    """The lowest one after a one and after a zero, before the tap: V(h0 + h1 - R) and V(h0 - h1 - R).

    R is every cursor's magnitude but h0's and h1's, plus the crosstalk.
    """
    offsets = cursor_offsets()
    main = values[offsets == 0][0]
    first = values[offsets == 1][0]
    rest = np.sum(np.abs(values[(offsets != 0) & (offsets != 1)])) + crosstalk
    return float(limited(main + first - rest, limit)), float(limited(main - first - rest, limit))


def limited_first(values, crosstalk, limit):
    """h1 as the tap meets it at the summer: half the difference between the two worst ones."""
    after_one, after_zero = worst_ones(values, crosstalk, limit)
    return (after_one - after_zero) / 2


def limited_half_eye(values, tap_volts, crosstalk, limit):
    """Peak-distortion half eye with the limit: the lower of V(h0 + h1 - R) - w and V(h0 - h1 - R) + w.

    With no limit this is half_eye.
    """
    after_one, after_zero = worst_ones(values, crosstalk, limit)
    return min(after_one - tap_volts, after_zero + tap_volts)


# MARGIN

def check_budget_inputs(noise_sigma, tap_settled):
    if not 0 < noise_sigma < 0.1:
        raise ModelError(f"a noise sigma of {noise_sigma} V is not a front end's noise")
    if not 0 < tap_settled < 2:
        raise ModelError(f"a settled share of {tap_settled} is not a tap step's")


def budget(first_post_cursor, noise_sigma, tap_settled):
    """The half-eye budget at t*: offset, sensitivity, unsettled tap and noise.

    The tap's swing is 2 h1, and whatever share of it is not settled at t*, short or over, is
    taken off.
    """
    check_budget_inputs(noise_sigma, tap_settled)
    return (RESIDUAL_OFFSET + SLICER_SENSITIVITY + abs(1 - tap_settled) * 2 * abs(first_post_cursor)
            + NOISE_SIGMAS * noise_sigma)


def margin(half, first_post_cursor, noise_sigma, tap_settled):
    """Vertical margin: what is left of half the eye once every budget term is taken off it."""
    return half - budget(first_post_cursor, noise_sigma, tap_settled)


# THE LANE'S OWN BITS

def victim_samples(pulse, index, bits, tap_volts):
    """Summer output at each bit's instant for a victim pattern, the tap cancelling the bit before.

    Bit n starts at n UI, and the sample of bit n lies at index + n * SAMPLES_PER_UI.
    """
    symbols = 2 * np.asarray(bits) - 1
    count = symbols.size
    lag = np.arange(count)[:, None] - np.arange(count)[None, :]
    values = shifted(pulse, index + lag * SAMPLES_PER_UI) @ symbols
    return values - tap_samples(bits, tap_volts)


def tap_samples(bits, tap_volts):
    """The tap's share of the summer output at each bit: tap_volts times the bit before, as +1 or -1."""
    symbols = 2 * np.asarray(bits) - 1
    return tap_volts * np.concatenate(([0], symbols[:-1]))


def aggressor_samples(pulse, index, bits, delay):
    """An aggressor's share of the summer output at each victim instant, its bits delayed by delay."""
    symbols = 2 * np.asarray(bits) - 1
    count = symbols.size
    lag = np.arange(count)[:, None] - np.arange(count)[None, :]
    times = (index + lag * SAMPLES_PER_UI) * (UNIT_INTERVAL / SAMPLES_PER_UI) - delay
    positions = times / (UNIT_INTERVAL / SAMPLES_PER_UI)
    below = np.floor(positions).astype(int)
    fraction = positions - below
    values = (1 - fraction) * shifted(pulse, below) + fraction * shifted(pulse, below + 1)
    return values @ symbols


def lane_bits(count):
    return {lane: measure.prbs7(count, state) for lane, state in PRBS_STATES.items()}


def compared(lead, count):
    """Bit indices the lane bench compares and reads its eye on."""
    return np.arange(lead, lead + count)


def eye_height(values, bits, indices):
    return measure.eye_height(values[indices], np.asarray(bits)[indices])


def worst_delays(victim, aggressors, bits, indices, tap, limit):
    """The pair of aggressor delays, one row of candidates each, that closes the eye most.

    victim holds the victim's small-signal summer output at every bit and tap the tap's share;
    aggressors[k] is a [delay, bit] array of aggressor k's share at each candidate delay. The
    front end limits victim and aggressors together. Returns the delay indices and the eye
    there; the lowest delays win a tie.
    """
    first, second = aggressors
    ones = np.asarray(bits)[indices] == 1
    total = limited(victim[indices][None, None, :] + first[:, None, indices] + second[None, :, indices], limit)
    total = total - np.asarray(tap)[indices]
    heights = total[:, :, ones].min(axis=2) - total[:, :, ~ones].max(axis=2)
    worst = np.unravel_index(int(np.argmin(heights)), heights.shape)
    return (int(worst[0]), int(worst[1])), float(heights[worst])


def candidate_delays():
    return np.arange(SAMPLES_PER_UI) * UNIT_INTERVAL / SAMPLES_PER_UI


def instant_index(pulses, instant):
    index = int(round(instant / (UNIT_INTERVAL / SAMPLES_PER_UI)))
    if not 0 <= index < pulses.time.size:
        raise ModelError(f"instant {instant * 1e12:.1f} ps lies outside the pulse window")
    return index


# THE MODEL BENCH

def trim_code(trim, target):
    """Signed trim whose voltage lies nearest target."""
    return nearest_code(trim, target) - tables.TRIM_RANGE


def settled_samples(pulse, index, tap_volts):
    """Summer output over one PRBS-7 period of the victim, after a period that fills the channel."""
    bits = measure.prbs7(2 * 127, PRBS_STATES["victim"])
    values = victim_samples(pulse, index, bits, tap_volts)
    return values[127:], bits[127:]


def harness_table(folder, tap_path, steps_path, corner, noise_sigma, tap_settled):
    """Search the codes, work out the margin and assemble the harness's table."""
    check_budget_inputs(noise_sigma, tap_settled)
    pulses = load_pulses(folder)
    tap = tables.tap_weights(tap_path)
    level_points, trim_points = tables.read_slicer_steps(steps_path)
    level = tables.level_table(level_points)
    trims = {slicer: tables.trim_table(trim_points[slicer], slicer) for slicer in tables.SLICERS}

    best, rows = search(pulses, tap)
    code, index = best["code"], best["index"]
    cal_peak = np.max(np.abs(pulses.victim[CAL_CODE]))
    cal_leak = float(np.max(np.abs(pulses.cal)) / cal_peak)
    if not 0 <= cal_leak <= 1:
        raise ModelError(f"with cal closed the summer sees {cal_leak:.3g} of its signal, more than all of it")

    # Calibration trims each slicer to toggle evenly on no signal, the error slicer at level 0;
    # the level loop then settles on the median of the sampled ones.
    trim_error = trim_code(trims["error"], level[0])
    values, bits = settled_samples(pulses.victim[code], index, tap[best["tap"]])
    ones_median = float(np.median(values[bits == 1]))
    threshold = level - trims["error"][trim_error + tables.TRIM_RANGE]

    table = {"corner": corner, "ui": UNIT_INTERVAL, "cursors_before": CURSORS_BEFORE,
             "cursors_after": CURSORS_AFTER,
             "victim": np.array([cursors(pulses.victim[other], index)[1] for other in range(CODES)]),
             "tap": tap, "level": level, "trim": trims,
             "offset": {slicer: np.zeros(CODES) for slicer in tables.SLICERS},
             **tables.PLACEHOLDERS, "noise_mv": 1e3 * noise_sigma, "tap_settled": tap_settled,
             "cal_leak": cal_leak}
    for number, name in enumerate(AGGRESSORS):
        table[name] = np.array([aggressor_cursors(pulses.aggressors[number, other]) for other in range(CODES)])

    figures = {"instant_ps": pulses.time[index] * 1e12, "search_boost_code": code,
               "search_tap_code": best["tap"], "search_level_code": nearest_code(threshold, ones_median),
               "search_trim_even": trim_code(trims["even"], 0.0), "search_trim_odd": trim_code(trims["odd"], 0.0),
               "search_trim_error": trim_error}
    figures |= {"main_cursor_mv": 1e3 * best["main"], "first_post_cursor_mv": 1e3 * best["first"],
                "crosstalk_mv": 1e3 * best["crosstalk"], "ones_median_mv": 1e3 * ones_median,
                "ac_pd_eye_mv": 2e3 * best["half_eye"],
                "ac_pd_budget_mv": 1e3 * budget(best["first"], noise_sigma, tap_settled),
                "ac_pd_margin_mv": 1e3 * margin(best["half_eye"], best["first"], noise_sigma, tap_settled),
                "noise_mv": 1e3 * noise_sigma, "budget_tap_settled": tap_settled, "cal_leak": cal_leak,
                "tap_full_scale_mv": 1e3 * tap[-1]}
    return table, figures, rows


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}" if name.endswith(("_mv", "_ps")) else f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.link")
    verbs = parser.add_subparsers(dest="verb", required=True)
    table = verbs.add_parser("table", help="search the codes, print the margin and write the harness's table")
    table.add_argument("folder", help="run folder holding the lane's AC runs")
    table.add_argument("--tap", required=True, help="tap_step.txt of the tap-step run")
    table.add_argument("--steps", required=True, help="slicer_steps.txt of the slicer runs")
    table.add_argument("--corner", required=True)
    table.add_argument("--out", required=True, help="table to write")
    table.add_argument("--noise-mv", type=float, required=True, help="rms noise at the summer output, mV")
    table.add_argument("--tap-settled", type=float, required=True, help="share of the tap step settled at t*")
    arguments = parser.parse_args(argv)
    try:
        harness, figures, rows = harness_table(arguments.folder, arguments.tap, arguments.steps, arguments.corner,
                                               arguments.noise_mv * 1e-3, arguments.tap_settled)
        tables.write(arguments.out, harness, comments=[
            f"Written by model/link.py from the lane AC, tap-step and slicer-step runs in {arguments.folder}",
            f"at corner {arguments.corner}; victim cursors at t* = {figures['instant_ps']:.2f} ps, "
            "aggressors at their worst alignment"])
    except (ModelError, AcDataError, tables.TableError, measure.MeasurementError, OSError) as error:
        print(f"model.link: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"code {row['code']}: pd eye {2e3 * row['half_eye']:.2f} mV at {row['instant'] * 1e12:.2f} ps",
              file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
