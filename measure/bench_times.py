#!/usr/bin/env python3
"""Time of each bench run of a signoff run, and the run's CPU-minutes (design review F6, R10).

usage: bench_times.py [--times FILE] RUN_FOLDER [RUN_FOLDER ...]

Walks each signoff run's folder (e.g. build/signoff/dense-bridge) for run folders holding a deck's
run.log or a command's command.log, and prints each run's wall time, from its first regular file
to its last, sorted, with their sum. Given the file that bash's `times` wrote right after the runs
(second line: user and system time of the shell's children, i.e. the whole signoff runs with every
simulation, extraction and check they started), it also prints their CPU-minutes against the
budget of 150 (the architecture, Rows and benches). Exits non-zero when it finds no run or cannot
read the times file (the times would be missing, not zero)."""
import os
import re
import sys

BUDGET_CPU_MIN = 150


def runs(top):
    for folder, _dirs, files in os.walk(top):
        if "run.log" not in files and "command.log" not in files:
            continue
        # regular files only: a run folder links to the compiled controller, whose time is older
        paths = [os.path.join(folder, f) for f in files]
        stamps = [os.lstat(p).st_mtime for p in paths if not os.path.islink(p)]
        yield os.path.relpath(folder, top), max(stamps) - min(stamps)


def bash_seconds(text):
    """'12m5.123s' -> 725.123"""
    m = re.fullmatch(r"(\d+)m([\d.]+)s", text)
    if not m:
        raise ValueError(f"unparsed time {text!r}")
    return 60 * int(m.group(1)) + float(m.group(2))


def children_cpu(path):
    """CPU seconds (user + system) of the children, from the second line of bash's `times`."""
    with open(path) as f:
        lines = [l.split() for l in f if l.strip()]
    if len(lines) != 2 or len(lines[1]) != 2:
        raise ValueError(f"{path}: expected two lines of two times from bash's times")
    return sum(bash_seconds(t) for t in lines[1])


def main(argv):
    args = argv[1:]
    times = None
    if len(args) >= 2 and args[0] == "--times":
        times, args = args[1], args[2:]
    if not args:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    found = sorted(((os.path.join(top, name), sec) for top in args for name, sec in runs(top)),
                   key=lambda r: -r[1])
    if not found:
        print(f"bench_times: no bench runs under {' '.join(args)}", file=sys.stderr)
        return 1
    print(f"== bench wall times ({' '.join(args)})")
    for name, sec in found:
        print(f"{sec:8.1f} s  {name}")
    total = sum(s for _, s in found)
    print(f"{total:8.1f} s  in all ({len(found)} runs, one ngspice thread each; they run in parallel):"
          f" {total / 60:.1f} minutes of runs")
    if times:
        try:
            cpu = children_cpu(times)
        except (OSError, ValueError) as e:
            print(f"bench_times: error: {e}", file=sys.stderr)
            return 1
        verdict = "within" if cpu / 60 <= BUDGET_CPU_MIN else "OVER"
        print(f"== CPU-minutes of the signoff runs (user + system of all they started): {cpu / 60:.1f}"
              f" ({verdict} the budget of {BUDGET_CPU_MIN})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
