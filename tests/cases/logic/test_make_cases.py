import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import make_cases  # noqa: E402


def table_text(h1=0.05, crossing=9.0, main=0.15, offsets=(0.0, 0.0, 0.0), h1_slope=0.0, gain_slope=0.0, settled=1.0):
    """Every code alike but h2, which falls through zero at `crossing`, and h1, which grows by
    `h1_slope` a code below it. Each code's cursors are then scaled by 1 + `gain_slope` for each
    code below the top, as a CTLE's DC gain grows. `offsets` are the path offsets of the even, odd
    and error slicers at every code."""
    lines = ["corner tt", "ui 8.3333e-11", "cursors_before 4", "cursors_after 40"]
    for code in range(16):
        cursors = [0.0] * 45
        cursors[4], cursors[5], cursors[6] = main, h1 + h1_slope * (crossing - code), 0.004 * (crossing - code)
        cursors = [value * (1 + gain_slope * (15 - code)) for value in cursors]
        lines.append(f"victim {code} " + " ".join(map(str, cursors)))
        for which in (1, 2):
            lines.append(f"aggressor{which} {code} " + " ".join(["0"] * 45))
    lines += ["aggressor_seed 1 0x35", "aggressor_seed 2 0x4B", "victim_seed 0x7F",
              "tap " + " ".join(str(0.0025 * t) for t in range(64)),
              "level " + " ".join(str(0.004 * t) for t in range(64))]
    lines += [f"trim {slicer} " + " ".join(str(-0.0025 * s) for s in range(-63, 64)) for slicer in make_cases.SLICERS]
    lines += [f"offset {slicer} " + " ".join([str(offset)] * 16) for slicer, offset in zip(make_cases.SLICERS, offsets)]
    lines += ["noise_mv 1.5", "cal_leak 0.1", f"tap_settled {settled}", "decision_latency_ui 6.4", "code_latency_ui 32"]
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


def test_tap_settles_at_each_boost_code_the_boost_may_freeze_on(tmp_path):
    # h1 is 40 mV at code 9 and 35 mV at code 10, so the tap held there settles at 16 and 14
    table = make_cases.read_table(write(tmp_path, table_text(h1=0.04, h1_slope=0.005)))
    reference, _ = make_cases.lms_reference(table)
    assert reference["boost"] == (9, 10)
    assert 16 in make_cases.held_boost(table, 9)[0]
    assert make_cases.held_boost(table, 10)[0] == {14}
    assert reference["tap"] == (14, 17)


def test_tap_top_takes_a_code_where_h1_pulls_the_tap(tmp_path):
    # h1 falls through zero at the trained boost 9, so the cursors of code 8 (6 mV) are taken
    table = make_cases.read_table(write(tmp_path, table_text(h1=0.0, h1_slope=0.006)))
    made, source, h1 = make_cases.tap_top(table, 9)
    assert source == 8 and h1 == pytest.approx(0.006)
    assert made.tap[-1] == pytest.approx(0.6 * 0.006)
    taps, pull = make_cases.held_boost(made, source)
    assert taps == {63} and pull >= make_cases.TAP_PULL
    assert make_cases.lms_reference(made)[0]["tap"] == (63, 63)


def test_tap_top_fails_where_no_code_has_h1_to_cancel(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(h1=-0.01)))
    with pytest.raises(make_cases.CaseError, match="no boost code from 9 down"):
        make_cases.tap_top(table, 9)


def test_calibration_keeps_the_nearer_code_from_either_side(tmp_path):
    # trims of -2.5 mV a step: +12 mV is cancelled best at 5, -24 mV at -10, +3 mV at 1
    table = make_cases.read_table(write(tmp_path, table_text(offsets=(0.012, -0.024, 0.003))))
    wanted = {"even": 5, "odd": -10, "error": 1}
    assert make_cases.calibrate(table, 15, {"even": 0, "odd": 0, "error": 0}) == wanted
    assert make_cases.calibrate(table, 15, {"even": 9, "odd": -12, "error": 8}) == wanted
    assert make_cases.calibrate(table, 15, {"even": -9, "odd": 12, "error": -8}) == wanted


def test_first_reversal_names_the_codes_on_either_side_of_zero(tmp_path):
    # trims of -2.5 mV a step: +12 mV reverses between 4 and 5, -24 mV between -9 and -10 from
    # above, +3 mV between 1 and 2
    table = make_cases.read_table(write(tmp_path, table_text(offsets=(0.012, -0.024, 0.003))))
    assert make_cases.first_reversal(table, "even", 15) == (4, 5)
    assert make_cases.first_reversal(table, "odd", 15) == (-9, -10)
    assert make_cases.first_reversal(table, "error", 15) == (1, 2)


