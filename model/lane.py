import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import measure

UNIT_INTERVAL = 1 / 12e9
EDGE = 20e-12
BIT_VOLTS = 0.8          # open-circuit differential level of one bit: 1.6 Vppd behind 2 x 50 ohm
CODES = 16
TAP_CODES = 64
SAMPLES_PER_UI = 64
WINDOW_UI = 256
CURSORS_AFTER = 40       # post-cursors summed into the peak distortion
CURSORS_BEFORE = 4
PRBS_STATES = {"victim": 0x7F, "aggressor1": 0x35, "aggressor2": 0x4B}


class ModelError(ValueError):
    pass


# AC DATA

def read_ac(path, vectors=1):
    """ngspice wrdata of complex vectors: frequency, real and imaginary part for each."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 * vectors:
            raise ModelError(f"{path}:{number}: {len(words)} columns, expected {3 * vectors}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 20:
        raise ModelError(f"{path}: {len(rows)} frequency points, too few")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequency does not increase")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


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
    step, count = time_grid()
    grid = np.fft.rfftfreq(count, step)
    spectrum = on_grid(frequency, transfer, grid) * bit_spectrum(grid)
    return np.arange(count) * step, np.fft.irfft(spectrum, count) / step


# PEAK DISTORTION

def cursors(pulse, start):
    """Samples one UI apart from index start, before and after."""
    offsets = np.arange(-CURSORS_BEFORE, CURSORS_AFTER + 1)
    index = start + offsets * SAMPLES_PER_UI
    inside = (index >= 0) & (index < pulse.size)
    values = np.zeros(offsets.size)
    values[inside] = pulse[index[inside]]
    return offsets, values


def worst_crosstalk(pulse):
    """The aggressor at its worst alignment: the largest sum of cursor magnitudes over all phases."""
    whole = pulse[: (pulse.size // SAMPLES_PER_UI) * SAMPLES_PER_UI].reshape(-1, SAMPLES_PER_UI)
    return float(np.max(np.sum(np.abs(whole), axis=0)))


def tap_code(first_post_cursor, tap_step):
    if tap_step <= 0:
        raise ModelError(f"tap step {tap_step} V is not positive")
    return int(np.clip(round(first_post_cursor / tap_step), 0, TAP_CODES - 1))


def best_instant(pulse, tap_step, crosstalk):
    """The sample of the main cursor that leaves the widest peak-distortion eye with the tap quantised."""
    peak = int(np.argmax(pulse))
    best = None
    for start in range(max(peak - SAMPLES_PER_UI // 2, 0), min(peak + SAMPLES_PER_UI // 2, pulse.size)):
        offsets, values = cursors(pulse, start)
        main = values[offsets == 0][0]
        first = values[offsets == 1][0]
        code = tap_code(first, tap_step)
        residual = abs(first - code * tap_step)
        others = np.sum(np.abs(values[(offsets != 0) & (offsets != 1)]))
        half = main - others - residual - crosstalk
        if best is None or half > best["half_eye"]:
            best = {"index": start, "main": main, "first": first, "tap": code, "half_eye": half}
    return best


def aggressor_at_summer(front_end, frequency, path):
    """An aggressor's transfer to the summer output: its voltage on the victim's pads times the front end."""
    frequency_x, (summer, pads) = read_ac(path, 2)
    if frequency_x.shape != frequency.shape or not np.allclose(frequency_x, frequency, rtol=1e-6, atol=0):
        raise ModelError(f"{path}: frequencies differ from the victim's run")
    return front_end * pads


def search(folder, tap_step):
    """Every boost code: its pulse at the summer output, the tap that cancels h1 and the worst eye."""
    table = []
    for code in range(CODES):
        frequency, (victim, pads) = read_ac(Path(folder, f"lane_ac_victim_{code}.txt"), 2)
        front_end = victim / pads
        crosstalk = 0.0
        for aggressor in ("aggressor1", "aggressor2"):
            path = aggressor_at_summer(front_end, frequency, Path(folder, f"lane_ac_{aggressor}.txt"))
            crosstalk += worst_crosstalk(pulse_response(frequency, path)[1])
        time, pulse = pulse_response(frequency, victim)
        best = best_instant(pulse, tap_step, crosstalk)
        best |= {"code": code, "crosstalk": crosstalk, "instant": time[best["index"]]}
        table.append(best)
    return max(table, key=lambda row: row["half_eye"]), table


# LANE STIMULUS

def pwl(bits, start_volts=0.0):
    """Points of a differential PWL: zero through the operating point, each bit entered with an EDGE ramp."""
    points = [(0.0, start_volts)]
    level = start_volts
    for index, bit in enumerate(bits):
        target = BIT_VOLTS if bit else -BIT_VOLTS
        if target != level:
            points.append((index * UNIT_INTERVAL, level))
            points.append((index * UNIT_INTERVAL + EDGE, target))
            level = target
    return points


def pwl_source(name, plus, minus, points):
    """Each side carries half the differential open-circuit voltage."""
    lines = []
    for node, sign in ((plus, 0.5), (minus, -0.5)):
        pairs = " ".join(f"{time:.6e} {sign * volts:.6f}" for time, volts in points)
        lines.append(f"V{name}_{node} {node} 0 pwl({pairs})")
    return lines


def clock_delay(instant, sample_delay):
    """Delay of the first rising edge of cki so that the even slicer samples at instant, modulo two UI."""
    period = 2 * UNIT_INTERVAL
    return (instant - sample_delay) % period


def write_sources(path, bits, instant, sample_delay, vdd, edge=15e-12):
    period = 2 * UNIT_INTERVAL
    delay = clock_delay(instant, sample_delay) - edge / 2
    if delay < 0:
        delay += period
    width = period / 2 - edge
    lines = []
    for lane, plus, minus in (("victim", "txvp", "txvn"), ("aggressor1", "txa1p", "txa1n"), ("aggressor2", "txa2p", "txa2n")):
        pattern = measure.prbs7(bits, PRBS_STATES[lane])
        lines += pwl_source(lane, plus, minus, pwl(pattern))
    lines.append(f"Vcki ckis 0 pulse(0 {vdd} {delay:.6e} {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})")
    # ckbi starts low and rises as cki first falls, so no StrongARM evaluates through the operating point.
    lines.append(f"Vckbi ckbis 0 pulse(0 {vdd} {delay + period / 2:.6e} {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})")
    Path(path).write_text("\n".join(lines) + "\n")
    return delay



# BLOCK RUNS

def tap_step(path):
    """Tap weight of one code from the summer's output at codes 63 and 32, each with both feedback signs."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value, got {line.strip()!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    missing = {"full_high", "full_low", "half_high", "half_low"} - set(values)
    if missing:
        raise ModelError(f"{path}: no {', '.join(sorted(missing))}")
    full = (values["full_low"] - values["full_high"]) / 2
    half = (values["half_low"] - values["half_high"]) / 2
    if full <= 0 or half <= 0:
        raise ModelError(f"{path}: the tap adds to the eye instead of cancelling h1 (weights {full:.4g} V, {half:.4g} V)")
    return full / (TAP_CODES - 1), full, half


