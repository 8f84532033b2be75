import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "demux"
GENERATOR = ROOT / "scripts" / "demux_delays.tcl"

VDD = 0.7
WORD = 8 / 12e9
OUTPUTS = ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "err")
WINDOWS = 6


def tclsh(script, **environment):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    return subprocess.run(["tclsh"], input=script, cwd=ROOT, env=dict(os.environ, **environment),
                          capture_output=True, text=True, timeout=60)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# BENCH MEASUREMENT

def edge_table(delays=None, start=1.8e-9, windows=WINDOWS, vdd=VDD, change=None):
    """Rows as demux_delay.sp writes them. Each output rises in odd windows and falls in even ones,
    delays[(window, output)] ps after the falling edge of clk_1g5 (10 ps where not given)."""
    delays = delays or {}
    lines = ["* window output fall_s cross_s open_s close_s open_v close_v low_v high_v"]
    for window in range(1, windows + 1):
        open_ = start + (window - 1) * WORD
        fall, close = open_ + WORD / 2, open_ + WORD
        for output in OUTPUTS:
            cross = fall + delays.get((window, output), 10.0) * 1e-12
            if window % 2:
                levels = (2e-6, vdd - 1e-6, 0.45 * vdd / 0.7, vdd)
            else:
                levels = (vdd - 1e-6, 2e-6, -1e-5, 0.25 * vdd / 0.7)
            row = [str(window), output] + [f"{value:.9E}" for value in (fall, cross, open_, close, *levels)]
            if change:
                row = change(window, output, row)
            lines.append(" ".join(row))
    return "\n".join(lines) + "\n"


def measure(tmp_path, table, sdc=CASES / "good.sdc", vdd=VDD, windows=WINDOWS):
    path = tmp_path / "demux_delay.txt"
    path.write_text(table)
    script = ("source bench/lib.tcl\nsource bench/demux.tcl\n"
              f"set edges [wurrel::demux_edges {path} {vdd} {windows}]\n"
              f"set result [wurrel::demux_figures $edges [wurrel::demux_sdc {sdc}]]\n"
              "dict for {name value} $result {puts \"$name = $value\"}\n"
              "puts \"edges = [llength $edges]\"\n"
              "foreach direction {rise fall} {\n"
              "    puts \"${direction}s = [llength [lsearch -all -exact -index 1 $edges $direction]]\"\n"
              "}\n")
    return tclsh(script)


def test_known_delays_give_min_max_and_margins(tmp_path):
    result = measure(tmp_path, edge_table({(2, "d3"): 7.5, (5, "err"): 18.25}))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["clk_to_data_min_ps"] == 7.5
    assert found["clk_to_data_max_ps"] == 18.25
    assert found["rise_edge_distance_ps"] == pytest.approx(WORD / 2 * 1e12 - 18.25, abs=0.01)
    assert found["sdc_min_margin_ps"] == pytest.approx(0.3)
    assert found["sdc_max_margin_ps"] == pytest.approx(0.75)
    assert found["edges"] == WINDOWS * len(OUTPUTS)
    assert found["rises"] == found["falls"] == WINDOWS * len(OUTPUTS) / 2


@pytest.mark.parametrize("low, high", [((1, "d0"), (6, "err")), ((6, "err"), (1, "d0"))])
def test_extremes_are_found_in_either_order(tmp_path, low, high):
    result = measure(tmp_path, edge_table({low: 4.0, high: 31.0}))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert (found["clk_to_data_min_ps"], found["clk_to_data_max_ps"]) == (4.0, 31.0)


def test_an_edge_before_the_falling_edge_is_a_negative_delay(tmp_path):
    result = measure(tmp_path, edge_table({(3, "d5"): -2.5}))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["clk_to_data_min_ps"] == -2.5
    assert found["sdc_min_margin_ps"] == pytest.approx(-9.7)


def test_an_edge_near_a_rising_edge_sets_the_distance(tmp_path):
    # 329.33 ps after the falling edge is 4 ps before the next rising edge.
    result = measure(tmp_path, edge_table({(4, "d1"): WORD / 2 * 1e12 - 4.0}))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["rise_edge_distance_ps"] == pytest.approx(4.0, abs=0.01)
    assert found["sdc_max_margin_ps"] < 0


