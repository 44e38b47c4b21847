#!/usr/bin/env python3
"""Trimmed conversion (design review F3): a command bench of signoff (cells: the five leaves).

At the corner's process and supply it first finds the one-point trim code at 25 C on the bridge's
DC ratio (benches/include/trim_at_25.sp with the project's trim search, one ngspice session,
aimed at tt's committed curve), then converts 128
cycles of the whole macro at the corner's temperature with that code (benches/include/conversion.sp,
a second session: the co-simulated controller runs one analysis a session) and compares the count
with the same die's ideal ratio. The bit-stream is counted again by measure/post_typical.py.

Environment (set by signoff): SIGNOFF_DIR (run folder), SIGNOFF_HEADER (models, corner, .temp,
.param vdd), SIGNOFF_NETLIST (the cells), SIGNOFF_VDD. The project's root is the working folder.
Prints figures as "name = value": trim_c, trim_f (the code), trim_mu_25, mu_target, search_ops
(the search's result, aim and operating points), count, ideal_count, count_error, mu_ideal, swing_mv, t_ready_us,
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

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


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
    figures = {}
    with open(log) as f:
        for line in f:
            m = FIGURE.match(line)
            if m:
                figures[m.group(1)] = float(m.group(2))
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
        deck = ("dense-bridge: trim search at 25 C\n"
                f".include {header}\n.include {netlist}\n"
                + expand(os.path.join(ROOT, "benches", "include", "trim_at_25.sp"), ROOT) + ".end\n")
        trim = ngspice(deck, run, "trim")
        need = ["trim_coarse", "trim_fine", "trim_mu_25", "mu_target", "search_ops"]
        missing = [n for n in need if n not in trim]
        if missing:
            raise RuntimeError(f"the trim search printed no {', '.join(missing)}")
        for n in need[2:]:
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
    except (RuntimeError, OSError, ValueError) as e:
        print(f"trimmed: error: {e}", file=sys.stderr)
        return 1
    for n in need:
        print(f"{n} = {figs[n]:.6g}")
    sys.stdout.flush()
    import post_typical
    return post_typical.main()


if __name__ == "__main__":
    sys.exit(main())
