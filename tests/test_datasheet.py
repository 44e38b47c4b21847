"""doc/datasheet.py (make datasheet) on a small synthetic sign-off run folder that this test writes
itself (a table, its values, a report, and the bench files its plots read at tt), then on garbled or
missing files: each must exit non-zero and write nothing. The configuration, signoff/pending and
the tree's files (tt's curve, the layout picture, the netlist's and the RTL's ports) are the
project's own."""
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import post_noise  # noqa: E402

SCRIPT = ROOT / "doc" / "datasheet.py"


def abouts():
    top = tomllib.loads((ROOT / "signoff/dense-bridge.toml").read_text())
    inc = tomllib.loads((ROOT / top["include"]).read_text())
    return {s["name"]: s["about"] for s in inc["spec"] + top["spec"]}


def write_raw(path, names, data):
    head = ["Title: synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def noise_files(d):
    """A density plot with the ten chopped devices and both resistor kinds; returns noise_c_rms."""
    f = np.logspace(0, 6, 61)
    cols = {"frequency": f, "inoise_spectrum": 1e-12 * np.sqrt(1 + 100 / f),
            "onoise_spectrum": 1e-6 * np.sqrt(1 + 100 / f)}
    for dev in ["1", "2", "3a", "3b", "3c", "3d", "4a", "4b", "4c", "4d"]:
        name = f"onoise.m.xdut.xm{dev}.msky130_fd_pr__nfet_01v8_lvt"
        cols[name] = 1e-7 * np.sqrt(1 + 100 / f)
        cols[name + ".1overf"] = 1e-7 * np.sqrt(100 / f)
        cols[name + ".id"] = 1e-7 * np.ones_like(f)
    cols["onoise_r.xbr.xrp1.r1.res_generic_po_thermal"] = 2e-7 * np.ones_like(f)
    cols["onoise_r.xbr.xrn1.rhead_thermal"] = 2e-7 * np.ones_like(f)
    names = list(cols)
    write_raw(d / "noise_dens.raw", names, np.column_stack([cols[n] for n in names]))
    sens = 4e-9
    (d / "noise_facts.txt").write_text(f"{sens} 0.05 2.0\n")
    figs, ok = post_noise.noise_figures(post_noise.read_raw(d / "noise_dens.raw"), sens, 0.05, 2.0)
    assert ok
    return figs["noise_c_rms"]


def wake_files(d, t_wake_log=11.2):
    t = np.arange(0, 30.05e-6, 0.1e-6)
    en = np.where(t >= 1.35e-6, 1.8, 0.0)          # crosses 0.9 V at 1.35 us
    clk = np.where((t >= 12.55e-6) & ((t * 1e6 - 12.5) % 1.0 < 0.5), 1.8, 0.0)  # first rise 12.55 us
    pd = np.where(t >= 4e-6, 1.8, 0.0)
    rst = np.where((t >= 4e-6) & (t < 12e-6), 1.8, 0.0)
    vbn = 0.64 * (1 - np.exp(-np.maximum(t - 4e-6, 0) / 1e-6))
    cols = [t, en, pd, rst, clk, vbn, vbn + 0.05, 0.9 + 0 * t, 0.9 + 0 * t, -30e-6 * (t > 4e-6)]
    lines = [" time v(en) v(pd_n) v(int_rst) v(cmp_clk) v(xa.vbn) v(xa.vbp) v(outp) v(outn) i(vdd)"]
    lines += [" ".join(f"{c[i]:.6e}" for c in cols) for i in range(len(t))]
    (d / "wake_vectors.txt").write_text("\n".join(lines) + "\n")
    (d / "run.log").write_text(f"Circuit: synthetic\nt_wake_us = {t_wake_log}\ni_active_ua = 32.0\n")


def make_run(tmp, with_wake=True):
    """A run folder at tt: wake_time, thermal_noise, two bridge_dc rows, one bridge_codes row, a
    measured own row and a model row not measured (its reason in the report)."""
    a = abouts()
    run = tmp / "run"
    spec = run / "spec"
    for b in ("bridge_dc", "bridge_codes", "noise", "wakeup"):
        (spec / b / "tt").mkdir(parents=True)
    noise_c = noise_files(spec / "noise" / "tt")
    if with_wake:
        wake_files(spec / "wakeup" / "tt")
    (spec / "bridge_dc" / "tt" / "run.log").write_text(
        "Circuit: synthetic\nmu_m40 = 1.0168\nmu_25 = 0.6532\nmu_125 = 0.1528\ntrim_code = 1705\n"
        "trim_mu_25 = 0.568\ntrim_mu_m40 = 0.931639\ntrim_mu_125 = 0.0676971\n")
    codes = [2015] + [31 + 256 * k for k in range(16)] + [4063, 1984, 2047]
    (spec / "bridge_codes" / "tt" / "run.log").write_text(
        "".join(f"condition {c} code {k} mu {0.05 + 1.2 * k / 4095:.6g}\n"
                for c in range(4) for k in codes) + "term_drift_c = 0.0883\n")
    vals = [("wake_time", "tt", 11.2, "us"), ("thermal_noise", "tt", float(f"{noise_c:.6g}"), "C"),
            ("bridge_trim_mu_cold", "tt", 0.931639, ""), ("bridge_trim_mu_hot", "tt", 0.0676971, ""),
            ("bridge_trim_term_drift", "tt", 0.0883222, "C"), ("integrator_a0", "tt", 74.1, "dB")]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{r},{w},{v:.6g},{u},schematic\n" for r, w, v, u in vals))
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for r, w, v, u in vals:
        st = "missed on the schematic" if r == "bridge_trim_term_drift" else "met on the schematic"
        table.append(f"| {a[r]} | at most 1 | {v:.5g} | {u} | {w} | {v:.5g} | {v:.5g} | {st} |")
    table.append(f"| {a['quantization_step']} | at most 0.5 |  | C |  |  |  | not measured |")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    report = {"version": "synthetic", "verdict": "OPEN", "checks": {
        "spec": {"items": [{"name": "quantization_step", "status": "fail",
                            "pending": "not built yet: the synthetic model"},
                           {"name": "bridge_trim_term_drift", "status": "fail",
                            "pending": "unmet: the synthetic drift"}]},
        "faults": {"items": [{"name": "no_miller", "status": "pass", "text": "caught"}]}}}
    (run / "report.json").write_text(json.dumps(report))
    return run


def datasheet(run, out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(out / "datasheet.md"),
                           "--plots", str(out), *extra], cwd=ROOT, capture_output=True, text=True)


