import json

import pytest

from denvmod import netlist

KIT = """.subckt nand2 Y A B VDD VSS
.ends
.subckt inv Y A VDD VSS
.ends
"""


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                      "y": {"direction": "output", "bits": [5]}}
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def write(tmp_path, data):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "n.json").write_text(json.dumps(data))
    return tmp_path / "n.json", tmp_path / "kit.spice"


def test_kit_port_order_is_kept(tmp_path):
    cells = {"g1": {"type": "nand2", "connections": {"A": [2], "B": [3], "Y": [4]}},
             "g2": {"type": "inv", "connections": {"A": [4], "Y": [5]}}}
    text = netlist.convert(*write(tmp_path, design(cells)), "top")
    assert ".subckt top a b y vdd vss" in text
    assert "xg1 n4 a b vdd vss nand2" in text
    assert "xg2 y n4 vdd vss inv" in text


def test_unknown_cell_fails(tmp_path):
    cells = {"g1": {"type": "nor2", "connections": {"A": [2], "B": [3], "Y": [5]}}}
    with pytest.raises(netlist.NetlistError, match="nor2"):
        netlist.convert(*write(tmp_path, design(cells)), "top")


def test_constant_fails(tmp_path):
    cells = {"g1": {"type": "nand2", "connections": {"A": [2], "B": ["1"], "Y": [5]}}}
    with pytest.raises(netlist.NetlistError, match="constant"):
        netlist.convert(*write(tmp_path, design(cells)), "top")


def test_unconnected_pin_fails(tmp_path):
    cells = {"g1": {"type": "nand2", "connections": {"A": [2], "Y": [5]}}}
    with pytest.raises(netlist.NetlistError, match="pin B"):
        netlist.convert(*write(tmp_path, design(cells)), "top")
