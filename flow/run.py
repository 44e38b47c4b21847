#!/usr/bin/env python3
"""db_ctrl through OpenROAD-flow-scripts on sky130hd, then its timing, DRC, area and gate-level bench.

Usage: python3 flow/run.py [OUT_DIR]

OUT_DIR: the argument, else $SIGNOFF_DIR, else build/flow under the project's root. The flow runs
where ORFS lies ($FLOW_HOME) with DESIGN_CONFIG = flow/config.mk and WORK_HOME = OUT_DIR/orfs, which
is emptied first, so every run synthesises, places and routes afresh. Steps:

1. the flow to a finished block (make -C $FLOW_HOME, its default target: synthesis to 6_final);
2. flow/sta.tcl at each corner that the flow signs (CORNERS of config.mk, slow and fast, one Liberty
   loaded a session, the flow's SPEF) and at the platform's typical library (printed, no row);
3. the detailed router's DRC count after routing, and the kit's KLayout deck (sky130A_mr.drc, FEOL,
   BEOL and off-grid rules, one thread) on the finished GDS;
3a. the LVS of the finished GDS against 6_final.v (flow/lvs.py: Magic's extraction on the kit's
   sky130A tech, every standard cell from its drawn transistors, netgen with the kit's setup; ORFS's
   own make lvs fails as installed and is not used): lvs_mismatches is 0 only when netgen's one
   verdict is a unique match with no unmatched net, device, pin or property;
4. the cell area (every standard cell but fill, as ORFS counts it), core and die areas;
5. the controller's own bench (tests/ctrl/tb_db_ctrl.sv) under Icarus on the synthesised netlist and
   on the routed one, with the kit's sky130_fd_sc_hd Verilog models (FUNCTIONAL, zero delay: the bench
   checks that outputs change exactly on CLK's edges). A generated wrapper stands in for the RTL module:
   it holds the netlist, takes the bench's K_WAKE (which must be the RTL's default, that the netlist
   was synthesised with) and names the two nets that the bench probes (dut.cg_q, the clock-gate
   latch's output, and dut.rst_n_i, the output of the reset flop rst_q[1]).

Prints "name = number" lines: setup_slack_slow_ns, hold_slack_slow_ns (and _fast, _tt),
route_drc_violations, klayout_drc_violations, lvs_mismatches, lvs_instances, cell_area_um2, core_area_um2, die_area_um2,
utilization, gl_synth_cases, gl_synth_failures, gl_routed_cases, gl_routed_failures, and last
cpu_seconds (this command's children together).

Exit status: non-zero, with no figure of the failing step printed, when a tool is missing, fails or
times out, when a report, line or key it reads is missing, repeated or unparsable, when a routed net
with a load has no parasitics, when check_setup finds an unconstrained path, or when a bench's
output is garbled, or when the LVS cannot give its verdict (flow/lvs.py). A failing gate-level case or
an LVS mismatch is a figure (the row judges it), not an exit.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/db_ctrl.sdc"
STA = ROOT / "flow/sta.tcl"
RTL = ROOT / "rtl/db_ctrl.sv"
TB = ROOT / "tests/ctrl/tb_db_ctrl.sv"
DESIGN = "db_ctrl"

sys.path.insert(0, str(ROOT / "tests/ctrl"))
from run_tb import CASE, FAILURES  # noqa: E402  (the controller bench's own line formats)
sys.path.insert(0, str(ROOT / "flow"))
from lvs import LvsError, lvs  # noqa: E402  (the routed block's LVS)

TIME_OUT_FLOW_S = 1800
TIME_OUT_S = 600


def die(message):
    print(f"flow/run.py: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, cwd, log, time_out=TIME_OUT_S, env=None):
    """Run command, its output to log; die on a time-out or a non-zero exit."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=time_out, env=env)
    except subprocess.TimeoutExpired:
        die(f"time-out after {time_out} s: {' '.join(map(str, command))}")
    except OSError as error:
        die(f"cannot run {command[0]}: {error}")
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        die(f"{' '.join(map(str, command))} failed (exit {done.returncode}); log {log}:\n{tail}")
    return done.stdout + done.stderr


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        die(f"{what}: expected one line matching {pattern!r}, found {len(found)}")
    return found[0]


def number(text, what):
    try:
        return float(text)
    except ValueError:
        die(f"{what}: not a number: {text!r}")


