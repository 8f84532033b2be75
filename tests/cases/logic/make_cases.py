import argparse
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/logic/make_cases.py"
CODES = 16
CODES6 = 64
TRIM_RANGE = 63
TRIM_STEPS = 2 * TRIM_RANGE + 1
MEASURED_TRIM_RANGE = 31     # the 6-bit trims that the committed tables' trim rows were measured on
SLICERS = ("even", "odd", "error")
SCALARS = ("corner", "ui", "cursors_before", "cursors_after", "victim_seed", "noise_mv", "cal_leak", "tap_settled",
           "decision_latency_ui", "code_latency_ui")
PERIOD = 127
WAIT_CYCLES = 1024          # the firmware's default waits, clk_word cycles
UI_PER_WORD = 32            # bits in one clk_word cycle
US_LIMIT = 100.0
TOP_START = 15              # calibration and LMS start at the top boost code
CORNERS = ("tt", "ss", "ff")
CORNER_SEEDS = {"tt": 100, "ss": 200, "ff": 300}

# Registers and steps that the cases write or expect, as in fw/wurrel_regs.h and rtl/wurrel_seq.sv.
ADDRESS_CTRL = 0x00
ADDRESS_LIMIT_LOOP = 0x1C
LOOP_RESET = 0x80866556
STEP_CAL1 = 2
STEP_LMS = 4

# Status polls at which the limit write lands mid-window in the first calibration, and the
# restart in the LMS step, at each corner. The harness prints the step it found.
LIMIT_WRITE_POLL = {"tt": 560, "ss": 560, "ff": 560}
RESTART_POLL = {"tt": 2000, "ss": 2000, "ff": 2000}

# A partner that falls idle only after the calibration time-out of 40000 clk_word cycles.
ABSENT_PARTNER_UI = 1_400_000

# One word below the settle count that keeps every integrated word clean under the table's
# latencies, found with the harness (3 words; 2 are enough with the lane's latency left out).
SHORT_SETTLE = 3

# Sound checks that a case leaves out: a late partner leaves live bits under cal, and a short
# settle count stale words.
LIVE_CAL = ("cal_bits_live",)
STALE = ("stale_words",)

# The reset value of LIMIT_LOOP, which other cases do not override: tap and boost blocks of 32 and 64 words
# with two bits decided 1 under an err sample in each word, and an end hold of 8.
BLOCK_ONES = {"tap": 64, "boost": 128}
END_HOLD = 8
BAND = 1 / 8                # outside 1/8..7/8 of err ones only the minority signs a block

# A tap block of 64 ones under a mean update of 0.3 takes the wrong sign less than once in 100,
# so the tap climbs to its top code before six reversals can freeze it on the way.
TAP_PULL = 0.3

# A path offset of each slicer at the top code, for tables that carry none (mV); it grows with
# the DC gain at lower codes.
MISMATCH_MV = {"even": 18.0, "odd": -27.0, "error": 9.0}

# A CTLE input offset as it reaches every slicer at the top code (mV), which the CTLE's DC gain
# carries up at lower codes, and each path's own offset after the CTLE. The h2 crossing puts the
# trained boost where the DC gain is about twice that of the top code.
CTLE_OFFSET_MV = {"tt": 40.0, "ss": -40.0, "ff": 40.0}
OWN_OFFSET_MV = {"even": 4.0, "odd": -6.0, "error": 2.0}
CTLE_CROSSING = 6.0
# Path offsets of the trim_choice case: a fraction of the way from each code to the next code up,
# and noise as a share of the smallest of those steps, so that both codes of a reversal lie
# well on either side of half and one is clearly nearer it.
CHOICE_CODES = (6, -12, 4)
CHOICE_FRACTIONS = (0.3, 0.3, 0.7)
CHOICE_NOISE = 0.5
# Trims of the trim_reach case, three codes inside the ends, so the first calibration takes the
# longest walk that still converges.
REACH_CODES = (60, -60, 60)


class CaseError(ValueError):
    pass


# TABLES

class Table:
    def __init__(self):
        self.scalars = {}
        self.victim = np.zeros((CODES, 0))
        self.aggressor = {1: None, 2: None}
        self.aggressor_seed = {}
        self.tap = None
        self.level = None
        self.trim = {}
        self.offset = {}
        self.comments = []

    def copy(self):
        other = Table()
        other.scalars = dict(self.scalars)
        other.victim = self.victim.copy()
        other.aggressor = {k: v.copy() for k, v in self.aggressor.items()}
        other.aggressor_seed = dict(self.aggressor_seed)
        other.tap = self.tap.copy()
        other.level = self.level.copy()
        other.trim = {k: v.copy() for k, v in self.trim.items()}
        other.offset = {k: v.copy() for k, v in self.offset.items()}
        other.comments = list(self.comments)
        return other

    @property
    def before(self):
        return int(self.scalars["cursors_before"])

    @property
    def corner(self):
        return self.scalars["corner"]

    @property
    def sigma(self):
        return float(self.scalars["noise_mv"]) * 1e-3

    @property
    def settled(self):
        return float(self.scalars["tap_settled"])

    def cursor(self, k):
        """Column of cursor h[k] over the codes."""
        return self.before + k


