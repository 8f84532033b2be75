import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.acdata import AcDataError, read_ac, same_sweep  # noqa: E402

FREQUENCY = np.logspace(6, 10, 30)


def write_plain(path, frequency, *vectors):
    """wrdata without wr_singlescale or names: a frequency column before each vector."""
    rows = [" ".join(f"{f:.8e} {v[k].real:.8e} {v[k].imag:.8e}" for v in vectors) for k, f in enumerate(frequency)]
    path.write_text("\n".join(rows) + "\n")
    return path


def write_named(path, frequency, vectors):
    """wrdata with wr_singlescale and wr_vecnames."""
    header = "frequency" + "".join(f" {name} {name}" for name in vectors)
    rows = [" ".join([f"{f:.8e}"] + [f"{v[k].real:.8e} {v[k].imag:.8e}" for v in vectors.values()])
            for k, f in enumerate(frequency)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_plain_layout_keeps_order_and_sign(tmp_path):
    first = (1 - 2j) * np.ones(30)
    second = -3j * FREQUENCY / 1e9
    frequency, (one, two) = read_ac(write_plain(tmp_path / "a.txt", FREQUENCY, first, second), count=2)
    assert frequency == pytest.approx(FREQUENCY)
    assert one == pytest.approx(first)
    assert two == pytest.approx(second)


def test_named_layout_by_name(tmp_path):
    vectors = {"a": np.full(30, 0.5 + 0.5j), "b": np.full(30, -2.0 + 0j)}
    frequency, found = read_ac(write_named(tmp_path / "a.txt", FREQUENCY, vectors), names=["b", "a"])
    assert found["a"] == pytest.approx(vectors["a"])
    assert found["b"] == pytest.approx(vectors["b"])


def test_one_vector_reads_either_way(tmp_path):
    vector = np.linspace(1, 2, 30) * 1j
    path = write_plain(tmp_path / "a.txt", FREQUENCY, vector)
    assert read_ac(path, count=1)[1][0] == pytest.approx(vector)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5], "5 rows, expected at least 20"),
    (lambda lines: lines[:10] + ["1e9 0.1 x 1e9 0.2 0.3"] + lines[11:], ":11: not a row of numbers"),
    (lambda lines: lines[:10] + [" ".join(lines[10].split()[:5])] + lines[11:], ":11: 5 columns, expected 6"),
    (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], "not positive and increasing"),
    (lambda lines: [line.split()[0] + " 1 nan " + " ".join(line.split()[3:]) for line in lines], "not finite"),
    (lambda lines: [" ".join(line.split()[:3] + ["7e9"] + line.split()[4:]) for line in lines], "differ"),
    (lambda lines: [], "empty file"),
])
def test_garbled_files_fail(tmp_path, damage, message):
    path = write_plain(tmp_path / "a.txt", FREQUENCY, np.ones(30), np.ones(30))
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(AcDataError, match=message):
        read_ac(path, count=2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(AcDataError, match="no such data file"):
        read_ac(tmp_path / "absent.txt", count=1)


def test_wrong_vector_count_fails(tmp_path):
    path = write_plain(tmp_path / "a.txt", FREQUENCY, np.ones(30), np.ones(30))
    with pytest.raises(AcDataError, match="do not hold 3 complex vectors"):
        read_ac(path, count=3)


def test_missing_name_fails(tmp_path):
    path = write_named(tmp_path / "a.txt", FREQUENCY, {"a": np.ones(30)})
    with pytest.raises(AcDataError, match="missing vectors b"):
        read_ac(path, names=["a", "b"])


def test_names_need_a_header(tmp_path):
    path = write_plain(tmp_path / "a.txt", FREQUENCY, np.ones(30))
    with pytest.raises(AcDataError, match="no header"):
        read_ac(path, names=["a"])


def test_sweeps_must_agree():
    same_sweep(FREQUENCY, FREQUENCY.copy(), "here")
    with pytest.raises(AcDataError, match="frequencies differ"):
        same_sweep(FREQUENCY, FREQUENCY * 1.01, "here")
