# ==============================================================================
# test_pixel_model.py                spike period and frame counts of the model
# ==============================================================================

import numpy as np
import pytest

from model import pixel


def ideal(**changes):
    values = dict(
        corner="case", cint={"l": 250e-15, "h": 2e-12}, swing={"l": 0.4, "h": 0.4},
        injection={"l": 0.0, "h": 0.0}, summing_node=0.0, cc_over_gm1=0.0,
        ramp_slopes=[1e4, 4e5], trip_shift=[0.0, 0.0],
        oneshot_to_iso=0.0, refire_period=0.0)
    values.update(changes)
    return pixel.Parameters(**values)


def test_full_scale_is_one_megahertz():
    assert pixel.period(100e-9, ideal(), "l") == pytest.approx(1e-6)
    assert pixel.period(800e-9, ideal(), "h") == pytest.approx(1e-6)


def test_dead_time_adds_to_period():
    parameters = ideal(trip_shift=[0.2e-3, 8e-3], oneshot_to_iso=5e-9,
                       cc_over_gm1=20e-9, summing_node=62.5e-15)
    # 0.4 V/us is the fast end: 8 mV / 0.4 V/us + 5 + 1.25 x 20 ns
    assert pixel.period(100e-9, parameters, "l") == pytest.approx(1e-6 + 50e-9)


def test_trip_point_counts_once():
    parameters = ideal(trip_shift=[0.0, 4e-3])
    fast = pixel.period(100e-9, parameters, "l")
    assert fast == pytest.approx(1e-6 + 4e-3 / 4e5)
    assert pixel.packet(100e-9, parameters, "l") == pytest.approx(100e-15)


def test_trip_point_between_and_beyond_slopes():
    parameters = ideal(trip_shift=[5e-3, 1e-3], ramp_slopes=[4e5, 1e4])
    assert pixel.trip_point(1e4, parameters) == pytest.approx(1e-3)
    assert pixel.trip_point(2.05e5, parameters) == pytest.approx(3e-3)
    assert pixel.trip_point(7.9e5, parameters) == pytest.approx(9e-3)
    # held below the slowest slope, so the delay grows as the static offset over S
    assert pixel.comparator_delay(2.5e3, parameters) == pytest.approx(400e-9)


def test_slow_trip_point_lengthens_slow_period():
    parameters = ideal(trip_shift=[2e-3, 2e-3])
    slow = pixel.period(2.5e-9, parameters, "l")
    assert slow == pytest.approx(250e-15 * 0.402 / 2.5e-9)


def test_injection_and_range():
    parameters = ideal(injection={"l": 1e-15, "h": -4e-15})
    assert pixel.period(100e-9, parameters, "l") == pytest.approx(1.01e-6)
    assert pixel.period(800e-9, parameters, "h") == pytest.approx(0.995e-6)


def test_one_slope_fails():
    with pytest.raises(ValueError):
        pixel.period(100e-9, ideal(ramp_slopes=[4e5], trip_shift=[1e-3]), "l")


def test_refire_period_bounds_rate():
    parameters = ideal(refire_period=0.8e-6)
    assert pixel.period(1e-6, parameters, "l") == pytest.approx(0.8e-6)
    assert pixel.period(50e-9, parameters, "l") == pytest.approx(2e-6)


def test_reversed_current_gives_no_spike():
    assert pixel.spike_times(-10e-9, ideal(), "l", 1e-3).size == 0


def test_residue_moves_first_spike():
    empty = pixel.spike_times(50e-9, ideal(), "l", 10e-6)
    half = pixel.spike_times(50e-9, ideal(), "l", 10e-6, charge=50e-15)
    assert empty[0] == pytest.approx(2e-6)
    assert half[0] == pytest.approx(1e-6)
    assert np.diff(half) == pytest.approx(np.full(half.size - 1, 2e-6))


def test_frame_of_half_scale():
    counts = pixel.frame_counts(50e-9, ideal(), "l", [0.0, 1e-3 + 1e-9])
    assert counts == [(500, False)]


def test_parameters_round_trip(tmp_path):
    parameters = ideal(oneshot_to_iso=3e-9)
    path = tmp_path / "parameters.json"
    parameters.save(path)
    assert pixel.Parameters.load(path) == parameters
