#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("time_us", "boost", "tap", "level", "trim_even", "trim_odd", "trim_error", "cal", "idle_req")
PANELS = ((("boost",), "boost code"), (("tap", "level"), "tap and level code"),
          (("trim_even", "trim_odd", "trim_error"), "signed trim"))


class TraceError(ValueError):
    pass


def read_trace(path):
    """wurrel_train's --trace CSV: one row each time a code or a control line changes."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(word.strip() for word in rows[0]) != COLUMNS:
        raise TraceError(f"{path}: header is not {','.join(COLUMNS)}")
    trace = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise TraceError(f"{path}:{number}: {len(row)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise TraceError(f"{path}:{number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise TraceError(f"{path}:{number}: a value is not finite")
        for name, value in zip(COLUMNS, values):
            trace[name].append(value)
    time = trace["time_us"]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise TraceError(f"{path}: fewer than two rows, or time runs backwards")
    return trace


def spans(time, flag):
    """Intervals in which a control line is high, each row holding until the next."""
    found, start = [], None
    for moment, value in zip(time, flag):
        if value and start is None:
            start = moment
        elif not value and start is not None:
            found.append((start, moment))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


def plot(trace, output, title):
    time = trace["time_us"]
    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    for axis, (names, label) in zip(axes, PANELS):
        for start, stop in spans(time, trace["cal"]):
            axis.axvspan(start, stop, color="0.88", linewidth=0)
        for name in names:
            axis.step(time, trace[name], where="post", linewidth=1.2, label=name.replace("_", " "))
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.4, alpha=0.6)
        axis.legend(loc="best", fontsize=7)
    axes[-1].set_xlabel("time from start (us); grey while cal is closed")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the codes of a training on the model against time.")
    parser.add_argument("trace", help="CSV written by wurrel_train --trace")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="training on the model")
    arguments = parser.parse_args(argv)
    try:
        trace = read_trace(arguments.trace)
    except (TraceError, OSError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    plot(trace, arguments.output, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
