import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import tables, train  # noqa: E402

from test_tables import sample_table  # noqa: E402

CONVERGED = """\
converged = 1
cal_timeout = 0
lms_timeout = 0
training_time_us = 41.250
boost_code = 12
tap_code = 21
level_code = 40
trim_even = -2
trim_odd = 3
trim_error = 1
err_share = 0.4625
bits_simulated = 495000
"""


def fake_harness(folder, output, status=0):
    """A stand-in for wurrel_train that prints output and checks its own arguments."""
    script = Path(folder) / "wurrel_train"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        "arguments = sys.argv[1:]\n"
        "assert arguments[:2] == ['--table', arguments[1]] and '--seed' in arguments, arguments\n"
        "if '--trace' in arguments:\n"
        "    open(arguments[arguments.index('--trace') + 1], 'w').write('time_us,boost_code\\n0,15\\n')\n"
        f"sys.stdout.write({output!r})\n"
        f"sys.exit({status})\n")
    script.chmod(0o755)
    return script


def table_file(folder):
    return tables.write(Path(folder) / "table.txt", sample_table())


def run_main(folder, output, status=0, *extra):
    harness = fake_harness(folder, output, status)
    return subprocess.run([sys.executable, "-m", "model.train", str(table_file(folder)), "--binary", str(harness),
                           *extra], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_converged_training_is_printed(tmp_path):
    result = run_main(tmp_path, CONVERGED, 0, "--trace", str(tmp_path / "trace.csv"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "training_time_us = 41.250"
    assert "boost_code = 12" in lines
    assert "trim_even = -2" in lines
    assert "err_share_at_level = 0.4625" in lines
    assert (tmp_path / "trace.csv").read_text().startswith("time_us")
    assert "outside" not in result.stderr


def test_failed_training_still_exits_zero_with_its_time(tmp_path):
    output = CONVERGED.replace("converged = 1", "converged = 0").replace("lms_timeout = 0", "lms_timeout = 1")
    output = output.replace("training_time_us = 41.250", "training_time_us = 174.763")
    result = run_main(tmp_path, output)
    assert result.returncode == 0, result.stderr
    assert "training_time_us = 174.763" in result.stdout.splitlines()
    assert "did not converge" in result.stderr


def test_failed_training_inside_the_limit_is_refused(tmp_path):
    output = CONVERGED.replace("converged = 1", "converged = 0")
    result = run_main(tmp_path, output)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "inside the 100 us limit" in result.stderr


def test_harness_flags_count_as_a_failed_training(tmp_path):
    output = CONVERGED + "poll_timeout = 0\ncycle_cap_hit = 1\n"
    result = run_main(tmp_path, output)
    assert result.returncode != 0
    assert "cycle_cap_hit 1" in result.stderr
    result = run_main(tmp_path, output.replace("training_time_us = 41.250", "training_time_us = 410.000"))
    assert result.returncode == 0, result.stderr
    assert "cycle_cap_hit = 1" in result.stdout.splitlines()


def test_failed_training_with_no_ones_keeps_its_time(tmp_path):
    output = CONVERGED.replace("converged = 1", "converged = 0").replace("err_share = 0.4625", "err_share = nan")
    result = run_main(tmp_path, output.replace("training_time_us = 41.250", "training_time_us = 120.000"))
    assert result.returncode == 0, result.stderr
    assert "training_time_us = 120.000" in result.stdout.splitlines()
    assert "err_share_at_level" not in result.stdout
    assert "no bit was decided 1" in result.stderr
    assert run_main(tmp_path, CONVERGED.replace("err_share = 0.4625", "err_share = nan")).returncode != 0


def test_extra_lines_of_the_harness_are_taken(tmp_path):
    result = run_main(tmp_path, "corner = tt\nlimit_loop = 0x80845426\n" + CONVERGED)
    assert result.returncode == 0, result.stderr


def test_err_share_outside_its_band_is_reported(tmp_path):
    result = run_main(tmp_path, CONVERGED.replace("err_share = 0.4625", "err_share = 0.9100"))
    assert result.returncode == 0
    assert "err_share_at_level = 0.9100" in result.stdout.splitlines()
    assert "lies outside 0.2 to 0.8" in result.stderr


@pytest.mark.parametrize("output, status, message", [
    (CONVERGED.replace("tap_code = 21\n", ""), 0, "printed no tap_code"),
    (CONVERGED.replace("level_code = 40", "level_code = forty"), 0, "not a number"),
    (CONVERGED.replace("level_code = 40", "level_code = 40.5"), 0, "not a whole number"),
    (CONVERGED.replace("converged = 1", "converged = 2"), 0, "not 0 or 1"),
    (CONVERGED + "Segmentation fault\n", 0, "not `name = value`"),
    (CONVERGED, 3, "exited with 3"),
])
def test_garbled_or_crashed_harness_fails(tmp_path, output, status, message):
    result = run_main(tmp_path, output, status)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_harness_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.train", str(table_file(tmp_path)),
                             "--binary", str(tmp_path / "absent")], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "make logic" in result.stderr


def test_trained_eye_known_answer():
    table = sample_table()
    table["victim"] = np.zeros((16, 45))
    table["victim"][5, 4] = 0.2     # h0
    table["victim"][5, 5] = 0.05    # h1
    table["victim"][5, 7] = -0.01   # h3
    table["aggressor1"] = np.zeros((16, 45))
    table["aggressor1"][5, 10] = -0.004
    table["aggressor2"] = np.zeros((16, 45))
    result = {"boost_code": 5, "tap_code": 32}  # 0.08 V, so 0.03 V of residual
    assert train.trained_eye(table, result) == pytest.approx(2 * (0.2 - 0.01 - 0.03 - 0.004))
