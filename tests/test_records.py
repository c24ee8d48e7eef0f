# ==============================================================================
# test_records.py                       long records of the pixel from the model
# ==============================================================================

import numpy as np
import pytest

from model import measure, records
from tests.test_pixel_model import ideal


def test_ideal_transfer_is_straight():
    currents, rates, error, linearity = records.transfer(ideal(), "l")
    assert currents.size == records.POINTS
    assert rates[-1] == pytest.approx(1e6)
    assert linearity < 1e-9


def test_dead_time_bends_transfer():
    # 100 ns of dead time: f = I / (Q + I td), bowed below the line by
    # about 0.08 td f_FS of full scale over 10 to 90% (sampled densely here)
    _, _, error, linearity = records.transfer(ideal(oneshot_to_iso=100e-9), "l")
    assert 0.6 < linearity < 1.2
    assert error[len(error) // 2] > 0 > error[0]


def test_overflow_onset_with_refire():
    parameters = ideal()
    onset = records.overflow_onset(parameters, "l")
    assert onset == pytest.approx(1024 / 1e3 * 100e-9 / 1.0, rel=1e-6)
    slow = ideal(swing={"l": 0.44, "h": 0.44})
    assert records.overflow_onset(slow, "l") == pytest.approx(1.1 * onset, rel=1e-6)


def test_no_overflow_fails():
    with pytest.raises(measure.MeasurementError):
        records.overflow_onset(ideal(refire_period=2e-6), "l")


def test_frame_sweep_saturates():
    rows = records.frame_sweep(ideal(), "l", points=6)
    currents = [row[0] for row in rows]
    assert currents[-1] == pytest.approx(150e-9)
    assert rows[-1][1:] == (1023, True)
    assert rows[1][1] in (499, 500) and not rows[1][2]


def test_recovery_time():
    # Cs (VDD + 0.6 V - VREF) / I at 1.2 V and 100 nA
    assert records.recovery_time(100e-9, 5e-12, 1.8, 0.35) == pytest.approx(72.5e-6)
    with pytest.raises(measure.MeasurementError):
        records.recovery_time(-1e-9, 5e-12, 1.8, 0.35)


def test_range_change_counts_both_parts():
    # half a frame at 50 nA in L (250 spikes) and half at 400 nA in H (250)
    count, ovf = records.range_change_count(ideal(), 50e-9, 400e-9, 0.5e-3)
    assert count in (499, 500)
    assert not ovf


def test_figures_read_once(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("Circuit: model\nnoise_lsb = 0.184\nperiod_l10_ns = 10116.7\ntext line\n")
    assert records.read_figures(str(log)) == {"noise_lsb": 0.184, "period_l10_ns": 10116.7}


def test_figures_garbled_or_twice_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("noise_lsb = 0.18x\n")
    with pytest.raises(measure.MeasurementError):
        records.read_figures(str(log))
    log.write_text("noise_lsb = 0.18\nnoise_lsb = 0.19\n")
    with pytest.raises(measure.MeasurementError):
        records.read_figures(str(log))


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        records.read_figures(str(tmp_path / "none.log"))
    with pytest.raises(measure.MeasurementError):
        records.need({"noise_lsb": 0.1}, "period_l10_ns", "command.log")


def bench_figures():
    figures = {"noise_white_lsb": 0.12, "noise_flicker_lsb": 0.14, "noise_lsb": 0.18}
    for run in records.RUNS:
        figures |= {f"period_{run}_ns": 1000.0, f"model_period_{run}_ns": 990.0,
                    f"period_error_{run}_pct": -1.0}
    return figures


def test_corner_records_hold_every_record():
    parameters = ideal(extra={"clamp_level": 1.8, "reference": 0.35,
                               "sensor_capacitance": 5e-12})
    rows = records.corner_records(parameters, bench_figures(), "command.log")
    assert set(rows) == set(records.COLUMNS)
    assert len(rows["transfer"]) == 2 * records.POINTS
    recovery = {row[1]: float(row[3]) for row in rows["recovery"]}
    assert recovery["100.0"] == pytest.approx(72.5, rel=1e-3)
    assert recovery["10.0"] == pytest.approx(725.0, rel=1e-3)
    summary = {row[1]: row for row in rows["summary"]}
    assert summary["l"][5] in (999, 1000)


def test_corner_records_need_the_clamp():
    with pytest.raises(measure.MeasurementError):
        records.corner_records(ideal(), bench_figures(), "command.log")
