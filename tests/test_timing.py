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
