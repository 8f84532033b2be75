#!/usr/bin/env python3
import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402


def plot(data, output):
    frequency = data.frequency / 1e9
    curves = [
        ("victim S21dd", channel.through(data), "-", "tab:blue"),
        ("FEXT aggressor 1", channel.crosstalk(data, 1), "-", "tab:red"),
        ("FEXT aggressor 2", channel.crosstalk(data, 2), "--", "tab:orange"),
    ]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, transfer, style, color in curves:
        level = channel.db_at(data.frequency, transfer)
        axes.plot(frequency, channel.db(transfer), style, color=color, linewidth=1.4,
                  label=f"{label} ({level:.2f} dB at 6 GHz)")
        axes.plot([channel.NYQUIST / 1e9], [level], "o", color=color, markersize=5)
    axes.axvline(channel.NYQUIST / 1e9, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 20)
    axes.set_ylim(-80, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's through and crosstalk paths.")
    parser.add_argument("folder", nargs="?", help="folder of a channel_ac.sp run; the deck is run if omitted")
    parser.add_argument("--output", default=str(ROOT / "doc" / "channel.png"))
    arguments = parser.parse_args()
    try:
        if arguments.folder:
            data = channel.load_ac(arguments.folder)
        else:
            with tempfile.TemporaryDirectory() as folder:
                data = channel.load_ac(channel.run_deck("channel_ac", folder, ROOT))
    except (channel.ChannelDataError, channel.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    plot(data, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
