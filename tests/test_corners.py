import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "corners.tcl"
CASES = ROOT / "tests" / "cases" / "corners"

WHERE = {
    "ss_cold": "ss temp=0.0",
    "ff_hot_low": "ff temp=105.0 vdd=0.665",
    "ss_rc_low": "ss cscale=0.8 rscale=0.8",
    "ff_rc_high": "ff cscale=1.2 rscale=1.2",
    "tt_rc_high": "tt cscale=1.2 rscale=1.2",
}
LOW_RC = "ss cscale=0.8 rscale=0.8 temp=0.0"
MARGINS = {"ss_cold": -14.25, "ff_hot_low": 31.5, "ss_rc_low": -20.5, "ff_rc_high": 72.5, "tt_rc_high": 5.0}


def case(name, **fill):
    text = (CASES / name).read_text()
    for key, value in fill.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    return text


def add_points(out, bench, wire, points):
    """Point folders of one bench as signoff sim leaves them, each with a deck at its wire load."""
    for where, log in points:
        folder = out / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f"* {where}\n.temp 0\n")
        (folder / "command.log").write_text(log)
        (folder / "lane_ac.sp").write_text(f"lane ac\n.param wire={wire} mismatch=0\n")


def crossed_runs(tmp_path, margins, converged=None):
    """One ac and model run at every crossing, and lanes at ss_rc_low and ss_cold."""
    folder = tmp_path / "crossed"
    converged = converged or {}
    for name, where in WHERE.items():
        out = folder / name
        fill = dict(where=where, margin=margins[name], time=18.752, converged=converged.get(name, 1))
        add_points(out, "ac", 1, [(where, case("ac_command.log")), (LOW_RC, case("ac_low_rc_command.log"))])
        add_points(out, "model", 1, [(where, case("model_command.log", **fill))])
        (out / "spec" / "table.md").write_text(case("ac_table.md") + "".join(
            case("model_table.md", **fill).splitlines(keepends=True)[2:]))
    for name in ("ss_rc_low", "ss_cold"):
        out = folder / f"{name}_lane"
        add_points(out, "lane", 1, [(WHERE[name], case("lane_command.log"))])
        (out / "spec" / "table.md").write_text(case("lane_table.md"))
    return folder


def corners(*arguments):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def table(folder, tmp_path, plan="crossed", *extra):
    doc = tmp_path / f"{plan}.rst"
    return corners("table", plan, "-runs", folder, "-doc", doc, *extra), doc


