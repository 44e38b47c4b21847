"""The noise post-processing on synthetic density plots of known white and flicker noise."""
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


CHOPPED = ["xm1", "xm2"] + [f"xm{k}{u}" for k in (3, 4) for u in "abcd"]


def synthetic(gain=1e9, s_i=1e-28, split=(0.6, 0.4), flicker_i=0.0, chopped=CHOPPED):
    """White input density s_i (A^2/Hz) and, if flicker_i, a flicker density flicker_i/f on the
    ten chopped devices together (input-referred); the transfer is flat (gain V/A)."""
    f = np.logspace(0, 6, 121)
    fl_i = flicker_i / f
    s_i = np.full_like(f, s_i)
    si = s_i + fl_i
    so = si * gain ** 2
    vec = {
        "frequency": f,
        "inoise_spectrum": np.sqrt(si),
        "onoise_spectrum": np.sqrt(so),
        "onoise_r.xbr.xrpa.rsky130_fd_pr__res_generic_po_thermal": np.sqrt(s_i * gain ** 2 * split[0]),
        "onoise_r.xbr.xrna.x1.x1.xr1.rbody_thermal": np.sqrt(s_i * gain ** 2 * split[1]),
        # not chopped (CMFB pair): must keep its density
        "onoise.m.xdut.xm10.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(fl_i * gain ** 2),
    }
    for d in chopped:
        name = f"onoise.m.xdut.{d}.msky130_fd_pr__nfet_01v8_lvt"
        th = np.full_like(f, 1e-3 * s_i * gain ** 2)
        fl = fl_i * gain ** 2 / len(chopped)
        vec[name] = np.sqrt(th + fl)
        vec[name + ".id"] = np.sqrt(th)
        vec[name + ".1overf"] = np.sqrt(fl)
    return vec


def test_white_density_gives_its_bandwidth(tmp_path):
    path = tmp_path / "noise_dens.raw"
    write_raw(path, synthetic())
    vec = post_noise.read_raw(str(path))
    figs, ok = post_noise.noise_figures(vec, sens=8e-9, op_vd=0.1, op_vc=2.0)
    expected = math.sqrt(1e-28 / (2 * 512e-6))
    assert ok
    assert figs["i_noise_pa_rms"] == pytest.approx(expected * 1e12, rel=1e-6)
    assert figs["noise_c_rms"] == pytest.approx(expected / 8e-9, rel=1e-6)
    assert figs["noise_unchopped_c_rms"] == pytest.approx(expected / 8e-9, rel=1e-6)
    assert figs["noise_generic_po_frac"] == pytest.approx(0.6)
    assert figs["noise_high_po_frac"] == pytest.approx(0.4)
    assert figs["n_generic_po"] == 1 and figs["n_high_po"] == 1


def test_chopping_moves_the_first_stage_flicker_to_f_chop(tmp_path):
    # flicker 1e-24/f A^2/Hz on the chopped devices: the estimate keeps the white density plus
    # their flicker at 500 kHz (2e-30, flat); the unchopped figure integrates the 1/f density
    path = tmp_path / "noise_dens.raw"
    s_i, k = 1e-28, 1e-24
    write_raw(path, synthetic(s_i=s_i, flicker_i=k))
    figs, ok = post_noise.noise_figures(post_noise.read_raw(str(path)), 8e-9, 0.1, 2.0)
    chopped = math.sqrt((s_i + k / 500e3) / (2 * 512e-6)) / 8e-9
    assert ok
    assert figs["n_chopped_devices"] == 10
    assert figs["noise_c_rms"] == pytest.approx(chopped, rel=1e-3)
    assert figs["noise_unchopped_c_rms"] > 3 * figs["noise_c_rms"]


def test_flicker_of_unchopped_devices_stays(tmp_path):
    # the same flicker on a device the choppers do not cover (none of the ten carries it)
    path = tmp_path / "noise_dens.raw"
    vec = synthetic(flicker_i=1e-24)
    for d in CHOPPED:
        name = f"onoise.m.xdut.{d}.msky130_fd_pr__nfet_01v8_lvt"
        vec[name + ".1overf"] = np.zeros_like(vec["frequency"])
    write_raw(path, vec)
    figs, ok = post_noise.noise_figures(post_noise.read_raw(str(path)), 8e-9, 0.1, 2.0)
    assert figs["noise_c_rms"] == pytest.approx(figs["noise_unchopped_c_rms"], rel=1e-9)


def test_missing_chopped_devices_fail(tmp_path):
    path = tmp_path / "noise_dens.raw"
    write_raw(path, synthetic(chopped=CHOPPED[:-1]))
    with pytest.raises(ValueError, match="chopped devices"):
        post_noise.noise_figures(post_noise.read_raw(str(path)), 8e-9, 0.1, 2.0)


def test_silent_resistor_class_gives_no_figure(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "noise_dens.raw", synthetic(split=(1.0, 0.0)))
    figs, ok = post_noise.noise_figures(post_noise.read_raw(str(tmp_path / "noise_dens.raw")),
                                        8e-9, 0.1, 2.0)
    assert not ok and "noise_c_rms" not in figs
    (tmp_path / "noise_facts.txt").write_text("8e-9 0.1 2.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_noise.main() == 0
    assert "noise_c_rms" not in capsys.readouterr().out


def test_bad_operating_point_gives_no_figure(tmp_path):
    path = tmp_path / "noise_dens.raw"
    write_raw(path, synthetic())
    figs, ok = post_noise.noise_figures(post_noise.read_raw(str(path)), 8e-9, 12.0, 2.0)
    assert not ok and "noise_c_rms" not in figs


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "noise_dens.raw"
    write_raw(path, synthetic())
    data = path.read_bytes()
    path.write_bytes(data[:-16])
    with pytest.raises(ValueError, match="numbers"):
        post_noise.read_raw(str(path))


def test_wrong_operating_point_prints_no_figure(tmp_path, monkeypatch, capsys):
    # the deck ran no noise analysis: only the facts file, with the OP 1166 mV apart (design
    # review F4: no figure at all, so the row reads not measured)
    (tmp_path / "noise_facts.txt").write_text("0 1166.5 1.6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_noise.main() == 0
    out = capsys.readouterr().out
    assert "noise_c_rms" not in out and " = " not in out


def test_missing_facts_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_noise.main() == 1
