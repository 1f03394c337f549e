import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "rtl"))

import netlist  # noqa: E402

# port orders as the kit's SPICE gives them, which differ from Liberty's
KIT = {
    "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__clkbuf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def design():
    with open(os.path.join(HERE, "cases", "tiny_design.json")) as handle:
        return json.load(handle)


def test_ports_by_name():
    text = netlist.subcircuit(design(), "tiny", KIT, ["vctl", "vss"])
    lines = text.splitlines()
    assert lines[0] == ".subckt tiny clk d q0 q1 vctl vss"
    assert "x0 clk d vss vss vctl vctl q0 sky130_fd_sc_hd__dfxtp_1" in lines
    assert "x1 q0 vss vss vctl vctl q1 sky130_fd_sc_hd__inv_1" in lines


def test_clock_buffer_feeds_clock_pins_only():
    text = netlist.subcircuit(design(), "tiny", KIT, ["vctl", "vss"], "clk", "sky130_fd_sc_hd__clkbuf_2")
    lines = text.splitlines()
    assert "xclock clk vss vss vctl vctl clk_buffered sky130_fd_sc_hd__clkbuf_2" in lines
    assert "x0 clk_buffered d vss vss vctl vctl q0 sky130_fd_sc_hd__dfxtp_1" in lines


def test_unknown_cell_fails():
    kit = dict(KIT)
    del kit["sky130_fd_sc_hd__inv_1"]
    with pytest.raises(ValueError, match="inv_1"):
        netlist.subcircuit(design(), "tiny", kit, ["vctl", "vss"])


def test_unconnected_pin_fails():
    broken = design()
    del broken["modules"]["tiny"]["cells"]["flop"]["connections"]["D"]
    with pytest.raises(ValueError, match="pin D"):
        netlist.subcircuit(broken, "tiny", KIT, ["vctl", "vss"])


def test_constant_driver_fails():
    broken = design()
    broken["modules"]["tiny"]["cells"]["inverter"]["connections"]["A"] = ["0"]
    with pytest.raises(ValueError, match="constant"):
        netlist.subcircuit(broken, "tiny", KIT, ["vctl", "vss"])
