#!/usr/bin/env python3
"""Bit-stream measurement of a dense-bridge conversion.

Reads the waveforms that a conversion bench wrote with ngspice's wrdata (pairs of columns:
time, value), finds every decision the comparator made (each rising edge of CMP_CLK), samples
the held decision BS at the next falling edge of CLK (where the controller samples it), and
counts the ones independently of the controller. The density and the ideal count from the
bridge ratio are computed beside it.

Any doubt is an error, never a number: a sample that is not near a rail, a stream whose
number of decisions is not the conversion length, a decision with no sampling edge after it,
or a count that disagrees with the controller's COUNT raises StreamError.
"""
import argparse
import math
import re
import sys


class StreamError(Exception):
    """The stream cannot be measured as it is."""


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def read_figures(path):
    """The figures that a log prints as "name = number", a later line overriding an earlier one."""
    figures = {}
    with open(path) as f:
        for line in f:
            m = FIGURE.match(line)
            if m:
                figures[m.group(1)] = float(m.group(2))
    return figures


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: [(t, v) pairs] -> dict name -> (times, values)."""
    cols = {n: ([], []) for n in names}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            if not line.strip():
                continue
            try:
                vals = [float(x) for x in line.split()]
            except ValueError:
                raise StreamError(f"{path}:{lineno}: unparsed line: {line.strip()[:60]}")
            if len(vals) != 2 * len(names):
                raise StreamError(f"{path}:{lineno}: {len(vals)} columns, expected {2 * len(names)}")
            for i, n in enumerate(names):
                cols[n][0].append(vals[2 * i])
                cols[n][1].append(vals[2 * i + 1])
    if not cols[names[0]][0]:
        raise StreamError(f"{path}: no samples")
    return cols


def crossings(times, values, level, rising):
    """Times at which the waveform crosses level (linear interpolation)."""
    out = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            t0, t1 = times[i - 1], times[i]
            out.append(t0 + (level - a) / (b - a) * (t1 - t0) if b != a else t1)
    return out


def sample(times, values, t):
    """Linear interpolation of the waveform at t."""
    lo, hi = 0, len(times) - 1
    if t < times[0] or t > times[-1]:
        raise StreamError(f"sample at {t:.4g} s is outside the waveform")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = times[lo], times[hi]
    if t1 == t0:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def decisions(cmp_clk, bs, clk, vdd, margin=0.1):
    """The held decision after each CMP_CLK rising edge, sampled at CLK's next falling edge.

    Each sample must lie within margin x VDD of a rail."""
    rises = crossings(*cmp_clk, vdd / 2, True)
    falls = crossings(*clk, vdd / 2, False)
    bits = []
    j = 0
    for k, tr in enumerate(rises):
        while j < len(falls) and falls[j] <= tr:
            j += 1
        if j >= len(falls):
            raise StreamError(f"decision {k} at {tr * 1e6:.3f} us has no CLK falling edge after it")
        if k + 1 < len(rises) and falls[j] >= rises[k + 1]:
            raise StreamError(f"decision {k} at {tr * 1e6:.3f} us is not sampled before the next one")
        v = sample(*bs, falls[j])
        if abs(v) <= margin * vdd:
            bits.append(0)
        elif abs(v - vdd) <= margin * vdd:
            bits.append(1)
        else:
            raise StreamError(f"decision {k}: BS = {v:.3f} V at {falls[j] * 1e6:.3f} us is not binary")
    return bits, rises


def count(bits, length, controller_count=None):
    """Ones among exactly `length` decisions; checked against the controller's COUNT."""
    if any(b not in (0, 1) for b in bits):
        raise StreamError("the stream holds values other than 0 and 1")
    if len(bits) != length:
        raise StreamError(f"{len(bits)} decisions in the stream, the conversion has {length}")
    n1 = sum(bits)
    if controller_count is not None and int(controller_count) != n1:
        raise StreamError(f"the controller counted {controller_count}, the stream holds {n1} ones")
    return n1


def ideal_count(i0, i1, length):
    """Ideal count from the bridge's differential currents with BS = 0 (i0) and BS = 1 (i1):
    charge balance mu i1 + (1 - mu) i0 = 0."""
    if not (math.isfinite(i0) and math.isfinite(i1)) or i0 == i1:
        raise StreamError(f"bridge currents i0 = {i0}, i1 = {i1} give no ratio")
    mu = i0 / (i0 - i1)
    if not 0.0 < mu < 1.0:
        raise StreamError(f"bridge ratio mu = {mu:.4f} lies outside the modulator's range")
    return mu, mu * length


