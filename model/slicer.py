import argparse
import math
import sys
from pathlib import Path

SLICERS = ("even", "odd", "error")
TRIM_END = 63
LEVEL_END = 63


class SlicerError(ValueError):
    pass


# RECORDS

def read_records(path):
    """The probe pairs of slicer_steps_*.sp, one a line.

    Each line holds the kind, slicer and code, the summer output x (V) just before each of the
    two clock edges with the latch q - qb after it, then for each delay after the slicer's own
    clock edge the StrongARM's setb - resetb at both probes.
    """
    path = Path(path)
    if not path.is_file():
        raise SlicerError(f"{path}: no such file")
    records = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path.name}:{number}"
        if len(words) < 10 or (len(words) - 7) % 3:
            raise SlicerError(f"{where}: {len(words)} columns, expected 7 and three for each delay")
        kind, slicer, code = words[:3]
        if kind not in ("trim", "level"):
            raise SlicerError(f"{where}: unknown kind {kind!r}")
        if slicer not in SLICERS:
            raise SlicerError(f"{where}: unknown slicer {slicer!r}")
        try:
            code = int(code)
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise SlicerError(f"{where}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SlicerError(f"{where}: a value is not finite")
        x1, q1, x2, q2 = values[:4]
        regeneration = [tuple(values[index:index + 3]) for index in range(4, len(values), 3)]
        delays = [delay for delay, _, _ in regeneration]
        if delays != sorted(delays) or len(set(delays)) != len(delays):
            raise SlicerError(f"{where}: the delays do not rise")
        records.append({"kind": kind, "slicer": slicer, "code": code, "probes": ((x1, q1), (x2, q2)),
                        "regeneration": regeneration, "where": where})
    return records


# THRESHOLD

def decisions(record, vdd):
    """0 or 1 for each probe; a latch between the rails is no decision."""
    found = []
    for x, latch in record["probes"]:
        if abs(latch) < 0.5 * vdd:
            raise SlicerError(f"{record['where']}: the latch reads {latch:.3f} V at {x * 1e3:.2f} mV, no decision")
        found.append(int(latch > 0))
    return found


def bracketed(record, vdd):
    """True when the low probe decides 0 and the high one 1."""
    (x1, _), (x2, _) = record["probes"]
    if not x1 < x2:
        raise SlicerError(f"{record['where']}: the probes sit at {x1 * 1e3:.2f} and {x2 * 1e3:.2f} mV, not rising")
    return decisions(record, vdd) == [0, 1]


def threshold(record, vdd, linear):
    """Summer output at which the decision flips, from a probe pair that decides 0 then 1.

    The StrongARM's regeneration difference y falls through zero at the flip. Early after the
    clock edge it still carries the edge's own transient, and late it saturates, so the flip is
    read at the latest delay whose two values lie within +-linear and agree in sign with the
    decisions (y > 0 decides 0), on the line through them.

    A probe that sits within a fraction of a millivolt of the flip regenerates so slowly that
    its sign can disagree at every delay, although its latch decides in the end. The line
    through the latest linear delay that still falls from the low probe to the high one then
    crosses zero just outside the pair, and the crossing is held inside the bracket, which the
    decisions prove. With no such delay the middle of the bracket stands. Returns the threshold
    and the bracket width, in volts.
    """
    if not bracketed(record, vdd):
        raise SlicerError(f"{record['where']}: the probes decide {decisions(record, vdd)}, not 0 then 1")
    (x1, _), (x2, _) = record["probes"]
    agreeing, falling = None, None
    for _, y1, y2 in record["regeneration"]:
        if linear > y1 > 0 > y2 > -linear:
            agreeing = x1 + y1 * (x2 - x1) / (y1 - y2)
        elif abs(y1) < linear and abs(y2) < linear and y1 > y2:
            falling = x1 + y1 * (x2 - x1) / (y1 - y2)
    if agreeing is not None:
        return agreeing, x2 - x1
    if falling is not None:
        return min(max(falling, x1), x2), x2 - x1
    return (x1 + x2) / 2, x2 - x1


def thresholds(records, vdd, linear, widest, expect=()):
    """Threshold per (kind, slicer, code), one record each.

    The deck writes a pair only once it brackets the flip within widest (V), so any other
    record is an error, as is a missing one of expect. The error slicer's trim 0 is also its
    level 0.
    """
    found = {}
    for record in records:
        key = (record["kind"], record["slicer"], record["code"])
        if key in found:
            raise SlicerError(f"{record['where']}: {' '.join(map(str, key))} was found before")
        flip, width = threshold(record, vdd, linear)
        if width > widest:
            raise SlicerError(f"{record['where']}: the bracket is {width * 1e3:.2f} mV wide, "
                              f"more than {widest * 1e3:.2f} mV")
        found[key] = (flip, width)
    if ("trim", "error", 0) in found and ("level", "error", 0) not in found:
        found[("level", "error", 0)] = found[("trim", "error", 0)]
    missing = [key for key in expect if key not in found]
    if missing:
        raise SlicerError("no probe pair brackets the flip of " + ", ".join(" ".join(map(str, key)) for key in missing))
    return found


def expected(text):
    """kind:slicer:code items, comma separated."""
    keys = []
    for item in filter(None, text.split(",")):
        parts = item.split(":")
        if len(parts) != 3 or parts[0] not in ("trim", "level") or parts[1] not in SLICERS:
            raise SlicerError(f"cannot read {item!r} as kind:slicer:code")
        try:
            keys.append((parts[0], parts[1], int(parts[2])))
        except ValueError:
            raise SlicerError(f"cannot read {item!r} as kind:slicer:code") from None
    return keys


# STEPS

def steps(found):
    """Level thresholds and trim voltages as slicer_steps.txt holds them.

    A trim adds minus its shift of the threshold from that slicer's code 0, so every table
    reads 0 at code 0 and falls with the signed code.
    """
    levels = {code: flip for (kind, _, code), (flip, _) in found.items() if kind == "level"}
    if 0 not in levels or LEVEL_END not in levels:
        raise SlicerError(f"the level codes {sorted(levels)} miss 0 or {LEVEL_END}")
    codes = sorted(levels)
    for lower, upper in zip(codes, codes[1:]):
        if not levels[upper] > levels[lower]:
            raise SlicerError(f"level {upper} sits at {levels[upper] * 1e3:.2f} mV, not above "
                              f"level {lower} at {levels[lower] * 1e3:.2f} mV")

    trims = {}
    for slicer in SLICERS:
        table = {code: flip for (kind, name, code), (flip, _) in found.items()
                 if kind == "trim" and name == slicer}
        for end in (-TRIM_END, 0, TRIM_END):
            if end not in table:
                raise SlicerError(f"the {slicer} slicer has no trim {end:+d}")
        zero = table[0]
        added = {code: -(flip - zero) for code, flip in table.items()}
        codes = sorted(added)
        for lower, upper in zip(codes, codes[1:]):
            if not added[upper] < added[lower]:
                raise SlicerError(f"the {slicer} trim adds {added[upper] * 1e3:.2f} mV at {upper:+d}, "
                                  f"not less than {added[lower] * 1e3:.2f} mV at {lower:+d}")
        trims[slicer] = added
    return levels, trims


def write_steps(path, levels, trims):
    lines = [f"level {code} {volts:.6e}" for code, volts in sorted(levels.items())]
    for slicer in SLICERS:
        lines += [f"trim {slicer} {code} {volts:.6e}" for code, volts in sorted(trims[slicer].items())]
    Path(path).write_text("\n".join(lines) + "\n")


# FIGURES

def largest_step(table):
    """Largest mean step between neighbouring codes of a table, in volts per code."""
    codes = sorted(table)
    return max(abs(table[upper] - table[lower]) / (upper - lower) for lower, upper in zip(codes, codes[1:]))


def figures(found, levels, trims):
    values = {
        "level_full_scale_mv": (levels[LEVEL_END] - levels[0]) * 1e3,
        "level_step_mean_mv": (levels[LEVEL_END] - levels[0]) / LEVEL_END * 1e3,
        "level_step_max_mv": largest_step(levels) * 1e3,
    }
    for slicer in SLICERS:
        table = trims[slicer]
        values[f"trim_{slicer}_top_mv"] = table[TRIM_END] * 1e3
        values[f"trim_{slicer}_bottom_mv"] = table[-TRIM_END] * 1e3
        values[f"trim_{slicer}_step_max_mv"] = largest_step(table) * 1e3
        values[f"trim_{slicer}_zero_threshold_mv"] = found[("trim", slicer, 0)][0] * 1e3
    values["steps_bracket_max_mv"] = max(width for _, width in found.values()) * 1e3
    return values


# KICKBACK

def wave_rows(path, numbered_lines, width):
    """Rows of a waveform file as floats, each of width columns, with time rising in the first."""
    rows = []
    for number, line in numbered_lines:
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise SlicerError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SlicerError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SlicerError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 100:
        raise SlicerError(f"{path}: {len(rows)} samples, too few")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SlicerError(f"{path}: time does not rise")
    return rows


def read_waves(path):
    """kickback.txt: time, even and odd summer outputs, both bench clocks, one sample a line."""
    path = Path(path)
    if not path.is_file():
        raise SlicerError(f"{path}: no such file")
    lines = list(enumerate(path.read_text(errors="replace").splitlines(), start=1))
    if lines and lines[0][1].split() and not lines[0][1].split()[0][0].isdigit() \
            and lines[0][1].split()[0][0] not in "+-.":
        lines = lines[1:]
    return list(zip(*wave_rows(path, lines, 5)))


def rising(times, clock, level):
    """Times at which clock rises through level, interpolated."""
    edges = []
    for index in range(1, len(times)):
        if clock[index - 1] < level <= clock[index]:
            share = (level - clock[index - 1]) / (clock[index] - clock[index - 1])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def sample(times, wave, instant):
    for index in range(1, len(times)):
        if times[index] >= instant:
            share = (instant - times[index - 1]) / (times[index] - times[index - 1])
            return wave[index - 1] + share * (wave[index] - wave[index - 1])
    raise SlicerError(f"no sample at {instant * 1e12:.1f} ps")


def dips(times, wave, edges, window):
    """(level, dip, overshoot) at each clock edge, volts.

    The level is the summer output 1 ps before the bench clock edge. The dip is how far the
    output falls toward zero from it within window after the edge, and the overshoot how far
    it rises away from zero.
    """
    found = []
    for edge in edges:
        level = sample(times, wave, edge - 1e-12)
        inside = [value for time, value in zip(times, wave) if edge <= time <= edge + window]
        if not inside or times[-1] < edge + window:
            raise SlicerError(f"the run ends before {(edge + window) * 1e12:.1f} ps")
        sign = 1.0 if level >= 0 else -1.0
        away = [sign * value for value in inside]
        found.append((abs(level), abs(level) - min(away), max(away) - abs(level)))
    return found


def kickback_figures(even, odd, stated):
    """The even output's dip at the stated level, interpolated between the levels run, the dip
    per volt of level of each output, fitted through the origin, and the largest dip and
    overshoot of each.

    Where the summer cannot reach the stated level (a front end with little gain, at a crossed
    corner), the dip is taken at the highest level it reached, and where its own offset lifts
    every level past the stated one, at the lowest. kickback_level_mv gives the level used.
    """
    even = sorted(even)
    levels = [level for level, _, _ in even]
    stated = min(max(stated, levels[0]), levels[-1])
    at = None
    for (low, low_dip, _), (high, high_dip, _) in zip(even, even[1:]):
        if low <= stated <= high and high > low:
            at = low_dip + (stated - low) / (high - low) * (high_dip - low_dip)
            break
    values = {"kickback_level_mv": stated * 1e3, "kickback_mv": at * 1e3}
    for name, found in (("even", even), ("odd", odd)):
        values[f"kickback_{name}_per_mv"] = (sum(level * dip for level, dip, _ in found)
                                             / sum(level * level for level, _, _ in found))
        values[f"kickback_{name}_max_mv"] = max(dip for _, dip, _ in found) * 1e3
        values[f"kickback_{name}_overshoot_mv"] = max(over for _, _, over in found) * 1e3
    return values


# MEMORY AND SETTLING

def read_columns(path, names):
    """A wrdata file with its vector names on the first line, as columns by name."""
    path = Path(path)
    if not path.is_file():
        raise SlicerError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SlicerError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SlicerError(f"{path}: no column {', '.join(missing)}")
    rows = wave_rows(path, enumerate(lines[1:], start=2), len(header))
    columns = dict(zip(header, zip(*rows)))
    return columns[header[0]], columns


def read_plan(path):
    """One line a decision: force BIT, ladder STEP, or probe BLOCK HISTORY SIDE."""
    path = Path(path)
    if not path.is_file():
        raise SlicerError(f"{path}: no such file")
    plan = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path.name}:{number}"
        if words[0] == "force" and len(words) == 2 and words[1] in ("0", "1"):
            plan.append(("force", int(words[1])))
        elif words[0] == "ladder" and len(words) == 2 and words[1].isdigit():
            plan.append(("ladder", int(words[1])))
        elif (words[0] == "probe" and len(words) == 4 and words[2] in ("0", "1")
              and words[3] in ("low", "high")):
            plan.append(("probe", words[1], int(words[2]), words[3]))
        else:
            raise SlicerError(f"{where}: cannot read {line.strip()!r}")
    if not plan:
        raise SlicerError(f"{path}: no decisions")
    return plan


