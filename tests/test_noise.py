# ==============================================================================
# test_noise.py                        noise per frame from .noise spectra
# ==============================================================================

import numpy as np
import pytest

from model import measure, noise

FREQUENCY = np.logspace(0, 9, 181)


def test_white_band_gives_density_times_root_bandwidth():
    density = np.full(FREQUENCY.size, 2e-6)
    assert noise.band_rms(FREQUENCY, density, 1e3, 1e6) == pytest.approx(2e-6 * np.sqrt(1e6 - 1e3), rel=1e-6)


def test_band_of_flicker_grows_with_log_of_span():
    density = 1e-6 / np.sqrt(FREQUENCY)
    # 1e-12 x ln(1e6 / 1e3), to the grid's accuracy
    assert noise.band_rms(FREQUENCY, density, 1e3, 1e6) ** 2 == pytest.approx(1e-12 * np.log(1e3), rel=0.01)


def test_frame_average_of_white_noise():
    density = np.full(FREQUENCY.size, 1e-6)
    # a frame's mean of white noise has variance S / (2 T) from 0 Hz
    frame = noise.frame_rms(FREQUENCY, density, 1e-3, 1.0)
    assert frame ** 2 == pytest.approx(1e-12 / 2e-3, rel=0.02)


def test_frame_average_ignores_noise_far_above_frame_rate():
    low = np.where(FREQUENCY < 100, 1e-6, 0.0)
    high = np.where(FREQUENCY > 1e6, 1e-6, 0.0)
    assert noise.frame_rms(FREQUENCY, high, 1e-3, 1.0) < 0.05 * noise.frame_rms(FREQUENCY, low, 1e-3, 1.0)


def test_per_frame_parts():
    white, flicker, total = noise.per_frame_lsb(2e-3, 40e-6, 1000, 0.4)
    assert white == pytest.approx(np.sqrt(1000) * 2e-3 / 0.4)
    assert flicker == pytest.approx(0.1)
    assert total == pytest.approx(np.hypot(white, flicker))


def test_thermal_ratio_of_a_resistor():
    density = np.sqrt(4 * noise.BOLTZMANN * 300.15 * 40e3)
    assert noise.thermal_ratio(density, 40e3, 27.0) == pytest.approx(1.0)
    assert noise.thermal_ratio(density / 2, 40e3, 27.0) == pytest.approx(0.5)


def test_negative_density_fails():
    density = np.full(FREQUENCY.size, 1e-6)
    density[5] = -1e-9
    with pytest.raises(measure.MeasurementError):
        noise.band_rms(FREQUENCY, density, 1e3)


def test_band_outside_spectrum_fails():
    with pytest.raises(measure.MeasurementError):
        noise.band_rms(FREQUENCY, np.ones(FREQUENCY.size), 1e10)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        noise.read_spectrum(str(tmp_path / "noise_out.txt"))


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise_out.txt"
    path.write_text("1.0 1e-6\n10.0 x\n")
    with pytest.raises(measure.MeasurementError):
        noise.read_spectrum(str(path))


def test_zero_spectrum_fails(tmp_path):
    path = tmp_path / "comparator_noise.txt"
    path.write_text("1.0 0.0 1.0 1e-9\n10.0 0.0 10.0 1e-9\n")
    with pytest.raises(measure.MeasurementError):
        noise.read_spectrum(str(path), 2)
