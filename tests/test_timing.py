import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import link, timing  # noqa: E402

VDD = 0.7
FIRST = 300e-12


def bisect(threshold, front, bisections=8, early=140.0, late=380.0):
    """Rows as sample_delay.sp writes them, for a slicer that decides 1 once the step (ps) passes threshold."""
    def run(step):
        latch = VDD if step > threshold else -VDD
        return [step, latch, step * 1e-12 + front]

    rows = [run(early), run(late)]
    for _ in range(bisections):
        middle = (early + late) / 2
        rows.append(run(middle))
        if middle > threshold:
            late = middle
        else:
            early = middle
    return rows


# CLOCK TO SAMPLE

def test_sample_delay_known_answer():
    delay, resolution = timing.sample_delay(bisect(271.3, 35e-12), FIRST, 8, VDD)
    assert resolution == pytest.approx(240e-12 / 256)
    assert delay == pytest.approx(6.3e-12, abs=resolution)


def test_sample_delay_follows_the_front_and_the_threshold():
    early, _ = timing.sample_delay(bisect(250.0, 35e-12), FIRST, 8, VDD)
    late, _ = timing.sample_delay(bisect(290.0, 35e-12), FIRST, 8, VDD)
    slow, _ = timing.sample_delay(bisect(250.0, 45e-12), FIRST, 8, VDD)
    assert late - early == pytest.approx(40e-12, abs=1e-12)
    assert slow - early == pytest.approx(10e-12, abs=1e-12)


def test_sample_delay_refuses_a_bracket_that_decides_backwards():
    rows = bisect(271.3, 35e-12)
    rows[0][1], rows[1][1] = VDD, -VDD
    with pytest.raises(timing.TimingError, match="bracket decides 1 then 0"):
        timing.sample_delay(rows, FIRST, 8, VDD)


def test_sample_delay_refuses_a_latch_between_the_rails():
    rows = bisect(271.3, 35e-12)
    rows[5][1] = 0.1
    with pytest.raises(timing.TimingError, match="no decision"):
        timing.sample_delay(rows, FIRST, 8, VDD)


def test_sample_delay_refuses_a_step_off_the_middle():
    rows = bisect(271.3, 35e-12)
    rows[4][0] += 2.0
    with pytest.raises(timing.TimingError, match="not the middle"):
        timing.sample_delay(rows, FIRST, 8, VDD)


def test_sample_delay_refuses_a_short_record():
    with pytest.raises(timing.TimingError, match="9 runs recorded, expected 10"):
        timing.sample_delay(bisect(271.3, 35e-12)[:-1], FIRST, 8, VDD)


def test_read_probes_skips_the_title_and_reads_numbers(tmp_path):
    path = tmp_path / "sample_delay.txt"
    path.write_text("* step_ps latch_v crossing_s\n140 -0.7 1.75E-10\n380 0.7 4.15E-10\n")
    assert timing.read_probes(path) == [[140.0, -0.7, 1.75e-10], [380.0, 0.7, 4.15e-10]]


@pytest.mark.parametrize("text, message", [
    ("140 -0.7\n", "2 columns"),
    ("140 -0.7 abc\n", "not a number"),
    ("140 nan 1e-10\n", "not finite"),
])
def test_read_probes_refuses_garbled_lines(tmp_path, text, message):
    path = tmp_path / "sample_delay.txt"
    path.write_text(text)
    with pytest.raises(timing.TimingError, match=message):
        timing.read_probes(path)


def test_read_probes_refuses_a_missing_file(tmp_path):
    with pytest.raises(timing.TimingError, match="no such file"):
        timing.read_probes(tmp_path / "missing.txt")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    status = timing.main(["sample-delay", str(tmp_path / "missing.txt"), "--first", "300",
                          "--bisections", "8", "--vdd", "0.7"])
    assert status == 1
    assert "no such file" in capsys.readouterr().err


# LEAD-IN

def test_settle_of_a_single_pole_is_its_decay_to_one_percent(tmp_path):
    # A pole at two UI decays to 1% of the peak in 2 ln(100) = 9.2 UI after it.
    frequency = np.logspace(6, np.log10(30e9), 3000)
    victim = 1 / (1 + 2j * np.pi * frequency * 2 * link.UNIT_INTERVAL)
    pads = np.ones_like(victim)
    rows = [f"{f:.8e} {a.real:.8e} {a.imag:.8e} {f:.8e} {b.real:.8e} {b.imag:.8e}"
            for f, a, b in zip(frequency, victim, pads)]
    path = tmp_path / "lane_ac_victim_15.txt"
    path.write_text("\n".join(rows) + "\n")
    assert timing.settle_at_summer(path) == pytest.approx(9.2, abs=0.4)


# TAP SETTLING

UI = link.UNIT_INTERVAL
EDGE = 700e-12


