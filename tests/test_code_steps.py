import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def tclsh(script):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    return subprocess.run(["tclsh"], input="source bench/lib.tcl\nsource bench/model.tcl\n" + script, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("count, start, end, expected", [
    (4, 11, 12, "2|0,1"),
    (6, 15, 16, "4|0,1,2,3"),
    (6, 24, 23, "0,1,2|3"),
])
def test_code_switched_names_the_bits_that_move(count, start, end, expected):
    result = tclsh(f"puts [join [lmap bits [wurrel::code_switched {count} {start} {end}] {{join $bits ,}}] |]\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == expected


def test_code_switched_refuses_a_step_that_moves_one_way():
    result = tclsh("wurrel::code_switched 6 16 48\n")
    assert result.returncode != 0
    assert "raises or lowers no bit" in result.stderr


def test_code_pins_drive_the_changed_bits_and_hold_the_others():
    result = tclsh("puts [wurrel::code_pins a_b 4 11 12]\n")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert "Va_b3 a_b3 0 {1*vdd}" in lines
    assert any(line.startswith("Va_b0_drive a_b0_drive 0 pwl(0 {1*vdd}") and line.endswith("{0*vdd})") for line in lines)
    assert any(line.startswith("Va_b2_drive a_b2_drive 0 pwl(0 {0*vdd}") and line.endswith("{1*vdd})") for line in lines)
    assert "Ra_b1_drive a_b1_drive a_b1 {drive}" in lines
    assert len(lines) == 1 + 3 * 3


def test_code_pins_take_their_own_step_time():
    result = tclsh("puts [wurrel::code_pins b_l 6 23 24 level_step]\n")
    assert result.returncode == 0, result.stderr
    assert "{level_step-edge/2}" in result.stdout and "{step-edge/2}" not in result.stdout


def test_level_steps_across_its_major_carry():
    result = tclsh("lassign [dict get $wurrel::code_steps level] prefix count from to\n"
                   "puts [join [lmap bits [wurrel::code_switched $count $from $to] {join $bits ,}] |]\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "5|0,1,2,3,4"


def test_trim_pins_hold_all_seven_bits():
    result = tclsh("puts [wurrel::code_pins b_rx 7 0 0]\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines() == [f"Vb_rx{bit} b_rx{bit} 0 {{0*vdd}}" for bit in range(7)]
