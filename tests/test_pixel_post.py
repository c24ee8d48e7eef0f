# ==============================================================================
# test_pixel_post.py                    counter output against spikes
# ==============================================================================

import numpy as np
import pytest

from model import measure, pixel_post

VDD = 1.2
FRAME_EDGES = [10e-6, 30e-6, 50e-6, 70e-6]


def write_wave(path, spike_times, counts, step=50e-9, stop=80e-6, overflow=()):
    time = np.arange(0, stop, step)
    spike = np.zeros_like(time)
    for spike_time in spike_times:
        spike[(time >= spike_time) & (time < spike_time + 100e-9)] = VDD
    frame = np.zeros_like(time)
    for edge in FRAME_EDGES:
        frame[(time >= edge) & (time < edge + 1e-6)] = VDD
    bits = np.zeros((time.size, 11))
    for number, count in enumerate(counts):
        after = time >= FRAME_EDGES[number + 2]
        for bit in range(10):
            bits[after, bit] = (count >> bit) & 1
        bits[after, 10] = 1.0 if number in overflow else 0.0
    columns = [spike, frame] + [bits[:, bit] for bit in range(11)]
    with open(path, "w") as handle:
        for row, value in enumerate(time):
            handle.write(" ".join(f"{value:.9e} {column[row]:.3g}" for column in columns) + "\n")


def test_counts_that_match_give_zero(tmp_path):
    spikes = list(np.arange(12e-6, 30e-6, 2e-6)) + list(np.arange(31e-6, 50e-6, 3e-6))
    path = tmp_path / "pixel_wave.txt"
    write_wave(path, spikes, [9, 7])
    result = pixel_post.figures(str(path), VDD)
    assert result["frame1_spikes"] == 9
    assert result["frame2_spikes"] == 7
    assert result["miscount"] == 0


def test_counts_off_in_both_directions_add(tmp_path):
    spikes = list(np.arange(12e-6, 30e-6, 2e-6)) + list(np.arange(31e-6, 50e-6, 3e-6))
    path = tmp_path / "pixel_wave.txt"
    write_wave(path, spikes, [11, 6])
    assert pixel_post.figures(str(path), VDD)["miscount"] == 3


def test_high_bit_is_read_with_its_weight(tmp_path):
    spikes = list(np.arange(12e-6, 30e-6, 2e-6)) + list(np.arange(31e-6, 50e-6, 3e-6))
    path = tmp_path / "pixel_wave.txt"
    write_wave(path, spikes, [9 + 512, 7])
    assert pixel_post.figures(str(path), VDD)["miscount"] == 512


def test_frame_without_spikes_fails(tmp_path):
    spikes = list(np.arange(12e-6, 30e-6, 2e-6))
    path = tmp_path / "pixel_wave.txt"
    write_wave(path, spikes, [9, 0])
    with pytest.raises(measure.MeasurementError):
        pixel_post.figures(str(path), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        pixel_post.figures(str(tmp_path / "pixel_wave.txt"), VDD)
