#!/usr/bin/env python3
"""The model bench (a command bench of signoff; cells: the five leaves): one extraction session on
one die, then the real-number model of the modulator on that die's parameters.

1. model/extract.py runs the extraction session (model/extract.sp) at the corner's process, supply
   and passives (or a mismatch sample's die) over the temperature grid -40, -10, 25, 60, 95, 125 C
   and writes the die's block parameters to $SIGNOFF_DIR/model_params.json (SI units, every
   temperature).
2. model/db_model.sv (Icarus, compiled once into the run folder) converts with those parameters,
   interpolated in temperature (a cubic through the four nearest grid points; the AC figures,
   taken at 25 C, held). The trim terms at the temperatures other
   than 25 C: each code's 25 C term scaled with the RDAC's step, plus the drift measured at the
   coarse codes of extract.COARSE_X and the fine codes of extract.FINE_X, linear between them.
3. The production trim at 25 C is trim/db_trim.py itself, run step by step on the model's counts
   (it proposes a conversion, the model converts, its row goes into the run's counts file, until
   the script answers with the code).

Prints (name = value):
  model rows: quant_step_c (the worst over -40 to 125 C, every 5 C, of 1/(512 |d mu/dT|), the
  die's slope at its trimmed code), trim_error_c (the fixed fit's temperature of a 4096-cycle
  conversion at 25 C with the trimmed code, less 25), trim_step_c (the largest gap between the
  sorted values of mu at all 4096 codes at 25 C, over the die's slope there), inaccuracy_c (the
  largest |error| of the fixed fit's temperature of a 4096-cycle conversion's fractional count,
  trimmed code, every 5 C from -40 to 125 C; signed in inaccuracy_signed_c, where in
  inaccuracy_at_c), untrimmed_offset_c (the same at the mid code 31/31 and 25 C, less 25);
  the trim: trim_code, trim_coarse, trim_fine, trim_conversions;
  design review R1: slope_m40_ppm, slope_25_ppm, slope_125_ppm (-d mu/dT at the trimmed code),
  mu_trim_m40, mu_trim_125, err_m40_c, err_25_c, err_125_c;
  the extraction (design review R7): temp_run_<T> (the probe), ibias_ua, out_cm_v, out_p_v,
  out_n_v (the OTA's output levels at the servo's point, 25 C), a0_db, gbw_mhz, cint_pf (25 C),
  vos_resid_uv_<T>, leak_vgp_pa_125, leak_vgn_pa_125, rdac_step_ua, mu_mid_25, superposition_c
  (the largest difference between a mixed code's term and the sum of its coarse and fine terms,
  in C at 25 C), servo_check_ppm (the servo's current against the hold's at the offset);
  cpu: extract_cpu_s, model_cpu_s.
Exits non-zero, with the reason, when the session fails (model/extract.py's checks), the model or
the trim script fails, or a figure is missing."""
import csv
import json
import math
import os
import resource
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import extract  # noqa: E402
import fit as fixed_fit  # noqa: E402

IVERILOG = os.environ.get("IVERILOG", "/usr/local/bin/iverilog")
T_CLK = 1e-6
N_TRIM_CHECK = 4096
N_INACC = 4096
N_STEP = 512
INACC_TEMPS = list(range(-40, 126, 5))


class ModelError(Exception):
    pass


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def lagrange(xs, ys, x):
    """The polynomial through (xs, ys) at x."""
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        w = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                w *= (x - xj) / (xi - xj)
        total += w * yi
    return total


def in_temp(grid, values, t, points=4):
    """A quantity known at the grid's temperatures, at t: the cubic (or lower) through the nearest
    points of the grid."""
    order = sorted(range(len(grid)), key=lambda i: (abs(grid[i] - t), grid[i]))[:points]
    order.sort()
    return lagrange([grid[i] for i in order], [values[i] for i in order], t)


