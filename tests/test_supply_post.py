# ==============================================================================
# test_supply_post.py                  period shift under supply ripple
# ==============================================================================

import numpy as np
import pytest

from model import measure, supply_post

VDD = 1.2


def write_run(path, period, step=2e-9):
    time = np.arange(0, 11.5 * period, step)
    value = np.where((time % period) > 0.95 * period, VDD, 0.0)
    path.write_text("".join(f"{t:.12e} {v:.3e}\n" for t, v in zip(time, value)))


def write_range(folder, name, ripple_periods):
    write_run(folder / f"supply_{name}_clean.txt", 1e-6)
    for phase, period in enumerate(ripple_periods):
        write_run(folder / f"supply_{name}_phase{phase}.txt", period)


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


def test_missing_phase_fails(tmp_path):
    write_range(tmp_path, "l", [1e-6] * 7)
    write_range(tmp_path, "h", [1e-6] * 8)
    with pytest.raises(measure.MeasurementError):
        supply_post.figures(str(tmp_path), VDD)