def tap_loop_file(path, tau, step=0.06, flip=True, rows=2000):
    """The three vectors of tap_loop.sp: a first-order tap step from EDGE, the odd latch and the odd clock."""
    time = np.linspace(0.0, 950e-12, rows)
    summer = np.where(time > EDGE, step * (1 - np.exp(-(time - EDGE) / tau)), 0.0)
    latch = np.where(time > EDGE + 20e-12, -VDD if flip else VDD, VDD)
    clock = np.where((time > EDGE) & (time < EDGE + UI), VDD, 0.0)
    columns = np.column_stack([time, summer, time, latch, time, clock])
    np.savetxt(path, columns)
    return path


def test_tap_settled_known_answer(tmp_path):
    # One UI is 2.5 time constants: 1 - exp(-2.5) = 0.918; at 1.25 it is 0.713.
    assert timing.tap_settled(tap_loop_file(tmp_path / "a.txt", UI / 2.5), 650e-12) == pytest.approx(0.918, abs=0.01)
    slow = timing.tap_settled(tap_loop_file(tmp_path / "b.txt", UI / 1.25), 650e-12)
    assert slow == pytest.approx(0.713 / (1 - np.exp(-1.8 * 1.25)), abs=0.01)


def test_tap_settled_keeps_the_sign_of_a_falling_step(tmp_path):
    rising = timing.tap_settled(tap_loop_file(tmp_path / "a.txt", UI / 2.5), 650e-12)
    falling = timing.tap_settled(tap_loop_file(tmp_path / "b.txt", UI / 2.5, step=-0.06), 650e-12)
    assert falling == pytest.approx(rising)


@pytest.mark.parametrize("kind", ["no flip", "no step", "short", "garbled", "missing"])
def test_tap_settled_bad_runs_fail(tmp_path, kind):
    path = tmp_path / "loop.txt"
    if kind == "no flip":
        tap_loop_file(path, UI / 2.5, flip=False)
    elif kind == "no step":
        tap_loop_file(path, UI / 2.5, step=1e-4)
    elif kind == "short":
        tap_loop_file(path, UI / 2.5)
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1600]) + "\n")
    elif kind == "garbled":
        tap_loop_file(path, UI / 2.5)
        path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises((timing.TimingError, timing.measure.MeasurementError)):
        timing.tap_settled(path, 650e-12)


# CODE STEPS

STEP_TIME = 100e-12
LEVEL_TIME = 1100e-12
PIN_EDGE = 20e-12


