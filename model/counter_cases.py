# ==============================================================================
# counter_cases.py              stimulus and expected frames of the logic bench
# ==============================================================================
"""Spike trains, frame edges and resets for the counter's logic bench.

Each case holds a constant sensor current for a few 1 ms frames, and its spike
train is the model's (pixel.spike_times), rounded to whole picoseconds. The
expected count and OVF of every frame come from frames.frame_counts over the
spikes and edges that the stimulus file drives. A counter reset starts a new
run of frames whose first edge is the release of the reset, and the first
frame edge after it reports a count of 0.

The stimulus file holds one record a line, in time order, times in ps:

    checks N                          frames that the bench must check
    rst_n|frame|spike TIME LEVEL      drive an input
    check TIME COUNT OVF ON_EDGE      expected outputs at TIME
    end

ON_EDGE is the number of the frame's spikes that fall exactly on its closing
edge. The counter may place those in the next frame, so the bench accepts any
of them moving there if the two frames together hold the right sum.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from model import frames, pixel

PICOSECOND = 1e-12
FRAME_PERIOD = 1_000_000_000        # ps, 1 kHz frame clock
FIRST_EDGE = 10_000_000             # ps
RESET_START = 1_000                 # ps
RESET_LENGTH = 1_000_000            # ps
CHECK_DELAY = 1_000_000             # ps after the frame edge
RESET_GUARD = 10_000                # ps between a spike and a reset edge
GRAY_RANGE = 1 << 16
ORDER = {"rst_n": 0, "frame": 1, "spike": 2, "check": 3}


class StimulusError(ValueError):
    """A case set that cannot give a well-defined stimulus."""


@dataclass
class Case:
    name: str
    range_name: str
    fraction: float = 0.0           # of full scale
    frames: int = 2
    rate: float = 0.0               # spikes a frame, sets the current if given
    offset: int = None              # ps, spike edge after the middle frame edge
    charge: float = 0.0             # of a packet, held at the first edge
    reset: bool = False             # counter reset inside the second frame


# ------------------------------------------------------------------------------
# Case set
# ------------------------------------------------------------------------------

def default_cases():
    cases = [Case("quiet_start", "l", 0.0)]

    for range_name in pixel.RANGES:
        for fraction in (0.10, 0.25, 0.50, 0.75, 0.90, 1.00):
            cases.append(Case(f"{range_name}_{round(fraction * 100)}pct", range_name,
                              fraction, frames=3))

    for range_name in pixel.RANGES:
        for offset in (0, -3, 3):
            cases.append(Case(f"{range_name}_edge_{offset:+d}ps", range_name, 0.5,
                              offset=offset))
    cases.append(Case("l_edge_-1ps", "l", 0.9, offset=-1))
    cases.append(Case("l_edge_+1ps", "l", 0.9, offset=1))

    cases.append(Case("residue_slow", "l", 0.0025, frames=6))
    cases.append(Case("residue_held", "h", 0.1, charge=0.5, frames=3))

    cases.append(Case("l_boundary", "l", rate=1023.4, frames=4))
    cases.append(Case("h_boundary", "h", rate=1022.6, frames=4))
    cases.append(Case("l_refire", "l", 3.0, frames=8))
    cases.append(Case("h_refire", "h", 3.0, frames=4))
    cases.append(Case("quiet_after_overflow", "h", 0.0))

    cases.append(Case("l_reset", "l", 0.5, frames=4, reset=True))
    cases.append(Case("h_after_reset", "h", 0.75))
    cases.append(Case("quiet_end", "l", 0.0))
    return cases


# ------------------------------------------------------------------------------
# Spike trains
# ------------------------------------------------------------------------------

def current_for_rate(rate, parameters, range_name):
    """Current whose spike period fits rate spikes into a frame."""
    target = FRAME_PERIOD * PICOSECOND / rate
    if target < parameters.refire_period:
        raise StimulusError(f"{rate} spikes a frame is faster than the re-fire period")
    low, high = 1e-15, 100 * pixel.FULL_SCALE[range_name]
    for _ in range(200):
        middle = np.sqrt(low * high)
        if pixel.period(middle, parameters, range_name) > target:
            low = middle
        else:
            high = middle
    return high


def case_current(case, parameters):
    if case.rate:
        return current_for_rate(case.rate, parameters, case.range_name)
    return case.fraction * pixel.FULL_SCALE[case.range_name]


def _train(current, parameters, range_name, start, stop, charge):
    # The train runs half a step past stop, so that a spike which rounds onto
    # stop is not lost to the floating-point floor in spike_times.
    spikes = pixel.spike_times(current, parameters, range_name, (stop + 0.5) * PICOSECOND,
                               start=start * PICOSECOND, charge=charge)
    spikes = np.rint(spikes / PICOSECOND).astype(np.int64)
    return spikes[spikes <= stop]


def case_spikes(case, parameters, start):
    """Rising spike edges of one case from its first frame edge, in ps."""
    stop = start + case.frames * FRAME_PERIOD
    current = case_current(case, parameters)
    if current <= 0:
        return np.empty(0, dtype=np.int64)
    charge = case.charge * pixel.packet(current, parameters, case.range_name)
    spikes = _train(current, parameters, case.range_name, start, stop, charge)
    if case.offset is None:
        return spikes

    # The current is switched on later, or the integrator starts with charge,
    # so that the spike nearest the middle edge lands offset ps after it.
    if case.frames < 2:
        raise StimulusError(f"{case.name}: an aligned case needs two frames")
    target = start + (case.frames // 2) * FRAME_PERIOD + case.offset
    nearest = spikes[np.argmin(np.abs(spikes - target))]
    shift = int(target - nearest)
    if shift >= 0:
        spikes = _train(current, parameters, case.range_name, start + shift, stop, 0.0)
    else:
        spikes = _train(current, parameters, case.range_name, start, stop,
                        -shift * PICOSECOND * current)

    # Rounding to the picosecond grid can leave the spike a step off.
    index = np.argmin(np.abs(spikes - target))
    step = int(target - spikes[index])
    if abs(step) > 2:
        raise StimulusError(f"{case.name}: aligned spike {step} ps off its edge")
    spikes = spikes + step
    return spikes[spikes <= stop]


# ------------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------------

@dataclass
class Timeline:
    edges: np.ndarray               # frame rising edges, ps
    spikes: np.ndarray              # spike rising edges, ps
    resets: list                    # (assert, release), ps
    spike_width: int                # ps
    checks: list                    # (time, count, ovf, on_edge)
    epoch_spikes: list              # spikes counted between resets


def build(parameters, cases=None):
    cases = default_cases() if cases is None else cases
    if not cases:
        raise StimulusError("no cases")
    spike_width = int(round(parameters.extra["spike_width"] / PICOSECOND))

    spikes = []
    resets = [(RESET_START, RESET_START + RESET_LENGTH)]
    start = FIRST_EDGE
    for case in cases:
        train = case_spikes(case, parameters, start)
        spikes.append(train)
        if case.reset:
            if case.frames < 3 or train.size == 0:
                raise StimulusError(f"{case.name}: a reset case needs spikes and three frames")
            middle = start + FRAME_PERIOD + FRAME_PERIOD // 2
            inside = train[np.argmin(np.abs(train - middle))]
            resets.append((inside - RESET_LENGTH // 2, inside + RESET_LENGTH // 2))
        start += case.frames * FRAME_PERIOD

    # One more edge reads out the last frame.
    edges = FIRST_EDGE + FRAME_PERIOD * np.arange(sum(case.frames for case in cases) + 2)
    spikes = np.sort(np.concatenate(spikes))
    _check_spacing(spikes, spike_width)
    _check_resets(spikes, resets, edges)

    checks, epoch_spikes = expected_checks(edges, spikes, resets)
    return Timeline(edges, spikes, resets, spike_width, checks, epoch_spikes)


def _check_spacing(spikes, spike_width):
    if spikes.size > 1 and np.min(np.diff(spikes)) <= spike_width:
        at = spikes[np.argmin(np.diff(spikes))]
        raise StimulusError(f"spikes closer than their width at {at} ps")


def _check_resets(spikes, resets, edges):
    for assert_time, release in resets:
        for moment in (assert_time, release):
            if spikes.size and np.min(np.abs(spikes - moment)) < RESET_GUARD:
                raise StimulusError(f"spike next to the reset edge at {moment} ps")
        # A check must not fall after an assertion that it does not expect.
        if np.any((edges < assert_time) & (edges + CHECK_DELAY >= assert_time)):
            raise StimulusError(f"reset at {assert_time} ps inside a check delay")
        if np.any((edges >= assert_time) & (edges <= release + RESET_GUARD)):
            raise StimulusError(f"frame edge inside the reset at {assert_time} ps")


def expected_checks(edges, spikes, resets):
    """Expected outputs after every reset and every frame edge.

    The counter reports a frame one frame after its end, so after the k-th
    edge of a run of frames it shows the frame that ended at edge k - 1.
    """
    checks = []
    epoch_spikes = []
    for number, (assert_time, release) in enumerate(resets):
        checks.append((assert_time + CHECK_DELAY // 10, 0, 0, 0))
        end = resets[number + 1][0] if number + 1 < len(resets) else np.inf
        run_edges = edges[(edges > release) & (edges < end)]
        if run_edges.size == 0:
            continue
        reference = np.concatenate(([release], run_edges)).astype(float)
        counted = frames.frame_counts(spikes.astype(float), reference)
        raw = frames.frame_counts(spikes.astype(float), reference, full_scale=np.inf)
        on_edge = [int(np.count_nonzero(spikes == edge)) for edge in run_edges]
        epoch_spikes.append(int(sum(count for count, _ in raw)))

        checks.append((int(run_edges[0]) + CHECK_DELAY, 0, 0, 0))
        for index in range(run_edges.size - 1):
            count, overflow = counted[index]
            moved_in = on_edge[index - 1] if index > 0 else 0
            if (on_edge[index] or moved_in) and raw[index][0] + moved_in >= frames.FULL_SCALE:
                raise StimulusError(f"spike on a frame edge at {run_edges[index]} ps "
                                    "in a frame near full scale")
            checks.append((int(run_edges[index + 1]) + CHECK_DELAY, count, int(overflow),
                           on_edge[index]))
    return checks, epoch_spikes


# ------------------------------------------------------------------------------
# Stimulus file
# ------------------------------------------------------------------------------

def events(timeline):
    records = []
    for assert_time, release in timeline.resets:
        records.append((assert_time, "rst_n", (0,)))
        records.append((release, "rst_n", (1,)))
    for edge in timeline.edges:
        records.append((int(edge), "frame", (1,)))
        records.append((int(edge) + FRAME_PERIOD // 2, "frame", (0,)))
    for spike in timeline.spikes:
        records.append((int(spike), "spike", (1,)))
        records.append((int(spike) + timeline.spike_width, "spike", (0,)))
    for time, count, overflow, on_edge in timeline.checks:
        records.append((time, "check", (count, overflow, on_edge)))
    # At one instant reset goes first and the check last.
    records.sort(key=lambda record: (record[0], ORDER[record[1]], record[2]))
    return records


def write(path, timeline):
    with open(path, "w") as handle:
        handle.write("# counter stimulus from the model, times in ps\n")
        handle.write(f"checks {len(timeline.checks)}\n")
        for time, name, values in events(timeline):
            handle.write(f"{name} {time} {' '.join(str(value) for value in values)}\n")
        handle.write("end\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the logic bench's stimulus")
    parser.add_argument("parameters", help="JSON of model.pixel.Parameters")
    parser.add_argument("output", help="stimulus file to write")
    arguments = parser.parse_args(argv)
    timeline = build(pixel.Parameters.load(arguments.parameters))
    write(arguments.output, timeline)
    print(f"checks = {len(timeline.checks)}")
    print(f"spikes = {timeline.spikes.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
