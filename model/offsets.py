import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import slicer, tables, train

SLICERS = tables.SLICERS
CODES = tables.CODES
TAP_CODES = tables.TAP_CODES
TRIM_RANGE = tables.TRIM_RANGE
START_CODE = 15
GAIN_PROBE_LEAST = 16  # smallest trim magnitude probed for a sample's gain, so a 1 mV error is near 2%
SIGMAS = 4
RECEIVER = "xrx"
BLOCKS = {"frontend": ("xterm", "xctle", "xsum_e", "xsum_o"),
          "slicers": ("xclk", "xslice_e", "xslice_o", "xslice_x")}
SUMMER = {"even": "even", "odd": "odd", "error": "even"}  # the summer output each slicer decides on
TAP_DIRECTION = {"even": -1, "odd": 1}                     # sign of each output's move with the tap code
DRAW_TOLERANCE = 1e-9                                       # V, far below any draw's spread


class OffsetError(ValueError):
    pass


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise OffsetError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise OffsetError(f"{where}: {word!r} is not finite")
    return value


def _integer(word, where):
    try:
        return int(word)
    except ValueError:
        raise OffsetError(f"{where}: {word!r} is not an integer") from None


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path}: no such file")
    return path.read_text(errors="replace")


# DRAWS

LISTED = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s(.*)$", re.IGNORECASE)
DRAW = re.compile(r"\bdelvtrand=\s*(\S+)", re.IGNORECASE)


def read_draws(path):
    """delvtrand of every device in an ngspice `listing expand`, by device name."""
    draws = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        match = LISTED.match(line)
        if not match:
            continue
        where = f"{Path(path).name}:{number}"
        name = match.group(1).lower()
        found = DRAW.findall(match.group(2))
        if len(found) != 1:
            raise OffsetError(f"{where}: {name} carries {len(found)} delvtrand values, expected one")
        if name in draws:
            raise OffsetError(f"{where}: {name} is listed twice")
        draws[name] = _number(found[0], where)
    if not draws:
        raise OffsetError(f"{path}: no device is listed")
    return draws


def block_draws(draws, blocks):
    """The draws of the receiver's blocks under the names the offset decks give them, where each
    block sits at the top level (n.xrx.xctle.nin_p becomes n.xctle.nin_p)."""
    picked = {}
    for block in blocks:
        prefix = f"n.{RECEIVER}.{block}."
        found = {"n." + name[len(f"n.{RECEIVER}."):]: value for name, value in draws.items() if name.startswith(prefix)}
        if not found:
            raise OffsetError(f"no device of {RECEIVER}.{block} is listed")
        picked.update(found)
    return picked


def alter_lines(draws):
    return [f"alter @{name}[delvtrand]={value:.15e}" for name, value in sorted(draws.items())]


def write_alters(listing):
    """LISTING_frontend.alter and LISTING_slicers.alter beside the listing."""
    draws = read_draws(listing)
    stem = Path(listing).with_suffix("")
    written = []
    for kind, blocks in BLOCKS.items():
        path = stem.parent / f"{stem.name}_{kind}.alter"
        path.write_text("\n".join(alter_lines(block_draws(draws, blocks))) + "\n")
        written.append(path)
    return written


