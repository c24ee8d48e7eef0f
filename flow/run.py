# ==============================================================================
# run.py                       counter through the stock flow, slack and DRC
# ==============================================================================
"""Worst slack and routing violations of the counter from the stock flow."""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("ihp-sg13g2", "counter", "base")

# the flow's SLOW_LIB_FILES and FAST_LIB_FILES
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FLOW_MINUTES = 30
STA_MINUTES = 5

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(r"^\s*worst slack (max|min)\s+(\S+)\s*$")
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")
DIE = re.compile(rf"^die_um ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$")
CELLS = re.compile(r"^cells (\S+)\s*$")


class FlowError(RuntimeError):
    """A flow run, report or figure that cannot give its answer."""


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{where}: '{text}' is not a number")
    return float(text)


def worst_slacks(text, where="slack report"):
    """Setup (max) and hold (min) worst slack in ns from report_worst_slack."""
    slacks = {}
    for line in text.splitlines():
        match = WORST_SLACK.match(line)
        if not match:
            continue
        kind = match.group(1)
        if kind in slacks:
            raise FlowError(f"{where}: worst slack {kind} given twice")
        slacks[kind] = number(match.group(2), where)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{where}: no worst slack {kind}")
    return slacks["max"], slacks["min"]


def worst(slacks_by_corner):
    """Least setup and least hold slack over the corners."""
    if not slacks_by_corner:
        raise FlowError("no corner timed")
    setup = min(setup for setup, _ in slacks_by_corner.values())
    hold = min(hold for _, hold in slacks_by_corner.values())
    return setup, hold


def route_violations(text, where="detailed routing log"):
    """Violations after the last pass of detailed routing."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match or not match.group(1).isdigit():
            raise FlowError(f"{where}: can't read '{line.strip()}'")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"{where}: no violation count")
    return counts[-1]


def design(text, where="slack report"):
    """Die size in um and the count of placed cells other than fillers."""
    die = cells = None
    for line in text.splitlines():
        if line.startswith("die_um"):
            match = DIE.match(line)
            if not match:
                raise FlowError(f"{where}: can't read '{line.strip()}'")
            x0, y0, x1, y1 = (float(value) for value in match.groups())
            die = (x1 - x0, y1 - y0)
        elif line.startswith("cells"):
            match = CELLS.match(line)
            if not match or not match.group(1).isdigit():
                raise FlowError(f"{where}: can't read '{line.strip()}'")
            cells = int(match.group(1))
    if die is None or cells is None:
        raise FlowError(f"{where}: no die size or cell count")
    return die, cells


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"  # abc hangs under a long TMPDIR
    return flow_home, env


def run(command, log_path, env, minutes):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=WORK, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log_path}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log_path}")


def flow(flow_home, env, cores):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(WORK, folder), ignore_errors=True)
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}", "finish"]
    run(command, os.path.join(WORK, "flow.log"), env, FLOW_MINUTES)


def corner_report(flow_home, env, corner):
    results = os.path.join(WORK, "results", STAGE)
    report = os.path.join(WORK, f"slack_{corner}.rpt")
    if os.path.exists(report):
        os.remove(report)
    corner_env = dict(env)
    corner_env.update({
        "CORNER_LIBS": os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib",
                                    CORNER_LIBS[corner]),
        "FINAL_ODB": os.path.join(results, "6_final.odb"),
        "FINAL_SPEF": os.path.join(results, "6_final.spef"),
        "COUNTER_SDC": os.path.join(FLOW_DIR, "counter.sdc"),
        "SLACK_REPORT": report,
    })
    for name in ("FINAL_ODB", "FINAL_SPEF"):
        read(corner_env[name])
    command = ["openroad", "-no_init", "-no_splash", "-exit",
               os.path.join(FLOW_DIR, "slack.tcl")]
    run(command, os.path.join(WORK, f"slack_{corner}.log"), corner_env, STA_MINUTES)
    return read(report), report


def main():
    cores = int(os.environ.get("NUM_CORES", "2"))
    try:
        flow_home, env = environment()
        os.makedirs(WORK, exist_ok=True)
        start = time.monotonic()
        flow(flow_home, env, cores)
        minutes = (time.monotonic() - start) / 60

        slacks = {}
        for corner in CORNER_LIBS:
            text, where = corner_report(flow_home, env, corner)
            slacks[corner] = worst_slacks(text, where)
        setup, hold = worst(slacks)
        (width, height), cells = design(text, where)

        route_log = os.path.join(WORK, "logs", STAGE, "5_2_route.log")
        violations = route_violations(read(route_log), route_log)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cells = {cells}")
    print(f"die_width_um = {width:.2f}")
    print(f"die_height_um = {height:.2f}")
    print(f"flow_minutes = {minutes:.1f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
