#!/usr/bin/env python3
"""The production trim: the trim-pin code from conversions taken at one known temperature.

usage: db_trim.py --temp TEMP --counts COUNTS [--out OUT] [--fit model/fit.json]
                  [--steps trim/steps_tt.json]
       make trim TEMP=25.0 COUNTS=run.csv [OUT=build/trim/trim.txt]

One tester insertion at TEMP (C, -40 to 125). The script is called after every conversion: it
reads every conversion done so far from COUNTS, replays the procedure on them, and writes to OUT
either the next conversion to run or, when the last one is in, the final trim code.

COUNTS, a CSV file: the header `code,count,cycles`, then one row a conversion in the order they
were run: code (0..4095, TRIM[11:6] coarse x 64 + TRIM[5:0] fine), count (the ones among the
conversion's decisions) and cycles (the conversion's length). Lines starting with # and empty
lines are skipped. A file with the header alone means that no conversion has been run yet.

OUT, written only when the script succeeds, as `name = value` lines in this order:
    done = 0 or 1          0: run the conversion below, append its row to COUNTS, call again;
                           1: the trim is found; code is the trim-pin code
    code = C               the conversion's code (done = 0) or the final trim code (done = 1)
    cycles = N             the conversion's length (done = 0), 0 when done
    step = K               the conversion's number in COUNTS (done = 0), or the number used
followed by lines that describe it (coarse, fine, target_mu, target_count and, when done, carry,
check_count, check_error_counts, check_bound_counts, check_error_c). The same is printed.

The procedure (the architecture, Trim; design review R9). The target is the fixed fit's density
at TEMP (model/fit.json, T = c0 + c1 mu + c2 mu^2 inverted), mu_t; its count is N mu_t. mu rises
with the coarse and with the fine code. The steps assumed are the design's nominal transfer at tt
(trim/steps_tt.json, from bridge_codes: mu at the coarse codes at fine 31, interpolated linearly
between them, and at the fine codes 0, 31, 63, a parabola through them).
  1-6. Successive approximation of TRIM[11:6] with 128-cycle conversions at fine code 31: from
       bit 5 down, the bit is set, the code c/31 converted, and the bit kept when the count is
       at most 128 (mu_t + half the nominal coarse step below c). This ends at the coarse code
       nearest the target, so that the fine code moves least from 31.
       A saturated count is taken here as a direction: 128 of 128 reads "above the target" (the
       bit is cleared), 0 of 128 "below" (the bit is kept). A successive approximation needs
       only the sign of each comparison, and a saturated count gives it without doubt: 128 of
       128 means mu above 127/128, 0 means mu below 1/128, while the target's count at 128
       cycles lies between 8.5 (125 C) and 119.4 (-40 C) and the threshold (with the half coarse
       step) between 9.7 and 120.8; a saturated count against a threshold within 2 counts of
       0 or 128 is refused (it cannot happen with the committed fit). This is needed: a die
       whose 25 C trim code is below coarse ~10 or above ~61 (8/46, the kit's ff transistors
       with nominal resistors, among them) saturates the first conversion at 32/31; no first
       code avoids this, since the dice's mid-code density spans the target +-0.6 and the
       density is bounded to 0..1.
  7.   A 4096-cycle conversion at c/31: mu = count / 4096. The fine code f is the one whose
       nominal transfer moves mu nearest mu_t. When the target lies beyond the fine range at c
       (more than half a fine step past fine code 0 or 63), the coarse code carries: c + 1 (or
       c - 1), taking its nominal coarse step off the move, until the fine range holds it.
  8.   A 4096-cycle check conversion at the final code, unless the final code is step 7's (its
       count then is the final code's, and serves as the check). Its count must be within
           B = 4096 (s_f / 2 + 0.05 |move|) + q  counts of 4096 mu_t,
       s_f the larger nominal fine step beside the final fine code (rounding to the nearest
       code), move the nominal change of mu from step 7's code to the final code (5 % of it for
       the die's trim transfer against the nominal one, an allowance: the trim is a ratio of like
       resistors, whose span from 0/0 to 63/63 at 25 C is 1.2503 in mu at ss_cold (bridge_dc's
       ends, a run of 2026-12-21) and at tt (run TS1's coarse ends and fine range), while the trim
       units' mismatch has not been measured), and
       q the quantization of the conversions that the result rests on (a first-order modulator
       from reset reads N mu within one count): 2 counts, or 1 when step 7 is the check.
       For tt's die (26/31 -> 26/41) B is 3.8 counts (0.17 C at 25 C); for a move of one whole
       coarse step (0.019 to 0.022 in mu, a carry) 6.9 to 7.5 counts.

Exits 1 with a message, writing nothing (and removing an old OUT, so that no stale answer is
read), on: TEMP outside -40 to 125 C or not a number; COUNTS missing, without its header, or
with a garbled row; a code outside 0 to 4095; cycles other than 128 or 4096; a count above its
cycles; a count at 0 or at 4096 in a 4096-cycle conversion, the fine one or the check, whose
count value is used (saturated: the density is outside the modulator's range, and the count says
nothing of how far, so the error it gives is unknown; design review R9; a saturated 128-cycle
count of the coarse search is a direction, above, unless its threshold lies within 2 counts of
0 or 128, when it is refused); a conversion repeated (the same code and cycles twice); a row
whose code or cycles is not the one the procedure asks for at that step (a missing, extra or
reordered row); rows after the check; a target beyond the trim range (the carry would take the
coarse code outside 0..63, so the proposal would need clamping); a check conversion outside B."""
import argparse
import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit as fixed_fit  # noqa: E402

