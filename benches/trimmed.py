#!/usr/bin/env python3
"""Trimmed conversion (design review F3): a command bench of signoff (cells: the five leaves).

At the corner's process and supply it first finds the one-point trim code at 25 C on the bridge's
DC ratio (benches/include/trim_at_25.sp with the project's trim search, one ngspice session,
aimed at tt's committed curve), then converts 128
cycles of the whole macro at the corner's temperature with that code (benches/include/conversion.sp,
a second session: the co-simulated controller runs one analysis a session) and compares the count
with the same die's ideal ratio. The bit-stream is counted again by measure/post_typical.py.

One die in both sessions (design review G4). Under mismatch (a sample's header sets the seed) the
kit draws each device's deviation as a session expands its netlist, instance after instance, so
both sessions instantiate the same die from the same file (benches/include/macro.sp: the whole
macro, XA, with the forcing's switches), the trim session with the controller replaced by sources.
The check: the trim session takes mu at the code found and the conversion's temperature with the
conversion's forcing (trim_check_mu), the conversion its mu_ideal; trim_check_diff is the first
less the second, and the bench exits non-zero, printing no count, when |trim_check_diff| > 1e-4
(CHECK_LIMIT), after printing both.

Environment (set by signoff): SIGNOFF_DIR (run folder), SIGNOFF_HEADER (models, corner, .temp,
.param vdd), SIGNOFF_NETLIST (the cells), SIGNOFF_VDD. The project's root is the working folder.
Prints figures as "name = value": trim_c, trim_f (the code), trim_mu_25, mu_target, search_ops
(the search's result, aim and operating points), trim_check_mu, trim_check_temp, trim_check_diff,
trim_check_ppm (the check above: |trim_check_diff| in ppm of mu; mu_ideal is the conversion's), count, ideal_count, count_error, mu_ideal, swing_mv, t_ready_us,
ideal_settle_ppm, cm_offset_mv, vin_mean_mv, ideal_count_cm, count_error_cm (reported: the nodes'
common mode in the conversion and the ideal count taken there; benches/include/conversion.sp),
stream_count, stream_density. Exits non-zero, printing no count, when a
simulation fails, a figure is missing or the stream disagrees with the controller."""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "measure"))
import bitstream  # noqa: E402

# the two sessions' ratios at the conversion's code and temperature may differ by this much at most
# (the limit: 1e-4 in mu is 0.0128 counts at 128 cycles)
CHECK_LIMIT = 1e-4


def header_temp(header):
    """The temperature that the corner's header sets (its one .temp line): the conversion's."""
    temps = []
    with open(header) as f:
        for line in f:
            m = re.match(r"^\s*\.temp\s+(\S+)\s*$", line, re.I)
            if m:
                temps.append(float(m.group(1)))
    if len(temps) != 1:
        raise RuntimeError(f"{header} has {len(temps)} .temp lines, not one")
    return temps[0]


def expand(path, root):
    """The text of a deck file with its .include lines replaced by the files they name (relative
    to the including file, as ngspice reads them) and $ROOT by the project's root, as signoff
    does for a deck; a command bench writes its own deck, so it does this itself."""
    out = []
    here = os.path.dirname(os.path.abspath(path))
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
            if m:
                out.append(expand(os.path.normpath(os.path.join(here, m.group(1))), root))
            else:
                out.append(line.replace("$ROOT", root))
    return "".join(out)


