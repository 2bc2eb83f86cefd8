"""Device scan: netlist flattening, generated lines and log parsing."""

import pytest

from wwb import netlist, scan


def test_flatten_names_and_nodes():
    devices = netlist.flatten("tests/cases/scan_deck.sp")
    names = {d.path: d for d in devices}
    assert set(names) == {"x1.xp", "x1.xn", "x1.xj"}
    assert names["x1.xn"].nodes == ("y", "a", "x1.w", "x1.w")
    assert names["x1.xj"].nodes == ("x1.w", "0")


def test_flatten_unknown_subckt_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\nX1 a b nokit_device\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(deck)


def test_pairs_directions():
    devices = netlist.flatten("tests/cases/scan_deck.sp")
    found = scan.pairs(devices)
    assert ("junction", "y", "x1.w") in found
    assert ("forward", "x1.w", "y") in found
    assert ("junction", "vdd", "y") in found
    assert ("forward", "y", "vdd") in found
    assert ("junction", "0", "x1.w") in found
    assert ("oxide", "a", "y") in found and ("oxide", "y", "a") in found


def test_control_lines_window():
    devices = netlist.flatten("tests/cases/scan_deck.sp")
    lines = scan.control_lines(devices, 9e-6)
    assert lines[1] == "let scan_window = time ge 9.000000e-06"
    forward = [line for line in lines if "scan_window +" in line]
    assert forward and all("vecmax" in line for line in forward)


def test_control_lines_echo_each_pair():
    devices = netlist.flatten("tests/cases/scan_deck.sp")
    lines = scan.control_lines(devices, 0.0)
    echoes = [line for line in lines if line.startswith('echo "scan ')]
    assert len(echoes) == len(scan.pairs(devices))
    # each echo follows the let that fills the vector it prints
    for let, echo in zip(lines[3::2], lines[4::2]):
        assert let.startswith("let scan_v = vecmax(") and echo.endswith('$&scan_v"')


def test_save_lines_every_node_once():
    lines = ["let scan_v = vecmax((v(b) - v(x1.w)))", "wrdata run.txt v(a) v(b) i(vdd)",
             "meas tran e find v(c) at=1e-6", "let t = vecmax(0 - v(a))"]
    assert scan.save_lines(lines, per_line=2) == ["save v(a) v(b)", "save v(c) v(x1.w)"]


def test_save_lines_without_nodes_fail():
    with pytest.raises(scan.ScanError):
        scan.save_lines(["wrdata run.txt i(vdd)"])


LOG = """scan oxide a y 1.2
scan oxide y a 1.9
scan junction y x1.w 2.1
scan junction vdd y 0.4
scan forward x1.w y 0.05
scan forward y vdd 0.31
"""


def test_parse_picks_largest_in_both_orders():
    worst, count = scan.parse(LOG)
    assert count == 6
    assert worst["oxide"] == (1.9, "y", "a")
    assert worst["forward"] == (0.31, "y", "vdd")
    reordered = "\n".join(reversed(LOG.strip().splitlines()))
    worst, _ = scan.parse(reordered)
    assert worst["junction"] == (2.1, "y", "x1.w")


def test_parse_garbled_and_missing_fail():
    with pytest.raises(scan.ScanError):
        scan.parse(LOG + "scan oxide a\n")
    with pytest.raises(scan.ScanError):
        scan.parse(LOG.replace("0.05", "nan"))
    with pytest.raises(scan.ScanError):
        scan.parse("scan oxide a y 1.0\n")


def test_generator_pairs_and_load_pairs():
    assert scan.in_generator("xdut.xpump.xweak.a", "xdut.xpump.xweak.nwa")
    assert scan.in_generator("xarr.xa.q", "vwell")
    assert scan.in_generator("vwell", "vdd")
    assert not scan.in_generator("xarr.xp0.wp1", "vdd")
    assert not scan.in_generator("clk", "vdd")


def test_parse_keeps_chosen_pairs_in_both_orders():
    lines = ["scan forward xarr.xp0.wp1 vdd 0.55", "scan forward xdut.a xdut.nwa 0.21",
             "scan forward vwell vdd 0.12", "scan oxide xdut.a xdut.b 1.0",
             "scan junction xdut.a xdut.b 1.0"]
    for order in (lines, lines[::-1]):
        kept, count = scan.parse("\n".join(order) + "\n", scan.in_generator)
        assert kept["forward"] == (0.21, "xdut.a", "xdut.nwa")
        assert count == 4


def test_flatten_reads_kit_cells_from_a_library(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n"
                       "X1 VGND A Y VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 "
                       "w=0.65 l=0.15\n"
                       "Cw0 A Y 1e-16\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("t\nXU a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n.end\n")
    devices = {d.path: d for d in netlist.flatten(deck, libraries=[library])}
    assert devices["xu.x0"].nodes == ("y", "a", "vdd", "vdd")
    assert devices["xu.x1"].nodes == ("0", "a", "y", "0")
    assert ("junction", "vdd", "y") in scan.pairs(list(devices.values()))


def test_flatten_with_a_missing_library_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\nXU a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(deck, libraries=[tmp_path / "none.spice"])
