# ============================================================================
# summary.py  figures of the crossing runs in one text file
# ============================================================================

import os
import re
import sys


def read_run(folder, bench, corner):
    stem = os.path.join(folder, f"{bench}_{corner}")
    try:
        with open(stem + ".status") as handle:
            status = int(handle.read().strip())
    except (OSError, ValueError):
        status = None
    try:
        with open(stem + ".log") as handle:
            lines = handle.read().splitlines()
    except OSError:
        lines = []

    figures = []
    rows = []
    hidden = 0
    netlist = "not reported"
    prefix = f"{bench} {corner}: "
    for line in lines:
        if line.startswith(prefix):
            for item in line[len(prefix):].split(", "):
                name, _, value = item.partition("=")
                more = re.fullmatch(r"(.*) and (\d+) more", value.strip())
                if more:
                    value, hidden = more.group(1), int(more.group(2))
                figures.append((name.strip(), value.strip()))
        elif line.startswith("row "):
            rows.append(line)
        elif line.startswith("Not a sign-off. "):
            netlist = line[len("Not a sign-off. "):].split("; runs in")[0]

    # signoff shortens a long figure line, and the figures it leaves out are
    # the post script's last ones, so they are read from its log.
    if hidden:
        post = os.path.join(stem, "spec", bench, corner, "post.log")
        known = {name for name, _ in figures}
        try:
            with open(post) as handle:
                for line in handle:
                    name, equals, value = line.partition(" = ")
                    if equals and name not in known:
                        figures.append((name.strip(), value.strip()))
                        hidden -= 1
        except OSError:
            pass
    return status, figures, rows, lines, hidden, netlist


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: summary.py FOLDER BENCH:CORNER ...")
    folder = sys.argv[1]
    runs = [argument.split(":", 1) for argument in sys.argv[2:]]

    failed = 0
    missed = 0
    refused = 0
    for bench, corner in runs:
        status, figures, rows, lines, hidden, netlist = read_run(folder, bench, corner)

        # A missing status file means the run never finished, and no figure
        # line is a failure even with exit 0. signoff sim exits 1 on a missed
        # binding row, which is a finished run.
        missed_here = [row for row in rows if ", missed on" in row]
        missed += len(missed_here)
        if status != 0:
            refused += 1
        if status is None:
            verdict = "FAILED, no exit status"
        elif not figures:
            verdict = f"FAILED, no figures printed, exit {status}"
        elif status == 1 and missed_here:
            verdict = "ran, a row missed, exit 1"
        elif status != 0:
            verdict = f"FAILED, exit {status}"
        else:
            verdict = "ran"
        if verdict.startswith("FAILED"):
            failed += 1

        print(f"---- {bench} at {corner}: {verdict} ----")
        print(netlist)
        width = max((len(name) for name, _ in figures), default=0)
        for name, value in figures:
            print(f"{name:<{width}} = {value}")
        if hidden:
            print(f"{hidden} more figures are only in the run folder")
        for row in rows:
            print(row)
        if verdict.startswith("FAILED"):
            for line in lines[-15:]:
                print(f"| {line}")
        print()

    print(f"{len(runs)} runs, {failed} failed, {refused} with a non-zero exit, "
          f"{missed} row lines missed (stretch rows included)")
    sys.exit(1 if refused else 0)


if __name__ == "__main__":
    main()
