import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import lane, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Eye of a lane run at the summer outputs, folded on two UI around the sampling instant.")
    parser.add_argument("folder", help="the lane bench's run folder, holding lane.txt and lane.json")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    record_path = folder / "lane.json"
    if not record_path.is_file():
        sys.exit(f"plot_eye: {record_path} is missing; run the lane bench first")
    record = json.loads(record_path.read_text())
    time, columns = measure.read_wrdata(folder / "lane.txt", len(lane.LANE_VECTORS))
    wave = dict(zip(lane.LANE_VECTORS, columns))
    instant = record["instant"] * 1e-12
    ui = lane.UNIT_INTERVAL
    lead = record["lead"]
    last = lead + record["compared"]

    # Each half-rate path is drawn about its own eye centre at the sampling instant, because its
    # slicer is trimmed against its own path offset, which differs between the paths under mismatch.
    sent = measure.prbs7(record["bits"], lane.PRBS_STATES["victim"])
    figure, axis = plt.subplots(figsize=(6.0, 3.8))
    centres = {}
    for parity, plus, minus, colour in ((0, "sep", "sen", "tab:blue"), (1, "sop", "son", "tab:orange")):
        mine = np.arange(lead + parity, last, 2)
        samples = measure.sample_at(time, wave[plus] - wave[minus], instant + mine * ui)
        ones, zeros = samples[sent[mine] == 1], samples[sent[mine] == 0]
        centres[parity] = 1e3 * (ones.min() + zeros.max()) / 2
        difference = 1e3 * (wave[plus] - wave[minus]) - centres[parity]
        for bit in mine:
            centre = instant + bit * ui
            window = (time >= centre - ui) & (time <= centre + ui)
            axis.plot(1e12 * (time[window] - centre), difference[window], color=colour, linewidth=0.4, alpha=0.5)
    figures = record["figures"]
    axis.axvline(0.0, color="black", linewidth=0.6)
    axis.set_xlabel("time from the sampling instant (ps)")
    axis.set_ylabel("summer output about its eye centre (mV)")
    axis.set_title(arguments.title or f"eye height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI, "
                   f"{int(figures['bits_compared'])} bits, {int(figures['bit_errors'])} errors", fontsize=9)
    axis.plot([], [], color="tab:blue", label=f"even summer, even bits, less {centres[0]:.1f} mV")
    axis.plot([], [], color="tab:orange", label=f"odd summer, odd bits, less {centres[1]:.1f} mV")
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    # A 64-colour palette keeps the committed PNG small.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(arguments.output, optimize=True)


if __name__ == "__main__":
    main()
