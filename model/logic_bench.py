# ==============================================================================
# logic_bench.py              counter logic bench and reset test in Icarus
# ==============================================================================
"""Runs the counter's two Icarus testbenches and prints their figures.

The logic bench replays the model's spike trains and checks every frame's
count and OVF. The reset test counts unknown output bits after resets. Both
are built from rtl/counter.sv as it stands. The run fails, rather than
printing a figure, when a tool, a file or a line of output fails.
"""

import argparse
import os
import re
import subprocess
import sys

from model import counter_cases, pixel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = os.path.join(ROOT, "tests", "cases", "logic_parameters.json")
COUNTER = os.path.join(ROOT, "rtl", "counter.sv")
COUNTER_BENCH = os.path.join(ROOT, "benches", "counter_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "counter_reset_tb.sv")
TIMEOUT = 600                       # s, each tool run

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")


class BenchError(RuntimeError):
    """A testbench that did not run to its figures."""


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def read_figures(text, names):
    """The integer figures of a testbench's output, each named exactly once.

    Any line with an equals sign must be a figure of names, and no line may
    carry a simulator error.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if "ERROR" in stripped or stripped.startswith(("FATAL", "VVP")):
            raise BenchError(f"output line {number}: {stripped}")
        if "=" not in stripped:
            continue
        match = FIGURE.match(stripped)
        if not match:
            raise BenchError(f"output line {number} not parsed: {stripped}")
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"output line {number}: unexpected figure {name}")
        if name in found:
            raise BenchError(f"output line {number}: {name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def _run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]}: not found") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]}: no result within {TIMEOUT} s") from error
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result


def simulate(bench, counter, folder, arguments=()):
    """Build one testbench with the counter and return what vvp printed."""
    for path in (bench, counter):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    name = os.path.splitext(os.path.basename(bench))[0]
    program = os.path.join(folder, f"{name}.vvp")
    _run(["iverilog", "-g2012", "-Wall", "-o", program, bench, counter],
         os.path.join(folder, f"{name}_build.log"))

    # vvp reports its own runtime errors on stderr and still exits with 0.
    result = _run(["vvp", "-n", program, *arguments], os.path.join(folder, f"{name}.log"))
    if result.stderr.strip():
        raise BenchError(f"vvp: {result.stderr.strip().splitlines()[0]}")
    return result.stdout


def counter_bench(stimulus, checks, folder, counter=COUNTER):
    output = simulate(COUNTER_BENCH, counter, folder, [f"+stimulus={stimulus}"])
    figures = read_figures(output, ("frames_checked", "failures"))
    if figures["frames_checked"] != checks:
        raise BenchError(f"{figures['frames_checked']} frames checked of {checks} written")
    return figures


def reset_test(folder, counter=COUNTER):
    return read_figures(simulate(RESET_BENCH, counter, folder),
                        ("reset_samples", "unknown_outputs"))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="counter logic bench and reset test")
    parser.add_argument("--counter", default=COUNTER, help="counter RTL")
    parser.add_argument("--parameters", default=PARAMETERS, help="model parameters")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)

    try:
        timeline = counter_cases.build(pixel.Parameters.load(arguments.parameters))
        stimulus = os.path.join(folder, "counter_stimulus.txt")
        counter_cases.write(stimulus, timeline)
        figures = counter_bench(stimulus, len(timeline.checks), folder, arguments.counter)
        figures.update(reset_test(folder, arguments.counter))
    except (BenchError, OSError, KeyError, TypeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    figures["spikes"] = int(timeline.spikes.size)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
