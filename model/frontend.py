import math
import sys
from pathlib import Path

import numpy as np
import skrf

from model import measure
from model.acdata import AcDataError, read_ac

CODES = range(16)
TOP_CODE = 15
BOTTOM_CODE = 0
NYQUIST = 6e9
BAND = (10e6, 6e9)  # return loss band
ON_POINT = 1e-6  # relative distance at which a sweep point counts as lying on a frequency
REFERENCE = 100.0  # differential reference impedance, ohm
MIN_ROWS = 20
VECTORS = ("ctle_in", "ctle_out", "pad_current", "summer_out")
OPERATING = ("power_term", "power_ctle", "power_summers", "input_cm", "output_cm", "output_offset")


FrontEndDataError = AcDataError


def code_file(folder, code):
    return Path(folder) / f"ac_frontend_code{code}.txt"


def operating_file(folder):
    return Path(folder) / "ac_frontend_op.txt"


# READING

def read_code(path):
    """Read one code's file: frequency and the complex CTLE input, output, pad current and summer output."""
    frequency, vectors = read_ac(path, names=VECTORS, min_rows=MIN_ROWS)
    if frequency[0] > BAND[0] or frequency[-1] < NYQUIST:
        raise FrontEndDataError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                                f"{BAND[0]:g} to {NYQUIST:g} Hz")
    if not has_point(frequency, BAND[1]):
        raise FrontEndDataError(f"{path}: no sweep point on {BAND[1]:g} Hz, the edge of the return loss band")
    if np.any(vectors["ctle_in"] == 0) or np.any(vectors["pad_current"] == 0):
        raise FrontEndDataError(f"{path}: zero input voltage or current")
    return frequency, vectors


def load(folder):
    return {code: read_code(code_file(folder, code)) for code in CODES}


def data_lines(path):
    """Line number and words of every line of a data file that has any."""
    path = Path(path)
    if not path.is_file():
        raise FrontEndDataError(f"{path}: no such data file")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if words:
            yield number, words