def cells_after(doc, first_cell):
    """The cells of the list-table line that starts with first_cell."""
    lines = doc.read_text().splitlines()
    start = lines.index(f"   * - {first_cell}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


# KNOWN ANSWERS

def test_rows_and_figures_land_at_their_points(tmp_path):
    result, doc = table(crossed_runs(tmp_path, MARGINS), tmp_path)
    assert result.returncode == 0, result.stderr
    # ac columns: ss_cold's own point, then its low-RC point, then the other crossings in plan order
    assert cells_after(doc, "``boost_top_db``")[:2] == ["14.99", "13.67"]
    assert cells_after(doc, "``fext_below_through_db``")[0] == "24.75, 24.75"
    assert cells_after(doc, "``pd_margin_mv``") == ["-14.25", "31.5", "-20.5", "72.5", "5.0"]
    assert cells_after(doc, "``eye_height_mv``") == ["212.4", "212.4"]
    assert cells_after(doc, "CTLE boost at 6 GHz over DC, top code, slow corner (schematic)")[:2] == \
        ["at least 11 dB", "14.99 met on the schematic"]
    assert cells_after(doc, "peak-distortion vertical margin at worst crosstalk alignment (model)")[1:4] == \
        ["-14.25 missed on the schematic (stretch)", "31.5 missed on the schematic (stretch)",
         "-20.5 missed on the schematic (stretch)"]
    assert "The lane ran at ss_cold and ss_rc_low." in doc.read_text()


@pytest.mark.parametrize("margins, expected", [
    (MARGINS, ["ss_rc_low", "ss_cold"]),
    ({**MARGINS, "tt_rc_high": -30.0}, ["tt_rc_high", "ss_rc_low"]),
    ({name: 10.0 for name in MARGINS}, ["ss_cold", "ff_hot_low"]),
])
def test_worst_crossings_are_the_lowest_margins(tmp_path, margins, expected):
    result = corners("worst", "-runs", crossed_runs(tmp_path, margins))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == expected


def test_training_that_did_not_converge_ranks_worse_than_any_margin(tmp_path):
    result = corners("worst", "-runs", crossed_runs(tmp_path, MARGINS, {"ff_rc_high": 0}))
    assert result.stdout.split() == ["ff_rc_high", "ss_rc_low"]


def test_failed_model_run_is_left_out(tmp_path):
    folder = crossed_runs(tmp_path, MARGINS)
    log = next((folder / "ss_rc_low" / "spec" / "model").glob("*/command.log"))
    log.write_text(case("failed_command.log"))
    result = corners("worst", "-runs", folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["ss_cold", "tt_rc_high"]
    assert "ss_rc_low is left out" in result.stderr


def test_failed_run_stays_in_the_document_with_its_log(tmp_path):
    folder = crossed_runs(tmp_path, MARGINS)
    log = next((folder / "ss_rc_low" / "spec" / "model").glob("*/command.log"))
    log.write_text(case("failed_command.log"))
    result, doc = table(folder, tmp_path)
    assert result.returncode == 1
    assert "ss_rc_low (ss cscale=0.8 rscale=0.8) failed" in result.stderr
    assert cells_after(doc, "``kickback_mv``")[2] == "failed"
    assert "no probe pair brackets the flip of trim error -31" in doc.read_text()


def test_missing_figure_of_a_complete_run_fails(tmp_path):
    folder = crossed_runs(tmp_path, MARGINS)
    log = next((folder / "ss_rc_low" / "spec" / "model").glob("*/command.log"))
    log.write_text(log.read_text().replace("kickback_mv = 7.296\n", ""))
    result, doc = table(folder, tmp_path)
    assert result.returncode == 1
    assert "kickback_mv at ss_rc_low" in result.stderr
    assert cells_after(doc, "``kickback_mv``")[2] == "missing"


def test_wire2_puts_wire1_beside_wire2(tmp_path):
    folder = tmp_path / "wire2"
    reference = tmp_path / "reference"
    for corner in ("tt", "ss", "ff"):
        for out, wire in ((folder / "wire2", 2), (reference, 1)):
            add_points(out, "ac", wire, [(corner, case("ac_command.log"))])
            add_points(out, "model", wire, [(corner, case("model_command.log", margin=wire * 10.0, converged=1,
                                                                   time=18.5))])
            add_points(out, "lane", wire, [(corner, case("lane_command.log"))])
    result, doc = table(folder, tmp_path, "wire2", "-reference", reference)
    assert result.returncode == 0, result.stderr
    assert cells_after(doc, "``pd_margin_mv``") == ["10.0", "20.0"] * 3
    assert "tt, wire 1 (tt)" in cells_after(doc, "Figure")


def test_wrong_wire_load_fails_the_run(tmp_path):
    folder = tmp_path / "wire2"
    reference = tmp_path / "reference"
    for corner in ("tt", "ss", "ff"):
        for out, wire in ((folder / "wire2", 2), (reference, 1)):
            for bench in ("ac", "model", "lane"):
                add_points(out, bench, wire, [(corner, case("lane_command.log"))])
    deck = folder / "wire2" / "spec" / "lane" / "ss" / "lane_ac.sp"
    deck.write_text(deck.read_text().replace("wire=2", "wire=1"))
    result, _ = table(folder, tmp_path, "wire2", "-reference", reference)
    assert result.returncode == 1
    assert "carry wire loads '1', not 2" in result.stderr


# BAD INPUT

def test_garbled_signoff_table_fails(tmp_path):
    folder = crossed_runs(tmp_path, MARGINS)
    (folder / "ff_hot_low" / "spec" / "table.md").write_text(case("short_table.md"))
    result, _ = table(folder, tmp_path)
    assert result.returncode != 0
    assert "table.md:6: 7 columns, not 8" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    result, _ = table(tmp_path / "nowhere", tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_missing_bench_fails(tmp_path):
    folder = crossed_runs(tmp_path, MARGINS)
    for log in (folder / "tt_rc_high" / "spec" / "model").glob("*/command.log"):
        log.parent.joinpath("header.spice").unlink()
    result, _ = table(folder, tmp_path)
    assert result.returncode != 0
    assert "header.spice is missing" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["nokit"], "unknown plan or command 'nokit'"),
    (["table", "nokit"], "unknown plan 'nokit'"),
    (["crossed", "-jobs", "0"], "-jobs takes a whole number"),
    (["wire2"], "exactly one of -reference DIR"),
    (["wire2", "-reference", "/nonexistent/runs"], "is missing"),
    (["crossed", "-speed", "1"], "unknown option '-speed'"),
    (["table", "crossed", "-reference", "/tmp"], "-reference serves the wire2 plan alone"),
])
def test_bad_arguments_fail_before_any_run(arguments, message):
    result = corners(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
