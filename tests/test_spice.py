"""Deck assembly, figure reading and the choice of the worst scan."""

from pathlib import Path

import pytest

from wwb import extremes, scan, spice


def setup(tmp_path, temp=27.0):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Setup(header=header, netlist=netlist, folder=tmp_path, root=Path("/project"),
                       corner="tt", vdd=1.8, temp=temp)


def test_deck_orders_header_temperature_and_cells(tmp_path):
    text = spice.deck(setup(tmp_path), "title", ".include $ROOT/cells/wwb_top.sp", temp=70)
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1].endswith("header.spice")
    assert lines[2] == ".temp 70"
    assert lines[3].endswith("cells.spice")
    assert lines[4] == ".include /project/cells/wwb_top.sp"
    assert lines[-1] == ".end"


def test_figures_read_only_echoed_numbers():
    log = "errors_deep = 0\ntrip_3 = 0.4407\nnote = text\ncomparator_trip_v   =  -4.5e-03\n"
    found = spice.figures(log)
    assert found == {"errors_deep": 0.0, "trip_3": 0.4407}


def test_require_names_the_missing_figure():
    with pytest.raises(spice.SpiceError, match="tap_4"):
        spice.require({"tap_3": 0.1}, "tap_3", "tap_4")


def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError):
        spice.Setup.from_environment()


def test_worst_of_runs_in_both_orders():
    low = ("power-on", {"junction": (2.1, "a", "b")})
    high = ("step", {"junction": (2.6, "c", "d")})
    assert extremes.worst_of([low, high], "junction") == ((2.6, "c", "d"), "step")
    assert extremes.worst_of([high, low], "junction") == ((2.6, "c", "d"), "step")
    with pytest.raises(scan.ScanError):
        extremes.worst_of([], "junction")


def test_step_drivers_change_only_at_the_step():
    lines = extremes.trim_step_drivers(4, 24, 20e-6)
    bit3 = next(line for line in lines if line.startswith("VTB3 "))
    bit2 = next(line for line in lines if line.startswith("VTB2 "))
    bit0 = next(line for line in lines if line.startswith("VTB0 "))
    assert bit3 == "VTB3 tb3 0 pwl(0 {vdd} 2.0000e-05 {vdd} 2.0002e-05 0)"
    assert bit2 == "VTB2 tb2 0 pwl(0 0 2.0000e-05 0 2.0002e-05 {vdd})"
    assert bit0 == "VTB0 tb0 0 pwl(0 {vdd} 2.0000e-05 {vdd} 2.0002e-05 {vdd})"
