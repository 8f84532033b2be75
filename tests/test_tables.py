import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import tables  # noqa: E402
from model.tables import TableError  # noqa: E402

STEPS = """\
# level and trim steps
level 0 0.004
level 32 0.100
level 63 0.180
trim even -63 0.150
trim even 0 0.000
trim even 63 -0.150
trim odd -63 0.140
trim odd 0 0.002
trim odd 16 -0.070
trim odd 63 -0.138
trim error -63 0.160
trim error 0 0.004
trim error 63 -0.152
"""


def steps_file(tmp_path, text=STEPS):
    path = tmp_path / "slicer_steps.txt"
    path.write_text(text)
    return path


def sample_table():
    """A table with unequal rows everywhere, so that a swapped row or column shows."""
    width = 45
    codes = np.arange(tables.CODES)[:, None]
    cursor = np.arange(width)[None, :]
    level_points, trim_points = tables.parse_slicer_steps(STEPS)
    return {"corner": "tt", "ui": 1 / 12e9, "cursors_before": 4, "cursors_after": 40,
            "victim": 1e-3 * (codes + 1) * np.cos(cursor),
            "aggressor1": 1e-4 * (codes + 2) * np.sin(cursor),
            "aggressor2": -1e-4 * (codes + 3) * np.sin(cursor + 1),
            "tap": np.interp(np.arange(64), [0, 32, 63], [0.0, 0.08, 0.15]), "level": tables.level_table(level_points),
            "trim": {slicer: tables.trim_table(trim_points[slicer], slicer) for slicer in tables.SLICERS},
            "offset": {"even": np.zeros(16), "odd": np.linspace(-1e-3, 1e-3, 16), "error": np.zeros(16)},
            "noise_mv": 1.2, "cal_leak": 0.07, "tap_settled": 0.85, "decision_latency_ui": 7.0,
            "code_latency_ui": 20.0}


# TAP STEP

def tap_file(tmp_path, weight, codes=range(64)):
    """The tap-step run's lines for a summer whose tap moves its output by +-weight(code)."""
    path = tmp_path / "tap.txt"
    path.write_text("".join(f"tap {code} {0.003 - weight(code):.6f} {0.003 + weight(code):.6f}\n" for code in codes))
    return path


def test_tap_weights_known_answer_and_sign(tmp_path):
    weights = tables.tap_weights(tap_file(tmp_path, lambda code: 0.15 * code / 63))
    assert weights.shape == (64,)
    assert weights[0] == pytest.approx(0.0, abs=1e-9)
    assert weights[32] == pytest.approx(0.15 * 32 / 63, abs=1e-6)
    assert weights[63] == pytest.approx(0.15)
    with pytest.raises(TableError, match="the tap weight falls from code"):
        tables.tap_weights(tap_file(tmp_path, lambda code: -0.15 * code / 63))


def test_tap_weights_keep_a_compressed_top(tmp_path):
    weights = tables.tap_weights(tap_file(tmp_path, lambda code: 0.2 * (1 - np.exp(-code / 40))))
    assert weights[63] - weights[62] < 0.5 * (weights[1] - weights[0])


@pytest.mark.parametrize("lines, message", [
    ("tap 0 0.0 0.0\n", "1 tap codes, expected 64"),
    ("tap 0 0.0\n", "expected `tap CODE HIGH LOW`"),
    ("tap 0 0.0 zero\n", "not a number"),
    ("tap 64 0.0 0.1\n", "out of range or repeated"),
    ("tap 0 0.0 0.1\ntap 0 0.0 0.1\n", "out of range or repeated"),
])
def test_tap_weights_refuse_bad_files(tmp_path, lines, message):
    path = tmp_path / "tap.txt"
    path.write_text(lines)
    with pytest.raises(TableError, match=message):
        tables.tap_weights(path)


