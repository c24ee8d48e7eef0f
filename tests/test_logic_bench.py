# ==============================================================================
# test_logic_bench.py                counter testbenches and their figures
# ==============================================================================

import pytest

from model import counter_cases, logic_bench
from model.counter_cases import Case
from test_counter_cases import ideal

CASES = [Case("quiet", "l", 0.0), Case("edge", "l", 0.4321, offset=0),
         Case("boundary", "l", rate=1023.4, frames=4)]


def stimulus(tmp_path, cases=CASES):
    timeline = counter_cases.build(ideal(refire_period=380e-9), cases)
    path = tmp_path / "stimulus.txt"
    counter_cases.write(path, timeline)
    return path, len(timeline.checks)


def edit_counter(tmp_path, old, new):
    text = open(logic_bench.COUNTER).read()
    assert old in text
    path = tmp_path / "counter.sv"
    path.write_text(text.replace(old, new))
    return str(path)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def test_figures_are_read():
    text = "miss at 5 ps: count 3\nframes_checked = 12\nfailures = 2\n$finish called at 9\n"
    assert logic_bench.read_figures(text, ("frames_checked", "failures")) == \
        {"frames_checked": 12, "failures": 2}


def test_missing_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures("frames_checked = 12\n", ("frames_checked", "failures"))


def test_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures("failures = x\n", ("failures",))


def test_repeated_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures("failures = 0\nfailures = 0\n", ("failures",))


def test_simulator_error_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures("VVP ERROR: width mismatch\nfailures = 0\n", ("failures",))


# ------------------------------------------------------------------------------
# Logic bench in Icarus
# ------------------------------------------------------------------------------

def test_counter_meets_model(tmp_path):
    path, checks = stimulus(tmp_path)
    figures = logic_bench.counter_bench(path, checks, tmp_path)
    assert figures == {"frames_checked": checks, "failures": 0}


def test_wrong_count_in_either_direction_fails(tmp_path):
    path, checks = stimulus(tmp_path)
    text = path.read_text()
    records = [line.split() for line in text.splitlines() if line.startswith("check ")]
    kind, time, count, ovf, on_edge = records[6]
    assert 0 < int(count) < 1023 and on_edge == "0"
    for wrong in (int(count) - 1, int(count) + 1):
        changed = " ".join((kind, time, str(wrong), ovf, on_edge))
        path.write_text(text.replace(" ".join(records[6]), changed))
        assert logic_bench.counter_bench(path, checks, tmp_path)["failures"] == 1
    overflow = [line for line in text.splitlines() if line.endswith(" 1023 1 0")]
    path.write_text(text.replace(overflow[0], overflow[0].replace("1023 1", "1022 1")))
    assert logic_bench.counter_bench(path, checks, tmp_path)["failures"] == 1


def test_spike_on_edge_needs_its_allowance(tmp_path):
    # The counter puts the spike on the edge in the later frame, which only
    # the allowance makes right.
    path, checks = stimulus(tmp_path)
    text = path.read_text()
    edge_check = [line for line in text.splitlines() if line.endswith(" 1")
                  and line.startswith("check")]
    assert len(edge_check) == 1
    path.write_text(text.replace(edge_check[0], edge_check[0][:-1] + "0"))
    assert logic_bench.counter_bench(path, checks, tmp_path)["failures"] == 2


def test_overflow_slip_is_caught(tmp_path):
    path, checks = stimulus(tmp_path)
    counter = edit_counter(tmp_path, "difference > FULL_SCALE", "difference >= FULL_SCALE")
    assert logic_bench.counter_bench(path, checks, tmp_path, counter)["failures"] == 3


def test_no_checks_fails(tmp_path):
    path = tmp_path / "stimulus.txt"
    path.write_text("checks 0\nrst_n 1000 0\nrst_n 2000 1\nend\n")
    assert logic_bench.counter_bench(path, 0, tmp_path)["failures"] == 1


def test_unreached_checks_fail(tmp_path):
    path, checks = stimulus(tmp_path)
    path.write_text(path.read_text().replace(f"checks {checks}\n", f"checks {checks + 2}\n"))
    assert logic_bench.counter_bench(path, checks, tmp_path)["failures"] == 2
    with pytest.raises(logic_bench.BenchError):
        logic_bench.counter_bench(path, checks + 2, tmp_path)


def test_garbled_record_fails(tmp_path):
    path, checks = stimulus(tmp_path)
    path.write_text(path.read_text().replace(" 1023 1 0\n", " l023 1 0\n"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.counter_bench(path, checks, tmp_path)


def test_cut_file_fails(tmp_path):
    path, checks = stimulus(tmp_path)
    path.write_text(path.read_text().replace("end\n", ""))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.counter_bench(path, checks, tmp_path)


def test_missing_stimulus_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.counter_bench(tmp_path / "none.txt", 1, tmp_path)


# ------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------

def test_counter_has_no_unknown_output(tmp_path):
    figures = logic_bench.reset_test(tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["reset_samples"] > 30000


def test_register_left_out_of_reset_is_found(tmp_path):
    counter = edit_counter(tmp_path, "      previous_binary <= '0;\n", "")
    assert logic_bench.reset_test(tmp_path, counter)["unknown_outputs"] > 0


def test_missing_counter_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_test(tmp_path, str(tmp_path / "none.sv"))
