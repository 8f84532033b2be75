import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import slicer  # noqa: E402

VDD = 0.7
LINEAR = 0.3


def record(code=8, kind="trim", name="even", x1=0.100, x2=0.110, q1=-VDD, q2=VDD, regeneration=None):
    if regeneration is None:
        regeneration = [(8e-12, 0.012, -0.008), (14e-12, 0.120, -0.080)]
    return {"kind": kind, "slicer": name, "code": code, "probes": ((x1, q1), (x2, q2)),
            "regeneration": regeneration, "where": "case"}


def line(kind, name, code, flip, width=0.006):
    """A probe record line whose latest delay crosses zero at flip."""
    x1, x2 = flip - width / 2, flip + width / 2
    return (f"{kind} {name} {code} {x1} {-VDD} {x2} {VDD} "
            f"8e-12 0.001 -0.001 14e-12 {0.1 * (flip - x1) / width} {-0.1 * (x2 - flip) / width}")


def write(path, lines):
    path.write_text("* kind slicer code x1 q1 x2 q2, then delay y1 y2 for each delay\n" + "\n".join(lines) + "\n")
    return path


# THRESHOLD

def test_threshold_known_answer():
    flip, width = slicer.threshold(record(), VDD, LINEAR)
    assert flip == pytest.approx(0.100 + 0.120 / 0.200 * 0.010)
    assert width == pytest.approx(0.010)


def test_threshold_reads_the_latest_delay_short_of_saturation():
    saturated = record(regeneration=[(8e-12, 0.012, -0.008), (14e-12, 0.120, -0.080), (20e-12, 0.600, -0.100)])
    flip, _ = slicer.threshold(saturated, VDD, LINEAR)
    assert flip == pytest.approx(0.106)
    flip, _ = slicer.threshold(saturated, VDD, 0.7)
    assert flip == pytest.approx(0.100 + 0.6 / 0.7 * 0.010)


def test_threshold_skips_a_delay_whose_signs_disagree_with_the_decisions():
    late_wrong = record(regeneration=[(8e-12, 0.002, -0.008), (14e-12, -0.010, -0.080)])
    flip, _ = slicer.threshold(late_wrong, VDD, LINEAR)
    assert flip == pytest.approx(0.102)


def test_threshold_falls_back_to_the_middle_of_the_bracket():
    rising = record(regeneration=[(8e-12, -0.002, -0.001), (14e-12, 0.500, 0.400)])
    assert slicer.threshold(rising, VDD, LINEAR)[0] == pytest.approx(0.105)


def test_threshold_of_a_probe_next_to_the_flip():
    # The high probe hardly regenerates and leans toward 0 until its latch decides 1.
    slow = record(regeneration=[(8e-12, 0.012, 0.001), (14e-12, 0.120, 0.006), (20e-12, 0.500, -0.002)])
    assert slicer.threshold(slow, VDD, LINEAR)[0] == pytest.approx(0.110)
    early = record(regeneration=[(8e-12, 0.012, 0.002), (14e-12, 0.200, 0.100), (20e-12, 0.500, 0.200)])
    assert slicer.threshold(early, VDD, LINEAR)[0] == pytest.approx(0.110)
    # The low probe's twin: it leans toward 1 and decides 0.
    low = record(regeneration=[(8e-12, -0.001, -0.011), (14e-12, -0.004, -0.124)])
    assert slicer.threshold(low, VDD, LINEAR)[0] == pytest.approx(0.100)


def test_threshold_refuses_a_pair_that_decides_alike():
    with pytest.raises(slicer.SlicerError, match=r"decide \[0, 0\]"):
        slicer.threshold(record(q2=-VDD), VDD, LINEAR)


def test_threshold_refuses_a_pair_that_decides_backwards():
    with pytest.raises(slicer.SlicerError, match=r"decide \[1, 0\]"):
        slicer.threshold(record(q1=VDD, q2=-VDD), VDD, LINEAR)


def test_threshold_refuses_a_latch_between_the_rails():
    with pytest.raises(slicer.SlicerError, match="no decision"):
        slicer.threshold(record(q2=0.2), VDD, LINEAR)


def test_threshold_refuses_probes_out_of_order():
    with pytest.raises(slicer.SlicerError, match="not rising"):
        slicer.threshold(record(x1=0.110, x2=0.100), VDD, LINEAR)


# RECORDS AND STEPS

