"""The readers of the controller's LVS (flow/lvs.py) on small written inputs: the netlist's supply
ties, netgen's verdict and its JSON. Nothing here runs Magic or netgen (tests/lvs_fault.py, make
lvsfault, runs the whole LVS on a finished flow with a planted difference)."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import lvs  # noqa: E402

PINS = {"sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]}

NETLIST = """module db_ctrl (CLK,
    Q);
 input CLK;
 output Q;

 wire net;
 wire \\rst_q[0] ;

 sky130_fd_sc_hd__dfrtp_1 \\rst_q[0]$_DFF_PN0_  (.D(net),
    .Q(\\rst_q[0] ),
    .RESET_B(net),
    .CLK(CLK));
 sky130_fd_sc_hd__conb_1 \\tie$1  (.HI(net));
endmodule
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_powered_ties_every_supply_pin(tmp_path):
    text, instances = lvs.powered(write(tmp_path, "n.v", NETLIST), PINS)
    assert instances == 2
    assert text.count(".VPWR(VDD)") == 2 and text.count(".VPB(VDD)") == 2
    assert text.count(".VGND(VSS)") == 2 and text.count(".VNB(VSS)") == 2
    assert "inout VDD" in text and "inout VSS" in text
    assert ".Q(\\rst_q[0] )" in text


@pytest.mark.parametrize("change", [
    ("endmodule", " assign Q = net;\nendmodule"),                          # a statement it does not know
    ("sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__nokit_1"),               # a cell not in the library
    (".HI(net)", ".HI(net),\n    .VPWR(net)"),                             # a supply pin already tied
    ("endmodule\n", ""),                                                   # truncated
    ("wire net;", "wire net;\n wire VDD;"),                               # a net named VDD
])
def test_powered_refuses_other_shapes(tmp_path, change):
    changed = NETLIST.replace(*change)
    assert changed != NETLIST
    with pytest.raises(lvs.LvsError):
        lvs.powered(write(tmp_path, "n.v", changed), PINS)


def test_verdict(tmp_path):
    match = "Cell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n"
    assert lvs.verdict(write(tmp_path, "a", match)) is True
    assert lvs.verdict(write(tmp_path, "b", "Final result: Netlists do not match.\n")) is False
    assert lvs.verdict(write(tmp_path, "c", "Final result: Circuits match with 2 symmetries.\n.\n")) is False
    assert lvs.verdict(write(tmp_path, "d", "Final result: Circuits match uniquely.\n"
                                             "Property errors were found.\n.\n")) is False
    assert lvs.verdict(write(tmp_path, "e", "Final result: Subcell(s) failed matching.\n")) is False
    # a transistor's width changed in the cells' SPICE (by hand on run FL4's extraction): netgen still
    # writes a unique match, then lists the cell
    assert lvs.verdict(write(tmp_path, "g", "Final result: Circuits match uniquely.\n.\n\nThe following "
                                             "cells had property errors:\n sky130_fd_sc_hd__dfrtp_1\n")) is False
    for text in ("", "Circuits match uniquely.\n",                        # no verdict line
                 match + match,                                            # two
                 "Final result: Circuits match well.\n",                  # unknown
                 "Final result: Circuits match uniquely.\n.\nsomething else\n",
                 "Final result:\n"):
        with pytest.raises(lvs.LvsError):
            lvs.verdict(write(tmp_path, "f", text))


def comparison(badnets=(), pins=None, devices=2):
    top = {"name": ["db_ctrl", "db_ctrl"], "devices": [[["inv", devices]], [["inv", 2]]],
           "nets": [3, 3], "badnets": list(badnets), "badelements": [],
           "pins": pins or [["A", "Y"], ["A", "Y"]]}
    return [{"pins": [["1"], ["1"]]}, top]


def test_json_count(tmp_path):
    path = write(tmp_path, "j", json.dumps(comparison()))
    assert lvs.json_count(path, 2) == (0, [2, 2])
    path = write(tmp_path, "j", json.dumps(comparison(badnets=[1, 2], pins=[["A", "Y"], ["A", "Z"]])))
    assert lvs.json_count(path, 2)[0] == 4
    for text in ("", "{}", json.dumps([{"name": ["other", "other"]}]), json.dumps(comparison()[:1])):
        with pytest.raises(lvs.LvsError):
            lvs.json_count(write(tmp_path, "j", text), 2)