PRINTED = re.compile(r"^\s*@(n\.\S+)\[delvtrand\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_readback(path):
    """`@DEVICE[delvtrand] = VALUE` lines that an offset deck printed after its alter lines."""
    found = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        where = f"{Path(path).name}:{number}"
        match = PRINTED.match(line)
        if not match:
            raise OffsetError(f"{where}: expected `@DEVICE[delvtrand] = VALUE`, got {line.strip()!r}")
        name = match.group(1).lower()
        if name in found:
            raise OffsetError(f"{where}: {name} is read back twice")
        found[name] = _number(match.group(2), where)
    if not found:
        raise OffsetError(f"{path}: no draw was read back")
    return found


def draw_mismatches(lane, readback, blocks):
    """Devices of the blocks whose draw in the offset decks differs from the lane's, or that only
    one side holds."""
    expected = block_draws(lane, blocks)
    prefixes = tuple(f"n.{block}." for block in blocks)
    names = set(expected) | {name for name in readback if name.startswith(prefixes)}
    return sorted(name for name in names if name not in expected or name not in readback
                  or abs(expected[name] - readback[name]) > DRAW_TOLERANCE)


# FRONT END

def read_frontend(path):
    """offset_frontend.txt: `boost|tap SEED CODE EVEN ODD` lines, the two summers' differential
    outputs in volts. Returns seed -> kind -> code -> (even, odd)."""
    found = {}
    sizes = {"boost": CODES, "tap": TAP_CODES}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{Path(path).name}:{number}"
        if len(words) != 5 or words[0] not in sizes:
            raise OffsetError(f"{where}: expected `boost|tap SEED CODE EVEN ODD`, got {line.strip()!r}")
        kind = words[0]
        seed, code = _integer(words[1], where), _integer(words[2], where)
        if not 0 <= code < sizes[kind]:
            raise OffsetError(f"{where}: {kind} code {code} is out of range")
        points = found.setdefault(seed, {}).setdefault(kind, {})
        if code in points:
            raise OffsetError(f"{where}: sample {seed} has {kind} code {code} twice")
        points[code] = (_number(words[3], where), _number(words[4], where))
    if not found:
        raise OffsetError(f"{path}: no operating point")
    return found


def _sweep(frontend, seed, kind, size):
    points = frontend.get(seed, {}).get(kind, {})
    missing = [code for code in range(size) if code not in points]
    if missing:
        raise OffsetError(f"sample {seed} has no {kind} operating point at code {missing[0]}"
                          f"{f' and {len(missing) - 1} more' if len(missing) > 1 else ''}")
    values = np.array([points[code] for code in range(size)])
    return {"even": values[:, 0], "odd": values[:, 1]}


def summer_offsets(frontend, seed):
    """Each summer's output with cal closed and the input at rest, per boost code."""
    return _sweep(frontend, seed, "boost", CODES)


def tap_outputs(frontend, seed):
    return _sweep(frontend, seed, "tap", TAP_CODES)


def tap_linearity(outputs, direction):
    """Differential nonlinearity of one summer's tap DAC, in LSB of its mean step, per code step,
    and whether every step moves the output the tap's way."""
    values = direction * np.asarray(outputs, float)
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if not lsb > 0:
        raise OffsetError(f"the tap moves the summer output {lsb * 1e3:+.3f} mV a code, against its direction")
    steps = np.diff(values) / lsb
    return steps - 1, bool(np.all(steps > 0))


# SLICER THRESHOLDS

def slicer_thresholds(path, codes, vdd, linear, widest):
    """Each slicer's flip at its trim code, from the probe pairs of one sample."""
    expect = [("trim", name, codes[name]) for name in SLICERS]
    try:
        found = slicer.thresholds(slicer.read_records(path), vdd, linear, widest, expect)
    except slicer.SlicerError as error:
        raise OffsetError(f"{path}: {error}") from None
    return {name: found[key][0] for name, key in zip(SLICERS, expect)}


def own_thresholds(path, trims, vdd, linear, widest):
    """Each slicer's flip at trim 0 and its trim gain against the nominal row, from the probe
    pairs of one sample that hold trim 0 and exactly one other trim code a slicer."""
    try:
        found = slicer.thresholds(slicer.read_records(path), vdd, linear, widest,
                                  [("trim", name, 0) for name in SLICERS])
    except slicer.SlicerError as error:
        raise OffsetError(f"{path}: {error}") from None
    own, gains = {}, {}
    for name in SLICERS:
        own[name] = found[("trim", name, 0)][0]
        probes = [key for key in found if key[0] == "trim" and key[1] == name and key[2] != 0]
        if len(probes) != 1:
            raise OffsetError(f"{path}: the {name} slicer has {len(probes)} gain probes, expected one")
        code = probes[0][2]
        gains[name] = trim_gain(own[name], found[probes[0]][0], trims[name], code)
    return own, gains


# TRIM GAIN

def trim_gain(own, flip, row, code):
    """The sample's trim step against the nominal one: how far its flip moved from trim 0 to
    code, over the nominal row's voltage at code."""
    nominal = row[code + TRIM_RANGE]
    if code == 0 or nominal == 0:
        raise OffsetError(f"trim {code:+d} cannot give a gain")
    gain = (own - flip) / nominal
    if not gain > 0:
        raise OffsetError(f"the flip moves {(flip - own) * 1e3:+.2f} mV at trim {code:+d}, "
                          f"against the nominal {-nominal * 1e3:+.2f} mV")
    return float(gain)


def sample_trims(trims, gains):
    """The sample's trim row: the nominal row times the sample's gain."""
    return {name: gains[name] * np.asarray(trims[name], float) for name in SLICERS}


def probe_code(path_offset, row):
    """The trim code the calibration should land on, from the nominal row, kept at least
    GAIN_PROBE_LEAST from 0."""
    row = np.asarray(row, float)
    code = int(np.argmin(np.abs(row - path_offset))) - TRIM_RANGE
    if abs(code) >= GAIN_PROBE_LEAST:
        return code
    return GAIN_PROBE_LEAST if path_offset < 0 else -GAIN_PROBE_LEAST


# PATH OFFSETS

def path_offsets(summers, own):
    """The summer output, less its offset, at which each slicer flips at trim 0: the slicer's
    own threshold less the offset of the summer it decides on. One value per boost code."""
    return {name: own[name] - summers[SUMMER[name]] for name in SLICERS}


def table_offsets(paths, level):
    """The harness table's offset rows, added at the slicer input. The error slicer's level
    row already holds its threshold at level 0 without mismatch, so that part stays out."""
    rows = {name: -np.asarray(paths[name], float) for name in ("even", "odd")}
    rows["error"] = level[0] - np.asarray(paths["error"], float)
    return rows


def expected_flips(own, trims, codes):
    """Where each slicer should flip at its trim code: its own threshold moved by the trim voltage."""
    return {name: own[name] - trims[name][codes[name] + TRIM_RANGE] for name in SLICERS}


def sample_table(nominal, rows, gains):
    table = dict(nominal)
    table["trim"] = sample_trims(nominal["trim"], gains)
    table["offset"] = {name: np.asarray(rows[name], float) for name in SLICERS}
    return table


def read_offsets(path):
    """`offset SLICER v0 ... v15` and `gain SLICER G` lines. Returns the rows and the gains."""
    found = {"offset": {}, "gain": {}}
    sizes = {"offset": CODES, "gain": 1}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{Path(path).name}:{number}"
        if words[0] not in sizes or len(words) != sizes[words[0]] + 2 or words[1] not in SLICERS:
            raise OffsetError(f"{where}: expected `offset SLICER` and {CODES} values or `gain SLICER G`, "
                              f"got {line.strip()!r}")
        kind, name = words[0], words[1]
        if name in found[kind]:
            raise OffsetError(f"{where}: the {name} slicer's {kind} is given twice")
        values = np.array([_number(word, where) for word in words[2:]])
        if kind == "gain" and not values[0] > 0:
            raise OffsetError(f"{where}: the {name} slicer's gain {values[0]} is not positive")
        found[kind][name] = values if kind == "offset" else float(values[0])
    for kind in sizes:
        missing = [name for name in SLICERS if name not in found[kind]]
        if missing:
            raise OffsetError(f"{path}: no {kind} for {', '.join(missing)}")
    return found["offset"], found["gain"]


# TRAINING

TRAINED = ("boost_code", "tap_code", "level_code", "trim_even", "trim_odd", "trim_error",
           "converged", "cal_timeout", "lms_timeout")


def read_training(path):
    """offset_training.txt: `seed N name value ...` a line. Returns seed -> name -> value."""
    found = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{Path(path).name}:{number}"
        if words[0] != "seed" or len(words) % 2:
            raise OffsetError(f"{where}: expected `seed N` and name-value pairs, got {line.strip()!r}")
        seed = _integer(words[1], where)
        if seed in found:
            raise OffsetError(f"{where}: sample {seed} is given twice")
        values = {name: _number(value, where) for name, value in zip(words[2::2], words[3::2])}
        missing = [name for name in TRAINED if name not in values]
        if missing:
            raise OffsetError(f"{where}: no {', '.join(missing)}")
        for name in TRAINED:
            if values[name] != int(values[name]):
                raise OffsetError(f"{where}: {name} = {values[name]} is not a whole number")
            values[name] = int(values[name])
        if not 0 <= values["boost_code"] < CODES:
            raise OffsetError(f"{where}: boost code {values['boost_code']} is out of range")
        for name in SLICERS:
            if abs(values[f"trim_{name}"]) > TRIM_RANGE:
                raise OffsetError(f"{where}: trim_{name} = {values[f'trim_{name}']} is out of range")
        found[seed] = values
    if not found:
        raise OffsetError(f"{path}: no sample")
    return found


def trims_of(result):
    return {name: result[f"trim_{name}"] for name in SLICERS}


# FIGURES

def rms(values):
    """Root mean square about zero, so that a systematic offset counts as well."""
    values = np.asarray(values, float)
    return float(np.sqrt(np.mean(values ** 2)))


def trim_reach(trims):
    """The smallest voltage any slicer's trim moves its input by, either way, and the largest
    step between neighbouring codes of any slicer."""
    reach = min(min(table[0], -table[-1]) for table in trims.values())
    step = max(float(np.max(np.abs(np.diff(table)))) for table in trims.values())
    return float(reach), step


def evaluate(nominal, frontend, own, gains, training, trimmed):
    """Per-sample rows and the bench's figures. own and trimmed map a seed to each slicer's
    flip at trim 0 and at its trained trim, gains to its trim gain, and training to the logic's
    outcome."""
    seeds = sorted(own)
    if sorted(training) != seeds or sorted(trimmed) != seeds or sorted(gains) != seeds:
        raise OffsetError(f"the samples disagree: thresholds {seeds}, gains {sorted(gains)}, "
                          f"training {sorted(training)}, residual {sorted(trimmed)}")
    rows = []
    start, trained, residuals, dnl = [], [], [], []
    worst = {name: (0.0, None) for name in SLICERS}  # largest residual of each slicer and its seed
    monotonic = 0
    for seed in seeds:
        summers = summer_offsets(frontend, seed)
        paths = path_offsets(summers, own[seed])
        outcome = training[seed]
        code = outcome["boost_code"]
        for name in SLICERS:
            summer = summers[SUMMER[name]]
            residual = trimmed[seed][name] - summer[code]
            start.append(paths[name][START_CODE])
            trained.append(paths[name][code])
            residuals.append(residual)
            if worst[name][1] is None or abs(residual) > abs(worst[name][0]):
                worst[name] = (residual, seed)
            rows.append({"seed": seed, "slicer": name, "own_threshold_mv": 1e3 * own[seed][name],
                         "summer_offset_start_mv": 1e3 * summer[START_CODE],
                         "path_offset_start_mv": 1e3 * paths[name][START_CODE], "trained_boost_code": code,
                         "summer_offset_trained_mv": 1e3 * summer[code], "path_offset_trained_mv": 1e3 * paths[name][code],
                         "trim_gain": gains[seed][name], "trim": outcome[f"trim_{name}"],
                         "trimmed_threshold_mv": 1e3 * trimmed[seed][name],
                         "residual_mv": 1e3 * residual, "converged": outcome["converged"],
                         "cal_timeout": outcome["cal_timeout"], "lms_timeout": outcome["lms_timeout"]})
        taps = tap_outputs(frontend, seed)
        both = True
        for summer, direction in TAP_DIRECTION.items():
            steps, rising = tap_linearity(taps[summer], direction)
            dnl.append(float(np.min(steps)))
            both = both and rising
        monotonic += both

    sigma_start, sigma_trained = rms(start), rms(trained)
    sigma = max(sigma_start, sigma_trained)
    # Each sample's trim reaches only as far as its own gain takes it.
    reaches = [trim_reach(sample_trims(nominal["trim"], gains[seed])) for seed in seeds]
    reach = min(item[0] for item in reaches)
    step = max(item[1] for item in reaches)
    every_gain = [gains[seed][name] for seed in seeds for name in SLICERS]
    figures = {"offset_samples": len(seeds), "offset_sigma_mv": 1e3 * sigma,
               "offset_sigma_start_mv": 1e3 * sigma_start, "offset_sigma_trained_mv": 1e3 * sigma_trained,
               "offset_residual_mv": 1e3 * max(abs(value) for value in residuals),
               **{f"offset_residual_{name}_mv": 1e3 * abs(worst[name][0]) for name in SLICERS},
               "offset_residual_seed": max(worst.values(), key=lambda item: abs(item[0]))[1],
               "cal_timeouts": sum(training[seed]["cal_timeout"] for seed in seeds),
               "trim_reach_mv": 1e3 * reach, "trim_step_max_mv": 1e3 * step,
               "trim_gain_min": min(every_gain), "trim_gain_max": max(every_gain),
               "trim_cover_ratio": reach / (SIGMAS * sigma) if sigma > 0 else math.inf,
               "tap_dnl_min_lsb": min(dnl), "tap_monotonic_samples": monotonic}
    return rows, figures


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        elif name.endswith("_mv"):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value:.4f}")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.4f}" if isinstance(value, float) else value for name, value in row.items()})