def json_figure(path, key):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        die(f"cannot read {path}: {error}")
    if key not in data:
        die(f"{path}: no key {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        die(f"{path}: {key} is not a number: {value!r}")
    return value


def need_file(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        die(f"missing or empty: {path}")
    return path


def flow_vars(flow_home, make_args, names, log):
    text = run(["make", "-s", "-C", flow_home, *make_args, *(f"print-{n}" for n in names)], ROOT, log)
    values = {}
    for name in names:
        values[name] = one(rf"^{name}: (.*)$", text, f"make print-{name}").split()
    return values


def timing(corner, lib, results, out):
    env = dict(os.environ, DB_CORNER=corner, DB_LIB=str(lib), DB_ODB=str(results / "6_final.odb"),
               DB_SPEF=str(results / "6_final.spef"), DB_SDC=str(SDC))
    text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(STA)], out, out / f"sta_{corner}.log", env=env)
    if one(r"^corner = (\S+)$", text, f"sta {corner}") != corner:
        die(f"sta {corner}: the log names another corner")
    unannotated = int(one(r"^unannotated_loaded_drivers = (\d+)$", text, f"sta {corner}"))
    if unannotated:
        die(f"sta {corner}: {unannotated} loaded nets without parasitics (log {out / f'sta_{corner}.log'})")
    if one(r"^check_setup_ok = (\S+)$", text, f"sta {corner}") != "1":
        die(f"sta {corner}: check_setup found unconstrained or unclocked paths (log {out / f'sta_{corner}.log'})")
    setup = number(one(r"^worst slack max (\S+)$", text, f"sta {corner}"), f"sta {corner} setup")
    hold = number(one(r"^worst slack min (\S+)$", text, f"sta {corner}"), f"sta {corner} hold")
    return setup, hold


def klayout_drc(gds, out, pdk_root):
    deck = need_file(Path(pdk_root) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
    report = out / "klayout_drc.lyrdb"
    if report.exists():
        report.unlink()
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={DESIGN}",
         "-rd", f"report={report}", "-rd", "thr=1", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
        out, out / "klayout_drc.log")
    need_file(report)
    try:
        tree = ET.parse(report).getroot()
    except ET.ParseError as error:
        die(f"{report}: unreadable: {error}")
    if tree.tag != "report-database":
        die(f"{report}: not a KLayout report database")
    if tree.findtext("top-cell") != DESIGN:
        die(f"{report}: top cell is {tree.findtext('top-cell')!r}, not {DESIGN}")
    rules = tree.findall("./categories/category")
    if len(rules) < 100:
        die(f"{report}: only {len(rules)} rule categories: the deck did not run its rules")
    items = tree.find("items")
    if items is None:
        die(f"{report}: no items section")
    return len(items.findall("item"))


def gate_level(name, netlist, out, pdk_root):
    """The controller's bench on one netlist; returns (cases, failures)."""
    work = out / f"gl_{name}"
    work.mkdir(parents=True, exist_ok=True)
    text = need_file(netlist).read_text()
    renamed, count = re.subn(rf"^module {DESIGN}\b", f"module {DESIGN}_gl", text, flags=re.M)
    if count != 1:
        die(f"{netlist}: expected one 'module {DESIGN}', found {count}")
    for probe in (r"^\s*wire cg_q;", r"^\s*wire \\rst_q\[1\] ;"):
        if not re.search(probe, text, re.M):
            die(f"{netlist}: no net matching {probe!r}, which the bench's probes need")
    (work / f"{DESIGN}_gl.v").write_text(renamed)
    k_wake = one(r"parameter int K_WAKE = (\d+)", RTL.read_text(), str(RTL))
    (work / "wrapper.sv").write_text(f"""\
// Generated by flow/run.py: the gate-level {DESIGN} ({netlist.name}) under the RTL module's name, so
// that tests/ctrl/tb_db_ctrl.sv runs on it unchanged. The netlist was synthesised with the RTL's
// default K_WAKE = {k_wake}; another value from the bench stops the run. cg_q and rst_n_i are the nets
// that the bench probes (the clock-gate latch's output; the reset flop rst_q[1]'s output).
`timescale 1ns / 1ps
module {DESIGN} #(parameter int K_WAKE = {k_wake}) (
  input  logic        CLK, RST_N, EN, BS,
  input  logic [1:0]  OSR,
  output logic        PD_N, INT_RST, CMP_CLK, CHOP, READY,
  output logic [12:0] COUNT
);
  initial if (K_WAKE != {k_wake}) begin
    $display("gate-level wrapper: the bench asks K_WAKE = %0d, the netlist has {k_wake}", K_WAKE);
    $fatal(1);
  end
  {DESIGN}_gl u (.CLK(CLK), .RST_N(RST_N), .EN(EN), .OSR(OSR), .BS(BS), .PD_N(PD_N),
                 .INT_RST(INT_RST), .CMP_CLK(CMP_CLK), .CHOP(CHOP), .COUNT(COUNT), .READY(READY));
  wire cg_q    = u.cg_q;
  wire rst_n_i = u.\\rst_q[1] ;
endmodule
""")
    models = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [TB, work / "wrapper.sv", work / f"{DESIGN}_gl.v",
               need_file(models / "primitives.v"), need_file(models / "sky130_fd_sc_hd.v")]
    vvp_file = work / "tb.vvp"
    if vvp_file.exists():
        vvp_file.unlink()
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-Wno-timescale", "-s", "tb_db_ctrl",
         "-o", str(vvp_file), *map(str, sources)], work, work / "iverilog.log")
    need_file(vvp_file)
    lines = run(["vvp", "-n", str(vvp_file)], work, work / "tb.log").splitlines()
    counted = [int(m[1]) for m in map(FAILURES.match, lines) if m]
    if len(counted) != 1:
        die(f"gate-level {name}: expected one 'failures =' line, found {len(counted)} (log {work / 'tb.log'})")
    cases = [line for line in lines if line.startswith("case ")]
    garbled = [line for line in cases if not CASE.match(line)]
    if garbled:
        die(f"gate-level {name}: unreadable case line: {garbled[0]!r}")
    if not cases:
        die(f"gate-level {name}: no case ran")
    names = [CASE.match(line)[1] for line in cases]
    if len(set(names)) != len(names):
        die(f"gate-level {name}: a case name is repeated")
    failed = [line for line in cases if CASE.match(line)[2] != "pass"]
    if len(failed) != counted[0]:
        die(f"gate-level {name}: the bench printed failures = {counted[0]} but {len(failed)} case lines say FAIL")
    for line in failed:
        print(f"gate-level {name}: {line}")
    return len(cases), counted[0]


