import csv
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "corners.tcl"
CASES = ROOT / "tests" / "cases" / "corners"

CROSSINGS = {
    "ss_cold": ("ss", "temp=0", "ss temp=0.0"),
    "ff_hot_low": ("ff", "temp=105 vdd=0.665", "ff temp=105.0 vdd=0.665"),
    "ss_rc_low": ("ss", "rscale=0.8 cscale=0.8", "ss cscale=0.8 rscale=0.8"),
    "ff_rc_high": ("ff", "rscale=1.2 cscale=1.2", "ff cscale=1.2 rscale=1.2"),
    "tt_rc_high": ("tt", "rscale=1.2 cscale=1.2", "tt cscale=1.2 rscale=1.2"),
}
LOW_RC = "ss cscale=0.8 rscale=0.8 temp=0.0"

def case(name, **fill):
    text = (CASES / name).read_text()
    for key, value in fill.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    return text


def make_run(runs, plan, run, label, bench, corner, at, wire, points, table, values, exit_status=0):
    """A run folder as signoff sim leaves it, with the manifest and console log beside it."""
    runs.mkdir(parents=True, exist_ok=True)
    manifest = dict(plan=plan, run=run, label=label, bench=bench, corner=corner, at=at, wire=wire,
                    exit_status=exit_status, wall_minutes=1.5, cpu_minutes=1.25, commit="abc1234", changed="",
                    tree_start="5e1f", tree_end="5e1f", chosen="plan", command=f"WURREL_WIRE={wire} signoff sim {bench}")
    (runs / f"{run}.run").write_text("".join(f"{key} = {value}\n" for key, value in manifest.items()))
    (runs / f"{run}.log").write_text(f"{bench} {corner}: done\n")
    spec = runs / run / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text(values)
    for where, log in points:
        folder = spec / bench / re.sub(r"[^\w.+-]", "_", where)
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f"* {where}\n.temp 0\n")
        (folder / "command.log").write_text(log)
        (folder / "lane_ac.sp").write_text(f"lane ac\n.param wire={wire} mismatch=0\n")
    return runs / run


def model_run(runs, label, margin, converged=1, time=18.752):
    corner, at, where = CROSSINGS[label]
    fill = dict(where=where, margin=margin, time=time, converged=converged)
    return make_run(runs, "crossed", f"{label}_model", label, "model", corner, at, 1,
                    [(where, case("model_command.log", **fill))],
                    case("model_table.md", **fill), case("model_values.csv", **fill))


def ac_run(runs, values="ac_values.csv", table="ac_table.md"):
    return make_run(runs, "crossed", "ss_cold_ac", "ss_cold", "ac", "ss", "temp=0", 1,
                    [("ss temp=0.0", case("ac_command.log")), (LOW_RC, case("ac_low_rc_command.log"))],
                    case(table), case(values))


def crossed_runs(tmp_path, margins, converged=None):
    runs = tmp_path / "runs"
    ac_run(runs)
    for label, margin in margins.items():
        model_run(runs, label, margin, (converged or {}).get(label, 1))
    return runs


def corners(*arguments):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def table(runs, plan="crossed", *extra):
    csv_path, doc_path = runs.parent / "results.csv", runs.parent / f"{plan}.rst"
    result = corners("table", plan, "-runs", runs, "-csv", csv_path, "-doc", doc_path, *extra)
    return result, csv_path, doc_path


def records(path):
    with path.open(newline="") as stream:
        return list(csv.DictReader(stream))


def find(rows, **match):
    found = [row for row in rows if all(row[key] == value for key, value in match.items())]
    assert len(found) == 1, (match, found)
    return found[0]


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


MARGINS = {"ss_cold": -14.25, "ff_hot_low": 31.5, "ss_rc_low": -20.5, "ff_rc_high": 72.5, "tt_rc_high": 5.0}


# KNOWN ANSWERS

