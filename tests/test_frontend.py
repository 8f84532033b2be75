import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import frontend  # noqa: E402

FREQUENCY = 600e3 * 10 ** (np.arange(501) / 100)  # 600 kHz to 60 GHz, 100 points a decade, one on 6 GHz
ZERO = 1e9
POLE = 10e9
SUMMER_GAIN = 1.8


# SYNTHETIC FILES

def write_code(path, frequency, ctle_in, ctle_out, pad_current, summer_out):
    header = "frequency" + "".join(f" {name} {name}" for name in frontend.VECTORS)
    columns = [frequency]
    for vector in (ctle_in, ctle_out, pad_current, summer_out):
        vector = np.broadcast_to(np.asarray(vector, complex), frequency.shape)
        columns += [vector.real, vector.imag]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def single_zero(frequency, gain=1.0):
    s = 1j * frequency
    return gain * (1 + s / ZERO) / (1 + s / POLE)


def write_folder(folder, impedance=None, transfer=None):
    """Sixteen code files, 80 ohm and a single zero unless a code is given its own values.

    The summer follows the CTLE with a flat gain of SUMMER_GAIN.
    """
    impedance = impedance or {}
    transfer = transfer or {}
    current = 1e-3
    for code in frontend.CODES:
        voltage = impedance.get(code, 80.0) * current
        gain = transfer.get(code, single_zero(FREQUENCY))
        write_code(frontend.code_file(folder, code), FREQUENCY, voltage, voltage * gain, current,
                   voltage * gain * SUMMER_GAIN)
    return folder


def figure_map(folder):
    return dict(frontend.figures(frontend.load(folder)))


# BOOST AND GAIN

def test_single_zero_boost(tmp_path):
    expected = 20 * math.log10(abs(1 + 6j) / abs(1 + 0.6j))  # 14.35 dB at 6 GHz
    figures = figure_map(write_folder(tmp_path))
    assert figures["boost_top_db"] == pytest.approx(expected, abs=0.02)
    assert figures["boost_bottom_db"] == pytest.approx(expected, abs=0.02)
    assert figures["ctle_dc_gain_top_db"] == pytest.approx(0.0, abs=0.01)


