import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import tables

LIMIT_US = 100.0
ERR_SHARE_BAND = (0.2, 0.8)
RUN_SECONDS = 900        # a hung harness fails the bench instead of holding it to signoff's limit
CODES = ("boost_code", "tap_code", "level_code", "trim_even", "trim_odd", "trim_error")
FLAGS = ("converged", "cal_timeout", "lms_timeout")
HARNESS_FLAGS = ("poll_timeout", "cycle_cap_hit")  # the harness's own, taken when printed
REPORTED = ("training_time_us", *CODES, *FLAGS, "err_share", "bits_simulated")


class TrainingError(ValueError):
    pass


def parse(text):
    """wurrel_train's `name = value` lines; any other line is refused."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise TrainingError(f"line {number} of wurrel_train's output is not `name = value`: {line.strip()!r}")
        values[match.group(1)] = match.group(2)
    missing = [name for name in REPORTED if name not in values]
    if missing:
        raise TrainingError(f"wurrel_train printed no {', '.join(missing)}")
    result = {}
    for name in (*REPORTED, *[flag for flag in HARNESS_FLAGS if flag in values]):
        try:
            value = float(values[name])
        except ValueError:
            raise TrainingError(f"wurrel_train printed {name} = {values[name]!r}, not a number") from None
        # With no bit decided 1 the share has no value, which only a failed training may leave.
        if not math.isfinite(value) and not (name == "err_share" and math.isnan(value)):
            raise TrainingError(f"wurrel_train printed {name} = {values[name]}, not finite")
        result[name] = value
    for name in result:
        if name in ("training_time_us", "err_share"):
            continue
        if result[name] != int(result[name]):
            raise TrainingError(f"wurrel_train printed {name} = {values[name]}, not a whole number")
        result[name] = int(result[name])
        if name in (*FLAGS, *HARNESS_FLAGS) and result[name] not in (0, 1):
            raise TrainingError(f"wurrel_train printed {name} = {result[name]}, not 0 or 1")
    return result


def failed(result):
    return not result["converged"] or any(result.get(flag, 0) for flag in ("cal_timeout", "lms_timeout",
                                                                             *HARNESS_FLAGS))


def check(result):
    """A training that failed must report a time past the limit, so that its row fails."""
    flags = ", ".join(f"{name} {result[name]}" for name in (*FLAGS, *HARNESS_FLAGS) if name in result)
    if failed(result) and result["training_time_us"] <= LIMIT_US:
        raise TrainingError(f"wurrel_train reports a failed training ({flags}) with training_time_us = "
                            f"{result['training_time_us']}, inside the {LIMIT_US:g} us limit")
    if math.isnan(result["err_share"]) and not failed(result):
        raise TrainingError("wurrel_train reports a converged training with no err_share")
    if not math.isnan(result["err_share"]) and not 0 <= result["err_share"] <= 1:
        raise TrainingError(f"err_share {result['err_share']} is not a share")
    return result


def run(binary, table, seed, trace=None):
    binary = Path(binary)
    if not binary.is_file():
        raise TrainingError(f"{binary} is missing; build it with `make logic`")
    command = [str(binary), "--table", str(table), "--seed", str(seed)]
    if trace:
        command += ["--trace", str(trace)]
    try:
        finished = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise TrainingError(f"wurrel_train ran past {RUN_SECONDS} s") from None
    if finished.returncode != 0:
        raise TrainingError(f"wurrel_train exited with {finished.returncode}: {finished.stderr.strip()[-2000:]}")
    return check(parse(finished.stdout))


def trained_eye(table, result):
    """Peak-distortion eye of the table at the trained boost and tap, aggressors' cursors at their alignment."""
    offsets = np.arange(-table["cursors_before"], table["cursors_after"] + 1)
    victim = table["victim"][result["boost_code"]]
    tap = table["tap"][result["tap_code"]]
    crosstalk = sum(np.sum(np.abs(table[name][result["boost_code"]])) for name in ("aggressor1", "aggressor2"))
    others = np.sum(np.abs(victim[(offsets != 0) & (offsets != 1)]))
    return 2 * (victim[offsets == 0][0] - others - abs(victim[offsets == 1][0] - tap) - crosstalk)


def figures(table, result):
    rows = [("training_time_us", f"{result['training_time_us']:.3f}")]
    rows += [(name, str(result[name])) for name in (*FLAGS, *HARNESS_FLAGS, *CODES) if name in result]
    if not math.isnan(result["err_share"]):
        rows.append(("err_share_at_level", f"{result['err_share']:.4f}"))
    rows += [("bits_simulated", str(result["bits_simulated"])),
             ("trained_pd_eye_mv", f"{1e3 * trained_eye(table, result):.2f}")]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.train",
                                     description="train the logic on a model table and print the outcome")
    parser.add_argument("table")
    parser.add_argument("--binary", required=True, help="wurrel_train")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trace", help="CSV of the codes against time")
    arguments = parser.parse_args(argv)
    try:
        table = tables.read(arguments.table)
        result = run(arguments.binary, arguments.table, arguments.seed, arguments.trace)
    except (TrainingError, tables.TableError, OSError) as error:
        print(f"model.train: {error}", file=sys.stderr)
        return 1
    for name, value in figures(table, result):
        print(f"{name} = {value}")
    low, high = ERR_SHARE_BAND
    if math.isnan(result["err_share"]):
        print("model.train: no bit was decided 1 at the final codes, so err_share_at_level has no value",
              file=sys.stderr)
    elif not low <= result["err_share"] <= high:
        print(f"model.train: err_share_at_level {result['err_share']:.4f} lies outside {low} to {high}",
              file=sys.stderr)
    if failed(result):
        print("model.train: the training did not converge or flagged a time-out", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
