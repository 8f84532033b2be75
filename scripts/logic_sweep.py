import argparse
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "scripts/logic_sweep.py"
SEEDS = tuple(range(1, 71))
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
NOT_PRINTED = "not printed"


class SweepError(ValueError):
    pass


# CASES

def read_expects(path):
    """The case's expect lines as (name, low, high), read as the logic bench reads them."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such case")
    expects = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.partition("#")[0].split()
        if not words or words[0] != "expect":
            continue
        if len(words) != 4:
            raise SweepError(f"{path}:{number}: expect needs a name and two numbers")
        try:
            low, high = float(words[2]), float(words[3])
        except ValueError:
            raise SweepError(f"{path}:{number}: expect needs a name and two numbers") from None
        if low > high:
            raise SweepError(f"{path}:{number}: expect {words[1]} has its low bound above its high bound")
        expects.append((words[1], low, high))
    if not expects:
        raise SweepError(f"{path} has no expect lines")
    names = [name for name, _, _ in expects]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SweepError(f"{path}: more than one expect line for {', '.join(doubled)}")
    return expects


# RUNS

def parse_figures(text):
    """wurrel_train's `name = value` lines. Any other line, or a name printed twice, is refused."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise SweepError(f"output line {number} is not `name = value`: {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise SweepError(f"output line {number} prints {name} a second time")
        figures[name] = value
    if not figures:
        raise SweepError("no figures printed")
    return figures


def judge(expects, figures):
    """The expect lines that a run missed, as (name, value, low, high). A figure that is missing
    or not a number misses with its value as printed, or None."""
    missed = []
    for name, low, high in expects:
        value = figures.get(name)
        try:
            number = float(value)
        except (TypeError, ValueError):
            missed.append((name, value, low, high))
            continue
        if not low <= number <= high:
            missed.append((name, value, low, high))
    return missed


def run_one(train, case, seed, expects, out):
    """One case at one seed. Returns the misses and, for a run that broke, its reason."""
    command = [str(train), "--table", str(case), "--seed", str(seed)]
    result = subprocess.run(command, capture_output=True, text=True)
    out.write_text(result.stdout + (f"# stderr\n{result.stderr}" if result.stderr else ""))
    if result.returncode != 0:
        reason = result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "no message"
        return [], f"wurrel_train exit {result.returncode}: {reason}"
    try:
        figures = parse_figures(result.stdout)
    except SweepError as error:
        return [], str(error)
    if figures.get("seed") != str(seed):
        return [], f"wurrel_train ran seed {figures.get('seed')}, not {seed}"
    return judge(expects, figures), None


def sweep(train, cases, seeds, out, jobs):
    """Every case at every seed. Returns each case's expect lines and its runs as
    [(seed, misses, broken), ...] in seed order."""
    plans = {case.stem: read_expects(case) for case in cases}
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    jobs_list = [(case, seed) for case in cases for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, train, case, seed, plans[case.stem], runs / f"{case.stem}_seed{seed}.out")
                   for case, seed in jobs_list]
        results = {case.stem: [] for case in cases}
        for (case, seed), future in zip(jobs_list, futures):
            misses, broken = future.result()
            results[case.stem].append((seed, misses, broken))
    return plans, results


# TABLES

def summarize(plans, results):
    """Per case: the runs, the checks, the seeds that failed, and for each missed check the
    seeds and values."""
    rows = []
    for case in sorted(results):
        runs = results[case]
        failing = [seed for seed, misses, broken in runs if misses or broken]
        checks = {}
        broken = [(seed, reason) for seed, _, reason in runs if reason]
        for seed, misses, _ in runs:
            for name, value, low, high in misses:
                entry = checks.setdefault(name, {"low": low, "high": high, "seeds": [], "values": []})
                entry["seeds"].append(seed)
                entry["values"].append(value)
        # a broken run counts every check of its case and the run itself, as the logic bench does
        failed_checks = sum(len(misses) for _, misses, _ in runs) + len(broken) * (len(plans[case]) + 1)
        rows.append({"case": case, "seeds": len(runs), "failing": failing, "checks": checks, "broken": broken,
                     "checks_run": len(runs) * (len(plans[case]) + 1), "checks_failed": failed_checks})
    return rows


def _bounds(low, high):
    return f"{low:g}" if low == high else f"{low:g}..{high:g}"


