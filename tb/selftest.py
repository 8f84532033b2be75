import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
failures = []


def check(good, what):
    if not good:
        failures.append(what)
        print(f"selftest: FAIL: {what}", file=sys.stderr)


def run(command):
    return subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=120)


def refused(command, what):
    result = run(command)
    check(result.returncode == 2 and result.stderr.strip(), f"{what}: exit {result.returncode}, expected 2 with a message")


def main(build):
    build = Path(build)
    train, replay, lane_test = build / "wurrel_train", build / "wurrel_replay", build / "lane_test"
    for binary in (train, replay, lane_test):
        if not binary.is_file():
            print(f"selftest: {binary} is missing", file=sys.stderr)
            return 1

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)

        # LANE MODEL AND TABLE READER
        result = run([lane_test, scratch])
        check(result.returncode == 0, f"lane_test failed: {result.stderr.strip()}")
        good = scratch / "good.table"   # lane_test leaves its good table here
        check(good.is_file(), "lane_test left no table")

        # WURREL_TRAIN INPUT
        refused([train, "--table", scratch / "none.table"], "a missing table")
        refused([train], "no --table")
        refused([train, "--table", good, "--seed", "x1"], "a garbled --seed")
        refused([train, "--table", good, "--speed", "3"], "an unknown option")
        text = good.read_text()
        for name, extra in [("unknown", "gain 2\n"), ("short", "partner_idle_delay\n"),
                            ("number", "partner_idle_delay 1e3x\n"), ("limit", "limits cal 1000\n")]:
            path = scratch / f"{name}.table"
            path.write_text(text + extra)
            refused([train, "--table", path], f"a table with '{extra.strip()}'")

        # WURREL_REPLAY: the words hold four captures, oldest in the low byte
        captures = [(format((37 * index + 11) & 0xFF, "08b"), str((index // 3) & 1)) for index in range(64)]
        path = scratch / "captures.txt"
        path.write_text("".join(f"{d} {e}\n" for d, e in captures))
        words_path = scratch / "words.txt"
        result = run([replay, "--captures", path, "--words", words_path])
        check(result.returncode == 0, f"wurrel_replay failed: {result.stderr.strip()}")
        if result.returncode == 0:
            words = [line.split() for line in words_path.read_text().splitlines()]
            check(all(len(word) == 2 and len(word[0]) == 32 and len(word[1]) == 4 for word in words),
                  "wurrel_replay wrote a line that is not 32 and 4 digits")
            found = False
            for phase in range(4):
                expected = []
                for first in range(phase, 61, 4):
                    group = captures[first:first + 4]
                    expected.append(["".join(d for d, _ in reversed(group)), "".join(e for _, e in reversed(group))])
                found = found or any(words[start:start + len(expected)] == expected for start in range(len(words)))
            check(found, "no run of whole words holds the captures in order in wurrel_replay's output")
            check(len(words) <= 16 + 4, f"wurrel_replay wrote {len(words)} words for 64 captures")
        path.write_text("0101010 1\n")
        refused([replay, "--captures", path, "--words", words_path], "a capture of seven digits")
        path.write_text("01010101 2\n")
        refused([replay, "--captures", path, "--words", words_path], "an err of 2")
        refused([replay, "--captures", scratch / "none.txt", "--words", words_path], "missing captures")

        # BENCH HELPERS
        def tcl(call):
            script = scratch / "call.tcl"
            script.write_text(f"source {ROOT / 'bench' / 'lib.tcl'}\nsource {ROOT / 'bench' / 'logic.tcl'}\n"
                              f"puts [{call}]\n")
            return run(["tclsh", script])

        # offsets on code 15 against a trim of +-155 mV; the error slicer sees level 0 at 10 mV
        base = ["level 0.01 " + " ".join("1" for _ in range(63)),
                "trim even " + " ".join(f"{-0.005 * s:g}" for s in range(-31, 32))]
        base += [line.replace("even", name) for line in base[1:] for name in ("odd", "error")]
        for name, offsets, wanted in [("inside", (0.15, -0.15, 0.16), "0"), ("even", (0.16, 0, 0), "1"),
                                      ("odd", (0, -0.16, 0), "1"), ("error", (0, 0, 0.17), "1")]:
            lines = base + [f"offset {slicer} " + " ".join(["0"] * 15 + [str(value)])
                            for slicer, value in zip(("even", "odd", "error"), offsets)]
            path = scratch / f"{name}.case"
            path.write_text("\n".join(lines) + "\n")
            result = tcl(f"wurrel::logic_beyond_trim {path}")
            check(result.stdout.strip() == wanted, f"logic_beyond_trim on '{name}' gives "
                                                   f"{result.stdout.strip() or result.stderr.strip()}, not {wanted}")
        path = scratch / "expects.case"
        path.write_text("expect converged 1 1\nexpect level_code 3 9 # comment\n")
        result = tcl(f"wurrel::logic_expects {path}")
        check(result.stdout.strip() == "converged 1 1 level_code 3 9", f"logic_expects reads {result.stdout.strip()!r}")
        path.write_text("expect converged 1\n")
        check(tcl(f"wurrel::logic_expects {path}").returncode != 0, "logic_expects takes an expect with one bound")

    if failures:
        print(f"selftest: {len(failures)} checks failed", file=sys.stderr)
        return 1
    print("selftest: all checks passed")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 tb/selftest.py BUILD_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