def test_first_reversal_past_the_trim_range_fails(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(offsets=(0.0, -0.2, 0.0))))
    with pytest.raises(make_cases.CaseError, match="odd slicer's trim .* no reversal"):
        make_cases.first_reversal(table, "odd", 15)


def test_calibration_past_the_trim_range_fails(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(offsets=(0.0, -0.2, 0.0))))
    with pytest.raises(make_cases.CaseError, match="odd slicer .* one-sided"):
        make_cases.calibrate(table, 15, {"even": 0, "odd": 0, "error": 0})


def test_a_loop_needs_a_minority_sample_within_the_end_hold():
    # 8 blocks of 64 ones at a share of 1e-3 hold 0.5 minority samples, of 128 ones 1.0
    for share in (0.001, 0.999):
        assert not make_cases.resolved("tap", share)
        assert make_cases.resolved("boost", share)
    for share in (0.0, 1.0):
        assert not make_cases.resolved("boost", share)
    for share in (0.13, 0.5, 0.87):
        assert make_cases.resolved("tap", share)


def test_level_pass_follows_the_second_calibration(tmp_path):
    # 20 mV more at the top code only is trimmed away there, so the LMS pass sees the ones 20 mV
    # low at the trained boost, five level steps of 4 mV, until the second calibration
    table = make_cases.read_table(write(tmp_path, table_text()))
    table.offset["error"][15] += 0.020
    reference, share = make_cases.lms_reference(table)
    assert make_cases.calibrate(table, 15, dict.fromkeys(make_cases.SLICERS, 0))["error"] == 8
    assert 4 <= reference["level"][0] - reference["lms_level"][1] <= 6
    assert reference["level"][0] <= 38 <= reference["level"][1]
    assert 0.3 < share < 0.7


def test_cases_pin_each_loop_at_its_end(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(gain_slope=0.1)))
    cases = {name: (made, checks) for name, _, made, _, checks in make_cases.make_cases(table, 7)}
    assert len(cases) == 18
    wanted = {"tt_boost_top": "expect boost_code 15 15", "tt_boost_bottom": "expect boost_code 0 0",
              "tt_tap_top": "expect tap_code 63 63", "tt_tap_bottom": "expect tap_code 0 0",
              "tt_level_top": "expect level_code 63 63", "tt_level_bottom": "expect level_code 0 0"}
    for name, line in wanted.items():
        made, checks = cases[name]
        assert line in checks
        assert "expect lms_timeout 0 0" in checks
        if name.startswith("tt_level"):
            # the level held at an end starves the tap and boost, which must withhold converged
            assert "expect converged 0 0" in checks and "expect stuck 1 1" in checks
        else:
            assert "expect converged 1 1" in checks and "expect stuck 0 0" in checks
    # each pinned table must really put the loop's best code past its end
    for name, loop, end in [("tt_boost_top", "boost", 15), ("tt_boost_bottom", "boost", 0),
                            ("tt_tap_top", "tap", 63), ("tt_tap_bottom", "tap", 0), ("tt_level_top", "level", 63)]:
        reference, _ = make_cases.lms_reference(cases[name][0])
        assert reference[loop] == (end, end), name
    # the level is held at 0 through the LMS pass
    made, checks = cases["tt_level_bottom"]
    reference, _ = make_cases.lms_reference(made)
    assert reference["lms_level"] == (0, 0)
    # the trim choice case accepts exactly one code at every slicer
    made, checks = cases["tt_trim_choice"]
    kept = make_cases.calibrate(made, 15, dict.fromkeys(make_cases.SLICERS, 0))
    for slicer in make_cases.SLICERS:
        assert f"expect trim_{slicer} {kept[slicer]} {kept[slicer]}" in checks
        assert f"expect trim_{slicer}_miss 0 0" in checks


def test_tap_bottom_over_cancels_h1_wherever_the_boost_freezes(tmp_path):
    # h1 grows 5 mV a code below code 9, so one code's h1 would leave the tap short at lower codes
    table = make_cases.read_table(write(tmp_path, table_text(h1=0.02, h1_slope=0.005)))
    made, source, h1 = make_cases.tap_bottom(table, 9)
    assert source == 9 and h1 == pytest.approx(0.02)
    assert np.all(made.victim[:, table.cursor(1)] == pytest.approx(h1))
    assert made.tap[0] == pytest.approx(1.5 * h1)
    assert make_cases.lms_reference(made)[0]["tap"] == (0, 0)