def write_tsv(rows, path):
    lines = ["case\tseeds\tseeds_failing\tchecks\tchecks_failed\tcheck\twindow\tseeds_missed\tvalues"]
    for row in rows:
        head = f"{row['case']}\t{row['seeds']}\t{len(row['failing'])}\t{row['checks_run']}\t{row['checks_failed']}"
        if not row["checks"] and not row["broken"]:
            lines.append(f"{head}\t-\t-\t-\t-")
        for name, entry in sorted(row["checks"].items()):
            values = ",".join(NOT_PRINTED if value is None else value for value in entry["values"])
            seeds = ",".join(map(str, entry["seeds"]))
            lines.append(f"{head}\t{name}\t{_bounds(entry['low'], entry['high'])}\t{seeds}\t{values}")
        for seed, reason in row["broken"]:
            lines.append(f"{head}\trun\t-\t{seed}\t{reason}")
    path.write_text("\n".join(lines) + "\n")


def _missed_text(name, entry):
    values = sorted({NOT_PRINTED if value is None else value for value in entry["values"]},
                    key=lambda text: (not _is_number(text), float(text) if _is_number(text) else 0.0, text))
    seeds = ", ".join(map(str, entry["seeds"]))
    plural = "s" if len(entry["seeds"]) > 1 else ""
    return (f"``{name}`` on {len(entry['seeds'])} (seed{plural} {seeds}), value{plural} {', '.join(values)} "
            f"against {_bounds(entry['low'], entry['high'])}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def write_rst(rows, path, seeds, source, command):
    total_runs = sum(row["seeds"] for row in rows)
    failing_runs = sum(len(row["failing"]) for row in rows)
    total_checks = sum(row["checks_run"] for row in rows)
    failed_checks = sum(row["checks_failed"] for row in rows)
    lines = [f".. Generated by {GENERATOR} (make logic-sweep); rerun it rather than editing this file.", "",
             "Logic seed sweep", "================", "",
             textwrap.fill(f"Every logic case was trained once for each seed from {seeds[0]} to {seeds[-1]} through "
                           "``wurrel_train --seed``, with the case's own expect lines as the checks, outside CI. "
                           f"Tree: {source}. Command: ``{command}``.", 100), "",
             textwrap.fill(f"{failing_runs} of {total_runs} runs failed, with {failed_checks} of {total_checks} "
                           "checks missed (each run counts its expect lines and itself, as the logic bench does).",
                           100), "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 22 12 66", "",
             "   * - Case", "     - Seeds failing", "     - Checks missed"]
    for row in rows:
        missed = [_missed_text(name, entry) for name, entry in sorted(row["checks"].items())]
        missed += [f"run broke on seed {seed}: {reason}" for seed, reason in row["broken"]]
        lines += [f"   * - {row['case']}", f"     - {len(row['failing'])} of {row['seeds']}",
                  f"     - {'; '.join(missed) if missed else 'none'}"]
    path.write_text("\n".join(lines) + "\n")


def tree_name():
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SweepError(f"git describe failed in {ROOT}: {result.stderr.strip()}")
    return f"commit {result.stdout.strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trains every logic case at seeds 1 to 70 and tabulates the "
                                     "checks each seed missed.")
    parser.add_argument("--train", default=str(ROOT / "build/logic/wurrel_train"))
    parser.add_argument("--cases", default=str(ROOT / "tests/cases/logic"))
    parser.add_argument("--out", default=str(ROOT / "build/logic_sweep"))
    parser.add_argument("--doc", default=str(ROOT / "doc/logic_sweep.rst"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        train = Path(args.train)
        if not train.is_file():
            raise SweepError(f"{train} is missing; build it with `make logic`")
        if args.jobs < 1:
            raise SweepError(f"--jobs {args.jobs}: needs at least 1")
        cases = sorted(Path(args.cases).glob("*.case"))
        if not cases:
            raise SweepError(f"no cases in {args.cases}")
        out = Path(args.out)
        source = tree_name()
        plans, results = sweep(train, cases, SEEDS, out, args.jobs)
        rows = summarize(plans, results)
        write_tsv(rows, out / "summary.tsv")
        command = " ".join([GENERATOR, *(sys.argv[1:] if argv is None else argv)])
        write_rst(rows, Path(args.doc), SEEDS, source, command)
    except (SweepError, OSError) as error:
        print(f"logic_sweep: {error}", file=sys.stderr)
        return 2

    failing = sum(len(row["failing"]) for row in rows)
    failed = sum(row["checks_failed"] for row in rows)
    runs = sum(row["seeds"] for row in rows)
    print(f"logic_sweep: {failing} of {runs} runs failed, {failed} checks missed; "
          f"{out / 'summary.tsv'} and {args.doc}", file=sys.stderr)
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
