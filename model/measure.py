# ==============================================================================
# measure.py                       spike times, periods and the transfer line
# ==============================================================================
"""Measurements on bench waveforms: edges, periods, line fit and ratios."""

import os

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that cannot give the figure asked of it."""


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Read an ngspice wrdata file as time and value columns.

    wrdata repeats the time column before every vector, so a file of n vectors
    has 2n columns. Returns an array of shape (rows, 1 + n).
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasurementError(
                    f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
            rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal vectors of two or more points")
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, threshold):
    """Times at which value falls through threshold, linearly interpolated."""
    return rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def value_at(time, value, instant):
    """Value linearly interpolated at one instant inside the record."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:.4e} s is outside the record")
    return float(np.interp(instant, time, value))


def mean_period(edges, spikes=10):
    """Mean period over the last `spikes` periods of a list of edge times."""
    edges = np.asarray(edges, dtype=float)
    if spikes < 1:
        raise MeasurementError("at least one period is needed")
    if edges.size < spikes + 1:
        raise MeasurementError(f"{edges.size} edges, {spikes + 1} needed")
    period = (edges[-1] - edges[-1 - spikes]) / spikes
    if period <= 0:
        raise MeasurementError("edges are not increasing")
    return period


def count_between(edges, start, stop):
    """Edges in the half-open window [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


# ------------------------------------------------------------------------------
# Transfer line
# ------------------------------------------------------------------------------

def fit_line(currents, rates):
    """Least-squares line rate = slope * current + offset."""
    currents = np.asarray(currents, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if currents.shape != rates.shape or currents.size < 3:
        raise MeasurementError("a line needs three or more equal-length points")
    if np.ptp(currents) <= 0:
        raise MeasurementError("currents must differ")
    slope, offset = np.polyfit(currents, rates, 1)
    if slope <= 0:
        raise MeasurementError("rate does not rise with current")
    return slope, offset


def linearity_pct(currents, rates, full_scale_current):
    """Largest deviation from the fitted line, in % of the line at full scale."""
    slope, offset = fit_line(currents, rates)
    line = slope * np.asarray(currents, dtype=float) + offset
    full_scale_rate = slope * full_scale_current + offset
    return 100.0 * float(np.max(np.abs(np.asarray(rates) - line))) / full_scale_rate


def full_scale_current(currents, rates, full_scale_rate=1e6):
    """Current at which the fitted line reaches the full-scale rate."""
    slope, offset = fit_line(currents, rates)
    return (full_scale_rate - offset) / slope


def shift_pct(reference, values):
    """Largest absolute change from reference among values, in % of reference."""
    values = np.asarray(values, dtype=float)
    if reference <= 0 or values.size == 0:
        raise MeasurementError("a positive reference and one or more values are needed")
    return 100.0 * float(np.max(np.abs(values - reference))) / reference
