import argparse
import math
import sys
from pathlib import Path


from model import channel, link
from model.acdata import AcDataError, read_ac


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
    arguments = parser.parse_args(argv)
    try:
        if arguments.verb == "sample-delay":
            value, resolution = sample_delay(read_probes(arguments.path), arguments.first * 1e-12,
                                             arguments.bisections, arguments.vdd)
            print(f"sample_delay_ps = {value * 1e12:.2f}")
            print(f"sample_resolution_ps = {resolution * 1e12:.2f}")
        else:
            print(f"pulse_settle_ui = {settle_at_summer(arguments.path):.1f}")
    except (TimingError, AcDataError, OSError) as error:
        print(f"model.timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
