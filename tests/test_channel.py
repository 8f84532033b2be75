import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

PEAK_TOLERANCE = 0.03  # transient against FFT pulse, relative to the transient peak
RMS_TOLERANCE = 0.02


# SIMULATED CHANNEL

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # The two decks run one after the other, never side by side.
    ac = channel.run_deck("channel_ac", tmp_path_factory.mktemp("ac"), ROOT, timeout=120)
    pulse = channel.run_deck("channel_pulse", tmp_path_factory.mktemp("pulse"), ROOT, timeout=120)
    return ac, pulse


def test_ac_run_is_complete(runs):
    data = channel.load_ac(runs[0])
    assert len(data.frequency) > 800
    assert data.frequency[0] == pytest.approx(1e6)
    assert data.frequency[-1] == pytest.approx(20e9, rel=1e-3)


def test_simulated_network_is_reciprocal(runs):
    # Each term comes from its own drive, so a passive channel must give S equal to its transpose.
    s = channel.load_ac(runs[0]).network.s
    scale = np.abs(s).max()
    assert np.abs(s - s.transpose(0, 2, 1)).max() < 1e-6 * scale
    assert np.abs(s[:, 1, 1]).max() > 1e-3


def test_figures_inside_windows(runs):
    loss, fext1, fext2 = (value for _, value in channel.figures(channel.load_ac(runs[0])))
    assert 16.0 < loss < 16.5
    assert 24.5 < fext1 < 25.0
    assert 24.5 < fext2 < 25.0


def test_transient_pulse_matches_fft_pulse(runs):
    # Peak within 3% and RMS error under 2% of the peak, over the whole transient.
    data = channel.load_ac(runs[0])
    time, far = channel.load_pulse(runs[1])
    assert time[-1] > 2.9e-9
    source = np.loadtxt(runs[1] / channel.PULSE_FILE, skiprows=1)[:, 1]
    amplitude = source.max() / 2
    assert amplitude == pytest.approx(0.8)

    fft_time, fft_wave = channel.pulse_response(data.frequency, channel.through(data), amplitude)
    fft_far = np.interp(time, fft_time, fft_wave)
    peak = far.max()
    assert abs(fft_wave.max() - peak) < PEAK_TOLERANCE * peak
    assert np.sqrt(np.mean((fft_far - far) ** 2)) < RMS_TOLERANCE * peak


# S-PARAMETER ARITHMETIC

def known_network(frequency, attenuation_db, fext1_db, fext2_db):
    """A four-port with every term its own value, so a swapped row, column or drive shows.

    The through has the given loss and 250 ps of delay, each aggressor reaches the far end the
    given dB under the through, and the reflections and near-end terms are small and unequal.
    """
    delay = np.exp(-2j * np.pi * frequency * 250e-12)
    through = 10 ** (-attenuation_db / 20) * delay
    fext = [10 ** (-(attenuation_db + extra) / 20) * delay for extra in (fext1_db, fext2_db)]
    s = np.zeros((len(frequency), 4, 4), complex)
    for row, column, value in ((0, 0, 0.05), (1, 1, -0.10), (2, 2, 0.02), (3, 3, 0.03),
                               (0, 2, 0.011), (0, 3, 0.012), (2, 3, 0.004)):
        s[:, row, column] = s[:, column, row] = value
    s[:, 1, 0] = s[:, 0, 1] = through
    s[:, 1, 2] = s[:, 2, 1] = fext[0]
    s[:, 1, 3] = s[:, 3, 1] = fext[1]
    return s


def write_ac_file(folder, attenuation_db, fext1_db, fext2_db):
    """Node voltages of the deck for a known network, each port driven by 1 V differential.

    A matched port sees V = S * Vs / 2, and the driven port (1 + S) * Vs / 2.
    """
    frequency = np.logspace(6, np.log10(20e9), 50)
    s = known_network(frequency, attenuation_db, fext1_db, fext2_db)
    columns = {}
    for column, drive in enumerate(channel.DRIVES):
        voltages = {"src": np.ones_like(frequency, dtype=complex)}
        for row, node in enumerate(channel.PORT_NODES):
            voltages[node] = (s[:, row, column] + (row == column)) / 2
        for node, value in voltages.items():
            columns[f"{drive}_{node}_p"] = value / 2
            columns[f"{drive}_{node}_n"] = -value / 2
    names = ["frequency"] + [name for name in columns for _ in (0, 1)]
    rows = [[f] + [part for value in columns.values() for part in (value[k].real, value[k].imag)]
            for k, f in enumerate(frequency)]
    path = Path(folder) / channel.AC_FILE
    np.savetxt(path, np.array(rows), header=" ".join(names), comments=" ")
    return path


