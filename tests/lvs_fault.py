#!/usr/bin/env python3
"""The controller's LVS (flow/lvs.py) against a planted difference, by hand on a finished flow.

Usage: python3 tests/lvs_fault.py [FLOW_OUT]   (make lvsfault; FLOW_OUT defaults to build/flow)

FLOW_OUT is a finished `make flow` (or flow/run.py) folder: its results, 6_final.gds and 6_final.v,
are read and never changed. Runs flow/lvs.py on them as it is, which must report
lvs_mismatches = 0, then copies flow/lvs.py and flow/lvs_extract.tcl into a temporary folder,
applies tests/faults/lvs_swap_nets.patch there (a deliberate test bug: one pair of connections of
the netlist swapped) and runs the copy, which must report lvs_mismatches above 0. Outside CI: it
needs a finished flow (~4 CPU-minutes); the two LVS runs take a few CPU-seconds.

Prints lvs_clean_mismatches, lvs_fault_mismatches and caught (1 or 0), then cpu_seconds. Exit 0
only when the clean run matches and the planted difference is caught; a run that crashes, prints
no figure or exits non-zero fails the test.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/lvs_swap_nets.patch"
RESULTS = "orfs/results/sky130hd/db_ctrl/base"


def lvs_figure(script, results, out):
    done = subprocess.run([sys.executable, str(script), str(results), str(out)], capture_output=True,
                          text=True, timeout=900)
    sys.stderr.write(done.stderr)
    found = re.findall(r"^lvs_mismatches = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        print(f"tests/lvs_fault.py: {script} exited {done.returncode} with {len(found)} lvs_mismatches lines")
        sys.exit(1)
    return int(found[0])


def main():
    flow_out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/flow").resolve()
    results = flow_out / RESULTS
    for name in ("6_final.gds", "6_final.v"):
        if not (results / name).is_file():
            print(f"tests/lvs_fault.py: no {results / name}: run make flow first")
            sys.exit(1)
    if not shutil.which("patch"):
        print("tests/lvs_fault.py: patch not found")
        sys.exit(1)
    work = flow_out / "lvs_fault"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    clean = lvs_figure(ROOT / "flow/lvs.py", results, work / "clean")
    copy = Path(tempfile.mkdtemp(prefix="lvs_fault_", dir=work))
    (copy / "flow").mkdir()
    for name in ("lvs.py", "lvs_extract.tcl"):
        shutil.copy(ROOT / "flow" / name, copy / "flow" / name)
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    if done.returncode != 0:
        print(f"tests/lvs_fault.py: the patch does not apply:\n{done.stdout}{done.stderr}")
        sys.exit(1)
    planted = lvs_figure(copy / "flow/lvs.py", results, work / "fault")
    caught = int(clean == 0 and planted > 0)
    print(f"lvs_clean_mismatches = {clean}")
    print(f"lvs_fault_mismatches = {planted}")
    print(f"caught = {caught}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")
    sys.exit(0 if caught else 1)


if __name__ == "__main__":
    main()
