# ==============================================================================
# frames.py                          frame counts and overflow from spike times
# ==============================================================================
"""The counter's arithmetic, stated on spike and frame edge times.

A spike that falls exactly on a frame edge belongs to the frame that the edge
closes, which is the order that a Gray capture settles to when the spike
edge comes first. The counter itself may place such a spike on either side;
a logic bench must allow for that only where the edges coincide.
"""

import numpy as np

COUNT_BITS = 10
FULL_SCALE = (1 << COUNT_BITS) - 1


def frame_counts(spike_times, frame_edges, full_scale=FULL_SCALE):
    """Count and overflow of every frame between consecutive frame edges.

    Returns a list of (count, ovf) tuples, one a frame, with the count
    saturated at full scale and ovf set only above it.
    """
    spikes = np.sort(np.asarray(spike_times, dtype=float))
    edges = np.asarray(frame_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("at least two frame edges are needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("frame edges must rise")
    if spikes.size and not np.all(np.isfinite(spikes)):
        raise ValueError("spike times must be finite")

    closed = np.searchsorted(spikes, edges, side="right")
    frames = []
    for spikes_in_frame in np.diff(closed):
        count = int(spikes_in_frame)
        frames.append((min(count, full_scale), count > full_scale))
    return frames
