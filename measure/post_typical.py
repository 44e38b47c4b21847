#!/usr/bin/env python3
"""After a conversion deck (typical, trimmed): count its bit-stream independently of the controller,
and its fractional count against the same die's ideal ratio.

Reads from $SIGNOFF_DIR stream.txt (wrdata of v(cmp_clk) v(bs) v(clk) vod, vod = V(OUTP) - V(OUTN)),
ctrl_count.txt (the controller's COUNT) and ideal_count.txt (the ideal count from the same die's
forced currents, 128 mu), and the supply from $SIGNOFF_VDD. Prints
  stream_count, stream_density  the ones among the 128 decisions (checked against the controller);
  frac_count         the count plus what the integrator holds, in units of one decision's step
                     (bitstream.fractional, as the rdac_cap bench computes it);
  frac_count_error   |frac_count - ideal_count| (counts);
  frac_fit_rms       the fit's residual, in units of one decision's step;
  dac_step_ratio     the integrator's step for a decision of the stream against the one that the
                     forced currents give (1 for a DAC whose charge does not depend on the pattern;
                     design review G5 read 0.88 for the isolated ones at ss_hot);
  dac_rise_charge, dac_fall_charge, dac_run_charge  the DAC's extra charge in the interval of a
                     0-to-1 and of a 1-to-0 transition, and their sum (the charge a run of ones
                     delivers beyond its count), in units of one decision's step
                     (bitstream.transition_charge). A stream that leaves them undetermined (a
                     strictly periodic 1010 pattern) prints that plainly instead; no row reads them.
Exits non-zero with the reason when the stream cannot be measured or disagrees with the controller."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402

LENGTH = 128  # OSR = 00 in the conversion deck


def one_number(path):
    with open(path) as f:
        words = f.read().split()
    if len(words) != 1:
        raise bitstream.StreamError(f"{os.path.basename(path)} holds {words!r}, not one number")
    return float(words[0])


def measure(run, vdd):
    """The figures of one conversion's run folder, as (name, value) pairs in print order."""
    controller = one_number(os.path.join(run, "ctrl_count.txt"))
    ideal = one_number(os.path.join(run, "ideal_count.txt"))
    mu = ideal / LENGTH
    cols = bitstream.read_wrdata(os.path.join(run, "stream.txt"), ["cmp_clk", "bs", "clk", "vod"])
    bits, rises = bitstream.decisions(cols["cmp_clk"], cols["bs"], cols["clk"], vdd)
    n1 = bitstream.count(bits, LENGTH, controller)
    volts = [bitstream.sample(*cols["vod"], t) for t in rises]
    frac, rms, _, _ = bitstream.fractional(bits, volts)
    out = [("stream_count", n1), ("stream_density", n1 / LENGTH), ("frac_count", frac),
           ("frac_count_error", abs(frac - ideal)), ("frac_fit_rms", rms)]
    try:
        rise, fall, ratio = bitstream.transition_charge(bits, volts, mu)
    except bitstream.StreamError as e:
        return out, f"the DAC's charge per transition is not determined by this stream: {e}"
    out += [("dac_step_ratio", ratio), ("dac_rise_charge", rise), ("dac_fall_charge", fall),
            ("dac_run_charge", rise + fall)]
    return out, None


def main():
    run = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run or not vdd:
        print("post_typical: error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        figures, note = measure(run, float(vdd))
    except (OSError, ValueError, bitstream.StreamError) as e:
        print(f"post_typical: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if note:
        print(f"post_typical: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