def test_synthetic_run(tmp_path):
    run = make_run(tmp_path)
    out = tmp_path / "out"
    r = datasheet(run, out)
    assert r.returncode == 0, r.stderr
    text = (out / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by doc/datasheet.py (make datasheet) from the sign-off run folder ")
    assert "names the folder only" in text
    assert "| wake_time |" in text and "| 11.2 | us | tt |" in text
    assert "quantization_step: not built yet: the synthetic model" in text
    assert "bridge_trim_term_drift (0.088322 C at tt, limit at most 1): unmet: the synthetic drift" in text
    assert "| flow_core_area |" in text and "not in this run" in text
    assert "PLACE FOR THE MODEL'S FIGURE" in text
    assert "no_miller: pass" in text
    for stem in ("density", "trim", "wake", "noise"):
        png = out / f"datasheet_{stem}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 60 * 1024
        assert f"datasheet_{stem}.png" in text


def test_unmet_without_a_figure(tmp_path):
    """A row the run gives no figure for, whose pending reason says unmet, is listed as missed."""
    run = make_run(tmp_path)
    a = abouts()
    (run / "spec" / "table.md").write_text((run / "spec" / "table.md").read_text() +
                                           f"| {a['inaccuracy']} | at most 2.5 |  | C |  |  |  | not measured |\n")
    rep = json.loads((run / "report.json").read_text())
    rep["checks"]["spec"]["items"].append(
        {"name": "inaccuracy", "status": "fail",
         "pending": "unmet on transistors, and the model is not built: a synthetic reason"})
    (run / "report.json").write_text(json.dumps(rep))
    out = tmp_path / "out"
    r = datasheet(run, out)
    assert r.returncode == 0, r.stderr
    text = (out / "datasheet.md").read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("| inaccuracy |"))
    assert line.endswith("| missed, no figure in this run: unmet on transistors, and the model is not "
                         "built (signoff/pending) |")
    assert ("- inaccuracy (no figure in this run, limit at most 2.5 C): unmet on transistors, and the "
            "model is not built: a synthetic reason") in text
    assert "- inaccuracy: " not in text
    assert "| failing on the transistor conversion at 125 C (the model is not built) |" in text


def test_commit_beside_the_run(tmp_path):
    run = make_run(tmp_path)
    Path(str(run) + ".commit").write_text("0123456789abcdef0123456789abcdef01234567\n")
    out = tmp_path / "out"
    r = datasheet(run, out)
    assert r.returncode == 0, r.stderr
    assert "the commit 0123456789abcdef0123456789abcdef01234567" in (out / "datasheet.md").read_text()