def plan_lines(even_top=0.240, error_top=0.210, level_top=0.225):
    lines = []
    for name, top in (("even", even_top), ("odd", even_top), ("error", error_top)):
        for code in (0, 1, 16, -16, 63, -63):
            lines.append(line("trim", name, code, top * code / 63))
    for code, flip in ((16, 0.072), (40, 0.165), (63, level_top)):
        lines.append(line("level", "error", code, flip))
    return lines


def test_steps_known_answer(tmp_path):
    records = slicer.read_records(write(tmp_path / "probes.txt", plan_lines()))
    found = slicer.thresholds(records, VDD, LINEAR, 0.010)
    levels, trims = slicer.steps(found)
    assert levels[0] == pytest.approx(0.0, abs=1e-9)
    assert levels[63] == pytest.approx(0.225)
    assert trims["even"][63] == pytest.approx(-0.240)
    assert trims["error"][-63] == pytest.approx(0.210)
    values = slicer.figures(found, levels, trims)
    assert values["level_full_scale_mv"] == pytest.approx(225.0)
    assert values["trim_even_step_max_mv"] == pytest.approx(240 / 63)
    assert values["trim_error_bottom_mv"] == pytest.approx(210.0)

    out = tmp_path / "slicer_steps.txt"
    slicer.write_steps(out, levels, trims)
    text = out.read_text().splitlines()
    assert "level 63 2.250000e-01" in text
    assert "trim even 63 -2.400000e-01" in text
    assert "trim error -63 2.100000e-01" in text


def test_steps_refuse_a_trim_that_raises_the_ones():
    found = {("trim", name, code): (-0.004 * code, 0.006) for name in slicer.SLICERS for code in (-63, 0, 63)}
    found.update({("level", "error", 0): (0.0, 0.006), ("level", "error", 63): (0.2, 0.006)})
    with pytest.raises(slicer.SlicerError, match="not less than"):
        slicer.steps(found)


def test_steps_refuse_a_table_that_stops_short_of_the_trim_ends():
    found = {("trim", name, code): (0.008 * code, 0.006) for name in slicer.SLICERS for code in (-31, 0, 31)}
    found.update({("level", "error", 0): (0.0, 0.006), ("level", "error", 63): (0.2, 0.006)})
    with pytest.raises(slicer.SlicerError, match="has no trim -63"):
        slicer.steps(found)


def test_steps_refuse_a_level_that_falls():
    found = {("trim", name, code): (0.004 * code, 0.006) for name in slicer.SLICERS for code in (-63, 0, 63)}
    found.update({("level", "error", 0): (0.0, 0.006), ("level", "error", 40): (0.15, 0.006),
                  ("level", "error", 63): (0.12, 0.006)})
    with pytest.raises(slicer.SlicerError, match="not above"):
        slicer.steps(found)


def test_largest_step_is_found_in_either_order():
    assert slicer.largest_step({0: 0.0, 8: 0.080, 31: 0.240}) == pytest.approx(0.010)
    assert slicer.largest_step({0: 0.0, 23: 0.160, 31: 0.240}) == pytest.approx(0.010)


def test_thresholds_refuse_a_missing_expected_code(tmp_path):
    records = slicer.read_records(write(tmp_path / "probes.txt", plan_lines()))
    with pytest.raises(slicer.SlicerError, match="level error 24"):
        slicer.thresholds(records, VDD, LINEAR, 0.010, [("level", "error", 24)])


def test_thresholds_refuse_a_wide_bracket(tmp_path):
    records = slicer.read_records(write(tmp_path / "probes.txt", [line("trim", "even", 0, 0.0, width=0.02)]))
    with pytest.raises(slicer.SlicerError, match="wide"):
        slicer.thresholds(records, VDD, LINEAR, 0.010)


def test_read_records_refuses_a_garbled_line(tmp_path):
    path = write(tmp_path / "probes.txt", [line("trim", "even", 0, 0.0).replace("14e-12", "x")])
    with pytest.raises(slicer.SlicerError, match="not a number"):
        slicer.read_records(path)


def test_read_records_refuses_a_short_line(tmp_path):
    with pytest.raises(slicer.SlicerError, match="columns"):
        slicer.read_records(write(tmp_path / "probes.txt", ["trim even 0 0.1 -0.7 0.2 0.7"]))


def test_read_records_refuses_an_unknown_slicer(tmp_path):
    with pytest.raises(slicer.SlicerError, match="unknown slicer"):
        slicer.read_records(write(tmp_path / "probes.txt", [line("trim", "third", 0, 0.0)]))


def test_read_records_refuses_a_missing_file(tmp_path):
    with pytest.raises(slicer.SlicerError, match="no such file"):
        slicer.read_records(tmp_path / "absent.txt")


