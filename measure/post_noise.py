#!/usr/bin/env python3
"""After the noise deck: the noise of a 512-cycle conversion of the chopped integrator, a labelled
estimate from one .noise analysis of the static circuit (CHOP held at 0).

Reads from $SIGNOFF_DIR the density plot that the deck wrote (noise_dens.raw, ngspice binary raw:
inoise_spectrum, onoise_spectrum and each device's output density) and noise_facts.txt (the
count's sensitivity in A/C, the operating point's differential and common-mode errors in mV).

The count of a 512-cycle conversion is the integral of the input current over T = 512 us, a
sinc1 filter |H|^2 = (sin(pi f T)/(pi f T))^2 of noise bandwidth 1/(2T). On the log grid
(1 Hz to 1 MHz) the weight is the main lobe below 1/T and the sidelobes' mean envelope
1/(2 (pi f T)^2) above it; dividing by the grid integral of the weight makes a white density S
give exactly S/(2T). The 1 Hz lower limit bounds the flicker part; it is stated, not derived.
    i_rms^2 = [sum S_I w q / sum w q] / (2T),   noise_c_rms = i_rms / sensitivity.
That is the unchopped figure, noise_unchopped_c_rms: the static circuit's whole density.

Chopping (design review F1) is an estimate on top of it, since .noise cannot see a switched
circuit. The choppers move the first stage's noise (the input pair XM1, XM2 and its loads XM3A..D,
XM4A..D of the integrator XDUT) to f_chop = f_clk/2 = 500 kHz and bring back to baseband what that
stage makes around f_chop. So for each of those devices its flicker density at the output,
F(f), is replaced by its flicker at f_chop carried by its own channel-thermal transfer:
    F_chop(f) = th(f) x F(f_chop)/th(f_chop)
(th, the device's white channel noise at the output, has the device-to-output transfer |H(f)|^2,
so F/th at f_chop is the device's flicker-to-white ratio there, independent of the transfer; F at
f_chop is read on the log grid by log-log interpolation). Everything else, the bridge, the RDAC,
the bias, the second stage and the CMFB, is not chopped and keeps its density. The chopped output
density is referred to the input by the circuit's own transfer (inoise/onoise) and integrated as
above: noise_c_rms, the row's figure, labelled a .noise estimate of the chopped integrator. Not in
it: the chopper's own switching (charge injection, the ripple it leaves), aliasing of the first
stage's white noise around the chop harmonics (a square-wave chopper folds the white density back
with a total weight of one, so the white part is unchanged), and the modulator's quantisation.
Check (kit notes: every poly resistor must make thermal noise): the shares of the weighted
output noise power from res_generic_po and from res_high_po devices of the circuit. If either
share is not above 0 or the operating point is off (outputs more than 5 mV apart, or their mean
more than 20 mV from VDD/2), no noise figure is printed at all (design review F4: the row then
reads not measured), only a line saying why; any file that cannot be read, or a density plot
without the chopped devices' flicker and channel-noise vectors, is an error (exit 1)."""
import math
import os
import re
import sys

import numpy as np

T_CONV = 512e-6
F_CHOP = 500e3
# the chopped devices' total output densities: XDUT's input pair and first-stage loads
CHOPPED = re.compile(r"^onoise\.m\.xdut\.xm(1|2|3[a-d]|4[a-d])\.m[a-z0-9_]+$")


def read_raw(path):
    """ngspice binary raw file of one real plot -> dict name -> numpy array."""
    with open(path, "rb") as f:
        data = f.read()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:at].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex plot, expected real densities")
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            parts = line.split()
            names.append(parts[1])
    if nvar is None or npts is None or len(names) != nvar:
        raise ValueError(f"{path}: header gives {nvar} variables, {len(names)} names, {npts} points")
    values = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if values.size != nvar * npts:
        raise ValueError(f"{path}: {values.size} numbers, expected {nvar * npts}")
    values = values.reshape(npts, nvar)
    return {n: values[:, i] for i, n in enumerate(names)}


def at_log(f, y, f0):
    """y at f0 by log-log interpolation on the grid f (y > 0)."""
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0:g} Hz outside the density plot's {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(np.maximum(y, 1e-300)))))


def chopped_output_density(vec):
    """Output power density with the chopped devices' flicker moved to F_CHOP; also the number of
    chopped devices and the share of the output power (unweighted sum over the grid) that their
    flicker has at baseband."""
    f = vec["frequency"]
    so = vec["onoise_spectrum"] ** 2
    out = so.copy()
    n = 0
    for name in vec:
        if not CHOPPED.match(name.lower()):
            continue
        fl = vec.get(name + ".1overf")
        th = vec.get(name + ".id")
        if fl is None or th is None:
            raise ValueError(f"noise_dens.raw has no .1overf or .id vector for {name}")
        fl2, th2 = fl ** 2, th ** 2
        ratio = at_log(f, fl2, F_CHOP) / at_log(f, th2, F_CHOP)
        out = out - fl2 + th2 * ratio
        n += 1
    if n != 10:
        raise ValueError(f"found {n} chopped devices (XDUT.XM1, XM2, XM3A..D, XM4A..D), expected 10")
    return out, n