def test_rows_and_figures_land_at_their_points(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    result, csv_path, doc = table(runs)
    assert result.returncode == 0, result.stderr
    rows = records(csv_path)

    top = find(rows, run="ss_cold_ac", kind="row", name="boost_top_ss")
    assert (top["where"], top["value"], top["limit"], top["unit"]) == ("ss temp=0.0", "14.99", "at least 11", "dB")
    assert top["status"] == "met on the schematic"
    low = find(rows, run="ss_cold_ac", kind="row", name="boost_top_ss_low_rc")
    assert (low["where"], low["value"]) == (LOW_RC, "13.67")
    assert find(rows, run="ss_cold_ac", kind="row", name="return_loss")["value"] == "-12.7"

    assert find(rows, run="ss_rc_low_model", kind="figure", name="pd_margin_mv")["value"] == "-20.5"
    assert find(rows, run="ff_hot_low_model", kind="row", name="pd_margin")["status"] == \
        "missed on the schematic (stretch)"
    assert find(rows, run="ss_cold_ac", kind="figure", name="boost_top_db", where=LOW_RC)["value"] == "13.67"
    assert len([row for row in rows if row["run"] == "ss_cold_ac" and row["name"] == "fext_below_through_db"]) == 4
    wall = find(rows, run="ss_cold_ac", kind="run", name="wall_minutes")
    assert (wall["value"], wall["status"]) == ("1.5", "done")

    # columns: the run's own point, then its low-RC point, then the crossings in plan order
    assert cells_after(doc, "CTLE boost at 6 GHz over DC, top code, slow corner (schematic)")[:3] == \
        ["at least 11 dB", "14.99 met", ""]
    assert cells_after(doc, "CTLE boost at 6 GHz over DC, top code, slow devices with resistors and capacitors "
                            "20% low (schematic)")[:3] == ["at least 11 dB", "", "13.67 met"]
    assert cells_after(doc, "``pd_margin_mv``") == ["-14.25", "31.5", "-20.5", "72.5", "5.0"]
    first = doc.read_text().splitlines()[0]
    assert first.startswith(".. scripts/corners.tcl wrote this file from the run folders in")
    assert "abc1234" in first


def test_lane_runs_name_how_they_were_chosen(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    make_run(runs, "crossed", "ff_rc_high_lane", "ff_rc_high", "lane", "ff", "rscale=1.2 cscale=1.2", 1,
             [("ff cscale=1.2 rscale=1.2", case("lane_command.log"))], case("lane_table.md"), case("lane_values.csv"))
    manifest = runs / "ff_rc_high_lane.run"
    manifest.write_text(manifest.read_text().replace("chosen = plan", "chosen = the 2 worst by the rule"))
    result, csv_path, doc = table(runs)
    assert result.returncode == 0, result.stderr
    assert "The lane ran at ff_rc_high (the 2 worst by the rule)." in doc.read_text()
    assert cells_after(doc, "``eye_height_mv``") == ["212.4"]
    assert cells_after(doc, "``tap_loop_delay_ps``") == ["44.10"]
    assert cells_after(doc, "eye height at the summer output, differential, slow corner (schematic)") == \
        ["at least 50 mV", "212.4 met"]
    assert find(records(csv_path), run="ff_rc_high_lane", kind="row", name="prbs_errors")["value"] == "0"


def test_wire2_puts_wire1_beside_wire2(tmp_path):
    runs = tmp_path / "runs"
    wire2_log = case("ac_command.log").replace("boost_code15_db = 14.99", "boost_code15_db = 14.50")
    make_run(runs, "wire2", "tt_wire2_ac", "tt", "ac", "tt", "", 2, [("tt", wire2_log)],
             case("ac_table.md").replace("ss temp=0.0", "tt"), case("ac_values.csv").replace("ss temp=0.0", "tt"))
    reference = tmp_path / "reference"
    make_run(reference, "wire2", "ac_tt", "tt", "ac", "tt", "", 1, [("tt", case("ac_command.log"))],
             case("ac_table.md"), case("ac_values.csv"))
    result, csv_path, doc = table(runs, "wire2", "-reference", reference)
    assert result.returncode == 0, result.stderr
    assert cells_after(doc, "``boost_code15_db``")[:2] == ["14.99", "14.50"]
    rows = records(csv_path)
    assert find(rows, run="tt_wire2_ac", kind="figure", name="boost_code15_db")["wire"] == "2"
    assert find(rows, bench="ac", wire="1", kind="figure", name="boost_code15_db")["value"] == "14.99"
    assert "with wire-1 figures from" in doc.read_text().splitlines()[0]


# WORST CROSSINGS

@pytest.mark.parametrize("margins, expected", [
    ({**MARGINS, "ss_cold": -14.25, "ss_rc_low": -20.5}, ["ss_rc_low", "ss_cold"]),
    ({**MARGINS, "ss_cold": -20.5, "ss_rc_low": -14.25}, ["ss_cold", "ss_rc_low"]),
    ({**MARGINS, "ss_cold": 40.0, "tt_rc_high": -3.0}, ["ss_rc_low", "tt_rc_high"]),
])
def test_worst_crossings_are_the_lowest_margins(tmp_path, margins, expected):
    result = corners("worst", "-runs", crossed_runs(tmp_path, margins))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == expected


def test_training_that_did_not_converge_ranks_worse_than_any_margin(tmp_path):
    result = corners("worst", "-runs", crossed_runs(tmp_path, MARGINS, {"ff_rc_high": 0}))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["ff_rc_high", "ss_rc_low"]


def test_failed_model_run_is_left_out(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    log = next((runs / "ss_rc_low_model" / "spec" / "model").glob("*/command.log"))
    log.write_text(case("failed_command.log"))
    result = corners("worst", "-runs", runs)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["ss_cold", "tt_rc_high"]
    assert "ss_rc_low is left out" in result.stderr


def test_worst_needs_every_model_run(tmp_path):
    margins = dict(MARGINS)
    del margins["ff_rc_high"]
    result = corners("worst", "-runs", crossed_runs(tmp_path, margins))
    assert result.returncode != 0
    assert "ff_rc_high" in result.stderr


# FAILED RUNS

def test_failed_run_stays_in_the_table_with_its_log(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    folder = runs / "ss_cold_model" / "spec"
    next(folder.glob("model/*/command.log")).write_text(case("failed_command.log"))
    (folder / "table.md").write_text(case("failed_table.md"))
    (folder / "values.csv").write_text(case("empty_values.csv"))
    result, csv_path, doc = table(runs)
    assert result.returncode == 1
    assert "ss_cold_model failed" in result.stderr
    rows = records(csv_path)
    wall = find(rows, run="ss_cold_model", kind="run", name="wall_minutes")
    last = case("failed_command.log").splitlines()[-1]
    assert len(last) > 160
    assert wall["status"] == ("failed: ss temp=0.0: slicer: no probe pair brackets the flip of trim error -31 / "
                              + last[:157] + "...")
    assert wall["file"].endswith("ss_cold_model/spec/model/ss_temp_0.0/command.log")
    assert find(rows, run="ss_cold_model", kind="row", about="peak-distortion vertical margin at worst crosstalk "
                "alignment (model)")["status"] == "not measured (stretch)"
    assert find(rows, run="ss_cold_model", kind="figure", name="instant_ps")["status"] == "printed before the run failed"
    assert cells_after(doc, "``pd_margin_mv``") == ["failed", "31.5", "-20.5", "72.5", "5.0"]


def test_signoff_that_stopped_early_is_a_failed_run(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    manifest = runs / "ff_rc_high_model.run"
    manifest.write_text(manifest.read_text().replace("exit_status = 0", "exit_status = 2"))
    (runs / "ff_rc_high_model.log").write_text("signoff: there is no corner nokit\n")
    result, csv_path, _ = table(runs)
    assert result.returncode == 1
    status = find(records(csv_path), run="ff_rc_high_model", kind="run", name="cpu_minutes")["status"]
    assert status == "failed: signoff exited with 2: signoff: there is no corner nokit"


def test_tree_that_changed_during_a_run_is_named(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    manifest = runs / "ss_cold_model.run"
    manifest.write_text(manifest.read_text().replace("tree_end = 5e1f", "tree_end = 77aa"))
    result, csv_path, _ = table(runs)
    assert result.returncode == 0, result.stderr
    status = find(records(csv_path), run="ss_cold_model", kind="run", name="wall_minutes")["status"]
    assert status == "done (the tree changed during the run)"


def test_wrong_wire_load_fails_the_run(tmp_path):
    runs = tmp_path / "runs"
    make_run(runs, "wire2", "tt_wire2_ac", "tt", "ac", "tt", "", 2, [("tt", case("ac_command.log"))],
             case("ac_table.md").replace("ss temp=0.0", "tt"), case("ac_values.csv").replace("ss temp=0.0", "tt"))
    deck = next(runs.glob("tt_wire2_ac/spec/ac/*/lane_ac.sp"))
    deck.write_text(deck.read_text().replace("wire=2", "wire=1"))
    reference = tmp_path / "reference"
    make_run(reference, "wire2", "ac_tt", "tt", "ac", "tt", "", 1, [("tt", case("ac_command.log"))],
             case("ac_table.md"), case("ac_values.csv"))
    result, csv_path, _ = table(runs, "wire2", "-reference", reference)
    assert result.returncode == 1
    assert "carry wire loads '1', not 2" in find(records(csv_path), run="tt_wire2_ac", kind="run",
                                                 name="wall_minutes")["status"]


def test_missing_figure_of_a_complete_run_fails(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    log = next((runs / "ss_rc_low_model" / "spec" / "model").glob("*/command.log"))
    log.write_text(log.read_text().replace("kickback_mv = 7.296\n", ""))
    result, _, doc = table(runs)
    assert result.returncode == 1
    assert "kickback_mv of ss_rc_low_model" in result.stderr
    assert cells_after(doc, "``kickback_mv``")[2] == "missing"


# BAD INPUT

@pytest.mark.parametrize("values, table_name, message", [
    ("garbled_values.csv", "ac_table.md", "values.csv:5: garbled line"),
    ("mismatched_values.csv", "ac_table.md", "row boost_bottom_ss of values.csv does not match"),
    ("ac_values.csv", "short_table.md", "table.md:6: 7 columns, not 8"),
    ("empty_values.csv", "ac_table.md", "table.md has 6 measured rows and values.csv 0"),
])
def test_garbled_signoff_tables_fail(tmp_path, values, table_name, message):
    runs = tmp_path / "runs"
    ac_run(runs, values, table_name)
    result, _, _ = table(runs)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_run_folder_fails(tmp_path):
    result, _, _ = table(tmp_path / "nowhere")
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_manifest_without_its_folder_fails(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    shutil.rmtree(runs / "ss_cold_ac")
    result, _, _ = table(runs)
    assert result.returncode != 0
    assert "ss_cold_ac is missing" in result.stderr


def test_run_of_another_plan_fails(tmp_path):
    runs = crossed_runs(tmp_path, MARGINS)
    result, _, _ = table(runs, "wire2")
    assert result.returncode != 0
    assert "belongs to plan crossed" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["nokit"], "unknown plan or command 'nokit'"),
    (["table", "nokit"], "unknown plan 'nokit'"),
    (["crossed", "-crossings", "ss_cold,nokit"], "unknown crossing 'nokit'"),
    (["crossed", "-benches", "ac,offset"], "unknown bench 'offset'"),
    (["crossed", "-lane", "nokit"], "unknown crossing 'nokit'"),
    (["crossed", "-jobs", "0"], "-jobs takes a whole number"),
    (["wire2", "-corners", "tt,nokit", "-wire1"], "unknown corner 'nokit'"),
    (["wire2"], "exactly one of -reference DIR"),
    (["wire2", "-reference", "/nonexistent/runs"], "is missing"),
    (["crossed", "-speed", "1"], "unknown option '-speed'"),
])
def test_bad_arguments_fail_before_any_run(arguments, message):
    result = corners(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