SAR_CYCLES = 128
FINE_CYCLES = 4096
SAR_MARGIN = 2  # counts: a saturated 128-cycle count is a direction only when the threshold
#                 lies at least this far from 0 and from 128
FINE_MID = 31
STEP_TOL = 0.05
T_MIN, T_MAX = -40.0, 125.0
HEADER = ["code", "count", "cycles"]


class TrimError(Exception):
    pass


class Nominal:
    """The design's nominal trim transfer (trim/steps_tt.json): mu differences between codes."""

    def __init__(self, d):
        try:
            self.cc = [int(c) for c in d["coarse_codes"]]
            self.cm = [float(m) for m in d["coarse_mu"]]
            fc = [int(c) for c in d["fine_codes"]]
            fm = [float(m) for m in d["fine_mu"]]
        except (KeyError, TypeError, ValueError) as e:
            raise TrimError(f"the nominal steps file is garbled ({e})") from None
        ok = (len(self.cc) == len(self.cm) >= 2 and self.cc[0] == 0 and self.cc[-1] == 63
              and all(b > a for a, b in zip(self.cc, self.cc[1:]))
              and all(b > a for a, b in zip(self.cm, self.cm[1:]))
              and fc == [0, 31, 63] and len(fm) == 3 and fm[0] < fm[1] < fm[2]
              and all(math.isfinite(x) for x in self.cm + fm))
        if not ok:
            raise TrimError("the nominal steps file does not hold a rising transfer at coarse "
                            "codes 0..63 and fine codes 0, 31, 63")
        # parabola through the three fine points: F(f) = mu(31/f) - mu(31/31)
        x0, x1, x2 = 0.0, 31.0, 63.0
        y0, y1, y2 = fm[0] - fm[1], 0.0, fm[2] - fm[1]
        self.fa = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
        self.fb = (y1 - y0) / (x1 - x0) - self.fa * (x0 + x1)
        self.f31 = self.fa * 31 * 31 + self.fb * 31
        for f in range(63):
            if self.fine(f + 1) <= self.fine(f):
                raise TrimError("the nominal fine transfer does not rise at every code")

    def coarse(self, c):
        """mu(c/31) - mu(0/31), linear between the tabulated coarse codes."""
        for k in range(len(self.cc) - 1):
            a, b = self.cc[k], self.cc[k + 1]
            if a <= c <= b:
                return self.cm[k] - self.cm[0] + (self.cm[k + 1] - self.cm[k]) * (c - a) / (b - a)
        raise TrimError(f"coarse code {c} outside 0..63")

    def fine(self, f):
        """mu(c/f) - mu(c/31)."""
        return self.fa * f * f + self.fb * f - self.f31

    def fine_step(self, f):
        """The larger nominal fine step beside fine code f."""
        s = [self.fine(g + 1) - self.fine(g) for g in (f - 1, f) if 0 <= g < 63]
        return max(s)


