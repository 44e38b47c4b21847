"""The conversion's fractional count and DAC transition charge (measure/post_typical.py) on synthetic
run folders: first-order streams of known density, with and without a charge lost at the 0-to-1
transitions, and garbled folders that must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import bitstream  # noqa: E402
import post_typical  # noqa: E402

VDD = 1.8
T = 1e-6
N = 128
START = 1.5e-6  # first CMP_CLK rising edge
STEP = 10e-9


def modulate(mu, n=N, b=0.2, rise=0.0, fall=0.0, v0=0.013):
    """A first-order loop of density mu, step b: d_k = [v_k > 0]; v_{k+1} = v_k + b (mu - d_k),
    with an extra DAC charge of rise (fall) steps in the interval of a 0-to-1 (1-to-0) transition."""
    v, prev, bits, volts = v0, 0, [], []
    for _ in range(n):
        d = 1 if v > 0 else 0
        bits.append(d)
        volts.append(v)
        v += b * (mu - d) - b * (rise * (d == 1 and prev == 0) + fall * (d == 0 and prev == 1))
        prev = d
    volts.append(v)
    return bits, volts


def folder(tmp_path, bits, volts, controller=None, ideal=None, bs_override=None, drop_vod=False):
    """A run folder as the conversion deck leaves it: stream.txt (CMP_CLK, BS, CLK, vod on a 10 ns
    grid, vod linear between decisions), ctrl_count.txt and ideal_count.txt."""
    n = len(bits)
    with open(tmp_path / "stream.txt", "w") as f:
        t = 0.0
        while t <= (n + 2.5) * T:
            phase = (t - 0.5e-6) % T
            clk = VDD if (t >= 0.5e-6 and phase < T / 2) else 0.0
            k = int((t - START) // T) if t >= START else -1
            cmp_clk = clk if 0 <= k < n else 0.0
            kk = min(int((t - START - 5e-9) // T) if t >= START + 5e-9 else -1, n - 1)
            bs = VDD * bits[kk] if kk >= 0 else 0.0
            if bs_override and kk in bs_override:
                bs = bs_override[kk]
            j = min(max(k, 0), n - 1)
            x = min(max((t - START - j * T) / T, 0.0), 1.0) if t >= START else 0.0
            vod = volts[j] + x * (volts[j + 1] - volts[j])
            cols = [cmp_clk, bs, clk] + ([] if drop_vod else [vod])
            f.write("".join(f" {t:.9e} {c:.9e}" for c in cols) + "\n")
            t += STEP
    (tmp_path / "ctrl_count.txt").write_text(f"{sum(bits) if controller is None else controller}\n")
    if ideal is not None:
        (tmp_path / "ideal_count.txt").write_text(f"{ideal}\n")
    return str(tmp_path)


def figures(run):
    out, note = post_typical.measure(run, VDD)
    return dict(out), note


@pytest.mark.parametrize("mu", [0.0667, 0.31, 0.57, 0.93])
def test_pattern_independent_dac_reads_the_ideal_count(tmp_path, mu):
    bits, volts = modulate(mu)
    got, note = figures(folder(tmp_path, bits, volts, ideal=N * mu))
    assert note is None
    assert got["stream_count"] == sum(bits)
    assert got["frac_count_error"] < 0.02
    assert got["dac_step_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert got["dac_run_charge"] == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("mu", [0.0667, 0.57, 0.93])
def test_charge_lost_at_the_rising_edge_is_seen(tmp_path, mu):
    # design review G5: ~12 % of a step lost at each 0-to-1 transition, given back nowhere
    bits, volts = modulate(mu, rise=-0.12)
    got, _ = figures(folder(tmp_path, bits, volts, ideal=N * mu))
    rises = sum(1 for k in range(1, N) if bits[k] == 1 and bits[k - 1] == 0)
    assert got["dac_rise_charge"] == pytest.approx(-0.12, abs=0.01)
    assert got["dac_fall_charge"] == pytest.approx(0.0, abs=0.01)
    assert got["frac_count_error"] > 0.5 * 0.12 * rises * (1 - mu) - 0.2


def test_mirror_image_edges_give_the_count_back(tmp_path):
    # the same delay each way: charge moved from the rise's interval into the fall's, none lost
    mu = 0.0667
    bits, volts = modulate(mu, rise=-0.12, fall=0.12)
    got, _ = figures(folder(tmp_path, bits, volts, ideal=N * mu))
    assert got["dac_run_charge"] == pytest.approx(0.0, abs=0.01)
    assert got["frac_count_error"] < 0.2


def test_periodic_stream_leaves_the_transition_charge_undetermined(tmp_path):
    bits = [1, 0] * (N // 2)
    volts = [0.1 if b else -0.1 for b in bits] + [0.1]
    got, note = figures(folder(tmp_path, bits, volts, ideal=N / 2))
    assert "not determined" in note
    assert "dac_run_charge" not in got
    assert got["frac_count_error"] == pytest.approx(0.0, abs=1e-6)


def test_garbled_streams_fail(tmp_path):
    bits, volts = modulate(0.31)
    for case, kw in {
        "nonbinary": dict(bs_override={40: 0.9}),
        "controller": dict(controller=sum(bits) + 1),
        "novod": dict(drop_vod=True),
    }.items():
        run = tmp_path / case
        run.mkdir()
        with pytest.raises(bitstream.StreamError):
            post_typical.measure(folder(run, bits, volts, ideal=N * 0.31, **kw), VDD)
    run = tmp_path / "short"
    run.mkdir()
    with pytest.raises(bitstream.StreamError, match="decisions"):
        post_typical.measure(folder(run, bits[:100], volts[:101], ideal=N * 0.31), VDD)
    run = tmp_path / "noideal"
    run.mkdir()
    with pytest.raises(OSError):
        post_typical.measure(folder(run, bits, volts), VDD)
    (run / "ideal_count.txt").write_text("39.68 40\n")
    with pytest.raises(bitstream.StreamError, match="not one number"):
        post_typical.measure(str(run), VDD)


def test_main_exits_non_zero_on_a_garbled_folder(tmp_path, monkeypatch, capsys):
    bits, volts = modulate(0.31)
    run = folder(tmp_path, bits, volts, ideal=N * 0.31, controller=sum(bits) + 1)
    monkeypatch.setenv("SIGNOFF_DIR", run)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post_typical.main() == 1
    assert "frac_count" not in capsys.readouterr().out