class Die:
    """One die's parameters from model_params.json, at any temperature and code. Each quantity is
    interpolated over the temperatures where the session took it."""

    def __init__(self, par):
        self.par = par
        self.grid = sorted(par["temps"])
        bt = {float(k): v for k, v in par["by_temp"].items()}
        self.bt = [bt[t] for t in self.grid]
        self.term_temps = []
        self.full = False
        if 25.0 not in bt:
            # the agreement's session: the conversion's temperature alone, at the codes it took
            p = self.bt[0]
            self.g_ratio = 1.0
            self.dac25 = p["i1"] - p["i0"]
            return
        p25 = bt[25.0]
        self.dac25 = p25["i1"] - p25["i0"]
        self.gc25 = {int(c): v - p25["i0"] for c, v in p25["coarse"].items()}
        self.gf25 = {int(f): v - p25["i0"] for f, v in p25["fine"].items()}
        if sorted(self.gc25) != list(range(64)) or sorted(self.gf25) != list(range(64)):
            raise ModelError("the 25 C extraction lacks coarse or fine selections")
        self.g_ratio = p25["g_node_bs1"] / p25["g_node_bs0"]
        # the drift of the trim terms at the other temperatures, at the codes measured there
        for t, p in zip(self.grid, self.bt):
            if "coarse" not in p:
                continue
            r = (p["i1"] - p["i0"]) / self.dac25
            dc = {extract.MID_C: 0.0}
            for c, v in p["coarse"].items():
                dc[int(c)] = (v - p["i0"]) - self.gc25[int(c)] * r
            df = {extract.MID_F: 0.0}
            for f, v in p["fine"].items():
                df[int(f)] = (v - p["i0"]) - self.gf25[int(f)] * r
            self.term_temps.append((t, p, dc, df))
        # the whole grid (a corner's session) or the trim temperature's alone (a mismatch sample's)
        self.full = all(any(t == tt for tt, _, _, _ in self.term_temps) for t in extract.TEMPS)

    def q(self, key, t, points=4):
        ts = [tt for tt, p in zip(self.grid, self.bt) if key in p]
        vs = [p[key] for p in self.bt if key in p]
        if not ts:
            raise ModelError(f"the extraction holds no {key}")
        return in_temp(ts, vs, t, points)

    @staticmethod
    def _lin(table, k):
        if k in table:
            return table[k]
        ks = sorted(table)
        lo = max(x for x in ks if x < k)
        hi = min(x for x in ks if x > k)
        return table[lo] + (table[hi] - table[lo]) * (k - lo) / (hi - lo)

    def term(self, code, t):
        """The trim term of code (its current against the mid code's) at temperature t: the 25 C
        term scaled with the RDAC's step, plus the drift measured at the codes taken there."""
        if not self.term_temps:
            # the agreement's session: one temperature, the codes it took
            p = self.bt[0]
            if str(code) not in p["codes"]:
                raise ModelError(f"this session took no trim term at code {code}")
            return p["codes"][str(code)] - p["i0"]
        c, f = divmod(code, 64)
        base = self.gc25[c] + self.gf25[f]
        if len(self.term_temps) == 1:
            # a mismatch sample's session: the terms at 25 C alone, scaled with the RDAC's step
            return base * (self.q("i1", t) - self.q("i0", t)) / self.dac25
        vals = []
        for tt, p, dc, df in self.term_temps:
            r = (p["i1"] - p["i0"]) / self.dac25
            vals.append(base * r + self._lin(dc, c) + self._lin(df, f))
        return in_temp([tt for tt, _, _, _ in self.term_temps], vals, t)

    def at(self, t, code):
        """The model's parameters at temperature t and trim code."""
        leak = self.q("leak_vgp", t) - self.q("leak_vgn", t)
        g0 = self.q("g_node_bs0", t)
        gbw, cint = self.q("gbw", t, 3), self.q("cint", t, 3)
        i0 = self.q("i0", t)
        dac = self.q("i1", t) - i0
        return {
            "i_arm": i0 + leak,
            "i_trim": self.term(code, t),
            "i_dac": dac,
            "i_leak": leak,
            "g_node0": g0,
            "g_node1": g0 * self.g_ratio,
            "v_os": self.q("vos_resid", t),
            "a0": self.q("a0", t),
            "k_swing": 1.0 / (2 * math.pi * gbw * cint),
            "c_int": cint,
            "t_clk": T_CLK,
            "v_cmp": 0.0,
        }

    def mu_dc(self, t, code):
        """The density by charge balance at DC (the model's equations with v_od at rest)."""
        p = self.at(t, code)
        i_static = p["i_arm"] + p["i_trim"] - p["i_leak"] - p["g_node0"] * p["v_os"]
        return -i_static / p["i_dac"]

    def mu_25_code(self, code):
        """mu at 25 C (a grid point: no interpolation in temperature) for the trim step."""
        p = {float(k): v for k, v in self.par["by_temp"].items()}[25.0]
        return -(p["i0"] + self.gc25[code // 64] + self.gf25[code % 64]) / self.dac25


FIELDS = ["i_arm", "i_trim", "i_dac", "i_leak", "g_node0", "g_node1", "v_os", "a0", "k_swing",
          "c_int", "t_clk", "v_cmp"]


class Model:
    def __init__(self, run):
        self.run = run
        self.vvp = os.path.join(run, "db_model.vvp")
        src = os.path.join(ROOT, "model", "db_model.sv")
        rc = subprocess.call([IVERILOG, "-g2012", "-o", self.vvp, src])
        if rc != 0:
            raise ModelError(f"iverilog exited {rc} on {src}")
        self.n = 0

    def convert(self, jobs):
        """jobs: list of (n_cycles, params); returns [(count, frac)]."""
        self.n += 1
        path = os.path.join(self.run, f"jobs_{self.n}.txt")
        with open(path, "w") as f:
            for k, (n, p) in enumerate(jobs):
                f.write(f"{k} {n} " + " ".join(f"{p[x]:.12e}" for x in FIELDS) + "\n")
        out = subprocess.run(["vvp", "-n", self.vvp, f"+jobs={path}"], capture_output=True,
                             text=True)
        if out.returncode != 0:
            raise ModelError(f"the model exited {out.returncode}: {out.stdout[-300:]}")
        res = {}
        for line in out.stdout.splitlines():
            w = line.split()
            if w and w[0] == "result":
                res[int(w[1])] = (int(w[2]), float(w[3]))
            elif "error" in line:
                raise ModelError(f"the model: {line}")
        if sorted(res) != list(range(len(jobs))):
            raise ModelError(f"the model answered {len(res)} of {len(jobs)} conversions")
        return [res[k] for k in range(len(jobs))]


def trim(die, model, run):
    """The production trim at 25 C: trim/db_trim.py on the model's counts, step by step."""
    counts = os.path.join(run, "trim_counts.csv")
    out = os.path.join(run, "trim_out.txt")
    with open(counts, "w") as f:
        f.write("code,count,cycles\n")
    for step in range(1, 20):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "trim", "db_trim.py"), "--temp",
                            "25.0", "--counts", counts, "--out", out], capture_output=True,
                           text=True, cwd=ROOT)
        if r.returncode != 0:
            raise ModelError(f"trim/db_trim.py exited {r.returncode} at step {step}: "
                             f"{(r.stderr or r.stdout).strip()[-300:]}")
        ans = {}
        with open(out) as f:
            for line in f:
                if "=" in line:
                    k, v = line.split("=", 1)
                    ans[k.strip()] = v.strip()
        if int(ans["done"]) == 1:
            return int(ans["code"]), step - 1, ans
        code, cycles = int(ans["code"]), int(ans["cycles"])
        (count, _), = model.convert([(cycles, die.at(25.0, code))])
        with open(counts, "a") as f:
            f.write(f"{code},{count},{cycles}\n")
    raise ModelError("trim/db_trim.py asked for more than 18 conversions")