def test_expected_refuses_a_garbled_item():
    assert slicer.expected("trim:even:0,level:error:63") == [("trim", "even", 0), ("level", "error", 63)]
    with pytest.raises(slicer.SlicerError, match="kind:slicer:code"):
        slicer.expected("trim:even")


# KICKBACK

def waves(levels, fraction, period=1 / 6e9, step=1e-12):
    """Summer outputs at the levels given, one a cycle, each dipping toward zero by fraction of
    its level for 10 ps after its clock edge; the odd output carries the negative levels."""
    times, even, odd, even_clock, odd_clock = [], [], [], [], []
    count = int((len(levels) + 0.5) * period / step)
    for index in range(count):
        time = index * step
        cycle = min(int(time / period), len(levels) - 1)
        phase = time - cycle * period
        level = levels[cycle]
        after = phase - 20e-12
        dip = fraction * level if 2e-12 <= after <= 12e-12 else 0.0
        times.append(time)
        even.append(level - dip)
        odd_after = phase - 20e-12 - period / 2
        odd.append(-level + (fraction / 2 * level if 2e-12 <= odd_after <= 12e-12 else 0.0))
        even_clock.append(VDD if 0 <= phase - 20e-12 < period / 2 else 0.0)
        odd_clock.append(VDD if 0 <= phase - 20e-12 - period / 2 < period / 2 else 0.0)
    return times, even, odd, even_clock, odd_clock


def test_kickback_known_answer():
    times, even, odd, even_clock, odd_clock = waves([0.05, 0.05, 0.10, 0.15, 0.20], 0.25)
    edges = slicer.rising(times, even_clock, VDD / 2)[1:]
    found = slicer.dips(times, even, edges, 45e-12)
    assert [level for level, _, _ in found] == pytest.approx([0.05, 0.10, 0.15, 0.20])
    assert [dip for _, dip, _ in found] == pytest.approx([0.0125, 0.025, 0.0375, 0.05])
    assert [over for _, _, over in found] == pytest.approx([0.0, 0.0, 0.0, 0.0])
    odd_edges = slicer.rising(times, odd_clock, VDD / 2)[1:]
    odd_found = slicer.dips(times, odd, odd_edges, 45e-12)
    values = slicer.kickback_figures(found, odd_found, 0.125)
    assert values["kickback_mv"] == pytest.approx(31.25)
    assert values["kickback_even_per_mv"] == pytest.approx(0.25)
    assert values["kickback_odd_per_mv"] == pytest.approx(0.125)
    assert values["kickback_even_max_mv"] == pytest.approx(50.0)
    assert values["kickback_odd_overshoot_mv"] == pytest.approx(0.0)


def test_kickback_overshoot_away_from_zero():
    times, even, _, even_clock, _ = waves([0.10, 0.10, 0.10], -0.2)
    found = slicer.dips(times, even, slicer.rising(times, even_clock, VDD / 2)[1:], 45e-12)
    assert [value for _, dip, over in found for value in (dip, over)] == pytest.approx([0.0, 0.02] * 2)
    negative = slicer.dips(times, [-value for value in even], slicer.rising(times, even_clock, VDD / 2)[1:], 45e-12)
    assert [value for _, dip, over in negative for value in (dip, over)] == pytest.approx([0.0, 0.02] * 2)


def test_kickback_below_the_run_is_taken_at_its_bottom():
    found = [(0.05, 0.01, 0.0), (0.10, 0.02, 0.0)]
    values = slicer.kickback_figures(found, found, 0.03)
    assert values["kickback_level_mv"] == pytest.approx(50.0)
    assert values["kickback_mv"] == pytest.approx(10.0)


def test_kickback_above_the_run_is_taken_at_its_top():
    found = [(0.05, 0.01, 0.0), (0.10, 0.03, 0.0)]
    values = slicer.kickback_figures(found, found, 0.15)
    assert values["kickback_level_mv"] == pytest.approx(100.0)
    assert values["kickback_mv"] == pytest.approx(30.0)


def test_kickback_refuses_a_run_that_ends_early():
    times, even, _, even_clock, _ = waves([0.05, 0.10], 0.25)
    edges = slicer.rising(times, even_clock, VDD / 2)
    with pytest.raises(slicer.SlicerError, match="ends before"):
        slicer.dips(times, even, [times[-1] - 5e-12], 45e-12)
    assert len(edges) == 2