def test_vdd_scales_the_rail_and_midpoint_checks(tmp_path):
    result = measure(tmp_path, edge_table(vdd=0.665), vdd=0.665)
    assert result.returncode == 0, result.stderr
    result = measure(tmp_path, edge_table(vdd=0.665), vdd=1.4)
    assert result.returncode == 1
    assert "not from one rail to the other" in result.stderr


def test_measured_tt_table_gives_the_run_figures(tmp_path):
    result = measure(tmp_path, (CASES / "tt_edges.txt").read_text())
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["clk_to_data_min_ps"] == 10.31
    assert found["clk_to_data_max_ps"] == 14.0
    assert found["rise_edge_distance_ps"] == 323.14
    assert found["edges"] == 54


def set_field(index, value, window=3, output="d4"):
    def change(row_window, row_output, row):
        if (row_window, row_output) == (window, output):
            row[index] = value
        return row
    return change


@pytest.mark.parametrize("change, message", [
    (set_field(3, "-1"), "a measurement of window 3 on d4 failed"),
    (set_field(9, "-1"), "a measurement of window 3 on d4 failed"),
    (set_field(4, "abc"), "'abc' is not a number"),
    (set_field(0, "7"), "window '7' is not one of 1 to 6"),
    (set_field(1, "d8"), "'d8' is not a demux output"),
    (set_field(3, "4.0E-09"), "d4 does not change in window 3"),
    (set_field(2, "3.0E-09"), "no falling edge of clk_1g5"),
    (set_field(7, "0.35"), "not from one rail to the other"),
    (set_field(8, "0.30"), "crosses vdd/2 again in window 3"),
    (set_field(9, "0.40", window=4), "crosses vdd/2 again in window 4"),
])
def test_a_bad_window_fails(tmp_path, change, message):
    result = measure(tmp_path, edge_table(change=change))
    assert result.returncode == 1
    assert message in result.stderr


def test_an_output_that_only_rises_fails(tmp_path):
    def change(window, output, row):
        if output == "d0" and window % 2 == 0:
            row[6:10] = ["2E-06", "6.99999E-01", "4.5E-01", "7E-01"]
        return row
    result = measure(tmp_path, edge_table(change=change))
    assert result.returncode == 1
    assert "d0 never makes a fall edge" in result.stderr


def test_a_short_or_missing_table_fails(tmp_path):
    lines = edge_table().splitlines()
    result = measure(tmp_path, "\n".join(lines[:-1]) + "\n")
    assert result.returncode == 1 and "no line for window 6 of err" in result.stderr
    result = measure(tmp_path, "\n".join(lines + [lines[-1]]) + "\n")
    assert result.returncode == 1 and "window 6 of err is listed twice" in result.stderr
    result = measure(tmp_path, "\n".join(lines + ["1 d0 2e-9"]) + "\n")
    assert result.returncode == 1 and "3 fields, not 10" in result.stderr
    script = f"source bench/lib.tcl\nsource bench/demux.tcl\nwurrel::demux_edges {tmp_path / 'none.txt'} 0.7 6\n"
    result = tclsh(script)
    assert result.returncode == 1 and "none.txt is missing" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("garbled.sdc", "garbled line 'set demux_clk_to_data_max_ps 19.0 ;# ps'"),
    ("not_a_number.sdc", "garbled line"),
    ("no_max.sdc", "sets no demux_clk_to_data_max_ps"),
    ("twice.sdc", "demux_clk_to_data_min_ps is set twice"),
    ("crossed.sdc", "the min input delay 19.0 ps exceeds the max 7.2 ps"),
    ("missing.sdc", "are missing"),
])
def test_a_bad_constraint_file_fails(tmp_path, name, message):
    result = measure(tmp_path, edge_table(), sdc=CASES / name)
    assert result.returncode == 1
    assert message in result.stderr


