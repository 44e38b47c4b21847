"""The bit-stream measurement on synthetic streams of known density, and garbled ones."""
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import bitstream as bsm  # noqa: E402

VDD = 1.8
T = 1e-6


def waveforms(bits, vdd=VDD, bs_override=None, stop_early=False):
    """CLK (rising at 0.5 us + k us, falling at k us), CMP_CLK (CLK gated for the decisions),
    and BS settling 5 ns after each CMP_CLK rise, sampled like ngspice's wrdata rows."""
    rows = []
    n = len(bits)
    t_end = (n + 2) * T
    start = 1.5e-6  # first CMP_CLK rising edge
    step = 10e-9
    t = 0.0
    while t <= t_end + 1e-12:
        phase = (t - 0.5e-6) % T
        clk = vdd if (t >= 0.5e-6 and phase < T / 2) else 0.0
        k = int((t - start) // T) if t >= start else -1
        cmp_clk = clk if 0 <= k < n else 0.0
        # BS holds the decision of the last CMP_CLK rising edge, 5 ns after it
        kk = int((t - start - 5e-9) // T) if t >= start + 5e-9 else -1
        kk = min(kk, n - 1)
        bs = vdd * bits[kk] if kk >= 0 else 0.0
        if bs_override and kk in bs_override:
            bs = bs_override[kk]
        rows.append((t, cmp_clk, bs, clk))
        t += step
        if stop_early and k >= n - 1 and phase > 0.1 * T:
            break
    return rows


def write(tmp_path, rows, name="stream.txt"):
    path = tmp_path / name
    with open(path, "w") as f:
        for t, a, b, c in rows:
            f.write(f" {t:.9e} {a:.6e} {t:.9e} {b:.6e} {t:.9e} {c:.6e}\n")
    return str(path)


def measure(path, length, controller=None):
    cols = bsm.read_wrdata(path, ["cmp_clk", "bs", "clk"])
    bits, _ = bsm.decisions(cols["cmp_clk"], cols["bs"], cols["clk"], VDD)
    return bsm.count(bits, length, controller)


@pytest.mark.parametrize("density", [0.0, 0.25, 0.5, 0.7, 1.0])
def test_known_density(tmp_path, density):
    n = 64
    ones = round(density * n)
    rng = random.Random(7)
    bits = [1] * ones + [0] * (n - ones)
    rng.shuffle(bits)
    path = write(tmp_path, waveforms(bits))
    assert measure(path, n, controller=ones) == ones


def test_first_order_stream(tmp_path):
    # a first-order modulator's own stream for mu = 0.3: the count is within one of 0.3 N
    n, mu, acc, bits = 128, 0.3, 0.0, []
    for _ in range(n):
        acc += mu
        bit = 1 if acc >= 0.5 else 0
        acc -= bit
        bits.append(bit)
    path = write(tmp_path, waveforms(bits))
    got = measure(path, n)
    assert abs(got - mu * n) <= 1


def test_non_binary_sample_fails(tmp_path):
    bits = [1, 0] * 8
    path = write(tmp_path, waveforms(bits, bs_override={5: 0.9}))
    with pytest.raises(bsm.StreamError, match="not binary"):
        measure(path, 16)


def test_wrong_length_fails(tmp_path):
    path = write(tmp_path, waveforms([1, 0, 1] * 5))
    with pytest.raises(bsm.StreamError, match="15 decisions"):
        measure(path, 16)


def test_missing_decision_fails(tmp_path):
    # the waveform ends after the last CMP_CLK rise, before the falling edge that samples it
    path = write(tmp_path, waveforms([1, 1, 0, 1], stop_early=True))
    with pytest.raises(bsm.StreamError, match="no CLK falling edge"):
        measure(path, 4)


def test_disagreeing_controller_fails(tmp_path):
    path = write(tmp_path, waveforms([1, 1, 0, 1]))
    with pytest.raises(bsm.StreamError, match="controller counted 2"):
        measure(path, 4, controller=2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 0.0 1.8 0.0 0.0 0.0\n")
    with pytest.raises(bsm.StreamError, match="columns"):
        bsm.read_wrdata(str(path), ["cmp_clk", "bs", "clk"])
    path.write_text(" 0.0 1.8 0.0 nan? 0.0 0.0\n")
    with pytest.raises(bsm.StreamError, match="unparsed"):
        bsm.read_wrdata(str(path), ["cmp_clk", "bs", "clk"])
    path.write_text("")
    with pytest.raises(bsm.StreamError, match="no samples"):
        bsm.read_wrdata(str(path), ["cmp_clk", "bs", "clk"])


def test_ideal_count():
    mu, ideal = bsm.ideal_count(3e-7, -5e-7, 128)
    assert mu == pytest.approx(0.375)
    assert ideal == pytest.approx(48.0)
    with pytest.raises(bsm.StreamError):
        bsm.ideal_count(1e-7, 1e-7, 128)
    with pytest.raises(bsm.StreamError):
        bsm.ideal_count(1e-7, 2e-7, 128)


def test_cli_exit_codes(tmp_path):
    path = write(tmp_path, waveforms([1, 0, 1, 1]))
    assert bsm.main([path, "--vdd", "1.8", "--length", "4", "--controller-count", "3"]) == 0
    assert bsm.main([path, "--vdd", "1.8", "--length", "4", "--controller-count", "2"]) == 1
