import math
from pathlib import Path

import numpy as np

CODES = 16
TAP_CODES = 64
LEVEL_CODES = 64
TRIM_RANGE = 63
SLICERS = ("even", "odd", "error")
AGGRESSOR_SEEDS = {1: 0x35, 2: 0x4B}
VICTIM_SEED = 0x7F

# SCALAR FIELDS
# Every one is required, in the table and in the harness's reader. The bench that must write
# each, and its unit:
#   noise_mv             rms noise at the summer output, mV, from the front end's own .noise run
#   cal_leak             share of the signal that the calibration short passes, from the model bench
#   tap_settled          share of the tap-1 step settled at t*, from the lane's tap-loop run
#   decision_latency_ui  UI from the sampling instant of the newest bit of a capture to the
#                        rising edge of clk_1g5 that takes it into the logic, the budget that
#                        the demux bench holds
#   code_latency_ui      UI from the rising edge of clk_word to a new code acting at the summer
#                        output or the slicer threshold, the flow bench's budget for the logic
#                        and the model bench's code-step run
SCALARS = ("noise_mv", "cal_leak", "tap_settled", "decision_latency_ui", "code_latency_ui")

# Until those runs write them, a table takes these values and says so in its comments. The
# model bench replaces both latencies (model/timing.py) before any training reads the table.
PLACEHOLDERS = {"noise_mv": 1.5, "tap_settled": 0.9, "decision_latency_ui": 6.4, "code_latency_ui": 32.0}

# LATENCY BUDGETS
# The model bench does not run the flow or the demux, so it takes their parts as budgets that
# rows of those benches hold (code_path and decision_latency). The routed logic's latest code
# pin came 701.3 ps after clk_1g5_i at the slow corner (flow bench on 83266df), and the demux
# bench gave decision latencies of 7.68, 8.31 and 7.29 UI at tt, ss and ff (on e6c34f4). 9 UI
# is the most for which the harness holds a capture for one clk_1g5 period.
CODE_PATH_PS = 800.0
DECISION_LATENCY_UI = 9.0


class TableError(ValueError):
    pass


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise TableError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {word!r} is not finite")
    return value


def _integer(word, where):
    try:
        return int(word, 0)
    except ValueError:
        raise TableError(f"{where}: {word!r} is not an integer") from None


# BLOCK RUNS

def tap_weights(path):
    """Tap weight of every code from the summer's output with both feedback signs.

    Each line is `tap CODE HIGH LOW`: the even summer's differential output with the feedback
    high and low. The weight is half their difference, so the summer's own offset drops out.
    The switched-resistor DAC compresses its top codes, so every code is measured.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    weights = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 4 or words[0] != "tap":
            raise TableError(f"{where}: expected `tap CODE HIGH LOW`, got {line.strip()!r}")
        code = _integer(words[1], where)
        if not 0 <= code < TAP_CODES or code in weights:
            raise TableError(f"{where}: tap code {code} is out of range or repeated")
        weights[code] = (_number(words[3], where) - _number(words[2], where)) / 2
    if len(weights) != TAP_CODES:
        raise TableError(f"{path}: {len(weights)} tap codes, expected {TAP_CODES}")
    table = np.array([weights[code] for code in range(TAP_CODES)])
    if np.any(np.diff(table) <= 0):
        worst = int(np.argmin(np.diff(table)))
        raise TableError(f"{path}: the tap weight falls from code {worst} to {worst + 1} "
                         f"({table[worst]:.4g} V to {table[worst + 1]:.4g} V)")
    return table


def read_slicer_steps(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    return parse_slicer_steps(path.read_text(errors="replace"), path)


def parse_slicer_steps(text, name="steps"):
    """Level and trim steps of the slicers: `level CODE VOLTS` and `trim SLICER S VOLTS` lines."""
    level = {}
    trims = {slicer: {} for slicer in SLICERS}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{name}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "level" and len(words) == 3:
            code = _integer(words[1], where)
            if not 0 <= code < LEVEL_CODES or code in level:
                raise TableError(f"{where}: level code {code} is out of range or repeated")
            level[code] = _number(words[2], where)
        elif words[0] == "trim" and len(words) == 4:
            if words[1] not in SLICERS:
                raise TableError(f"{where}: unknown slicer {words[1]!r}")
            signed = _integer(words[2], where)
            if not -TRIM_RANGE <= signed <= TRIM_RANGE or signed in trims[words[1]]:
                raise TableError(f"{where}: trim {signed} is out of range or repeated")
            trims[words[1]][signed] = _number(words[3], where)
        else:
            raise TableError(f"{where}: expected `level CODE VOLTS` or `trim SLICER S VOLTS`, got {line.strip()!r}")
    return level, trims


def interpolated(points, first, last, name):
    """Every code from first to last, straight between the measured ones, which must include both ends."""
    if first not in points or last not in points:
        raise TableError(f"{name}: the steps lack code {first if first not in points else last}")
    codes = sorted(points)
    return np.interp(np.arange(first, last + 1), codes, [points[code] for code in codes])


def level_table(points):
    table = interpolated(points, 0, LEVEL_CODES - 1, "level")
    if np.any(np.diff(table) <= 0):
        raise TableError("level: the threshold does not rise with the code")
    return table


def trim_table(points, slicer):
    if 0 not in points:
        raise TableError(f"trim {slicer}: the steps lack s = 0")
    table = interpolated(points, -TRIM_RANGE, TRIM_RANGE, f"trim {slicer}")
    if np.any(np.diff(table) >= 0):
        raise TableError(f"trim {slicer}: the voltage at the slicer input does not fall as s rises")
    return table


# HARNESS TABLE

def check(table):
    """The contract's directions and sizes: a table that breaks one is refused, never written."""
    before, after = table["cursors_before"], table["cursors_after"]
    width = before + after + 1
    for name in ("victim", "aggressor1", "aggressor2"):
        rows = np.asarray(table[name], float)
        if rows.shape != (CODES, width):
            raise TableError(f"{name}: shape {rows.shape}, expected {CODES} codes of {width} cursors")
    tap, level = np.asarray(table["tap"], float), np.asarray(table["level"], float)
    if tap.shape != (TAP_CODES,) or tap[0] < 0 or np.any(np.diff(tap) <= 0):
        raise TableError("tap: 64 weights that start at zero or above and increase are needed")
    if level.shape != (LEVEL_CODES,) or np.any(np.diff(level) <= 0):
        raise TableError("level: 64 increasing thresholds are needed")
    for slicer in SLICERS:
        trim = np.asarray(table["trim"][slicer], float)
        if trim.shape != (2 * TRIM_RANGE + 1,) or np.any(np.diff(trim) >= 0):
            raise TableError(f"trim {slicer}: {2 * TRIM_RANGE + 1} values falling as s rises are needed")
        if np.shape(table["offset"][slicer]) != (CODES,):
            raise TableError(f"offset {slicer}: {CODES} values are needed")
    missing = [name for name in SCALARS if name not in table]
    if missing:
        raise TableError(f"no {', '.join(missing)} in the table")
    if not 0 < table["noise_mv"] < 100:
        raise TableError(f"noise {table['noise_mv']} mV is out of range")
    if not 0 <= table["cal_leak"] <= 1:
        raise TableError(f"cal leak {table['cal_leak']} is not a share between 0 and 1")
    if not 0 < table["tap_settled"] <= 1:
        raise TableError(f"tap settled share {table['tap_settled']} is not above 0 and at most 1")
    for name in ("decision_latency_ui", "code_latency_ui"):
        if not 0 <= table[name] <= 256:
            raise TableError(f"{name} {table[name]} is out of range")
    numbers = [np.ravel(np.asarray(table[name], float)) for name in ("victim", "aggressor1", "aggressor2", "tap", "level",
                                                                     *SCALARS)]
    numbers += [np.asarray(table[group][slicer], float) for group in ("trim", "offset") for slicer in SLICERS]
    if not all(np.all(np.isfinite(values)) for values in numbers):
        raise TableError("a value of the table is not finite")


