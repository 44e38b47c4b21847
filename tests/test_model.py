"""The real-number model (model/db_model.sv under Icarus) and its parameter handling (model/run.py)
on synthetic dies of known density."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import run as model_run  # noqa: E402

IDAC = -1.45e-6


def ideal(mu, **kw):
    """A die with no leak, offset or swing: i_arm = mu |i_dac|."""
    p = {"i_arm": -mu * IDAC, "i_trim": 0.0, "i_dac": IDAC, "i_leak": 0.0, "g_node0": 1.9e-5,
         "g_node1": 1.9e-5, "v_os": 0.0, "a0": 1e12, "k_swing": 0.0, "c_int": 4.1e-12,
         "t_clk": 1e-6, "v_cmp": 0.0}
    p.update(kw)
    return p


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return model_run.Model(str(tmp_path_factory.mktemp("model")))


@pytest.mark.parametrize("mu", [0.0371, 0.25, 0.5, 0.568, 0.7777, 0.9312])
@pytest.mark.parametrize("n", [128, 512, 4096])
def test_count_of_known_density(model, mu, n):
    (count, frac), = model.convert([(n, ideal(mu))])
    # a first-order modulator from reset reads N mu within one count; the fractional count exactly
    assert abs(count - n * mu) <= 1.0
    assert abs(frac - n * mu) < 1e-6 * n


def test_offset_and_leak_move_the_density_by_the_equations(model):
    n = 4096
    mu = 0.5
    g = 1.9e-5
    vos = 100e-6
    (c0, f0), = model.convert([(n, ideal(mu))])
    (c1, f1), = model.convert([(n, ideal(mu, v_os=vos))])
    # an offset takes g v_os from the nodes: mu moves by -g v_os / |i_dac|
    assert abs((f1 - f0) / n - (-g * vos / -IDAC)) < 2e-5
    (c2, f2), = model.convert([(n, ideal(mu, i_leak=1e-9))])
    assert abs((f2 - f0) / n - (-1e-9 / -IDAC)) < 2e-5


def test_finite_gain_leaks_by_the_output_swing(model):
    # with A0 finite the nodes move by v_od / A0 (~0.1 mV for a 0.35 V step at A0 3000): the
    # density moves, by less than g (step / A0) / |i_dac| (~1.3e-3)
    (c0, f0), = model.convert([(4096, ideal(0.5))])
    (c1, f1), = model.convert([(4096, ideal(0.5, a0=3000.0))])
    assert 0 < abs(f1 - f0) / 4096 < 1.3e-3


def test_comparator_offset_leaves_the_density(model):
    (c0, f0), = model.convert([(4096, ideal(0.3))])
    (c1, f1), = model.convert([(4096, ideal(0.3, v_cmp=5e-3))])
    assert abs(f1 - f0) < 1e-3 * 4096


def test_a_garbled_job_line_fails(tmp_path):
    m = model_run.Model(str(tmp_path))
    path = tmp_path / "bad.txt"
    path.write_text("0 128 1e-6 0 -1.45e-6\n")
    out = subprocess.run(["vvp", "-n", m.vvp, f"+jobs={path}"], capture_output=True, text=True)
    assert out.returncode != 0
    assert "error" in out.stdout


def test_interpolation_in_temperature_is_exact_on_a_cubic():
    grid = [-40, -10, 25, 60, 95, 125]
    f = lambda t: 1e-6 * (1 + 2e-3 * t - 3e-6 * t * t + 1e-9 * t ** 3)
    vals = [f(t) for t in grid]
    for t in range(-40, 126, 5):
        assert math.isclose(model_run.in_temp(grid, vals, t), f(t), rel_tol=1e-12, abs_tol=1e-18)
