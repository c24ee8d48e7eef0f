# ==============================================================================
# plot_datasheet.py                  datasheet curves from records and values
# ==============================================================================
"""Plots of the datasheet, from the model's records and a sign-off values.csv."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RANGE_NAMES = {"l": "range L", "h": "range H"}


def read_rows(path):
    """Rows of a CSV file as dictionaries, comment lines skipped."""
    if not os.path.isfile(path):
        raise measure.MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise measure.MeasurementError(f"{path}: no rows")
    return rows


def figure_by_corner(values, row):
    """Value of one row of values.csv at each corner, as floats."""
    found = {}
    for entry in values:
        if entry["row"] == row and entry["where"] in CORNERS and entry["value"]:
            found[entry["where"]] = float(entry["value"])
    if not found:
        raise measure.MeasurementError(f"values.csv: no value of {row}")
    return found


# ------------------------------------------------------------------------------
# Transfer curve
# ------------------------------------------------------------------------------

def plot_transfer(records, transistor, range_name, path):
    """Model's rate and error from the line, with the transistor runs' rates."""
    rows = [row for row in records if row["range"] == range_name]
    if not rows:
        raise measure.MeasurementError(f"transfer record: no rows of range {range_name}")
    figure, (rate_axis, error_axis) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for corner in CORNERS:
        points = [row for row in rows if row["corner"] == corner]
        if not points:
            continue
        current = [float(row["current_na"]) for row in points]
        rate_axis.plot(current, [float(row["rate_mhz"]) for row in points],
                       color=COLOURS[corner], label=corner)
        error_axis.plot(current, [float(row["error_pct_fs"]) for row in points],
                        color=COLOURS[corner])
    full_scale = 100 if range_name == "l" else 800
    for corner in CORNERS:
        runs = [row for row in transistor
                if row["corner"] == corner and row["run"].startswith(range_name)]
        if not runs:
            continue
        current = [full_scale * float(row["run"][1:]) / 100 for row in runs]
        rate = [1e3 / float(row["transistor_ns"]) for row in runs]
        rate_axis.plot(current, rate, "o", color=COLOURS[corner], markersize=4,
                       label=f"{corner}, transistors")
    for axis in (rate_axis, error_axis):
        axis.axvspan(0.1 * full_scale, 0.9 * full_scale, color="0.93", zorder=0)
        axis.grid(alpha=0.3)
    error_axis.axhline(1.0, color="0.4", linestyle="--", linewidth=0.8)
    error_axis.axhline(-1.0, color="0.4", linestyle="--", linewidth=0.8)
    rate_axis.set_ylabel("spike rate (MHz)")
    error_axis.set_ylabel("error from line (% FS)")
    error_axis.set_xlabel("sensor current (nA)")
    rate_axis.legend(loc="upper left", fontsize=8)
    rate_axis.set_title(f"Transfer curve, {RANGE_NAMES[range_name]} (model, with the model bench's transistor runs)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Supply ripple and noise
# ------------------------------------------------------------------------------

def plot_bars(series, limit, ylabel, title, path, limit_label):
    """Bars a corner for each named series, with the limit as a line."""
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    width = 0.8 / len(series)
    for index, (name, by_corner) in enumerate(series.items()):
        positions = [number + (index - (len(series) - 1) / 2) * width
                     for number in range(len(CORNERS))]
        axis.bar(positions, [by_corner.get(corner, 0.0) for corner in CORNERS],
                 width=width, label=name)
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.9, label=limit_label)
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("records", help="folder of the model's records")
    parser.add_argument("output", help="folder of the plots")
    parser.add_argument("--run", required=True, help="name of the sign-off run")
    arguments = parser.parse_args()

    values = read_rows(arguments.values)
    transfer = read_rows(os.path.join(arguments.records, "transfer.csv"))
    transistor = read_rows(os.path.join(arguments.records, "transistor.csv"))
    os.makedirs(arguments.output, exist_ok=True)

    for range_name in ("l", "h"):
        plot_transfer(transfer, transistor, range_name,
                      os.path.join(arguments.output, f"transfer_{range_name}.png"))

    supply = {"range L": figure_by_corner(values, "supply_shift_l"),
              "range H": figure_by_corner(values, "supply_shift_h")}
    plot_bars(supply, 0.2, "period shift (%)",
              f"Spike period under 50 mVpp, 10 MHz on VDD\n({arguments.run})",
              os.path.join(arguments.output, "supply_shift.png"), "limit 0.2%")

    noise_rows = {row["corner"]: row for row in
                  read_rows(os.path.join(arguments.records, "noise.csv"))}
    noise = {label: {corner: float(row[column]) for corner, row in noise_rows.items()}
             for label, column in (("white, per spike", "white_lsb"),
                                   ("flicker, frame-averaged", "flicker_lsb"),
                                   ("total", "total_lsb"))}
    plot_bars(noise, 0.5, "LSB rms",
              "Noise per frame, range L at full scale (model, estimate from .noise)",
              os.path.join(arguments.output, "noise.png"), "limit 0.5 LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