def write(path, table, comments=()):
    check(table)

    def row(values):
        return " ".join(f"{value:.6e}" for value in values)

    lines = [f"# {line}" for line in comments]
    lines += [f"# {name} {value:g} is a placeholder until its run writes it, not a measurement"
              for name, value in PLACEHOLDERS.items() if table[name] == value]
    lines += [f"corner {table['corner']}", f"ui {table['ui']:.6e}",
              f"cursors_before {table['cursors_before']}", f"cursors_after {table['cursors_after']}"]
    for name in ("victim", "aggressor1", "aggressor2"):
        lines += [f"{name} {code} {row(values)}" for code, values in enumerate(table[name])]
    lines += [f"aggressor_seed {number} {seed:#04x}" for number, seed in AGGRESSOR_SEEDS.items()]
    lines += [f"victim_seed {VICTIM_SEED:#04x}", f"tap {row(table['tap'])}", f"level {row(table['level'])}"]
    lines += [f"trim {slicer} {row(table['trim'][slicer])}" for slicer in SLICERS]
    lines += [f"offset {slicer} {row(table['offset'][slicer])}" for slicer in SLICERS]
    lines += [f"{name} {table[name]:.6e}" for name in SCALARS]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    """Read a table back, refusing an unknown key, a short line or a word that is not a number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    table = {"trim": {}, "offset": {}, "aggressor_seed": {}}
    rows = {"victim": {}, "aggressor1": {}, "aggressor2": {}}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if not rest:
            raise TableError(f"{where}: {key} has no value")
        if key == "corner":
            table[key] = rest[0]
        elif key == "ui" or key in SCALARS:
            table[key] = _number(rest[0], where)
        elif key in ("cursors_before", "cursors_after", "victim_seed"):
            table[key] = _integer(rest[0], where)
        elif key == "aggressor_seed":
            if len(rest) != 2:
                raise TableError(f"{where}: aggressor_seed needs a number and a seed")
            table[key][_integer(rest[0], where)] = _integer(rest[1], where)
        elif key in rows:
            code = _integer(rest[0], where)
            rows[key][code] = [_number(word, where) for word in rest[1:]]
        elif key in ("tap", "level"):
            table[key] = [_number(word, where) for word in rest]
        elif key in ("trim", "offset"):
            if rest[0] not in SLICERS:
                raise TableError(f"{where}: unknown slicer {rest[0]!r}")
            table[key][rest[0]] = [_number(word, where) for word in rest[1:]]
        else:
            raise TableError(f"{where}: unknown key {key!r}")
    for key in ("corner", "ui", "cursors_before", "cursors_after", "tap", "level", *SCALARS):
        if key not in table:
            raise TableError(f"{path}: no {key} line")
    for name, by_code in rows.items():
        if sorted(by_code) != list(range(CODES)):
            raise TableError(f"{path}: {name} lines for codes {sorted(by_code)}, expected 0 to {CODES - 1}")
        if len({len(values) for values in by_code.values()}) != 1:
            raise TableError(f"{path}: {name} lines of unequal length")
        table[name] = np.array([by_code[code] for code in range(CODES)])
    for group in ("trim", "offset"):
        missing = [slicer for slicer in SLICERS if slicer not in table[group]]
        if missing:
            raise TableError(f"{path}: no {group} line for {', '.join(missing)}")
    check(table)
    return table
