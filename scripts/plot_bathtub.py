#!/usr/bin/env python3
import argparse
import io
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from scipy.special import erfc  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import link, measure, pulse, tables  # noqa: E402
from model.acdata import AcDataError  # noqa: E402

JITTER_SIGMA = 1.0e-12      # random jitter of the sampling clock, rms
JITTER_SIGMAS = 10          # reach of the jitter integral each side, past the rate floor
FINE = 4                    # bathtub phases per pulse sample
BIN = 50e-6                 # voltage step of the interference distribution
TARGET_RATE = 1e-12
RATE_FLOOR = 1e-20          # bottom of the plot's rate axis
SAMPLE = link.UNIT_INTERVAL / link.SAMPLES_PER_UI
SPAN = link.SAMPLES_PER_UI // 2
WANTED = ("converged", "boost_code", "tap_code", "instant_ps", "noise_mv", "budget_tap_settled")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class RunError(ValueError):
    pass


# RUN FOLDER

def read_figures(path, names=WANTED):
    """The bench's `name = value` lines; each wanted name must appear as a number, one value only."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file; run the model bench first")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{path}:{number}: {name} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is not finite")
        if name in found and found[name] != value:
            raise RunError(f"{path}:{number}: {name} is {word}, but {found[name]:g} earlier")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}; the model bench did not finish")
    return found


@dataclass
class Run:
    corner: str
    boost: int
    tap: int
    index: int              # t* as a pulse sample
    tap_volts: float
    limit: float | None     # the front end's limit, None for small-signal pulses
    noise_sigma: float      # V, from the bench's .noise run
    tap_settled: float      # share of the tap step settled at t*, from the tap-loop run
    victim: np.ndarray      # small-signal pulse at the trained code
    aggressors: list


def integer_figure(figures, name, path):
    value = figures[name]
    if value != int(value):
        raise RunError(f"{path}: {name} = {value:g} is not a code")
    return int(value)


def read_run(folder, small_signal=False):
    """The trained codes from command.log and the pulses of the model bench's block runs.

    The front end's limit comes from the bench's pulse run, as in the model's eye and margin,
    unless small_signal is set.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run folder")
    log = folder / "command.log"
    figures = read_figures(log)
    if figures["converged"] != 1:
        raise RunError(f"{log}: the training did not converge, so there is no trained code to plot")
    boost = integer_figure(figures, "boost_code", log)
    tap = integer_figure(figures, "tap_code", log)
    if not 0 <= boost < link.CODES or not 0 <= tap < tables.TAP_CODES:
        raise RunError(f"{log}: boost code {boost} or tap code {tap} is out of range")
    instant = figures["instant_ps"] * 1e-12

    corner = tables.read(folder / "wurrel_table.txt")["corner"]
    tap_table = tables.tap_weights(folder / "tap_step.txt")
    pulses = link.load_pulses(folder, cal=False)
    index = link.instant_index(pulses, instant)
    limit = None if small_signal else pulse.limit_at(folder, boost, instant)
    noise_sigma = figures["noise_mv"] * 1e-3
    tap_settled = figures["budget_tap_settled"]
    link.check_budget_inputs(noise_sigma, tap_settled)
    return Run(corner, boost, tap, index, float(tap_table[tap]), limit, noise_sigma, tap_settled, pulses.victim[boost],
               [pulses.aggressors[number, boost] for number in range(len(link.AGGRESSORS))])


# MARGIN SCAN

def margin_scan(victim, aggressors, start, tap_volts, limit, noise_sigma, tap_settled, span=SPAN):
    """Peak-distortion margin at each sample from start - span to start + span, the tap held at its code."""
    crosstalk = sum(link.worst_crosstalk(aggressor) for aggressor in aggressors)
    offsets = np.arange(-span, span + 1)
    margins = []
    for offset in offsets:
        values = link.cursors(victim, start + offset)[1]
        half = link.limited_half_eye(values, tap_volts, crosstalk, limit)
        margins.append(link.margin(half, link.limited_first(values, crosstalk, limit), noise_sigma, tap_settled))
    return offsets, np.array(margins)