def decide(times, columns, tag, vdd, count, delays):
    """Input, latch and regeneration differences of the first count decisions of one slicer.

    Each decision starts where the slicer's own clock rises through vdd/2. The input is read
    1 ps before, the regeneration difference at each delay after it, and the latch just before
    the next edge, 3 ps short of one clock period.
    """
    edges = rising(times, columns[f"clock_{tag}"], vdd / 2)
    if len(edges) < count + 1:
        raise SlicerError(f"the {tag} clock rose {len(edges)} times, fewer than {count + 1}")
    found = []
    for edge, following in zip(edges[:count], edges[1:count + 1]):
        x = sample(times, columns[f"x_{tag}"], edge - 1e-12)
        latch = sample(times, columns[f"q_{tag}"], following - 3e-12)
        if abs(latch) < 0.5 * vdd:
            raise SlicerError(f"the {tag} latch reads {latch:.3f} V at {edge * 1e12:.1f} ps, no decision")
        regeneration = [sample(times, columns[f"y_{tag}"], edge + delay) for delay in delays]
        found.append((x, int(latch > 0), regeneration))
    return found


def pair_flip(low, high, linear, index=None):
    """Input at which the regeneration difference crosses zero, on the line through two probes.

    The difference falls as the input rises (y > 0 decides 0), so the flip is read at the
    latest delay where both values are within +-linear and still fall from the low probe to the
    high one, or at the delay index given. The probes need not bracket the flip, but the line
    must reach it within four times their spacing.
    """
    (x1, _, ys1), (x2, _, ys2) = low, high
    if not x2 > x1:
        raise SlicerError(f"the probes sit at {x1 * 1e3:.2f} and {x2 * 1e3:.2f} mV, not rising")
    flip = None
    for k, (y1, y2) in enumerate(zip(ys1, ys2)):
        if (index is None or k == index) and abs(y1) < linear and abs(y2) < linear and y1 > y2:
            flip = x1 + y1 * (x2 - x1) / (y1 - y2)
    if flip is None:
        raise SlicerError(f"no delay is linear and falling between {x1 * 1e3:.2f} and {x2 * 1e3:.2f} mV")
    if abs(flip - (x1 + x2) / 2) > 4 * (x2 - x1):
        raise SlicerError(f"the flip at {flip * 1e3:.2f} mV lies too far from the probes at "
                          f"{x1 * 1e3:.2f} and {x2 * 1e3:.2f} mV")
    return flip


