#!/usr/bin/env python3
"""make datasheet: doc/datasheet.md and its plots, generated from one sign-off run folder.

    python3 doc/datasheet.py [RUN] [--wake DIR] [--note TEXT] [--out FILE] [--plots DIR]

RUN is the folder that `signoff run signoff/dense-bridge.toml` leaves (default
build/signoff/dense-bridge, the one `make test` leaves). Read from it: spec/table.md and
spec/values.csv (every row, its limit, worst value and where), report.json (the verdict, the
signoff version, the planted faults, the pending reasons the run saw), and the benches' run
folders for the plots:
  spec/bridge_dc/CORNER/run.log     density at -40, 25, 125 C, mid code and trimmed at 25 C
  spec/bridge_codes/CORNER/run.log  the trim transfer: density at 25 C, 1.8 V against code
  spec/noise/CORNER/noise_dens.raw  the noise densities (with noise_facts.txt: the sensitivity)
  spec/wakeup/CORNER/wake_vectors.txt and run.log   the wake-up transient (benches/wake.sp)
A bench's files are needed at every corner where values.csv holds one of its rows; --wake DIR
takes the wake-up files from another run folder of the same layout (a `signoff sim ... wakeup
--out DIR`), named as such in the datasheet. Read from the tree: the configuration
(signoff/dense-bridge.toml and the limits file it includes: corners and rows), signoff/pending
(reasons of rows the run's report gives none for), tt's committed curve tables/bridge_tt.csv, the
layout picture layout/db_bridge.png, and the ports of spice/db_analog.sp and rtl/db_ctrl.sv (the
pin table below must name every one). The run is named by its folder, and by its commit when a
file RUN.commit beside the folder or RUN/commit.txt records one; otherwise the datasheet says it
names the folder only. --note adds a line given on the command line, printed as such. A row
the run gives no figure for whose reason (the report's, else signoff/pending's) starts with
"unmet" is failing elsewhere: it is listed among the missed rows, with no figure, not as not
measured.

Checks (exit 1 with a message, nothing written): a file above missing or unreadable; a table or
values line that does not parse, a table row that is not a row of the configuration, a measured
row without values in values.csv or whose worst value is not among them, a unit that differs; a
figure a plot needs missing, not a number, or differing from values.csv for the same corner
(bridge_dc's trimmed densities, the noise figure recomputed by measure/post_noise.py's own code,
t_wake from the vectors); a row not measured with no reason in the report or signoff/pending; a
port of the netlist or the RTL that the pin table does not name, or the reverse. Outputs are
written only when everything was read: first to a temporary folder, then moved into place.
"""
import argparse
import csv
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import post_noise  # noqa: E402  (the noise deck's own reader and chopping estimate)

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
PLOT_KB = 60          # each plot's size goal (kB); a larger one is reported, not refused

# ---- pins: the macro's (db_ctrl with db_analog), checked against the sources' port lists
PINS = [
    ("VDD, VSS", "supply", "1.62 to 1.98 V; VSS 0 V", "the macro's supply and ground"),
    ("CLK", "in", "VDD logic, 1 MHz", "conversion clock"),
    ("RST_N", "in", "VDD logic", "asynchronous reset, low active; released through two flops "
     "(hold low over two CLK rising edges at power-up)"),
    ("EN", "in", "VDD logic", "rising edge starts a conversion (wake, convert, sleep); falling "
     "edge clears READY or aborts; keep it low at least 3 CLK cycles and until READY is 0"),
    ("OSR[1:0]", "in", "VDD logic", "conversion length, latched when EN rises: 00 = 128, "
     "01 = 512 (product), 10 = 1024, 11 = 4096 cycles"),
    ("TRIM[11:0] (T11..T0)", "in", "VDD logic, static", "trim code 0..4095 = coarse x 64 + fine: "
     "T11..T6 coarse, T5..T0 fine; set by the one-point trim (make trim)"),
    ("COUNT[12:0]", "out", "0..4096", "ones among the conversion's decisions (sinc1)"),
    ("READY", "out", "VDD logic", "COUNT is the result of a complete conversion; the macro has "
     "put itself to sleep"),
]
# nets between the controller and the analog core (not macro pins)
INNER = [("PD_N", "db_ctrl to db_analog", "1 = analog blocks powered"),
         ("INT_RST", "db_ctrl to db_analog", "1 = integrator reset"),
         ("CMP_CLK", "db_ctrl to db_analog", "the comparator's clock, CLK gated"),
         ("CHOP", "db_ctrl to db_analog", "the integrator's chopper phase, f_clk/2 while converting"),
         ("BS", "db_analog to db_ctrl", "the comparator's held decision (the bit-stream)"),
         ("BSB", "db_analog", "its complement, to the RDAC's switches")]
# db_analog ports brought out for the benches' probes and forcing only
PROBES = ["VGP", "VGN", "OUTP", "OUTN"]
# the analog core's ports that are macro pins under another name
ANALOG_AS_PIN = {"VDD": "VDD, VSS", "VSS": "VDD, VSS",
                 **{f"T{i}": "TRIM[11:0] (T11..T0)" for i in range(12)}}


class Bad(Exception):
    """A file or figure the datasheet needs is missing or garbled."""


def need(path, what):
    p = Path(path)
    if not p.is_file():
        raise Bad(f"{what}: {p} is missing")
    return p


def num(text, where):
    try:
        v = float(text)
    except ValueError:
        raise Bad(f"{where}: {text!r} is not a number")
    if not math.isfinite(v):
        raise Bad(f"{where}: {text!r} is not a finite number")
    return v


def close(a, b, rel=1e-4, abs_=1e-9):
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), abs_)


