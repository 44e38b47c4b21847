#!/usr/bin/env python3
"""Moves the coupling capacitance between two static nets of the extracted bridge to ground.

Reads the capacitance-only extraction of db_bridge that `signoff extract` writes (Magic's flat
netlist, every device and every wiring capacitor) and writes the netlist the benches simulate
(signoff's `extracted` key). Every device is kept as it is. Each capacitor keeps its value; where
both of its nets are static while the macro converts, it is replaced by the same value from each
net to VSS, and the capacitors from one net to VSS are summed into one.

Static nets: every net but the moving ones. Moving: the ports BS, BSB, VGP and VGN, and every net
but the supplies (VDD_BR, VSS) on a source or drain of a MOS whose gate is a moving net, repeated
until no net is added: the RDAC switches' gate lines (their drivers' outputs, gates BS and BSB)
and DA and DB (the switches, gates on those lines). With the RDAC
steered at the virtual ground (design review F7) no other net of the bridge moves during a
conversion, so a capacitor between two static nets carries no current there, grounded or not; at
wake-up, when all nets rise together with VDD_BR, the grounded form loads each net with at least
the charge of the coupled form (both ends cannot move apart faster than they rise), so a wake-up
simulated on it is not faster than on the full extraction.

Why: the full extraction of 2026-12-20 holds ~33,500 capacitors, ~27,000 of them between two nets;
their off-diagonal entries made the whole-macro transient ~3 times as slow per simulated us as the
schematic (the wake-up deck, tt, KLU: 315 s against 147 s), which CI's budget cannot carry.

usage: ground_static_coupling.py FULL.spice REDUCED.spice"""
import re
import sys

MOVING_PORTS = {"BS", "BSB", "VGP", "VGN"}
GROUND = "VSS"
SUPPLIES = {"VDD_BR", "VSS"}


def logical_lines(text):
    out = []
    for line in text.split("\n"):
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"unparsed capacitance {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    unit = m.group(2).lower()
    if unit[:1] not in scale:
        raise ValueError(f"unknown unit in {text!r}")
    return float(m.group(1)) * scale[unit[:1]]


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("usage: ")[1], file=sys.stderr)
        return 2
    lines = logical_lines(open(argv[1]).read())
    subckts = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt db_bridge ")]
    if len(subckts) != 1:
        print(f"ground_static_coupling: error: {argv[1]} holds {len(subckts)} db_bridge subcircuits",
              file=sys.stderr)
        return 1
    start = subckts[0]
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    moving = set(MOVING_PORTS)
    mos = []
    for l in lines[start + 1:end]:
        t = l.split()
        if t and t[0][0] in "Xx" and any("fet" in x for x in t):
            mos.append((t[1], t[2], t[3]))
    while True:
        grown = {n for d, g, s in mos if g in moving for n in (d, s)} - SUPPLIES - moving
        if not grown:
            break
        moving |= grown
    kept, to_ground, devices = [], {}, []
    n_full = n_moved = 0
    total = 0.0
    for l in lines[start + 1:end]:
        t = l.split()
        if t and t[0][0] in "Cc":
            a, b, c = t[1], t[2], value(t[3])
            n_full += 1
            total += c
            if GROUND in (a, b):
                net = b if a == GROUND else a
                to_ground[net] = to_ground.get(net, 0.0) + c
            elif a in moving or b in moving:
                kept.append(f"{t[0]} {a} {b} {c:.6g}")
            else:
                n_moved += 1
                to_ground[a] = to_ground.get(a, 0.0) + c
                to_ground[b] = to_ground.get(b, 0.0) + c
        else:
            devices.append(l)
    body = devices + kept + [f"Cg{i} {net} {GROUND} {c:.6g}" for i, (net, c)
                             in enumerate(sorted(to_ground.items()))]
    out = lines[:start + 1] + [
        f"* coupling between static nets moved to ground by layout/ground_static_coupling.py:",
        f"* {n_moved} of {n_full} capacitors ({total * 1e12:.3f} pF in all in the full extraction);",
        f"* moving nets: {len(moving)}"] + body + lines[end:]
    with open(argv[2], "w") as f:
        f.write("\n".join(out))
    print(f"ground_static_coupling: {n_full} capacitors read, {n_moved} between static nets moved to "
          f"ground, {len(kept)} coupling kept, {len(to_ground)} to ground; {len(moving)} moving nets")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