def test_read_waves_refuses_garbled_and_missing_files(tmp_path):
    path = tmp_path / "kickback.txt"
    path.write_text("time a b c d\n" + "\n".join(f"{i}e-12 0 0 0 0" for i in range(200)) + "\n1e-9 0 x 0 0\n")
    with pytest.raises(slicer.SlicerError, match="not a number"):
        slicer.read_waves(path)
    with pytest.raises(slicer.SlicerError, match="no such file"):
        slicer.read_waves(tmp_path / "absent.txt")


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    status = slicer.main(["steps", str(tmp_path / "absent.txt"), "--vdd", "0.7", "--linear", "0.3",
                          "--bracket", "0.01", "--out", str(tmp_path / "out.txt")])
    assert status == 1
    assert "no such file" in capsys.readouterr().err


# MEMORY AND SETTLING

PERIOD = 1 / 6e9
DELAYS = [8e-12, 14e-12]


def decision(x, flip, slope=20.0):
    """Input, decision and regeneration differences of a slicer whose flip is at flip."""
    return (x, int(x > flip), [slope * (flip - x), 4 * slope * (flip - x)])


def memory_plan(blocks=("a", "b")):
    plan = []
    for block in blocks:
        for history in (1, 0):
            for side in ("low", "high"):
                plan += [("force", history), ("probe", block, history, side)]
    return plan


def run_plan(plan, flips, width=0.004, force=0.04):
    """Decisions of a slicer whose flip is flips[(block, history)]."""
    found = []
    for step in plan:
        if step[0] == "force":
            found.append(decision(0.1 + (force if step[1] else -force), 0.1))
        else:
            _, block, history, side = step
            flip = flips[(block, history)]
            found.append(decision(0.1 + (width if side == "high" else -width), flip))
    return found


def test_pair_flip_known_answer():
    low, high = decision(0.096, 0.1013), decision(0.104, 0.1013)
    assert slicer.pair_flip(low, high, LINEAR) == pytest.approx(0.1013)


def test_pair_flip_reads_the_latest_linear_delay():
    low = (0.096, 0, [0.08, 0.5])
    high = (0.104, 1, [-0.08, -0.5])
    assert slicer.pair_flip(low, high, LINEAR) == pytest.approx(0.100)
    skewed = (0.104, 1, [-0.02, -0.5])
    assert slicer.pair_flip(low, skewed, LINEAR) == pytest.approx(0.096 + 0.08 / 0.10 * 0.008)


@pytest.mark.parametrize("low, high", [
    ((0.104, 1, [-0.01, -0.02]), (0.096, 0, [0.01, 0.02])),
    ((0.096, 0, [0.5, 0.6]), (0.104, 1, [-0.5, -0.6])),
    ((0.096, 0, [-0.01, -0.02]), (0.104, 1, [0.01, 0.02])),
    ((0.096, 0, [0.20, 0.25]), (0.104, 1, [0.19, 0.24])),
])
def test_pair_flip_refuses_pairs_that_cannot_give_a_flip(low, high):
    with pytest.raises(slicer.SlicerError):
        slicer.pair_flip(low, high, LINEAR)


def test_memory_and_settling_keep_their_signs_in_both_orders():
    flips = {("a", 1): 0.1012, ("a", 0): 0.0990, ("b", 1): 0.1020, ("b", 0): 0.1000}
    plan = memory_plan()
    found = slicer.memory_flips(plan, run_plan(plan, flips), LINEAR)
    memory, settling = slicer.memory_figures(found, ["a", "b"], True)
    assert memory == pytest.approx(0.0022)
    assert settling == pytest.approx(0.0009)
    swapped = {("a", 1): 0.0990, ("a", 0): 0.1012, ("b", 1): 0.0990, ("b", 0): 0.1012}
    found = slicer.memory_flips(plan, run_plan(plan, swapped), LINEAR)
    memory, settling = slicer.memory_figures(found, ["a", "b"], True)
    assert memory == pytest.approx(-0.0022)
    assert settling == pytest.approx(0.0)
    assert slicer.memory_figures(found, ["a", "b"], False) == (pytest.approx(-0.0022), None)
    with pytest.raises(slicer.SlicerError, match="two blocks"):
        slicer.memory_figures(found, ["a"], True)
    assert slicer.largest([0.0005, -0.0022]) == pytest.approx(-0.0022)
    assert slicer.largest([-0.0022, 0.0005]) == pytest.approx(-0.0022)


def test_flips_of_one_block_come_from_one_delay():
    after_one = ((0.096, 0, [0.05, 0.2]), (0.104, 1, [-0.03, -0.12]))
    after_zero = ((0.096, 0, [0.05, 0.4]), (0.104, 1, [-0.03, -0.2]))
    assert slicer.common_delay([after_one, after_zero], LINEAR) == 0
    assert slicer.common_delay([after_one], LINEAR) == 1
    with pytest.raises(slicer.SlicerError, match="every probe pair"):
        slicer.common_delay([((0.096, 0, [0.5, 0.6]), (0.104, 1, [-0.5, -0.6]))], LINEAR)