def test_gain_of_two_and_inverted_output(tmp_path):
    # An inverted output keeps its magnitude, and a gain of 2 is 6.02 dB.
    transfer = {frontend.TOP_CODE: single_zero(FREQUENCY, 2.0), frontend.BOTTOM_CODE: -single_zero(FREQUENCY, 0.5)}
    figures = figure_map(write_folder(tmp_path, transfer=transfer))
    assert figures["ctle_dc_gain_top_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["ctle_dc_gain_bottom_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["boost_top_db"] == pytest.approx(figures["boost_bottom_db"], abs=1e-6)


def test_gains_at_nyquist(tmp_path):
    # A flat bottom code shows its DC gain at 6 GHz, and the top code's 6 GHz gain is its DC gain plus the boost.
    flat = np.full_like(FREQUENCY, 0.5, dtype=complex)
    figures = figure_map(write_folder(tmp_path, transfer={frontend.BOTTOM_CODE: flat}))
    assert figures["ctle_gain_6ghz_top_db"] == pytest.approx(14.35, abs=0.02)
    assert figures["ctle_gain_6ghz_bottom_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["summer_dc_gain_top_db"] == pytest.approx(20 * math.log10(SUMMER_GAIN), abs=0.01)
    summer_6ghz = figures["ctle_gain_6ghz_top_db"] + 20 * math.log10(SUMMER_GAIN)
    assert figures["summer_gain_6ghz_top_db"] == pytest.approx(summer_6ghz, abs=1e-9)


def test_each_code_keeps_its_own_boost(tmp_path):
    flat = np.ones_like(FREQUENCY, dtype=complex)
    transfer = {code: single_zero(FREQUENCY) if code == 9 else flat for code in frontend.CODES}
    figures = figure_map(write_folder(tmp_path, transfer=transfer))
    assert figures["boost_code9_db"] == pytest.approx(14.35, abs=0.02)
    assert figures["boost_code8_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["boost_top_db"] == pytest.approx(0.0, abs=1e-9)


def test_figure_names_in_order(tmp_path):
    names = [name for name, _ in frontend.figures(frontend.load(write_folder(tmp_path)))]
    assert names == (["return_loss_db", "boost_top_db", "boost_bottom_db"]
                     + [f"boost_code{code}_db" for code in range(16)] + ["boost_step_min_db"]
                     + ["ctle_dc_gain_top_db", "ctle_dc_gain_bottom_db", "ctle_gain_6ghz_top_db",
                        "ctle_gain_6ghz_bottom_db", "summer_dc_gain_top_db", "summer_gain_6ghz_top_db"])


# RETURN LOSS

def test_matched_load_reflects_nothing(tmp_path):
    figures = figure_map(write_folder(tmp_path, impedance={code: 100.001 for code in frontend.CODES}))
    assert figures["return_loss_db"] == pytest.approx(-106.0, abs=0.1)


def test_half_reference_load(tmp_path):
    # 50 ohm differential in a 100 ohm reference reflects a third.
    figures = figure_map(write_folder(tmp_path, impedance={code: 50.0 for code in frontend.CODES}))
    assert figures["return_loss_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


def test_current_sign_matters():
    # A current of the wrong sign turns a near match into a reflection far above 1.
    assert abs(frontend.sdd11(90.0, 1.0)) == pytest.approx(1 / 19)
    assert abs(frontend.sdd11(90.0, -1.0)) == pytest.approx(19)


@pytest.mark.parametrize("worse", [frontend.BOTTOM_CODE, frontend.TOP_CODE])
def test_worst_code_is_picked(tmp_path, worse):
    impedance = {code: 80.0 for code in frontend.CODES}  # -19.1 dB
    impedance[worse] = 50.0  # -9.54 dB
    assert figure_map(write_folder(tmp_path, impedance=impedance))["return_loss_db"] == pytest.approx(-9.54, abs=0.01)


@pytest.mark.parametrize("low_is_worse", [True, False])
def test_worst_frequency_is_picked(low_is_worse):
    low = FREQUENCY < 1e9
    impedance = np.where(low == low_is_worse, 50.0, 80.0)
    worst = frontend.worst_return_loss_db(FREQUENCY, impedance * 1e-3, 1e-3)
    assert worst == pytest.approx(-9.54, abs=0.01)


def test_reflection_outside_band_is_ignored():
    impedance = np.where((FREQUENCY > 7e9) | (FREQUENCY < 5e6), 50.0, 80.0)
    assert frontend.worst_return_loss_db(FREQUENCY, impedance * 1e-3, 1e-3) == pytest.approx(-19.08, abs=0.01)


@pytest.mark.parametrize("edge_is_worse", [True, False])
def test_band_edge_point_is_judged(edge_is_worse):
    # A reflection that is worst at 6 GHz alone is caught, and the next point above it is not judged.
    edge = int(np.argmin(np.abs(FREQUENCY - 6e9)))
    impedance = np.full(FREQUENCY.shape, 80.0)
    impedance[edge if edge_is_worse else edge + 1] = 50.0
    expected = -9.54 if edge_is_worse else -19.08
    assert frontend.worst_return_loss_db(FREQUENCY, impedance * 1e-3, 1e-3) == pytest.approx(expected, abs=0.01)


def test_sweep_without_band_edge_fails(tmp_path):
    # 100 points a decade from 1 MHz to 20 GHz step over 6 GHz (5.89 and 6.04 GHz).
    sweep = np.logspace(6, math.log10(20e9), 431)
    with pytest.raises(frontend.FrontEndDataError, match="no sweep point on 6e"):
        frontend.worst_return_loss_db(sweep, 80e-3, 1e-3)
    write_code(frontend.code_file(tmp_path, 0), sweep, 0.08, 0.08, 1e-3, 0.08)
    with pytest.raises(frontend.FrontEndDataError, match="no sweep point on 6e"):
        frontend.read_code(frontend.code_file(tmp_path, 0))


# BAD FILES

def test_missing_file_fails(tmp_path):
    write_folder(tmp_path)
    frontend.code_file(tmp_path, 7).unlink()
    with pytest.raises(frontend.FrontEndDataError, match="no such data file"):
        frontend.load(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_folder(tmp_path)
    path = frontend.code_file(tmp_path, 3)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(frontend.FrontEndDataError, match=r":41: not a row of numbers"):
        frontend.load(tmp_path)


def test_short_file_fails(tmp_path):
    write_folder(tmp_path)
    path = frontend.code_file(tmp_path, 12)
    path.write_text("\n".join(path.read_text().splitlines()[:5]) + "\n")
    with pytest.raises(frontend.FrontEndDataError, match="rows"):
        frontend.load(tmp_path)


def test_wrong_header_fails(tmp_path):
    write_folder(tmp_path)
    path = frontend.code_file(tmp_path, 0)
    path.write_text(path.read_text().replace("ctle_out", "ctle_bad", 1))
    with pytest.raises(frontend.FrontEndDataError, match="header"):
        frontend.load(tmp_path)


def test_sweep_short_of_nyquist_fails(tmp_path):
    write_folder(tmp_path)
    inside = FREQUENCY < 5e9
    write_code(frontend.code_file(tmp_path, 5), FREQUENCY[inside], 0.1, 0.1, 1e-3, 0.18)
    with pytest.raises(frontend.FrontEndDataError, match="does not cover"):
        frontend.load(tmp_path)


# COMMAND LINE

def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "model.frontend", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    result = run_command("figures", write_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 26
    assert lines[1] == "boost_top_db = 14.35"


def test_command_fails_on_missing_file(tmp_path):
    result = run_command("figures", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such data file" in result.stderr


def test_operating_point(tmp_path):
    frontend.operating_file(tmp_path).write_text(
        "power_term 4.5e-05\npower_ctle 0.0046\npower_summers 0.003\n"
        "input_cm 0.535\noutput_cm 0.485\noutput_offset -2e-09\n")
    result = run_command("operating", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["power_term_mw = 0.045", "power_ctle_mw = 4.600",
                                          "ctle_input_cm_v = 0.535", "ctle_output_cm_v = 0.485"]


def test_operating_point_garbled(tmp_path):
    frontend.operating_file(tmp_path).write_text("power_term 4.5e-05 extra\n")
    result = run_command("operating", tmp_path)
    assert result.returncode != 0
    assert "not a 'name value' line" in result.stderr


def test_boost_step_min_finds_a_code_that_boosts_less_than_the_one_below(tmp_path):
    s = 1j * FREQUENCY
    rising = {code: (1 + s / (ZERO * (1 + 0.2 * (15 - code)))) / (1 + s / POLE) for code in frontend.CODES}
    figures = figure_map(write_folder(tmp_path, transfer=rising))
    assert figures["boost_step_min_db"] > 0
    rising[7], rising[8] = rising[8], rising[7]
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    figures = figure_map(write_folder(swapped, transfer=rising))
    assert figures["boost_step_min_db"] < 0


# NOISE

def test_noise_takes_the_largest_code(tmp_path):
    path = tmp_path / "noise_frontend.txt"
    path.write_text("\nnoise 0 0.00176\nnoise 15 0.00183\n")
    assert frontend.noise(frontend.read_noise(path)) == [("noise_mv", pytest.approx(1.83))]
    path.write_text("noise 15 0.00183\nnoise 0 0.00176\n")
    assert frontend.noise(frontend.read_noise(path)) == [("noise_mv", pytest.approx(1.83))]


@pytest.mark.parametrize("text", ["", "noise 0\n", "noise 0 abc\n", "noise 16 0.001\n", "noise 0 0.001\nnoise 0 0.002\n",
                                  "noise 3 0\n", "noise 3 nan\n", "hum 3 0.001\n"])
def test_bad_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise_frontend.txt"
    path.write_text(text)
    with pytest.raises(frontend.FrontEndDataError):
        frontend.read_noise(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(frontend.FrontEndDataError):
        frontend.read_noise(tmp_path / "noise_frontend.txt")


# SUMMER LINEAR RANGE

def write_sweep(path, sweep, output):
    path.write_text("".join(f"{x:.6e} {y:.6e}\n" for x, y in zip(sweep, output)))
    return path


def test_linear_range_of_a_tanh(tmp_path):
    # 0.2 tanh(2 x / 0.2): the large-signal gain tanh(u) / u falls by 1 dB at u = 0.6125, where
    # the output is 0.2 x 0.5459 = 109.2 mV.
    sweep = np.linspace(-0.6, 0.6, 2401)
    gain, swing = frontend.linear_range(*frontend.read_summer_dc(write_sweep(tmp_path / "a.txt", sweep,
                                                                            0.2 * np.tanh(2 * sweep / 0.2))))
    assert gain == pytest.approx(2.0, rel=1e-3)
    assert swing == pytest.approx(0.1092, abs=0.001)


def test_linear_range_takes_the_lesser_side_in_both_orders(tmp_path):
    sweep = np.linspace(-0.6, 0.6, 2401)
    low = np.where(sweep > 0, 0.3 * np.tanh(sweep / 0.3), 0.15 * np.tanh(sweep / 0.15))
    high = -low[::-1]
    for output in (low, high):
        _, swing = frontend.linear_range(sweep, output)
        assert swing == pytest.approx(0.15 * 0.5459, abs=0.001)


def test_summer_headroom_figures(tmp_path):
    sweep = np.linspace(-0.6, 0.6, 2401)
    path = write_sweep(tmp_path / "a.txt", sweep, 0.5 * np.tanh(2 * sweep / 0.5))
    rows = dict(frontend.summer(path, 0.1))
    assert rows["summer_demand_mv"] == pytest.approx(100 + 4 * 45.1)
    assert rows["summer_headroom_mv"] == pytest.approx(rows["summer_linear_mv"] - rows["summer_demand_mv"])
    assert rows["summer_linear_mv"] == pytest.approx(272.8, abs=1.0)


@pytest.mark.parametrize("kind", ["inverted", "linear", "short", "garbled", "missing"])
def test_bad_summer_sweep_fails(tmp_path, kind):
    sweep = np.linspace(-0.6, 0.6, 241)
    path = tmp_path / "summer_dc.txt"
    if kind == "inverted":
        write_sweep(path, sweep, -0.2 * np.tanh(sweep / 0.2))
    elif kind == "linear":
        write_sweep(path, sweep, 1.5 * sweep)
    elif kind == "short":
        write_sweep(path, sweep[100:], 0.2 * np.tanh(sweep[100:] / 0.2))
    elif kind == "garbled":
        write_sweep(path, sweep, 0.2 * np.tanh(sweep / 0.2))
        path.write_text(path.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(frontend.FrontEndDataError):
        frontend.linear_range(*frontend.read_summer_dc(path))


def test_summer_command_rejects_a_bad_main_cursor(tmp_path):
    sweep = np.linspace(-0.6, 0.6, 241)
    path = write_sweep(tmp_path / "a.txt", sweep, 0.2 * np.tanh(sweep / 0.2))
    for value in ("abc", "-5", "0"):
        assert frontend.main(["summer", str(path), "--main-mv", value]) == 1
    assert frontend.main(["summer", str(path)]) == 2
