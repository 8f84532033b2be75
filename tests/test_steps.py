import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def code_lines(tag, kind, code, vdd=0.7):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    script = (f"source bench/lib.tcl\nsource bench/steps.tcl\n"
              f"puts [join [wurrel::steps_code_lines {tag} {kind} {code} {vdd}] \\n]\n")
    return subprocess.run(["tclsh"], input=script, cwd=ROOT, env=dict(os.environ),
                          capture_output=True, text=True, timeout=60)


def sources(text):
    return {words[1]: float(words[-1]) for words in (line.split() for line in text.splitlines())}


def test_a_negative_trim_sets_its_magnitude_and_the_sign_bit():
    run = code_lines("e", "trim", -51)
    assert run.returncode == 0, run.stderr
    values = sources(run.stdout)
    assert [values[f"vre{bit}"] for bit in range(7)] == [0.7, 0.7, 0, 0, 0.7, 0.7, 0.7]


def test_a_positive_trim_leaves_the_sign_bit_low():
    run = code_lines("o", "trim", 38)
    assert run.returncode == 0, run.stderr
    values = sources(run.stdout)
    assert [values[f"vro{bit}"] for bit in range(7)] == [0, 0.7, 0.7, 0, 0, 0.7, 0]


def test_the_level_goes_to_the_error_slicer_alone():
    run = code_lines("x", "level", 40)
    assert run.returncode == 0, run.stderr
    values = sources(run.stdout)
    assert [values[f"vl{bit}"] for bit in range(6)] == [0, 0, 0, 0.7, 0, 0.7]
    assert all(values[f"vrx{bit}"] == 0 for bit in range(7))


@pytest.mark.parametrize("kind, code", [("trim", 64), ("trim", -64), ("level", 64), ("level", -1)])
def test_a_code_past_its_bits_fails(kind, code):
    run = code_lines("x", kind, code)
    assert run.returncode != 0
    assert "does not fit" in run.stderr


def clock_edges(warm):
    script = ("source bench/lib.tcl\nsource bench/steps.tcl\n"
              f"set wurrel::steps_warm {warm}\n"
              "set timing [wurrel::steps_timing]\n"
              "puts [dict get [wurrel::steps_clocks $timing 0.7] CLOCK]\n"
              "puts [dict get $timing first]\n")
    run = subprocess.run(["tclsh"], input=script, cwd=ROOT, env=dict(os.environ),
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    clock, first = run.stdout.splitlines()
    values = [float(word) for word in clock.split()]
    points = list(zip(values[0::2], values[1::2]))
    rises = [(low[0] + high[0]) / 2 for low, high in zip(points, points[1:]) if low[1] == 0 and high[1] == 0.7]
    return rises, float(first)


@pytest.mark.parametrize("warm", [1, 3])
def test_every_probe_follows_the_warm_up_decisions(warm):
    rises, first = clock_edges(warm)
    assert len(rises) == warm + 2
    assert rises[warm] == pytest.approx(first)
    assert all(later - earlier > 1 / 12e9 for earlier, later in zip(rises, rises[1:]))


def code_sources(trims):
    script = (f"source bench/lib.tcl\nsource bench/lane.tcl\n"
              f"puts [wurrel::code_sources 15 0 0 {{{trims}}}]\n")
    return subprocess.run(["tclsh"], input=script, cwd=ROOT, env=dict(os.environ),
                          capture_output=True, text=True, timeout=60)


def test_the_lane_drives_each_trim_as_magnitude_and_sign_on_seven_pins():
    run = code_sources("-51 38 0")
    assert run.returncode == 0, run.stderr
    bits = {words[1]: words[3] for words in (line.split() for line in run.stdout.splitlines()) if len(words) == 4}
    assert [bits[f"re{bit}"] for bit in range(7)] == ["{1*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}", "{1*vdd}", "{1*vdd}"]
    assert [bits[f"ro{bit}"] for bit in range(7)] == ["{0*vdd}", "{1*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}"]
    assert all(bits[f"rx{bit}"] == "{0*vdd}" for bit in range(7))
    assert "rx7" not in bits


@pytest.mark.parametrize("trims", ["64 0 0", "0 -64 0", "0 0 1.5"])
def test_the_lane_refuses_a_trim_past_its_pins(trims):
    run = code_sources(trims)
    assert run.returncode != 0
    assert "from -63 to 63" in run.stderr
