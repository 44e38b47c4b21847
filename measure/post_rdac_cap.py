#!/usr/bin/env python3
"""After the rdac_cap deck: each conversion's fractional count and their difference.

Reads rdac.txt (wrdata of v(cmp_clk) v(bsx) v(clk) vod v(ready), vod = V(OUTP) - V(OUTN)) from
$SIGNOFF_DIR and the supply from $SIGNOFF_VDD. The deck runs two 128-cycle conversions, split at
SPLIT_S. For each, the decisions d_k (CMP_CLK rising edges t_k, k = 1..N, BS sampled at CLK's next
falling edge) and the integrator's output v_k = vod(t_k) give, over the N - 1 whole intervals,
v_{k+1} - v_k = a - b d_k (a, b fitted by least squares). Charge balance then gives the fractional
count N mu, mu = a / b, as N / (N - 1) x (sum of d_1..d_{N-1} + (v_N - v_1) / b): the count plus
what the integrator still holds, in units of one decision's step (bitstream.fractional, shared with
the trimmed and typical conversions' measurement). Prints count_<i>, frac_<i>,
fit_rms_<i> (the fit's residual in units of b) and rdac_count_shift = |frac_2 - frac_1|; exits
non-zero when the streams cannot be measured."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402

LENGTH = 128
SPLIT_S = 145e-6


def main():
    run = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run or not vdd:
        print("post_rdac_cap: error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        cols = bitstream.read_wrdata(os.path.join(run, "rdac.txt"),
                                     ["cmp_clk", "bs", "clk", "vod", "ready"])
        bits, rises = bitstream.decisions(cols["cmp_clk"], cols["bs"], cols["clk"], float(vdd))
        fracs = []
        for i, (lo, hi) in enumerate(((0.0, SPLIT_S), (SPLIT_S, float("inf"))), 1):
            sel = [k for k, t in enumerate(rises) if lo <= t < hi]
            b = [bits[k] for k in sel]
            n1 = bitstream.count(b, LENGTH)
            v = [bitstream.sample(*cols["vod"], rises[k]) for k in sel]
            frac, rms, _, _ = bitstream.fractional(b, v)
            fracs.append(frac)
            print(f"count_{i} = {n1}")
            print(f"frac_{i} = {frac:.4f}")
            print(f"fit_rms_{i} = {rms:.4f}")
    except (bitstream.StreamError, OSError, ValueError) as e:
        print(f"post_rdac_cap: error: {e}", file=sys.stderr)
        return 1
    print(f"rdac_count_shift = {abs(fracs[1] - fracs[0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
