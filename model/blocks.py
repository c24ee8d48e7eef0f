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


def reset_charge(table, vdd, cint, summing_node, sensor, wait):
    """Charge that one reset moves onto the integrator, from a ramp through VTH.

    Columns: OUT, RST, ISO, the comparator's decision, the summing node, the
    sensor node and the cut of the sensor current. The current is cut at the
    second decision, before ISO opens. From then on the charge held by the
    sensor's capacitance, Cn and Cint together changes only through the
    reset, so the charge before the cut less the charge after ISO closes is
    what the reset removed, whatever the sensor node still has to settle.
    It is read at a third, two thirds and the whole of wait after ISO
    closes and averaged.
    """
    time, out, rst, iso, decision, summing, sensor_node, cut = table.T
    cuts = measure.rising_edges(time, cut, 0.5)
    if cuts.size != 1:
        raise measure.MeasurementError(f"{cuts.size} cuts of the sensor current, one expected")
    decisions = measure.rising_edges(time, decision, vdd / 2)
    pulses = measure.rising_edges(time, rst, vdd / 2)
    if np.count_nonzero(pulses < cuts[0]) != 1:
        raise measure.MeasurementError("the cut must follow exactly one reset")
    decisions = decisions[(decisions > pulses[0]) & (decisions <= cuts[0])]
    if decisions.size != 1 or cuts[0] - decisions[0] > 2e-9:
        raise measure.MeasurementError("the cut did not follow the second decision within 2 ns")

    def after_cut(edges):
        return edges[edges > cuts[0]]

    isolated = after_cut(measure.rising_edges(time, iso, vdd / 2))
    opened = after_cut(measure.falling_edges(time, rst, RESET_OPENING * vdd))
    closed = after_cut(measure.falling_edges(time, iso, vdd / 2))
    if isolated.size != 1 or opened.size != 1 or closed.size != 1:
        raise measure.MeasurementError("one reset, with ISO open around it, expected after the cut")
    if not isolated[0] < opened[0] < closed[0]:
        raise measure.MeasurementError("ISO did not open before RST and close after it")
    if closed[0] + wait > time[-1]:
        raise measure.MeasurementError("the record ends before the charge is read")

    def held(instant):
        at = {name: measure.value_at(time, wave, instant)
              for name, wave in (("out", out), ("summing", summing), ("sensor", sensor_node))}
        return (sensor * at["sensor"] + summing_node * at["summing"]
                + cint * (at["summing"] - at["out"]))

    before = held(cuts[0])
    removed = [held(closed[0] + wait * part / 3) - before for part in (1, 2, 3)]
    return {
        "decision": float(decisions[0]),
        "trip_level": measure.value_at(time, out, cuts[0]),
        "start": measure.value_at(time, out, opened[0]),
        "charge": float(np.mean(removed)),
        "charge_spread": float(np.ptp(removed)),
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
