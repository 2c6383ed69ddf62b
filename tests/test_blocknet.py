import os
from pathlib import Path

import pytest

from sprit.blocknet import KIT_CDL, NetlistError, cdl

ROOT = Path(__file__).parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CDL


def netlist(tmp_path, body):
    path = tmp_path / "top.v"
    path.write_text(f"// test block\nmodule top (A, Y);\n  input A;\n  output Y;\n  wire n;\n{body}\nendmodule\n")
    return path


def test_committed_block_cdl_is_the_generators():
    assert (ROOT / "demo" / "sprit_demo.cdl").read_text() == cdl(ROOT / "demo" / "sprit_demo.v", KIT)


def test_pins_follow_the_master_port_order(tmp_path):
    text = cdl(netlist(tmp_path, "  sg13g2_inv_1 u0 (.A(A), .Y(n));\n  sprit_tdc_delay u1 (.Y(Y), .A(n));"), KIT)
    assert "Xu0 n A VDD VSS sg13g2_inv_1" in text
    assert "Xu1 n Y VDD VSS sprit_tdc_delay" in text
    assert ".SUBCKT top A Y VDD VSS" in text


def test_unknown_master_fails(tmp_path):
    with pytest.raises(NetlistError, match="nokit_inv_1"):
        cdl(netlist(tmp_path, "  nokit_inv_1 u0 (.A(A), .Y(Y));"), KIT)


def test_unconnected_pin_fails(tmp_path):
    with pytest.raises(NetlistError, match=r"unconnected pins \['B'\]"):
        cdl(netlist(tmp_path, "  sg13g2_nand2_1 u0 (.A(A), .Y(Y));"), KIT)


def test_garbled_statement_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        cdl(netlist(tmp_path, "  sg13g2_inv_1 u0 (.A(A), Y);"), KIT)


def test_missing_kit_cdl_fails(tmp_path):
    with pytest.raises(NetlistError, match="no kit CDL"):
        cdl(netlist(tmp_path, "  sg13g2_inv_1 u0 (.A(A), .Y(Y));"), tmp_path / "nokit.cdl")
