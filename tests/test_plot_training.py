import subprocess
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_training  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "training"


def test_trace_is_read_column_by_column():
    trace = plot_training.read_trace(CASES / "trace.csv")
    assert trace["time_us"][2] == pytest.approx(1.344)
    assert trace["boost"][-1] == 12
    assert trace["trim_odd"][3] == -2
    assert len(trace["tap"]) == 13


def test_cal_spans_end_at_the_row_that_opens_it():
    trace = plot_training.read_trace(CASES / "trace.csv")
    assert plot_training.spans(trace["time_us"], trace["cal"]) == [(1.344, 6.1), (27.5, 31.2)]
    assert plot_training.spans([0, 1, 2], [0, 1, 1]) == [(1, 2)]


def test_png_is_written(tmp_path):
    output = tmp_path / "training.png"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_training.py"), str(CASES / "trace.csv"),
                             str(output)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    with Image.open(output) as image:
        assert image.format == "PNG"
        assert image.size == (640, 520)


@pytest.mark.parametrize("name, message", [
    ("backwards.csv", "time runs backwards"),
    ("garbled.csv", ":3: not a row of numbers"),
    ("short_row.csv", ":3: 8 columns"),
    ("wrong_header.csv", "header is not"),
    ("absent.csv", "no such file"),
])
def test_bad_traces_fail(tmp_path, name, message):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_training.py"), str(CASES / name),
                             str(tmp_path / "out.png")], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.png").exists()
