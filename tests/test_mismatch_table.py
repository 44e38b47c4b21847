"""measure/mismatch_table.py on small made-up run folders: the table of each sample's rows, a figure
that no sample printed ("not printed"), and the trimmed bench's one-die check read from the logs."""
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import mismatch_table  # noqa: E402


def sample_rows():
    with open(os.path.join(ROOT, "signoff", "mismatch.toml"), "rb") as f:
        return [s for s in tomllib.load(f)["spec"] if s.get("samples")]


def write_run(out, rows, samples, leave_out=(), checks=None):
    """A run folder as signoff sim leaves it: spec/values.csv, and the trimmed bench's logs."""
    os.makedirs(os.path.join(out, "spec"), exist_ok=True)
    with open(os.path.join(out, "spec", "values.csv"), "w") as f:
        f.write("row,where,value,unit,netlist\n")
        for r in rows:
            if r["name"] in leave_out:
                continue
            for k in samples:
                f.write(f"{r['name']},tt sample {k},{r.get('max', r.get('min', 1))},,schematic\n")
    for k, (a, b) in (checks or {}).items():
        d = os.path.join(out, "spec", "trimmed", f"tt_sample_{k}")
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "command.log"), "w") as f:
            f.write(f"trim_check_mu = {a:.9f}\nmu_ideal = {b:.9f}\n")


def run(monkeypatch, capsys, outs):
    monkeypatch.chdir(ROOT)
    rc = mismatch_table.main(["mismatch_table.py"] + [str(o) for o in outs])
    return rc, capsys.readouterr().out


def test_complete_run(tmp_path, monkeypatch, capsys):
    rows = sample_rows()
    write_run(tmp_path / "a", rows, [1, 2], checks={1: (0.5574, 0.55741), 2: (0.56, 0.56002)})
    rc, out = run(monkeypatch, capsys, [tmp_path / "a"])
    assert rc == 0
    assert "| 2 |" in out and "not printed" not in out
    assert "| worst |" in out and "yes" in out and "| no |" not in out


def test_figure_not_printed(tmp_path, monkeypatch, capsys):
    rows = sample_rows()
    write_run(tmp_path / "a", rows, [1], leave_out={"mm_trimmed_frac_count_error"},
              checks={1: (0.5574, 0.5574)})
    rc, out = run(monkeypatch, capsys, [tmp_path / "a"])
    assert rc == 1
    assert "mm_trimmed_frac_count_error: not printed" in out


def test_check_fails_on_two_dice(tmp_path, monkeypatch, capsys):
    rows = sample_rows()
    write_run(tmp_path / "a", rows, [1], checks={1: (0.5572, 0.5576)})
    rc, out = run(monkeypatch, capsys, [tmp_path / "a"])
    assert rc == 1
    assert "| no |" in out


def test_two_folders_and_a_sample_without_values(tmp_path, monkeypatch, capsys):
    rows = sample_rows()
    short = [r for r in rows if not r["figure"].startswith("trimmed.")]
    trimmed = [r for r in rows if r["figure"].startswith("trimmed.")]
    write_run(tmp_path / "short", short, [1, 2])
    # sample 2's trimmed bench exited non-zero: no value of its rows, but its log has the pair
    write_run(tmp_path / "trimmed", trimmed, [1], checks={1: (0.5, 0.5), 2: (0.5572, 0.5576)})
    rc, out = run(monkeypatch, capsys, [tmp_path / "short", tmp_path / "trimmed"])
    assert rc == 1
    assert "none" in out and "| no |" in out
