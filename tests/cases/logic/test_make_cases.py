import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import make_cases  # noqa: E402


def table_text(h1=0.05, crossing=9.0, main=0.15):
    """Every code alike but h2, which falls through zero at `crossing`."""
    lines = ["corner tt", "ui 8.3333e-11", "cursors_before 4", "cursors_after 40"]
    for code in range(16):
        cursors = [0.0] * 45
        cursors[4], cursors[5], cursors[6] = main, h1, 0.004 * (crossing - code)
        lines.append(f"victim {code} " + " ".join(map(str, cursors)))
        for which in (1, 2):
            lines.append(f"aggressor{which} {code} " + " ".join(["0"] * 45))
    lines += ["aggressor_seed 1 0x35", "aggressor_seed 2 0x4B", "victim_seed 0x7F",
              "tap " + " ".join(str(0.0025 * t) for t in range(64)),
              "level " + " ".join(str(0.004 * t) for t in range(64))]
    lines += [f"trim {slicer} " + " ".join(str(-0.005 * s) for s in range(-31, 32)) for slicer in make_cases.SLICERS]
    lines += [f"offset {slicer} " + " ".join(["0"] * 16) for slicer in make_cases.SLICERS]
    lines += ["noise_sigma 1.5e-3", "cal_leak 0.1"]
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="source.table"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reference_finds_the_codes_it_was_built_for(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(h1=0.05, crossing=9.0)))
    reference, share = make_cases.lms_reference(table)
    assert reference["boost"][0] <= 9 <= reference["boost"][1]
    assert reference["boost"][1] - reference["boost"][0] <= 2
    assert reference["tap"][0] <= 20 <= reference["tap"][1]          # 50 mV in steps of 2.5 mV
    assert reference["level"][0] <= 38 <= reference["level"][1]      # about 150 mV in steps of 4 mV
    assert 0.3 < share < 0.7


def test_reference_follows_h1_and_the_crossing(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(h1=0.025, crossing=4.0)))
    reference, _ = make_cases.lms_reference(table)
    assert reference["tap"][0] <= 10 <= reference["tap"][1]
    assert reference["boost"][0] <= 4 <= reference["boost"][1]


def test_cases_pin_each_loop_at_its_end(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text()))
    cases = {name: (made, checks) for name, _, made, _, checks in make_cases.make_cases(table, 7)}
    assert len(cases) == 10
    wanted = {"tt_boost_top": "expect boost_code 15 15", "tt_boost_bottom": "expect boost_code 0 0",
              "tt_tap_top": "expect tap_code 63 63", "tt_tap_bottom": "expect tap_code 0 0",
              "tt_level_top": "expect level_code 63 63", "tt_level_bottom": "expect level_code 0 0"}
    for name, line in wanted.items():
        made, checks = cases[name]
        assert line in checks
        assert "expect converged 1 1" in checks and "expect lms_timeout 0 0" in checks
    # each pinned table must really put the loop's best code past its end
    for name, loop, end in [("tt_boost_top", "boost", 15), ("tt_boost_bottom", "boost", 0),
                            ("tt_tap_top", "tap", 63), ("tt_tap_bottom", "tap", 0), ("tt_level_top", "level", 63)]:
        reference, _ = make_cases.lms_reference(cases[name][0])
        assert reference[loop] == (end, end), name


def test_offset_beyond_trim_lies_past_the_range(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text()))
    cases = {name: made for name, _, made, _, _ in make_cases.make_cases(table, 7)}
    offset = cases["tt_offset_beyond_trim"].offset["even"]
    assert np.all(offset > 0.155)
    assert np.all(cases["tt_normal"].offset["even"] < 0.155)


def test_written_case_reads_back(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text()))
    path = tmp_path / "case.case"
    make_cases.write_case(path, ["first line"], table, ["seed 3"])
    text = path.read_text()
    assert text.startswith("# first line\n")
    copy = make_cases.read_table(write(tmp_path, text.replace("seed 3\n", ""), "again.table"))
    assert np.allclose(copy.victim, table.victim) and np.allclose(copy.trim["odd"], table.trim["odd"])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("noise_sigma 1.5e-3", "noise_sigma x"), "not a number"),
    (lambda text: text + "gain 3\n", "unknown key"),
    (lambda text: text.replace("victim 7 ", "victim 77 "), "codes"),
    (lambda text: text.replace("level 0.0 ", "level "), "values"),
    (lambda text: text + "expect converged 1 1\n", "belongs in a case"),
])
def test_bad_tables_fail(tmp_path, change, message):
    with pytest.raises(make_cases.CaseError, match=message):
        make_cases.read_table(write(tmp_path, change(table_text())))


def test_missing_table_fails(tmp_path):
    with pytest.raises(make_cases.CaseError, match="no such file"):
        make_cases.read_table(tmp_path / "none.table")
    assert make_cases.main(["--table", f"tt={tmp_path / 'none.table'}", "--note", "tt=x",
                            "--out", str(tmp_path)]) == 2
