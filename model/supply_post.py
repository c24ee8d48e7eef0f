# ==============================================================================
# supply_post.py                     spike-period shift under supply ripple
# ==============================================================================
"""Figures of the supply bench from its spike waveforms.

Each range has a clean run, supply_<range>_clean.txt, and ripple runs at
several start phases, supply_<range>_phase<k>.txt. The shift is the largest
change of the mean of ten spike periods from the clean run.
"""

import glob
import os
import re
import sys

from model import measure

RIPPLE_NAME = re.compile(r"supply_([lh])_phase(\d+)\.txt$")
PHASES = 8


def mean_period(path, vdd):
    table = measure.read_table(path, 1)
    edges = measure.rising_edges(table[:, 0], table[:, 1], vdd / 2)
    return measure.mean_period(edges, spikes=10)


def figures(folder, vdd):
    result = {}
    for name in ("l", "h"):
        clean = mean_period(os.path.join(folder, f"supply_{name}_clean.txt"), vdd)
        paths = sorted(glob.glob(os.path.join(folder, f"supply_{name}_phase*.txt")))
        if len(paths) != PHASES or not all(RIPPLE_NAME.search(path) for path in paths):
            raise measure.MeasurementError(
                f"range {name}: {len(paths)} ripple runs, expected {PHASES}")
        ripple = [mean_period(path, vdd) for path in paths]
        result[f"shift_{name}_pct"] = measure.shift_pct(clean, ripple)
        result[f"period_{name}_us"] = clean * 1e6
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
