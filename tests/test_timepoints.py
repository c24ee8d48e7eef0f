# ==============================================================================
# test_timepoints.py                    transient cost read from a bench log
# ==============================================================================

import pytest

from model import measure, timepoints


def test_sums_every_transient(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nTransient timepoints = 402\nother = 1\n"
                   "Transient iterations = 900\nTransient timepoints = 356\n")
    assert timepoints.total(str(log)) == 758


def test_one_transient(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 3967\n")
    assert timepoints.total(str(log)) == 3967


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        timepoints.total(str(tmp_path / "run.log"))


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 900\n")
    with pytest.raises(measure.MeasurementError):
        timepoints.total(str(log))


def test_garbled_count_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 12x\n")
    with pytest.raises(measure.MeasurementError):
        timepoints.total(str(log))