def read_counts(path):
    """[(line, code, count, cycles)] from COUNTS, or raise TrimError."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise TrimError(f"COUNTS {path}: {e.strerror}") from None
    rows, header = [], False
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        cols = [c.strip() for c in s.split(",")]
        if not header:
            if cols != HEADER:
                raise TrimError(f"COUNTS line {n}: header {s!r}, expected 'code,count,cycles'")
            header = True
            continue
        if len(cols) != 3 or not all(re.fullmatch(r"\d+", c) for c in cols):
            raise TrimError(f"COUNTS line {n}: garbled row {s!r} (three non-negative integers: "
                            "code,count,cycles)")
        code, count, cycles = (int(c) for c in cols)
        if code > 4095:
            raise TrimError(f"COUNTS line {n}: code {code} is outside 0 to 4095")
        if cycles not in (SAR_CYCLES, FINE_CYCLES):
            raise TrimError(f"COUNTS line {n}: {cycles} cycles; the procedure converts "
                            f"{SAR_CYCLES} or {FINE_CYCLES}")
        if count > cycles:
            raise TrimError(f"COUNTS line {n}: count {count} is above its {cycles} cycles")
        # a saturated count is refused where its value is used (the fine conversion and the
        # check, 4096 cycles); in the coarse search (128 cycles) it is a direction (replay)
        if cycles == FINE_CYCLES and (count == 0 or count == cycles):
            raise TrimError(f"COUNTS line {n}: count {count} of {cycles} is saturated (the "
                            "density is outside the modulator's range, and the fine code or "
                            "the check would rest on an unknown error)")
        rows.append((n, code, count, cycles))
    if not header:
        raise TrimError(f"COUNTS {path}: no header 'code,count,cycles'")
    seen = {}
    for n, code, _count, cycles in rows:
        if (code, cycles) in seen:
            raise TrimError(f"COUNTS line {n}: repeats line {seen[(code, cycles)]}'s conversion "
                            f"(code {code}, {cycles} cycles)")
        seen[(code, cycles)] = n
    return rows


def cf(code):
    return f"{code // 64}/{code % 64}"


class Next(Exception):
    """The next conversion to run."""

    def __init__(self, step, code, cycles):
        super().__init__()
        self.step, self.code, self.cycles = step, code, cycles


def replay(rows, mu_t, nom):
    """Replay the procedure on the rows: raise Next, or return the result as a dict."""
    pos = [0]

    def take(code, cycles, what):
        i = pos[0]
        if i == len(rows):
            raise Next(i + 1, code, cycles)
        n, rcode, count, rcyc = rows[i]
        if (rcode, rcyc) != (code, cycles):
            raise TrimError(f"COUNTS line {n}: conversion {i + 1} ({what}) must be code {code} "
                            f"({cf(code)}) at {cycles} cycles; the row has code {rcode} "
                            f"({cf(rcode)}) at {rcyc} cycles (a missing, extra or reordered row)")
        pos[0] = i + 1
        return count

    # 1-6: successive approximation of the coarse bits, fine code 31
    c = 0
    for b in range(5, -1, -1):
        t = c | (1 << b)
        count = take(64 * t + FINE_MID, SAR_CYCLES, f"coarse bit {b}")
        theta = mu_t + (nom.coarse(t) - nom.coarse(t - 1)) / 2
        sure = SAR_MARGIN <= SAR_CYCLES * theta <= SAR_CYCLES - SAR_MARGIN
        if count in (0, SAR_CYCLES) and not sure:
            raise TrimError(f"the coarse conversion at {cf(64 * t + FINE_MID)} reads {count} of "
                            f"{SAR_CYCLES}, saturated, and its threshold "
                            f"{SAR_CYCLES * theta:.2f} counts lies within {SAR_MARGIN} counts "
                            "of an end: the count gives no sure direction")
        if count == SAR_CYCLES:
            above = True  # saturated high: mu above 127/128, above the target without doubt
        elif count == 0:
            above = False  # saturated low: mu below 1/128, below the target
        else:
            above = count > SAR_CYCLES * theta
        if not above:
            c = t
    # 7: the fine conversion at c/31, the fine code with carry
    code7 = 64 * c + FINE_MID
    count7 = take(code7, FINE_CYCLES, "fine")
    delta = mu_t - count7 / FINE_CYCLES
    lo = nom.fine(0) - nom.fine(FINE_MID) - nom.fine_step(0) / 2
    hi = nom.fine(63) - nom.fine(FINE_MID) + nom.fine_step(63) / 2
    cp = c
    while True:
        need = delta - (nom.coarse(cp) - nom.coarse(c))
        if lo <= need <= hi:
            break
        cp += 1 if need > hi else -1
        if not 0 <= cp <= 63:
            raise TrimError(f"the fine conversion at {cf(code7)} reads mu {count7 / FINE_CYCLES:.6f} "
                            f"against the target {mu_t:.6f}: the carry takes the coarse code to "
                            f"{cp}, outside 0..63, so the proposal would need clamping (the target "
                            "is beyond the trim range)")
    f = min(range(64), key=lambda g: abs(nom.fine(g) - nom.fine(FINE_MID) - need))
    final = 64 * cp + f
    move = nom.coarse(cp) - nom.coarse(c) + nom.fine(f) - nom.fine(FINE_MID)
    # 8: the check conversion at the final code (step 7's when the code did not move)
    if final == code7:
        count8, q = count7, 1
    else:
        count8, q = take(final, FINE_CYCLES, "check"), 2
    if pos[0] != len(rows):
        n = rows[pos[0]][0]
        raise TrimError(f"COUNTS line {n}: a row after the check conversion (the trim is done)")
    err = count8 - FINE_CYCLES * mu_t
    bound = FINE_CYCLES * (nom.fine_step(f) / 2 + STEP_TOL * abs(move)) + q
    if abs(err) > bound:
        raise TrimError(f"the check conversion at {cf(final)} reads {count8} of {FINE_CYCLES}, "
                        f"{err:+.2f} counts from the target {FINE_CYCLES * mu_t:.2f}, outside "
                        f"the procedure's bound of {bound:.2f} counts (half a fine step, 5 % of "
                        "the nominal move, the conversions' quantization): the die does not follow "
                        "the nominal steps")
    return {"code": final, "coarse": cp, "fine": f, "carry": cp - c, "steps": pos[0],
            "check_count": count8, "check_error_counts": err, "check_bound_counts": bound}


def fmt(v):
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def run(temp_text, counts, out, fit_path, steps_path):
    """The lines to write to OUT, or raise TrimError."""
    try:
        temp = float(temp_text)
    except ValueError:
        raise TrimError(f"TEMP {temp_text!r} is not a number") from None
    if not math.isfinite(temp) or not T_MIN <= temp <= T_MAX:
        raise TrimError(f"TEMP {temp_text} is outside {T_MIN:g} to {T_MAX:g} C")
    try:
        fitd = fixed_fit.load(fit_path)
        with open(steps_path) as f:
            nom = Nominal(json.load(f))
    except (OSError, ValueError, fixed_fit.FitError) as e:
        raise TrimError(f"cannot read the fit or the nominal steps: {e}") from None
    try:
        mu_t = fixed_fit.inverse(fitd, temp)
    except fixed_fit.FitError as e:
        raise TrimError(str(e)) from None
    if not 0.0 < mu_t < 1.0:
        raise TrimError(f"the fit's density at {temp:g} C is {mu_t:.4f}, outside the modulator's "
                        "range")
    rows = read_counts(counts)
    try:
        r = replay(rows, mu_t, nom)
    except Next as nx:
        return [("done", 0), ("code", nx.code), ("cycles", nx.cycles), ("step", nx.step),
                ("coarse", nx.code // 64), ("fine", nx.code % 64), ("target_mu", mu_t),
                ("target_count", nx.cycles * mu_t)]
    slope = 1.0 / (fitd["c1"] + 2 * fitd["c2"] * mu_t)  # dmu/dT of the fit at the target, < 0
    return [("done", 1), ("code", r["code"]), ("cycles", 0), ("step", r["steps"]),
            ("coarse", r["coarse"]), ("fine", r["fine"]), ("target_mu", mu_t),
            ("target_count", FINE_CYCLES * mu_t), ("carry", r["carry"]),
            ("check_count", r["check_count"]), ("check_error_counts", r["check_error_counts"]),
            ("check_bound_counts", r["check_bound_counts"]),
            ("check_error_c", r["check_error_counts"] / FINE_CYCLES / slope)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--temp", required=True, help="the insertion's temperature, C")
    ap.add_argument("--counts", required=True, help="CSV code,count,cycles of the conversions")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "trim", "trim.txt"))
    ap.add_argument("--fit", default=os.path.join(ROOT, "model", "fit.json"))
    ap.add_argument("--steps", default=os.path.join(ROOT, "trim", "steps_tt.json"))
    args = ap.parse_args(argv)
    try:
        lines = run(args.temp, args.counts, args.out, args.fit, args.steps)
    except TrimError as e:
        if os.path.lexists(args.out):
            os.remove(args.out)
        print(f"db_trim: error: {e}", file=sys.stderr)
        return 1
    text = "".join(f"{k} = {fmt(v)}\n" for k, v in lines)
    d = dict(lines)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, args.out)
    if d["done"]:
        print(f"db_trim: trim code {d['code']} ({cf(d['code'])}), carry {d['carry']:+d}; check "
              f"{d['check_count']} of {FINE_CYCLES} against {d['target_count']:.2f} "
              f"({d['check_error_counts']:+.2f} counts, {d['check_error_c']:+.3f} C; bound "
              f"{d['check_bound_counts']:.2f})")
    else:
        print(f"db_trim: next conversion {d['step']}: code {d['code']} ({cf(d['code'])}), "
              f"{d['cycles']} cycles (target count {d['target_count']:.2f})")
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