# BATHTUB

def q_function(x):
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2))


def interference(terms, step=BIN):
    """Distribution of sum(a_k x_k) over independent, equally likely a_k = +1 or -1.

    Returns the grid of voltages and the probability at each. Each term is shared between its
    two nearest grid points, which keeps its mean and adds at most a quarter of a step squared
    to its variance.
    """
    magnitudes = np.abs(np.asarray(terms, dtype=float)) / step
    density = np.ones(1)
    for magnitude in magnitudes[magnitudes > 0]:
        whole = int(magnitude)
        part = magnitude - whole
        spread = np.zeros(density.size + 2 * whole + 2)
        for shift, weight in ((whole, 1 - part), (whole + 1, part)):
            low = whole + 1 - shift
            high = whole + 1 + shift
            spread[low:low + density.size] += 0.5 * weight * density
            spread[high:high + density.size] += 0.5 * weight * density
        density = spread
    reach = density.size // 2
    return step * np.arange(-reach, reach + 1), density


def cursors_at(pulse_wave, position):
    """h[-CURSORS_BEFORE] to h[CURSORS_AFTER] at a fractional sample, straight between samples."""
    positions = position + link.cursor_offsets() * link.SAMPLES_PER_UI
    return np.interp(positions, np.arange(pulse_wave.size), pulse_wave, left=0.0, right=0.0)


def noise_error_rate(victim, crosstalk_terms, position, tap_volts, limit, noise_sigma):
    """Rate at one sampling phase for a one, and by symmetry for a zero.

    The summer sees V(h0 + a1 h1 + r) - a1 w + n, with the previous bit a1 decided right, r the
    rest of the interference and crosstalk, V the front end's limit, w the tap and n the noise.
    The slicer decides at zero.
    """
    offsets = link.cursor_offsets()
    values = cursors_at(victim, position)
    main = values[offsets == 0][0]
    first = values[offsets == 1][0]
    voltage, probability = interference(np.concatenate((values[(offsets != 0) & (offsets != 1)], crosstalk_terms)))
    after_one = link.limited(main + first + voltage, limit) - tap_volts
    after_zero = link.limited(main - first + voltage, limit) + tap_volts
    errors = q_function(after_one / noise_sigma) + q_function(after_zero / noise_sigma)
    return float(0.5 * np.dot(probability, errors))


def bathtub(victim, aggressors, start, tap_volts, limit, noise_sigma, jitter_sigma, span=SPAN):
    """Estimated rate from start - span to start + span samples, in steps of 1 / FINE sample.

    The sampling instant moves by a Gaussian jitter of jitter_sigma (seconds), so the rate at a
    phase is the noise-only rate averaged over the jitter's spread around it.
    """
    if noise_sigma <= 0 or jitter_sigma < 0:
        raise RunError(f"noise sigma {noise_sigma:g} V must be positive and jitter sigma {jitter_sigma:g} s not negative")
    crosstalk_terms = np.concatenate([np.zeros(0)] + [link.aggressor_cursors(aggressor) for aggressor in aggressors])
    reach = int(math.ceil(JITTER_SIGMAS * jitter_sigma / SAMPLE * FINE))
    steps = np.arange(-span * FINE - reach, span * FINE + reach + 1)
    clean = np.array([noise_error_rate(victim, crosstalk_terms, start + step / FINE, tap_volts, limit, noise_sigma)
                      for step in steps])
    if reach == 0:
        return steps / FINE, clean
    shifts = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (shifts * SAMPLE / FINE / jitter_sigma) ** 2)
    rates = np.convolve(clean, weights / weights.sum(), mode="valid")
    return steps[reach:-reach] / FINE, rates


