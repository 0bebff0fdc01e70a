# ============================================================================
# runtimes.py  wall time of every bench run of a sign-off
# ============================================================================
"""Prints the wall time of each bench run under a sign-off folder.

A run starts when signoff writes its deck or header into the run folder and
ends with the last log written there, so the time is read from the folder's
file times. It includes the post script, and for command benches every
ngspice run of the command.
"""

import glob
import os
import sys

START_FILES = ("run.sp", "header.spice", "cells.spice")


def run_seconds(folder):
    starts = [os.path.getmtime(os.path.join(folder, name))
              for name in START_FILES if os.path.exists(os.path.join(folder, name))]
    logs = [os.path.getmtime(path) for path in glob.glob(os.path.join(folder, "*.log"))]
    if not starts or not logs:
        return None
    return max(logs) - min(starts)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m nasbiquad.runtimes SIGNOFF_OUT_FOLDER", file=sys.stderr)
        return 2
    runs = sorted(glob.glob(os.path.join(argv[1], "spec", "*", "*")))
    if not runs:
        print(f"no bench runs under {argv[1]}/spec", file=sys.stderr)
        return 1
    print(f"{'bench':<18} {'run':<22} {'wall s':>8}")
    for folder in runs:
        bench, run = folder.split(os.sep)[-2:]
        seconds = run_seconds(folder)
        shown = f"{seconds:8.1f}" if seconds is not None else "  no deck or log in the run folder"
        print(f"{bench:<18} {run:<22} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