def noise_figures(vec, sens, op_vd, op_vc):
    f = vec["frequency"]
    si = vec["inoise_spectrum"] ** 2
    so = vec["onoise_spectrum"] ** 2
    q = np.empty_like(f)
    q[1:-1] = (f[2:] - f[:-2]) / 2
    q[0] = (f[1] - f[0]) / 2
    q[-1] = (f[-1] - f[-2]) / 2
    x = math.pi * f * T_CONV
    w = np.where(f < 1 / T_CONV, (np.sin(x) / x) ** 2, 0.5 / x ** 2)
    irms = math.sqrt(float(np.sum(si * w * q) / np.sum(w * q)) / (2 * T_CONV))
    so_chop, n_chop = chopped_output_density(vec)
    si_chop = so_chop * si / so
    irms_chop = math.sqrt(float(np.sum(si_chop * w * q) / np.sum(w * q)) / (2 * T_CONV))
    g = q * w * si / so          # output density to the conversion's input-referred power
    ptot = float(np.sum(g * so))
    shares = {"generic_po": 0.0, "high_po": 0.0}
    counts = {"generic_po": 0, "high_po": 0}
    for name, dens in vec.items():
        low = name.lower()
        if not (low.startswith("onoise_r.") and low.endswith("_thermal")):
            continue
        if "res_generic_po" in low:
            kind = "generic_po"
        elif low.endswith(".rhead_thermal") or low.endswith(".rbody_thermal"):
            kind = "high_po"
        else:
            continue
        shares[kind] += float(np.sum(g * dens ** 2)) / ptot
        counts[kind] += 1
    i_w = int(np.searchsorted(f, 10e3 * 1.0001)) - 1
    i_l = int(np.searchsorted(f, 10 * 1.0001)) - 1
    white = math.sqrt(si[i_w])
    ok = shares["generic_po"] > 0 and shares["high_po"] > 0 and abs(op_vd) <= 5 and abs(op_vc) <= 20
    figs = {
        "i_noise_pa_rms": irms_chop * 1e12,
        "i_noise_unchopped_pa_rms": irms * 1e12,
        "noise_unchopped_c_rms": irms / sens,
        "n_chopped_devices": n_chop,
        "s_i_white_fa_rthz": white * 1e15,
        "s_i_10hz_fa_rthz": math.sqrt(si[i_l]) * 1e15,
        "noise_white_c_rms": white * math.sqrt(1 / (2 * T_CONV)) / sens,
        "noise_generic_po_frac": shares["generic_po"],
        "noise_high_po_frac": shares["high_po"],
        "n_generic_po": counts["generic_po"],
        "n_high_po": counts["high_po"],
    }
    if ok:
        figs["noise_c_rms"] = irms_chop / sens
    return figs, ok


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(run, "noise_facts.txt")) as f:
            words = f.read().split()
        if len(words) != 3:
            raise ValueError(f"noise_facts.txt holds {words!r}, expected sensitivity and two OP errors")
        sens, op_vd, op_vc = (float(w) for w in words)
        if abs(op_vd) > 5 or abs(op_vc) > 20:
            # the noise analysis ran on a wrong operating point: the deck wrote no densities, and
            # no figure is printed at all (a failed sensitivity sweep leaves a sensitivity of 0:
            # an error below)
            print(f"post_noise: operating point off ({op_vd:g} mV apart, CM {op_vc:g} mV): "
                  "no noise figure")
            return 0
        vec = read_raw(os.path.join(run, "noise_dens.raw"))
        if not sens > 0:
            raise ValueError(f"sensitivity {sens} A/C")
        for need in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            if need not in vec:
                raise ValueError(f"noise_dens.raw has no {need}")
        figs, ok = noise_figures(vec, sens, op_vd, op_vc)
    except (OSError, ValueError) as e:
        print(f"post_noise: error: {e}", file=sys.stderr)
        return 1
    if not ok:
        # a resistor class makes no thermal noise: the analysis cannot be trusted, so no figure
        print("post_noise: a poly resistor class makes no thermal noise "
              f"(res_generic_po share {figs['noise_generic_po_frac']:g}, res_high_po share "
              f"{figs['noise_high_po_frac']:g}): no noise figure")
        return 0
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