def common_delay(pairs, linear):
    """The latest delay index at which every pair is linear and falling, so that the flips
    compared within a block come from one delay."""
    count = min(len(result[2]) for pair in pairs for result in pair)
    for k in range(count - 1, -1, -1):
        if all(abs(low[2][k]) < linear and abs(high[2][k]) < linear and low[2][k] > high[2][k]
               for low, high in pairs):
            return k
    raise SlicerError("no delay is linear and falling for every probe pair of a block")


def ladder_flip(plan, found, linear):
    """The flip of a slicer from a rising ladder of probes, between the first 0 and 1."""
    ladder = [result for step, result in zip(plan, found) if step[0] == "ladder"]
    if len(ladder) < 2:
        raise SlicerError("the plan holds fewer than two ladder probes")
    for low, high in zip(ladder, ladder[1:]):
        if low[1] == 0 and high[1] == 1:
            return pair_flip(low, high, linear)
    raise SlicerError(f"the ladder from {ladder[0][0] * 1e3:.2f} to {ladder[-1][0] * 1e3:.2f} mV "
                      f"decides {''.join(str(bit) for _, bit, _ in ladder)}, with no flip")


def ladder_mean(plan, found):
    """Mean input of the ladder probes as the slicer saw it, volts."""
    inputs = [result[0] for step, result in zip(plan, found) if step[0] == "ladder"]
    if not inputs:
        raise SlicerError("the plan holds no ladder probes")
    return sum(inputs) / len(inputs)


