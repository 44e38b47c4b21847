#!/usr/bin/env python3
"""The model's extraction: one ngspice session on one die (the architecture, Model; design review R7).

Writes the session's deck (the corner's header, the cells, the index tables and model/extract.sp) in
the run folder, runs ngspice once, checks its log and its operating points, and returns the die's
block parameters at every temperature of the grid, in SI units. model/run.py calls it and writes
the parameters to $SIGNOFF_DIR/model_params.json.

Points of the DC sweep (one table, indexed by VIDX; model/extract.sp says what HOLD and the servo
are). At every temperature:
  0  mid code 31/31, BS = 0          (i0)
  1  mid code, BS = 1                (i1: the RDAC's step is i1 - i0)
  2  mid code, BS = 0, dv = 1 mV     (the nodes' differential conductance, BS = 0)
  then the coarse codes of COARSE_X at fine 31 and the fine codes of FINE_X at coarse 31 (BS = 0),
  then two servo points: CHOP 1 and 0 at target 0.
At 25 C only, after them: the mid code with BS = 1 and dv = 1 mV, every other coarse code at fine
31 and every other fine code at coarse 31 (the 4096-code transfer is built from these 64 + 64
selections, coarse and fine adding), and the codes of SUPER, on which that addition is checked.
The AC point (gain, GBW, Cint) runs at the temperatures of AC_TEMPS (25 C).
"""
import json
import os
import re
import subprocess

TEMPS = [-40, -10, 25, 60, 95, 125]
# the session's order: 25 C first (the trim's temperature, the most points)
SESSION_ORDER = [25, -40, -10, 60, 95, 125]
# a mismatch sample's session (the specification's mismatch rows are all at the trim temperature):
# 25 C, and the mid code's two points at 30 C for the die's slope there
SAMPLE_TEMPS = [25, 30]
SLOPE_TEMP = 30
MID_C, MID_F = 31, 31
MID = 64 * MID_C + MID_F
DV = 1e-3
# coarse codes at every temperature (every eighth, both ends, both sides of the MSB's transition)
COARSE_X = [0, 16, 32, 48, 63]
FINE_X = [0, 63]
# mixed codes on which superposition is checked at 25 C (coarse, fine)
SUPER = [(0, 63), (63, 0), (10, 50), (50, 10)]
# the AC point at 25 C alone: at -40 C its operating point from scratch cost ~90 s of wall time at tt
# (gmin stepping), and the gain at 100 kHz moved 1.1 % from -40 to 125 C (15.06, 15.23, 15.11 MHz
# at -40, 25, 125 C in the first session at tt)
AC_TEMPS = [25]
F_AC = 100e3
# the servo's points: (CHOP, target V(OUTP) - V(OUTN)). A point for the gain at a target of +0.4 V
# failed at ff, -10 C, and at +0.1 V at tt, -10 C (gmin and source stepping, then the transient op:
# doc/failures.md, The model's extraction): A0 comes from the AC point's 1 Hz line at 25 C instead
SERVO_TARGETS = [(1, 0.0), (0, 0.0)]

# stated ranges (design review R7): a value outside stops the run
RANGES = {
    "tprobe_err": (-0.05, 0.05),      # C, the probe against the set temperature
    "ibias": (0.3e-6, 3e-6),          # A, the bias block's supply current
    "vcm_err": (-0.1, 0.1),           # V, the OTA outputs' common mode against VDD/2 (servo points)
    "vod_err": (-5e-3, 5e-3),         # V, the servo's output difference against its target
    "vdd_br_drop": (0.0, 0.06),       # V, VDD less VDD_BR
    "rdac_step": (-2.5e-6, -0.8e-6),  # A, i1 - i0 (2 VDD_BR / Rd, ~1.46 uA at tt, 25 C)
    "mu_mid": (-0.6, 1.6),            # the mid code's ratio (the trim range is about +-0.6)
    "a0": (1e3, 1e6),                 # the OTA's DC gain
    "gbw": (2e6, 100e6),              # Hz
    "cint": (2e-12, 8e-12),           # F
    "vos": (-20e-3, 20e-3),           # V, offset in each chop state
    "leak": (-5e-9, 5e-9),            # A, into each integrator input (hold points)
    "gnode": (1e-6, 1e-4),            # S, the nodes' differential conductance
    "node_cm": (-0.05, 0.05),         # V, the nodes' common mode against VDD_BR/2 (hold points)
    "hold_err": (-1e-5, 1e-5),        # V, V(VGP) - V(VGN) at a hold point against its dv
}

