"""Tests of flow/netlist.py, which turns the flow's routed netlist of the test-mode logic into the
SPICE cell that the whole-cell benches simulate: a known netlist, and inputs that must fail."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
spec = importlib.util.spec_from_file_location("netlist", ROOT / "flow" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

VERILOG = (CASES / "tmctl.v").read_text()
KIT = (CASES / "kit.spice").read_text()


def cell_lines(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def test_known_netlist_in_kit_port_order():
    lines = cell_lines(netlist.to_spice(VERILOG, KIT))
    assert lines == [
        "xmpd TM VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "x_1_ TM RST_N VSS VSS VDD VDD n_a sky130_fd_sc_hd__nand2_1",
        "x_2_ n_a VSS VSS VDD VDD n_b sky130_fd_sc_hd__inv_1",
        "xo1 n_a VSS VSS VDD VDD NORM sky130_fd_sc_hd__buf_2",
        "xo2 n_b VSS VSS VDD VDD NORM_B sky130_fd_sc_hd__buf_2",
        "xo3 n_b VSS VSS VDD VDD TEST sky130_fd_sc_hd__buf_2",
        "xo4 n_a VSS VSS VDD VDD TEST_B sky130_fd_sc_hd__buf_2",
    ]


def test_cell_header_and_end():
    text = netlist.to_spice(VERILOG, KIT)
    assert "GENERATED FILE" in text
    assert ".subckt isemo_tmctl VDD VSS TM RST_N TEST TEST_B NORM NORM_B" in text
    assert text.rstrip().endswith(".ends isemo_tmctl")


def test_swapped_nand_inputs_change_the_line():
    # A and B exchanged in the Verilog must exchange them in the SPICE line (pins are read by name).
    swapped = VERILOG.replace(".B(rst_n),\n    .A(tm)", ".B(tm),\n    .A(rst_n)")
    assert swapped != VERILOG
    lines = cell_lines(netlist.to_spice(swapped, KIT))
    assert "x_1_ RST_N TM VSS VSS VDD VDD n_a sky130_fd_sc_hd__nand2_1" in lines


@pytest.mark.parametrize("old, new", [
    (" sky130_fd_sc_hd__buf_2 o4 (.A(a), .X(test_b));", " assign test_b = a;"),
    (" wire a;", " wire [1:0] bus;\n wire a;"),
    ("sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__inv_4 _2_"),
    ("(.A(a), .X(norm));", "(.X(norm));"),
    ("(.A(a), .X(norm));", "(.A(a), .Z(a), .X(norm));"),
    (" sky130_fd_sc_hd__buf_2 o4 (.A(a), .X(test_b));", ""),
    ("module isemo_tmctl", "module other"),
    (" input tm;", " input tm;\n input scan;"),
    ("_1_ (.Y(a)", "\\_1_  (.Y(a)"),
])
def test_inputs_not_read_fail(old, new):
    assert old in VERILOG
    with pytest.raises(netlist.NetlistError):
        netlist.to_spice(VERILOG.replace(old, new), KIT)


def test_a_kit_file_without_cells_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.to_spice(VERILOG, "* empty\n")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert netlist.main(["netlist.py", str(tmp_path / "none.v"), str(CASES / "kit.spice")]) == 1
    assert netlist.main(["netlist.py"]) == 2
