# ==============================================================================
# pixel.py                          spike period and frame counts of the pixel
# ==============================================================================
"""Spike period of the pixel, T(I) = Q / I + td(I), and what follows from it.

Each spike removes the charge Cint·ΔV_eff + q_inj from the integrator, where
ΔV_eff is the swing from the level that OUT starts from after a reset to
VTH, and q_inj is the net charge that the switch edges and the summing
node's residue add to a packet. Charge integrated during the dead time td
is removed with it. td holds the comparator's delay under the ramp, the
one-shot's delay to ISO and the OTA's ramp tracking (1 + Cn/Cint)·Cc/gm1.
Above full scale the period cannot fall below the one-shot's re-fire period.

The comparator's trip point under a ramp and its delay from the VTH crossing
are one quantity, since the ramp carries OUT past VTH during the delay. The
trip point is stated at each measured slope and enters the period once, as
the delay trip/S.
"""

import json
from dataclasses import asdict, dataclass, field

import numpy as np

from model import frames

RANGES = ("l", "h")
FULL_SCALE = {"l": 100e-9, "h": 800e-9}


@dataclass
class Parameters:
    """Block figures of one corner, each from a block simulation."""

    corner: str
    cint: dict                      # F, each range, with what lies across it
    swing: dict                     # V, start level after reset to VTH, each range
    injection: dict                 # C, net charge a spike, each range
    summing_node: float             # F, Cn
    cc_over_gm1: float              # s, OTA ramp tracking
    ramp_slopes: list               # V/s, where the comparator was measured
    trip_shift: list                # V, INP over VTH at CMP, at those slopes
    oneshot_to_iso: float           # s, CMP to ISO open
    refire_period: float            # s, pulse and hold-off, TRIG held high
    extra: dict = field(default_factory=dict)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=2, sort_keys=True)
            handle.write("\n")

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(**json.load(handle))


# ------------------------------------------------------------------------------
# Spike period
# ------------------------------------------------------------------------------

def ramp_slope(current, parameters, range_name):
    return current / parameters.cint[range_name]


def trip_point(slope, parameters):
    """Comparator's trip point over VTH under a ramp.

    Linear in the slope through the measured points and beyond the fastest,
    and held below the slowest, where the static offset is left.
    """
    slopes = np.asarray(parameters.ramp_slopes, dtype=float)
    trips = np.asarray(parameters.trip_shift, dtype=float)
    if slopes.size < 2 or slopes.shape != trips.shape:
        raise ValueError("two or more slopes with a trip point each are needed")
    order = np.argsort(slopes)
    slopes, trips = slopes[order], trips[order]
    if slope <= slopes[0]:
        return float(trips[0])
    if slope >= slopes[-1]:
        gain = (trips[-1] - trips[-2]) / (slopes[-1] - slopes[-2])
        return float(trips[-1] + gain * (slope - slopes[-1]))
    return float(np.interp(slope, slopes, trips))


def comparator_delay(slope, parameters):
    """VTH crossing to CMP under a ramp."""
    return trip_point(slope, parameters) / slope


def packet(current, parameters, range_name):
    """Charge removed by one spike, dead time excluded."""
    cint = parameters.cint[range_name]
    return cint * parameters.swing[range_name] + parameters.injection[range_name]


def dead_time(current, parameters, range_name):
    cint = parameters.cint[range_name]
    slope = ramp_slope(current, parameters, range_name)
    tracking = (1.0 + parameters.summing_node / cint) * parameters.cc_over_gm1
    return comparator_delay(slope, parameters) + parameters.oneshot_to_iso + tracking


def period(current, parameters, range_name):
    """Spike period at a constant sensor current, in seconds."""
    if current <= 0:
        return np.inf
    natural = packet(current, parameters, range_name) / current
    natural += dead_time(current, parameters, range_name)
    return max(natural, parameters.refire_period)


# ------------------------------------------------------------------------------
# Spike trains and frames
# ------------------------------------------------------------------------------

def spike_times(current, parameters, range_name, stop, start=0.0, charge=0.0):
    """Spike times from start to stop at a constant current.

    charge is what the integrator already holds at start, so a train can
    continue across a frame edge with its residue.
    """
    spike_period = period(current, parameters, range_name)
    if not np.isfinite(spike_period):
        return np.empty(0)
    held = min(max(charge, 0.0), packet(current, parameters, range_name))
    first = start + spike_period - held / current
    if first > stop:
        return np.empty(0)
    count = int(np.floor((stop - first) / spike_period)) + 1
    return first + spike_period * np.arange(count)


def frame_counts(current, parameters, range_name, frame_edges, charge=0.0):
    """Count and overflow of each frame at a constant current."""
    spikes = spike_times(current, parameters, range_name, frame_edges[-1],
                         start=frame_edges[0], charge=charge)
    return frames.frame_counts(spikes, frame_edges)
