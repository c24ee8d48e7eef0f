# ==============================================================================
# test_flow.py                         slack and violations read from the flow
# ==============================================================================

import pytest

from flow import run

SLOW = """die_um 0.000 0.000 150.000 150.000
cells 420
worst slack max 275.4796
worst slack min 0.3670
Startpoint: rst_n (input port clocked by frame)
           276.9338   slack (MET)
"""

FAST = """die_um 0.000 0.000 150.000 150.000
cells 420
worst slack max 277.5439
worst slack min 0.1544
"""

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 15.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_setup_and_hold_read_apart():
    assert run.worst_slacks(SLOW) == (275.4796, 0.367)


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -1.2500\nworst slack min -0.0300\n"
    assert run.worst_slacks(text) == (-1.25, -0.03)


def test_worst_picked_in_either_order():
    slow = run.worst_slacks(SLOW)
    fast = run.worst_slacks(FAST)
    assert run.worst({"slow": slow, "fast": fast}) == (275.4796, 0.1544)
    assert run.worst({"fast": fast, "slow": slow}) == (275.4796, 0.1544)
    assert run.worst({"slow": (3.0, -0.2), "fast": (-1.0, 0.5)}) == (-1.0, -0.2)
    assert run.worst({"fast": (-1.0, 0.5), "slow": (3.0, -0.2)}) == (-1.0, -0.2)


def test_missing_hold_fails():
    with pytest.raises(run.FlowError):
        run.worst_slacks("worst slack max 275.4796\n")


def test_unconstrained_slack_fails():
    with pytest.raises(run.FlowError):
        run.worst_slacks("worst slack max INF\nworst slack min 0.1\n")


def test_repeated_slack_fails():
    with pytest.raises(run.FlowError):
        run.worst_slacks(SLOW + "worst slack min 0.5\n")


def test_no_corner_fails():
    with pytest.raises(run.FlowError):
        run.worst({})


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_last_pass_counts():
    assert run.route_violations(ROUTE) == 3
    assert run.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_log_without_count_fails():
    with pytest.raises(run.FlowError):
        run.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_garbled_count_fails():
    with pytest.raises(run.FlowError):
        run.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 1e2.\n")


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def test_die_and_cells():
    text = "die_um 10.000 5.000 160.000 125.000\ncells 420\n"
    assert run.design(text) == ((150.0, 120.0), 420)


def test_design_without_cells_fails():
    with pytest.raises(run.FlowError):
        run.design("die_um 0.000 0.000 150.000 150.000\n")


def test_garbled_die_fails():
    with pytest.raises(run.FlowError):
        run.design("die_um 0.000 0.000 150.000\ncells 420\n")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(str(tmp_path / "slack_slow.rpt"))


def test_failing_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "WORK", str(tmp_path))
    with pytest.raises(run.FlowError):
        run.run(["false"], str(tmp_path / "step.log"), {}, 1)


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert run.main() == 1
