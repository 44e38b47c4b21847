#!/usr/bin/env python3
"""Each mismatch sample's figures and the worst, from a `make mismatch` run (design review F6).

Reads OUT/spec/values.csv that `signoff sim signoff/mismatch.toml ... --samples 30 --out OUT` wrote
and the rows of signoff/mismatch.toml that carry samples (their limits give the sense of "worst"),
and prints a Markdown table: one line a sample, one column a row, then the worst of each column and
its limit (a reported row, with no limit, gives its range). A row with no value for a sample prints
"none" there (signoff writes no sample's value for a row that some sample left unmeasured), and
the script exits non-zero (a missing figure is never a pass)."""
import csv
import os
import re
import sys
import tomllib

CONFIG = "signoff/mismatch.toml"


def rows_with_samples(path):
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    return [s for s in cfg.get("spec", []) if s.get("samples")]


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/mismatch"
    values = os.path.join(out, "spec", "values.csv")
    try:
        rows = rows_with_samples(CONFIG)
        with open(values) as f:
            records = list(csv.DictReader(f))
    except (OSError, tomllib.TOMLDecodeError) as e:
        print(f"mismatch_table: error: {e}", file=sys.stderr)
        return 1
    names = [r["name"] for r in rows]
    table = {}  # sample -> name -> value
    for rec in records:
        m = re.fullmatch(r"\S+ sample (\d+)", rec.get("where", ""))
        if rec.get("row") in names and m:
            try:
                table.setdefault(int(m.group(1)), {})[rec["row"]] = float(rec["value"])
            except ValueError:
                print(f"mismatch_table: error: unparsed value {rec['value']!r} of {rec['row']}",
                      file=sys.stderr)
                return 1
    if not table:
        print(f"mismatch_table: error: no sample values in {values}", file=sys.stderr)
        return 1
    status = 0
    print(f"== mismatch samples ({values})")
    print("| sample | " + " | ".join(f"{r['name']} ({r.get('unit', '')})" for r in rows) + " |")
    print("|---" * (len(rows) + 1) + "|")
    for k in sorted(table):
        cells = []
        for n in names:
            v = table[k].get(n)
            cells.append("none" if v is None else f"{v:.4g}")
            status |= v is None
        print(f"| {k} | " + " | ".join(cells) + " |")
    worst, limits = [], []
    for r in rows:
        vals = [table[k][r["name"]] for k in table if r["name"] in table[k]]
        if "max" in r:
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
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
