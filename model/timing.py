import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model import channel, link, measure, tables
from model.acdata import AcDataError, read_ac
from model.link import UNIT_INTERVAL

MIN_TAP_STEP = 1e-3  # V

# CODE STEPS
SETTLED_SHARE = 0.97
TAIL_SHARE = 0.1      # last part of the run, which must already hold the final value
TAIL_BAND = 0.01      # of the step
# Least step at each node: one code of boost or tap moves the output by about 2.5 and 1.4 mV
# at tt, and a level unit gate swings between ground and the slicer's common mode.
MIN_CODE_STEP = {"boost": 0.5e-3, "tap": 0.5e-3, "level": 0.1}  # V


class TimingError(ValueError):
    pass


# CLOCK TO SAMPLE

def read_probes(path):
    """The bisection record of sample_delay.sp: step (ps), even latch (V), summer crossing (s) a line."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 3:
            raise TimingError(f"{path}:{number}: {len(words)} columns, expected 3")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TimingError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise TimingError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    return rows


def sample_delay(rows, first, bisections, vdd):
    """Clock pin to sampling instant, from a bracket of two steps and the bisections between them.

    Every decision must sit on a rail, the bracket must decide 0 then 1, and each later step
    must halve the bracket left by the ones before it. The step that flips the decision lies
    mid-bracket, and the summer output crosses zero at the sampling instant a fixed delay
    after it, which the last run measures. Times in seconds.
    """
    if vdd <= 0:
        raise TimingError(f"supply {vdd} V is not positive")
    if bisections < 1:
        raise TimingError(f"{bisections} bisections, need at least 1")
    if len(rows) != bisections + 2:
        raise TimingError(f"{len(rows)} runs recorded, expected {bisections + 2}")

    decisions = []
    for step, latch, _ in rows:
        if abs(latch) < 0.5 * vdd:
            raise TimingError(f"the latch reads {latch:.3f} V after the step at {step:.3f} ps, no decision")
        decisions.append(int(latch > 0))
    if decisions[:2] != [0, 1]:
        raise TimingError(f"the bracket decides {decisions[0]} then {decisions[1]}, not 0 then 1")

    early, late = rows[0][0], rows[1][0]
    if not early < late:
        raise TimingError(f"the bracket runs backwards, {early} ps to {late} ps")
    for (step, _, _), decision in zip(rows[2:], decisions[2:]):
        # ngspice writes the step with six significant digits.
        middle = (early + late) / 2
        if abs(step - middle) > 1e-5 * abs(middle) + 1e-9:
            raise TimingError(f"a step at {step} ps is not the middle of {early} ps to {late} ps")
        if decision:
            late = step
        else:
            early = step

    step, _, crossing = rows[-1]
    front = crossing - step * 1e-12
    if not 0 < front < 200e-12:
        raise TimingError(f"the summer output crosses zero {front * 1e12:.1f} ps after its step")
    middle = (early + late) / 2 * 1e-12
    return middle + front - first, (late - early) * 1e-12


# LEAD-IN

def settle_at_summer(path):
    """Unit intervals from the main cursor until the victim pulse at the summer output stays within 1%."""
    frequency, (victim, _) = read_ac(path, 2)
    time, pulse = link.pulse_response(frequency, victim)
    return channel.settle_ui(time, pulse)


# DIRECT TAP LOOP

def tap_settled(path, after, vdd_fraction=0.5, span_ui=1.8):
    """Share of the even summer's tap step reached one UI after the odd clock edge that launched it.

    The even slicer samples no earlier than its own clock edge one UI later, so this is the least
    share present at t*. The final value is read span_ui after the edge, as for the loop delay.
    """
    time, (summer, latch, clock) = measure.read_wrdata(path, 3)
    edges = measure.rising_crossings(time, clock, vdd_fraction * np.max(clock))
    edges = edges[edges > after]
    if edges.size == 0:
        raise TimingError(f"{path}: no rising edge of the odd clock after {after * 1e12:.1f} ps")
    edge = edges[0]
    if edge + span_ui * UNIT_INTERVAL > time[-1]:
        raise TimingError(f"{path}: the run ends before the tap step has settled")
    before, sample, final = measure.sample_at(time, summer, edge + np.array([0.0, 1.0, span_ui]) * UNIT_INTERVAL)
    latch_before, latch_after = measure.sample_at(time, latch, edge + np.array([0.0, span_ui]) * UNIT_INTERVAL)
    if np.sign(latch_before) == np.sign(latch_after):
        raise TimingError(f"{path}: the odd slicer did not flip at the edge at {edge * 1e12:.1f} ps")
    step = final - before
    if abs(step) < MIN_TAP_STEP:
        raise TimingError(f"{path}: a tap step of {step * 1e3:.2f} mV is too small to give a share")
    return float((sample - before) / step)


# CODE STEPS

def pin_crossing(time, pins, vdd):
    """The earliest mid-swing crossing of the switching code pins, which must start at a rail."""
    if vdd <= 0:
        raise TimingError(f"supply {vdd} V is not positive")
    crossings = []
    for number, pin in enumerate(pins):
        if abs(pin[0]) > 0.1 * vdd and abs(pin[0] - vdd) > 0.1 * vdd:
            raise TimingError(f"code pin {number} starts at {pin[0]:.3f} V, not at a rail")
        side = pin > vdd / 2
        changes = np.flatnonzero(side[1:] != side[:-1])
        if changes.size == 0:
            raise TimingError(f"code pin {number} never crosses {vdd / 2:.3f} V")
        index = changes[0]
        fraction = (vdd / 2 - pin[index]) / (pin[index + 1] - pin[index])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return min(crossings)


def pin_departure(time, pins, vdd):
    """The first time that any of the pins leaves its starting rail by a tenth of the supply."""
    moved = [np.flatnonzero(np.abs(pin - pin[0]) > 0.1 * vdd) for pin in pins]
    if any(indices.size == 0 for indices in moved):
        raise TimingError("a code pin never leaves its starting rail")
    return min(time[indices[0]] for indices in moved)


def settle_time(time, node, start, minimum, name="node", end=None):
    """Time from start until node stays within 3% of its step of the final value.

    The step runs from the node's value at the first point, before any pin moves, to its value
    at the end of the window (the run's end unless given), which must hold over the window's
    last tenth.
    """
    if end is not None:
        inside = time <= end
        if np.count_nonzero(inside) < 2 or end <= start:
            raise TimingError(f"{name}: the window ends at {end * 1e12:.1f} ps, before its step")
        time, node = time[inside], node[inside]
    before, final = node[0], node[-1]
    step = final - before
    if abs(step) < minimum:
        raise TimingError(f"{name} moves {step * 1e3:.3f} mV, less than the {minimum * 1e3:.1f} mV expected of a code step")
    tail = time >= time[-1] - TAIL_SHARE * (time[-1] - time[0])
    drift = np.max(np.abs(node[tail] - final))
    if drift > TAIL_BAND * abs(step):
        raise TimingError(f"{name} still moves {drift * 1e3:.3f} mV in the run's last tenth, so it has not settled")
    band = (1 - SETTLED_SHARE) * abs(step)
    outside = np.flatnonzero((time > start) & (np.abs(node - final) > band))
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index + 1 >= time.size:
        raise TimingError(f"{name} is outside its band at the end of the run")
    # Straight between the last point outside the band and the next one.
    before_gap = abs(node[index] - final) - band
    after_gap = abs(node[index + 1] - final) - band
    fraction = before_gap / (before_gap - after_gap) if before_gap != after_gap else 0.0
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)


def code_steps(path, vdd, level_gates):
    """Settling of each code step of code_steps.sp, s: boost at the CTLE output, tap at the even
    summer output, and level as the latest of the unit gates that switch.

    Each code has a rising and a falling pin, then its node or, for the level, its gates.
    """
    if level_gates < 2:
        raise TimingError(f"{level_gates} level gates, but a step switches at least two")
    time, values = measure.read_wrdata(path, 8 + level_gates)
    boost_start = pin_crossing(time, values[0:2], vdd)
    tap_start = pin_crossing(time, values[3:5], vdd)
    level_start = pin_crossing(time, values[6:8], vdd)
    # The level step moves the summer output a little, so the tap is read before it.
    tap_end = pin_departure(time, values[6:8], vdd)
    settled = {
        "boost": settle_time(time, values[2], boost_start, MIN_CODE_STEP["boost"], "the CTLE output"),
        "tap": settle_time(time, values[5], tap_start, MIN_CODE_STEP["tap"], "the even summer output", tap_end),
        "level": max(settle_time(time, values[8 + gate], level_start, MIN_CODE_STEP["level"],
                                 f"level unit gate {gate + 1} of {level_gates}") for gate in range(level_gates)),
    }
    return settled


# TABLE LATENCIES

def code_latency_ui(settle):
    """The logic's committed part of the code path and the slowest code step, in UI."""
    if not 0 <= settle < 1e-6:
        raise TimingError(f"a code step settling in {settle * 1e12:.1f} ps is out of range")
    return (tables.CODE_PATH_PS * 1e-12 + settle) / UNIT_INTERVAL


def write_latencies(path, settle, source):
    """Put the decision and code latencies into a model table in place of the values it has.

    Only the two scalar lines and their comments change. Every other line stays as it was, and
    the result is read back through the table's own checks.
    """
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no such file")
    values = {"decision_latency_ui": tables.DECISION_LATENCY_UI, "code_latency_ui": code_latency_ui(settle)}
    comments = [f"# decision_latency_ui {values['decision_latency_ui']:g} is the budget that the demux bench's "
                "row decision_latency holds",
                f"# code_latency_ui {values['code_latency_ui']:.2f} is the flow bench's budget of "
                f"{tables.CODE_PATH_PS:g} ps for the logic (row code_path)",
                f"# and the slowest code step, {settle * 1e12:.1f} ps, of {source}"]
    lines = path.read_text(errors="replace").splitlines()
    kept, found = [], {name: 0 for name in values}
    for line in lines:
        words = line.split()
        if line.startswith("#") and len(words) > 1 and words[1] in values:
            continue
        if line.startswith("# and the slowest code step,"):
            continue   # the second line of an earlier code latency's comment
        if words and words[0] in values:
            found[words[0]] += 1
            line = f"{words[0]} {values[words[0]]:.6e}"
        kept.append(line)
    for name, count in found.items():
        if count != 1:
            raise TimingError(f"{path}: {count} {name} lines, expected one")
    header = next((index for index, line in enumerate(kept) if not line.startswith("#")), len(kept))
    kept[header:header] = comments
    temporary = path.with_name(path.name + ".new")
    temporary.write_text("\n".join(kept) + "\n")
    try:
        tables.read(temporary)
    except tables.TableError:
        temporary.unlink()
        raise
    temporary.replace(path)
    return values


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.timing")
    verbs = parser.add_subparsers(dest="verb", required=True)
    delay = verbs.add_parser("sample-delay", help="clock pin to the even slicer's sampling instant")
    delay.add_argument("path")
    delay.add_argument("--first", type=float, required=True, help="first even clock edge at the bench source, ps")
    delay.add_argument("--bisections", type=int, required=True)
    delay.add_argument("--vdd", type=float, required=True)
    settle = verbs.add_parser("settle", help="settling of the victim pulse at the summer output")
    settle.add_argument("path", help="a lane_ac_victim file")
    settled = verbs.add_parser("tap-settled", help="share of the tap step settled one UI after its clock edge")
    settled.add_argument("path", help="tap_loop.txt of the tap-loop run")
    settled.add_argument("--after", type=float, required=True, help="time after which the odd decision flips, s")
    latency = verbs.add_parser("latency", help="write the measured latencies into a model table")
    latency.add_argument("table")
    latency.add_argument("--settle-ps", type=float, required=True, help="slowest code step of the code-step run, ps")
    latency.add_argument("--source", required=True, help="the run that gave the code step, for the table's comment")
    steps = verbs.add_parser("code-steps", help="settling of the boost, tap and level code steps")
    steps.add_argument("path", help="code_steps.txt of the code-step run")
    steps.add_argument("--vdd", type=float, required=True)
    steps.add_argument("--level-gates", type=int, required=True, help="level unit gates that switch, after the pins")
    arguments = parser.parse_args(argv)
    try:
        if arguments.verb == "sample-delay":
            value, resolution = sample_delay(read_probes(arguments.path), arguments.first * 1e-12,
                                             arguments.bisections, arguments.vdd)
            print(f"sample_delay_ps = {value * 1e12:.2f}")
            print(f"sample_resolution_ps = {resolution * 1e12:.2f}")
        elif arguments.verb == "latency":
            values = write_latencies(arguments.table, arguments.settle_ps * 1e-12, arguments.source)
            for name, value in values.items():
                print(f"{name} = {value:.2f}")
        elif arguments.verb == "code-steps":
            settled = code_steps(arguments.path, arguments.vdd, arguments.level_gates)
            for name, value in settled.items():
                print(f"code_settle_{name}_ps = {value * 1e12:.1f}")
            print(f"code_settle_ps = {max(settled.values()) * 1e12:.1f}")
        elif arguments.verb == "tap-settled":
            print(f"tap_settled_fraction = {tap_settled(arguments.path, arguments.after):.4f}")
        else:
            print(f"pulse_settle_ui = {settle_at_summer(arguments.path):.1f}")
    except (TimingError, AcDataError, measure.MeasurementError, tables.TableError, OSError) as error:
        print(f"model.timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
