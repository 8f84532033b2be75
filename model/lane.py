import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import link, measure, pulse, tables
from model.acdata import AcDataError
from model.link import (PRBS_STATES, SAMPLES_PER_UI, UNIT_INTERVAL, ModelError, clock_points, pwl,
                        time_source, time_source_pair)

AGGRESSOR_NODES = {"aggressor1": ("txa1p", "txa1n"), "aggressor2": ("txa2p", "txa2n")}


# LANE STIMULUS

def clock_delay(instant, sample_delay):
    """Delay of the first rising edge of cki so that the even slicer samples at instant, modulo two UI."""
    period = 2 * UNIT_INTERVAL
    return (instant - sample_delay) % period


def write_sources(path, bits, instant, sample_delay, vdd, edge=15e-12, aggressor_delays=(0.0, 0.0)):
    """Transmitters and clocks of the lane deck; each aggressor starts its pattern at its own delay."""
    period = 2 * UNIT_INTERVAL
    delay = clock_delay(instant, sample_delay) - edge / 2
    if delay < 0:
        delay += period
    width = period / 2 - edge
    for late in aggressor_delays:
        if not 0 <= late < UNIT_INTERVAL:
            raise ModelError(f"aggressor delay {late * 1e12:.2f} ps lies outside one UI")
    until = bits * UNIT_INTERVAL
    lines = time_source_pair("victim", "txvp", "txvn", pwl(measure.prbs7(bits, PRBS_STATES["victim"])), until)
    for (lane, (plus, minus)), late in zip(AGGRESSOR_NODES.items(), aggressor_delays):
        pattern = measure.prbs7(bits, PRBS_STATES[lane])
        lines += time_source_pair(lane, plus, minus, pwl(pattern, delay=late), until)
    lines.append(time_source("cki", "ckis", clock_points(vdd, delay, edge, width, period, until), until))
    # ckbi starts low and rises as cki first falls, so no StrongARM evaluates through the operating point.
    lines.append(time_source("ckbi", "ckbis", clock_points(vdd, delay + period / 2, edge, width, period, until), until))
    Path(path).write_text("\n".join(lines) + "\n")
    return delay


# BLOCK RUNS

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


# The replay's first words hold the logic's reset state: wurrel_replay puts the first capture
# 56 bits into its output, behind one word and three bytes of it.
REPLAY_FILLER_BITS = 56


def lane_captures(path, lead, instant, vdd):
    """d7..d0 and err at each rising edge of clk_1g5 after the lead-in and the demux latency."""
    time, columns = measure.read_wrdata(path, len(LANE_VECTORS))
    wave = dict(zip(LANE_VECTORS, columns))
    late = time > instant + (lead + 16) * UNIT_INTERVAL
    data = np.array([wave[f"d{k}"][late] for k in range(8)] + [wave["err"][late]])
    words, _ = measure.capture_words(time[late], wave["clk_1g5"][late], data[:8], vdd / 2)
    errors, _ = measure.capture_words(time[late], wave["clk_1g5"][late], np.repeat(data[8:], 8, axis=0), vdd / 2)
    return words, errors[:, 0]


def write_captures(out, words, errors):
    """One line a capture: d7 first, then err, as wurrel_replay reads them."""
    lines = ["".join(str(bit) for bit in word[::-1]) + f" {error}" for word, error in zip(words, errors)]
    Path(out).write_text("\n".join(lines) + "\n")


def read_words(path):
    """wurrel_replay's words, 32 digits MSB first and four err digits a line, as bits oldest first."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such words file")
    bits = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or len(fields[0]) != 32 or len(fields[1]) != 4 or set(fields[0] + fields[1]) - {"0", "1"}:
            raise ModelError(f"{path}:{number}: expected 32 and 4 binary digits, got {line.strip()!r}")
        bits.extend(int(digit) for digit in reversed(fields[0]))
    if not bits:
        raise ModelError(f"{path}: no words")
    return np.array(bits, dtype=int)


def lane_figures(path, bits, lead, compared, instant, vdd, words_path):
    time, columns = measure.read_wrdata(path, len(LANE_VECTORS))
    wave = dict(zip(LANE_VECTORS, columns))
    sent = measure.prbs7(bits, PRBS_STATES["victim"])
    figures = {"ctle_input_t0_mv": 1e3 * (wave["padp"][0] - wave["padn"][0])}

    # Bits are counted on the 32-bit words that the logic assembled from the lane's captures.
    wanted = compared
    received = read_words(words_path)[REPLAY_FILLER_BITS:REPLAY_FILLER_BITS + wanted]
    if received.size < wanted:
        raise ModelError(f"{words_path}: only {received.size} bits after the reset words, {wanted} wanted")
    lag, count, errors = measure.compare_bits(sent, received, bits - wanted)
    figures |= {"bits_compared": count, "bit_errors": errors, "latency_bits": lag}

    # Eye at the summer outputs, each half-rate summer on its own bits.
    index = np.arange(lead, lead + compared)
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


# MODEL OF THE LANE'S OWN BITS

def lane_model(folder, table_path, boost, tap, instant, bits, large_signal=True):
    """The lane's own patterns through the model.

    Returns the victim's small-signal summer output at every bit, the tap's share of it and the
    front end's limit from the pulse run at this code, or None for a limit when large_signal
    is cleared.
    """
    table = tables.read(table_path)
    if not 0 <= boost < link.CODES or not 0 <= tap < tables.TAP_CODES:
        raise ModelError(f"boost code {boost} or tap code {tap} is out of range")
    limit = pulse.limit_at(folder, boost, instant) if large_signal else None
    pulses = link.load_pulses(folder, cal=False)
    index = link.instant_index(pulses, instant)
    patterns = link.lane_bits(bits)
    victim = link.victim_samples(pulses.victim[boost], index, patterns["victim"], 0.0)
    return pulses, index, patterns, victim, link.tap_samples(patterns["victim"], table["tap"][tap]), limit


def aggressor_shares(pulses, boost, index, patterns, delays):
    """[aggressor, delay, bit]: each aggressor's share of the summer output at every candidate delay."""
    return np.array([[link.aggressor_samples(pulses.aggressors[number, boost], index, patterns[name], delay)
                      for delay in delays] for number, name in enumerate(link.AGGRESSORS)])


