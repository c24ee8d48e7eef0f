# ==============================================================================
# transfer_post.py                  linearity and full-scale ratio of the pixel
# ==============================================================================
"""Figures of the transfer bench from its spike waveforms.

The bench writes one file a run, transfer_<range>_<current in nA>.txt, holding
the SPIKE waveform. Each rate is 1/period over the last ten spikes.
"""

import glob
import os
import re
import sys

from model import measure

FULL_SCALE = {"l": 100e-9, "h": 800e-9}
RUN_NAME = re.compile(r"transfer_([lh])_(\d+)\.txt$")


def rates_by_range(folder, vdd):
    runs = {"l": [], "h": []}
    for path in sorted(glob.glob(os.path.join(folder, "transfer_*.txt"))):
        match = RUN_NAME.search(path)
        if not match:
            raise measure.MeasurementError(f"{path}: name is not transfer_<range>_<nA>.txt")
        table = measure.read_table(path, 1)
        edges = measure.rising_edges(table[:, 0], table[:, 1], vdd / 2)
        period = measure.mean_period(edges, spikes=10)
        runs[match.group(1)].append((float(match.group(2)) * 1e-9, 1.0 / period))
    for name, points in runs.items():
        if len(points) != 5:
            raise measure.MeasurementError(f"range {name}: {len(points)} runs, expected 5")
        points.sort()
    return runs


def figures(folder, vdd):
    runs = rates_by_range(folder, vdd)
    result = {}
    full_scale = {}
    for name, points in runs.items():
        currents = [current for current, _ in points]
        rates = [rate for _, rate in points]
        result[f"linearity_{name}_pct"] = measure.linearity_pct(
            currents, rates, FULL_SCALE[name])
        full_scale[name] = measure.full_scale_current(currents, rates)
        result[f"full_scale_{name}_na"] = full_scale[name] * 1e9
    result["fs_ratio"] = full_scale["h"] / full_scale["l"]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
