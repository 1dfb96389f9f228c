import copy

import pytest

from flow import sequencer_spice

LIBRARY_TEXT = """* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB
+ VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""

NETLIST = {
    "modules": {
        "top": {
            "ports": {
                "A": {"direction": "input", "bits": [2]},
                "Y": {"direction": "output", "bits": [3, 4]},
            },
            "cells": {
                "$abc$2": {"type": "sky130_fd_sc_hd__inv_1",
                           "port_directions": {"A": "input", "Y": "output"},
                           "connections": {"A": [5], "Y": [4]}},
                "$abc$1": {"type": "sky130_fd_sc_hd__inv_1",
                           "port_directions": {"A": "input", "Y": "output"},
                           "connections": {"A": [2], "Y": [3]}},
                "$tie": {"type": "sky130_fd_sc_hd__conb_1",
                         "connections": {"LO": [5]}},
            },
        },
        "sky130_fd_sc_hd__conb_1": {
            "ports": {"HI": {"direction": "output", "bits": [2]}, "LO": {"direction": "output", "bits": [3]}},
        },
    }
}

PORTS = ["A", "Y1", "Y0"]


def library():
    return sequencer_spice.subckt_ports(LIBRARY_TEXT)


def test_library_ports_join_continuation_lines():
    ports = library()
    assert ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert ports["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


def test_known_netlist():
    text = sequencer_spice.subcircuit(NETLIST, library(), top="top", ports=PORTS)
    assert text.splitlines() == [
        ".subckt top A Y1 Y0 VDDD VSSD",
        "X1 A VSSD VSSD VDDD VDDD Y0 sky130_fd_sc_hd__inv_1",
        "X2 n5 VSSD VSSD VDDD VDDD Y1 sky130_fd_sc_hd__inv_1",
        "X3 VSSD VSSD VDDD VDDD nc1 n5 sky130_fd_sc_hd__conb_1",
        ".ends top",
    ]


def test_empty_or_garbled_library_fails():
    with pytest.raises(sequencer_spice.NetlistError):
        sequencer_spice.subckt_ports("* nothing here\n")
    with pytest.raises(sequencer_spice.NetlistError):
        sequencer_spice.subckt_ports(".subckt\n")


def test_missing_module_or_port_fails():
    with pytest.raises(sequencer_spice.NetlistError, match="no module"):
        sequencer_spice.subcircuit(NETLIST, library(), top="other", ports=PORTS)
    with pytest.raises(sequencer_spice.NetlistError, match="ports"):
        sequencer_spice.subcircuit(NETLIST, library(), top="top", ports=["A", "Y1", "Y0", "B"])


def test_unknown_cell_fails():
    netlist = copy.deepcopy(NETLIST)
    netlist["modules"]["top"]["cells"]["$abc$1"]["type"] = "sky130_fd_sc_hd__inv_8"
    with pytest.raises(sequencer_spice.NetlistError, match="lacks"):
        sequencer_spice.subcircuit(netlist, library(), top="top", ports=PORTS)


def test_open_input_or_constant_fails():
    netlist = copy.deepcopy(NETLIST)
    del netlist["modules"]["top"]["cells"]["$abc$1"]["connections"]["A"]
    with pytest.raises(sequencer_spice.NetlistError, match="not connected"):
        sequencer_spice.subcircuit(netlist, library(), top="top", ports=PORTS)
    netlist = copy.deepcopy(NETLIST)
    netlist["modules"]["top"]["cells"]["$abc$1"]["connections"]["A"] = ["1"]
    with pytest.raises(sequencer_spice.NetlistError, match="constant"):
        sequencer_spice.subcircuit(netlist, library(), top="top", ports=PORTS)


def test_shared_port_net_fails():
    netlist = copy.deepcopy(NETLIST)
    netlist["modules"]["top"]["ports"]["Y"]["bits"] = [3, 2]
    with pytest.raises(sequencer_spice.NetlistError, match="share"):
        sequencer_spice.subcircuit(netlist, library(), top="top", ports=PORTS)