def memory_flips(plan, found, linear):
    """Flip per (block, history) from the probe pairs of the plan.

    Every forced decision must decide as forced, and every probe must follow one, so that the
    history of each pair is known.
    """
    pairs = {}
    for index, (step, result) in enumerate(zip(plan, found)):
        if step[0] == "force" and result[1] != step[1]:
            raise SlicerError(f"decision {index} was forced to {step[1]} and decided {result[1]}")
        if step[0] != "probe":
            continue
        _, block, history, side = step
        if index == 0 or plan[index - 1] != ("force", history):
            raise SlicerError(f"probe {index} does not follow a forced {history}")
        key = (block, history)
        if side in pairs.setdefault(key, {}):
            raise SlicerError(f"block {block} has two {side} probes after a {history}")
        pairs[key][side] = result
    flips = {}
    for key, pair in pairs.items():
        if set(pair) != {"low", "high"}:
            raise SlicerError(f"block {key[0]} after a {key[1]} lacks a probe pair")
    for block in sorted({block for block, _ in pairs}):
        keys = [key for key in pairs if key[0] == block]
        index = common_delay([(pairs[key]["low"], pairs[key]["high"]) for key in keys], linear)
        for key in keys:
            flips[key] = pair_flip(pairs[key]["low"], pairs[key]["high"], linear, index)
    return flips


