from pathlib import Path

import numpy as np

FREQUENCY = np.logspace(6, np.log10(30e9), 448)
ROLL_OFF = 15e9  # a Gaussian roll-off, which rings far less than a cut at the top of the sweep

# The tap-step run's lines for a tap that rises straight to 40 mV at code 32 and 75 mV at 63.
TAP_STEP = "".join(f"tap {code} {-weight:.6f} {weight:.6f}\n"
                   for code, weight in enumerate(np.interp(np.arange(64), [0, 32, 63], [0.0, 0.04, 0.075])))

SLICER_STEPS = """\
level 0 0.0
level 63 0.252
trim even -63 0.124
trim even 0 0.0
trim even 63 -0.124
trim odd -63 0.124
trim odd 0 0.0
trim odd 63 -0.124
trim error -63 0.128
trim error 0 0.004
trim error 63 -0.120
"""


def write_pair(path, summer, pads, frequency=FREQUENCY):
    """A lane AC file as the deck writes it: frequency, real and imaginary part, for each probe."""
    rows = [f"{f:.8e} {s.real:.8e} {s.imag:.8e} {f:.8e} {p.real:.8e} {p.imag:.8e}"
            for f, s, p in zip(frequency, summer, pads)]
    Path(path).write_text("\n".join(rows) + "\n")


def lane_folder(folder, gains=None, aggressor_pads=(0.0125, 0.0125), cal=0.05, frequency=FREQUENCY):
    """Flat front ends: the summer sees gain per volt of source at each code, the pads half a volt.

    Each aggressor puts its own share on the victim's pads, so at the summer it is twice the
    code's gain times that share. With cal closed the summer sees cal times the top code's signal.
    Every transfer rolls off alike, so the front end itself stays flat.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gains = gains or {}
    flat = np.exp(-(frequency / ROLL_OFF) ** 2).astype(complex)
    for code in range(16):
        write_pair(folder / f"lane_ac_victim_{code}.txt", gains.get(code, 0.25) * flat, 0.5 * flat, frequency)
    for number, share in enumerate(aggressor_pads, start=1):
        write_pair(folder / f"lane_ac_aggressor{number}.txt", 0.01 * flat, share * flat, frequency)
    write_pair(folder / "lane_ac_cal_15.txt", cal * gains.get(15, 0.25) * flat, 0.5 * cal * flat, frequency)
    (folder / "tap_step.txt").write_text(TAP_STEP)
    (folder / "slicer_steps.txt").write_text(SLICER_STEPS)
    return folder
