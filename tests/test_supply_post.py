# ==============================================================================
# test_supply_post.py                  period shift under supply ripple
# ==============================================================================

import numpy as np
import pytest

from model import measure, supply_post

VDD = 1.2


def write_run(path, period, step=2e-9, ripple=0.0):
    """SPIKE at the end of each period, OUT a ramp with a 10 MHz square wave."""
    time = np.arange(0, 11.5 * period, step)
    phase = (time % period) / period
    spike = np.where(phase > 0.95, VDD, 0.0)
    square = np.where((time % 100e-9) < 50e-9, ripple / 2, -ripple / 2)
    out = 0.35 + 0.4 * phase + square
    path.write_text("".join(
        f"{t:.12e} {s:.3e} {t:.12e} {o:.6e}\n" for t, s, o in zip(time, spike, out)))


def write_range(folder, name, ripple_periods, ripple=0.0):
    write_run(folder / f"supply_{name}_clean.txt", 1e-6)
    for phase, period in enumerate(ripple_periods):
        write_run(folder / f"supply_{name}_phase{phase}.txt", period, ripple=ripple)


def test_largest_shift_either_sign(tmp_path):
    write_range(tmp_path, "l", [1e-6] * 7 + [1.003e-6])
    write_range(tmp_path, "h", [0.997e-6] + [1e-6] * 7)
    result = supply_post.figures(str(tmp_path), VDD)
    assert result["shift_l_pct"] == pytest.approx(0.3, rel=2e-2)
    assert result["shift_h_pct"] == pytest.approx(0.3, rel=2e-2)


def test_no_ripple_no_shift(tmp_path):
    write_range(tmp_path, "l", [1e-6] * 8)
    write_range(tmp_path, "h", [1e-6] * 8)
    result = supply_post.figures(str(tmp_path), VDD)
    assert result["shift_l_pct"] < 0.01


def test_ripple_on_out_is_its_peak_to_peak(tmp_path):
    write_range(tmp_path, "l", [1e-6] * 8, ripple=8e-3)
    write_range(tmp_path, "h", [1e-6] * 8, ripple=2e-3)
    result = supply_post.figures(str(tmp_path), VDD)
    assert result["ripple_out_l_mvpp"] == pytest.approx(8.0, rel=0.03)
    assert result["ripple_out_h_mvpp"] == pytest.approx(2.0, rel=0.03)


def test_missing_phase_fails(tmp_path):
    write_range(tmp_path, "l", [1e-6] * 7)
    write_range(tmp_path, "h", [1e-6] * 8)
    with pytest.raises(measure.MeasurementError):
        supply_post.figures(str(tmp_path), VDD)
