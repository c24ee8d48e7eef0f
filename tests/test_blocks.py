# ==============================================================================
# test_blocks.py                block figures from the model bench's waveforms
# ==============================================================================

import numpy as np
import pytest

from model import blocks, measure

VDD = 1.2
STEP = 0.1e-9


def step(time, at, high=VDD, until=np.inf):
    return np.where((time >= at) & (time < until), high, 0.0)


def comparator_table(slope=0.4e6, delay=16e-9, iso_delay=2e-9, refire=380e-9, vth=0.75,
                     cross=1e-6, stop=2e-6):
    """INP ramps through VTH at cross; CMP follows after delay, RST fires twice."""
    time = np.arange(0, stop, STEP)
    inp = np.minimum(vth + slope * (time - cross), vth + 0.02)
    fire = cross + delay
    decision = step(time, fire)
    iso = step(time, fire + iso_delay, until=fire + 200e-9)
    rst = (step(time, fire + 10e-9, until=fire + 190e-9)
           + step(time, fire + 10e-9 + refire, until=fire + 190e-9 + refire))
    return np.column_stack([time, inp, np.full(time.size, vth), decision, iso, rst])


def test_comparator_ramp_figures():
    figures = blocks.comparator_ramp(comparator_table(), VDD)
    assert figures["slope"] == pytest.approx(0.4e6, rel=1e-3)
    assert figures["delay"] == pytest.approx(16e-9, abs=0.2e-9)
    assert figures["trip"] == pytest.approx(6.4e-3, abs=0.1e-3)
    assert figures["cmp_to_iso"] == pytest.approx(2e-9, abs=0.2e-9)


def test_slow_ramp_trip_point():
    figures = blocks.comparator_ramp(comparator_table(slope=1e4, delay=40e-9, cross=3e-6, stop=4e-6), VDD)
    assert figures["slope"] == pytest.approx(1e4, rel=1e-3)
    assert figures["trip"] == pytest.approx(0.4e-3, abs=0.01e-3)


def test_refire_period():
    assert blocks.refire_period(comparator_table(), VDD) == pytest.approx(380e-9, abs=0.2e-9)


def test_one_pulse_gives_no_refire_period():
    table = comparator_table(refire=5e-6)
    with pytest.raises(measure.MeasurementError):
        blocks.refire_period(table, VDD)


def test_isolation_time():
    assert blocks.isolation_time(comparator_table(), VDD) == pytest.approx(198e-9, abs=0.2e-9)


def test_no_decision_fails():
    table = comparator_table()
    table[:, 3] = 0.0
    with pytest.raises(measure.MeasurementError):
        blocks.comparator_ramp(table, VDD)


def test_decision_before_crossing_fails():
    table = comparator_table(delay=-50e-9)
    with pytest.raises(measure.MeasurementError):
        blocks.comparator_ramp(table, VDD)


CINT = 250e-15
CN = 67e-15
CS = 5e-12
GAIN = (CS + CN + CINT) / CINT


def reset_table(cut=2.0003e-6, after=0.3475, balance=0.35, lag=9.5e-3, stop=3.5e-6):
    """Two ramps through VTH, the current cut at the second decision.

    After ISO closes the summing and sensor nodes return from 10 mV below
    the balance, and OUT follows with the gain of the sensor's capacitance.
    """
    time = np.arange(0, stop, STEP)
    decision = step(time, 1e-6, until=1.05e-6) + step(time, 2e-6, until=2.05e-6)
    iso = step(time, 1.0016e-6, until=1.22e-6) + step(time, 2.0016e-6, until=2.22e-6)
    rst = step(time, 1.005e-6, until=1.2e-6) + step(time, 2.005e-6, until=2.2e-6)
    cut_wave = np.where(time >= cut, 1.0, 0.0)
    ramp = balance - lag
    closed = time >= 2.22e-6
    settle = -10e-3 * np.exp(-(time - 2.22e-6) / 0.6e-6)
    summing = np.where(closed, balance + settle, ramp)
    sensor_node = np.where(closed, balance + settle, ramp - 0.2e-3)
    out = np.where(time < 2.005e-6, 0.756, np.where(closed, after + GAIN * settle, 0.3495))
    return np.column_stack([time, out, rst, iso, decision, summing, sensor_node, cut_wave])