def tag(t):
    return f"{'m' if t < 0 else ''}{abs(t)}"


def extraction_figures(par, out):
    """The extraction's printed figures (design review R7)."""
    bt = par["by_temp"]
    for t in par["temps"]:
        out(f"temp_run_{tag(t)}", bt[str(t)]["temp_probe"])
    p25 = bt["25"]
    out("ibias_ua", p25["ibias"] * 1e6)
    out("out_cm_v", p25["out_cm"])
    out("out_p_v", p25["out_p"])
    out("out_n_v", p25["out_n"])
    out("a0_db", 20 * math.log10(p25["a0"]))
    out("gbw_mhz", p25["gbw"] / 1e6)
    out("cint_pf", p25["cint"] * 1e12)
    out("node_cm_mv", p25["node_cm"] * 1e3)
    for t in par["temps"]:
        if "vos_resid" in bt[str(t)]:
            out(f"vos_resid_uv_{tag(t)}", bt[str(t)]["vos_resid"] * 1e6)
    hot = str(max(t for t in par["temps"] if "leak_vgp" in bt[str(t)]))
    out(f"leak_vgp_pa_{hot}", bt[hot]["leak_vgp"] * 1e12)
    out(f"leak_vgn_pa_{hot}", bt[hot]["leak_vgn"] * 1e12)
    out("rdac_step_ua", (p25["i1"] - p25["i0"]) * 1e6)
    out("mu_mid_25", p25["i0"] / (p25["i0"] - p25["i1"]))
    out("servo_check_ppm", 1e6 * abs(p25["i_servo"] - p25["i_servo_pred"]) /
        abs(p25["i1"] - p25["i0"]))