# ---------------------------------------------------------------- the tree's configuration
def read_config(path):
    p = need(path, "configuration")
    try:
        top = tomllib.loads(p.read_text())
        inc_name = top.get("include")
        if not inc_name:
            raise Bad(f"{p}: no include of the limits file")
        inc = tomllib.loads(need(ROOT / inc_name, "limits file").read_text())
    except tomllib.TOMLDecodeError as e:
        raise Bad(f"{p} or its limits file does not parse: {e}")
    corners = inc.get("corner", []) + top.get("corner", [])
    if not corners:
        raise Bad(f"{p}: no [[corner]]")
    for c in corners:
        for k in ("name", "process", "vdd", "temp"):
            if k not in c:
                raise Bad(f"{p}: corner {c.get('name')!r} has no {k}")
    specs = []
    for s in inc.get("spec", []):
        specs.append(dict(s, locked=True))
    for s in top.get("spec", []):
        specs.append(dict(s, locked=False))
    abouts = {}
    for s in specs:
        for k in ("name", "about", "figure"):
            if k not in s:
                raise Bad(f"{p}: a [[spec]] has no {k}")
        if s["about"] in abouts:
            raise Bad(f"{p}: rows {abouts[s['about']]} and {s['name']} share the text {s['about']!r}")
        abouts[s["about"]] = s["name"]
    return {"corners": corners, "specs": specs, "by_about": abouts,
            "by_name": {s["name"]: s for s in specs}, "limits_file": inc_name}


def read_pending(path):
    p = need(path, "pending list")
    out = {}
    for n, line in enumerate(p.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise Bad(f"{p}:{n}: a key without a reason")
        out[parts[0]] = parts[1].strip()
    return out


# ---------------------------------------------------------------- the run's table and values
def read_table(path):
    p = need(path, "the run's table")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise Bad(f"{p}: no rows")
    cells = []
    for n, ln in enumerate(lines, 1):
        if not (ln.startswith("|") and ln.endswith("|")):
            raise Bad(f"{p}:{n}: not a table line: {ln[:60]!r}")
        cells.append([c.strip() for c in ln[1:-1].split("|")])
    if cells[0] != TABLE_HEAD:
        raise Bad(f"{p}: header {cells[0]} is not {TABLE_HEAD}")
    if not all(re.fullmatch(r"-+", c) for c in cells[1]) or len(cells[1]) != len(TABLE_HEAD):
        raise Bad(f"{p}: line 2 is not the header's rule")
    rows = []
    for n, c in enumerate(cells[2:], 3):
        if len(c) != len(TABLE_HEAD):
            raise Bad(f"{p}:{n}: {len(c)} cells, expected {len(TABLE_HEAD)}")
        r = dict(zip(TABLE_HEAD, c))
        if not r["Row"] or not r["Limit"] or not r["Status"]:
            raise Bad(f"{p}:{n}: an empty row text, limit or status")
        if "not measured" in r["Status"]:
            if r["Worst"] or r["Least"] or r["Greatest"]:
                raise Bad(f"{p}:{n}: 'not measured' with a value")
        else:
            for k in ("Worst", "Least", "Greatest"):
                r[k + "_v"] = num(r[k], f"{p}:{n} {k}")
            if not r["Where"]:
                raise Bad(f"{p}:{n}: a measured row without where")
        rows.append(r)
    return rows


def read_values(path, names):
    p = need(path, "the run's values")
    with open(p, newline="") as f:
        rd = csv.reader(f)
        try:
            head = next(rd)
        except StopIteration:
            raise Bad(f"{p}: empty")
        if head != VALUES_HEAD:
            raise Bad(f"{p}: header {head} is not {VALUES_HEAD}")
        out = {}
        for n, rec in enumerate(rd, 2):
            if len(rec) != len(VALUES_HEAD):
                raise Bad(f"{p}:{n}: {len(rec)} fields, expected {len(VALUES_HEAD)}")
            row, where, value, unit, netlist = rec
            if row not in names:
                raise Bad(f"{p}:{n}: {row!r} is not a row of the configuration")
            if not where:
                raise Bad(f"{p}:{n}: no where")
            out.setdefault(row, []).append(
                {"where": where, "value": num(value, f"{p}:{n}"), "unit": unit, "netlist": netlist})
    return out


def join_rows(cfg, table, values, report, pending, tpath):
    """Every row of the configuration with the run's entry (or none), in the table's order."""
    seen = set()
    rows = []
    items = {it["name"]: it for it in report["checks"]["spec"]["items"]}
    for r in table:
        name = cfg["by_about"].get(r["Row"])
        if name is None:
            raise Bad(f"{tpath}: row {r['Row']!r} is not a row of the configuration "
                      "(a run of another configuration?)")
        if name in seen:
            raise Bad(f"{tpath}: row {name} twice")
        seen.add(name)
        s = cfg["by_name"][name]
        vals = values.get(name, [])
        if "Worst_v" in r:
            if not vals:
                raise Bad(f"{tpath}: {name} has a worst value but no values in values.csv")
            if not any(close(r["Worst_v"], v["value"], 1e-3) for v in vals):
                raise Bad(f"{tpath}: {name}'s worst {r['Worst']} is none of its {len(vals)} "
                          "values in values.csv")
            units = {v["unit"] for v in vals}
            if units != {r["Unit"]}:
                raise Bad(f"{tpath}: {name}'s unit {r['Unit']!r} against {sorted(units)} in values.csv")
        elif vals:
            raise Bad(f"{tpath}: {name} is not measured but values.csv holds {len(vals)} values")
        reason = None
        if "Worst_v" in r and "missed" in r["Status"]:
            it = items.get(name, {})
            reason = it.get("pending") or pending.get(f"dense-bridge:spec:{name}") or pending.get(name)
            if not reason:
                raise Bad(f"{name} is missed and neither the run's report nor signoff/pending "
                          "gives a reason")
        if "Worst_v" not in r:
            it = items.get(name, {})
            reason = it.get("pending") or pending.get(f"dense-bridge:spec:{name}") or pending.get(name)
            if not reason:
                raise Bad(f"{name} is not measured and neither the run's report nor signoff/pending "
                          "gives a reason")
        # a row this run gives no figure for, which the pending list calls unmet (failing
        # elsewhere, on a bench or run outside this configuration): listed as missed, not as not
        # measured, with no figure
        failing = "Worst_v" not in r and reason.startswith("unmet")
        rows.append({"name": name, "spec": s, "run": r, "values": vals, "reason": reason,
                     "failing": failing})
    for s in cfg["specs"]:
        if s["name"] not in seen:
            rows.append({"name": s["name"], "spec": s, "run": None, "values": [],
                         "reason": "not in this run: the configuration holds the row, the run's "
                                   "table does not", "failing": False})
    return rows


def read_report(path):
    p = need(path, "the run's report")
    try:
        d = json.loads(p.read_text())
        d["verdict"], d["version"], d["checks"]["spec"]["items"], d["checks"]["faults"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise Bad(f"{p}: not a signoff report ({e})")
    return d


def run_commit(run):
    for p in (Path(str(run).rstrip("/") + ".commit"), Path(run) / "commit.txt"):
        if p.is_file():
            words = p.read_text().split()
            if not words or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]):
                raise Bad(f"{p}: not a commit")
            return words[0], p
    return None, None