def test_a_forced_decision_that_went_the_other_way_fails():
    plan = memory_plan(("a",))
    found = run_plan(plan, {("a", 1): 0.1, ("a", 0): 0.1})
    found[0] = decision(0.06, 0.1)
    with pytest.raises(slicer.SlicerError, match="forced"):
        slicer.memory_flips(plan, found, LINEAR)


def test_a_probe_without_its_history_fails():
    plan = memory_plan(("a",))
    plan[0] = ("force", 0)
    with pytest.raises(slicer.SlicerError, match="does not follow"):
        slicer.memory_flips(plan, run_plan(plan, {("a", 1): 0.1, ("a", 0): 0.1}), LINEAR)


def test_ladder_finds_the_flip_between_its_first_0_and_1():
    plan = [("force", 0)] + [("ladder", step) for step in range(5)]
    found = [decision(0.0, 0.1)] + [decision(0.06 + 0.02 * step, 0.1037, slope=2.0) for step in range(5)]
    assert slicer.ladder_flip(plan, found, LINEAR) == pytest.approx(0.1037)
    short = [decision(0.0, 0.1)] + [decision(0.06 + 0.02 * step, 0.5, slope=2.0) for step in range(5)]
    with pytest.raises(slicer.SlicerError, match="no flip"):
        slicer.ladder_flip(plan, short, LINEAR)
    assert slicer.ladder_mean(plan, found) == pytest.approx(0.10)
    with pytest.raises(slicer.SlicerError, match="no ladder"):
        slicer.ladder_mean([("force", 0)], found[:1])


def test_memory_run_reads_the_waves(tmp_path):
    """A written wave and plan give back the flips they were made with."""
    flips = {("a", 1): 0.1015, ("a", 0): 0.0995}
    plan = memory_plan(("a",))
    found = run_plan(plan, flips)
    vdd = 0.7
    lines = ["time clock_t x_t q_t y_t"]
    step = 1e-12
    for index in range(int((len(plan) + 1.5) * PERIOD / step)):
        time = index * step
        cycle = int(time / PERIOD)
        phase = time - cycle * PERIOD
        clock = vdd if phase >= PERIOD / 2 else 0.0
        k = min(cycle, len(plan) - 1)
        x = found[k][0]
        since = time - (cycle - 0.5) * PERIOD if phase < PERIOD / 2 else phase - PERIOD / 2
        latest = cycle - 1 if phase < PERIOD / 2 else cycle
        latest = min(latest, len(plan) - 1)
        if latest < 0:
            latch, y = -vdd, 0.0
        else:
            bit = found[latest][1] if since >= 40e-12 else (found[latest - 1][1] if latest > 0 else 0)
            latch = vdd if bit else -vdd
            ys = found[latest][2]
            y = ys[0] if since < 11e-12 else ys[1]
        lines.append(f"{time:.6e} {clock} {x} {latch} {y}")
    waves = tmp_path / "waves.txt"
    waves.write_text("\n".join(lines) + "\n")
    plan_file = tmp_path / "plan.txt"
    plan_file.write_text("\n".join(" ".join(map(str, step)) for step in plan) + "\n")
    times, columns = slicer.read_columns(waves, ["clock_t", "x_t", "q_t", "y_t"])
    read = slicer.decide(times, columns, "t", vdd, len(plan), DELAYS)
    assert [bit for _, bit, _ in read] == [bit for _, bit, _ in found]
    result = slicer.memory_flips(slicer.read_plan(plan_file), read, LINEAR)
    assert result[("a", 1)] == pytest.approx(0.1015, abs=1e-6)
    assert result[("a", 0)] == pytest.approx(0.0995, abs=1e-6)


@pytest.mark.parametrize("text", ["force 2", "probe a 1 middle", "ladder x", "warm 0", ""])
def test_a_garbled_plan_fails(tmp_path, text):
    path = tmp_path / "plan.txt"
    path.write_text(text + "\n")
    with pytest.raises(slicer.SlicerError):
        slicer.read_plan(path)


def test_waves_without_a_column_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time clock_t x_t\n" + "".join(f"{i}e-12 0 0\n" for i in range(200)))
    with pytest.raises(slicer.SlicerError, match="no column"):
        slicer.read_columns(path, ["clock_t", "x_t", "q_t", "y_t"])
