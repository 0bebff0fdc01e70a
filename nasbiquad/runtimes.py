# ============================================================================
# runtimes.py  ngspice time of every bench run of a sign-off
# ============================================================================
"""Prints the ngspice analysis time of each run under a sign-off folder.

Each deck ends with `rusage totaltime`, which ngspice writes to the run's
log. A run folder whose logs hold no such line is printed as such.
"""

import glob
import os
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def run_seconds(folder):
    total = None
    for log in sorted(glob.glob(os.path.join(folder, "*.log"))):
        with open(log, errors="replace") as handle:
            found = PATTERN.findall(handle.read())
        if found:
            total = (total or 0.0) + float(found[-1])
    return total


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m nasbiquad.runtimes SIGNOFF_OUT_FOLDER", file=sys.stderr)
        return 2
    runs = sorted(glob.glob(os.path.join(argv[1], "spec", "*", "*")))
    if not runs:
        print(f"no bench runs under {argv[1]}/spec", file=sys.stderr)
        return 1
    print(f"{'bench':<18} {'run':<22} {'ngspice s':>10}")
    for folder in runs:
        bench, run = folder.split(os.sep)[-2:]
        seconds = run_seconds(folder)
        shown = f"{seconds:10.1f}" if seconds is not None else "  no ngspice time in its logs"
        print(f"{bench:<18} {run:<22} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