def ngspice(deck_text, run, name):
    """Run one ngspice session on deck_text in the run folder; its figures as a dict."""
    deck = os.path.join(run, name + ".sp")
    log = os.path.join(run, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    figures = bitstream.read_figures(log)
    if rc != 0:
        raise RuntimeError(f"ngspice exited {rc} on {name}.sp (see {log})")
    return figures


def main():
    run = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run and header and netlist and os.environ.get("SIGNOFF_VDD")):
        print("trimmed: error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set",
              file=sys.stderr)
        return 1
    try:
        temp = header_temp(header)
        deck = ("dense-bridge: trim search at 25 C\n"
                f".include {header}\n.include {netlist}\n"
                f".csparam check_temp = {temp:g}\n"
                + expand(os.path.join(ROOT, "benches", "include", "trim_at_25.sp"), ROOT) + ".end\n")
        trim = ngspice(deck, run, "trim")
        need = ["trim_coarse", "trim_fine", "trim_mu_25", "mu_target", "search_ops",
                "trim_check_mu", "trim_check_temp"]
        missing = [n for n in need if n not in trim]
        if missing:
            raise RuntimeError(f"the trim search printed no {', '.join(missing)}")
        if trim["trim_check_temp"] != temp:
            raise RuntimeError(f"the trim session's check ran at {trim['trim_check_temp']:g} C, "
                               f"not the conversion's {temp:g} C")
        for n in need[2:5]:
            print(f"{n} = {trim[n]:.6g}")
        c, f = int(trim["trim_coarse"]), int(trim["trim_fine"])
        print(f"trim_c = {c}")
        print(f"trim_f = {f}")
        # ngspice lowercases the d_cosim model's sim_args, so a project path with capitals (a
        # clean clone in a mktemp folder) would not open: the controller is linked into the run
        # folder under a lowercase name and named relative to it, as signoff does for its decks
        vvp = os.path.join(ROOT, "build", "cosim", "db_ctrl.vvp")
        if not os.path.isfile(vvp):
            raise RuntimeError(f"{vvp} is missing (make cosim)")
        link = os.path.join(run, "db_ctrl.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(vvp, link)
        deck = ("dense-bridge: trimmed 128-cycle conversion\n"
                f".include {header}\n.include {netlist}\n"
                f".param tc={c} tf={f}\n"
                + expand(os.path.join(ROOT, "benches", "include", "conversion.sp"), ROOT)
                .replace(f'"{vvp}"', '"db_ctrl.vvp"') + ".end\n")
        if '"db_ctrl.vvp"' not in deck:
            raise RuntimeError("the conversion deck names no $ROOT/build/cosim/db_ctrl.vvp to link")
        figs = ngspice(deck, run, "conversion")
        need = ["count", "ideal_count", "count_error", "mu_ideal", "swing_mv", "t_ready_us",
                "ideal_settle_ppm", "cm_offset_mv", "vin_mean_mv", "ideal_count_cm", "count_error_cm"]
        missing = [n for n in need if n not in figs]
        if missing:
            raise RuntimeError(f"the conversion printed no {', '.join(missing)}")
        # one die in both sessions: the bridge's ratio at the conversion's code and temperature
        diff = trim["trim_check_mu"] - figs["mu_ideal"]
        print(f"trim_check_temp = {trim['trim_check_temp']:g}")
        print(f"trim_check_mu = {trim['trim_check_mu']:.9f}")
        print(f"mu_ideal = {figs['mu_ideal']:.9f}")
        print(f"trim_check_diff = {diff:.3e}")
        print(f"trim_check_ppm = {1e6 * abs(diff):.2f}")
        sys.stdout.flush()
        if not abs(diff) <= CHECK_LIMIT:
            raise RuntimeError(f"the trim session's ratio at code {c}/{f} and {temp:g} C "
                               f"({trim['trim_check_mu']:.9f}) differs from the conversion's "
                               f"mu_ideal ({figs['mu_ideal']:.9f}) by {diff:.3e}, more than "
                               f"{CHECK_LIMIT:g}: the two sessions did not hold the same die")
    except (RuntimeError, OSError, ValueError) as e:
        print(f"trimmed: error: {e}", file=sys.stderr)
        return 1
    for n in need:
        if n != "mu_ideal":
            print(f"{n} = {figs[n]:.6g}")
    sys.stdout.flush()
    import post_typical
    return post_typical.main()


if __name__ == "__main__":
    sys.exit(main())
