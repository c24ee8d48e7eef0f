# ==============================================================================
# noise.py                        noise per frame from .noise spectra
# ==============================================================================
"""Noise per frame of the spike count, estimated from .noise densities.

A frame of N spikes counts N·ΔV of swing. Noise that is new at every spike
adds in rms over the frame, sqrt(N)·σw/ΔV counts, and noise slower than a
frame moves every packet alike, N·σf/ΔV counts. σw is the density above the
frame rate integrated to the top of the run. σf is the density weighted by
a frame's average, sinc²(f T), from the lowest frequency of the record.
ngspice's devices are silent in transient, so every figure here is an
estimate from small-signal noise at one operating point.
"""

import numpy as np

from model import measure

BOLTZMANN = 1.380649e-23


def read_spectrum(path, columns=1):
    """Frequency and one or more densities (V/rtHz) from an ngspice wrdata file."""
    table = measure.read_table(path, columns)
    if np.any(table[:, 0] <= 0) or np.any(table[:, 1:] < 0):
        raise measure.MeasurementError(f"{path}: frequency or density not positive")
    if not np.all(np.max(table[:, 1:], axis=0) > 0):
        raise measure.MeasurementError(f"{path}: a spectrum is zero, so its output node makes no noise")
    return table


def _check(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasurementError("frequency and density must be equal vectors of two or more points")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("frequency must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasurementError("density must be finite and not negative")
    return frequency, density


def band_rms(frequency, density, low, high=np.inf):
    """rms of a density (V/rtHz) integrated from low to high, in V."""
    frequency, density = _check(frequency, density)
    if low < frequency[0] or low >= min(high, frequency[-1]):
        raise measure.MeasurementError(f"band from {low:g} Hz lies outside the spectrum")
    high = min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, points)))


def frame_rms(frequency, density, frame, low):
    """rms of a density averaged over a frame of length frame, from low up."""
    frequency, density = _check(frequency, density)
    if low < frequency[0]:
        raise measure.MeasurementError(f"{low:g} Hz lies below the spectrum")
    inside = frequency >= low
    points = np.concatenate(([low], frequency[inside & (frequency > low)]))
    power = np.interp(points, frequency, density ** 2) * frame_weight(points, frame)
    return float(np.sqrt(np.trapezoid(power, points)))


def frame_weight(frequency, frame):
    """sinc² of a frame's average, and its mean over each lobe above 1/T.

    The spectrum's grid is far coarser than the lobes at high frequency, so
    the lobes are replaced by their mean there.
    """
    cycles = np.asarray(frequency, dtype=float) * frame
    lobes = 1 / (2 * (np.pi * np.maximum(cycles, 1)) ** 2)
    return np.where(cycles < 1, np.sinc(cycles) ** 2, lobes)


def per_frame_lsb(white, flicker, spikes, swing):
    """White, flicker and total noise of a frame's count, in LSB rms."""
    if spikes <= 0 or swing <= 0:
        raise measure.MeasurementError("spikes and swing must be positive")
    white_lsb = np.sqrt(spikes) * white / swing
    flicker_lsb = spikes * flicker / swing
    return float(white_lsb), float(flicker_lsb), float(np.hypot(white_lsb, flicker_lsb))


def thermal_ratio(density, resistance, celsius):
    """A noise density against sqrt(4kTR)."""
    if resistance <= 0 or not np.isfinite(density):
        raise measure.MeasurementError("a positive resistance and a finite density are needed")
    return float(density / np.sqrt(4 * BOLTZMANN * (celsius + 273.15) * resistance))
