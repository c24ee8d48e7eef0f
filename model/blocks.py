# ==============================================================================
# blocks.py                     block figures from the model bench's waveforms
# ==============================================================================
"""Figures of the comparator, the one-shot, the reset and the spike train.

Each function takes a table as measure.read_table returns it and raises
MeasurementError where the waveform cannot give its figure.
"""

import numpy as np

from model import measure

# RST is read as it starts to fall, while the reset switches still conduct.
RESET_OPENING = 0.9


def mean_capacitance(levels, values):
    """Charge over swing of a capacitance known at several levels."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.size < 2:
        raise measure.MeasurementError("two or more levels with a value each are needed")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) <= 0) or np.any(values <= 0):
        raise measure.MeasurementError("levels must differ and capacitances be positive")
    return float(np.trapezoid(values, levels) / (levels[-1] - levels[0]))


def comparator_ramp(table, vdd):
    """Slope, trip point over VTH, delay and CMP to ISO of the first decision.

    Columns: INP, VTH, the comparator's output, ISO, RST. The slope is read
    over the 10 mV of INP below VTH, and the threshold where the ramp starts.
    """
    time, inp, vth, decision, iso, _ = table.T
    half = vdd / 2
    decisions = measure.rising_edges(time, decision, half)
    if decisions.size == 0:
        raise measure.MeasurementError("the comparator never decided")
    first = decisions[0]
    threshold = measure.value_at(time, vth, time[0])
    crossings = measure.rising_edges(time, inp, threshold)
    below = measure.rising_edges(time, inp, threshold - 10e-3)
    if crossings.size == 0 or below.size == 0 or crossings[0] > first:
        raise measure.MeasurementError("INP did not cross VTH before the decision")
    slope = 10e-3 / (crossings[0] - below[0])
    isolations = measure.rising_edges(time, iso, half)
    isolations = isolations[isolations >= first]
    if isolations.size == 0:
        raise measure.MeasurementError("ISO did not rise after the decision")
    return {
        "slope": slope,
        "trip": measure.value_at(time, inp, first) - threshold,
        "delay": first - crossings[0],
        "cmp_to_iso": isolations[0] - first,
    }


def refire_period(table, vdd):
    """Time between the first two RST pulses while the decision stays high."""
    time, decision, rst = table[:, 0], table[:, 3], table[:, 5]
    pulses = measure.rising_edges(time, rst, vdd / 2)
    if pulses.size < 2:
        raise measure.MeasurementError(f"{pulses.size} RST pulses, two needed")
    released = measure.falling_edges(time, decision, vdd / 2)
    released = released[released > pulses[0]]
    if released.size and released[0] < pulses[1]:
        raise measure.MeasurementError("the decision fell before the one-shot fired again")
    return float(pulses[1] - pulses[0])


def isolation_time(table, vdd):
    """ISO open time of the first pulse."""
    time, iso = table[:, 0], table[:, 4]
    opened = measure.rising_edges(time, iso, vdd / 2)
    closed = measure.falling_edges(time, iso, vdd / 2)
    if opened.size == 0 or not np.any(closed > opened[0]):
        raise measure.MeasurementError("ISO never opened and closed")
    return float(closed[closed > opened[0]][0] - opened[0])


def reset_levels(table, vdd, wait, gain):
    """VTH, OUT where RST opens, and the level OUT settles to after the reset.

    Columns: OUT, RST, ISO, VTH, VREF and the summing node. The run holds
    one reset after the dip of VTH and no sensor current. Once ISO has closed, the summing node
    and the sensor's capacitance return to the OTA's balance with the
    integrating loop's time constant, and each volt that they have still to
    go moves OUT by gain, (Cint + Cn + Cs)/Cint. OUT less gain times the
    summing node's distance from its level before the reset is therefore the
    settled level, read here at a third, two thirds and the whole of wait
    after ISO closes and averaged. The summing node's level before the reset
    is read 10 ns before VTH dips to fire the comparator, and must have
    moved by less than 20 uV over the 100 ns before.
    """
    time, out, rst, iso, vth, _, summing = table.T
    dips = measure.falling_edges(time, vth, 0.6)
    if dips.size != 1 or dips[0] < 110e-9:
        raise measure.MeasurementError(f"{dips.size} dips of VTH below 0.6 V, one after 110 ns expected")
    threshold = measure.value_at(time, vth, dips[0] - 10e-9)

    def after_dip(edges):
        return edges[edges > dips[0]]

    opened = after_dip(measure.falling_edges(time, rst, RESET_OPENING * vdd))
    isolated = after_dip(measure.rising_edges(time, iso, vdd / 2))
    closed = after_dip(measure.falling_edges(time, iso, vdd / 2))
    if opened.size != 1 or closed.size != 1 or isolated.size != 1:
        raise measure.MeasurementError(
            f"{opened.size} RST and {closed.size} ISO falling edges after the dip, one of each expected")
    if not isolated[0] < opened[0] < closed[0]:
        raise measure.MeasurementError("ISO did not open before RST and close after it")
    balance = measure.value_at(time, summing, dips[0] - 10e-9)
    if abs(balance - measure.value_at(time, summing, dips[0] - 110e-9)) > 20e-6:
        raise measure.MeasurementError("the summing node was still moving before the reset")
    settled = [measure.value_at(time, out, closed[0] + wait * part / 3)
               - gain * (measure.value_at(time, summing, closed[0] + wait * part / 3) - balance)
               for part in (1, 2, 3)]
    return {
        "threshold": threshold,
        "start": measure.value_at(time, out, opened[0]),
        "after": float(np.mean(settled)),
        "after_spread": float(np.ptp(settled)),
    }


def spike_period(table, vdd, first, count):
    """Mean period from spike number first (from 1) over count periods.

    Column: SPIKE.
    """
    if first < 1 or count < 1:
        raise measure.MeasurementError("first spike and count start at 1")
    edges = measure.rising_edges(table[:, 0], table[:, 1], vdd / 2)
    if edges.size < first + count:
        raise measure.MeasurementError(f"{edges.size} spikes, {first + count} needed")
    return float((edges[first - 1 + count] - edges[first - 1]) / count)