FAILURE_LINES = re.compile(r"transient op|gmin stepping failed|source stepping failed|"
                           r"timestep too small|singular matrix|no convergence|error", re.I)


class ExtractionError(Exception):
    pass


def points(extra_codes=()):
    """The sweep's points: dicts with code, bs, dv, hold, chop, tgt; and the indices. extra_codes
    are taken at every temperature (the agreement bench's code)."""
    pts = []

    def hold(code, bs=0, dv=0.0):
        pts.append(dict(code=code, bs=bs, dv=dv, hold=1, chop=0, tgt=0.0))

    hold(MID)
    hold(MID, bs=1)
    hold(MID, dv=DV)
    for c in COARSE_X:
        hold(64 * c + MID_F)
    for f in FINE_X:
        hold(64 * MID_C + f)
    for code in extra_codes:
        hold(code)
    n_common = len(pts)
    hold(MID, bs=1, dv=DV)
    for c in range(64):
        if c not in COARSE_X and c != MID_C:
            hold(64 * c + MID_F)
    for f in range(64):
        if f not in FINE_X and f != MID_F:
            hold(64 * MID_C + f)
    for c, f in SUPER:
        hold(64 * c + f)
    # the 25 C holds end here; the servo's points follow, in a sweep of their own at every
    # temperature (in the holds' sweep the step from the held outputs to the servo failed at cold
    # temperatures: doc/failures.md, The model's extraction)
    nx = len(pts) - 1
    for chop, tgt in SERVO_TARGETS:
        pts.append(dict(code=MID, bs=0, dv=0.0, hold=0, chop=chop, tgt=tgt))
    return pts, n_common, nx, len(pts) - 1



def tables(pts, n_common, nx, n25, temps, ac_temps):
    def pwl(node, key):
        pairs = ", ".join(f"{i},{p[key]:g}" for i, p in enumerate(pts))
        return f"B{node.upper()} {node} 0 V = pwl(v(idx), {pairs})\n"
    text = "* the index tables of the model's extraction (written by model/extract.py)\n"
    for node, key in [("code", "code"), ("bsx", "bs"), ("dv", "dv"), ("hold", "hold"),
                      ("chopx", "chop"), ("tgt", "tgt")]:
        text += pwl(node, key)
    text += ".control\n"
    text += "set temps = ( " + " ".join(str(t) for t in temps) + " )\n"
    text += "set nlasts = ( " + " ".join(str(nlast(t, n_common, nx)) for t in temps) + " )\n"
    text += "set dosrv = ( " + " ".join("0" if t == SLOPE_TEMP else "1" for t in temps) + " )\n"
    text += "set actemps = ( " + " ".join(str(t) for t in ac_temps) + " )\n"
    text += f"set nsrv0 = {nx + 1}\nset nsrv1 = {n25}\nset nsrv = {nx + 1 + SERVO_TARGETS.index((0, 0.0))}\nset f_ac = {F_AC:g}\n"
    text += ".endc\n"
    return text


def nlast(t, n_common, nx):
    """The last index of the holds' sweep at temperature t."""
    if t == 25:
        return nx
    if t == SLOPE_TEMP:
        return 1
    return n_common - 1


def read_table(path, ncol):
    rows = []
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines:
        raise ExtractionError(f"{path} is empty")
    names = lines[0].split()
    for ln in lines[1:]:
        if not ln.strip():
            continue
        vals = [float(x) for x in ln.split()]
        if len(vals) != ncol:
            raise ExtractionError(f"{path}: {len(vals)} columns, expected {ncol}")
        rows.append(vals)
    return names, rows


def check(name, value, where):
    lo, hi = RANGES[name]
    if not (lo <= value <= hi):
        raise ExtractionError(f"{name} = {value:.6g} at {where} is outside its range [{lo:g}, {hi:g}]")


