# ==============================================================================
# test_counter_cases.py               stimulus and frames of the logic bench
# ==============================================================================

import os

import pytest

from model import counter_cases, frames, pixel
from model.counter_cases import Case, FRAME_PERIOD

PARAMETERS = os.path.join(os.path.dirname(__file__), "cases", "logic_parameters.json")


def ideal(**changes):
    values = dict(
        corner="case", cint={"l": 250e-15, "h": 2e-12}, swing={"l": 0.4, "h": 0.4},
        injection={"l": 0.0, "h": 0.0}, summing_node=0.0, cc_over_gm1=0.0,
        ramp_slopes=[1e4, 4e5], trip_shift=[0.0, 0.0],
        oneshot_to_iso=0.0, refire_period=0.0,
        extra={"spike_width": 100e-9})
    values.update(changes)
    return pixel.Parameters(**values)


def frame_checks(timeline):
    """Checks after frame edges, the one after the power-up reset left out."""
    return [check[1:] for check in timeline.checks[1:]]


def test_half_scale_frames_with_spikes_on_edges():
    # 2 us period from the first edge, so a spike lands on every frame edge
    timeline = counter_cases.build(ideal(), [Case("half", "l", 0.5)])
    assert frame_checks(timeline) == [(0, 0, 0), (0, 0, 0), (500, 0, 1), (500, 0, 1)]


def test_offset_moves_spike_across_edge():
    after = counter_cases.build(ideal(), [Case("after", "l", 0.5, offset=3)])
    before = counter_cases.build(ideal(), [Case("before", "l", 0.5, offset=-3)])
    assert frame_checks(after)[2:] == [(499, 0, 0), (500, 0, 0)]
    assert frame_checks(before)[2:] == [(500, 0, 0), (500, 0, 0)]
    middle = counter_cases.FIRST_EDGE + FRAME_PERIOD
    assert middle + 3 in after.spikes
    assert middle - 3 in before.spikes


def test_reset_starts_a_new_run_of_frames():
    timeline = counter_cases.build(ideal(), [Case("reset", "l", 0.5, frames=3, reset=True)])
    assert len(timeline.resets) == 2
    assert_time, release = timeline.resets[1]
    assert FRAME_PERIOD < assert_time - counter_cases.FIRST_EDGE < 2 * FRAME_PERIOD
    after_reset = [check for check in timeline.checks if check[0] > assert_time]
    # cleared, then the first edge reads 0, then the part frame from the release
    assert [check[1] for check in after_reset] == [0, 0, 250, 500]
    assert after_reset[0][0] < release


def test_residue_alternates_counts():
    # 400 us period, so frames of 1 ms hold 2 and 3 spikes in turn
    timeline = counter_cases.build(ideal(), [Case("slow", "l", 0.0025, frames=4)])
    assert [check[0] for check in frame_checks(timeline)[2:]] == [2, 3, 2, 3]


def test_rate_sets_counts_at_overflow_boundary():
    parameters = ideal(refire_period=380e-9)
    timeline = counter_cases.build(parameters, [Case("boundary", "l", rate=1023.4, frames=4)])
    assert frame_checks(timeline)[2:] == [(1023, 0, 0), (1023, 0, 0), (1023, 1, 0), (1023, 0, 0)]


def test_checks_agree_with_frame_counts():
    timeline = counter_cases.build(ideal(), [Case("quarter", "h", 0.25, frames=3)])
    expected = frames.frame_counts(timeline.spikes.astype(float),
                                   timeline.edges.astype(float))
    reported = [(count, bool(ovf)) for _, count, ovf, _ in timeline.checks[3:]]
    assert reported == expected[:-1]


def test_design_set_covers_its_cases():
    timeline = counter_cases.build(pixel.Parameters.load(PARAMETERS))
    reported = [check[1:] for check in timeline.checks]
    assert (1023, 0, 0) in reported
    assert (1023, 1, 0) in reported
    assert any(on_edge for _, _, on_edge in reported)
    assert sum(1 for count, _, _ in reported if count == 0) >= 6
    assert len(timeline.resets) == 2
    assert max(timeline.epoch_spikes) > counter_cases.GRAY_RANGE


def test_file_declares_its_checks(tmp_path):
    timeline = counter_cases.build(ideal(), [Case("half", "l", 0.5)])
    path = tmp_path / "stimulus.txt"
    counter_cases.write(path, timeline)
    lines = path.read_text().splitlines()
    assert lines[1] == f"checks {len(timeline.checks)}"
    assert lines[-1] == "end"
    assert sum(line.startswith("check ") for line in lines) == len(timeline.checks)
    times = [int(line.split()[1]) for line in lines[2:-1]]
    assert times == sorted(times)


def test_no_cases_fail():
    with pytest.raises(counter_cases.StimulusError):
        counter_cases.build(ideal(), [])


def test_aligned_single_frame_fails():
    with pytest.raises(counter_cases.StimulusError):
        counter_cases.build(ideal(), [Case("short", "l", 0.5, frames=1, offset=0)])


def test_rate_above_refire_fails():
    with pytest.raises(counter_cases.StimulusError):
        counter_cases.build(ideal(refire_period=380e-9), [Case("fast", "l", rate=3000)])


def test_spikes_closer_than_width_fail():
    with pytest.raises(counter_cases.StimulusError):
        counter_cases.build(ideal(), [Case("dense", "l", 10.0)])
