"""The fixed second-order fit (model/fit.py, model/fit.json): the committed file is what the
generator gives from tt's committed curve, the fit is minimax with zero error at 25 C, and the
generator refuses a short or garbled curve, writing nothing."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

CURVE = os.path.join(ROOT, "tables", "bridge_tt.csv")
GEN = os.path.join(ROOT, "model", "fit.py")


def curve_text():
    with open(CURVE) as f:
        return f.read()


def test_committed_fit_is_the_generators():
    text, _ = fit.render(fit.read_curve(curve_text()))
    with open(os.path.join(ROOT, "model", "fit.json")) as f:
        assert f.read() == text
    r = subprocess.run([sys.executable, GEN, "--check"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "worst residual" in r.stdout


def test_fit_is_minimax_with_zero_error_at_25():
    curve = fit.read_curve(curve_text())
    c0, c1, c2, mu25, res = fit.fit(curve)
    d = {"c0": c0, "c1": c1, "c2": c2}
    assert fit.temperature(d, mu25) == pytest.approx(25.0, abs=1e-9)
    h = max(abs(r) for _, r in res)
    # the residuals are the fit's T less the curve's, and equal h at three points at least
    for t, mu in curve:
        assert fit.temperature(d, mu) - t == pytest.approx(dict(res)[t], abs=1e-9)
    assert sum(abs(r) > h * (1 - 1e-6) for _, r in res) >= 3
    # no nearby (c1, c2) with the 25 C point held does better (a coarse probe of the optimum)
    import itertools
    for d1, d2 in itertools.product((-1e-3, 0, 1e-3), repeat=2):
        if d1 == d2 == 0:
            continue
        k1, k2 = c1 + d1 * abs(c1), c2 + d2 * abs(c2)
        k0 = 25.0 - k1 * mu25 - k2 * mu25 * mu25
        worst = max(abs(k0 + k1 * mu + k2 * mu * mu - t) for t, mu in curve)
        assert worst >= h - 1e-12


def test_inverse_round_trip():
    d = fit.load()
    for t in (-40.0, 0.0, 25.0, 77.5, 125.0):
        mu = fit.inverse(d, t)
        assert 0.0 < mu < 1.0
        assert fit.temperature(d, mu) == pytest.approx(t, abs=1e-9)
    assert fit.inverse(d, 25.0) == pytest.approx(d["mu_25"], abs=1e-12)


def bad_curves():
    good = curve_text().splitlines()
    body = [i for i, l in enumerate(good) if l and l[0] in "-0123456789"]
    head = [l for l in good if l.startswith("#")]
    yield "short", "\n".join(good[:-1])
    yield "a point missing", "\n".join(l for i, l in enumerate(good) if i != body[10])
    yield "garbled number", "\n".join(l.replace("0.568005", "0.56800x") for l in good)
    yield "extra column", "\n".join(l + ",1" if i == body[3] else l for i, l in enumerate(good))
    yield "no header", "\n".join(l for l in good if l != "temp_c,mu")
    yield "empty", ""
    yield "off the grid", "\n".join(l.replace("-35,", "-34,") for l in good)
    yield "not falling", "\n".join(l.replace("0.59495", "0.56000") for l in good)
    yield "not a density", "\n".join(l.replace("0.931639", "1.2") for l in good)
    yield "duplicated point", "\n".join(head + ["temp_c,mu"] + [good[body[0]]]
                                        + [good[i] for i in body])


@pytest.mark.parametrize("name,text", list(bad_curves()), ids=[n for n, _ in bad_curves()])
def test_generator_refuses_a_bad_curve(tmp_path, name, text):
    src = tmp_path / "curve.csv"
    src.write_text(text)
    out = tmp_path / "fit.json"
    r = subprocess.run([sys.executable, GEN, "--curve", str(src), "--out", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 1, (name, r.stdout)
    assert "fit: error:" in r.stderr
    assert not out.exists()
    assert not (tmp_path / "fit.json.tmp").exists()