# COMMANDS

def seeded_paths(items):
    """SEED:PATH items."""
    found = {}
    for item in items:
        seed, colon, path = item.partition(":")
        if not colon or not path:
            raise OffsetError(f"cannot read {item!r} as SEED:PATH")
        seed = _integer(seed, item)
        if seed in found:
            raise OffsetError(f"sample {seed} is given twice")
        found[seed] = path
    return found


def own_of(arguments, trims):
    """Returns seed -> own thresholds and seed -> trim gains."""
    own, gains = {}, {}
    for seed, path in seeded_paths(arguments.zero).items():
        own[seed], gains[seed] = own_thresholds(path, trims, arguments.vdd, arguments.linear, arguments.zero_bracket)
    return own, gains


def read_guesses(items):
    """SEED:EVEN,ODD,ERROR items, volts."""
    found = {}
    for seed, text in seeded_paths(items).items():
        words = text.split(",")
        if len(words) != len(SLICERS):
            raise OffsetError(f"sample {seed}: expected {len(SLICERS)} guesses, got {text!r}")
        found[seed] = {name: _number(word, f"sample {seed}") for name, word in zip(SLICERS, words)}
    return found


def train_verb(arguments):
    nominal = tables.read(arguments.nominal)
    frontend = read_frontend(arguments.frontend)
    lines = []
    owns, gains = own_of(arguments, nominal["trim"])
    for seed, own in sorted(owns.items()):
        paths = path_offsets(summer_offsets(frontend, seed), own)
        path = Path(arguments.tables) / f"offset_table_{seed}.txt"
        table = sample_table(nominal, table_offsets(paths, nominal["level"]), gains[seed])
        tables.write(path, table, comments=[
            f"Written by model/offsets.py from {arguments.nominal} with the path offsets and trim gains "
            f"of mismatch seed {seed}"])
        result = train.run(arguments.binary, path, arguments.train_seed)
        guesses = expected_flips(own, table["trim"], trims_of(result))
        words = [f"seed {seed}"] + [f"{name} {result[name]}" for name in TRAINED]
        words += [f"training_time_us {result['training_time_us']:.3f}"]
        words += [f"guess_{name} {guesses[name]:.6e}" for name in SLICERS]
        lines.append(" ".join(words))
        print(f"sample {seed}: boost {result['boost_code']}, trims {result['trim_even']} {result['trim_odd']} "
              f"{result['trim_error']}, converged {result['converged']}, cal time-out {result['cal_timeout']}",
              file=sys.stderr)
    Path(arguments.out).write_text("\n".join(lines) + "\n")


