"""The bridge benches' measurement code: tt's curve parser and the F7 fractional count (shared with
the conversions' measurement in bitstream.fractional)."""
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import bridge_tt  # noqa: E402
import bitstream  # noqa: E402


def curve_text(mus=None, extra=""):
    temps = bridge_tt.TEMPS
    if mus is None:
        mus = [0.9 - 0.005 * (t + 40) for t in temps]
    lines = ["mu_target = 0.56", "tt_code = 1826", "tt_mu_25 = 0.5599"]
    lines += [f"curve {t} {m}" for t, m in zip(temps, mus)]
    return "\n".join(lines) + "\n" + extra


def test_curve_reads_a_good_run():
    target, code, curve = bridge_tt.parse(curve_text())
    assert target == 0.56 and code == 1826
    assert len(curve) == 34 and curve[0] == (-40.0, 0.9)


def test_curve_rejects_a_missing_point():
    text = "\n".join(l for l in curve_text().splitlines() if not l.startswith("curve 60 "))
    with pytest.raises(bridge_tt.CurveError):
        bridge_tt.parse(text)


def test_curve_rejects_a_garbled_line():
    with pytest.raises(bridge_tt.CurveError):
        bridge_tt.parse(curve_text(extra="curve 130 x\n"))


def test_curve_rejects_a_rising_density():
    mus = [0.9 - 0.005 * (t + 40) for t in bridge_tt.TEMPS]
    mus[10] = mus[9] + 0.001
    with pytest.raises(bridge_tt.CurveError):
        bridge_tt.parse(curve_text(mus))


def test_curve_rejects_a_duplicated_figure():
    with pytest.raises(bridge_tt.CurveError):
        bridge_tt.parse(curve_text(extra="tt_code = 1827\n"))


def modulate(mu, n, v0=0.0, b=0.01):
    """A first-order loop of known density: v_{k+1} = v_k + b (mu - d_k), d_k = [v_k > 0]."""
    v, bits, volts = v0, [], []
    for _ in range(n):
        d = 1 if v > 0 else 0
        bits.append(d)
        volts.append(v)
        v += b * (mu - d)
    return bits, volts


@pytest.mark.parametrize("mu", [0.1234, 0.5, 0.6789, 0.91])
def test_fractional_count_recovers_a_known_density(mu):
    bits, volts = modulate(mu, 128, v0=random.Random(1).uniform(-0.005, 0.005))
    frac, rms, _, _ = bitstream.fractional(bits, volts)
    assert frac == pytest.approx(128 * mu, abs=1e-6)
    assert rms < 1e-9


def test_fractional_count_rejects_a_constant_stream():
    with pytest.raises(bitstream.StreamError):
        bitstream.fractional([1] * 128, [0.0] * 128)
