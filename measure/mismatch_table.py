#!/usr/bin/env python3
"""Each mismatch sample's figures and the worst, from a `make mismatch` run (design review F6, G4).

Usage: mismatch_table.py OUT [OUT ...]. Reads OUT/spec/values.csv of each folder that
`signoff sim signoff/mismatch.toml ... --samples 30 --out OUT` wrote (make mismatch: the short
benches in build/mismatch, the trimmed conversion in build/mismatch-trimmed) and the rows of
signoff/mismatch.toml that carry samples (their limits give the sense of "worst"), and prints a
Markdown table: one line a sample, one column a row, then the worst of each column and its limit (a
reported row, with no limit, gives its range).

A row with no value for a sample prints "none" there (signoff writes no sample's value for a row that
some sample left unmeasured, and none from a run whose bench exited non-zero); a row whose figure no
sample printed at all prints "not printed" (trimmed.frac_count_error until the trimmed bench prints
the fractional count). Either makes the script exit non-zero: a missing figure is never a pass.

Then the trimmed bench's one-die check of each sample (design review G4), read from each sample's
run log (OUT/spec/trimmed/*sample_N/command.log), so that a sample whose check failed, and whose
bench therefore exited non-zero with no figure judged, still shows its two ratios: trim_check_mu
(the trim session's), mu_ideal (the conversion's), their difference, and whether it is within 1e-4."""
import csv
import glob
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402

CONFIG = "signoff/mismatch.toml"
CHECK_LIMIT = 1e-4  # benches/trimmed.py's


def rows_with_samples(path):
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    return [s for s in cfg.get("spec", []) if s.get("samples")]


def read_values(outs, names):
    """sample -> row -> value from the folders' values.csv; raises ValueError on an unparsed value."""
    table = {}
    for out in outs:
        with open(os.path.join(out, "spec", "values.csv")) as f:
            for rec in csv.DictReader(f):
                m = re.fullmatch(r".* sample (\d+)", rec.get("where", ""))
                if rec.get("row") in names and m:
                    try:
                        table.setdefault(int(m.group(1)), {})[rec["row"]] = float(rec["value"])
                    except ValueError:
                        raise ValueError(f"unparsed value {rec['value']!r} of {rec['row']}")
    return table


def checks(outs):
    """sample -> (trim_check_mu, mu_ideal) or None, from the trimmed bench's run logs."""
    found = {}
    for out in outs:
        for log in glob.glob(os.path.join(out, "spec", "trimmed", "*sample_*", "command.log")):
            m = re.search(r"sample_(\d+)$", os.path.dirname(log))
            if not m:
                continue
            figs = bitstream.read_figures(log)
            pair = (figs.get("trim_check_mu"), figs.get("mu_ideal"))
            found[int(m.group(1))] = None if None in pair else pair
    return found


def main(argv):
    outs = argv[1:] or ["build/mismatch"]
    try:
        rows = rows_with_samples(CONFIG)
        names = [r["name"] for r in rows]
        table = read_values(outs, names)
        ck = checks(outs)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"mismatch_table: error: {e}", file=sys.stderr)
        return 1
    if not table and not ck:
        print(f"mismatch_table: error: no sample values in {', '.join(outs)}", file=sys.stderr)
        return 1
    printed = {n for k in table for n in table[k]}
    status = 0
    samples = sorted(set(table) | set(ck))
    print(f"== mismatch samples ({', '.join(outs)})")
    print("| sample | " + " | ".join(f"{r['name']} ({r.get('unit', '')})" for r in rows) + " |")
    print("|---" * (len(rows) + 1) + "|")
    for k in samples:
        cells = []
        for n in names:
            v = table.get(k, {}).get(n)
            if n not in printed:
                cells.append("not printed")
            else:
                cells.append("none" if v is None else f"{v:.4g}")
            status |= v is None
        print(f"| {k} | " + " | ".join(cells) + " |")
    worst, limits = [], []
    for r in rows:
        vals = [table[k][r["name"]] for k in table if r["name"] in table[k]]
        if r["name"] not in printed:
            worst.append("not printed")
            limits.append(f"at most {r['max']}" if "max" in r else
                          f"at least {r['min']}" if "min" in r else "reported")
        elif "max" in r:
            worst.append(f"{max(vals):.4g}" if vals else "none")
            limits.append(f"at most {r['max']}")
        elif "min" in r:
            worst.append(f"{min(vals):.4g}" if vals else "none")
            limits.append(f"at least {r['min']}")
        else:  # a reported row: its range
            worst.append(f"{min(vals):.4g} to {max(vals):.4g}" if vals else "none")
            limits.append("reported")
    print("| worst | " + " | ".join(worst) + " |")
    print("| limit | " + " | ".join(limits) + " |")
    for n in names:
        if n not in printed:
            fig = next(r["figure"] for r in rows if r["name"] == n)
            print(f"{n}: not printed (no sample's run in these folders printed {fig})")

    print()
    print("== the trimmed bench's one-die check (trim session's ratio at the conversion's code and "
          "temperature against the conversion's mu_ideal)")
    if not ck:
        print("no trimmed run log found: the check is not shown")
        status = 1
    else:
        print("| sample | trim_check_mu | mu_ideal | difference | within 1e-4 |")
        print("|---|---|---|---|---|")
        worst = None
        for k in sorted(ck):
            if ck[k] is None:
                print(f"| {k} | none | none | none | not checked (the run printed no pair) |")
                status = 1
                continue
            a, b = ck[k]
            d = a - b
            ok = abs(d) <= CHECK_LIMIT
            status |= not ok
            worst = d if worst is None or abs(d) > abs(worst) else worst
            print(f"| {k} | {a:.9f} | {b:.9f} | {d:+.3e} | {'yes' if ok else 'no'} |")
        print(f"| worst | | | {'none' if worst is None else f'{worst:+.3e}'} | limit 1e-4 |")
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
