import copy
import json

import pytest

from inucap import logic_netlist

KIT = """* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""

# q[1:0] is a register of d, and y is q[0] inverted
NETLIST = {
    "modules": {
        "inucap_logic": {
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "rst_n": {"direction": "input", "bits": [3]},
                "d": {"direction": "input", "bits": [4, 5]},
                "q": {"direction": "output", "bits": [6, 7]},
                "y": {"direction": "output", "bits": [8]},
            },
            "cells": {
                "a": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [4], "RESET_B": [3], "Q": [6]}},
                "b": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [5], "RESET_B": [3], "Q": [7]}},
                "c": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [6], "Y": [9]}},
                "d": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [9], "Y": [10]}},
                "e": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [10], "Y": [8]}},
            },
        },
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                              "LO": {"direction": "output", "bits": [3]}}},
    }
}


def build(netlist=NETLIST):
    return logic_netlist.subcircuit(netlist, logic_netlist.kit_ports(KIT))


def test_kit_ports_follow_continuation_lines():
    ports = logic_netlist.kit_ports(KIT)
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_known_netlist():
    lines, count = build()
    assert count == 5
    assert lines[0] == ".subckt inucap_logic clk rst_n d1 d0 q1 q0 y vdd vss"
    assert lines[1] == "x1 clk d0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1"
    assert lines[2] == "x2 clk d1 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1"
    assert lines[3] == "x3 q0 vss vss vdd vdd n9 sky130_fd_sc_hd__inv_1"
    assert lines[5] == "x5 n10 vss vss vdd vdd y sky130_fd_sc_hd__inv_1"
    assert lines[-1] == ".ends inucap_logic"


def test_split_bus_ports_keep_their_bit_order():
    netlist = copy.deepcopy(NETLIST)
    ports = netlist["modules"]["inucap_logic"]["ports"]
    ports["d[0]"] = {"direction": "input", "bits": [4]}
    ports["d[1]"] = {"direction": "input", "bits": [5]}
    del ports["d"]
    lines, _ = build(netlist)
    assert " d1 d0 " in lines[0]


def test_an_unused_output_of_a_tie_cell_is_left_open():
    netlist = copy.deepcopy(NETLIST)
    netlist["modules"]["inucap_logic"]["cells"]["f"] = {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [11]}}
    lines, _ = build(netlist)
    assert "x6 vss vss vdd vdd n11 open6_lo sky130_fd_sc_hd__conb_1" in lines


@pytest.mark.parametrize("damage, message", [
    (lambda cells, ports: cells["c"].update(type="sky130_fd_sc_hd__nand9_1"), "does not define"),
    (lambda cells, ports: cells["c"]["connections"].pop("A"), "leaves pin A unconnected"),
    (lambda cells, ports: cells["c"]["connections"].update(A=["1"]), "tied to"),
    (lambda cells, ports: cells["c"]["connections"].update(B=[6]), "lacks"),
    (lambda cells, ports: ports["q"].update(bits=[6, "0"]), "constant"),
    (lambda cells, ports: ports["y"].update(bits=[6]), "one net"),
])
def test_a_damaged_netlist_fails(damage, message):
    netlist = copy.deepcopy(NETLIST)
    module = netlist["modules"]["inucap_logic"]
    damage(module["cells"], module["ports"])
    with pytest.raises(logic_netlist.NetlistError, match=message):
        build(netlist)


def test_a_missing_module_fails():
    with pytest.raises(logic_netlist.NetlistError, match="no flat module"):
        build({"modules": {}})


def test_command_line_fails_on_garbled_json(tmp_path, capsys):
    source = tmp_path / "logic.json"
    source.write_text('{"modules": ')
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    assert logic_netlist.main([str(source), str(kit), str(tmp_path / "out.spice")]) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_line_writes_the_subcircuit(tmp_path):
    source = tmp_path / "logic.json"
    source.write_text(json.dumps(NETLIST))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    out = tmp_path / "out.spice"
    assert logic_netlist.main([str(source), str(kit), str(out)]) == 0
    text = out.read_text().splitlines()
    assert text[0].startswith("* inucap_logic synthesized onto sky130_fd_sc_hd, 5 cells")
    assert ".subckt inucap_logic clk rst_n d1 d0 q1 q0 y vdd vss" in text
