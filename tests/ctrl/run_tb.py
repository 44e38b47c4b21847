#!/usr/bin/env python3
"""Run the conversion controller's bench (tests/ctrl/tb_db_ctrl.sv) under Icarus Verilog.

Usage: python3 tests/ctrl/run_tb.py [OUT_DIR]

OUT_DIR holds the compiled bench and its log: the argument, else $SIGNOFF_DIR, else build/ctrl
under the project's root. The bench's output is echoed; the last line printed is
"failures = N", N the number of failing cases, as the bench counted them.

Exit status: 0 when the bench compiled, ran to its end and its output was read in full (failing
cases included: the row judges N); non-zero when iverilog or vvp is missing, fails or times out,
when no "failures =" line was printed, when a case line is garbled, or when N disagrees with
the FAIL lines. No figure is printed then, so nothing reads as a measured zero.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "tests/ctrl/tb_db_ctrl.sv", ROOT / "rtl/db_ctrl.sv"]
TIME_OUT_S = 600

CASE = re.compile(r"^case (\S+): (pass|FAIL \(.*\))$")
FAILURES = re.compile(r"^failures = (\d+)$")


def die(message):
    print(f"run_tb: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIME_OUT_S)
    except subprocess.TimeoutExpired:
        die(f"time-out after {TIME_OUT_S} s: {' '.join(map(str, command))}")


def main():
    if len(sys.argv) > 2:
        die("usage: run_tb.py [OUT_DIR]")
    out = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build/ctrl")
    out = out if out.is_absolute() else Path.cwd() / out
    out.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            die(f"{tool} not found")
    for source in SOURCES:
        if not source.is_file():
            die(f"missing {source}")

    vvp_file = out / "tb_db_ctrl.vvp"
    if vvp_file.exists():
        vvp_file.unlink()
    compiled = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp_file), *map(str, SOURCES)], ROOT)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not vvp_file.is_file():
        die(f"iverilog failed (exit {compiled.returncode})")

    ran = run(["vvp", "-n", str(vvp_file)], out)
    (out / "tb_db_ctrl.log").write_text(ran.stdout + ran.stderr)
    lines = ran.stdout.splitlines()
    for line in lines:
        if not FAILURES.match(line):
            print(line)
    if ran.stderr:
        sys.stderr.write(ran.stderr)
    if ran.returncode != 0:
        die(f"vvp failed (exit {ran.returncode})")

    counted = [int(m[1]) for m in map(FAILURES.match, lines) if m]
    if len(counted) != 1:
        die(f"expected one 'failures =' line, found {len(counted)}")
    cases = [line for line in lines if line.startswith("case ")]
    garbled = [line for line in cases if not CASE.match(line)]
    if garbled:
        die(f"unreadable case line: {garbled[0]!r}")
    if not cases:
        die("no case ran")
    names = [CASE.match(line)[1] for line in cases]
    if len(set(names)) != len(names):
        die("a case name is repeated")
    failed = sum(CASE.match(line)[2] != "pass" for line in cases)
    if failed != counted[0]:
        die(f"the bench printed failures = {counted[0]} but {failed} case lines say FAIL")
    print(f"cases = {len(cases)}")
    print(f"failures = {counted[0]}")


if __name__ == "__main__":
    main()