def run_session(run, header, netlist, root, sample=False, temps=None, extra_codes=()):
    """Write the deck, run ngspice on the full grid (a corner), the sample's (a mismatch sample) or
    the given temperatures (each with the points of every temperature and the AC point), return the
    table's points and the temperatures run."""
    pts, n_common, nx, n25 = points(extra_codes)
    ac_temps = AC_TEMPS
    if temps is None:
        temps = SAMPLE_TEMPS if sample else SESSION_ORDER
    else:
        ac_temps = list(temps)
    with open(os.path.join(run, "tables.sp"), "w") as f:
        f.write(tables(pts, n_common, nx, n25, temps, ac_temps))
    deck = os.path.join(run, "extract.sp")
    with open(os.path.join(root, "model", "extract.sp")) as f:
        body = f.read()
    with open(deck, "w") as f:
        f.write("dense-bridge: the model's extraction session\n")
        f.write(f".include {header}\n.include {netlist}\n.include tables.sp\n")
        f.write(body)
        f.write(".end\n")
    log = os.path.join(run, "extract.log")
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    bad = [ln for ln in text.splitlines() if FAILURE_LINES.search(ln)
           and "no error" not in ln.lower()]
    if rc != 0:
        raise ExtractionError(f"ngspice exited {rc} (see {log})")
    if bad:
        raise ExtractionError(f"the session's log has {len(bad)} failure line(s), the first: "
                              f"{bad[0].strip()!r} (see {log})")
    return pts, n_common, nx, n25, sorted(temps), ac_temps