def figures_verb(arguments):
    nominal = tables.read(arguments.nominal)
    frontend = read_frontend(arguments.frontend)
    training = read_training(arguments.training)
    own, gains = own_of(arguments, nominal["trim"])
    trimmed = {}
    for seed, path in seeded_paths(arguments.residual).items():
        if seed not in training:
            raise OffsetError(f"sample {seed} has a residual run but no training")
        trimmed[seed] = slicer_thresholds(path, trims_of(training[seed]), arguments.vdd, arguments.linear,
                                          arguments.bracket)
    rows, figures = evaluate(nominal, frontend, own, gains, training, trimmed)
    if arguments.csv:
        write_csv(arguments.csv, rows)
    print_figures(figures)
    print(worst_residual(rows), file=sys.stderr)


def worst_residual(rows):
    """The sample and slicer kind of the largest residual, as a line for the bench's log."""
    if not rows:
        raise OffsetError("no sample has a residual")
    worst = max(rows, key=lambda row: abs(row["residual_mv"]))
    return (f"worst residual: sample {worst['seed']}, {worst['slicer']} slicer, {worst['residual_mv']:+.3f} mV "
            f"at trim {worst['trim']:+d} with a trim gain of {worst['trim_gain']:.3f}")


def sample_verb(arguments):
    nominal = tables.read(arguments.nominal)
    own, gains = own_of(arguments, nominal["trim"])
    if len(own) != 1:
        raise OffsetError(f"one sample is needed, got {len(own)}")
    seed, flips = next(iter(own.items()))
    rows = table_offsets(path_offsets(summer_offsets(read_frontend(arguments.frontend), seed), flips), nominal["level"])
    for name in SLICERS:
        print(f"offset {name} " + " ".join(f"{value:.6e}" for value in rows[name]))
    for name in SLICERS:
        print(f"gain {name} {gains[seed][name]:.6f}")


