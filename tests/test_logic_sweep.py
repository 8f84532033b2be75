import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_sweep  # noqa: E402

CASE = """\
# a comment line, expect ignored here
corner tt
expect converged 1 1
expect boost_code 8 13   # trailing comment
expect err_share 0.2 0.8
"""

OUTPUT = """\
seed = {seed}
converged = 1
boost_code = {boost}
err_share = 0.4619
cal2_boost_miss = none
"""


def fake_train(folder, boost="seed", status=0, extra=""):
    """A stand-in for wurrel_train that prints the boost as given, or the seed itself."""
    script = Path(folder) / "wurrel_train"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        "arguments = sys.argv[1:]\n"
        "assert arguments[0] == '--table' and arguments[2] == '--seed', arguments\n"
        "seed = arguments[3]\n"
        f"boost = seed if {boost!r} == 'seed' else {boost!r}\n"
        f"sys.stdout.write({OUTPUT!r}.format(seed=seed, boost=boost) + {extra!r})\n"
        f"sys.exit({status})\n")
    script.chmod(0o755)
    return script


def cases_folder(folder, text=CASE, names=("tt_one",)):
    cases = Path(folder) / "cases"
    cases.mkdir()
    for name in names:
        (cases / f"{name}.case").write_text(text)
    return cases


# EXPECT LINES

def test_expect_lines_are_read_as_the_bench_reads_them(tmp_path):
    path = cases_folder(tmp_path) / "tt_one.case"
    assert logic_sweep.read_expects(path) == [("converged", 1.0, 1.0), ("boost_code", 8.0, 13.0),
                                              ("err_share", 0.2, 0.8)]


@pytest.mark.parametrize("line, message", [
    ("expect boost_code 8", "a name and two numbers"),
    ("expect boost_code 8 x", "a name and two numbers"),
    ("expect boost_code 13 8", "low bound above its high bound"),
    ("expect converged 0 0", "more than one expect line for converged"),
])
def test_bad_expect_lines_fail(tmp_path, line, message):
    path = cases_folder(tmp_path, CASE + line + "\n") / "tt_one.case"
    with pytest.raises(logic_sweep.SweepError, match=message):
        logic_sweep.read_expects(path)


def test_case_without_expect_lines_fails(tmp_path):
    path = cases_folder(tmp_path, "corner tt\n") / "tt_one.case"
    with pytest.raises(logic_sweep.SweepError, match="no expect lines"):
        logic_sweep.read_expects(path)
    with pytest.raises(logic_sweep.SweepError, match="no such case"):
        logic_sweep.read_expects(tmp_path / "none.case")


# FIGURES

def test_figures_are_name_value_lines():
    figures = logic_sweep.parse_figures(OUTPUT.format(seed=3, boost=11) + "\n")
    assert figures == {"seed": "3", "converged": "1", "boost_code": "11", "err_share": "0.4619",
                       "cal2_boost_miss": "none"}


@pytest.mark.parametrize("text, message", [
    ("converged = 1\nsegmentation fault\n", "line 2 is not `name = value`"),
    ("converged = 1\nconverged = 0\n", "prints converged a second time"),
    ("converged = 1 2\n", "line 1 is not"),
    ("\n", "no figures"),
])
def test_garbled_output_is_refused(text, message):
    with pytest.raises(logic_sweep.SweepError, match=message):
        logic_sweep.parse_figures(text)


def test_misses_name_the_figure_and_its_value():
    expects = [("converged", 1, 1), ("boost_code", 8, 13), ("cal2_boost_miss", 0, 0), ("tap_code", 0, 63)]
    figures = {"converged": "1", "boost_code": "14", "cal2_boost_miss": "none"}
    assert logic_sweep.judge(expects, figures) == [("boost_code", "14", 8, 13), ("cal2_boost_miss", "none", 0, 0),
                                                    ("tap_code", None, 0, 63)]
    assert logic_sweep.judge(expects[:2], {"converged": "1", "boost_code": "13"}) == []


# RUNS

def test_a_run_that_breaks_is_no_pass(tmp_path):
    case = cases_folder(tmp_path) / "tt_one.case"
    expects = logic_sweep.read_expects(case)
    out = tmp_path / "run.out"
    train = fake_train(tmp_path, status=3)
    misses, broken = logic_sweep.run_one(train, case, 9, expects, out)
    assert misses == [] and broken.startswith("wurrel_train exit 3")
    train = fake_train(tmp_path, extra="garbage\n")
    assert "not `name = value`" in logic_sweep.run_one(train, case, 9, expects, out)[1]


