#!/usr/bin/env python3
"""The agreement bench (a command bench of signoff; cells: the five leaves): the real-number model
against a 128-cycle transistor conversion of the same die (the specification's model_agreement;
design review R6's own rows at -40 and 125 C).

1. The model's extraction session on this die (model/extract.py), at the conversion's temperature
   alone: the points that the model bench takes at every temperature, and the AC point.
2. The transistor conversion: benches/include/conversion.sp (the typical deck's conversion, the
   whole macro waking from power-down with the co-simulated controller, 128 cycles) at the code
   26/41 (CODE: tt's trim code) and the corner's temperature, run as benches/trimmed.py runs its
   conversion session (its functions are reused), and its stream counted again by
   measure/post_typical.py.
3. The model (model/db_model.sv) converts 128 cycles at the same code and temperature with the
   die's parameters.
Prints count (the transistor conversion's, the controller's), count_model, count_diff (|count -
count_model|, the row), frac_count and frac_model (the fractional counts), frac_diff, ideal_count
(the conversion's same-die ideal, 128 mu), ideal_model (128 mu by the model's charge balance at
DC), ideal_diff, conv_temp, and the CPU seconds of the two sessions. Exits non-zero, printing no
count_diff, when a session fails or a figure is missing."""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import extract  # noqa: E402
import run as model_run  # noqa: E402
import trimmed  # noqa: E402
import post_typical  # noqa: E402
import bitstream  # noqa: E402

N = 128
# tt's trim code (the model's production trim at tt finds 26/41, as the README's trimmed bench
# does): at the mid code 31/31 the density at -40 C is above 1 (1.017 at tt) and the modulator
# saturates; at 26/41 it is ~0.93 at -40 C, ~0.56 at 27 C and ~0.07 at 125 C
CODE = 64 * 26 + 41


def conversion(run, header, netlist, code):
    """The 128-cycle transistor conversion at code, as benches/trimmed.py runs it; its figures."""
    c, f = divmod(code, 64)
    vvp = os.path.join(ROOT, "build", "cosim", "db_ctrl.vvp")
    if not os.path.isfile(vvp):
        raise RuntimeError(f"{vvp} is missing (make cosim)")
    # ngspice lowercases d_cosim's sim_args: link the controller into the run folder (trimmed.py)
    link = os.path.join(run, "db_ctrl.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)
    deck = ("dense-bridge: 128-cycle conversion for the model's agreement\n"
            f".include {header}\n.include {netlist}\n"
            f".param tc={c} tf={f}\n"
            + trimmed.expand(os.path.join(ROOT, "benches", "include", "conversion.sp"), ROOT)
            .replace(f'"{vvp}"', '"db_ctrl.vvp"') + ".end\n")
    if '"db_ctrl.vvp"' not in deck:
        raise RuntimeError("the conversion deck names no $ROOT/build/cosim/db_ctrl.vvp to link")
    figs = trimmed.ngspice(deck, run, "conversion")
    need = ["count", "ideal_count", "mu_ideal"]
    missing = [n for n in need if n not in figs]
    if missing:
        raise RuntimeError(f"the conversion printed no {', '.join(missing)}")
    return figs


def main():
    run = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (run and header and netlist and vdd):
        print("agreement: error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set",
              file=sys.stderr)
        return 1
    vdd = float(vdd)
    try:
        temp = trimmed.header_temp(header)
        # the die's parameters at the conversion's temperature alone (the mid code needs no trim
        # terms): the session's points of every temperature and its AC point, there
        t_run = int(round(temp))
        if abs(t_run - temp) > 1e-9:
            raise RuntimeError(f"the corner's temperature {temp} C is not a whole degree")
        pts, nc, nx, n25, temps, ac_temps = extract.run_session(run, header, netlist, ROOT,
                                                                temps=[t_run], extra_codes=[CODE])
        cpu_x = model_run.cpu_children()
        par = extract.parse(run, pts, nc, nx, n25, vdd, temps, ac_temps)
        die = model_run.Die(par)
        model = model_run.Model(run)
        (count_m, frac_m), = model.convert([(N, die.at(temp, CODE))])
        ideal_m = N * die.mu_dc(temp, CODE)
        figs = conversion(run, header, netlist, CODE)
        cpu_c = model_run.cpu_children() - cpu_x
        stream, note = post_typical.measure(run, vdd)
        stream = dict(stream)
    except (extract.ExtractionError, model_run.ModelError, RuntimeError, OSError, ValueError,
            KeyError, bitstream.StreamError) as e:
        print(f"agreement: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if stream["stream_count"] != figs["count"]:
        print(f"agreement: error: the stream counts {stream['stream_count']}, the controller "
              f"{figs['count']:g}", file=sys.stderr)
        return 1
    out = [("conv_temp", temp), ("count", figs["count"]), ("count_model", count_m),
           ("count_diff", abs(figs["count"] - count_m)),
           ("frac_count", stream["frac_count"]), ("frac_model", frac_m),
           ("frac_diff", abs(stream["frac_count"] - frac_m)),
           ("ideal_count", figs["ideal_count"]), ("ideal_model", ideal_m),
           ("ideal_diff", abs(figs["ideal_count"] - ideal_m)),
           ("extract_cpu_s", cpu_x), ("conversion_cpu_s", cpu_c)]
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