def parse(run, pts, n_common, nx, n25, vdd, temps=TEMPS, ac_temps=AC_TEMPS):
    """The die's parameters per temperature (SI units) and the printed checks."""
    cols = ["idx", "code", "bsx", "hold", "chopx", "tgt", "dv", "ih", "vin", "vod", "vcm",
            "tprobe", "ibias", "ileakp", "ileakn", "isrv", "vdd_br", "ncm", "vd"]
    par = {"temps": list(temps), "mid_code": MID, "dv": DV, "f_ac": F_AC, "by_temp": {}}
    # the AC point (25 C, or the session's one temperature): the gain at 1 Hz (A0) and at f_ac
    t_ac = ac_temps[0]
    acn, acr = read_table(os.path.join(run, f"ac_{t_ac}.txt"), 4)
    # a decade apart from 1 Hz to f_ac: the first line is 1 Hz, the last f_ac
    if len(acr) < 2 or abs(acr[0][0] - 1.0) > 1e-6 or abs(acr[-1][0] - F_AC) > 1e-6 * F_AC:
        raise ExtractionError(f"ac_{t_ac}.txt: its frequencies are not 1 Hz .. {F_AC:g} Hz")
    a0_25 = acr[0][1]
    check("a0", a0_25, f"{t_ac} C")
    ac = {"a0_ac": a0_25, "again_fac": acr[-1][1], "gbw": acr[-1][2], "cint": acr[-1][3]}
    check("gbw", ac["gbw"], f"{t_ac} C")
    check("cint", ac["cint"], f"{t_ac} C")
    for t in temps:
        path = os.path.join(run, f"dc_{t}.txt")
        names, rows = read_table(path, 1 + len(cols))
        n = nlast(t, n_common, nx)
        expect = list(range(n + 1))
        if t != SLOPE_TEMP:
            names2, rows2 = read_table(os.path.join(run, f"srv_{t}.txt"), 1 + len(cols))
            rows = rows + rows2
            expect += list(range(nx + 1, n25 + 1))
        if len(rows) != len(expect):
            raise ExtractionError(f"{path}: {len(rows)} points, expected {len(expect)}")
        data = {}
        for i, r in zip(expect, rows):
            d = {c: r[k + 1] for k, c in enumerate(cols)}
            p = pts[i]
            if abs(d["idx"] - i) > 1e-6 or abs(d["code"] - p["code"]) > 1e-3 or \
               abs(d["bsx"] - p["bs"]) > 1e-6 or abs(d["hold"] - p["hold"]) > 1e-6:
                raise ExtractionError(f"{path}: point {i} is not the table's {p}")
            data[i] = d
        where = f"{t} C"
        check("tprobe_err", data[0]["tprobe"] - t, where)
        check("vdd_br_drop", vdd - data[0]["vdd_br"], where)
        # the hold leaves the nodes ~1 uV from dv (1 A/V against ~1 uA): each hold point's current
        # is taken to V(VGP) - V(VGN) = dv through the nodes' conductance g0 (from points 0 and 2)
        g_raw = (data[0]["ih"] - data[2]["ih"]) / (data[2]["vd"] - data[0]["vd"])
        for d in data.values():
            if d["hold"] > 0.5:
                check("hold_err", d["vd"] - d["dv"], where)
                d["ih"] = d["ih"] + g_raw * (d["vd"] - d["dv"])
        i0, i1 = data[0]["ih"], data[1]["ih"]
        check("rdac_step", i1 - i0, where)
        check("mu_mid", i0 / (i0 - i1), where)
        check("node_cm", data[0]["ncm"], where)
        if t == SLOPE_TEMP:
            # the slope's pair: the mid code's two points
            par["by_temp"][str(t)] = {"temp_probe": data[0]["tprobe"], "vdd_br": data[0]["vdd_br"],
                                      "i0": i0, "i1": i1, "node_cm": data[0]["ncm"]}
            continue
        g0 = (i0 - data[2]["ih"]) / DV
        check("gnode", g0, where)
        g1 = None
        if t == 25:
            i = pts.index(dict(code=MID, bs=1, dv=DV, hold=1, chop=0, tgt=0.0))
            g1 = (i1 - data[i]["ih"]) / DV   # both taken to their dv above
            check("gnode", g1, where)
        check("leak", data[0]["ileakp"], where)
        check("leak", data[0]["ileakn"], where)
        coarse, fine, codes = {}, {}, {}
        for i in data:
            p = pts[i]
            if p["hold"] != 1 or p["bs"] != 0 or p["dv"] != 0:
                continue
            c, f = divmod(p["code"], 64)
            if f == MID_F:
                coarse[c] = data[i]["ih"]
            if c == MID_C:
                fine[f] = data[i]["ih"]
            codes[p["code"]] = data[i]["ih"]
        mixed = {}
        if t == 25:
            for c, f in SUPER:
                i = pts.index(dict(code=64 * c + f, bs=0, dv=0.0, hold=1, chop=0, tgt=0.0))
                mixed[f"{c}/{f}"] = data[i]["ih"]
        srv = {}
        for k, (chop, tgt) in enumerate(SERVO_TARGETS):
            d = data[nx + 1 + k]
            check("vcm_err", d["vcm"] - vdd / 2, where)
            check("vod_err", d["vod"] - tgt, where)
            srv[(chop, tgt)] = d
        # the offsets: the input with the outputs together, less what the outputs' residue needs
        # (vin = vos + vod / A0, A0 from the AC point at 25 C; the residue is ~1 mV)
        a0 = a0_25
        vos0 = srv[(0, 0.0)]["vin"] - srv[(0, 0.0)]["vod"] / a0
        vos1 = srv[(1, 0.0)]["vin"] - srv[(1, 0.0)]["vod"] / a0
        check("vos", vos0, where)
        check("vos", vos1, where)
        ibias = srv[(0, 0.0)]["ibias"]
        check("ibias", ibias, where)
        # the servo's current at CHOP = 0: the bridge's current at the offset, against the hold's
        # i0 less the conductance's share (a check of the two ways of reading one die)
        isrv = srv[(0, 0.0)]["isrv"]
        acx = ac if t == t_ac else {}
        par["by_temp"][str(t)] = {
            "temp_probe": data[0]["tprobe"], "vdd_br": data[0]["vdd_br"],
            "node_cm": data[0]["ncm"], "i0": i0, "i1": i1, "g_node_bs0": g0, **({"g_node_bs1": g1} if g1 is not None else {}),
            "coarse": {str(c): v for c, v in sorted(coarse.items())},
            "fine": {str(f): v for f, v in sorted(fine.items())},
            "codes": {str(k): v for k, v in sorted(codes.items())},
            "mixed": mixed,
            "leak_vgp": data[0]["ileakp"], "leak_vgn": data[0]["ileakn"],
            "vos_chop0": vos0, "vos_chop1": vos1, "vos_resid": (vos0 + vos1) / 2,
            "a0": a0, **acx,
            "ibias": ibias, "out_cm": srv[(0, 0.0)]["vcm"],
            "out_p": srv[(0, 0.0)]["vcm"] + srv[(0, 0.0)]["vod"] / 2,
            "out_n": srv[(0, 0.0)]["vcm"] - srv[(0, 0.0)]["vod"] / 2,
            "i_servo": -isrv, "i_servo_pred": i0 - g0 * vos0,
        }
    return par
