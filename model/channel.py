import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from model.acdata import AcDataError, read_ac

AC_FILE = "channel_ac.txt"
PULSE_FILE = "channel_pulse.txt"
UNIT_INTERVAL = 1 / 12e9
NYQUIST = 6e9

# Node voltages written by channel_ac.sp, one group for each port driven. The drives and the
# port nodes are both in port order.
DRIVES = ("thru", "back", "fext1", "fext2")
PORT_NODES = ("near", "far", "a1", "a2")
NODES = tuple(f"{node}_{side}" for node in ("src",) + PORT_NODES for side in "pn")
PORTS = ("victim near end", "victim far end", "aggressor 1 near end", "aggressor 2 near end")
REFERENCE = 100.0  # differential, ohm: 50 ohm from each side to ground at every end

ChannelDataError = AcDataError


@dataclass
class AcData:
    frequency: np.ndarray
    voltages: dict
    network: skrf.Network


# READING

def load_ac(folder):
    """Read channel_ac.txt and build the channel's network from it."""
    path = Path(folder) / AC_FILE
    wanted = [f"{drive}_{node}" for drive in DRIVES for node in NODES]
    frequency, voltages = read_ac(path, names=wanted)
    if not frequency[0] <= NYQUIST <= frequency[-1]:
        raise ChannelDataError(f"{path}: sweep does not cover {NYQUIST / 1e9:g} GHz")
    return AcData(frequency, voltages, network(frequency, voltages))


def load_pulse(folder):
    """Read channel_pulse.txt and return time and the far-end differential voltage."""
    path = Path(folder) / PULSE_FILE
    if not path.is_file():
        raise ChannelDataError(f"{path}: no such data file")
    lines = path.read_text(errors="replace").splitlines()
    names = lines[0].split() if lines else []
    if names[:1] != ["time"] or "far_diff" not in names:
        raise ChannelDataError(f"{path}: header lacks time or far_diff")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ChannelDataError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ChannelDataError(f"{path}: rows do not match the header or are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ChannelDataError(f"{path}: time does not increase")
    return table[:, 0], table[:, names.index("far_diff")]


# NETWORK

def network(frequency, voltages):
    """The channel as a four-port of differential ports in a 100 ohm reference.

    Ports are the victim's near and far ends and the aggressors' near ends, and the deck drives
    each in turn. A drive is a source of Vs differential behind 50 ohm a side, so it sends the
    power wave a = Vs / (2 sqrt(Z)) into its port. Every other port is matched, so its outgoing
    wave is b = V / sqrt(Z), and the driven port's is (2 V - Vs) / (2 sqrt(Z)). Each drive gives
    one column, so every term is measured. The aggressors' far ends are matched and carry their
    pads, outside the network.
    """
    def differential(drive, node):
        return voltages[f"{drive}_{node}_p"] - voltages[f"{drive}_{node}_n"]

    s = np.zeros((len(frequency), 4, 4), complex)
    for column, drive in enumerate(DRIVES):
        source = differential(drive, "src")
        for row, node in enumerate(PORT_NODES):
            s[:, row, column] = 2 * differential(drive, node) / source - (row == column)
    comments = ("Wurrel channel from channel_ac.sp, differential ports in 100 ohm: " + ", ".join(
        f"{number} {name}" for number, name in enumerate(PORTS, start=1))
        + "\nEach port driven in turn, with the aggressors' far ends matched and padded")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=REFERENCE,
                        name="channel", comments=comments)


def write_touchstone(data, folder):
    data.network.write_touchstone(filename="channel", dir=str(folder))
    return Path(folder) / "channel.s4p"


# TRANSFERS

def through(data):
    """Victim S21dd with the pads at its far end."""
    return data.network.s[:, 1, 0]


def crosstalk(data, aggressor):
    """Far-end crosstalk from aggressor 1 or 2 into the victim."""
    if aggressor not in (1, 2):
        raise ValueError("aggressor must be 1 or 2")
    return data.network.s[:, 1, 1 + aggressor]


def db(transfer):
    return 20 * np.log10(np.abs(transfer))


def db_at(frequency, transfer, target=NYQUIST):
    """Magnitude in dB at one frequency, linear in dB against log frequency between points."""
    return float(np.interp(math.log(target), np.log(frequency), db(transfer)))