def test_tap_weights_refuse_a_missing_file(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        tables.tap_weights(tmp_path / "none.txt")


# SLICER STEPS

def test_slicer_steps_interpolate_to_every_code(tmp_path):
    level_points, trims = tables.read_slicer_steps(steps_file(tmp_path))
    level = tables.level_table(level_points)
    assert level.shape == (64,)
    assert level[16] == pytest.approx(0.052)
    odd = tables.trim_table(trims["odd"], "odd")
    assert odd.shape == (127,)
    assert odd[63] == pytest.approx(0.002)       # s = 0
    assert odd[63 + 8] == pytest.approx(-0.034)  # halfway from s = 0 to s = 16
    assert odd[0] == pytest.approx(0.140)        # s = -63
    assert odd[-1] == pytest.approx(-0.138)      # s = +63


def test_trim_with_its_sign_swapped_is_refused(tmp_path):
    swapped = STEPS.replace("trim even -63 0.150", "trim even -63 -0.150").replace(
        "trim even 63 -0.150", "trim even 63 0.150")
    _, trims = tables.read_slicer_steps(steps_file(tmp_path, swapped))
    with pytest.raises(TableError, match="does not fall as s rises"):
        tables.trim_table(trims["even"], "even")


def test_level_that_falls_is_refused(tmp_path):
    level_points, _ = tables.read_slicer_steps(steps_file(tmp_path, STEPS.replace("level 63 0.180", "level 63 0.050")))
    with pytest.raises(TableError, match="does not rise"):
        tables.level_table(level_points)


@pytest.mark.parametrize("change, message", [
    (("level 63 0.180\n", ""), "lack code 63"),
    (("trim odd 0 0.002\n", ""), "lack s = 0"),
    (("level 32 0.100", "level 32 0.1oo"), "not a number"),
    (("level 32 0.100", "level 64 0.100"), "out of range or repeated"),
    (("level 32 0.100", "level 0 0.100"), "out of range or repeated"),
    (("trim error 0 0.004", "trim error 64 0.004"), "out of range or repeated"),
    (("trim error 0 0.004", "trim error 63 0.004"), "out of range or repeated"),
    (("trim error 0 0.004", "trim errors 0 0.004"), "unknown slicer"),
    (("trim error 0 0.004", "trim error 0"), "expected `level CODE VOLTS`"),
    (("level 32 0.100", "lvl 32 0.100"), "expected `level CODE VOLTS`"),
])
def test_garbled_steps_fail(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        level_points, trims = tables.read_slicer_steps(steps_file(tmp_path, STEPS.replace(*change)))
        tables.level_table(level_points)
        for slicer in tables.SLICERS:
            tables.trim_table(trims[slicer], slicer)


def test_missing_steps_fail(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        tables.read_slicer_steps(tmp_path / "absent.txt")


# HARNESS TABLE

def test_round_trip(tmp_path):
    table = sample_table()
    path = tables.write(tmp_path / "table.txt", table, comments=["made by the test"])
    back = tables.read(path)
    assert back["corner"] == "tt"
    assert back["ui"] == pytest.approx(table["ui"], rel=1e-6)
    for name in ("victim", "aggressor1", "aggressor2", "tap", "level"):
        assert np.asarray(back[name]) == pytest.approx(np.asarray(table[name]), rel=1e-6, abs=1e-12)
    for group in ("trim", "offset"):
        for slicer in tables.SLICERS:
            assert back[group][slicer] == pytest.approx(table[group][slicer], rel=1e-6, abs=1e-12)
    assert back["aggressor_seed"] == {1: 0x35, 2: 0x4B}
    assert back["victim_seed"] == 0x7F
    assert back["cal_leak"] == pytest.approx(0.07)
    assert back["noise_mv"] == pytest.approx(1.2)
    assert back["tap_settled"] == pytest.approx(0.85)
    assert back["decision_latency_ui"] == pytest.approx(7.0)
    assert back["code_latency_ui"] == pytest.approx(20.0)


def test_written_lines_follow_the_contract(tmp_path):
    lines = tables.write(tmp_path / "table.txt", sample_table()).read_text().splitlines()
    keys = [line.split()[0] for line in lines]
    assert keys[:4] == ["corner", "ui", "cursors_before", "cursors_after"]
    assert keys.count("victim") == keys.count("aggressor1") == keys.count("aggressor2") == 16
    victim = [line.split() for line in lines if line.startswith("victim ")]
    assert [int(words[1]) for words in victim] == list(range(16))
    assert all(len(words) == 2 + 45 for words in victim)
    assert len([line for line in lines if line.startswith("tap ")][0].split()) == 65
    assert len([line for line in lines if line.startswith("trim even")][0].split()) == 2 + 127
    assert "noise_mv 1.200000e+00" in lines
    assert "tap_settled 8.500000e-01" in lines
    assert not any("placeholder" in line for line in lines)


def test_placeholders_are_said_in_the_comments(tmp_path):
    table = sample_table() | tables.PLACEHOLDERS
    lines = tables.write(tmp_path / "table.txt", table).read_text().splitlines()
    assert "# noise_mv 1.5 is a placeholder until its run writes it, not a measurement" in lines
    assert sum("placeholder" in line for line in lines) == 4
    assert tables.read(tmp_path / "table.txt")["code_latency_ui"] == 32.0


@pytest.mark.parametrize("spoil, message", [
    (lambda table: table["trim"].__setitem__("odd", table["trim"]["odd"][::-1]), "trim odd"),
    (lambda table: table.__setitem__("level", table["level"][::-1]), "level"),
    (lambda table: table.__setitem__("tap", -table["tap"]), "tap"),
    (lambda table: table.__setitem__("victim", table["victim"][:15]), "victim"),
    (lambda table: table.__setitem__("cal_leak", 1.5), "cal leak"),
    (lambda table: table.__setitem__("tap_settled", 0.0), "tap settled"),
    (lambda table: table.__setitem__("noise_mv", -1.0), "noise"),
    (lambda table: table.__setitem__("decision_latency_ui", 300.0), "decision_latency_ui"),
    (lambda table: table.pop("code_latency_ui"), "no code_latency_ui"),
    (lambda table: table["aggressor2"].__setitem__((3, 3), np.nan), "not finite"),
])
def test_writer_refuses_a_table_against_the_contract(tmp_path, spoil, message):
    table = sample_table()
    spoil(table)
    with pytest.raises(TableError, match=message):
        tables.write(tmp_path / "table.txt", table)
    assert not (tmp_path / "table.txt").exists()


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines + ["speed 12"], "unknown key 'speed'"),
    (lambda lines: lines + ["noise_mv"], "noise_mv has no value"),
    (lambda lines: lines + ["noise_sigma 1.5e-3"], "unknown key 'noise_sigma'"),
    (lambda lines: [line for line in lines if not line.startswith("tap_settled")], "no tap_settled line"),
    (lambda lines: [line for line in lines if not line.startswith("noise_mv")], "no noise_mv line"),
    (lambda lines: [line for line in lines if not line.startswith("decision_latency_ui")],
     "no decision_latency_ui line"),
    (lambda lines: [line.replace("cal_leak 7", "cal_leak x7") for line in lines], "is not a number"),
    (lambda lines: [line for line in lines if not line.startswith("victim 9 ")], "victim lines for codes"),
    (lambda lines: [line for line in lines if not line.startswith("level")], "no level line"),
    (lambda lines: [line[:-14] if line.startswith("aggressor1 2 ") else line for line in lines], "unequal length"),
])
def test_reader_refuses_a_garbled_table(tmp_path, change, message):
    path = tables.write(tmp_path / "table.txt", sample_table())
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(TableError, match=message):
        tables.read(path)


# LATENCY BUDGETS

def test_the_latency_budgets_are_the_rows_that_hold_them():
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "wurrel.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["code_path"]["figure"] == "flow.code_path_ps"
    assert rows["code_path"]["max"] == tables.CODE_PATH_PS
    assert rows["decision_latency"]["figure"] == "demux.decision_latency_ui"
    assert rows["decision_latency"]["max"] == tables.DECISION_LATENCY_UI
