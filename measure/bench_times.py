#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run (design review R10: CI time on 2 cores).

Walks the run's folder (default build/signoff/dense-bridge) for run folders holding a deck's
run.log or a command's command.log, and prints each run's wall time, from its first regular file
to its last, sorted, with the total. Exits non-zero when it finds no run (the times would be missing, not zero)."""
import os
import sys


def runs(top):
    for folder, _dirs, files in os.walk(top):
        if "run.log" not in files and "command.log" not in files:
            continue
        # regular files only: a run folder links to the compiled controller, whose time is older
        paths = [os.path.join(folder, f) for f in files]
        stamps = [os.lstat(p).st_mtime for p in paths if not os.path.islink(p)]
        yield os.path.relpath(folder, top), max(stamps) - min(stamps)


def main(argv):
    top = argv[1] if len(argv) > 1 else "build/signoff/dense-bridge"
    found = sorted(runs(top), key=lambda r: -r[1])
    if not found:
        print(f"bench_times: no bench runs under {top}", file=sys.stderr)
        return 1
    print(f"== bench wall times ({top})")
    for name, sec in found:
        print(f"{sec:8.1f} s  {name}")
    print(f"{sum(s for _, s in found):8.1f} s  in all ({len(found)} runs; they run in parallel)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