# ---------------------------------------------------------------- bench logs
def bench_corners(cfg, values, bench):
    names = {c["name"] for c in cfg["corners"]}
    out = []
    for s in cfg["specs"]:
        if s["figure"].split(".")[0] == bench:
            for v in values.get(s["name"], []):
                if v["where"] in names and v["where"] not in out:
                    out.append(v["where"])
    return [c["name"] for c in cfg["corners"] if c["name"] in out]


def log_figures(path):
    figs = {}
    for line in need(path, "a bench's log").read_text(errors="replace").splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            figs[m.group(1)] = m.group(2)
    return figs


def log_number(figs, name, path):
    if name not in figs:
        raise Bad(f"{path}: no {name} line")
    return num(figs[name], f"{path} {name}")


def read_bridge_dc(run, corners, values):
    out = {}
    for c in corners:
        p = run / "spec" / "bridge_dc" / c / "run.log"
        f = log_figures(p)
        d = {k: log_number(f, k, p) for k in
             ("mu_m40", "mu_25", "mu_125", "trim_mu_m40", "trim_mu_25", "trim_mu_125", "trim_code")}
        for row, key in (("bridge_trim_mu_cold", "trim_mu_m40"), ("bridge_trim_mu_hot", "trim_mu_125")):
            for v in values.get(row, []):
                if v["where"] == c and not close(v["value"], d[key]):
                    raise Bad(f"{p}: {key} {d[key]} against {row} {v['value']} in values.csv")
        out[c] = d
    return out


def read_curve(path):
    p = need(path, "tt's committed bridge curve")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines or lines[0].strip() != "temp_c,mu":
        raise Bad(f"{p}: header is not temp_c,mu")
    t, mu = [], []
    for n, ln in enumerate(lines[1:], 2):
        parts = ln.split(",")
        if len(parts) != 2:
            raise Bad(f"{p}: line {ln!r}")
        t.append(num(parts[0], str(p)))
        mu.append(num(parts[1], str(p)))
    if len(t) < 10 or any(b <= a for a, b in zip(t, t[1:])):
        raise Bad(f"{p}: fewer than 10 points or temperatures not rising")
    return np.array(t), np.array(mu)


def read_codes(run, corners):
    out = {}
    for c in corners:
        p = run / "spec" / "bridge_codes" / c / "run.log"
        pts = {}
        for line in need(p, "bridge_codes' log").read_text(errors="replace").splitlines():
            if not line.startswith("condition"):
                continue
            m = re.fullmatch(r"condition (\d) code (\d+) mu (\S+)", line.strip())
            if not m:
                raise Bad(f"{p}: garbled line {line!r}")
            cond, code = int(m.group(1)), int(m.group(2))
            if code > 4095:
                raise Bad(f"{p}: code {code} outside 0..4095")
            pts.setdefault(cond, {})[code] = num(m.group(3), str(p))
        ref = pts.get(0, {})
        if sum(1 for k in ref if k % 64 == 31) < 3:
            raise Bad(f"{p}: fewer than three coarse codes at condition 0 (25 C, 1.8 V)")
        out[c] = ref
    return out


def read_noise(run, corners, values):
    out = {}
    for c in corners:
        d = run / "spec" / "noise" / c
        facts = need(d / "noise_facts.txt", "the noise deck's facts").read_text().split()
        if len(facts) != 3:
            raise Bad(f"{d}/noise_facts.txt: {facts!r}, expected three numbers")
        sens, op_vd, op_vc = (num(w, f"{d}/noise_facts.txt") for w in facts)
        if not sens > 0:
            raise Bad(f"{d}/noise_facts.txt: sensitivity {sens}")
        try:
            vec = post_noise.read_raw(need(d / "noise_dens.raw", "the noise densities"))
            for k in ("frequency", "inoise_spectrum", "onoise_spectrum"):
                if k not in vec:
                    raise Bad(f"{d}/noise_dens.raw: no {k}")
            figs, ok = post_noise.noise_figures(vec, sens, op_vd, op_vc)
            so_chop, _ = post_noise.chopped_output_density(vec)
        except ValueError as e:
            raise Bad(f"{d}/noise_dens.raw: {e}")
        vals = [v["value"] for v in values.get("thermal_noise", []) if v["where"] == c]
        if not ok or not vals or not close(figs["noise_c_rms"], vals[0]):
            raise Bad(f"{d}: the noise figure recomputed from noise_dens.raw "
                      f"({figs.get('noise_c_rms')}) is not thermal_noise's {vals} in values.csv")
        si = vec["inoise_spectrum"] ** 2
        so = vec["onoise_spectrum"] ** 2
        out[c] = {"f": vec["frequency"].copy(), "static": np.sqrt(si) / sens,
                  "chopped": np.sqrt(so_chop * si / so) / sens, "sens": sens,
                  "noise_c": figs["noise_c_rms"]}
        del vec
    return out


