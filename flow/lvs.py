#!/usr/bin/env python3
"""LVS of the controller's routed block: the flow's GDS (6_final.gds) against its netlist (6_final.v).

Usage: python3 flow/lvs.py RESULTS_DIR OUT_DIR
  RESULTS_DIR: a finished flow's results folder (build/flow/orfs/results/sky130hd/db_ctrl/base);
  OUT_DIR: the work folder (emptied first). flow/run.py calls lvs() after the flow; the command is
  for a run by hand on a finished flow (tests/lvs_fault.py).

ORFS's own `make lvs` (KLayout's deck on the platform's CDL) fails as installed and is not used.
Steps:
1. the netlist: 6_final.v as the flow wrote it (write_verilog without supply pins, the physical-only
   cells removed), each instance's supply pins tied as the platform's global connections tie them
   ($FLOW_HOME/platforms/sky130hd/pdn.tcl: VPWR and VPB to VDD, VGND and VNB to VSS), VDD and VSS made
   ports of the module (the GDS labels them). Nothing else is changed; a statement of another shape
   than the flow writes stops the check.
2. Magic on the kit's sky130A tech (flow/lvs_extract.tcl) extracts the GDS: the top cell's wiring and
   every standard cell from its drawn transistors (the flow merged the cells' own GDS into it).
3. netgen with the kit's setup (sky130A_setup.tcl, MAGIC_EXT_USE_GDS=1: it ignores the fill and tap
   cells, which are in the GDS and not in 6_final.v) compares the extraction with the kit's SPICE of
   sky130_fd_sc_hd and the netlist of step 1: each standard cell's transistors, then the top cell.
4. the verdict, read strictly from netgen's report and its JSON (below).

lvs() returns (mismatches, instances). mismatches is 0 only when the report's one "Final result:"
line says "Circuits match uniquely." with nothing after it but netgen's closing ".", its JSON has no unmatched net, device, pin or property in any
cell compared, and the top cell's device count on both sides equals the instances of 6_final.v.
Otherwise it is the JSON's unmatched nets, devices and pins and property errors summed over every
cell compared, and at least 1. A missing tool, file, report or JSON, a crash, a time-out, a
verdict line missing, repeated or unknown, or a JSON of another shape stops it (exit 1), never a
pass. The command prints lvs_mismatches and lvs_instances, then cpu_seconds.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "db_ctrl"
LIBRARY = "sky130_fd_sc_hd"
# the platform's global connections (platforms/sky130hd/pdn.tcl): supply pin -> the block's net
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
TIME_OUT_S = 600
EXTRACT = Path(__file__).resolve().parent / "lvs_extract.tcl"
VERDICT_MATCH = "Circuits match uniquely."
# the other first lines that netgen's lvs writes after "Final result:" (its netgen.tcl and its verify
# command): each is a mismatch
VERDICTS_OTHER = (r"Circuits match uniquely with port errors\.", r"Circuits match with \d+ symmetr(y|ies)\.",
                  r"Netlists do not match\.", r"Subcell\(s\) failed matching\.",
                  r"Top level cell failed pin matching\.")
# what netgen writes after a unique match when devices differ in size or a subcell was black-boxed:
# each is a mismatch
AFTER_MATCH = ("Property errors were found.", "The following cells had property errors:",
               "The following subcells failed to match:")


class LvsError(Exception):
    pass


def run(command, cwd, log, env=None):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIME_OUT_S,
                              env=env, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LvsError(f"time-out after {TIME_OUT_S} s: {' '.join(map(str, command))}")
    except OSError as error:
        raise LvsError(f"cannot run {command[0]}: {error}")
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise LvsError(f"{' '.join(map(str, command))} failed (exit {done.returncode}); log {log}")
    return text


def statements(text):
    """Split a Verilog netlist into statements at ';', minding escaped identifiers (backslash to
    white space). Returns (statements, tail after the last ';')."""
    out, start, i = [], 0, 0
    while i < len(text):
        c = text[i]
        if c == "\\":
            while i < len(text) and not text[i].isspace():
                i += 1
            continue
        if c == ";":
            out.append(text[start:i])
            start = i + 1
        i += 1
    return out, text[start:]


NAME = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*({LIBRARY}__\w+)\s+({NAME})\s*\((.*)\)\s*$", re.S)
PIN = re.compile(rf"\.(\w+)\s*\(\s*((?:{NAME}(?:\[\d+\])?)?)\s*\)", re.S)
PORT_DECL = re.compile(rf"^\s*(input|output|inout)\s+(\[\d+:\d+\]\s+)?({NAME})\s*$")
WIRE = re.compile(rf"^\s*wire\s+(\[\d+:\d+\]\s+)?({NAME})\s*$")
HEADER = re.compile(rf"^\s*module\s+{DESIGN}\s*\((.*)\)\s*$", re.S)


def cell_pins(spice):
    """Each standard cell's pins from the kit's SPICE of the library."""
    pins, lines = {}, spice.read_text().splitlines()
    for k, line in enumerate(lines):
        if line.lower().startswith(".subckt "):
            words = line.split()
            j = k + 1
            while j < len(lines) and lines[j].startswith("+"):
                words += lines[j][1:].split()
                j += 1
            pins[words[1]] = words[2:]
    if not pins:
        raise LvsError(f"{spice}: no .subckt")
    return pins


def powered(netlist, pins):
    """6_final.v with its cells' supply pins tied (step 1); returns (text, instance count)."""
    parts, tail = statements(netlist.read_text())
    if tail.strip() != "endmodule":
        raise LvsError(f"{netlist}: expected 'endmodule' after the last statement, found {tail.strip()[:60]!r}")
    if not parts or not HEADER.match(parts[0]):
        raise LvsError(f"{netlist}: does not begin with 'module {DESIGN} (...)'")
    names = set()
    out, instances = [], 0
    for k, part in enumerate(parts):
        if k == 0:
            ports = HEADER.match(part)[1]
            out.append(f"module {DESIGN} ({ports.rstrip()},\n    VDD,\n    VSS)")
            continue
        if m := PORT_DECL.match(part):
            names.add(m[3].strip())
            out.append(part)
            if k + 1 < len(parts) and not PORT_DECL.match(parts[k + 1]):
                out += ["\n inout VDD", "\n inout VSS"]
            continue
        if m := WIRE.match(part):
            names.add(m[2].strip())
            out.append(part)
            continue
        m = INSTANCE.match(part)
        if not m:
            raise LvsError(f"{netlist}: a statement of another shape than the flow writes: {part.strip()[:80]!r}")
        master, body = m[1], m[3]
        if master not in pins:
            raise LvsError(f"{netlist}: {master} is not in the kit's SPICE of {LIBRARY}")
        connected = PIN.findall(body)
        if PIN.sub("", body).strip(" \t\n,"):
            raise LvsError(f"{netlist}: instance {m[2].strip()}: a connection of another shape: {body.strip()[:80]!r}")
        pin_names = [p for p, _ in connected]
        if len(pin_names) != len(set(pin_names)):
            raise LvsError(f"{netlist}: instance {m[2].strip()} connects a pin twice")
        supplies = [p for p in pins[master] if p in SUPPLY]
        if sorted(supplies) != sorted(SUPPLY):
            raise LvsError(f"{master}: supply pins {supplies}, not {sorted(SUPPLY)}")
        if set(pin_names) - (set(pins[master]) - set(SUPPLY)):
            raise LvsError(f"{netlist}: instance {m[2].strip()} names pins that {master} has not "
                           f"as a signal: {sorted(set(pin_names) - set(pins[master]))}")
        tie = ",\n    ".join(f".{p}({SUPPLY[p]})" for p in sorted(SUPPLY))
        sep = ",\n    " if connected else ""
        out.append(part[:part.rstrip().rfind(")")] + sep + tie + ")")
        instances += 1
    if {"VDD", "VSS"} & names:
        raise LvsError(f"{netlist}: already has a net named VDD or VSS")
    if "\n inout VDD" not in out:
        raise LvsError(f"{netlist}: no port declarations")
    if instances == 0:
        raise LvsError(f"{netlist}: no instance of {LIBRARY}")
    return ";".join(out) + ";\nendmodule\n", instances