def rate_width_ui(offsets, rates, target=TARGET_RATE):
    """Width of the phases around t* with the rate below target."""
    return measure.eye_width_ui(offsets * SAMPLE, np.log10(target) - np.log10(np.maximum(rates, 1e-300)),
                                link.UNIT_INTERVAL)


# PLOT

def plot(run, margins, rates, output, source):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.2))
    top.plot(margins[0] * SAMPLE * 1e12, margins[1] * 1e3, color="tab:blue", linewidth=1.2)
    top.axhline(0.0, color="black", linewidth=0.6)
    top.set_ylabel("peak-distortion margin (mV)", fontsize=8)
    top.set_title(f"{run.corner}, boost code {run.boost}, tap code {run.tap}: margin after the half-eye budget, "
                  "worst crosstalk", fontsize=8)

    bottom.semilogy(rates[0] * SAMPLE * 1e12, np.maximum(rates[1], RATE_FLOOR), color="tab:red", linewidth=1.2,
                    label=f"estimate, drawn at {RATE_FLOOR:.0e} where lower")
    bottom.axhline(TARGET_RATE, color="black", linewidth=0.6, linestyle="--", label=f"{TARGET_RATE:.0e}")
    bottom.legend(fontsize=7, loc="upper center")
    bottom.set_ylim(RATE_FLOOR, 1.0)
    bottom.set_ylabel("bit error rate, model estimate", fontsize=8)
    pulses = "small-signal pulses" if run.limit is None else f"front end limit {run.limit * 1e3:.0f} mV"
    bottom.set_title(f"Estimate from the model: Gaussian noise {run.noise_sigma * 1e3:.2f} mV rms from the .noise run, "
                     f"random jitter {JITTER_SIGMA * 1e12:.1f} ps rms,\naggressors at worst alignment, {pulses}",
                     fontsize=8)
    bottom.set_xlabel("sampling phase from t* (ps)", fontsize=8)
    for axis in (top, bottom):
        axis.axvline(0.0, color="black", linewidth=0.6)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.text(0.01, 0.005, f"run: {source}", fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.02, 1, 1))

    # A 64-colour palette keeps the committed PNG small.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margin scan and estimated bathtub at the trained code of a model bench run.")
    parser.add_argument("folder", help="the model bench's run folder, holding command.log, the lane AC runs, "
                                       "tap_step.txt and wurrel_table.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--small-signal", action="store_true",
                        help="leave out the front end's limit, for a run without the pulse check's fit")
    parser.add_argument("--source", help="run named under the plot; the folder by default")
    arguments = parser.parse_args(argv)
    try:
        run = read_run(arguments.folder, arguments.small_signal)
        margins = margin_scan(run.victim, run.aggressors, run.index, run.tap_volts, run.limit, run.noise_sigma,
                              run.tap_settled)
        rates = bathtub(run.victim, run.aggressors, run.index, run.tap_volts, run.limit, run.noise_sigma,
                        JITTER_SIGMA)
        plot(run, margins, rates, arguments.output, arguments.source or str(Path(arguments.folder).resolve()))
    except (RunError, link.ModelError, AcDataError, tables.TableError, measure.MeasurementError, OSError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1

    centre = int(np.argmin(np.abs(rates[0])))
    print(f"scan_margin_mv = {1e3 * margins[1][SPAN]:.2f}")
    print(f"scan_margin_width_ui = {measure.eye_width_ui(margins[0] * SAMPLE, margins[1], link.UNIT_INTERVAL):.3f}")
    rate = rates[1][centre]
    print(f"bathtub_rate_at_instant = {rate:.3e}" if rate >= RATE_FLOOR else
          f"bathtub_rate_at_instant = below {RATE_FLOOR:.0e}")
    print(f"bathtub_width_ui = {rate_width_ui(*rates):.3f}")
    print(f"noise_mv = {run.noise_sigma * 1e3:.3f}")
    print(f"jitter_sigma_ps = {JITTER_SIGMA * 1e12:.2f}")
    if run.limit is not None:
        print(f"limit_mv = {run.limit * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