def expected_charge(after=0.3475, balance=0.35, lag=9.5e-3):
    ramp = balance - lag
    before = CS * (ramp - 0.2e-3) + CN * ramp + CINT * (ramp - 0.756)
    return (CS + CN + CINT) * balance - CINT * after - before


def test_reset_charge():
    found = blocks.reset_charge(reset_table(), VDD, CINT, CN, CS, 0.6e-6)
    assert found["charge"] == pytest.approx(expected_charge(), rel=1e-4)
    assert found["charge_spread"] < 1e-18
    assert found["trip_level"] == pytest.approx(0.756)
    assert found["start"] == pytest.approx(0.3495)
    assert found["decision"] == pytest.approx(2e-6, abs=2 * STEP)


def test_reset_charge_follows_the_level_after():
    low = blocks.reset_charge(reset_table(after=0.3455), VDD, CINT, CN, CS, 0.6e-6)["charge"]
    high = blocks.reset_charge(reset_table(after=0.3495), VDD, CINT, CN, CS, 0.6e-6)["charge"]
    assert low - high == pytest.approx(CINT * 4e-3, rel=1e-3)


def test_reset_charge_needs_the_sensor_capacitance():
    # half the sensor's capacitance leaves most of its return in the charge
    found = blocks.reset_charge(reset_table(), VDD, CINT, CN, CS / 2, 0.6e-6)
    assert abs(found["charge"] - expected_charge()) > 10e-15
    assert found["charge_spread"] > 1e-15


def test_cut_at_first_decision_fails():
    with pytest.raises(measure.MeasurementError):
        blocks.reset_charge(reset_table(cut=1.0003e-6), VDD, CINT, CN, CS, 0.6e-6)


def test_late_cut_fails():
    with pytest.raises(measure.MeasurementError):
        blocks.reset_charge(reset_table(cut=2.004e-6), VDD, CINT, CN, CS, 0.6e-6)


def test_missing_cut_fails():
    with pytest.raises(measure.MeasurementError):
        blocks.reset_charge(reset_table(cut=9e-6), VDD, CINT, CN, CS, 0.6e-6)


def test_reset_charge_read_past_record_fails():
    with pytest.raises(measure.MeasurementError):
        blocks.reset_charge(reset_table(stop=2.6e-6), VDD, CINT, CN, CS, 0.6e-6)


def spike_table(edges):
    time = np.arange(0, 20e-6, 1e-9)
    spike = sum(step(time, edge, until=edge + 50e-9) for edge in edges)
    return np.column_stack([time, spike])


def test_spike_period_skips_settling():
    edges = [2e-6, 3e-6, 4.2e-6, 5.4e-6, 6.6e-6]
    assert blocks.spike_period(spike_table(edges), VDD, 2, 2) == pytest.approx(1.2e-6, abs=2e-9)
    assert blocks.spike_period(spike_table(edges), VDD, 1, 1) == pytest.approx(1.0e-6, abs=2e-9)


def test_too_few_spikes_fail():
    with pytest.raises(measure.MeasurementError):
        blocks.spike_period(spike_table([2e-6, 3e-6]), VDD, 2, 2)


def test_mean_capacitance():
    assert blocks.mean_capacitance([0.75, 0.35, 0.55], [2e-13, 2e-13, 3e-13]) == pytest.approx(2.5e-13)


def test_negative_capacitance_fails():
    with pytest.raises(measure.MeasurementError):
        blocks.mean_capacitance([0.35, 0.75], [2e-13, -1e-15])