def main():
    if len(sys.argv) > 2:
        die("usage: flow/run.py [OUT_DIR]")
    out = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    out = (out if out.is_absolute() else Path.cwd() / out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "openroad", "yosys", "klayout", "iverilog", "vvp", "magic", "netgen"):
        if not shutil.which(tool):
            die(f"{tool} not found")
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            die(f"${var} is not set")
    flow_home, pdk_root = os.environ["FLOW_HOME"], os.environ["PDK_ROOT"]
    for source in (CONFIG, SDC, STA, RTL, TB):
        need_file(source)

    work_home = out / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir()
    make_args = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", "FLOW_VARIANT=base"]
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES", "CORNERS", "NUM_CORES"]
    values = flow_vars(flow_home, make_args, names, out / "flow_vars.log")
    if values["CORNERS"] != ["slow", "fast"]:
        die(f"config.mk: CORNERS is {values['CORNERS']}, not slow fast")
    if values["NUM_CORES"] != ["1"]:
        die(f"config.mk: NUM_CORES is {values['NUM_CORES']}, not 1")
    libs = {}
    for corner, key in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES"), ("tt", "LIB_FILES")):
        if len(values[key]) != 1:
            die(f"{key}: expected one Liberty file, found {values[key]}")
        libs[corner] = need_file(values[key][0])

    env = dict(os.environ, TMPDIR=os.environ.get("TMPDIR") or "/tmp")
    run(["make", "-C", flow_home, *make_args], ROOT, out / "flow.log", TIME_OUT_FLOW_S, env)
    base = f"{{}}/sky130hd/{DESIGN}/base"
    results, logs = work_home / base.format("results"), work_home / base.format("logs")
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
        need_file(results / name)

    slack = {corner: timing(corner, libs[corner], results, out) for corner in ("slow", "fast", "tt")}

    route_json = json_figure(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    route_log = need_file(logs / "5_2_route.log").read_text()
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", route_log, re.M)
    if not counts:
        die(f"{logs / '5_2_route.log'}: no 'Number of violations' line")
    if int(counts[-1]) != route_json:
        die(f"router's DRC count: the log's last iteration says {counts[-1]}, 5_2_route.json {route_json}")
    klayout_count = klayout_drc(results / "6_final.gds", out, pdk_root)
    try:
        lvs_count, lvs_instances = lvs(results, out / "lvs", pdk_root)
    except LvsError as error:
        die(f"LVS: {error}")

    report = logs / "6_report.json"
    cell_area = json_figure(report, "finish__design__instance__area__stdcell")
    core_area = json_figure(report, "finish__design__core__area")
    die_area = json_figure(report, "finish__design__die__area")
    utilization = json_figure(report, "finish__design__instance__utilization__stdcell")

    gl = {name: gate_level(name, results / netlist, out, pdk_root)
          for name, netlist in (("synth", "1_2_yosys.v"), ("routed", "6_final.v"))}

    for corner in ("slow", "fast", "tt"):
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.3f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.3f}")
    print(f"route_drc_violations = {route_json}")
    print(f"klayout_drc_violations = {klayout_count}")
    print(f"lvs_mismatches = {lvs_count}")
    print(f"lvs_instances = {lvs_instances}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"die_area_um2 = {die_area:.1f}")
    print(f"utilization = {utilization:.3f}")
    for name in ("synth", "routed"):
        print(f"gl_{name}_cases = {gl[name][0]}")
        print(f"gl_{name}_failures = {gl[name][1]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