def pin_wave(time, at, rising):
    """A code pin driven rail to rail with a linear edge centred on at."""
    share = np.clip((time - at) / PIN_EDGE + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def settling(time, at, before, after, tau):
    """A single-pole move from before to after that starts at at."""
    elapsed = np.clip(time - at, 0.0, None)
    return before + (after - before) * (1 - np.exp(-elapsed / tau))


def code_step_file(path, boost_tau=400e-12, tap_tau=20e-12, gate_taus=(150e-12, 900e-12), tap_drift=0.0,
                   stop=12e-9, boost_mv=(31.2, 28.5)):
    """Columns as code_steps.sp writes them, with known time constants."""
    time = np.linspace(0.0, stop, 12001)
    tap = settling(time, STEP_TIME, -78.2e-3, -79.6e-3, tap_tau)
    # The level step pulls the summer output a little, which the tap must not see.
    tap = tap + tap_drift * (time > LEVEL_TIME) * (1 - np.exp(-np.clip(time - LEVEL_TIME, 0, None) / 2e-9))
    vectors = [pin_wave(time, STEP_TIME, True), pin_wave(time, STEP_TIME, False),
               settling(time, STEP_TIME, boost_mv[0] * 1e-3, boost_mv[1] * 1e-3, boost_tau),
               pin_wave(time, STEP_TIME, True), pin_wave(time, STEP_TIME, False), tap,
               pin_wave(time, LEVEL_TIME, True), pin_wave(time, LEVEL_TIME, False)]
    for number, tau in enumerate(gate_taus):
        rising = number == len(gate_taus) - 1
        vectors.append(settling(time, LEVEL_TIME, 0.0 if rising else 0.54, 0.54 if rising else 0.0, tau))
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


# A single pole reaches 97% at ln(1/0.03) time constants after it starts, which comes
# PIN_EDGE/2 after the pin's mid-swing crossing less half the edge, so at the crossing itself.
NINETY_SEVEN = np.log(1 / 0.03)


def test_code_steps_known_answers(tmp_path):
    settled = timing.code_steps(code_step_file(tmp_path / "steps.txt"), VDD, 2)
    assert settled["boost"] == pytest.approx(NINETY_SEVEN * 400e-12, rel=0.01)
    assert settled["tap"] == pytest.approx(NINETY_SEVEN * 20e-12, rel=0.02)
    assert settled["level"] == pytest.approx(NINETY_SEVEN * 900e-12, rel=0.01)


@pytest.mark.parametrize("taus", [(150e-12, 900e-12), (900e-12, 150e-12)])
def test_code_steps_take_the_latest_level_gate_in_either_order(tmp_path, taus):
    settled = timing.code_steps(code_step_file(tmp_path / "steps.txt", gate_taus=taus), VDD, 2)
    assert settled["level"] == pytest.approx(NINETY_SEVEN * 900e-12, rel=0.01)


def test_code_steps_keep_a_falling_boost_and_a_rising_one_alike(tmp_path):
    falling = timing.code_steps(code_step_file(tmp_path / "a.txt"), VDD, 2)
    rising = timing.code_steps(code_step_file(tmp_path / "b.txt", boost_mv=(28.5, 31.2)), VDD, 2)
    assert falling["boost"] == pytest.approx(rising["boost"], rel=1e-3)


def test_code_steps_read_the_tap_before_the_level_moves(tmp_path):
    quiet = timing.code_steps(code_step_file(tmp_path / "a.txt"), VDD, 2)
    pulled = timing.code_steps(code_step_file(tmp_path / "b.txt", tap_drift=0.1e-3), VDD, 2)
    assert pulled["tap"] == pytest.approx(quiet["tap"], rel=1e-3)


def test_settle_time_known_answer_and_window():
    time = np.linspace(0, 5e-9, 5001)
    node = settling(time, 1e-9, 0.1, 0.3, 200e-12)
    assert timing.settle_time(time, node, 1e-9, 0.01) == pytest.approx(NINETY_SEVEN * 200e-12, rel=0.01)
    late = node + 0.2 * np.clip((time - 4e-9) / 1e-9, 0, 1)
    with pytest.raises(timing.TimingError, match="still moves"):
        timing.settle_time(time, late, 1e-9, 0.01)
    assert timing.settle_time(time, late, 1e-9, 0.01, end=3.9e-9) == pytest.approx(NINETY_SEVEN * 200e-12, rel=0.01)


@pytest.mark.parametrize("kind, message", [
    ("unsettled", "has not settled"),
    ("small", "less than"),
    ("stuck_pin", "never crosses"),
    ("mid_pin", "not at a rail"),
])
def test_code_steps_bad_runs_fail(tmp_path, kind, message):
    path = tmp_path / "steps.txt"
    if kind == "unsettled":
        code_step_file(path, gate_taus=(150e-12, 4e-9))
    elif kind == "small":
        code_step_file(path, boost_mv=(31.2, 31.0))
    else:
        code_step_file(path)
        table = np.loadtxt(path)
        table[:, 1] = 0.0 if kind == "stuck_pin" else VDD / 2
        np.savetxt(path, table, fmt="%.10e")
    with pytest.raises(timing.TimingError, match=message):
        timing.code_steps(path, VDD, 2)


def test_code_steps_refuse_a_wrong_gate_count_and_garbled_files(tmp_path):
    path = code_step_file(tmp_path / "steps.txt")
    with pytest.raises(timing.TimingError, match="at least two"):
        timing.code_steps(path, VDD, 1)
    with pytest.raises(timing.measure.MeasurementError, match="columns"):
        timing.code_steps(path, VDD, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(timing.measure.MeasurementError):
        timing.code_steps(garbled, VDD, 2)
    assert timing.main(["code-steps", str(tmp_path / "missing.txt"), "--vdd", "0.7", "--level-gates", "2"]) == 1


# TABLE LATENCIES

TABLE = Path(__file__).resolve().parent / "cases" / "logic" / "model_tt.table"


def test_code_latency_adds_the_logic_budget():
    assert timing.code_latency_ui(0.0) == pytest.approx(timing.tables.CODE_PATH_PS / 83.3333, rel=1e-4)
    assert timing.code_latency_ui(1e-9) - timing.code_latency_ui(0.0) == pytest.approx(12.0)
    with pytest.raises(timing.TimingError):
        timing.code_latency_ui(-1e-12)


def test_write_latencies_changes_only_the_latency_lines(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(TABLE.read_text())
    values = timing.write_latencies(path, 5e-9, "a code-step run")
    assert values["decision_latency_ui"] == timing.tables.DECISION_LATENCY_UI
    assert values["code_latency_ui"] == pytest.approx((timing.tables.CODE_PATH_PS + 5000) / 83.3333, rel=1e-4)
    kept = lambda text: [line for line in text.splitlines()
                         if "latency_ui" not in line and not line.startswith("# and the slowest")]
    assert kept(path.read_text()) == kept(TABLE.read_text())
    assert sum(line.startswith("# and the slowest") for line in path.read_text().splitlines()) == 1
    back = timing.tables.read(path)
    assert back["code_latency_ui"] == pytest.approx(values["code_latency_ui"], rel=1e-6)
    assert back["decision_latency_ui"] == timing.tables.DECISION_LATENCY_UI


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "code_latency_ui 3.2e+01\n", "2 code_latency_ui"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("decision_latency_ui")),
     "0 decision_latency_ui"),
])
def test_write_latencies_refuses_a_table_without_one_line_of_each(tmp_path, change, message):
    path = tmp_path / "table.txt"
    path.write_text(change(TABLE.read_text()))
    text = path.read_text()
    with pytest.raises(timing.TimingError, match=message):
        timing.write_latencies(path, 5e-9, "a run")
    assert path.read_text() == text


def test_write_latencies_leaves_a_refused_table_alone(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(TABLE.read_text())
    with pytest.raises(timing.tables.TableError):
        timing.write_latencies(path, 900e-9, "a run")
    assert path.read_text() == TABLE.read_text()
    assert not (tmp_path / "table.txt.new").exists()