def test_network_of_a_known_channel(tmp_path):
    write_ac_file(tmp_path, 6.0, 24.0, 25.0)
    data = channel.load_ac(tmp_path)
    network = data.network
    assert network.nports == 4
    assert network.z0 == pytest.approx(np.full((len(data.frequency), 4), 100.0))
    known = known_network(data.frequency, 6.0, 24.0, 25.0)
    for row in range(4):
        for column in range(4):
            assert network.s[:, row, column] == pytest.approx(known[:, row, column], abs=1e-9), (row, column)
    delay = np.exp(-2j * np.pi * data.frequency * 250e-12)
    assert channel.through(data) == pytest.approx(10 ** (-6 / 20) * delay)
    assert channel.crosstalk(data, 1) == pytest.approx(10 ** (-30 / 20) * delay)
    assert channel.crosstalk(data, 2) == pytest.approx(10 ** (-31 / 20) * delay)


def test_inverted_far_end_keeps_its_magnitude_and_flips_its_sign(tmp_path):
    path = write_ac_file(tmp_path, 6.0, 24.0, 25.0)
    text = path.read_text().splitlines()
    names = text[0].split()
    table = np.loadtxt(path, skiprows=1)
    for column, name in enumerate(names):
        if name in ("thru_far_p", "thru_far_n"):
            table[:, column] *= -1
    np.savetxt(path, table, header=text[0].strip(), comments=" ")
    data = channel.load_ac(tmp_path)
    delay = np.exp(-2j * np.pi * data.frequency * 250e-12)
    assert data.network.s[:, 1, 0] == pytest.approx(-10 ** (-6 / 20) * delay)
    assert dict(channel.figures(data))["channel_loss_db"] == pytest.approx(6.0, abs=1e-6)


def test_touchstone_is_written_and_reads_back(tmp_path):
    write_ac_file(tmp_path, 6.0, 24.0, 25.0)
    assert channel.main(["figures", str(tmp_path)]) == 0
    written = skrf.Network(str(tmp_path / "channel.s4p"))
    data = channel.load_ac(tmp_path)
    assert written.f == pytest.approx(data.frequency)
    assert written.s[:, 1, 0] == pytest.approx(data.network.s[:, 1, 0], rel=1e-6)
    assert written.s == pytest.approx(data.network.s, rel=1e-6)
    assert "driven in turn" in (tmp_path / "channel.s4p").read_text()


def test_figures_from_file(tmp_path, capsys):
    # A 6 dB through with aggressors 24 dB and 25 dB under it, so a lost factor of 2, a near end
    # read as far end or swapped aggressors all change the printed lines.
    write_ac_file(tmp_path, 6.0, 24.0, 25.0)
    assert channel.main(["figures", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "channel_loss_db = 6.00",
        "fext_below_through_db = 24.00",
        "fext_below_through_db = 25.00",
    ]


def test_command_line(tmp_path):
    write_ac_file(tmp_path, 0.0, 30.0, 30.0)
    result = subprocess.run([sys.executable, "-m", "model.channel", "figures", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "channel_loss_db = 0.00"


# BAD DATA FILES

def test_missing_file(tmp_path, capsys):
    assert channel.main(["figures", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such data file" in captured.err


def test_garbled_row(tmp_path, capsys):
    path = write_ac_file(tmp_path, 6.0, 24.0, 25.0)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert channel.main(["figures", str(tmp_path)]) != 0
    assert "not a row of numbers" in capsys.readouterr().err


def test_truncated_file(tmp_path, capsys):
    path = write_ac_file(tmp_path, 6.0, 24.0, 25.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:20] + [" ".join(lines[20].split()[:7])]) + "\n")
    assert channel.main(["figures", str(tmp_path)]) != 0
    assert "columns" in capsys.readouterr().err


def test_missing_vector(tmp_path):
    path = write_ac_file(tmp_path, 6.0, 24.0, 25.0)
    path.write_text(path.read_text().replace("fext2_far_n", "fext2_far_x"))
    with pytest.raises(channel.ChannelDataError, match="fext2_far_n"):
        channel.load_ac(tmp_path)


def test_garbled_command_line(tmp_path):
    (tmp_path / channel.AC_FILE).write_text("frequency thru_src_p\n#### garbage ####\n")
    result = subprocess.run([sys.executable, "-m", "model.channel", "figures", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