def verdict(report):
    """True when netgen's report ends in the one verdict of a unique match, exactly: "Final result:
    Circuits match uniquely." and the line "." that follows it, and nothing after. False for a known
    other verdict, or for that match followed by a list of cells with property errors (a device's W
    or L differs: netgen still calls the wiring a unique match) or of subcells that failed to match;
    anything else stops the check."""
    text = report.read_text()
    found = re.findall(r"^Final result:", text, re.M)
    if len(found) != 1:
        raise LvsError(f"{report}: expected one 'Final result:' line, found {len(found)}")
    tail = text[text.index("Final result:") + len("Final result:"):]
    lines = [line.strip() for line in tail.splitlines() if line.strip()]
    if not lines:
        raise LvsError(f"{report}: no verdict after 'Final result:'")
    if lines == [VERDICT_MATCH, "."]:
        return True
    if any(re.fullmatch(pattern, lines[0]) for pattern in VERDICTS_OTHER):
        return False
    if lines[0] == VERDICT_MATCH and any(line in AFTER_MATCH for line in lines[1:]):
        return False
    raise LvsError(f"{report}: unknown verdict: {' / '.join(lines[:4])!r}")


def json_count(path, instances):
    """Unmatched nets, devices and pins and property errors over every cell netgen compared, and
    the top cell's device counts (layout, netlist)."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LvsError(f"cannot read {path}: {error}")
    if not isinstance(data, list):
        raise LvsError(f"{path}: not a list of comparisons")
    cells = [entry for entry in data if isinstance(entry, dict) and "name" in entry]
    if not cells or cells[-1].get("name") != [DESIGN, DESIGN]:
        raise LvsError(f"{path}: the last cell compared is not {DESIGN} against {DESIGN}")
    bad = 0
    for entry in cells:
        for key in ("badnets", "badelements"):
            if not isinstance(entry.get(key, []), list):
                raise LvsError(f"{path}: {entry['name']}: {key} is not a list")
            bad += len(entry.get(key, []))
        properties = entry.get("properties", [])
        bad += len(properties) if isinstance(properties, list) else 1
        pins = entry.get("pins")
        if pins is not None:
            if not (isinstance(pins, list) and len(pins) == 2):
                raise LvsError(f"{path}: {entry['name']}: pins of another shape")
            bad += len(set(pins[0]) ^ set(pins[1]))
            bad += sum(1 for side in pins for p in side if "no matching pin" in str(p).lower())
    try:
        top = [sum(count for _, count in side) for side in cells[-1]["devices"]]
    except (KeyError, TypeError, ValueError):
        raise LvsError(f"{path}: the top cell's devices are of another shape")
    return bad, top


def lvs(results, out, pdk_root):
    """Steps 1 to 4 on a finished flow's results folder; returns (mismatches, instances)."""
    for tool in ("magic", "netgen"):
        if not shutil.which(tool):
            raise LvsError(f"{tool} not found")
    gds, netlist = Path(results) / "6_final.gds", Path(results) / "6_final.v"
    tech = Path(pdk_root) / "sky130A/libs.tech"
    rcfile, setup = tech / "magic/sky130A.magicrc", tech / "netgen/sky130A_setup.tcl"
    spice = Path(pdk_root) / f"sky130A/libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"
    for path in (gds, netlist, rcfile, setup, spice, EXTRACT):
        if not path.is_file() or path.stat().st_size == 0:
            raise LvsError(f"missing or empty: {path}")
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    text, instances = powered(netlist, cell_pins(spice))
    (out / f"{DESIGN}_powered.v").write_text(
        f"// Generated by flow/lvs.py from {netlist}: its cells' supply pins tied to VDD and VSS\n" + text)

    env = dict(os.environ, DB_GDS=str(gds), DB_TOP=DESIGN)
    log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(EXTRACT)], out, out / "magic.log", env)
    if f"extracted = {DESIGN}" not in log.splitlines():
        raise LvsError(f"Magic did not finish the extraction (log {out / 'magic.log'})")
    layout = out / f"{DESIGN}.spice"
    if not layout.is_file() or not re.search(rf"^\.subckt {DESIGN}\b", layout.read_text(), re.M):
        raise LvsError(f"{layout}: no subcircuit {DESIGN}")

    report, report_json = out / "lvs.report", out / "lvs.json"
    (out / "lvs.tcl").write_text(f"""\
# Generated by flow/lvs.py: netgen's comparison of the extracted GDS with the powered netlist
set layout [readnet spice {layout}]
set netlist [readnet spice {spice}]
readnet verilog {out / f'{DESIGN}_powered.v'} $netlist
lvs "$layout {DESIGN}" "$netlist {DESIGN}" {setup} {report} -json
puts "lvs_finished"
""")
    env = dict(os.environ, MAGIC_EXT_USE_GDS="1")
    log = run(["netgen", "-batch", "source", str(out / "lvs.tcl")], out, out / "netgen.log", env)
    if "lvs_finished" not in log.splitlines():
        raise LvsError(f"netgen did not finish (log {out / 'netgen.log'})")
    for path in (report, report_json):
        if not path.is_file() or path.stat().st_size == 0:
            raise LvsError(f"netgen wrote no {path}")
    match = verdict(report)
    bad, top = json_count(report_json, instances)
    if match:
        if bad:
            raise LvsError(f"{report}: a unique match, but its JSON lists {bad} unmatched items")
        if top != [instances, instances]:
            raise LvsError(f"{report_json}: {DESIGN} compared with {top} devices (layout, netlist); "
                           f"6_final.v has {instances} instances")
        return 0, instances
    return max(bad, 1), instances


def main():
    if len(sys.argv) != 3:
        print("usage: flow/lvs.py RESULTS_DIR OUT_DIR", file=sys.stderr)
        sys.exit(1)
    if not os.environ.get("PDK_ROOT"):
        print("flow/lvs.py: $PDK_ROOT is not set", file=sys.stderr)
        sys.exit(1)
    try:
        mismatches, instances = lvs(Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve(), os.environ["PDK_ROOT"])
    except LvsError as error:
        print(f"flow/lvs.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"lvs_mismatches = {mismatches}")
    print(f"lvs_instances = {instances}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