def decision(path, at):
    """The even slicer's SR latch at time at: 1, 0, or an error when it sits between the rails."""
    time, (summer, latch) = measure.read_wrdata(path, 2)
    value = measure.sample_at(time, latch, np.array([at]))[0]
    supply = np.max(np.abs(latch))
    if abs(value) < 0.5 * supply:
        raise ModelError(f"{path}: the latch reads {value:.3f} V at {at * 1e12:.1f} ps, no decision")
    return int(value > 0)


def falling_crossing(path, after):
    """First time after `after` at which the summer output crosses zero going down."""
    time, (summer, latch) = measure.read_wrdata(path, 2)
    late = time >= after
    time, summer = time[late], summer[late]
    below = np.nonzero((summer[:-1] > 0) & (summer[1:] <= 0))[0]
    if below.size == 0:
        raise ModelError(f"{path}: the summer output never crosses zero after {after * 1e12:.1f} ps")
    k = below[0]
    return time[k] + (time[k + 1] - time[k]) * summer[k] / (summer[k] - summer[k + 1])


def tap_loop_delay(path, after, vdd_fraction=0.5, settled=0.9):
    """From the odd clock's first rising edge after `after` to 90% of the even summer's tap step."""
    time, (summer, latch, clock) = measure.read_wrdata(path, 3)
    edges = measure.rising_crossings(time, clock, vdd_fraction * np.max(clock))
    edges = edges[edges > after]
    if edges.size == 0:
        raise ModelError(f"{path}: no rising edge of the odd clock after {after * 1e12:.1f} ps")
    edge = edges[0]
    end = edge + UNIT_INTERVAL * 1.8
    if end > time[-1]:
        raise ModelError(f"{path}: the run ends {1e12 * (end - time[-1]):.1f} ps too early")
    before, final = measure.sample_at(time, summer, np.array([edge, end]))
    latch_before, latch_after = measure.sample_at(time, latch, np.array([edge, end]))
    if np.sign(latch_before) == np.sign(latch_after):
        raise ModelError(f"{path}: the odd slicer did not flip at the edge at {edge * 1e12:.1f} ps")
    step = final - before
    late = (time > edge) & (time <= end)
    moved = np.nonzero(np.abs(summer[late] - before) >= settled * abs(step))[0]
    if moved.size == 0:
        raise ModelError(f"{path}: the summer output never reaches {settled:.0%} of its step")
    return time[late][moved[0]] - edge, step