WAKE_COLS = ["time", "v(en)", "v(pd_n)", "v(int_rst)", "v(cmp_clk)", "v(xa.vbn)", "v(xa.vbp)",
             "v(outp)", "v(outn)", "i(vdd)"]


def read_wake(folder, corners, values, own):
    out = {}
    for c in corners:
        d = folder / "spec" / "wakeup" / c
        p = need(d / "wake_vectors.txt", "the wake-up waveforms (benches/wake.sp writes them)")
        lines = p.read_text().splitlines()
        if not lines or lines[0].split() != WAKE_COLS:
            raise Bad(f"{p}: header {lines[:1]} is not {' '.join(WAKE_COLS)}")
        try:
            a = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
        except ValueError:
            raise Bad(f"{p}: a line that is not numbers")
        if a.ndim != 2 or a.shape[1] != len(WAKE_COLS) or a.shape[0] < 100:
            raise Bad(f"{p}: {a.shape} numbers, expected at least 100 lines of {len(WAKE_COLS)}")
        if not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) < 0):
            raise Bad(f"{p}: a number that is not finite, or time going back")
        w = dict(zip(WAKE_COLS, a.T))
        vdd = float(np.max(w["v(en)"]))
        t_en = cross(w["time"], w["v(en)"], vdd / 2, p)
        t_dec = cross(w["time"], w["v(cmp_clk)"], vdd / 2, p)
        t_wake = (t_dec - t_en) * 1e6
        logged = log_number(log_figures(d / "run.log"), "t_wake_us", d / "run.log")
        if abs(t_wake - logged) > 0.01:
            raise Bad(f"{p}: t_wake from the vectors {t_wake:.4f} us against the log's {logged}")
        if own:
            vals = [v["value"] for v in values.get("wake_time", []) if v["where"] == c]
            if not vals or abs(vals[0] - logged) > 0.01:
                raise Bad(f"{d}: t_wake {logged} against wake_time {vals} in values.csv")
        out[c] = {"w": w, "t_en": t_en, "t_dec": t_dec, "t_wake": logged, "vdd": vdd}
    return out


def cross(t, y, level, where):
    i = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    if not len(i):
        raise Bad(f"{where}: no rising crossing of {level:.3g} V")
    k = i[0]
    return float(t[k] + (t[k + 1] - t[k]) * (level - y[k]) / (y[k + 1] - y[k]))


# ---------------------------------------------------------------- pins against the sources
def source_ports():
    sp = need(ROOT / "spice" / "db_analog.sp", "the analog top").read_text().splitlines()
    ana = None
    for i, ln in enumerate(sp):
        if ln.lower().startswith(".subckt db_analog"):
            words = ln.split()[2:]
            for cont in sp[i + 1:]:
                if not cont.startswith("+"):
                    break
                words += cont[1:].split()
            ana = words
    if not ana:
        raise Bad("spice/db_analog.sp: no .subckt db_analog line")
    sv = need(ROOT / "rtl" / "db_ctrl.sv", "the controller").read_text()
    m = re.search(r"module\s+db_ctrl\b.*?\)\s*\((.*?)\);", sv, re.S)
    if not m:
        raise Bad("rtl/db_ctrl.sv: no port list of module db_ctrl")
    ctrl = re.findall(r"(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", m.group(1))
    if not ctrl:
        raise Bad("rtl/db_ctrl.sv: no ports read")
    return ana, [(d, (w or "").replace(" ", ""), n) for d, w, n in ctrl]


def check_pins(ana, ctrl):
    pin_names = {p[0] for p in PINS}
    inner = {n for n, _, _ in INNER}
    for port in ana:
        if not (ANALOG_AS_PIN.get(port) in pin_names or port in inner or port in PROBES):
            raise Bad(f"spice/db_analog.sp: port {port} is not in the datasheet's pin table")
    for d, w, n in ctrl:
        label = f"{n}{w}"
        if not (label in pin_names or any(p.startswith(label + " ") for p in pin_names)
                or n in inner):
            raise Bad(f"rtl/db_ctrl.sv: port {label} is not in the datasheet's pin table")
    ctrl_names = {f"{n}{w}" for _, w, n in ctrl}
    for p in PINS:
        base = p[0].split(" ")[0]
        if p[0] == "VDD, VSS" or base.startswith("TRIM"):
            continue
        if base not in ctrl_names:
            raise Bad(f"the pin table's {p[0]} is not a port of rtl/db_ctrl.sv")
    for n, _, _ in INNER:
        if n not in ana:
            raise Bad(f"the pin table's inner net {n} is not a port of spice/db_analog.sp")


# ---------------------------------------------------------------- plots
COLORS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_hot": "tab:red",
          "ff_cold": "tab:orange"}


def corner_label(cfg, name, temp=False):
    c = next(c for c in cfg["corners"] if c["name"] == name)
    res = f", res {c['res']}" if "res" in c else ""
    t = f", {c['temp']:g} C" if temp else ""
    return f"{name} ({c['process']}, {c['vdd']:g} V{t}{res})"


def save(fig, path):
    fig.savefig(path, dpi=85, metadata={"Software": None})
    plt.close(fig)


def plot_density(path, cfg, dc, curve):
    t, mu = curve
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    ax.plot(t, mu, "-", color="0.6", lw=3, label="tt, trimmed at 25 C (tables/bridge_tt.csv)")
    for c, d in dc.items():
        col = COLORS.get(c, None)
        temps = [-40, 25, 125]
        ax.plot(temps, [d["trim_mu_m40"], d["trim_mu_25"], d["trim_mu_125"]], "o-", color=col,
                ms=5, lw=1, label=f"{corner_label(cfg, c)}, trimmed at 25 C")
        ax.plot(temps, [d["mu_m40"], d["mu_25"], d["mu_125"]], "s--", color=col, ms=4, lw=0.8,
                mfc="none", label=f"{c}, mid code 31/31")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("bit-stream density mu")
    ax.set_xlim(-50, 135)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, loc="upper right")
    fig.tight_layout()
    save(fig, path)


