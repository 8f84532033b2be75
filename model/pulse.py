import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from model import link, measure, tables
from model.acdata import AcDataError
from model.link import UNIT_INTERVAL, ModelError

# An isolated one after a run of zeros, then a run of ones and an isolated zero with the one after
# it. At t* the bits span about 40 to 250 mV at the summer, so the fit sees the front end from
# small to full swing. The first zeros step from the zero differential of the operating point,
# and the prediction starts from there too.
PATTERN = (0, 0, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1)
SETTLE = 10e-12             # run time past the last bit's instant
FIT_FILE = "lane_pulse_fit.txt"
WAVE_VECTORS = 2            # v(xrx.sep) and v(xrx.sen)
SMALLEST_RATIO_MV = 1.0     # a ratio to a prediction smaller than this says nothing
LIMITS = (0.01, 10.0)       # V, the search range of V_L; at the top the front end is linear
SEARCH_STEPS = 200
# A limit that leaves half of the signal unexplained does not describe the run, so the model
# refuses it rather than carry it into the eye.
MAX_FIT_ERROR = 0.5
INSTANT_TOLERANCE = 0.01e-12


# STIMULUS

def stop_time(instant):
    return instant + (len(PATTERN) - 1) * UNIT_INTERVAL + SETTLE


def write_sources(path):
    lines = link.pwl_source("victim", "txvp", "txvn", link.pwl(PATTERN))
    Path(path).write_text("\n".join(lines) + "\n")


# TRANSIENT AGAINST AC

def isolated(bits, value):
    """Index of the first bit of value whose two neighbours both hold the other value."""
    bits = np.asarray(bits)
    for index in range(1, bits.size - 1):
        if bits[index] == value and bits[index - 1] != value and bits[index + 1] != value:
            return index
    raise ModelError(f"the pattern holds no isolated {value}")


def summer_samples(path, instant, count):
    """Even summer output at each bit's instant, less its level at the operating point (time zero)."""
    time, (plus, minus) = measure.read_wrdata(path, WAVE_VECTORS)
    if time[0] != 0:
        raise ModelError(f"{path}: the run starts at {time[0] * 1e12:.3f} ps, not at its operating point")
    wave = plus - minus
    instants = instant + np.arange(count) * UNIT_INTERVAL
    if instants[-1] > time[-1]:
        raise ModelError(f"{path}: the run ends at {time[-1] * 1e12:.1f} ps, before the last bit's instant "
                         f"at {instants[-1] * 1e12:.1f} ps")
    return measure.sample_at(time, wave, instants) - wave[0]


def rms_share(residual, reference):
    return float(np.sqrt(np.mean(np.square(residual)) / np.mean(np.square(reference))))


@dataclass
class Check:
    limit: float
    isolated_one_ratio: float
    isolated_zero_ratio: float
    check_error: float      # rms of the transient less the prediction, over the prediction's rms
    fit_error: float        # the same with the prediction through the limit


def ratio(transient, predicted, index, what):
    if abs(predicted[index]) < SMALLEST_RATIO_MV * 1e-3:
        raise ModelError(f"the AC prediction at the isolated {what} is {predicted[index] * 1e3:.2f} mV, "
                         "too small for a ratio")
    return float(transient[index] / predicted[index])


def fit_limit(predicted, transient):
    """V_L that brings V_L tanh(x / V_L) of the prediction x nearest the transient, least squares.

    The search runs on log V_L over LIMITS, a bounded number of steps.
    """
    def error(log_limit):
        return float(np.sum(np.square(transient - link.limited(predicted, np.exp(log_limit)))))

    low, high = np.log(LIMITS)
    found = optimize.minimize_scalar(error, bounds=(low, high), method="bounded",
                                     options={"maxiter": SEARCH_STEPS, "xatol": 1e-4})
    if not found.success:
        raise ModelError(f"the fit of the front end's limit did not converge: {found.message}")
    limit = float(np.exp(found.x))
    if limit < 1.01 * LIMITS[0]:
        raise ModelError(f"the fit puts the front end's limit at {limit * 1e3:.1f} mV, the bottom of its range; "
                         "the transient is clipped or missing")
    return limit


def check(predicted, transient, bits):
    predicted = np.asarray(predicted, dtype=float)
    transient = np.asarray(transient, dtype=float)
    if predicted.shape != transient.shape or predicted.size != len(bits):
        raise ModelError(f"{transient.size} transient samples and {predicted.size} predicted for {len(bits)} bits")
    if not np.any(predicted):
        raise ModelError("the AC prediction of the pattern is zero everywhere")
    if np.dot(predicted, transient) <= 0:
        raise ModelError("the transient runs against the AC prediction; check the probe's polarity")
    limit = fit_limit(predicted, transient)
    found = Check(limit, ratio(transient, predicted, isolated(bits, 1), "one"),
                  ratio(transient, predicted, isolated(bits, 0), "zero"),
                  rms_share(transient - predicted, predicted),
                  rms_share(transient - link.limited(predicted, limit), predicted))
    if found.fit_error > MAX_FIT_ERROR:
        raise ModelError(f"through a limit of {limit * 1e3:.1f} mV the prediction still misses the transient by "
                         f"{100 * found.fit_error:.0f}% rms, so the limit cannot describe the run")
    return found


# MARGIN AT THE TRAINED CODE

