# ==============================================================================
# transfer_post.py                  linearity and full-scale ratio of the pixel
# ==============================================================================
"""Figures of the transfer bench from its spike waveforms.

The bench writes one file a run, transfer_<range>_<current in nA>.txt, holding
SPIKE, the summing node, OUT, RST and VREF. Each rate is 1/period over the
last ten spikes. The residues are read where the last RST pulse starts to
fall, and the virtual ground halfway between the last two spikes.
"""

import glob
import os
import re
import sys

from model import measure, timepoints

FULL_SCALE = {"l": 100e-9, "h": 800e-9}
RUN_NAME = re.compile(r"transfer_([lh])_(\d+)\.txt$")


COLUMNS = 5

# The residues are read where RST starts to fall, while the reset switches
# still conduct, so they are the settling error alone. The switches' own
# charge injection goes into the packet and shows in the full-scale ratio.
RESET_OPENING = 0.9


def read_run(path, vdd):
    """Rate, residues and virtual ground of one run."""
    table = measure.read_table(path, COLUMNS)
    time, spike, summing, out, reset, reference = table.T
    edges = measure.rising_edges(time, spike, vdd / 2)
    period = measure.mean_period(edges, spikes=10)
    reset_end = measure.falling_edges(time, reset, RESET_OPENING * vdd)
    if reset_end.size == 0:
        raise measure.MeasurementError(f"{path}: RST never falls")
    end = reset_end[-1]
    middle = 0.5 * (edges[-2] + edges[-1])
    return {
        "rate": 1.0 / period,
        "summing_residue": measure.value_at(time, summing - reference, end),
        "cint_residue": measure.value_at(time, out - summing, end),
        "virtual_ground": measure.value_at(time, summing - reference, middle),
    }


def rates_by_range(folder, vdd):
    runs = {"l": [], "h": []}
    for path in sorted(glob.glob(os.path.join(folder, "transfer_*.txt"))):
        match = RUN_NAME.search(path)
        if not match:
            raise measure.MeasurementError(f"{path}: name is not transfer_<range>_<nA>.txt")
        runs[match.group(1)].append((float(match.group(2)) * 1e-9, read_run(path, vdd)))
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
        rates = [run["rate"] for _, run in points]
        result[f"linearity_{name}_pct"] = measure.linearity_pct(
            currents, rates, FULL_SCALE[name])
        full_scale[name] = measure.full_scale_current(currents, rates)
        result[f"full_scale_{name}_na"] = full_scale[name] * 1e9

        current, middle = points[2]
        result[f"packet_{name}_fc"] = current / middle["rate"] * 1e15
        result[f"residue_summing_{name}_mv"] = middle["summing_residue"] * 1e3
        result[f"residue_cint_{name}_mv"] = middle["cint_residue"] * 1e3
        result[f"virtual_ground_shift_{name}_mv"] = (
            points[-1][1]["virtual_ground"] - points[0][1]["virtual_ground"]) * 1e3
    result["fs_ratio"] = full_scale["h"] / full_scale["l"]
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
