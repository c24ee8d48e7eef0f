# ==============================================================================
# supply_post.py                     spike-period shift under supply ripple
# ==============================================================================
"""Figures of the supply bench from its spike waveforms.

Each range has a clean run, supply_<range>_clean.txt, and ripple runs at
several start phases, supply_<range>_phase<k>.txt, each holding SPIKE and OUT.
The shift is the largest change of the mean of ten spike periods from the
clean run. The ripple on OUT is the peak-to-peak difference between a ripple
run and the clean run over the middle of the last period, each timed from its
own spike.
"""

import glob
import os
import re
import sys

import numpy as np

from model import measure, timepoints

RIPPLE_NAME = re.compile(r"supply_([lh])_phase(\d+)\.txt$")
PHASES = 8
WINDOW = (0.3, 0.7)


def read_run(path, vdd):
    """Mean period and OUT over the middle of the last period."""
    table = measure.read_table(path, 2)
    time, spike, out = table.T
    edges = measure.rising_edges(time, spike, vdd / 2)
    period = measure.mean_period(edges, spikes=10)
    offsets = np.linspace(WINDOW[0], WINDOW[1], 200) * period
    start = edges[-2]
    ramp = np.interp(start + offsets, time, out)
    return period, ramp


def figures(folder, vdd):
    result = {}
    for name in ("l", "h"):
        clean, clean_ramp = read_run(os.path.join(folder, f"supply_{name}_clean.txt"), vdd)
        paths = sorted(glob.glob(os.path.join(folder, f"supply_{name}_phase*.txt")))
        if len(paths) != PHASES or not all(RIPPLE_NAME.search(path) for path in paths):
            raise measure.MeasurementError(
                f"range {name}: {len(paths)} ripple runs, expected {PHASES}")
        runs = [read_run(path, vdd) for path in paths]
        result[f"shift_{name}_pct"] = measure.shift_pct(clean, [period for period, _ in runs])
        result[f"period_{name}_us"] = clean * 1e6
        result[f"ripple_out_{name}_mvpp"] = 1e3 * max(
            float(np.ptp(ramp - clean_ramp)) for _, ramp in runs)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder, vdd).items():
        print(f"{name} = {value:.6g}")
    print(f"timepoints = {timepoints.total(os.path.join(folder, 'run.log'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
