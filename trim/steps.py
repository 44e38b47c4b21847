#!/usr/bin/env python3
"""The trim's nominal transfer at tt: trim/steps_tt.json, for the production trim (trim/db_trim.py).

usage: steps.py [--log RUN_LOG] [--out trim/steps_tt.json]

Runs `signoff sim signoff/dense-bridge.toml bridge_codes --corner tt --schematic --out
build/trim/bridge_codes` (the bridge alone, VGP and VGN held at VDD_BR/2, mu = i0 / (i0 - i1) at
each code), or with --log reads the run.log of such a run, and keeps its reference condition
(25 C, 1.8 V: the lines `condition 0 code C mu M`): mu at the mid code 31/31, at the coarse codes
0, 1, every fourth code to 60, 31, 32, 34, 62 and 63 (fine 31), and at the fine codes 0, 31 and
63 (coarse 31). The extraction holds capacitance only, so the schematic's DC lines are the
extracted bridge's.

This is the design's nominal trim transfer: a production trim knows nothing else about a die.
Why the transfer and not two mean steps: the coarse rheostats' steps run from ~0.018 in mu near
the mid code to ~0.022 at the range's ends (doc/bridge.md, Coarse steps and fine range), so a
carry with the mean step would miss by up to ~14 % of a step (~0.5 C at 25 C), twice the
specification's trim error; the fine rheostat's steps fall ~8 % from code 0 to 63.

Exits non-zero, writing nothing, when the run fails or its lines are missing, repeated, garbled,
or do not rise with the coarse and the fine code."""
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = "trim/steps_tt.json"
RUN = "build/trim/bridge_codes"
CMD = ["signoff", "sim", "signoff/dense-bridge.toml", "bridge_codes", "--corner", "tt",
       "--schematic", "--out", RUN]
LOG = RUN + "/spec/bridge_codes/tt/run.log"
MID = 64 * 31 + 31
COARSE = [0, 1] + list(range(4, 61, 4)) + [31, 34, 62, 63]   # at fine 31
FINE = [0, 31, 63]                                            # at coarse 31
NUM = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class StepsError(Exception):
    pass


def parse(text):
    """{code: mu} of condition 0 (25 C, 1.8 V), or raise StepsError."""
    mus = {}
    for line in text.splitlines():
        if not line.startswith("condition 0 "):
            continue
        m = re.fullmatch(rf"condition 0 code (\d+) mu {NUM}\s*", line)
        if not m:
            raise StepsError(f"garbled line: {line!r}")
        code = int(m.group(1))
        if code in mus:
            raise StepsError(f"code {code} twice in condition 0")
        mus[code] = float(m.group(2))
    want = {64 * c + 31 for c in COARSE} | {64 * 31 + f for f in FINE}
    if set(mus) != want:
        raise StepsError(f"condition 0's codes {sorted(mus)} are not bridge_codes' {sorted(want)}")
    coarse = sorted(COARSE)
    cm = [mus[64 * c + 31] for c in coarse]
    fm = [mus[64 * 31 + f] for f in FINE]
    if any(b <= a for a, b in zip(cm, cm[1:])) or any(b <= a for a, b in zip(fm, fm[1:])):
        raise StepsError("mu does not rise with the coarse and the fine code")
    return coarse, cm, fm


def render(coarse, cm, fm, source):
    mid = fm[1]
    step_c = (cm[-1] - cm[0]) / 63
    step_f = (fm[2] - fm[0]) / 63
    largest = max(cm[1] - cm[0], cm[coarse.index(32)] - cm[coarse.index(31)], cm[-1] - cm[-2])
    doc = {
        "generated": "by trim/steps.py from bridge_codes at tt, 25 C, 1.8 V (its condition 0 "
                     "lines); do not edit, run make trimsteps",
        "source": source,
        "about": "the design's nominal trim transfer: mu at the coarse codes (fine 31) and at the "
                 "fine codes (coarse 31); mu rises with either code",
        "mu_mid": mid,
        "coarse_codes": coarse,
        "coarse_mu": cm,
        "fine_codes": FINE,
        "fine_mu": fm,
        "coarse_step_mean": step_c,
        "fine_step_mean": step_f,
        "fine_range_coarse_steps": (fm[2] - fm[0]) / largest,
    }
    return json.dumps(doc, indent=2) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--log", help="read this bridge_codes run.log instead of running the bench")
    ap.add_argument("--source", help="the run's name for the file (default: the command)")
    ap.add_argument("--out", default=os.path.join(ROOT, OUT))
    args = ap.parse_args(argv)
    log = args.log
    source = args.source or (f"run.log {log}" if log else " ".join(CMD))
    if not log:
        r = subprocess.run(CMD, cwd=ROOT)
        if r.returncode not in (0, 1):
            # signoff sim exits 1 when a row of the bench is missed (bridge_codes' term drift is
            # on signoff/pending); the lines are read either way, and a missing one fails below
            print("steps: the bench failed", file=sys.stderr)
            return 1
        log = os.path.join(ROOT, LOG)
    try:
        with open(log) as f:
            coarse, cm, fm = parse(f.read())
    except (OSError, StepsError) as e:
        print(f"steps: error: {e}", file=sys.stderr)
        return 1
    text = render(coarse, cm, fm, source)
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, args.out)
    d = json.loads(text)
    print(f"steps: mu(31/31) {d['mu_mid']:.6f}, mean coarse step {d['coarse_step_mean']:.6f}, "
          f"mean fine step {d['fine_step_mean']:.3e}, fine range "
          f"{d['fine_range_coarse_steps']:.4f} largest coarse steps; wrote {os.path.relpath(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