def plot_trim(path, cfg, codes):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c, pts in codes.items():
        col = COLORS.get(c, None)
        coarse = sorted(k for k in pts if k % 64 == 31)
        ax.plot(coarse, [pts[k] for k in coarse], "o-", ms=3.5, lw=1, color=col,
                label=f"{corner_label(cfg, c)}: coarse codes, fine 31")
        fine = sorted(k for k in pts if k // 64 == 31)
        ax.plot(fine, [pts[k] for k in fine], "^", ms=5, color=col, mfc="none")
    ax.plot([], [], "^", color="0.3", mfc="none", label="coarse 31, fine 0, 31, 63 (and 34/31)")
    ax.set_xlabel("trim code (coarse x 64 + fine)")
    ax.set_ylabel("density mu at 25 C, 1.8 V")
    ax.set_xlim(-100, 4200)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, loc="upper left")
    fig.tight_layout()
    save(fig, path)


def plot_noise(path, cfg, nz):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c, d in nz.items():
        col = COLORS.get(c, None)
        ax.loglog(d["f"], d["chopped"], "-", color=col, lw=1.2,
                  label=f"{corner_label(cfg, c, True)}: {1e3 * d['noise_c']:.2f} mC rms in 512 cycles")
        ax.loglog(d["f"], d["static"], ":", color=col, lw=1)
    ax.plot([], [], ":", color="0.3", label="static (CHOP held), unchopped")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred density (C/sqrt(Hz))")
    ax.grid(alpha=0.3, which="major")
    ax.legend(fontsize=6.5, loc="upper right")
    fig.tight_layout()
    save(fig, path)


def plot_wake(path, cfg, wk):
    fig, axs = plt.subplots(4, 1, figsize=(6.4, 6.4), sharex=True,
                            gridspec_kw={"height_ratios": [1.3, 1, 1, 1]})
    first = next(iter(wk))
    w0 = wk[first]["w"]
    t0 = w0["time"] * 1e6
    vdd = wk[first]["vdd"]
    for k, (name, lab) in enumerate([("v(en)", "EN"), ("v(pd_n)", "PD_N"),
                                     ("v(int_rst)", "INT_RST"), ("v(cmp_clk)", "CMP_CLK")]):
        off = 3 - k
        axs[0].plot(t0, w0[name] / vdd * 0.8 + off, lw=0.8, color="k")
        axs[0].text(-0.3, off + 0.3, lab, fontsize=7, ha="right")
    axs[0].set_yticks([])
    axs[0].set_title(f"logic at {first}", fontsize=8)
    for c, d in wk.items():
        w, col = d["w"], COLORS.get(c, None)
        t = w["time"] * 1e6
        axs[1].plot(t, w["v(xa.vbn)"], "-", color=col, lw=1, label=f"{c} VBN")
        axs[1].plot(t, w["v(xa.vbp)"], "--", color=col, lw=1, label=f"{c} VBP")
        axs[2].plot(t, w["v(outp)"], "-", color=col, lw=0.8, label=f"{c} OUTP")
        axs[2].plot(t, w["v(outn)"], "--", color=col, lw=0.8, label=f"{c} OUTN")
        axs[3].plot(t, -1e6 * w["i(vdd)"], "-", color=col, lw=0.6,
                    label=f"{corner_label(cfg, c, True)}: t_wake {d['t_wake']:.3f} us")
        for ax in axs:
            ax.axvline(d["t_dec"] * 1e6, color=col, lw=0.6, ls="-.")
    axs[1].set_ylabel("bias (V)", fontsize=8)
    axs[2].set_ylabel("integrator (V)", fontsize=8)
    axs[3].set_ylabel("supply (uA)", fontsize=8)
    axs[3].set_xlabel("time (us); dash-dot: the first counted decision")
    axs[3].set_xlim(left=-0.5)
    for ax in axs[1:]:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, loc="lower right")
    fig.tight_layout()
    save(fig, path)


# ---------------------------------------------------------------- the document
def fmt_limit(r):
    return r["run"]["Limit"] if r["run"] else describe_limit(r["spec"])


def describe_limit(s):
    parts = []
    if "min" in s:
        parts.append(f"at least {s['min']:g}")
    if "max" in s:
        parts.append(f"at most {s['max']:g}")
    return ", ".join(parts) or "no limit"


def md_escape(text):
    return text.replace("|", "/")


def row_line(r):
    s, run = r["spec"], r["run"]
    if run is None:
        return (f"| {r['name']} | {md_escape(s['about'])} | {describe_limit(s)} | | {s.get('unit', '')} "
                f"| | | not in this run |")
    if r["failing"]:
        lead = r["reason"].split(":", 1)[0]
        return (f"| {r['name']} | {md_escape(run['Row'])} | {run['Limit']} | | {run['Unit']} | | | "
                f"missed, no figure in this run: {md_escape(lead)} (signoff/pending) |")
    n = len(r["values"])
    span = "" if not n else (run["Least"] if run["Least"] == run["Greatest"]
                             else f"{run['Least']} to {run['Greatest']}") + f" ({n})"
    return (f"| {r['name']} | {md_escape(run['Row'])} | {run['Limit']} | {run['Worst']} | "
            f"{run['Unit']} | {run['Where']} | {span} | {run['Status']} |")


