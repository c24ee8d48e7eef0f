# ==============================================================================
# test_measure.py                        edges, periods and the transfer line
# ==============================================================================

import numpy as np
import pytest

from model import measure


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def square_wave(period, count, step=1e-9, high=1.2):
    time = np.arange(0, period * count, step)
    value = np.where((time % period) < period / 4, high, 0.0)
    return time, value


def test_edges_of_a_square_wave_are_its_period_apart():
    time, value = square_wave(1e-6, 12)
    edges = measure.rising_edges(time, value, 0.6)
    assert len(edges) == 11
    assert measure.mean_period(edges) == pytest.approx(1e-6, rel=1e-6)


def test_rising_edge_is_interpolated_not_the_falling_one():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    edges = measure.rising_edges(time, value, 0.25)
    assert edges == pytest.approx([0.25])


def test_mean_period_takes_the_last_spikes():
    edges = [0.0, 5.0, 6.0, 7.0]
    assert measure.mean_period(edges, spikes=2) == pytest.approx(1.0)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasurementError):
        measure.mean_period([0.0, 1.0, 2.0], spikes=10)


def test_count_between_is_half_open():
    edges = [1.0, 2.0, 3.0]
    assert measure.count_between(edges, 1.0, 3.0) == 2


# ------------------------------------------------------------------------------
# Transfer line
# ------------------------------------------------------------------------------

CURRENTS = np.array([10e-9, 30e-9, 50e-9, 70e-9, 90e-9])


def test_a_straight_line_has_no_deviation_and_its_full_scale():
    rates = CURRENTS / (250e-15 * 0.4)
    assert measure.linearity_pct(CURRENTS, rates, 100e-9) == pytest.approx(0, abs=1e-9)
    assert measure.full_scale_current(CURRENTS, rates) == pytest.approx(100e-9, rel=1e-9)


def test_one_point_off_by_one_percent_of_full_scale():
    rates = CURRENTS / (250e-15 * 0.4)
    bent = rates.copy()
    bent[2] += 0.01e6
    # the fit absorbs a fifth of the step and lifts its full-scale value
    expected = 100 * 0.008e6 / 1.002e6
    assert measure.linearity_pct(CURRENTS, bent, 100e-9) == pytest.approx(expected, rel=1e-6)


def test_dead_time_bends_the_line_by_the_known_amount():
    dead_time = 15e-9
    rates = CURRENTS / (250e-15 * 0.4 + CURRENTS * dead_time)
    value = measure.linearity_pct(CURRENTS, rates, 100e-9)
    # the budget's 0.08 * td * f_FS, within the accuracy of that estimate
    assert 0.08 * dead_time * 1e6 * 100 == pytest.approx(value, rel=0.25)


def test_full_scale_ratio_of_two_ranges():
    low = CURRENTS / (250e-15 * 0.4)
    high = 8 * CURRENTS / (2e-12 * 0.4)
    ratio = (measure.full_scale_current(8 * CURRENTS, high)
             / measure.full_scale_current(CURRENTS, low))
    assert ratio == pytest.approx(8.0, rel=1e-9)


def test_falling_rate_fails():
    with pytest.raises(measure.MeasurementError):
        measure.fit_line(CURRENTS, -CURRENTS)


def test_shift_picks_the_largest_in_either_order():
    assert measure.shift_pct(100.0, [100.1, 99.7]) == pytest.approx(0.3)
    assert measure.shift_pct(100.0, [99.7, 100.1]) == pytest.approx(0.3)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_table_reads_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    table = measure.read_table(str(path), 2)
    assert table.tolist() == [[0, 1, 2], [1e-9, 3, 4]]


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(str(tmp_path / "absent.txt"), 1)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1\n 1e-9 nan-ish\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(str(path), 1)


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(str(path), 2)


def test_falling_edge_is_not_the_rising_one():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.falling_edges(time, value, 0.25) == pytest.approx([2.75])


def test_value_outside_the_record_fails():
    with pytest.raises(measure.MeasurementError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)