def read_operating(folder):
    """Read the operating-point file, one 'name value' pair a line."""
    path = operating_file(folder)
    values = {}
    for number, words in data_lines(path):
        try:
            if len(words) != 2:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise FrontEndDataError(f"{path}:{number}: not a 'name value' line") from None
    missing = [name for name in OPERATING if name not in values]
    if missing:
        raise FrontEndDataError(f"{path}: missing {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in OPERATING):
        raise FrontEndDataError(f"{path}: a value is not finite")
    return values


def read_noise(path):
    """Integrated output noise per boost code from 'noise CODE VOLTS' lines, volts rms."""
    values = {}
    for number, words in data_lines(path):
        try:
            if len(words) != 3 or words[0] != "noise":
                raise ValueError
            code, volts = int(words[1]), float(words[2])
        except ValueError:
            raise FrontEndDataError(f"{path}:{number}: not a 'noise CODE VOLTS' line") from None
        if code not in CODES or code in values or not 0 < volts < 0.1:
            raise FrontEndDataError(f"{path}:{number}: code {code} or noise {volts} V is out of range or repeated")
        values[code] = volts
    if not values:
        raise FrontEndDataError(f"{path}: no noise lines")
    return values


# MEASUREMENTS

def db(value):
    return 20 * np.log10(np.abs(value))


def db_at(frequency, transfer, target=NYQUIST):
    """Magnitude in dB at one frequency, linear in dB against log frequency between points."""
    return float(np.interp(math.log(target), np.log(frequency), db(transfer)))


def sdd11(voltage, current):
    """Differential reflection from the pad voltage (p minus n) and the current (p minus n, halved)."""
    impedance = np.asarray(voltage, complex) / np.asarray(current, complex)
    return skrf.network.z2s(impedance.reshape(-1, 1, 1), z0=REFERENCE).reshape(impedance.shape)


def has_point(frequency, target):
    return bool(np.any(np.abs(np.asarray(frequency) / target - 1) <= ON_POINT))


def worst_return_loss_db(frequency, voltage, current, band=BAND):
    """Highest 20log10|Sdd11| over the sweep points inside the band, which must include its upper edge."""
    frequency = np.asarray(frequency)
    if not has_point(frequency, band[1]):
        raise FrontEndDataError(f"no sweep point on {band[1]:g} Hz, the edge of the return loss band")
    reflection = sdd11(np.broadcast_to(voltage, frequency.shape), np.broadcast_to(current, frequency.shape))
    inside = (frequency >= band[0] * (1 - ON_POINT)) & (frequency <= band[1] * (1 + ON_POINT))
    return float(np.max(db(reflection[inside])))


def dc_gain_db(transfer):
    """Gain at the first sweep point, which lies far below the CTLE zero."""
    return float(db(transfer[0]))


def boost_db(frequency, transfer):
    return db_at(frequency, transfer) - dc_gain_db(transfer)


def ctle_transfer(vectors):
    return vectors["ctle_out"] / vectors["ctle_in"]


def summer_transfer(vectors):
    """From the pads to the even summer output, since the CTLE input is the pad voltage."""
    return vectors["summer_out"] / vectors["ctle_in"]


def figures(data):
    """Figure lines for signoff, in their fixed order."""
    return_loss = max(worst_return_loss_db(frequency, vectors["ctle_in"], vectors["pad_current"])
                      for frequency, vectors in data.values())
    boost = {code: boost_db(frequency, ctle_transfer(vectors)) for code, (frequency, vectors) in data.items()}
    rows = [("return_loss_db", return_loss),
            ("boost_top_db", boost[TOP_CODE]),
            ("boost_bottom_db", boost[BOTTOM_CODE])]
    rows += [(f"boost_code{code}_db", boost[code]) for code in CODES]
    rows += [("boost_step_min_db", min(boost[code + 1] - boost[code] for code in CODES[:-1]))]
    top_frequency, top_vectors = data[TOP_CODE]
    bottom_frequency, bottom_vectors = data[BOTTOM_CODE]
    rows += [("ctle_dc_gain_top_db", dc_gain_db(ctle_transfer(top_vectors))),
             ("ctle_dc_gain_bottom_db", dc_gain_db(ctle_transfer(bottom_vectors))),
             ("ctle_gain_6ghz_top_db", db_at(top_frequency, ctle_transfer(top_vectors))),
             ("ctle_gain_6ghz_bottom_db", db_at(bottom_frequency, ctle_transfer(bottom_vectors))),
             ("summer_dc_gain_top_db", dc_gain_db(summer_transfer(top_vectors))),
             ("summer_gain_6ghz_top_db", db_at(top_frequency, summer_transfer(top_vectors)))]
    return rows


def operating(values):
    return [("power_term_mw", 1e3 * values["power_term"]),
            ("power_ctle_mw", 1e3 * values["power_ctle"]),
            ("ctle_input_cm_v", values["input_cm"]),
            ("ctle_output_cm_v", values["output_cm"])]


def noise(values):
    """The largest rms noise of the codes that ran."""
    return [("noise_mv", 1e3 * max(values.values()))]


# SUMMER LINEAR RANGE
# The output must carry the main cursor and four sigma of path offset, the largest path sigma
# at the summer output in the offset run (45.1 mV at ff in the CI run of 451a6bd).

PATH_SIGMA = 45.1e-3
OFFSET_SIGMAS = 4
COMPRESSION_DB = 1.0
MIN_SWEEP = 0.3  # V each way


def read_summer_dc(path):
    """Differential input and output of the summer's DC sweep, rising input."""
    try:
        sweep, (output,) = measure.read_wrdata(path, 1)
    except measure.MeasurementError as error:
        raise FrontEndDataError(str(error)) from None
    if sweep[0] > -MIN_SWEEP or sweep[-1] < MIN_SWEEP or np.any(np.diff(sweep) <= 0):
        raise FrontEndDataError(f"{path}: the sweep must rise through -{MIN_SWEEP} to {MIN_SWEEP} V")
    return sweep, output


def linear_range(sweep, output, compression_db=COMPRESSION_DB):
    """Small-signal gain and the output swing, the lesser of the two sides, at which the large-signal
    gain has fallen by compression_db."""
    centre = int(np.argmin(np.abs(sweep)))
    if centre == 0 or centre == sweep.size - 1:
        raise FrontEndDataError("the sweep does not straddle zero")
    gain = (output[centre + 1] - output[centre - 1]) / (sweep[centre + 1] - sweep[centre - 1])
    if gain <= 0:
        raise FrontEndDataError(f"the summer's gain is {gain:.3g}, not positive; check the probe's polarity")
    rest = output[centre]
    limit = 10 ** (-compression_db / 20)
    swings = []
    for side in (slice(centre + 1, None), slice(centre - 1, None, -1)):
        x, y = sweep[side], output[side] - rest
        below = np.nonzero(y / (gain * x) < limit)[0]
        if below.size == 0:
            raise FrontEndDataError(f"the summer never compresses by {compression_db} dB within the sweep")
        swings.append(abs(y[below[0]]))
    return float(gain), float(min(swings))


def summer(path, main_cursor):
    gain, swing = linear_range(*read_summer_dc(path))
    need = main_cursor + OFFSET_SIGMAS * PATH_SIGMA
    return [("summer_gain", gain), ("summer_linear_mv", 1e3 * swing), ("summer_demand_mv", 1e3 * need),
            ("summer_headroom_mv", 1e3 * (swing - need))]


# COMMAND LINE

def summer_main(argv):
    if len(argv) != 3 or argv[1] != "--main-mv":
        print("usage: python -m model.frontend summer SUMMER_DC_FILE --main-mv MAIN_CURSOR", file=sys.stderr)
        return 2
    try:
        main_cursor = float(argv[2]) * 1e-3
        if not 0 < main_cursor < 1:
            raise ValueError
        rows = summer(argv[0], main_cursor)
    except ValueError:
        print(f"error: main cursor {argv[2]!r} is not a voltage in mV", file=sys.stderr)
        return 1
    except FrontEndDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.3f}" if name == "summer_gain" else f"{name} = {value:.2f}")
    return 0


def main(argv):
    if argv and argv[0] == "summer":
        return summer_main(argv[1:])
    commands = {"figures": (load, figures, 2), "operating": (read_operating, operating, 3),
                "noise": (read_noise, noise, 3)}
    if len(argv) != 2 or argv[0] not in commands:
        print("usage: python -m model.frontend figures|operating DATA_FOLDER, or noise NOISE_FILE", file=sys.stderr)
        return 2
    reader, measure, places = commands[argv[0]]
    try:
        rows = measure(reader(argv[1]))
    except FrontEndDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {round(value, places) + 0.0:.{places}f}")  # adding zero turns -0.00 into 0.00
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
