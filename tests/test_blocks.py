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


def reset_table(start=0.351, after=0.353, vth=0.75, creep=0.0, gain=21.0):
    """OUT at 0.65 V, reset to start while RST is high, settles to after.

    creep is how far the summing node still has to go when ISO closes; it
    returns with 0.6 us and takes OUT gain times as far with it.
    """
    time = np.arange(0, 3e-6, STEP)
    rst = step(time, 0.4e-6, until=0.6e-6)
    iso = step(time, 0.39e-6, until=0.61e-6)
    late = time >= 0.605e-6
    decay = np.where(late, creep * np.exp(-(time - 0.605e-6) / 0.6e-6), 0.0)
    summing = np.full(time.size, 0.3501) + decay
    out = np.where(time < 0.4e-6, 0.65, np.where(late, after + gain * decay, start))
    threshold = np.where((time >= 0.38e-6) & (time < 0.44e-6), 0.45, vth)
    return np.column_stack([time, out, rst, iso, threshold, np.full(time.size, 0.35), summing])


def test_reset_levels():
    levels = blocks.reset_levels(reset_table(), VDD, 0.6e-6, 21.0)
    assert levels["start"] == pytest.approx(0.351)
    assert levels["after"] == pytest.approx(0.353)
    assert levels["threshold"] == pytest.approx(0.75)


def test_reset_level_takes_out_the_summing_node_still_settling():
    levels = blocks.reset_levels(reset_table(creep=0.3e-3), VDD, 0.6e-6, 21.0)
    assert levels["after"] == pytest.approx(0.353, abs=1e-6)
    assert levels["after_spread"] < 1e-6
    # a gain of half the right one leaves most of the creep in
    wrong = blocks.reset_levels(reset_table(creep=0.3e-3), VDD, 0.6e-6, 10.5)
    assert abs(wrong["after"] - 0.353) > 1e-3


def test_summing_node_moving_before_reset_fails():
    table = reset_table()
    table[:, 6] += np.where(table[:, 0] < 0.38e-6, 1e-3 * table[:, 0] / 0.38e-6, 1e-3)
    with pytest.raises(measure.MeasurementError):
        blocks.reset_levels(table, VDD, 0.6e-6, 21.0)


def test_reset_levels_keep_their_order():
    levels = blocks.reset_levels(reset_table(start=0.353, after=0.351), VDD, 0.6e-6, 21.0)
    assert levels["start"] > levels["after"]


def test_reset_read_past_record_fails():
    with pytest.raises(measure.MeasurementError):
        blocks.reset_levels(reset_table(), VDD, 5e-6, 21.0)


def test_two_resets_after_dip_fail():
    table = reset_table()
    table[:, 2] += step(table[:, 0], 2e-6, until=2.2e-6)
    with pytest.raises(measure.MeasurementError):
        blocks.reset_levels(table, VDD, 0.5e-6, 21.0)


def test_reset_before_dip_is_left_out():
    table = reset_table()
    table[:, 2] += step(table[:, 0], 0.05e-6, until=0.1e-6)
    table[:, 3] += step(table[:, 0], 0.04e-6, until=0.11e-6)
    assert blocks.reset_levels(table, VDD, 0.6e-6, 21.0)["after"] == pytest.approx(0.353)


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
