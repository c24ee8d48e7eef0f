# ==============================================================================
# plot_frame.py                      integrator ramp and spikes of a frame run
# ==============================================================================
"""Plot OUT and SPIKE over a short window of a pixel waveform."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", help="OUT and SPIKE as written by wrdata")
    parser.add_argument("image")
    parser.add_argument("--start", type=float, default=100e-6)
    parser.add_argument("--length", type=float, default=12e-6)
    parser.add_argument("--title", default="Range L at 50 nA, tt, schematic (frame bench)")
    arguments = parser.parse_args()

    table = measure.read_table(arguments.wave, 2)
    window = (table[:, 0] >= arguments.start) & (
        table[:, 0] <= arguments.start + arguments.length)
    if window.sum() < 10:
        raise measure.MeasurementError("the window holds no waveform")
    time = (table[window, 0] - arguments.start) * 1e6

    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    axes[0].plot(time, table[window, 1], color="tab:blue")
    axes[0].axhline(0.75, color="grey", linestyle=":", linewidth=0.8)
    axes[0].axhline(0.35, color="grey", linestyle=":", linewidth=0.8)
    axes[0].set_ylabel("OUT (V)")
    axes[1].plot(time, table[window, 2], color="tab:red")
    axes[1].set_ylabel("SPIKE (V)")
    axes[1].set_xlabel(f"time from {arguments.start * 1e6:.0f} us (us)")
    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.image, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