def systematic_verb(arguments):
    """The front end's own offsets without mismatch: each summer's output at rest, per boost code,
    added at the slicers' inputs. The slicers' own flips stay in the table's trim and level rows."""
    nominal = tables.read(arguments.nominal)
    frontend = read_frontend(arguments.frontend)
    if len(frontend) != 1:
        raise OffsetError(f"{arguments.frontend}: one sample is needed, got {len(frontend)}")
    summers = summer_offsets(frontend, next(iter(frontend)))
    own = {"even": 0.0, "odd": 0.0, "error": float(nominal["level"][0])}
    rows = table_offsets(path_offsets(summers, own), nominal["level"])
    for name in SLICERS:
        print(f"offset {name} " + " ".join(f"{value:.6e}" for value in rows[name]))
    for name in SLICERS:
        print(f"gain {name} 1.000000")


def probes_verb(arguments):
    """Each sample's gain probe a slicer: the trim code and the nominal move of the flip there."""
    nominal = tables.read(arguments.nominal)
    frontend = read_frontend(arguments.frontend)
    for seed, guess in sorted(read_guesses(arguments.guess).items()):
        paths = path_offsets(summer_offsets(frontend, seed), guess)
        words = [f"probe {seed}"]
        for name in SLICERS:
            code = probe_code(paths[name][START_CODE], nominal["trim"][name])
            words.append(f"{name} {code} {-nominal['trim'][name][code + TRIM_RANGE]:.6e}")
        print(" ".join(words))