def test_a_run_at_the_wrong_seed_is_refused(tmp_path):
    case = cases_folder(tmp_path) / "tt_one.case"
    train = tmp_path / "wurrel_train"
    train.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({OUTPUT!r}.format(seed=1, boost=9))\n")
    train.chmod(0o755)
    _, broken = logic_sweep.run_one(train, case, 9, logic_sweep.read_expects(case), tmp_path / "run.out")
    assert broken == "wurrel_train ran seed 1, not 9"


def test_summary_counts_seeds_and_checks(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_sweep, "SEEDS", (7, 8, 9, 13, 14))
    cases = cases_folder(tmp_path, names=("tt_one", "tt_two"))
    out, doc = tmp_path / "sweep", tmp_path / "logic_sweep.rst"
    arguments = ["--train", str(fake_train(tmp_path)), "--cases", str(cases), "--out", str(out), "--doc", str(doc),
                 "--jobs", "2"]
    assert logic_sweep.main(arguments) == 1

    # the boost follows the seed, so seeds 7 and 14 miss 8..13 in each case
    rows = (out / "summary.tsv").read_text().splitlines()
    assert rows[0].split("\t")[:6] == ["case", "seeds", "seeds_failing", "checks", "checks_failed", "check"]
    assert rows[1].split("\t") == ["tt_one", "5", "2", "20", "2", "boost_code", "8..13", "7,14", "7,14"]
    assert rows[2].startswith("tt_two\t5\t2\t20\t2\t")
    assert len(list((out / "runs").glob("*.out"))) == 10

    text = doc.read_text()
    assert text.startswith(".. Generated by scripts/logic_sweep.py")
    words = " ".join(text.split())
    assert "4 of 10 runs failed, with 4 of 40 checks missed" in words
    assert "``boost_code`` on 2 (seeds 7, 14), values 7, 14 against 8..13" in words


def test_a_broken_run_counts_every_check_of_its_case(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_sweep, "SEEDS", (9, 10))
    cases = cases_folder(tmp_path)
    out, doc = tmp_path / "sweep", tmp_path / "logic_sweep.rst"
    arguments = ["--train", str(fake_train(tmp_path, boost="9", status=3)), "--cases", str(cases),
                 "--out", str(out), "--doc", str(doc)]
    assert logic_sweep.main(arguments) == 1
    row = (out / "summary.tsv").read_text().splitlines()[1].split("\t")
    assert row[:5] == ["tt_one", "2", "2", "8", "8"]
    assert row[5] == "run" and row[7] == "9"
    assert "run broke on seed 9: wurrel_train exit 3" in doc.read_text()


def test_clean_sweep_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_sweep, "SEEDS", (8, 13))
    cases = cases_folder(tmp_path)
    out, doc = tmp_path / "sweep", tmp_path / "logic_sweep.rst"
    assert logic_sweep.main(["--train", str(fake_train(tmp_path)), "--cases", str(cases), "--out", str(out),
                             "--doc", str(doc)]) == 0
    assert "0 of 2 runs failed" in " ".join(doc.read_text().split())
    assert (out / "summary.tsv").read_text().splitlines()[1].endswith("\t-\t-\t-\t-")


@pytest.mark.parametrize("change, message", [
    (lambda folder, arguments: arguments.__setitem__(1, str(folder / "none")), "is missing; build it"),
    (lambda folder, arguments: (folder / "cases" / "tt_one.case").unlink(), "no cases in"),
    (lambda folder, arguments: arguments.extend(["--jobs", "0"]), "needs at least 1"),
    (lambda folder, arguments: (folder / "cases" / "tt_one.case").write_text("expect x 1\n"), "two numbers"),
])
def test_bad_input_fails_before_any_run(tmp_path, capsys, change, message):
    cases = cases_folder(tmp_path)
    out, doc = tmp_path / "sweep", tmp_path / "logic_sweep.rst"
    arguments = ["--train", str(fake_train(tmp_path)), "--cases", str(cases), "--out", str(out), "--doc", str(doc)]
    change(tmp_path, arguments)
    assert logic_sweep.main(arguments) == 2
    assert message in capsys.readouterr().err
    assert not doc.exists()
