# ==============================================================================
# test_transfer_post.py                   transfer figures from spike files
# ==============================================================================

import numpy as np
import pytest

from model import measure, transfer_post

VDD = 1.2


def write_spikes(folder, name, current, cint, step=2e-9):
    period = cint * 0.4 / current
    time = np.arange(0, 12.5 * period, step)
    value = np.where((time % period) > 0.9 * period, VDD, 0.0)
    path = folder / f"transfer_{name}_{round(current * 1e9)}.txt"
    path.write_text("".join(f"{t:.12e} {v:.4e}\n" for t, v in zip(time, value)))


def write_ranges(folder, cint_high=2e-12):
    for fraction in (10, 30, 50, 70, 90):
        write_spikes(folder, "l", fraction * 1e-9, 250e-15)
        write_spikes(folder, "h", 8 * fraction * 1e-9, cint_high, step=4e-9)


def test_ideal_ranges_give_ratio_eight(tmp_path):
    write_ranges(tmp_path)
    result = transfer_post.figures(str(tmp_path), VDD)
    assert result["fs_ratio"] == pytest.approx(8.0, rel=2e-3)
    assert result["linearity_l_pct"] < 0.05
    assert result["full_scale_l_na"] == pytest.approx(100, rel=2e-3)


def test_larger_high_range_capacitor_raises_the_ratio(tmp_path):
    write_ranges(tmp_path, cint_high=2.1e-12)
    result = transfer_post.figures(str(tmp_path), VDD)
    assert result["fs_ratio"] == pytest.approx(8.4, rel=2e-3)


def test_missing_run_fails(tmp_path):
    write_ranges(tmp_path)
    (tmp_path / "transfer_h_400.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        transfer_post.figures(str(tmp_path), VDD)


def test_run_without_spikes_fails(tmp_path):
    write_ranges(tmp_path)
    (tmp_path / "transfer_l_50.txt").write_text("0 0\n1e-6 0\n2e-6 0\n")
    with pytest.raises(measure.MeasurementError):
        transfer_post.figures(str(tmp_path), VDD)
