# ==============================================================================
# timepoints.py                     transient cost of a bench from its log
# ==============================================================================
"""Transient timepoints of a bench run, summed over its transient analyses.

Each deck calls ``rusage tranpoints`` after every ``tran``, so its log holds
one "Transient timepoints = N" line a transient, accepted and rejected points
together. The sum is the bench's cost against the simulation budget.
"""

import os
import re
import sys

from model import measure

LINE = re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$")


def total(path):
    """Sum of every "Transient timepoints" line of an ngspice log."""
    if not os.path.isfile(path):
        raise measure.MeasurementError(f"{path}: no such file")
    points = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            match = LINE.match(line)
            if not match:
                continue
            if not match.group(1).isdigit():
                raise measure.MeasurementError(f"{path}:{number}: not a count: {match.group(1)}")
            points.append(int(match.group(1)))
    if not points:
        raise measure.MeasurementError(f"{path}: no transient timepoints reported")
    return sum(points)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"timepoints = {total(os.path.join(folder, 'run.log'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