def _solve(m, y):
    """Least squares: the coefficients x minimising |M x - y| (normal equations, Gauss-Jordan with
    partial pivoting); StreamError when the columns of M are dependent."""
    p = len(m[0])
    a = [[sum(r[i] * r[j] for r in m) for j in range(p)] + [sum(r[i] * v for r, v in zip(m, y))]
         for i in range(p)]
    scale = max(abs(a[i][i]) for i in range(p)) or 1.0
    for c in range(p):
        piv = max(range(c, p), key=lambda i: abs(a[i][c]))
        if abs(a[piv][c]) <= 1e-12 * scale:
            raise StreamError("the stream's decisions leave the fit undetermined")
        a[c], a[piv] = a[piv], a[c]
        for i in range(p):
            if i != c:
                f = a[i][c] / a[c][c]
                a[i] = [x - f * z for x, z in zip(a[i], a[c])]
    return [a[i][p] / a[i][i] for i in range(p)]


def fractional(bits, volts):
    """Fractional count of one conversion from its decisions d_k and the integrator's output v_k at
    each decision (k = 1..N). Over the N - 1 whole intervals v_{k+1} - v_k = a - b d_k (a, b fitted by
    least squares); charge balance gives the fractional count N mu, mu = a / b, as
    N / (N - 1) x (sum of d_1..d_{N-1} + (v_N - v_1) / b): the count plus what the integrator still
    holds, in units of one decision's step. Returns (frac, rms, a, b), rms the fit's residual in units
    of b."""
    n = len(bits)
    if n < 3 or len(volts) != n:
        raise StreamError(f"{n} decisions and {len(volts)} samples")
    if any(x not in (0, 1) for x in bits):
        raise StreamError("the stream holds values other than 0 and 1")
    if not all(math.isfinite(v) for v in volts):
        raise StreamError("an integrator sample is not a number")
    dv = [volts[k + 1] - volts[k] for k in range(n - 1)]
    d = bits[:-1]
    m = n - 1
    if sum(d) in (0, m):
        raise StreamError("the stream holds one value only: no step to fit")
    a, c = _solve([[1.0, float(x)] for x in d], dv)
    b = -c
    if b == 0:
        raise StreamError("the fitted decision step is zero")
    frac = n / m * (sum(d) + (volts[-1] - volts[0]) / b)
    rms = (sum((y - a - c * x) ** 2 for x, y in zip(d, dv)) / m) ** 0.5 / abs(b)
    return frac, rms, a, b


def transition_charge(bits, volts, mu):
    """The DAC's charge at the stream's transitions against the same die's forced currents.

    mu is the bridge's ratio from the forced currents (i0 / (i0 - i1)), so one decision's step is
    b = a / mu with a the integrator's change over a 0. Over the intervals after the second decision
    (k = 2..N-1, whose predecessor is known) v_{k+1} - v_k = a (1 - d_k / mu) + e r_k + g f_k, with
    r_k = 1 for a 1 that follows a 0 and f_k = 1 for a 0 that follows a 1, fitted by least squares. Returns (rise, fall, ratio): the
    extra DAC charge in the interval of a 0-to-1 and of a 1-to-0 transition, in units of one
    decision's step (-e / b, -g / b; positive is more DAC charge than the decision asks), and the
    interval-averaged step of the stream's ones against the forced currents' (b_fit / b, with b_fit
    from fractional()). A pattern-independent DAC gives rise + fall = 0: a run of ones then
    delivers its count's charge, however the charge is spread over the edges."""
    if not 0.0 < mu < 1.0:
        raise StreamError(f"bridge ratio mu = {mu} lies outside the modulator's range")
    _, _, a_fit, b_fit = fractional(bits, volts)
    n = len(bits)
    dv = [volts[k + 1] - volts[k] for k in range(1, n - 1)]
    rows = [[1.0 - bits[k] / mu, float(bits[k] == 1 and bits[k - 1] == 0),
             float(bits[k] == 0 and bits[k - 1] == 1)] for k in range(1, n - 1)]
    a, e, g = _solve(rows, dv)
    if a == 0:
        raise StreamError("the fitted integrator slope over a 0 is zero")
    b = a / mu
    return -e / b, -g / b, b_fit / (a_fit / mu)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wrdata", help="wrdata file with v(cmp_clk) v(bs) v(clk)")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--length", type=int, required=True, help="decisions in the conversion")
    ap.add_argument("--controller-count", type=float, required=True)
    args = ap.parse_args(argv)
    try:
        cols = read_wrdata(args.wrdata, ["cmp_clk", "bs", "clk"])
        bits, _ = decisions(cols["cmp_clk"], cols["bs"], cols["clk"], args.vdd)
        n1 = count(bits, args.length, args.controller_count)
    except StreamError as e:
        print(f"bitstream: error: {e}", file=sys.stderr)
        return 1
    print(f"stream_count = {n1}")
    print(f"stream_density = {n1 / args.length:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