def _numbers(words, where, count=None):
    if count is not None and len(words) != count:
        raise CaseError(f"{where}: {len(words)} values, expected {count}")
    try:
        values = np.array([float(word) for word in words])
    except ValueError:
        raise CaseError(f"{where}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise CaseError(f"{where}: a value is not finite")
    return values


def _integer(word, where):
    try:
        return int(word, 0)
    except ValueError:
        raise CaseError(f"{where}: {word!r} is not a whole number") from None


def widened_trim(values):
    """A trim row measured on the 6-bit trims (s = -31..31), on the 7-bit codes: the same voltage
    reach in half steps, so new code s takes the measured value at s/2, interpolated, and the two
    end codes take half a step more than the measured ends. The committed tables still hold rows
    measured on the 6-bit slicers, so every case is made from rows mapped this way until the
    model bench's tables of the 7-bit slicers replace them. A row of 127 codes is taken as it is."""
    measured = np.arange(-MEASURED_TRIM_RANGE, MEASURED_TRIM_RANGE + 1)
    half = np.arange(-TRIM_RANGE, TRIM_RANGE + 1) / 2
    row = np.interp(half, measured, values)
    row[0] = values[0] + (values[0] - values[1]) / 2
    row[-1] = values[-1] + (values[-1] - values[-2]) / 2
    return row


def without_paths(comment):
    """A comment with no path of the machine that wrote the table."""
    return re.sub(r"(?:\s+in)?\s+/\S+", "", comment)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such file")
    table = Table()
    victim, aggressor = {}, {1: {}, 2: {}}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        text, _, comment = line.partition("#")
        words = text.split()
        if not words:
            if comment.strip() and not table.scalars:
                table.comments.append(comment.strip())
            continue
        key, values = words[0], words[1:]
        if key in SCALARS:
            if len(values) != 1:
                raise CaseError(f"{where}: '{key}' takes one value")
            table.scalars[key] = values[0]
        elif key in ("victim", "aggressor1", "aggressor2"):
            code = _integer(values[0], where) if values else -1
            target = victim if key == "victim" else aggressor[int(key[-1])]
            target[code] = _numbers(values[1:], where)
        elif key == "aggressor_seed":
            if len(values) != 2:
                raise CaseError(f"{where}: 'aggressor_seed' takes an aggressor and a seed")
            table.aggressor_seed[_integer(values[0], where)] = values[1]
        elif key in ("tap", "level"):
            setattr(table, key, _numbers(values, where, CODES6))
        elif key in ("trim", "offset"):
            if not values or values[0] not in SLICERS:
                raise CaseError(f"{where}: '{key}' needs a slicer ({', '.join(SLICERS)})")
            if key == "offset":
                table.offset[values[0]] = _numbers(values[1:], where, CODES)
            elif len(values) - 1 == 2 * MEASURED_TRIM_RANGE + 1:
                table.trim[values[0]] = widened_trim(_numbers(values[1:], where))
            else:
                table.trim[values[0]] = _numbers(values[1:], where, TRIM_STEPS)
        elif key in ("seed", "partner_idle_delay", "partner_resume_delay", "expect", "limits", "poke"):
            raise CaseError(f"{where}: '{key}' belongs in a case, not in a source table")
        else:
            raise CaseError(f"{where}: unknown key '{key}'")
    width = (_integer(table.scalars.get("cursors_before", "-1"), f"{path}: cursors_before")
             + _integer(table.scalars.get("cursors_after", "-1"), f"{path}: cursors_after") + 1)
    for name, rows in [("victim", victim), ("aggressor1", aggressor[1]), ("aggressor2", aggressor[2])]:
        if sorted(rows) != list(range(CODES)):
            raise CaseError(f"{path}: '{name}' lines for codes {sorted(rows)}, expected 0..15")
        if any(len(row) != width for row in rows.values()):
            raise CaseError(f"{path}: '{name}' lines need {width} cursors")
    table.victim = np.array([victim[c] for c in range(CODES)])
    table.aggressor = {k: np.array([aggressor[k][c] for c in range(CODES)]) for k in (1, 2)}
    for key in SCALARS:
        if key not in table.scalars:
            raise CaseError(f"{path}: no '{key}' line")
    for key in ("ui", "noise_mv", "cal_leak", "tap_settled", "decision_latency_ui", "code_latency_ui"):
        _numbers([table.scalars[key]], f"{path}: {key}")
    for key in ("cursors_before", "cursors_after", "victim_seed"):
        _integer(table.scalars[key], f"{path}: {key}")
    for which, seed in table.aggressor_seed.items():
        _integer(seed, f"{path}: aggressor_seed {which}")
    if sorted(table.aggressor_seed) != [1, 2] or table.tap is None or table.level is None:
        raise CaseError(f"{path}: aggressor seeds, tap or level missing")
    if sorted(table.trim) != sorted(SLICERS) or sorted(table.offset) != sorted(SLICERS):
        raise CaseError(f"{path}: trim and offset lines are needed for {', '.join(SLICERS)}")
    return table


def _row(values):
    return " ".join(f"{value:.7g}" for value in values)


def write_case(path, header, table, case_lines):
    lines = [f"# {line}" for line in header]
    lines += [f"corner {table.corner}", f"ui {table.scalars['ui']}",
              f"cursors_before {table.scalars['cursors_before']}", f"cursors_after {table.scalars['cursors_after']}"]
    lines += [f"victim {code} {_row(table.victim[code])}" for code in range(CODES)]
    for which in (1, 2):
        lines += [f"aggressor{which} {code} {_row(table.aggressor[which][code])}" for code in range(CODES)]
    lines += [f"aggressor_seed {which} {table.aggressor_seed[which]}" for which in (1, 2)]
    lines += [f"victim_seed {table.scalars['victim_seed']}", f"tap {_row(table.tap)}", f"level {_row(table.level)}"]
    lines += [f"trim {slicer} {_row(table.trim[slicer])}" for slicer in SLICERS]
    lines += [f"offset {slicer} {_row(table.offset[slicer])}" for slicer in SLICERS]
    lines += [f"{key} {table.scalars[key]}" for key in SCALARS[5:]]
    lines += case_lines
    Path(path).write_text("\n".join(lines) + "\n")


# REFERENCE LMS

@functools.lru_cache(maxsize=None)
def _prbs7(count, state):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(1.0 if bit else -1.0)
    return tuple(bits)


def prbs7(count, state):
    """PRBS-7 (x^7 + x^6 + 1) as +1/-1, the same sequence as model/measure.py."""
    return np.array(_prbs7(count, state))


def periodic_convolve(cursors, symbols, before):
    """y[n] = sum_k h[k] a[n - k] over one period of a periodic pattern."""
    total = np.zeros(symbols.size)
    for index, value in enumerate(cursors):
        total += value * np.roll(symbols, index - before)
    return total


def untapped(table):
    """Summer output of every bit of one period at each boost code, before the tap."""
    victim = prbs7(PERIOD, int(table.scalars["victim_seed"], 0))
    totals = []
    for boost in range(CODES):
        total = periodic_convolve(table.victim[boost], victim, table.before)
        for which in (1, 2):
            aggressor = prbs7(PERIOD, int(table.aggressor_seed[which], 0))
            total += periodic_convolve(table.aggressor[which][boost], aggressor, table.before)
        totals.append(total)
    return victim, np.array(totals)


def summer(table, boost, tap_code, cache=None):
    """Summer output of every bit of one period, tap on, decisions taken as correct. The tap is
    the settled share of its step from d(n-3) to d(n-1)."""
    victim, totals = cache or untapped(table)
    feedback = table.settled * np.roll(victim, 1) + (1 - table.settled) * np.roll(victim, 3)
    return victim, totals[boost] - table.tap[tap_code] * feedback


def crosstalk(table, boost):
    """Aggressor crosstalk at the summer output over one period, before the calibration short."""
    total = np.zeros(PERIOD)
    for which in (1, 2):
        aggressor = prbs7(PERIOD, int(table.aggressor_seed[which], 0))
        total += periodic_convolve(table.aggressor[which][boost], aggressor, table.before)
    return total


def cal_share(table, slicer, boost, trim):
    """Expected share of ones of a slicer with cal closed and the far end idle. The error slicer
    is held at level code 0."""
    target = table.level[0] if slicer == "error" else 0.0
    leak = float(table.scalars["cal_leak"]) * crosstalk(table, boost)
    z = leak + table.offset[slicer][boost] + table.trim[slicer][trim + TRIM_RANGE] - target
    return float(ndtr(z / max(table.sigma, 1e-6)).mean())


def calibrate(table, boost, start):
    """Trims that the reversal rule reaches from the trims `start`, on expected counts: each trim
    steps toward the minority and keeps whichever of the two codes at the first reversal has its
    share of ones nearer half."""
    trims = {}
    for slicer in SLICERS:
        trim = start[slicer]
        share = cal_share(table, slicer, boost, trim)
        up = share > 0.5
        for _ in range(TRIM_STEPS):
            if share == 0.5:
                break
            if trim == (TRIM_RANGE if up else -TRIM_RANGE):
                raise CaseError(f"the reference calibration of the {slicer} slicer at boost {boost} "
                                "ends one-sided at the end of its trim")
            following = trim + (1 if up else -1)
            next_share = cal_share(table, slicer, boost, following)
            if (next_share > 0.5) != up or next_share == 0.5:
                if abs(next_share - 0.5) <= abs(share - 0.5):
                    trim = following
                break
            trim, share = following, next_share
        trims[slicer] = trim
    return trims


def first_reversal(table, slicer, boost):
    """The two codes of a trim's first reversal from zero, the one before and the one after, on
    expected counts as in calibrate()."""
    trim = 0
    share = cal_share(table, slicer, boost, trim)
    up = share > 0.5
    for _ in range(TRIM_STEPS):
        following = trim + (1 if up else -1)
        if abs(following) > TRIM_RANGE:
            break
        if (cal_share(table, slicer, boost, following) > 0.5) != up:
            return trim, following
        trim = following
    raise CaseError(f"the {slicer} slicer's trim at boost {boost} reaches no reversal")


def error_offset(table, boost, trims):
    """What the error slicer adds to the summer output at a boost code under the given trims."""
    return table.offset["error"][boost] + table.trim["error"][trims["error"] + TRIM_RANGE]


def loop_gradients(table, boost, tap, level, offset, cache=None):
    """Mean sign-sign updates of level, tap and boost over the bits decided 1, with the noise
    averaged, and the err share. `offset` is what the error slicer adds at this boost."""
    victim, y = summer(table, boost, tap, cache)
    ones = victim > 0
    margin = y[ones] + offset - table.level[level]
    sigma = max(table.sigma, 1e-6)
    chance = ndtr(margin / sigma)
    sign = 2 * chance - 1
    return (chance.mean() - 0.5, np.mean(sign * np.roll(victim, 1)[ones]),
            np.mean(sign * np.roll(victim, 2)[ones]), chance.mean())


def resolved(loop, share):
    """Whether a tap or boost block gets a sign. Outside the band only the minority of err
    samples sign a block, and a loop that more likely than not sees END_HOLD blocks without one
    cannot follow its gradient."""
    minority = min(share, 1.0 - share)
    if minority >= BAND:
        return True
    return END_HOLD * BLOCK_ONES[loop] * minority >= math.log(2)


def lms_pass(table, gradients, first, start, loops, steps, settle):
    """Sign-sign steps of the named loops from the codes `start`, the others held. A tap or boost
    loop with no resolved sign holds, and freezes if the level is held against an end code
    meanwhile. Returns the codes visited once settled, the last codes and the mean tap update
    over the settled steps."""
    boost, tap, level = start
    frozen = set()
    visits = {"boost": set(), "tap": set(), "lms_level": set()}
    pull = []
    for step in range(steps):
        up_level, up_tap, up_boost, share = gradients(boost, tap, level, error_offset(table, boost, first))
        if step >= settle:
            visits["boost"].add(boost)
            visits["tap"].add(tap)
            visits["lms_level"].add(level)
            pull.append(up_tap)
        pinned = (level == 0 and up_level < 0) or (level == CODES6 - 1 and up_level > 0)
        for loop in ("tap", "boost"):
            if pinned and not resolved(loop, share):
                frozen.add(loop)
        level = int(np.clip(level + np.sign(up_level), 0, CODES6 - 1))
        if "tap" in loops and "tap" not in frozen and resolved("tap", share):
            tap = int(np.clip(tap + np.sign(up_tap), 0, CODES6 - 1))
        if "boost" in loops and "boost" not in frozen and resolved("boost", share):
            boost = int(np.clip(boost + np.sign(up_boost), 0, CODES - 1))
    return visits, (boost, tap, level), float(np.mean(pull))


def reference_gradients(table):
    cache = untapped(table)

    # the loops dither over a few codes, so most states come back
    @functools.lru_cache(maxsize=None)
    def gradients(boost, tap, level, offset):
        return loop_gradients(table, boost, tap, level, offset, cache)

    return gradients


def held_boost(table, boost, steps=600, settle=400):
    """Tap and level at one boost code from codes 0, as after the boost has frozen.
    Returns the tap codes visited once settled and the mean tap update over them."""
    first = calibrate(table, TOP_START, dict.fromkeys(SLICERS, 0))
    visits, _, pull = lms_pass(table, reference_gradients(table), first, (boost, 0, 0), ("tap",), steps, settle)
    return visits["tap"], pull


def lms_reference(table, steps=600, settle=400):
    """The training on expected counts. Calibration at the top code, then all three loops
    stepped together by the sign of their mean update. The logic freezes the boost first, at
    one of the codes it dithers over, and the tap and level then settle at that code, so each
    settled boost code is held in turn while the tap and level go on. Then calibration at each
    settled boost code and the level alone at the new error slicer trim.

    Returns the codes each loop visits once settled (lms_level is the level before the second
    calibration, level the level after it) and the mean err share in the level pass."""
    first = calibrate(table, TOP_START, dict.fromkeys(SLICERS, 0))
    gradients = reference_gradients(table)

    # LMS
    joint, codes, _ = lms_pass(table, gradients, first, (TOP_START, 0, 0), ("tap", "boost"), steps, settle)
    visits = {"boost": joint["boost"], "tap": set(), "lms_level": set()}
    taps = {}
    for boost in sorted(joint["boost"]):
        held, last, _ = lms_pass(table, gradients, first, (boost,) + codes[1:], ("tap",), steps, settle)
        taps[boost] = held["tap"]
        visits["tap"] |= held["tap"]
        visits["lms_level"] |= held["lms_level"]
    level = last[2]

    # LEVEL PASS
    visits["level"] = set()
    shares = []
    for boost in sorted(visits["boost"]):
        offset = error_offset(table, boost, calibrate(table, boost, first))
        for tap in sorted(taps[boost]):
            code = level
            for step in range(steps):
                up_level, _, _, share = gradients(boost, tap, code, offset)
                if step >= settle:
                    visits["level"].add(code)
                    shares.append(share)
                code = int(np.clip(code + np.sign(up_level), 0, CODES6 - 1))
    return {name: (min(codes), max(codes)) for name, codes in visits.items()}, float(np.mean(shares))


def ones_median(table, boost, tap):
    victim, y = summer(table, boost, tap)
    return float(np.median(y[victim > 0]))


def trim_range(table, slicer):
    return float(min(abs(table.trim[slicer][0]), abs(table.trim[slicer][-1])))


def dc_gain(table):
    return table.victim.sum(axis=1)


# CASES

def expect(name, low, high):
    return f"expect {name} {low:g} {high:g}"


def sound_checks():
    return [expect("readback_mismatches", 0, 0), expect("cycle_cap_hit", 0, 0), expect("poll_timeout", 0, 0),
            expect("cal_bits_live", 0, 0), expect("steps_while_idle", 0, 0), expect("word_mismatches", 0, 0),
            expect("stale_words", 0, 0)]


def converged_checks():
    return [expect("converged", 1, 1), expect("stuck", 0, 0), expect("cal_timeout", 0, 0), expect("no_idle", 0, 0),
            expect("lms_timeout", 0, 0),
            expect("training_time_us", 0, US_LIMIT), expect("cal_passes", 2, 2), expect("cal1_boost", 15, 15),
            expect("cal2_boost_miss", 0, 0),
            expect("cal_at_converged", 0, 0), expect("idle_at_converged", 0, 0)]


def stuck_checks():
    return [expect("converged", 0, 0), expect("stuck", 1, 1), expect("cal_timeout", 0, 0), expect("no_idle", 0, 0),
            expect("lms_timeout", 0, 0), expect("training_time_us", US_LIMIT, 1e9), expect("cal_passes", 1, 1),
            expect("cal1_boost", 15, 15)]


# One trim code either side of the nearest.
TRIM_MISS = 1


def trim_checks():
    return [expect(f"trim_{slicer}_miss", -TRIM_MISS, TRIM_MISS) for slicer in SLICERS]


# Sign-sign loops freeze on one of the codes they dither over, and a seed moves that by up to two
# codes on a nominal table, so each window is the reference's settled codes widened by two.
def code_checks(reference, margin=2):
    names = {"boost": ("boost_code", CODES - 1), "tap": ("tap_code", CODES6 - 1), "level": ("level_code", CODES6 - 1)}
    lines = []
    for loop, (figure, top) in names.items():
        low, high = reference[loop]
        lines.append(expect(figure, max(low - margin, 0), min(high + margin, top)))
    return lines


def with_mismatch(table):
    """The table's own path offsets, or a fixed sample that scales with the DC gain."""
    if any(np.any(table.offset[slicer] != 0) for slicer in SLICERS):
        return table, "the source table's path offsets"
    made = table.copy()
    gain = dc_gain(table) / dc_gain(table)[TOP_START]
    for slicer in SLICERS:
        made.offset[slicer] = MISMATCH_MV[slicer] * 1e-3 * gain
    text = ", ".join(f"{slicer} {MISMATCH_MV[slicer]:+g} mV" for slicer in SLICERS)
    return made, f"path offsets at the top code of {text}, scaled with the DC gain over the codes"


def lms_case(table):
    reference, share = lms_reference(table)
    lines = code_checks(reference)
    if 0.3 <= share <= 0.7:
        lines.append(expect("err_share", 0.2, 0.8))
    return reference, lines


def h2_slope(table, crossing, best=None):
    """Every code gets the cursors of the source's LMS-best code (or of `best`), with h2 falling
    through zero at the code `crossing`, so the boost loop's best code is set by hand."""
    if best is None:
        reference, _ = lms_reference(table)
        best = (reference["boost"][0] + reference["boost"][1]) // 2
    made = table.copy()
    main = table.victim[best, table.cursor(0)]
    for code in range(CODES):
        made.victim[code] = table.victim[best]
        made.victim[code, table.cursor(2)] = 0.02 * main * (crossing - code)
        made.aggressor[1][code] = table.aggressor[1][best]
        made.aggressor[2][code] = table.aggressor[2][best]
        for slicer in SLICERS:
            made.offset[slicer][code] = table.offset[slicer][best]
    return made, best


def tap_top(table, boost):
    """Cursors of one code at every code, so the boost cannot carry h1 away, and tap weights
    that reach 0.6 of that h1 at code 63. Where the trained boost leaves h1 too small for the
    sign-sign tap to pull hard at code 63, the cursors of a lower code are taken."""
    for source in range(boost, -1, -1):
        made, _ = h2_slope(table, float(source), best=source)
        h1 = table.victim[source, table.cursor(1)]
        made.tap = 0.6 * h1 * np.arange(CODES6) / (CODES6 - 1)
        made.tap[0] = 0.0
        taps, pull = held_boost(made, source)
        if taps == {CODES6 - 1} and pull >= TAP_PULL:
            return made, source, h1
    raise CaseError(f"no boost code from {boost} down gives the tap a mean update of {TAP_PULL:g} at code 63")


def accepted_boost(reference, margin=2):
    """The boost codes that the case's boost_code window accepts."""
    low, high = reference["boost"]
    return range(max(low - margin, 0), min(high + margin, CODES - 1) + 1)


def tap_bottom(table, boost):
    """Cursors of one code at every code, so the boost cannot carry h1 past the tap weights, and
    tap weights raised by 1.5 times that h1, so code 0 over-cancels it. Where the trained boost
    leaves h1 too small for the sign-sign tap to be pushed hard at code 0, the cursors of a lower
    code are taken."""
    for source in range(boost, -1, -1):
        made, _ = h2_slope(table, float(source), best=source)
        h1 = table.victim[source, table.cursor(1)]
        made.tap = 1.5 * h1 + table.tap - table.tap[0]
        taps, pull = held_boost(made, source)
        if taps == {0} and pull <= -TAP_PULL:
            return made, source, h1
    raise CaseError(f"no boost code from {boost} down gives the tap a mean update of {-TAP_PULL:g} at code 0")


def ctle_offset(table, crossing=CTLE_CROSSING):
    """Cursors of the source's LMS-best code at every code with h2 crossing zero at `crossing`, so
    the boost trains well below the top code, and path offsets that are mostly a CTLE input offset
    carried by the source table's DC gain. Returns the table, the source code, the CTLE part at the
    top code (V) and the trims of the first calibration."""
    made, best = h2_slope(table, crossing)
    gain = dc_gain(table) / dc_gain(table)[TOP_START]
    ctle = CTLE_OFFSET_MV[table.corner] * 1e-3
    for slicer in SLICERS:
        made.offset[slicer] = ctle * gain + OWN_OFFSET_MV[slicer] * 1e-3
    return made, best, ctle, calibrate(made, TOP_START, dict.fromkeys(SLICERS, 0))


def centred_on_trim(table, slicer, offset):
    """The path offset nearest `offset` that a trim code cancels exactly. Half-way between two codes
    calibration keeps either on the noise, and a case whose loops hang on that trim then trains
    differently from seed to seed."""
    target = table.level[0] if slicer == "error" else 0.0
    trim = int(np.argmin(np.abs(offset + table.trim[slicer] - target)))
    return target - table.trim[slicer][trim]


def nearest_trim(table, slicer, boost):
    """The trim that best cancels the path offset at a boost code, as the harness reckons it."""
    target = table.level[0] if slicer == "error" else 0.0
    return int(np.argmin(np.abs(table.offset[slicer][boost] + table.trim[slicer] - target))) - TRIM_RANGE


def ctle_trim_checks(table, first, codes, residual=TRIM_MISS):
    """Windows on the final trims that cover the nearest trim at every accepted boost code,
    widened by the residual that trim_checks allow. The trims of the first calibration must
    lie outside each window, or the case could pass without the second calibration."""
    lines = []
    for slicer in SLICERS:
        nearest = [nearest_trim(table, slicer, code) for code in codes]
        low, high = min(nearest) - residual, max(nearest) + residual
        if low <= first[slicer] <= high:
            raise CaseError(f"the ctle_offset case at {table.corner} puts the {slicer} slicer's trim of the "
                            f"first calibration ({first[slicer]}) inside its window {low}..{high}")
        if max(abs(low), abs(high)) > TRIM_RANGE - 2 * residual:
            raise CaseError(f"the ctle_offset case at {table.corner} takes the {slicer} slicer's trim to "
                            f"{low}..{high}, too near the end of its range")
        lines.append(expect(f"trim_{slicer}", low, high))
    return lines


def make_cases(table, seed):
    corner = table.corner
    cases = []
    mismatched, mismatch_text = with_mismatch(table)

    # normal training
    normal, normal_lines = lms_case(mismatched)
    cases.append(("normal", f"training on the corner's table with {mismatch_text}",
                  mismatched, [], converged_checks() + normal_lines + trim_checks()))

    # an offset past the trim range
    beyond = mismatched.copy()
    slicer, sign = {"tt": ("even", 1), "ss": ("odd", -1), "ff": ("error", 1)}.get(corner, ("even", 1))
    beyond.offset[slicer] = np.full(CODES, sign * 1.4 * trim_range(table, slicer))
    cases.append(("offset_beyond_trim",
                  f"the {slicer} slicer's path offset is 1.4 times its trim range at every code, "
                  "so calibration must end flagged and never converged",
                  beyond, [], [expect("converged", 0, 0), expect("cal_timeout", 1, 1),
                               expect(f"cal_timeout_{slicer}", 1, 1), expect(f"trim_{slicer}", TRIM_RANGE * sign, TRIM_RANGE * sign),
                               expect("cal_passes", 1, 1), expect("cal1_boost", 15, 15),
                               expect("training_time_us", US_LIMIT, 1e9)]))

    # boost held at each end
    for end, crossing in (("top", 18.0), ("bottom", -3.0)):
        made, best = h2_slope(mismatched, crossing)
        reference, lines = lms_case(made)
        lines = _without(lines, "boost_code")
        code = CODES - 1 if end == "top" else 0
        cases.append((f"boost_{end}", f"every code carries the cursors of code {best} with h2 crossing zero at "
                      f"code {crossing:g}, so the boost loop's best code is its {end} end",
                      made, [], converged_checks() + [expect("boost_code", code, code)] + lines + trim_checks()))

    # tap held at each end
    boost = (normal["boost"][0] + normal["boost"][1]) // 2
    steps = np.arange(CODES6)
    made, source, source_h1 = tap_top(mismatched, boost)
    reference, lines = lms_case(made)
    if reference["tap"] != (CODES6 - 1, CODES6 - 1):
        raise CaseError(f"the tap_top case at {corner} settles the reference tap at "
                        f"{reference['tap'][0]}..{reference['tap'][1]}, not at code 63")
    cases.append(("tap_top", f"every code carries the cursors of code {source} with h2 crossing zero there, and tap "
                  f"weights scaled so that code 63 cancels 0.6 of its h1 ({source_h1 * 1e3:.1f} mV). Code {source} is "
                  f"the highest from the trained boost {boost} down at which the tap's mean update at code 63 "
                  f"is {TAP_PULL:g} or more",
                  made, [], converged_checks() + [expect("tap_code", 63, 63)] + _without(lines, "tap_code")
                  + trim_checks()))
    made, source, source_h1 = tap_bottom(mismatched, boost)
    reference, lines = lms_case(made)
    if reference["tap"] != (0, 0):
        raise CaseError(f"the tap_bottom case at {corner} settles the reference tap at "
                        f"{reference['tap'][0]}..{reference['tap'][1]}, not at code 0")
    cases.append(("tap_bottom", f"every code carries the cursors of code {source} with h2 crossing zero there, and tap "
                  f"weights raised by 1.5 times its h1 ({source_h1 * 1e3:.1f} mV), so code 0 already over-cancels it "
                  f"at every boost code. Code {source} is the highest from the trained boost {boost} down at which "
                  f"the tap's mean update at code 0 is {-TAP_PULL:g} or less",
                  made, [], converged_checks() + [expect("tap_code", 0, 0)] + _without(lines, "tap_code")
                  + trim_checks()))

    # level held at each end
    tap = (normal["tap"][0] + normal["tap"][1]) // 2
    median = ones_median(mismatched, boost, tap)
    made = mismatched.copy()
    made.level = 0.6 * median * steps / (CODES6 - 1)
    _, lines = lms_case(made)
    cases.append(("level_top", f"level steps scaled so that code 63 sits at 0.6 of the median of the ones "
                  f"({median * 1e3:.1f} mV). The level is held at code 63 with every err 1, the tap and boost get "
                  "no sign and freeze starved, so the training must end stuck and never converged",
                  made, [], stuck_checks() + [expect("level_code", 63, 63)] + trim_checks()))

    made, best = h2_slope(mismatched, -3.0)
    room = trim_range(table, "error") - abs(made.offset["error"][TOP_START])
    median = ones_median(made, 0, tap)
    scale = 0.4 * room / median
    made.victim *= scale
    made.aggressor[1] *= scale
    made.aggressor[2] *= scale
    top = made.offset["error"][TOP_START]
    raised = centred_on_trim(made, "error", top + 0.6 * room) - top
    made.offset["error"][TOP_START] += raised
    _, lines = lms_case(made)
    cases.append(("level_bottom", f"cursors of code {best} scaled by {scale:.3f} with h2 crossing zero at code -3, "
                  f"and the error slicer's path offset {raised * 1e3:.1f} mV higher at the top code only, where a "
                  "trim code cancels it. "
                  "Calibration at the top code trims it away, so once the boost runs down from the top code the "
                  "error slicer sits above most ones and the level is held at code 0 through the LMS pass. "
                  "There the tap and boost get no sign and freeze starved, so the training must end stuck and "
                  "never converged",
                  made, [], stuck_checks() + [expect("level_code", 0, 0)]))

    # link partner slow both ways
    delay = int(0.9 * WAIT_CYCLES * UI_PER_WORD)
    _, lines = lms_case(mismatched)
    cases.append(("slow_partner", f"the link partner takes {delay} UI to fall idle and {delay} UI to resume, "
                  f"0.9 of the firmware's waits of {WAIT_CYCLES} clk_word cycles",
                  mismatched, [f"partner_idle_delay {delay}", f"partner_resume_delay {delay}"],
                  converged_checks() + lines + trim_checks()))

    # calibration where the trim would dither
    made = table.copy()
    steps_mv = []
    for slicer, code in zip(SLICERS, (6, -12, 4)):
        trim = table.trim[slicer]
        reference_level = table.level[0] if slicer == "error" else 0.0
        made.offset[slicer] = np.full(CODES, reference_level - (trim[code + TRIM_RANGE] + trim[code + TRIM_RANGE + 1]) / 2)
        steps_mv.append(abs(trim[code + TRIM_RANGE] - trim[code + TRIM_RANGE + 1]) * 1e3)
    made.scalars["noise_mv"] = f"{0.8 * min(steps_mv):.4g}"
    _, lines = lms_case(made)
    cases.append(("cal_dither", "every path offset halfway between trim codes 6 and 7 (even), -12 and -11 (odd) and "
                  "4 and 5 (error), with noise of 0.8 of the smallest of those trim steps, so each slicer sees "
                  "its count of ones near half at two codes",
                  made, [], converged_checks() + lines + trim_checks()))

    # path offset mostly the CTLE's
    made, best, ctle, first = ctle_offset(table)
    reference, lines = lms_case(made)
    codes = accepted_boost(reference)
    if TOP_START in codes:
        raise CaseError(f"the ctle_offset case at {corner} accepts the top boost code, where the first "
                        "calibration's trims already fit")
    trims = ctle_trim_checks(made, first, codes)
    gain = dc_gain(table) / dc_gain(table)[TOP_START]
    own = ", ".join(f"{slicer} {OWN_OFFSET_MV[slicer]:+g} mV" for slicer in SLICERS)
    trimmed = ", ".join(f"{slicer} {first[slicer]:+d}" for slicer in SLICERS)
    cases.append(("ctle_offset", f"every code carries the cursors of code {best} with h2 crossing zero at code "
                  f"{CTLE_CROSSING:g}, and the case accepts a boost of {codes[0]} to {codes[-1]}. Each path offset "
                  f"is the same CTLE input offset, {ctle * 1e3:+g} mV at the top code, carried by the source table's "
                  f"DC gain ({ctle * gain[codes[-1]] * 1e3:+.1f} to {ctle * gain[codes[0]] * 1e3:+.1f} mV over those "
                  "codes), "
                  f"plus each path's own ({own}). The first calibration trims {trimmed} at the top code, which "
                  "miss the nearest trims at every accepted boost code by more than the residual checked, so only "
                  "the second calibration can land them",
                  made, [], converged_checks() + lines + trim_checks() + trims))

    # loop limits written during calibration
    poll = LIMIT_WRITE_POLL[corner]
    window = 3
    loop = LOOP_RESET & ~0xF | window
    cases.append(("limit_write", f"at status poll {poll}, during the first calibration, the firmware's bus writes "
                  f"LIMIT_LOOP with a window of {1 << window} words in place of 64, below the count of the window "
                  "then running",
                  mismatched, [f"poke {poll} 0x{ADDRESS_LIMIT_LOOP:02X} 0x{loop:08X}"],
                  converged_checks() + [expect("poke_step", STEP_CAL1, STEP_CAL1)] + normal_lines + trim_checks()))

    # far end idle after the wait, and never within the time-out
    delay = int(1.1 * WAIT_CYCLES * UI_PER_WORD)
    cases.append(("partner_past_wait", f"the link partner takes {delay} UI to fall idle, 1.1 of the firmware's wait "
                  f"of {WAIT_CYCLES} clk_word cycles, so the first calibration runs on a live line and the idle "
                  "check must send it back until the line is quiet",
                  mismatched, [f"partner_idle_delay {delay}"], converged_checks() + normal_lines + trim_checks()))
    delay = ABSENT_PARTNER_UI
    cases.append(("late_partner", f"the link partner takes {delay} UI to fall idle, past the calibration time-out, "
                  "so the training must end in a flagged calibration time-out with no_idle set",
                  mismatched, [f"partner_idle_delay {delay}"],
                  [expect("converged", 0, 0), expect("cal_timeout", 1, 1), expect("no_idle", 1, 1),
                   expect("cal_timeout_even", 0, 0), expect("cal_timeout_odd", 0, 0), expect("cal_timeout_error", 0, 0),
                   expect("cal_passes", 1, 1), expect("training_time_us", US_LIMIT, 1e9)], LIVE_CAL))

    # settle count below the loop latency
    cases.append(("settle_short", f"a settle count of {SHORT_SETTLE} words, one below the {SHORT_SETTLE + 1} words "
                  "that a code step takes through the output flops, the lane's code path and decision path and "
                  "the capture, so the loops must integrate words decided under the codes before a step. The case "
                  "expects that outcome (stale_words 1 or more)",
                  mismatched, [f"limits loop 0x{LOOP_RESET & 0x0FFFFFFF | SHORT_SETTLE << 28:08X}"],
                  [expect("stale_words", 1, 1e9)], STALE))

    # restart mid-training
    poll = RESTART_POLL[corner]
    cases.append(("restart", f"at status poll {poll}, in the LMS step, the firmware's bus writes CTRL with START and "
                  "SOFT_RESET together, and the training must start again from the top",
                  mismatched, [f"poke {poll} 0x{ADDRESS_CTRL:02X} 0x3"],
                  converged_checks() + [expect("restarts", 1, 1), expect("poke_step", STEP_LMS, STEP_LMS)]
                  + normal_lines + trim_checks()))

    # calibration's choice at the first reversal
    made = table.copy()
    steps_mv = []
    for slicer, code, fraction in zip(SLICERS, CHOICE_CODES, CHOICE_FRACTIONS):
        trim = table.trim[slicer]
        reference_level = table.level[0] if slicer == "error" else 0.0
        low, high = trim[code + TRIM_RANGE], trim[code + TRIM_RANGE + 1]
        made.offset[slicer] = np.full(CODES, reference_level - (low + fraction * (high - low)))
        steps_mv.append(abs(high - low) * 1e3)
    made.scalars["noise_mv"] = f"{CHOICE_NOISE * min(steps_mv):.4g}"
    kept = calibrate(made, TOP_START, dict.fromkeys(SLICERS, 0))
    choices = []
    for slicer in SLICERS:
        before, after = first_reversal(made, slicer, TOP_START)
        if kept[slicer] not in (before, after):
            raise CaseError(f"the trim_choice case at {corner} keeps the {slicer} trim at {kept[slicer]}, "
                            f"neither code of its reversal {before}, {after}")
        choices.append(kept[slicer] == before)
    if all(choices) or not any(choices):
        raise CaseError(f"the trim_choice case at {corner} takes the same choice at every slicer's reversal")
    said = ", ".join(f"{slicer} {kept[slicer]:+d} {'stepped back' if back else 'kept'}"
                     for slicer, back in zip(SLICERS, choices))
    _, lines = lms_case(made)
    cases.append(("trim_choice", f"every path offset {', '.join(f'{f:g}' for f in CHOICE_FRACTIONS)} of the way from "
                  f"trim codes {', '.join(f'{c:+d}' for c in CHOICE_CODES)} to the next code up (even, odd, error), with "
                  f"noise of {CHOICE_NOISE:g} of the smallest of those trim steps, so that at each first reversal one "
                  "code is clearly nearer half. From zero trims calibration must step back to the code before the "
                  f"reversal at some slicers and keep the code after it at others ({said}), and each later "
                  "calibration starts from those codes and steps back at every slicer",
                  made, [], converged_checks() + lines
                  + [expect(f"trim_{slicer}", kept[slicer], kept[slicer]) for slicer in SLICERS]
                  + [expect(f"trim_{slicer}_miss", 0, 0) for slicer in SLICERS]))

    # longest walk of the trims
    made = table.copy()
    for slicer, code in zip(SLICERS, REACH_CODES):
        reference_level = table.level[0] if slicer == "error" else 0.0
        made.offset[slicer] = np.full(CODES, reference_level - table.trim[slicer][code + TRIM_RANGE])
    _, lines = lms_case(made)
    cases.append(("trim_reach", f"every path offset cancelled exactly by trim codes "
                  f"{', '.join(f'{c:+d}' for c in REACH_CODES)} (even, odd, error) at every boost code, three codes "
                  f"inside the ends, so the first calibration walks {max(abs(c) for c in REACH_CODES)} codes from "
                  "zero and the training must still converge within the training time",
                  made, [], converged_checks() + lines
                  + [expect(f"trim_{slicer}", code - TRIM_MISS, code + TRIM_MISS)
                     for slicer, code in zip(SLICERS, REACH_CODES)] + trim_checks()))

    made_cases = []
    for index, (name, text, made, extra, checks, *left_out) in enumerate(cases):
        skipped = tuple(f"expect {figure} " for figure in (left_out[0] if left_out else ()))
        sound = [line for line in sound_checks() if not line.startswith(skipped)] if skipped else sound_checks()
        made_cases.append((f"{corner}_{name}", text, made, extra + [f"seed {seed + index}"], sound + checks))
    return made_cases


def _without(lines, figure):
    return [line for line in lines if not line.startswith(f"expect {figure} ")]


def source_tables(out, given, notes):
    """The model table of every corner: a given one is copied into `out` as model_CORNER.table
    with its note as the first comment, and any other corner keeps the copy already there."""
    for corner in given:
        if corner not in CORNERS:
            raise CaseError(f"--table {corner}=...: unknown corner, expected one of {', '.join(CORNERS)}")
        if corner not in notes:
            raise CaseError(f"no --note {corner}=... naming the run that made {given[corner]}")
    for corner in notes:
        if corner not in given:
            raise CaseError(f"--note {corner}=... given without a --table for {corner}")
    sources = {}
    for corner in CORNERS:
        target = Path(out, f"model_{corner}.table")
        path = Path(given.get(corner, target))
        table = read_table(path)
        if table.corner != corner:
            raise CaseError(f"{path}: holds corner {table.corner}, not {corner}")
        if corner in given and target.exists() and path.resolve() == target.resolve():
            raise CaseError(f"{path} is already the {corner} table; leave out --table to make the cases from it")
        if not table.comments and corner not in notes:
            raise CaseError(f"{path}: no comment names the run that made it")
        sources[corner] = (path, target, table)
    tables = {}
    for corner, (path, target, table) in sources.items():
        if corner in given:
            text = "".join(f"# {without_paths(line[1:].strip())}\n" if line.startswith("#") else line + "\n"
                           for line in path.read_text().splitlines())
            target.write_text(f"# {notes[corner]}\n" + text)
            table = read_table(target)
        tables[corner] = (target, table)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the logic bench's cases from the model table of each corner, "
                                     "model_CORNER.table in --out unless a new one is given.")
    parser.add_argument("--table", action="append", default=[], metavar="CORNER=PATH",
                        help="a new model table for the corner, copied to model_CORNER.table first")
    parser.add_argument("--note", action="append", default=[], metavar="CORNER=TEXT",
                        help="the run that made the new table of the corner")
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)

    try:
        given, notes = {}, {}
        for option, items, target in (("--table", args.table, given), ("--note", args.note, notes)):
            for item in items:
                corner, _, value = item.partition("=")
                if not value:
                    raise CaseError(f"{option} {item}: expected CORNER=...")
                target[corner] = value
        written = 0
        for corner, (path, table) in source_tables(args.out, given, notes).items():
            for name, text, made, extra, checks in make_cases(table, CORNER_SEEDS[corner]):
                header = [f"Made by {GENERATOR}; change the generator, not this file.",
                          f"Source table: {path.name}"]
                header += [f"Source note: {without_paths(comment)}" for comment in table.comments]
                header += [f"Case {name}: {text}."]
                write_case(Path(args.out, f"{name}.case"), header, made, extra + checks)
                written += 1
    except (CaseError, OSError) as error:
        print(f"make_cases: {error}", file=sys.stderr)
        return 2
    print(f"make_cases: wrote {written} cases to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