def trained_margin(pulses, boost, index, tap_table, limit, noise_sigma, tap_settled):
    """Peak-distortion margin at t* through the limit, the tap at the code nearest h1 as it meets the summer."""
    offsets, values = link.cursors(pulses.victim[boost], index)
    crosstalk = sum(link.worst_crosstalk(pulses.aggressors[number, boost]) for number in range(len(link.AGGRESSORS)))
    first = link.limited_first(values, crosstalk, limit)
    tap = link.nearest_code(tap_table, first)
    half = link.limited_half_eye(values, tap_table[tap], crosstalk, limit)
    return {"pd_tap_code": tap, "pd_first_post_cursor_mv": 1e3 * first, "pd_eye_mv": 2e3 * half,
            "pd_budget_mv": 1e3 * link.budget(first, noise_sigma, tap_settled),
            "pd_margin_mv": 1e3 * link.margin(half, first, noise_sigma, tap_settled)}


# THE FIT FILE

def write_fit(folder, boost, instant, limit):
    text = (f"# Written by model/pulse.py from the lane pulse and AC runs in {folder}\n"
            f"boost_code {boost}\ninstant_ps {instant * 1e12:.4f}\nlimit_mv {limit * 1e3:.4f}\n")
    (Path(folder) / FIT_FILE).write_text(text)


def read_fit(folder):
    path = Path(folder) / FIT_FILE
    if not path.is_file():
        raise ModelError(f"{path}: no such file; the model bench's pulse check writes it")
    kinds = {"boost_code": int, "instant_ps": float, "limit_mv": float}
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in kinds or fields[0] in found:
            raise ModelError(f"{path}:{number}: expected one of {', '.join(kinds)} once with one value, "
                             f"got {line.strip()!r}")
        try:
            found[fields[0]] = kinds[fields[0]](fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    missing = [name for name in kinds if name not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    if not 0 < found["limit_mv"] < np.inf:
        raise ModelError(f"{path}: limit {found['limit_mv']} mV is not a positive voltage")
    return found


def limit_at(folder, boost, instant):
    """The front end's limit from the pulse run, which must have run at this boost code and instant."""
    fit = read_fit(folder)
    if fit["boost_code"] != boost:
        raise ModelError(f"the pulse run was at boost code {fit['boost_code']}, not {boost}")
    if abs(fit["instant_ps"] * 1e-12 - instant) > INSTANT_TOLERANCE:
        raise ModelError(f"the pulse run was checked at {fit['instant_ps']:.2f} ps, not {instant * 1e12:.2f} ps")
    return fit["limit_mv"] * 1e-3


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}" if name.endswith(("_mv", "_pct")) else f"{name} = {value:.4f}")


def sources_verb(arguments):
    write_sources(arguments.path)
    print(f"stop_s = {stop_time(arguments.instant * 1e-12):.6e}")


def check_verb(arguments):
    instant = arguments.instant * 1e-12
    pulses = link.load_pulses(arguments.folder, cal=False)
    if not 0 <= arguments.boost < link.CODES:
        raise ModelError(f"boost code {arguments.boost} is out of range")
    index = link.instant_index(pulses, instant)
    bits = np.array(PATTERN)
    predicted = link.victim_samples(pulses.victim[arguments.boost], index, bits, 0.0)
    transient = summer_samples(arguments.wave, instant, bits.size)
    found = check(predicted, transient, bits)
    tap_table = tables.tap_weights(arguments.tap)
    figures = {"pulse_bits": int(bits.size), "pulse_check_error_pct": 100 * found.check_error,
               "pulse_isolated_one_ratio": found.isolated_one_ratio,
               "pulse_isolated_zero_ratio": found.isolated_zero_ratio,
               "pulse_limit_mv": 1e3 * found.limit, "pulse_fit_error_pct": 100 * found.fit_error}
    figures |= trained_margin(pulses, arguments.boost, index, tap_table, found.limit, arguments.noise_mv * 1e-3,
                              arguments.tap_settled)
    write_fit(arguments.folder, arguments.boost, instant, found.limit)
    for number, (bit, x, y) in enumerate(zip(bits, predicted, transient)):
        print(f"bit {number} ({bit}): AC {1e3 * x:8.2f} mV, through the limit {1e3 * link.limited(x, found.limit):8.2f} mV, "
              f"transient {1e3 * y:8.2f} mV", file=sys.stderr)
    print_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.pulse")
    verbs = parser.add_subparsers(dest="verb", required=True)
    sources = verbs.add_parser("sources", help="write the victim's pattern for the lane pulse deck")
    sources.add_argument("path")
    sources.add_argument("--instant", type=float, required=True, help="t*, ps")
    sources.set_defaults(run=sources_verb)
    checked = verbs.add_parser("check", help="the pulse run against the AC prediction, the front end's limit and the margin")
    checked.add_argument("folder", help="run folder holding the lane's AC runs; the fit is written there")
    checked.add_argument("wave", help="lane_pulse.txt of the pulse run")
    checked.add_argument("--boost", type=int, required=True, help="the code the pulse run used")
    checked.add_argument("--instant", type=float, required=True, help="t*, ps")
    checked.add_argument("--tap", required=True, help="tap_step.txt of the tap-step run")
    checked.add_argument("--noise-mv", type=float, required=True, help="rms noise at the summer output, mV")
    checked.add_argument("--tap-settled", type=float, required=True, help="share of the tap step settled at t*")
    checked.set_defaults(run=check_verb)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ModelError, AcDataError, tables.TableError, measure.MeasurementError, OSError) as error:
        print(f"model.pulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