def write_doc(a):
    run, cfg, rows, report = a["run"], a["cfg"], a["rows"], a["report"]
    L = []
    p = L.append
    commit_line = (f"the commit {a['commit']} (read from {a['commit_file']})" if a["commit"] else
                   "no commit: the run folder and the files beside it record none, so this "
                   "datasheet names the folder only")
    p(f"<!-- Generated by doc/datasheet.py (make datasheet) from the sign-off run folder "
      f"{a['run_label']}; do not edit: run the generator again. -->")
    p("# dense-bridge: datasheet")
    p("")
    p(f"Generated by `doc/datasheet.py` (`make datasheet`) from the sign-off run folder "
      f"`{a['run_label']}`: its `spec/table.md`, `spec/values.csv`, `report.json` and the benches' "
      f"run folders named under each plot. The run: signoff {report['version']}, verdict SIGNOFF "
      f"{report['verdict']}; {commit_line}.")
    if a["note"]:
        p("")
        p(f"Note given to the generator on its command line (not read from the run): {a['note']}")
    if a["wake_label"]:
        p("")
        p(f"The wake-up plot comes from another run folder, `{a['wake_label']}` (the run folder above "
          "holds no wake-up waveform), named under the plot.")
    p("")
    p("## Description")
    p("")
    p("dense-bridge is a resistor-based temperature-to-digital hard macro for the on-die thermal "
      "manager of a many-core processor, on SKY130 (sky130A) at transistor level, with a "
      "SystemVerilog controller. A Wheatstone bridge of res_generic_po against segmented "
      "res_high_po is read directly by a first-order continuous-time delta-sigma modulator: a chopped "
      "two-stage Miller OTA integrator, a StrongARM comparator with an SR latch, and a resistive DAC "
      "steered at the virtual ground close the loop; the bit-stream density mu is a ratio of "
      "resistors that gives temperature. A trim of binary rheostats (TRIM[11:0]) sets the one-point "
      "trim, a beta multiplier biases the OTA, a header powers the bridge down, and the controller "
      "wakes the core on EN, counts the bit-stream as a sinc1 decimator (COUNT) and puts it to sleep "
      "again (READY). The specification asks 0.5 C per 512-cycle conversion and 2.5 C from -40 to "
      "125 C after one trim at 25 C and a fixed second-order correction, 50 uA converting and a "
      "fast wake-up. Temperature from a count: mu = COUNT/N, T = c0 + c1 mu + c2 mu^2 "
      "(model/fit.json), after the trim of `make trim`.")
    p("")
    p("    EN RST_N OSR[1:0] CLK                                        COUNT[12:0] READY")
    p("          |                                                            ^")
    p("       db_ctrl --PD_N, INT_RST, CMP_CLK, CHOP-->                       |")
    p("          ^ BS (counted)                                               |")
    p("    db_pdsw -VDD_BR-> db_bridge --VGP/VGN--> db_integrator --OUTP/OUTN--> db_comparator --BS/BSB--+")
    p("                      ^ TRIM[11:0], BS/BSB    ^ VBN/VBP, CHOP                                      |")
    p("                      |                      db_bias <- PD_N                                      |")
    p("                      +---------------------------------------------------------------------------+")
    p("")
    p("## Pins")
    p("")
    p("| pin | direction | type and range | meaning |")
    p("|---|---|---|---|")
    for name, d, rng, what in PINS:
        p(f"| {name} | {d} | {rng} | {what} |")
    p("")
    p("Between the controller and the analog core (not pins of the macro): " +
      "; ".join(f"{n} ({d}: {w})" for n, d, w in INNER) +
      f". The analog top's ports {', '.join(PROBES)} (the bridge nodes and the integrator's outputs) "
      "are brought out for the benches' probes only. The generator checks this table against the "
      "ports of spice/db_analog.sp (.subckt db_analog) and rtl/db_ctrl.sv (module db_ctrl).")
    p("")
    p("## Operating conditions")
    p("")
    p("Supply 1.62 to 1.98 V, junction temperature -40 to 125 C, a 1 MHz conversion clock; the "
      "product conversion is 512 cycles (OSR = 01). The sign-off corners, as the configuration "
      f"gives them ({a['config_label']} and its locked limits file {cfg['limits_file']}):")
    p("")
    p("| corner | process | supply (V) | temperature (C) | resistors | capacitors |")
    p("|---|---|---|---|---|---|")
    for c in cfg["corners"]:
        p(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c.get('res', 'nominal')} "
          f"| {c.get('cap', 'nominal')} |")
    p("")
    p("A row is judged at the corners its configuration entry lists (the Where column names the "
      "worst). The bridge's DC benches (bridge_dc, bridge_codes) set their own temperatures, -40 to "
      "125 C, at the corner's process, resistors and supply; mismatch rows run 30 samples at tt. "
      "Netlists: the drawn bridge core's extraction (capacitance only) and the other four leaves' "
      "schematics, as the configuration gives them; signoff's status column reads 'on the "
      "schematic' for every row (its note: the four leaves are simulated with no layout "
      "extracted).")
    p("")
    p("## Results")
    p("")
    p(f"Every row of the configuration, with the run's worst value, where it was taken, the least "
      f"and greatest of its values (their number) and signoff's status, read from "
      f"`{a['run_label']}/spec/table.md` and checked against `spec/values.csv`; a row that the run "
      f"gives no figure for and signoff/pending calls unmet is marked missed, with no figure.")
    for title, locked in (("Rows of the specification (the locked limits file)", True),
                          ("The project's own rows (signoff/dense-bridge.toml)", False)):
        p("")
        p(f"### {title}")
        p("")
        p("| row | requirement | limit | worst | unit | where | range (values) | status |")
        p("|---|---|---|---|---|---|---|---|")
        for r in rows:
            if r["spec"]["locked"] == locked:
                p(row_line(r))
    p("")
    count = {}
    for r in rows:
        st = r["run"]["Status"] if r["run"] else "not in this run"
        key = ("missed" if r["failing"] or "missed" in st else
               "not measured" if "not measured" in st else
               "not in this run" if st == "not in this run" else
               "reported (no limit)" if st.startswith("measured") else "met")
        count[key] = count.get(key, 0) + 1
    p(f"{len(rows)} rows: " + ", ".join(f"{v} {k}" for k, v in count.items()) + ".")
    p("")
    p("Planted faults (a deliberate bug applied to a copy; the row that must fail): " +
      "; ".join(f"{it['name']}: {it['status']}, {it.get('text', '')}"
                for it in report["checks"]["faults"]["items"]) + ".")
    p("")
    p("## Curves")
    for key, title, text in a["plots"]:
        p("")
        p(f"### {title}")
        p("")
        if key:
            p(f"![{title}]({key})")
            p("")
        p(text)
    p("")
    p("## What the kit does not model")
    p("")
    p("- **A TC spread of either resistor.** The kit gives res_generic_po and res_high_po no "
      "temperature-coefficient spread over its corners or mismatch: their sheet resistances move, "
      "their TCs do not, apart from the res-low corner's different scaling of res_high_po's TC-free "
      "head and its body (in the run: bridge_trim_err_hot at ff_hot). The bridge's gain is the TC "
      "difference Delta_alpha of the pair, so a simulated inaccuracy after one trim is optimistic. "
      "To first order (hand arithmetic, not simulated) a relative error e of Delta_alpha reads as an "
      "error of e (T - 25 C) after a trim at 25 C: 1 % of Delta_alpha gives 1.0 C at 125 C and "
      "-0.65 C at -40 C.")
    p("- **The resistors' flicker noise.** The kit's poly resistors make thermal noise only; the "
      "noise row and plot hold no resistor 1/f noise, which the chopper does not remove (the bridge "
      "is not chopped).")
    p("")
    p("### Inaccuracy under a stated spread of the TC difference")
    p("")
    p("| figure | kit only (the kit's TCs) | with a stated spread of Delta_alpha |")
    p("|---|---|---|")
    inacc = next(r for r in rows if r["name"] == "inaccuracy")
    if inacc["run"] and "Worst_v" in inacc["run"]:
        kit = f"{inacc['run']['Worst']} C at {inacc['run']['Where']}"
    elif inacc["failing"] and inacc["reason"].startswith("unmet on transistors"):
        kit = "failing on the transistor conversion at 125 C (the model is not built)"
    else:
        kit = "not measured: " + (inacc["reason"] or "")
    p(f"| inaccuracy after a one-point trim at 25 C and the fixed fit (model) | {kit} | "
      "**PLACE FOR THE MODEL'S FIGURE**: not made, the real-number model is not built (the model "
      "is to rerun the inaccuracy with Delta_alpha spread by a stated amount) |")
    hot = next((r for r in rows if r["name"] == "bridge_trim_err_hot"), None)
    cold = next((r for r in rows if r["name"] == "bridge_trim_err_cold"), None)
    if hot and cold and hot["run"] and cold["run"] and "Worst_v" in hot["run"] and "Worst_v" in cold["run"]:
        p(f"| transistor-level hint, not the row: the bridge's DC error after a trim at 25 C against "
          f"tt's curve, no fit (bridge_dc) | -40 C: {cold['run']['Least']} to {cold['run']['Greatest']} C; "
          f"125 C: {hot['run']['Least']} to {hot['run']['Greatest']} C | not made |")
    p("")
    p("## Not measured, not made")
    p("")
    p("Rows of this run with no figure (but those that signoff/pending calls unmet, listed as "
      "missed below), and rows of the configuration that the run does not hold, each with its "
      "reason (the run's report, else signoff/pending as the tree holds it):")
    p("")
    for r in rows:
        if r["reason"] and not (r["run"] and "Worst_v" in r["run"]) and not r["failing"]:
            p(f"- {r['name']}: {r['reason']}")
    p("")
    p("Rows missed in this run, and rows the run gives no figure for that signoff/pending calls "
      "unmet, with the reason the run's report gives (else signoff/pending):")
    p("")
    for r in rows:
        if r["reason"] and r["run"] and "Worst_v" in r["run"]:
            p(f"- {r['name']} ({r['run']['Worst']} {r['run']['Unit']} at {r['run']['Where']}, limit "
              f"{r['run']['Limit']}): {r['reason']}")
        elif r["failing"]:
            p(f"- {r['name']} (no figure in this run, limit {r['run']['Limit']} {r['run']['Unit']}): "
              f"{r['reason']}")
    p("")
    p("Curves not made:")
    p("")
    for item in a["not_made"]:
        p(f"- {item}")
    p("")
    p("Open items on signoff/pending (the tree's list at generation) that are not rows above:")
    p("")
    row_keys = {r["name"] for r in rows} | {f"dense-bridge:spec:{r['name']}" for r in rows}
    for k, v in a["pending"].items():
        if k not in row_keys:
            p(f"- {k}: {v}")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", nargs="?", default="build/signoff/dense-bridge")
    ap.add_argument("--config", default="signoff/dense-bridge.toml")
    ap.add_argument("--pending", default="signoff/pending")
    ap.add_argument("--out", default="doc/datasheet.md")
    ap.add_argument("--plots", default="doc", help="folder of the plots (named datasheet_*.png)")
    ap.add_argument("--wake", help="a run folder holding spec/wakeup/CORNER/wake_vectors.txt")
    ap.add_argument("--note", default="", help="a line printed as given on the command line")
    args = ap.parse_args(argv)
    here = Path.cwd()

    def at(p):
        p = Path(p)
        return p if p.is_absolute() else here / p

    run = at(args.run)
    out = at(args.out)
    plots_dir = at(args.plots)
    made = []
    try:
        if not run.is_dir():
            raise Bad(f"run folder {run} is missing")
        cfg = read_config(at(args.config))
        pending = read_pending(at(args.pending))
        report = read_report(run / "report.json")
        table = read_table(run / "spec" / "table.md")
        values = read_values(run / "spec" / "values.csv", set(cfg["by_name"]))
        rows = join_rows(cfg, table, values, report, pending, run / "spec" / "table.md")
        commit, commit_file = run_commit(run)
        ana, ctrl = source_ports()
        check_pins(ana, ctrl)
        curve = read_curve(ROOT / "tables" / "bridge_tt.csv")
        layout = need(ROOT / "layout" / "db_bridge.png", "the layout picture")
        if layout.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
            raise Bad(f"{layout}: not a PNG")

        dc_c = bench_corners(cfg, values, "bridge_dc")
        codes_c = bench_corners(cfg, values, "bridge_codes")
        noise_c = bench_corners(cfg, values, "noise")
        wake_c = bench_corners(cfg, values, "wakeup")
        wake_dir, wake_label, own = run, None, True
        if args.wake:
            wake_dir, own = at(args.wake), False
            wake_label = args.wake
            if not wake_c:
                raise Bad("--wake given, but the run holds no wake_time value to compare with")
            present = [c for c in wake_c if (wake_dir / "spec" / "wakeup" / c / "wake_vectors.txt").is_file()]
            if not present:
                raise Bad(f"{wake_dir}: no spec/wakeup/CORNER/wake_vectors.txt at {wake_c}")
            wake_c = present
        dc = read_bridge_dc(run, dc_c, values)
        codes = read_codes(run, codes_c)
        nz = read_noise(run, noise_c, values)
        wk = read_wake(wake_dir, wake_c, values, own)

        plots, not_made = [], []
        tmp = Path(tempfile.mkdtemp(prefix="datasheet-"))
        made.append(tmp)
        rel = os.path.relpath(plots_dir, out.parent)

        def name(stem):
            return f"{rel}/datasheet_{stem}.png" if rel != "." else f"datasheet_{stem}.png"

        runl = args.run
        if dc:
            plot_density(tmp / "datasheet_density.png", cfg, dc, curve)
            plots.append((name("density"), "Density against temperature over corners",
                          f"The bridge's DC density (no modulator): each corner's trimmed at 25 C to "
                          f"tt's target (solid) and at the mid code 31/31 (dashed), at -40, 25 and 125 C, "
                          f"from bridge_dc ({runl}/spec/bridge_dc/{{{','.join(dc)}}}/run.log), over tt's "
                          f"committed curve (tables/bridge_tt.csv, its generator measure/bridge_tt.py). "
                          f"Trim codes found: " + ", ".join(
                              f"{c} {int(d['trim_code']) // 64}/{int(d['trim_code']) % 64}" for c, d in dc.items())
                          + "."))
        else:
            not_made.append("density against temperature: the run holds no bridge_dc value")
        if codes:
            plot_trim(tmp / "datasheet_trim.png", cfg, codes)
            n = max(len(v) for v in codes.values())
            plots.append((name("trim"), "Trim transfer",
                          f"The bridge's DC density at 25 C, 1.8 V against the trim code at the {n} codes "
                          f"that bridge_codes simulates ({runl}/spec/bridge_codes/{{{','.join(codes)}}}/run.log: "
                          "every fourth coarse code at fine 31, the ends' neighbours, 34/31 and fine 0 and 63 "
                          "at coarse 31). All 4096 codes are the real-number model's (trim_step), not built."))
        else:
            not_made.append("trim transfer: the run holds no bridge_codes value")
        if wk:
            plot_wake(tmp / "datasheet_wake.png", cfg, wk)
            src = wake_label or runl
            plots.append((name("wake"), "Wake-up transient",
                          f"EN rises at {1e6 * next(iter(wk.values()))['t_en']:.2f} us; the controller "
                          "powers the core (PD_N), holds the integrator in reset (INT_RST) and starts the "
                          "comparator's clock; t_wake is EN's rise to the first counted decision, the "
                          "wake_time row. From benches/wake.sp's wake_vectors.txt "
                          f"({src}/spec/wakeup/{{{','.join(wk)}}}/)" +
                          (", a wakeup run apart from the run above; its t_wake is that run's log's."
                           if wake_label else ".")))
        else:
            not_made.append("wake-up transient: the run holds no wake_time value")
        if nz:
            plot_noise(tmp / "datasheet_noise.png", cfg, nz)
            plots.append((name("noise"), "Noise density",
                          "Input-referred noise density of the modulator's front end in C/sqrt(Hz) (a "
                          ".noise estimate, the thermal_noise row's): the static circuit with CHOP held "
                          "(dotted) and the chopped estimate (solid: the first stage's flicker moved to "
                          "f_chop = 500 kHz by measure/post_noise.py), each divided by its corner's "
                          f"sensitivity; from {runl}/spec/noise/{{{','.join(nz)}}}/noise_dens.raw. "
                          "The resistors' flicker is not in the kit (below)."))
        else:
            not_made.append("noise density: the run holds no thermal_noise value")
        plots.append((os.path.relpath(layout, out.parent), "Layout of the bridge core",
                      "The drawn bridge core (layout/db_bridge.png, made by `make layout`: "
                      "layout/db_bridge.tcl and layout/finish.py); the other leaves are not drawn."))
        not_made.append("inaccuracy after trim over corners and mismatch samples: the real-number "
                        "model's (make model), not built; the inaccuracy rows are listed above")
        not_made.append("the trim transfer over all 4096 codes: the model's, not built (above: the "
                        "codes bridge_codes simulates)")
        not_made.append("supply current against supply: no bench sweeps the supply; active_current "
                        "is judged at tt only")

        text = write_doc({"run": run, "cfg": cfg, "rows": rows, "report": report,
                          "commit": commit, "commit_file": commit_file, "note": args.note,
                          "run_label": args.run, "wake_label": wake_label,
                          "config_label": args.config, "plots": plots, "not_made": not_made,
                          "pending": pending})
    except Bad as e:
        for d in made:
            shutil.rmtree(d, ignore_errors=True)
        print(f"datasheet: error: {e}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1

    (tmp / "datasheet.md").write_text(text)
    plots_dir.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    for f in sorted(tmp.glob("datasheet_*.png")):
        kb = f.stat().st_size / 1024
        shutil.move(str(f), plots_dir / f.name)
        note = "" if kb <= PLOT_KB else f" (over the {PLOT_KB} kB goal)"
        print(f"wrote {plots_dir / f.name}: {kb:.1f} kB{note}")
    shutil.move(str(tmp / "datasheet.md"), out)
    shutil.rmtree(tmp, ignore_errors=True)
    print(f"wrote {out} from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