# LANE FIGURES

LANE_VECTORS = ["sep", "sen", "sop", "son", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7",
                "clk_1g5", "err", "supply", "padp", "padn", "qe", "qo"]


def lane_figures(path, bits, lead, compared, instant, vdd):
    time, columns = measure.read_wrdata(path, len(LANE_VECTORS))
    wave = dict(zip(LANE_VECTORS, columns))
    sent = measure.prbs7(bits, PRBS_STATES["victim"])
    figures = {"ctle_input_t0_mv": 1e3 * (wave["padp"][0] - wave["padn"][0])}

    # Words taken after the lead-in and the demux latency are compared.
    first_compared = instant + (lead + 16) * UNIT_INTERVAL
    late = time > first_compared
    data = np.array([wave[f"d{k}"][late] for k in range(8)])
    words, captures = measure.capture_words(time[late], wave["clk_1g5"][late], data, vdd / 2)
    kept = words
    # The first ALIGN_BITS received bits find the latency; the ones after them are compared.
    wanted = compared + measure.ALIGN_BITS
    received = measure.serialize(kept)[:wanted]
    if received.size < wanted:
        raise ModelError(f"{path}: only {received.size} bits captured after the lead-in, {wanted} wanted")
    lag, count, errors = measure.compare_bits(sent, received, bits - wanted)
    figures |= {"bits_compared": count, "bit_errors": errors, "latency_bits": lag}

    # Eye at the summer outputs, each half-rate summer on its own bits.
    index = np.arange(lead, lead + compared + measure.ALIGN_BITS)
    sets = []
    for parity, plus, minus in ((0, "sep", "sen"), (1, "sop", "son")):
        mine = index[index % 2 == parity]
        sets.append((time, wave[plus] - wave[minus], instant + mine * UNIT_INTERVAL, sent[mine]))
    offsets = np.arange(-0.5, 0.5 + 1e-9, 1 / SAMPLES_PER_UI) * UNIT_INTERVAL
    heights = measure.eye_scan(sets, offsets)
    figures["eye_height_mv"] = 1e3 * float(np.interp(0.0, offsets, heights))
    figures["eye_width_ui"] = measure.eye_width_ui(offsets, heights, UNIT_INTERVAL)

    start = lead * UNIT_INTERVAL
    stop = (lead + compared) * UNIT_INTERVAL
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(time, wave["supply"], vdd, start, stop, compared)
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.lane")
    verbs = parser.add_subparsers(dest="verb", required=True)
    found = verbs.add_parser("search", help="pick the boost, tap and sampling instant from the lane's AC runs")
    found.add_argument("folder")
    found.add_argument("--tap-step", type=float, required=True, help="tap weight of one code at the summer output, V")
    sources = verbs.add_parser("sources", help="write the transmitters and clocks of the lane deck")
    sources.add_argument("path")
    sources.add_argument("--bits", type=int, required=True)
    sources.add_argument("--instant", type=float, required=True)
    sources.add_argument("--sample-delay", type=float, required=True)
    sources.add_argument("--vdd", type=float, required=True)
    tap = verbs.add_parser("tap", help="tap weight of one code from the tap-step run")
    tap.add_argument("path")
    latch = verbs.add_parser("decision", help="the even slicer's decision in a clock-to-sample run")
    latch.add_argument("path")
    latch.add_argument("--at", type=float, required=True, help="seconds")
    crossing = verbs.add_parser("crossing", help="when the summer output crosses zero in a clock-to-sample run")
    crossing.add_argument("path")
    crossing.add_argument("--after", type=float, required=True, help="seconds")
    loop = verbs.add_parser("tap-loop", help="delay of the direct tap loop from the odd clock edge")
    loop.add_argument("path")
    loop.add_argument("--after", type=float, required=True, help="seconds")
    lane = verbs.add_parser("measure", help="bits, eye and energy of a lane run")
    lane.add_argument("path")
    lane.add_argument("--bits", type=int, required=True)
    lane.add_argument("--lead", type=int, required=True)
    lane.add_argument("--compared", type=int, required=True)
    lane.add_argument("--instant", type=float, required=True, help="ps")
    lane.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.verb == "search":
            best, table = search(arguments.folder, arguments.tap_step)
            for row in table:
                print(f"pd_eye_code{row['code']}_mv = {2e3 * row['half_eye']:.2f}", file=sys.stderr)
            print(f"boost_code = {best['code']}")
            print(f"tap_code = {best['tap']}")
            print(f"instant_ps = {best['instant'] * 1e12:.3f}")
            print(f"main_cursor_mv = {best['main'] * 1e3:.2f}")
            print(f"first_post_cursor_mv = {best['first'] * 1e3:.2f}")
            print(f"crosstalk_mv = {best['crosstalk'] * 1e3:.2f}")
            print(f"pd_eye_mv = {2e3 * best['half_eye']:.2f}")
            print("level_code = 0")
        elif arguments.verb == "tap":
            step, full, half = tap_step(arguments.path)
            print(f"tap_step_v = {step:.6e}")
            print(f"tap_full_scale_mv = {full * 1e3:.2f}")
            print(f"tap_half_scale_mv = {half * 1e3:.2f}")
        elif arguments.verb == "decision":
            print(f"decision = {decision(arguments.path, arguments.at)}")
        elif arguments.verb == "crossing":
            print(f"crossing_ps = {falling_crossing(arguments.path, arguments.after) * 1e12:.3f}")
        elif arguments.verb == "tap-loop":
            delay, step = tap_loop_delay(arguments.path, arguments.after)
            print(f"tap_loop_delay_ps = {delay * 1e12:.2f}")
            print(f"tap_loop_step_mv = {step * 1e3:.2f}")
        elif arguments.verb == "measure":
            figures = lane_figures(arguments.path, arguments.bits, arguments.lead, arguments.compared,
                                   arguments.instant * 1e-12, arguments.vdd)
            # The eye plot reads the run back from this record.
            record = vars(arguments) | {"figures": {name: float(value) for name, value in figures.items()}}
            Path(arguments.path).with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
            for name, value in figures.items():
                print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        else:
            delay = write_sources(arguments.path, arguments.bits, arguments.instant * 1e-12,
                                  arguments.sample_delay * 1e-12, arguments.vdd)
            print(f"clock_delay_ps = {delay * 1e12:.3f}")
    except (ModelError, measure.MeasurementError, OSError) as error:
        print(f"model.lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
