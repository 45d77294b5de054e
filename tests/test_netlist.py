"""Tests of the gate-level netlist conversion."""

import os
import re
from pathlib import Path

import pytest

from benches.flow import netlist
from benches.flow.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

HEADER = """module top (a, y);
  input a;
  output y;
  wire a;
  wire y;
"""


def convert(tmp_path, body):
    source = tmp_path / "top.v"
    source.write_text(HEADER + body + "endmodule\n")
    return netlist.to_spice(source, tmp_path / "top.spice", KIT_SPICE).read_text()


# Known answer

def test_small_case_matches_its_answer(tmp_path):
    print("converting tests/cases/netlist_small.v")
    written = netlist.to_spice(CASES / "netlist_small.v", tmp_path / "small.spice", KIT_SPICE)
    assert written.read_text() == (CASES / "netlist_small.spice").read_text()


def test_inverter_between_ports(tmp_path):
    text = convert(tmp_path, "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n")
    assert ".subckt top a y vdd vss\n" in text
    assert "Xu1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n" in text


def test_assign_between_ports_keeps_both(tmp_path):
    text = convert(tmp_path, "  assign y = a;\n")
    assert "Vtie_y y a 0\n" in text


# Errors

def test_unknown_cell_raises(tmp_path):
    print("unknown cell")
    with pytest.raises(NetlistError, match="unknown cell nokit__inv_1"):
        convert(tmp_path, "  nokit__inv_1 u1 (.A(a), .Y(y));\n")


@pytest.mark.parametrize("body, message", [
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y)\n", "expected"),
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y)); %\n", "unexpected '%'"),
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(b), .Y(y));\n", "b is not declared"),
    ("  sky130_fd_sc_hd__inv_1 u1 (a, y);\n", "connected by position"),
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(), .Y(y));\n", "input A of u1 is not connected"),
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y), .Z(a));\n", "has no pin Z"),
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y), .VPWR(a));\n", "supply pin VPWR"),
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(2'b01), .Y(y));\n", "takes 2 bits"),
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(1'bx), .Y(y));\n", "x or z"),
    ("  sky130_fd_sc_hd__inv_1 u1 (.A(a[0]), .Y(y));\n", "bit select on scalar"),
    ("  reg r;\n", "not a gate-level construct"),
    ("  assign y = 2'b00;\n", "assign of 2 bits"),
    ("  wire \\Y ;\n  assign \\Y = a;\n", "both y in SPICE"),
])
def test_garbled_input_raises(tmp_path, body, message):
    print(f"garbled input: {message}")
    with pytest.raises(NetlistError, match=re.escape(message)):
        convert(tmp_path, body)


def test_truncated_file_raises(tmp_path):
    source = tmp_path / "cut.v"
    source.write_text((CASES / "netlist_small.v").read_text()[:400])
    with pytest.raises(NetlistError):
        netlist.to_spice(source, tmp_path / "cut.spice", KIT_SPICE)


# Held code

def test_hold_code_sets_the_code_and_done():
    lines = netlist.hold_code(5, "Xcal").splitlines()
    assert ".ic v(xcal.xcode_0___dffe_pn0p_.a_1108_47#)={vdd}" in lines
    assert ".ic v(xcal.xcode_1___dffe_pn0p_.a_1108_47#)=0" in lines
    assert ".ic v(xcal.xcode_2___dffe_pn0p_.a_1108_47#)={vdd}" in lines
    assert ".ic v(xcal.xcode_3___dffe_pn1p_.a_1032_413#)=0" in lines
    assert ".ic v(xcal.xdone__dffe_pn0p_.a_1108_47#)={vdd}" in lines
    assert ".ic v(xcal.xstrobe__dffe_pn0p_.a_1108_47#)=0" in lines
    assert ".ic v(xcal.xclock_gate.a_642_307#)=0" in lines


def test_hold_code_rejects_five_bits():
    with pytest.raises(NetlistError):
        netlist.hold_code(16, "xcal")


def test_storage_nodes_are_in_the_kit_cells():
    print("storage nodes against the kit SPICE")
    text = KIT_SPICE.read_text()
    for cell, nodes in netlist.STORAGE.items():
        body = re.search(rf"^\.subckt sky130_fd_sc_hd__{cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        assert body, cell
        for node in nodes:
            assert re.search(rf"\s{re.escape(node)}\s", body.group()), f"{node} in {cell}"
