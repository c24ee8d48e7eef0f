# ==============================================================================
# test_frames.py                       frame counts and overflow from spikes
# ==============================================================================

import numpy as np
import pytest

from model import frames


def test_regular_train():
    spikes = np.arange(1, 100) * 1e-6 + 0.5e-6
    counts = frames.frame_counts(spikes, [0, 10e-6, 30e-6])
    assert counts == [(9, False), (20, False)]


def test_spike_on_edge_closes_that_frame():
    counts = frames.frame_counts([1.0, 2.0, 3.0], [0.0, 2.0, 4.0])
    assert counts == [(2, False), (1, False)]


def test_residue_carries_into_next_frame():
    # period 0.3 from 0.25, so frames of 1 hold 3, 3 and 4 spikes
    spikes = 0.25 + np.arange(10) * 0.3
    counts = frames.frame_counts(spikes, [0.0, 1.0, 2.0, 3.0])
    assert [count for count, _ in counts] == [3, 3, 4]


def test_overflow_saturates():
    spikes = np.linspace(0.0, 0.999, 1500)
    counts = frames.frame_counts(spikes, [-0.5, 1.0, 2.0])
    assert counts[0] == (frames.FULL_SCALE, True)
    assert counts[1] == (0, False)


def test_full_scale_itself_is_no_overflow():
    spikes = np.arange(1023) * 1e-3
    assert frames.frame_counts(spikes, [-1e-3, 2.0]) == [(1023, False)]
    spikes = np.arange(1024) * 1e-3
    assert frames.frame_counts(spikes, [-1e-3, 2.0]) == [(1023, True)]


def test_falling_edges_fail():
    with pytest.raises(ValueError):
        frames.frame_counts([1.0], [2.0, 1.0])


def test_one_edge_fails():
    with pytest.raises(ValueError):
        frames.frame_counts([1.0], [2.0])


def test_garbled_spike_fails():
    with pytest.raises(ValueError):
        frames.frame_counts([1.0, float("nan")], [0.0, 2.0])