def worst_alignment(folder, table_path, boost, tap, instant, bits, lead, compared):
    """Aggressor delays within one UI of the victim's grid that close the lane's own eye most."""
    pulses, index, patterns, victim, tap_share, limit = lane_model(folder, table_path, boost, tap, instant, bits)
    delays = link.candidate_delays()
    shares = aggressor_shares(pulses, boost, index, patterns, delays)
    indices = link.compared(lead, compared)
    (first, second), worst = link.worst_delays(victim, shares, patterns["victim"], indices, tap_share, limit)

    def eye(small_signal):
        return 1e3 * link.eye_height(link.limited(small_signal, limit) - tap_share, patterns["victim"], indices)

    return {"aggressor1_delay_ps": 1e12 * delays[first], "aggressor2_delay_ps": 1e12 * delays[second],
            "model_eye_worst_mv": 1e3 * worst, "model_eye_on_grid_mv": eye(victim + shares[0, 0] + shares[1, 0]),
            "model_eye_alone_mv": eye(victim)}


def model_eye(folder, table_path, boost, tap, instant, bits, lead, compared, delays, large_signal=True):
    pulses, index, patterns, victim, tap_share, limit = lane_model(folder, table_path, boost, tap, instant, bits,
                                                                   large_signal)
    for number, name in enumerate(link.AGGRESSORS):
        victim = victim + link.aggressor_samples(pulses.aggressors[number, boost], index, patterns[name],
                                                 delays[number])
    return link.eye_height(link.limited(victim, limit) - tap_share, patterns["victim"], link.compared(lead, compared))


def model_error_pct(model_mv, lane_mv):
    """The model's eye against the transistors', relative to the transistors'."""
    if lane_mv <= 0:
        raise ModelError(f"the lane's eye of {lane_mv} mV is closed, so no relative error can be taken")
    return 100 * abs(model_mv - lane_mv) / lane_mv


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def search_verb(arguments):
    pulses = link.load_pulses(arguments.folder, cal=False)
    tap = np.arange(tables.TAP_CODES) * arguments.tap_step
    best, rows = link.search(pulses, tap)
    for row in rows:
        print(f"pd_eye_code{row['code']}_mv = {2e3 * row['half_eye']:.2f}", file=sys.stderr)
    print(f"boost_code = {best['code']}")
    print(f"tap_code = {best['tap']}")
    print(f"instant_ps = {best['instant'] * 1e12:.3f}")
    print(f"main_cursor_mv = {best['main'] * 1e3:.2f}")
    print(f"first_post_cursor_mv = {best['first'] * 1e3:.2f}")
    print(f"crosstalk_mv = {best['crosstalk'] * 1e3:.2f}")
    print(f"pd_eye_mv = {2e3 * best['half_eye']:.2f}")
    print("level_code = 0")


def tap_verb(arguments):
    weights = tables.tap_weights(arguments.path)
    print(f"tap_step_v = {weights[-1] / (tables.TAP_CODES - 1):.6e}")
    print(f"tap_full_scale_mv = {weights[-1] * 1e3:.2f}")
    print(f"tap_half_scale_mv = {weights[32] * 1e3:.2f}")


def tap_loop_verb(arguments):
    delay, step = tap_loop_delay(arguments.path, arguments.after)
    print(f"tap_loop_delay_ps = {delay * 1e12:.2f}")
    print(f"tap_loop_step_mv = {step * 1e3:.2f}")


def captures_verb(arguments):
    words, errors = lane_captures(arguments.path, arguments.lead, arguments.instant * 1e-12, arguments.vdd)
    write_captures(arguments.out, words, errors)
    print(f"captures = {len(words)}")


def measure_verb(arguments):
    figures = lane_figures(arguments.path, arguments.bits, arguments.lead, arguments.compared,
                           arguments.instant * 1e-12, arguments.vdd, arguments.words)
    # The eye plot reads the run back from this record.
    record = {name: value for name, value in vars(arguments).items() if name != "run"}
    record["figures"] = {name: float(value) for name, value in figures.items()}
    Path(arguments.path).with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    print_figures(figures)


