# ==============================================================================
# test_transfer_post.py                   transfer figures from spike files
# ==============================================================================

import numpy as np
import pytest

from model import measure, transfer_post

VDD = 1.2


def write_spikes(folder, name, current, cint, step=2e-9, summing_offset=0.0):
    """SPIKE and RST high for the last tenth of each period, OUT a ramp."""
    period = cint * 0.4 / current
    time = np.arange(0, 12.5 * period, step)
    phase = (time % period) / period
    spike = np.where(phase > 0.9, VDD, 0.0)
    reference = np.full_like(time, 0.35)
    summing = reference + summing_offset
    out = np.where(phase > 0.9, summing, summing + 0.4 * phase / 0.9)
    columns = (spike, summing, out, spike, reference)
    path = folder / f"transfer_{name}_{round(current * 1e9)}.txt"
    path.write_text("".join(
        " ".join(f"{t:.12e} {column[row]:.6e}" for column in columns) + "\n"
        for row, t in enumerate(time)))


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


def test_packet_charge_is_cint_times_swing(tmp_path):
    write_ranges(tmp_path)
    result = transfer_post.figures(str(tmp_path), VDD)
    assert result["packet_l_fc"] == pytest.approx(100, rel=2e-3)
    assert result["packet_h_fc"] == pytest.approx(800, rel=2e-3)
    assert abs(result["residue_cint_l_mv"]) < 0.01


def test_summing_node_above_reference_reads_positive(tmp_path):
    for fraction in (10, 30, 50, 70, 90):
        write_spikes(tmp_path, "l", fraction * 1e-9, 250e-15, summing_offset=2e-3)
        write_spikes(tmp_path, "h", 8 * fraction * 1e-9, 2e-12, step=4e-9)
    result = transfer_post.figures(str(tmp_path), VDD)
    assert result["residue_summing_l_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["residue_summing_h_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_run_fails(tmp_path):
    write_ranges(tmp_path)
    (tmp_path / "transfer_h_400.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        transfer_post.figures(str(tmp_path), VDD)


def test_run_without_spikes_fails(tmp_path):
    write_ranges(tmp_path)
    (tmp_path / "transfer_l_50.txt").write_text("".join(
        f"{t} 0 {t} 0.35 {t} 0.35 {t} 0 {t} 0.35\n" for t in (0, 1e-6, 2e-6)))
    with pytest.raises(measure.MeasurementError):
        transfer_post.figures(str(tmp_path), VDD)


def write_reset_edges(folder, name, current, cint, step=1e-9):
    """RST with 4 ns edges; the summing node settles from +5 to +1 mV during
    the pulse and dips to -3 mV while RST falls through VDD/2."""
    period = cint * 0.4 / current
    time = np.arange(0, 12.5 * period, step)
    phase = (time % period) / period
    rise, fall = 0.9 * period, period
    within = time % period
    reset = np.clip((within - rise) / 4e-9, 0, 1) * VDD
    reset = np.where(within > fall - 4e-9, np.clip((fall - within) / 4e-9, 0, 1) * VDD, reset)
    reference = np.full_like(time, 0.35)
    summing = reference.copy()
    summing[(within > rise) & (within < rise + 0.3 * (fall - rise))] += 5e-3
    summing[(within >= rise + 0.3 * (fall - rise)) & (reset >= 0.6 * VDD)] += 1e-3
    summing[(within > fall - 4e-9) & (reset < 0.6 * VDD) & (reset > 0.05)] -= 3e-3
    out = np.where(phase > 0.9, summing, summing + 0.4 * phase / 0.9)
    spike = np.where(phase > 0.9, VDD, 0.0)
    columns = (spike, summing, out, reset, reference)
    path = folder / f"transfer_{name}_{round(current * 1e9)}.txt"
    path.write_text("".join(
        " ".join(f"{t:.12e} {column[row]:.6e}" for column in columns) + "\n"
        for row, t in enumerate(time)))


def test_residue_is_read_as_reset_starts_to_fall(tmp_path):
    for fraction in (10, 30, 50, 70, 90):
        write_reset_edges(tmp_path, "l", fraction * 1e-9, 250e-15)
        write_spikes(tmp_path, "h", 8 * fraction * 1e-9, 2e-12, step=4e-9)
    result = transfer_post.figures(str(tmp_path), VDD)
    assert result["residue_summing_l_mv"] == pytest.approx(1.0, abs=0.05)
