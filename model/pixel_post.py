# ==============================================================================
# pixel_post.py                      counter output against counted spikes
# ==============================================================================
"""Miscount of the pixel bench from its waveform file.

pixel_wave.txt holds SPIKE, FRAME and the counter's eleven outputs (count[0]
to count[9], then OVF) as levels of 0 and 1 V. A frame's count appears one
frame after its end, so the frame between edges k and k+1 is read back after
edge k+2.
"""

import os
import sys

import numpy as np

from model import measure, timepoints

COUNT_BITS = 10
READ_DELAY = 1e-6


def frame_counts(table, vdd):
    time = table[:, 0]
    spikes = measure.rising_edges(time, table[:, 1], vdd / 2)
    frames = measure.rising_edges(time, table[:, 2], vdd / 2)
    if frames.size < 3:
        raise measure.MeasurementError(f"{frames.size} frame edges, three or more needed")

    rows = []
    for start, stop, read in zip(frames, frames[1:], frames[2:]):
        index = np.searchsorted(time, read + READ_DELAY)
        if index >= time.size:
            raise measure.MeasurementError("waveform ends before a count is read")
        bits = table[index, 3:3 + COUNT_BITS + 1]
        if np.any((bits > 0.2) & (bits < 0.8)):
            raise measure.MeasurementError(f"count at {read:.3e} s is not a clean level")
        count = int(sum(1 << bit for bit in range(COUNT_BITS) if bits[bit] > 0.5))
        overflow = int(bits[COUNT_BITS] > 0.5)
        rows.append((start, stop, measure.count_between(spikes, start, stop), count, overflow))
    return rows


def figures(path, vdd):
    rows = frame_counts(measure.read_table(path, 2 + COUNT_BITS + 1), vdd)
    for start, _, spikes, _, _ in rows:
        if spikes == 0:
            raise measure.MeasurementError(f"the frame from {start:.3e} s has no spikes")
    result = {"miscount": sum(abs(count - spikes) for _, _, spikes, count, _ in rows)}
    result["frames"] = len(rows)
    for number, (_, _, spikes, count, overflow) in enumerate(rows, start=1):
        result[f"frame{number}_spikes"] = spikes
        result[f"frame{number}_count"] = count
        result[f"frame{number}_ovf"] = overflow
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(os.path.join(folder, "pixel_wave.txt"), vdd).items():
        print(f"{name} = {value}")
    print(f"timepoints = {timepoints.total(os.path.join(folder, 'run.log'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