def sources_verb(arguments):
    delay = write_sources(arguments.path, arguments.bits, arguments.instant * 1e-12,
                          arguments.sample_delay * 1e-12, arguments.vdd,
                          aggressor_delays=(arguments.aggressor1_delay * 1e-12, arguments.aggressor2_delay * 1e-12))
    print(f"clock_delay_ps = {delay * 1e12:.3f}")


def aggressor_delay_verb(arguments):
    print_figures(worst_alignment(arguments.folder, arguments.table, arguments.boost, arguments.tap,
                                  arguments.instant * 1e-12, arguments.bits, arguments.lead, arguments.compared))


def model_eye_verb(arguments):
    delays = (arguments.aggressor1_delay * 1e-12, arguments.aggressor2_delay * 1e-12)
    pattern = (arguments.folder, arguments.table, arguments.boost, arguments.tap, arguments.instant * 1e-12,
               arguments.bits, arguments.lead, arguments.compared, delays)
    eye = 1e3 * model_eye(*pattern)
    figures = {"model_eye_mv": eye, "model_eye_small_signal_mv": 1e3 * model_eye(*pattern, large_signal=False)}
    if arguments.lane_eye is not None:
        figures["model_error_pct"] = model_error_pct(eye, arguments.lane_eye)
    print_figures(figures)


def add_lane_model(verb):
    verb.add_argument("folder", help="run folder holding the lane's AC runs and the pulse run's fit")
    verb.add_argument("--table", required=True, help="the model bench's harness table, for the tap weights")
    verb.add_argument("--boost", type=int, required=True)
    verb.add_argument("--tap", type=int, required=True)
    verb.add_argument("--instant", type=float, required=True, help="t*, ps")
    verb.add_argument("--bits", type=int, required=True)
    verb.add_argument("--lead", type=int, required=True)
    verb.add_argument("--compared", type=int, required=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.lane")
    verbs = parser.add_subparsers(dest="verb", required=True)
    found = verbs.add_parser("search", help="pick the boost, tap and sampling instant from the lane's AC runs")
    found.add_argument("folder")
    found.add_argument("--tap-step", type=float, required=True, help="tap weight of one code at the summer output, V")
    found.set_defaults(run=search_verb)
    sources = verbs.add_parser("sources", help="write the transmitters and clocks of the lane deck")
    sources.add_argument("path")
    sources.add_argument("--bits", type=int, required=True)
    sources.add_argument("--instant", type=float, required=True)
    sources.add_argument("--sample-delay", type=float, required=True)
    sources.add_argument("--vdd", type=float, required=True)
    sources.add_argument("--aggressor1-delay", type=float, default=0.0, help="ps, within one UI")
    sources.add_argument("--aggressor2-delay", type=float, default=0.0, help="ps, within one UI")
    sources.set_defaults(run=sources_verb)
    tap = verbs.add_parser("tap", help="tap weight of one code from the tap-step run")
    tap.add_argument("path")
    tap.set_defaults(run=tap_verb)
    loop = verbs.add_parser("tap-loop", help="delay of the direct tap loop from the odd clock edge")
    loop.add_argument("path")
    loop.add_argument("--after", type=float, required=True, help="seconds")
    loop.set_defaults(run=tap_loop_verb)
    lane = verbs.add_parser("measure", help="bits, eye and energy of a lane run")
    lane.add_argument("path")
    lane.add_argument("--bits", type=int, required=True)
    lane.add_argument("--lead", type=int, required=True)
    lane.add_argument("--compared", type=int, required=True)
    lane.add_argument("--instant", type=float, required=True, help="ps")
    lane.add_argument("--vdd", type=float, required=True)
    lane.add_argument("--words", required=True, help="the words that wurrel_replay assembled from the captures")
    lane.set_defaults(run=measure_verb)
    captured = verbs.add_parser("captures", help="the lane's captures at clk_1g5, for wurrel_replay")
    captured.add_argument("path")
    captured.add_argument("--out", required=True)
    captured.add_argument("--lead", type=int, required=True)
    captured.add_argument("--instant", type=float, required=True, help="ps")
    captured.add_argument("--vdd", type=float, required=True)
    captured.set_defaults(run=captures_verb)
    worst = verbs.add_parser("aggressor-delay", help="the aggressor delays that close the lane's own eye most")
    add_lane_model(worst)
    worst.set_defaults(run=aggressor_delay_verb)
    eye = verbs.add_parser("model-eye", help="the model's eye on the lane's own bits")
    add_lane_model(eye)
    eye.add_argument("--aggressor1-delay", type=float, required=True, help="ps")
    eye.add_argument("--aggressor2-delay", type=float, required=True, help="ps")
    eye.add_argument("--lane-eye", type=float, help="the transistor lane's eye height, mV, for model_error_pct")
    eye.set_defaults(run=model_eye_verb)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ModelError, AcDataError, tables.TableError, measure.MeasurementError, OSError) as error:
        print(f"model.lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
