import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model import channel, link, measure
from model.acdata import AcDataError, read_ac
from model.link import UNIT_INTERVAL

MIN_TAP_STEP = 1e-3  # V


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
    arguments = parser.parse_args(argv)
    try:
        if arguments.verb == "sample-delay":
            value, resolution = sample_delay(read_probes(arguments.path), arguments.first * 1e-12,
                                             arguments.bisections, arguments.vdd)
            print(f"sample_delay_ps = {value * 1e12:.2f}")
            print(f"sample_resolution_ps = {resolution * 1e12:.2f}")
        elif arguments.verb == "tap-settled":
            print(f"tap_settled_fraction = {tap_settled(arguments.path, arguments.after):.4f}")
        else:
            print(f"pulse_settle_ui = {settle_at_summer(arguments.path):.1f}")
    except (TimingError, AcDataError, measure.MeasurementError, OSError) as error:
        print(f"model.timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