def test_level_bottom_offset_sits_on_a_trim_code(tmp_path):
    # trims of -2.5 mV a step: 111 mV is nearest to what trim 44 cancels, 110 mV
    table = make_cases.read_table(write(tmp_path, table_text()))
    offset = make_cases.centred_on_trim(table, "error", 0.111)
    assert offset == pytest.approx(0.110)
    table.offset["error"][15] = offset
    assert make_cases.cal_share(table, "error", 15, 44) == pytest.approx(0.5, abs=0.02)
    assert make_cases.calibrate(table, 15, dict.fromkeys(make_cases.SLICERS, 0))["error"] == 44


def test_ctle_offset_needs_the_second_calibration(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(gain_slope=0.1)))
    cases = {name: (text, made, checks) for name, text, made, _, checks in make_cases.make_cases(table, 7)}
    text, made, checks = cases["tt_ctle_offset"]
    assert "expect cal_passes 2 2" in checks and "expect cal1_boost 15 15" in checks
    assert "expect cal2_boost_miss 0 0" in checks and "expect trim_even_miss -1 1" in checks

    # the CTLE part follows the DC gain, each path's own part does not
    gain = make_cases.dc_gain(table) / make_cases.dc_gain(table)[15]
    ctle = make_cases.CTLE_OFFSET_MV["tt"] * 1e-3
    for slicer in make_cases.SLICERS:
        assert made.offset[slicer] == pytest.approx(ctle * gain + make_cases.OWN_OFFSET_MV[slicer] * 1e-3)

    # every trim window covers the nearest trims and leaves out the first calibration's
    reference, _ = make_cases.lms_reference(made)
    codes = make_cases.accepted_boost(reference)
    assert 15 not in codes
    first = make_cases.calibrate(made, 15, dict.fromkeys(make_cases.SLICERS, 0))
    for slicer in make_cases.SLICERS:
        line = next(line for line in checks if line.startswith(f"expect trim_{slicer} "))
        low, high = (int(word) for word in line.split()[2:])
        assert not low <= first[slicer] <= high
        for code in codes:
            assert low < make_cases.nearest_trim(made, slicer, code) < high


def test_ctle_offset_fails_where_the_dc_gain_is_flat(tmp_path):
    # only h2 moves the DC gain here, which carries the CTLE offset by about 6 mV over the
    # codes, within one trim code of 10 mV
    text = table_text()
    for slicer in make_cases.SLICERS:
        start = text.index(f"trim {slicer} ")
        end = text.index("\n", start)
        text = text[:start] + f"trim {slicer} " + " ".join(str(-0.01 * s) for s in range(-63, 64)) + text[end:]
    table = make_cases.read_table(write(tmp_path, text))
    with pytest.raises(make_cases.CaseError, match="first calibration .* inside its window"):
        make_cases.make_cases(table, 7)


def test_offset_beyond_trim_lies_past_the_range(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(gain_slope=0.1)))
    cases = {name: made for name, _, made, _, _ in make_cases.make_cases(table, 7)}
    offset = cases["tt_offset_beyond_trim"].offset["even"]
    assert np.all(offset > 0.158)
    assert np.all(cases["tt_normal"].offset["even"] < 0.158)


def test_measured_trims_widen_to_half_steps():
    # a row of 5 mV steps on s = -31..31 becomes 2.5 mV steps on s = -63..63
    measured = -0.005 * np.arange(-31, 32)
    row = make_cases.widened_trim(measured)
    assert row.shape == (127,)
    assert row[63] == pytest.approx(0.0)
    assert row[63 + 2] == pytest.approx(measured[31 + 1])
    assert row[63 + 3] == pytest.approx(-0.0075)
    assert row[63 - 62] == pytest.approx(measured[0])
    assert row[0] == pytest.approx(0.1575) and row[-1] == pytest.approx(-0.1575)
    assert np.all(np.diff(row) < 0)


def test_a_source_row_of_63_trims_is_widened(tmp_path):
    text = table_text()
    for slicer in make_cases.SLICERS:
        start = text.index(f"trim {slicer} ")
        end = text.index("\n", start)
        text = text[:start] + f"trim {slicer} " + " ".join(str(-0.005 * s) for s in range(-31, 32)) + text[end:]
    table = make_cases.read_table(write(tmp_path, text))
    assert table.trim["odd"].shape == (127,)
    assert table.trim["odd"][63 + 10] == pytest.approx(-0.025)


