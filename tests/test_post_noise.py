"""The noise post-processing on a synthetic density plot of known white noise."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import post_noise  # noqa: E402


def write_raw(path, vectors):
    names = list(vectors)
    npts = len(vectors[names[0]])
    head = ["Title: synthetic", "Date: none", "Plotname: Noise Spectral Density Curves",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    head += [f"\t{i}\t{n}\tV^2/Hz" for i, n in enumerate(names)]
    data = np.column_stack([vectors[n] for n in names]).astype("<f8")
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(data.tobytes())


def synthetic(gain=1e9, s_i=1e-28, split=(0.6, 0.4)):
    f = np.logspace(0, 6, 121)
    si = np.full_like(f, s_i)
    so = si * gain ** 2
    return {
        "frequency": f,
        "inoise_spectrum": np.sqrt(si),
        "onoise_spectrum": np.sqrt(so),
        "onoise_r.xbr.xrpa.rsky130_fd_pr__res_generic_po_thermal": np.sqrt(so * split[0]),
        "onoise_r.xbr.xrna.x1.x1.xr1.rbody_thermal": np.sqrt(so * split[1]),
        "onoise_r.xsns.xrpa.rsky130_fd_pr__res_generic_po_thermal": np.sqrt(so),
    }


def test_white_density_gives_its_bandwidth(tmp_path):
    path = tmp_path / "noise_dens.raw"
    write_raw(path, synthetic())
    vec = post_noise.read_raw(str(path))
    figs = post_noise.noise_figures(vec, sens=8e-9, op_vd=0.1, op_vc=2.0)
    expected = math.sqrt(1e-28 / (2 * 512e-6))
    assert figs["i_noise_pa_rms"] == pytest.approx(expected * 1e12, rel=1e-6)
    assert figs["noise_c_rms"] == pytest.approx(expected / 8e-9, rel=1e-6)
    assert figs["noise_generic_po_frac"] == pytest.approx(0.6)
    assert figs["noise_high_po_frac"] == pytest.approx(0.4)
    assert figs["n_generic_po"] == 1 and figs["n_high_po"] == 1


def test_silent_resistor_class_makes_the_figure_impossible(tmp_path):
    path = tmp_path / "noise_dens.raw"
    write_raw(path, synthetic(split=(1.0, 0.0)))
    figs = post_noise.noise_figures(post_noise.read_raw(str(path)), 8e-9, 0.1, 2.0)
    assert figs["noise_c_rms"] == -1.0


def test_bad_operating_point_makes_the_figure_impossible(tmp_path):
    path = tmp_path / "noise_dens.raw"
    write_raw(path, synthetic())
    figs = post_noise.noise_figures(post_noise.read_raw(str(path)), 8e-9, 12.0, 2.0)
    assert figs["noise_c_rms"] == -1.0


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "noise_dens.raw"
    write_raw(path, synthetic())
    data = path.read_bytes()
    path.write_bytes(data[:-16])
    with pytest.raises(ValueError, match="numbers"):
        post_noise.read_raw(str(path))


def test_wrong_operating_point_prints_impossible_value(tmp_path, monkeypatch, capsys):
    # the deck ran no noise analysis: only the facts file, with the OP 1166 mV apart
    (tmp_path / "noise_facts.txt").write_text("0 1166.5 1.6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_noise.main() == 0
    assert "noise_c_rms = -1" in capsys.readouterr().out


def test_missing_facts_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_noise.main() == 1