def table_verb(arguments):
    nominal = tables.read(arguments.nominal)
    tables.write(arguments.out, sample_table(nominal, *read_offsets(arguments.offsets)), comments=[
        f"Written by model/offsets.py from {arguments.nominal} with the offsets and trim gains of {arguments.offsets}"])


def check_verb(arguments):
    lane = read_draws(arguments.lane)
    readback = {}
    for path in arguments.readback:
        for name, value in read_readback(path).items():
            if name in readback:
                raise OffsetError(f"{path}: {name} is read back by two decks")
            readback[name] = value
    blocks = [block for block in arguments.blocks.split(",") if block]
    if not blocks:
        raise OffsetError("no block to check")
    wrong = draw_mismatches(lane, readback, blocks)
    for name in wrong[:10]:
        print(f"draw of {name} differs from the lane's", file=sys.stderr)
    print(f"draw_devices = {len(block_draws(lane, blocks))}")
    print(f"draw_mismatches = {len(wrong)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.offsets",
                                     description="mismatch samples: draws, path offsets, training and residual")
    verbs = parser.add_subparsers(dest="verb", required=True)

    def measured(verb):
        verb.add_argument("--vdd", type=float, required=True)
        verb.add_argument("--linear", type=float, required=True, help="largest regeneration difference read as linear, V")
        verb.add_argument("--bracket", type=float, required=True, help="widest bracket that gives a trimmed threshold, V")
        verb.add_argument("--zero-bracket", type=float, required=True, help="widest bracket that gives an own threshold, V")

    alters = verbs.add_parser("alters", help="alter lines for the offset decks from `listing expand` files")
    alters.add_argument("listings", nargs="+")

    check = verbs.add_parser("check", help="count devices whose draw in the offset decks differs from the lane's")
    check.add_argument("lane", help="`listing expand` of the lane deck")
    check.add_argument("readback", nargs="+", help="draws printed by the offset decks after their alter lines")
    check.add_argument("--blocks", required=True, help="blocks inside wurrel_rx to compare, comma separated")

    trained = verbs.add_parser("train", help="each sample's table, trained by wurrel_train")
    trained.add_argument("--nominal", required=True, help="the corner's model table")
    trained.add_argument("--frontend", required=True, help="offset_frontend.txt")
    trained.add_argument("--zero", nargs="+", required=True, help="SEED:PATH, probe pairs at trim 0 and the gain probe")
    trained.add_argument("--binary", required=True, help="wurrel_train")
    trained.add_argument("--train-seed", type=int, default=1)
    trained.add_argument("--tables", required=True, help="folder for the samples' tables")
    trained.add_argument("--out", required=True, help="outcomes, one line a sample")
    measured(trained)

    figures = verbs.add_parser("figures", help="sigma, residual, trim cover and tap DAC figures")
    figures.add_argument("--nominal", required=True)
    figures.add_argument("--frontend", required=True)
    figures.add_argument("--zero", nargs="+", required=True, help="SEED:PATH, probe pairs at trim 0 and the gain probe")
    figures.add_argument("--training", required=True)
    figures.add_argument("--residual", nargs="+", required=True, help="SEED:PATH, probe pairs at the trained trims")
    figures.add_argument("--csv", help="one row a sample and slicer")
    measured(figures)

    sample = verbs.add_parser("sample", help="one sample's offset rows for the harness table")
    sample.add_argument("--nominal", required=True)
    sample.add_argument("--frontend", required=True)
    sample.add_argument("--zero", nargs=1, required=True, help="SEED:PATH, probe pairs at trim 0 and the gain probe")
    measured(sample)

    systematic = verbs.add_parser("systematic", help="offset rows of the front end without mismatch")
    systematic.add_argument("--nominal", required=True)
    systematic.add_argument("--frontend", required=True, help="offset_frontend.txt of one sample without draws")

    probe = verbs.add_parser("probes", help="each sample's gain probe codes from its guessed own thresholds")
    probe.add_argument("--nominal", required=True)
    probe.add_argument("--frontend", required=True)
    probe.add_argument("--guess", nargs="+", required=True, help="SEED:EVEN,ODD,ERROR, guessed flips at trim 0, V")

    table = verbs.add_parser("table", help="the corner's table with another sample's offsets and trim gains")
    table.add_argument("--nominal", required=True)
    table.add_argument("--offsets", required=True, help="`offset SLICER v0 ... v15` and `gain SLICER G` lines")
    table.add_argument("--out", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.verb == "alters":
            for listing in arguments.listings:
                write_alters(listing)
        else:
            {"check": check_verb, "train": train_verb, "figures": figures_verb, "sample": sample_verb,
             "systematic": systematic_verb, "probes": probes_verb, "table": table_verb}[arguments.verb](arguments)
    except (OffsetError, tables.TableError, train.TrainingError, OSError) as error:
        print(f"model.offsets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