def memory_figures(flips, blocks, settle):
    """The threshold after a 1 less after a 0, the largest of any block, and with settle the
    move of the mean threshold from the first block to the last, in volts (else None)."""
    for block in blocks:
        for history in (0, 1):
            if (block, history) not in flips:
                raise SlicerError(f"no flip in block {block} after a {history}")
    memory = largest([flips[(block, 1)] - flips[(block, 0)] for block in blocks])
    if not settle:
        return memory, None
    if len(blocks) < 2:
        raise SlicerError("settling needs two blocks of probes")
    mean = [(flips[(block, 0)] + flips[(block, 1)]) / 2 for block in (blocks[0], blocks[-1])]
    return memory, mean[1] - mean[0]


def largest(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise SlicerError("nothing to take the largest of")
    return max(values, key=abs)


def named(text):
    """NAME:TAG items, comma separated."""
    items = []
    for item in filter(None, text.split(",")):
        parts = item.split(":")
        if len(parts) != 2 or not all(part.isidentifier() for part in parts):
            raise SlicerError(f"cannot read {item!r} as name:tag")
        items.append(tuple(parts))
    if not items:
        raise SlicerError("no slicers named")
    return items


def slicer_run(args):
    try:
        delays = sorted(float(word) for word in args.delays.split(","))
    except ValueError:
        raise SlicerError(f"cannot read the delays {args.delays!r}") from None
    slicers = named(args.slicers)
    plan = read_plan(args.plan)
    columns = [f"{kind}_{tag}" for _, tag in slicers for kind in ("clock", "x", "q", "y")]
    times, waves = read_columns(args.waves, columns)
    values = {}
    if args.command == "ladder":
        for name, tag in slicers:
            found = decide(times, waves, tag, args.vdd, len(plan), delays)
            try:
                values[f"ladder_{name}"] = ladder_flip(plan, found, args.linear)
            except SlicerError as error:
                raise SlicerError(f"{name}: {error}") from None
            values[f"ladder_mean_{name}"] = ladder_mean(plan, found)
        return values
    settle = [name for name in args.settle.split(",") if name]
    unknown = [name for name in settle if name not in dict(slicers)]
    if unknown:
        raise SlicerError(f"no slicer named {', '.join(unknown)}")
    blocks = sorted({step[1] for step in plan if step[0] == "probe"})
    if not blocks:
        raise SlicerError("the plan holds no probes")
    memories, settlings = [], []
    for name, tag in slicers:
        found = decide(times, waves, tag, args.vdd, len(plan), delays)
        try:
            flips = memory_flips(plan, found, args.linear)
        except SlicerError as error:
            raise SlicerError(f"{name}: {error}") from None
        memory, settling = memory_figures(flips, blocks, name in settle)
        for (block, history), flip in sorted(flips.items()):
            print(f"{name} block {block} after a {history}: flip at {flip * 1e3:.3f} mV", file=sys.stderr)
        values[f"memory_{name}_mv"] = memory * 1e3
        memories.append(memory)
        if settling is not None:
            values[f"settling_{name}_mv"] = settling * 1e3
            settlings.append(settling)
    values["slicer_memory_mv"] = abs(largest(memories)) * 1e3
    if settle:
        values["trim_settling_mv"] = abs(largest(settlings)) * 1e3
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slicer steps and kickback from their block runs")
    commands = parser.add_subparsers(dest="command", required=True)
    steps_parser = commands.add_parser("steps", help="level and trim steps from the probe records")
    steps_parser.add_argument("records", nargs="+", help="probe records written by slicer_steps.sp")
    steps_parser.add_argument("--vdd", type=float, required=True)
    steps_parser.add_argument("--linear", type=float, required=True, help="largest regeneration difference read as linear, V")
    steps_parser.add_argument("--bracket", type=float, required=True, help="widest bracket that gives a threshold, V")
    steps_parser.add_argument("--expect", default="", help="kind:slicer:code items that must be found, comma separated")
    steps_parser.add_argument("--out", required=True, help="slicer_steps.txt to write")
    kick_parser = commands.add_parser("kickback", help="summer output dips at the slicers' clock edges")
    kick_parser.add_argument("waves", help="kickback.txt written by kickback.sp")
    kick_parser.add_argument("--vdd", type=float, required=True)
    kick_parser.add_argument("--level", type=float, default=0.15, help="summer output level of kickback_mv, V")
    kick_parser.add_argument("--window", type=float, default=45e-12, help="time after the edge searched for the dip, s")
    for name, text in (("ladder", "each slicer's flip from a rising ladder of probes"),
                       ("memory", "threshold after a 1 less after a 0, and its settling")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("waves", help="wrdata file of slicer_memory.sp")
        sub.add_argument("--plan", required=True, help="one line a decision, as the deck ran them")
        sub.add_argument("--slicers", required=True, help="NAME:TAG items, comma separated")
        sub.add_argument("--vdd", type=float, required=True)
        sub.add_argument("--linear", type=float, required=True, help="largest regeneration difference read as linear, V")
        sub.add_argument("--delays", required=True, help="delays after the clock edge, s, comma separated")
        if name == "memory":
            sub.add_argument("--settle", default="", help="names whose settling is a figure, comma separated")
    args = parser.parse_args(argv)
    try:
        if args.command in ("ladder", "memory"):
            values = slicer_run(args)
        elif args.command == "steps":
            records = []
            for path in args.records:
                records += read_records(path)
            found = thresholds(records, args.vdd, args.linear, args.bracket, expected(args.expect))
            levels, trims = steps(found)
            write_steps(args.out, levels, trims)
            values = figures(found, levels, trims)
        else:
            times, even, odd, even_clock, odd_clock = read_waves(args.waves)
            # The first edge of each clock brings its slicer out of the operating point, and at
            # the second the tap that the other slicer's first decision switched still settles.
            even_edges = [edge for edge in rising(times, even_clock, args.vdd / 2)[2:] if edge + args.window <= times[-1]]
            odd_edges = [edge for edge in rising(times, odd_clock, args.vdd / 2)[2:] if edge + args.window <= times[-1]]
            if len(even_edges) < 2 or len(odd_edges) < 2:
                raise SlicerError(f"{len(even_edges)} even and {len(odd_edges)} odd clock edges, too few")
            even_dips = dips(times, even, even_edges, args.window)
            odd_dips = dips(times, odd, odd_edges, args.window)
            for name, found in (("even", even_dips), ("odd", odd_dips)):
                for level, dip, over in found:
                    print(f"{name} summer output {level * 1e3:.1f} mV dips {dip * 1e3:.2f} mV, "
                          f"overshoots {over * 1e3:.2f} mV", file=sys.stderr)
            values = kickback_figures(even_dips, odd_dips, args.level)
        for name, value in values.items():
            if name.startswith("ladder_"):
                print(f"{name} = {value:.6e}")
            else:
                print(f"{name} = {value:.4g}" if "per_mv" in name else f"{name} = {value:.3f}")
    except SlicerError as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