def model_rows(par, run, out):
    """The model's conversions on the die of par, and the specification's model rows."""
    p25 = par["by_temp"]["25"]
    die = Die(par)
    fitd = fixed_fit.load()   # model/fit.json, as trim/db_trim.py reads it
    fit = lambda mu: fixed_fit.temperature(fitd, mu)
    # the die's slope at 25 C and the mid code, for the superposition check in C
    slope25_mid = die.mu_dc(25.5, extract.MID) - die.mu_dc(24.5, extract.MID)
    dac25 = -die.dac25
    sup = 0.0
    for key, v in p25["mixed"].items():
        c, f = map(int, key.split("/"))
        pred = die.gc25[c] + die.gf25[f] + p25["i0"]
        sup = max(sup, abs(v - pred) / dac25 / abs(slope25_mid))
    out("superposition_c", sup)

    model = Model(run)
    # untrimmed offset: the mid code at 25 C, 4096 cycles
    (cnt, frac), = model.convert([(N_TRIM_CHECK, die.at(25.0, extract.MID))])
    out("untrimmed_offset_c", fit(frac / N_TRIM_CHECK) - 25.0)
    # the production trim
    code, nconv, ans = trim(die, model, run)
    out("trim_code", code)
    out("trim_coarse", code // 64)
    out("trim_fine", code % 64)
    out("trim_conversions", nconv)
    (cnt, frac), = model.convert([(N_TRIM_CHECK, die.at(25.0, code))])
    out("trim_count", cnt)
    out("trim_error_c", fit(cnt / N_TRIM_CHECK) - 25.0)
    # the trim step: every code's mu at 25 C, sorted
    mus = sorted((die.mu_25_code(k), k) for k in range(4096))
    gap, where = max((b[0] - a[0], (a[1], b[1])) for a, b in zip(mus, mus[1:]))
    slope25 = die.mu_dc(25.5, code) - die.mu_dc(24.5, code)
    out("trim_step_c", gap / abs(slope25))
    out("trim_step_code_lo", where[0])
    out("trim_step_code_hi", where[1])
    # inaccuracy after the trim and the fixed fit, and the quantization step
    if not die.full:
        return
    res = model.convert([(N_INACC, die.at(float(t), code)) for t in INACC_TEMPS])
    errs = [(fit(fr / N_INACC) - t, t) for (cn, fr), t in zip(res, INACC_TEMPS)]
    worst = max(errs, key=lambda e: abs(e[0]))
    out("inaccuracy_c", abs(worst[0]))
    out("inaccuracy_signed_c", worst[0])
    out("inaccuracy_at_c", worst[1])
    for e, t in errs:
        if t in (-40, 25, 125):
            out(f"err_{'m' if t < 0 else ''}{abs(t)}_c", e)
    steps = []
    for t in INACC_TEMPS:
        s = die.mu_dc(t + 0.5, code) - die.mu_dc(t - 0.5, code)
        steps.append((1.0 / (N_STEP * abs(s)), t))
    qs = max(steps)
    out("quant_step_c", qs[0])
    out("quant_step_at_c", qs[1])
    for t in (-40, 25, 125):
        s = die.mu_dc(t + 0.5, code) - die.mu_dc(t - 0.5, code)
        out(f"slope_{tag(t)}_ppm", -1e6 * s)
    out("mu_trim_m40", die.mu_dc(-40.0, code))
    out("mu_trim_125", die.mu_dc(125.0, code))


def main():
    run = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (run and header and netlist and vdd):
        print("model: error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set",
              file=sys.stderr)
        return 1
    vdd = float(vdd)
    figs = []

    def out(name, value):
        figs.append((name, value))
        print(f"{name} = {value:.6g}")
        sys.stdout.flush()

    try:
        # a mismatch sample (signoff sets its seed) runs the trim temperature's session
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        pts, nc, nx, n25, temps, ac_temps = extract.run_session(run, header, netlist, ROOT, sample)
        cpu_x = cpu_children()
        par = extract.parse(run, pts, nc, nx, n25, vdd, temps, ac_temps)
        with open(os.path.join(run, "model_params.json"), "w") as f:
            json.dump(par, f, indent=1)
        extraction_figures(par, out)
        model_rows(par, run, out)
        out("extract_cpu_s", cpu_x)
        out("model_cpu_s", cpu_children() - cpu_x)
    except (extract.ExtractionError, ModelError, fixed_fit.FitError, OSError, ValueError,
            KeyError) as e:
        print(f"model: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(run, "model_figures.json"), "w") as f:
        json.dump(dict(figs), f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