def test_wake_from_another_folder(tmp_path):
    run = make_run(tmp_path, with_wake=False)
    out = tmp_path / "out"
    r = datasheet(run, out)
    assert r.returncode == 1 and "wake_vectors.txt is missing" in r.stderr
    assert not out.exists()
    other = tmp_path / "w1"
    (other / "spec" / "wakeup" / "tt").mkdir(parents=True)
    wake_files(other / "spec" / "wakeup" / "tt")
    r = datasheet(run, out, "--wake", str(other), "--note", "synthetic note")
    assert r.returncode == 0, r.stderr
    text = (out / "datasheet.md").read_text()
    assert "another run folder" in text and "synthetic note" in text


def drop_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(ln for ln in lines if not ln.startswith(start)))


def garble_value(run):
    p = run / "spec" / "values.csv"
    p.write_text(p.read_text().replace("74.1,dB", "7x4.1,dB"))


def worst_not_in_values(run):
    p = run / "spec" / "values.csv"
    p.write_text(p.read_text().replace("74.1,dB", "75.1,dB"))


def short_table_line(run):
    p = run / "spec" / "table.md"
    p.write_text(p.read_text() + "| a row | at most 1 | 3 |\n")


def unknown_row(run):
    p = run / "spec" / "table.md"
    p.write_text(p.read_text() + "| A row no configuration holds | at most 1 | 3 | C | tt | 3 | 3 | met |\n")


def no_reason(run):
    a = abouts()
    p = run / "spec" / "table.md"
    p.write_text(p.read_text() + f"| {a['active_current']} | at most 50 |  | uA |  |  |  | not measured |\n")


def truncated_raw(run):
    p = run / "spec" / "noise" / "tt" / "noise_dens.raw"
    p.write_bytes(p.read_bytes()[:-16])


def noise_mismatch(run):
    p = run / "spec" / "noise" / "tt" / "noise_facts.txt"
    p.write_text("8e-9 0.05 2.0\n")


def wake_disagrees(run):
    (run / "spec" / "wakeup" / "tt" / "run.log").write_text("t_wake_us = 9.0\n")


def codes_garbled(run):
    p = run / "spec" / "bridge_codes" / "tt" / "run.log"
    p.write_text(p.read_text() + "condition 0 code 4200 mu 0.5\n")


def dc_disagrees(run):
    p = run / "spec" / "bridge_dc" / "tt" / "run.log"
    p.write_text(p.read_text().replace("trim_mu_m40 = 0.931639", "trim_mu_m40 = 0.95"))


def missed_no_reason(run):
    """integrator_a0 marked missed: neither the report nor the tree's signoff/pending has a reason"""
    p = run / "spec" / "table.md"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(ln.replace("met on the schematic", "missed on the schematic")
                         if "| 74.1 |" in ln else ln for ln in lines))


def bad_report(run):
    (run / "report.json").write_text("{\"verdict\": \"OPEN\"")


@pytest.mark.parametrize("spoil", [
    lambda run: (run / "spec" / "table.md").unlink(),
    lambda run: (run / "spec" / "values.csv").unlink(),
    lambda run: (run / "report.json").unlink(),
    lambda run: (run / "spec" / "noise" / "tt" / "noise_dens.raw").unlink(),
    lambda run: (run / "spec" / "wakeup" / "tt" / "wake_vectors.txt").unlink(),
    lambda run: drop_line(run / "spec" / "bridge_dc" / "tt" / "run.log", "trim_mu_125"),
    garble_value, worst_not_in_values, short_table_line, unknown_row, no_reason, truncated_raw,
    noise_mismatch, wake_disagrees, codes_garbled, dc_disagrees, bad_report, missed_no_reason,
], ids=["no_table", "no_values", "no_report", "no_raw", "no_wake", "dc_line_missing",
        "garbled_value", "worst_not_in_values", "short_table_line", "unknown_row", "no_reason",
        "truncated_raw", "noise_mismatch", "wake_disagrees", "codes_garbled", "dc_disagrees",
        "bad_report", "missed_no_reason"])
def test_garbled_or_missing(tmp_path, spoil):
    run = make_run(tmp_path)
    spoil(run)
    out = tmp_path / "out"
    r = datasheet(run, out)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "nothing written" in r.stderr
    assert not out.exists()


def test_missing_run_folder(tmp_path):
    r = datasheet(tmp_path / "nowhere", tmp_path / "out")
    assert r.returncode == 1 and "is missing" in r.stderr
    assert not (tmp_path / "out").exists()