def test_the_committed_constraint_file_reads():
    script = ("source bench/lib.tcl\nsource bench/demux.tcl\n"
              "puts [wurrel::demux_sdc flow/wurrel_dig/demux_delays.sdc]\n")
    result = tclsh(script)
    assert result.returncode == 0, result.stderr
    least, most = map(float, result.stdout.split())
    assert least <= most


def test_the_deck_fills_every_token_and_keeps_the_lane_names(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    script = ("source bench/lib.tcl\nsource bench/demux.tcl\n"
              "puts [wurrel::deck demux_delay demux_delay {FIRST 100 LATCH 45 SETTLE 1700 WINDOWS 6 STOP 6417}]\n")
    result = tclsh(script, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                   SIGNOFF_VDD="0.7")
    assert result.returncode == 0, result.stderr
    deck = (tmp_path / "demux_delay.sp").read_text()
    assert "@" not in deck
    lane = (ROOT / "blocks" / "wurrel_rx.sp").read_text()
    clock = re.search(r"^xclk (.*) rx_clkbuf$", lane, re.M).group(1).split()
    demux = re.search(r"^xdemux (.*) rx_demux$", lane, re.M).group(1).split()
    assert re.search(r"^xclk " + " ".join(clock).replace("vss", "0") + " rx_clkbuf$", deck, re.M)
    assert re.search(r"^xdemux " + " ".join(demux).replace("vss", "0") + " rx_demux$", deck, re.M)
    assert "repeat 6" in deck and "tran 2p 6417p" in deck and "let mid = 0.7/2" in deck


# GENERATOR

def corner_run(runs, corner, least, most, wire=1, log=None, header=None):
    point = runs / corner / "spec" / "demux" / corner
    point.mkdir(parents=True)
    (point / "header.spice").write_text(header or f"* {corner}\n.temp 25\n")
    (point / "demux_delay.sp").write_text(f"Wurrel demux clock-to-data delay\n.param wire={wire} mismatch=0\n")
    text = (CASES / "command.log").read_text().replace("@MIN@", str(least)).replace("@MAX@", str(most))
    (point / "command.log").write_text(log if log is not None else text)
    return point


def runs_of(tmp_path, values=None):
    runs = tmp_path / "runs"
    values = values or {"tt": ("10.33", "14.00"), "ss": ("15.57", "18.99"), "ff": ("7.20", "10.67")}
    for corner, (least, most) in values.items():
        corner_run(runs, corner, least, most)
    return runs


def generate(runs, sdc):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    return subprocess.run(["tclsh", str(GENERATOR), "write", "-runs", str(runs), "-sdc", str(sdc)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def set_lines(text):
    return dict(re.findall(r"^set (\w+) (\S+)$", text, re.M))


def test_generated_file_takes_the_outer_figures_rounded_outward(tmp_path):
    sdc = tmp_path / "demux_delays.sdc"
    result = generate(runs_of(tmp_path), sdc)
    assert result.returncode == 0, result.stderr
    text = sdc.read_text()
    assert text.splitlines()[0].startswith("# Generated by scripts/demux_delays.tcl")
    assert set_lines(text) == {"demux_clk_to_data_min_ps": "7.2", "demux_clk_to_data_max_ps": "19.0"}
    assert re.search(r"^#\s+tt\s+10\.33\s+14\.00$", text, re.M)
    assert re.search(r"^#\s+ff\s+7\.20\s+10\.67$", text, re.M)
    script = f"source bench/lib.tcl\nsource bench/demux.tcl\nputs [wurrel::demux_sdc {sdc}]\n"
    assert tclsh(script).stdout.split() == ["7.2", "19.0"]


@pytest.mark.parametrize("values, expected", [
    ({"tt": ("9.01", "14.00"), "ss": ("15.57", "18.91"), "ff": ("7.29", "10.67")}, ("7.2", "19.0")),
    ({"tt": ("7.29", "18.91"), "ss": ("12.00", "14.00"), "ff": ("9.01", "10.67")}, ("7.2", "19.0")),
    ({"tt": ("-1.25", "12.00"), "ss": ("3.00", "20.01"), "ff": ("2.00", "10.00")}, ("-1.3", "20.1")),
])
def test_rounding_is_outward_from_any_corner(tmp_path, values, expected):
    sdc = tmp_path / "demux_delays.sdc"
    result = generate(runs_of(tmp_path, values), sdc)
    assert result.returncode == 0, result.stderr
    found = set_lines(sdc.read_text())
    assert (found["demux_clk_to_data_min_ps"], found["demux_clk_to_data_max_ps"]) == expected


def bad_runs(tmp_path, fault):
    runs = runs_of(tmp_path, {"tt": ("10.33", "14.00"), "ff": ("7.20", "10.67")})
    good = (CASES / "command.log").read_text().replace("@MIN@", "15.57").replace("@MAX@", "18.99")
    if fault == "missing":
        return runs
    if fault == "unparsed":
        corner_run(runs, "ss", 0, 0, log=good.replace("= 15.57", "= 15.57ps"))
    elif fault == "unfinished":
        corner_run(runs, "ss", 0, 0, log=good.replace("cpu_minutes = 0.75\n", ""))
    elif fault == "twice":
        corner_run(runs, "ss", 0, 0, log=good + "clk_to_data_max_ps = 18.99\n")
    elif fault == "crossed":
        corner_run(runs, "ss", "18.99", "15.57")
    elif fault == "wire":
        corner_run(runs, "ss", "15.57", "18.99", wire=2)
    elif fault == "corner":
        corner_run(runs, "ss", "15.57", "18.99", header="* ss temp=0.0\n")
    elif fault == "two":
        corner_run(runs, "ss", "15.57", "18.99")
        (runs / "ss" / "spec" / "demux" / "ss_other").mkdir()
    return runs


@pytest.mark.parametrize("fault, message", [
    ("missing", "holds 0 runs of the demux bench"),
    ("unparsed", "clk_to_data_min_ps is '15.57ps', not a number"),
    ("unfinished", "has no cpu_minutes"),
    ("twice", "clk_to_data_max_ps is printed twice"),
    ("crossed", "clk_to_data_min_ps exceeds clk_to_data_max_ps"),
    ("wire", "does not run at wire 1"),
    ("corner", "not of corner ss alone"),
    ("two", "holds 2 runs of the demux bench"),
])
def test_bad_input_fails_and_leaves_the_old_file(tmp_path, fault, message):
    sdc = tmp_path / "demux_delays.sdc"
    old = "# old\nset demux_clk_to_data_min_ps 0.0\nset demux_clk_to_data_max_ps 150.0\n"
    sdc.write_text(old)
    result = generate(bad_runs(tmp_path, fault), sdc)
    assert result.returncode == 1
    assert message in result.stderr
    assert sdc.read_text() == old
    assert not (tmp_path / "demux_delays.sdc.new").exists()


def test_generator_refuses_a_missing_folder_and_unknown_words(tmp_path):
    result = generate(tmp_path / "none", tmp_path / "demux_delays.sdc")
    assert result.returncode == 1 and "run folder" in result.stderr and "is missing" in result.stderr
    result = subprocess.run(["tclsh", str(GENERATOR), "write", "-jobs", "2"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1 and "unknown option '-jobs'" in result.stderr
    result = subprocess.run(["tclsh", str(GENERATOR), "plot"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "unknown command 'plot'" in result.stderr
    assert not (tmp_path / "demux_delays.sdc").exists()


# DECISION LATENCY

PERIOD = 2 / 12e9
UNIT = 1 / 12e9
FIRST = 100e-12


def stream_bit(stream, index):
    """The bit that demux_delay.sp's latch outputs carry: even high for bits 0 to 3 of eight, odd for 2 to 5."""
    return int((index - (0 if stream == "even" else 2)) % 8 < 4)


def latency_table(latencies, first_newest=10, vdd=VDD, change=None):
    """Rows whose levels at the capture edge hold the four bit pairs up to the newest one, and whose
    capture edge comes latencies[window] UI after the odd clock edge of that bit."""
    lines = ["* window output fall_s cross_s open_s close_s open_v close_v low_v high_v"]
    word = {"even": ("d0", "d2", "d4", "d6"), "odd": ("d1", "d3", "d5", "d7")}
    for window, latency in enumerate(latencies, start=1):
        newest = first_newest + 4 * (window - 1)
        close = FIRST + (newest + 0.5) * PERIOD + latency * UNIT
        open_, fall = close - WORD, close - WORD / 2
        levels = {}
        for stream, outputs in word.items():
            for age, output in zip((3, 2, 1, 0), outputs):
                levels[output] = stream_bit(stream, newest - age)
        levels["err"] = 0
        for output in OUTPUTS:
            level = vdd if levels[output] else 0.0
            row = [str(window), output] + [f"{value:.9E}" for value in
                                           (fall, fall + 10e-12, open_, close, vdd - level, level, level, level)]
            if change:
                row = change(window, output, row)
            lines.append(" ".join(row))
    return "\n".join(lines) + "\n"


def latency(tmp_path, table, vdd=VDD, windows=WINDOWS):
    path = tmp_path / "demux_delay.txt"
    path.write_text(table)
    return tclsh("source bench/lib.tcl\nsource bench/demux.tcl\n"
                 f"puts \"decision_latency_ui = [wurrel::demux_latency {path} {vdd} {windows}]\"\n")


@pytest.mark.parametrize("value", [5.0, 7.5, 12.25])
def test_latency_known_answer(tmp_path, value):
    result = latency(tmp_path, latency_table([value] * WINDOWS))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["decision_latency_ui"] == pytest.approx(value, abs=0.01)


@pytest.mark.parametrize("newest", range(8, 16))
def test_latency_finds_the_newest_bit_at_any_word_phase(tmp_path, newest):
    result = latency(tmp_path, latency_table([7.5] * WINDOWS, first_newest=newest))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["decision_latency_ui"] == pytest.approx(7.5, abs=0.01)


@pytest.mark.parametrize("values", [[7.5, 8.25, 7.5, 7.5, 7.5, 7.5], [8.25, 7.5, 7.5, 7.5, 7.5, 7.5]])
def test_latency_is_the_largest_of_the_windows_in_either_order(tmp_path, values):
    result = latency(tmp_path, latency_table(values))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["decision_latency_ui"] == pytest.approx(8.25, abs=0.01)


def test_latency_of_the_measured_tt_table(tmp_path):
    result = latency(tmp_path, (CASES / "tt_edges.txt").read_text())
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["decision_latency_ui"] == 7.68


def flip_level(window, output, vdd=VDD):
    def change(row_window, row_output, row):
        if (row_window, row_output) == (window, output):
            row[7] = f"{vdd - float(row[7]):.9E}"
        return row
    return change


@pytest.mark.parametrize("change, message", [
    (flip_level(2, "d3"), "no four bits"),
    (flip_level(4, "d4"), "no four bits"),
    (lambda window, output, row: row[:7] + ["0.35"] + row[8:] if (window, output) == (3, "d6") else row,
     "no logic level"),
])
def test_latency_refuses_a_word_off_the_pattern(tmp_path, change, message):
    result = latency(tmp_path, latency_table([7.5] * WINDOWS, change=change))
    assert result.returncode != 0
    assert message in result.stderr


def test_latency_refuses_even_and_odd_bits_of_other_pairs(tmp_path):
    table = latency_table([7.5] * WINDOWS)
    shifted = latency_table([7.5] * WINDOWS, first_newest=11)
    odd = {"d1", "d3", "d5", "d7"}
    rows = [line if line.startswith("*") or line.split()[1] not in odd else other
            for line, other in zip(table.splitlines(), shifted.splitlines())]
    result = latency(tmp_path, "\n".join(rows) + "\n")
    assert result.returncode != 0
    assert "not one pair" in result.stderr


def test_latency_refuses_a_missing_or_short_table(tmp_path):
    result = latency(tmp_path, latency_table([7.5] * (WINDOWS - 1)))
    assert result.returncode != 0
    assert "no lines for window 6" in result.stderr
    result = tclsh("source bench/lib.tcl\nsource bench/demux.tcl\n"
                   f"wurrel::demux_latency {tmp_path / 'missing.txt'} 0.7 6\n")
    assert result.returncode != 0
    assert "missing" in result.stderr
