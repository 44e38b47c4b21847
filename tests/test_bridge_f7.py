"""The rdac_cap bench's copy of db_bridge (benches/include/db_bridge_f7.sp) is what its generator
writes from spice/db_bridge.sp: a copy left behind after a change of the bridge fails here."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import make_bridge_f7 as f7  # noqa: E402


def test_committed_copy_is_current():
    with open(f7.SRC) as f:
        text, count = f7.render(f.read())
    with open(f7.DST) as f:
        committed = f.read()
    assert count > 0
    assert committed == text, "benches/include/db_bridge_f7.sp is stale: run python3 measure/make_bridge_f7.py"


def test_a_changed_schematic_is_seen():
    with open(f7.SRC) as f:
        src = f.read()
    changed, _ = f7.render(src.replace(".ends db_bridge\n", "XEXTRA VGP VGN sky130_fd_pr__res_generic_po W=1 L=10\n.ends db_bridge\n"))
    with open(f7.DST) as f:
        assert f.read() != changed