def figures(data):
    at_nyquist = data.network.interpolate(skrf.Frequency.from_f([NYQUIST], unit="Hz"), coords="polar")
    through_db = float(at_nyquist.s21.s_db[0, 0, 0])
    rows = [("channel_loss_db", -through_db)]
    for fext in (at_nyquist.s23, at_nyquist.s24):
        rows.append(("fext_below_through_db", through_db - float(fext.s_db[0, 0, 0])))
    return rows


# PULSE RESPONSE

def bit_spectrum(frequency, width=UNIT_INTERVAL, edge=20e-12, start=50e-12):
    """Spectrum of a unit trapezoid whose edges are linear, width taken at half height."""
    frequency = np.asarray(frequency)
    shape = width * np.sinc(frequency * width) * np.sinc(frequency * edge)
    return shape * np.exp(-2j * np.pi * frequency * (start + (width + edge) / 2))


def pulse_response(frequency, transfer, amplitude=1.0, width=UNIT_INTERVAL, edge=20e-12, start=50e-12,
                   step=1e-12, span=5e-9, resolution=10e6):
    """Far-end response by FFT to one bit of the given amplitude launched into a matched line.

    The amplitude is the differential voltage the bit would put across a matched 100 ohm load,
    which is half the source swing. The transfer is resampled on a uniform grid after its bulk
    delay is taken out, so the phase between sweep points stays small.
    """
    frequency = np.asarray(frequency, float)
    transfer = np.asarray(transfer, complex)
    phase = np.unwrap(np.angle(transfer))
    upper = frequency > 0.3 * frequency[-1]
    delay = -np.polyfit(2 * np.pi * frequency[upper], phase[upper], 1)[0]
    smooth = transfer * np.exp(2j * np.pi * frequency * delay)

    # uniform grid to the top of the sweep
    bins = int(round(0.5 / step / resolution))
    grid = np.arange(bins + 1) * resolution
    inside = grid <= frequency[-1]
    resampled = np.zeros(bins + 1, complex)
    resampled[inside] = (np.interp(grid[inside], frequency, smooth.real)
                         + 1j * np.interp(grid[inside], frequency, smooth.imag))
    resampled[0] = resampled[0].real

    # The top fifth of the sweep is rolled off with a half cosine to avoid ringing from the cut.
    taper_start = 0.8 * frequency[-1]
    rolled = inside & (grid > taper_start)
    resampled[rolled] *= 0.5 * (1 + np.cos(np.pi * (grid[rolled] - taper_start) / (frequency[-1] - taper_start)))

    spectrum = amplitude * resampled * np.exp(-2j * np.pi * grid * delay) * bit_spectrum(grid, width, edge, start)
    points = 2 * bins
    wave = np.fft.irfft(spectrum, points) * points * resolution
    time = np.arange(points) / (points * resolution)
    keep = time <= span
    return time[keep], wave[keep]


def settle_ui(time, wave, fraction=0.01):
    """Unit intervals from the peak until the response stays within the fraction of its peak."""
    peak = int(np.argmax(np.abs(wave)))
    outside = np.nonzero(np.abs(wave) > fraction * abs(wave[peak]))[0]
    return (time[outside[-1]] - time[peak]) / UNIT_INTERVAL


# RUNNING THE DECKS

class SimulationError(Exception):
    """ngspice failed or logged an error."""


def run_deck(name, folder, root=None, timeout=300):
    """Run bench/decks/NAME.sp at the typical corner in folder, for the tests and the plot."""
    root = Path(root) if root else Path(__file__).resolve().parents[1]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    header = folder / "header.sp"
    header.write_text(f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
                      ".param vdd=0.7 rscale=1 cscale=1\n.option seed=1\n")
    deck = (root / "bench" / "decks" / f"{name}.sp").read_text()
    deck = deck.replace("@HEADER@", str(header)).replace("@ROOT@", str(root)).replace("@WIRE@", "1")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b|timestep too small|aborted", log, re.IGNORECASE):
        raise SimulationError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return folder


# COMMAND LINE

def main(argv):
    if len(argv) != 2 or argv[0] != "figures":
        print("usage: python -m model.channel figures DATA_FOLDER", file=sys.stderr)
        return 2
    try:
        data = load_ac(argv[1])
        write_touchstone(data, argv[1])
    except (ChannelDataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(data):
        print(f"{name} = {round(value, 2) + 0.0:.2f}")  # adding zero turns -0.00 into 0.00
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