def test_comments_lose_the_paths_of_the_machine():
    line = "Written by model/link.py from the lane AC runs in /data/runs/model/tt"
    assert make_cases.without_paths(line) == "Written by model/link.py from the lane AC runs"


def test_settled_share_scales_the_tap(tmp_path):
    # h1 of 50 mV with 90% of the tap settled takes 50 / 0.9 mV of tap, code 22 in steps of 2.5 mV
    table = make_cases.read_table(write(tmp_path, table_text(h1=0.05, settled=0.9)))
    assert table.settled == pytest.approx(0.9)
    reference, _ = make_cases.lms_reference(table)
    assert reference["tap"][0] <= 22 <= reference["tap"][1]
    assert reference["tap"][0] > 20


def test_written_case_reads_back(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text()))
    path = tmp_path / "case.case"
    make_cases.write_case(path, ["first line"], table, ["seed 3"])
    text = path.read_text()
    assert text.startswith("# first line\n")
    copy = make_cases.read_table(write(tmp_path, text.replace("seed 3\n", ""), "again.table"))
    assert np.allclose(copy.victim, table.victim) and np.allclose(copy.trim["odd"], table.trim["odd"])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("noise_mv 1.5", "noise_mv x"), "not a number"),
    (lambda text: text.replace("tap_settled 1.0\n", ""), "no 'tap_settled' line"),
    (lambda text: text.replace("code_latency_ui 32\n", ""), "no 'code_latency_ui' line"),
    (lambda text: text + "noise_sigma 1.5e-3\n", "unknown key 'noise_sigma'"),
    (lambda text: text + "poke 5 0x1C 0\n", "belongs in a case"),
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


def test_one_command_takes_new_tables_and_reruns_the_same(tmp_path):
    out = tmp_path / "cases"
    out.mkdir()
    arguments = []
    for corner in make_cases.CORNERS:
        source = write(tmp_path, table_text(gain_slope=0.1).replace("corner tt", f"corner {corner}"),
                       f"{corner}_run.table")
        arguments += ["--table", f"{corner}={source}", "--note", f"{corner}=test run at {corner}"]
    assert make_cases.main(arguments + ["--out", str(out)]) == 0
    assert (out / "model_ss.table").read_text().startswith("# test run at ss\n")
    cases = sorted(out.glob("*.case"))
    assert len(cases) == 54
    first = {path.name: path.read_text() for path in cases}
    assert "# Source note: test run at ff" in first["ff_normal.case"]
    assert "seed 300" in first["ff_normal.case"].splitlines()

    assert make_cases.main(["--out", str(out)]) == 0
    assert {path.name: path.read_text() for path in sorted(out.glob("*.case"))} == first


@pytest.mark.parametrize("arguments, message", [
    (["--table", "xx=a.table", "--note", "xx=run"], "unknown corner"),
    (["--table", "tt=a.table"], "no --note tt"),
    (["--note", "tt=run"], "without a --table"),
    (["--table", "tt"], "expected CORNER"),
])
def test_bad_arguments_fail(tmp_path, capsys, arguments, message):
    assert make_cases.main(arguments + ["--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


def test_table_of_another_corner_fails(tmp_path, capsys):
    source = write(tmp_path, table_text())
    arguments = []
    for corner in make_cases.CORNERS:
        arguments += ["--table", f"{corner}={source}", "--note", f"{corner}=run"]
    assert make_cases.main(arguments + ["--out", str(tmp_path)]) == 2
    assert "holds corner tt, not ss" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.case"))


def test_trim_reach_walks_to_three_codes_inside_the_ends(tmp_path):
    table = make_cases.read_table(write(tmp_path, table_text(gain_slope=0.1)))
    cases = {name: (made, checks) for name, _, made, _, checks in make_cases.make_cases(table, 7)}
    made, checks = cases["tt_trim_reach"]
    start = dict.fromkeys(make_cases.SLICERS, 0)
    assert make_cases.calibrate(made, 15, start) == {"even": 60, "odd": -60, "error": 60}
    assert make_cases.calibrate(made, 3, start) == {"even": 60, "odd": -60, "error": 60}
    assert "expect trim_odd -61 -59" in checks and "expect training_time_us 0 100" in checks
