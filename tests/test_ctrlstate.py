"""Start state of the control logic: storage nodes, .ic lines and the start check."""

import numpy as np
import pytest

from wwb import ctrlstate, gates
from wwb.netlist import NetlistError


@pytest.fixture(scope="module")
def kit_library():
    print("reading the kit's standard-cell SPICE", flush=True)
    path = gates.kit_spice_path()
    return path, ctrlstate.read_library([path])


def test_flop_storage_nodes(kit_library):
    _, library = kit_library
    # Q = inv(a_1283_21#), a_1283_21# = nand(a_1108_47#, RESET_B) in the kit's dfrtp_1
    found = ctrlstate.storage_nodes("dfrtp_1", library["sky130_fd_sc_hd__dfrtp_1"])
    assert found == ("a_1108_47#", "a_1283_21#")


def test_flop_with_two_drivers_of_q_fails():
    devices = [("xp", ["q", "a", "vpwr", "vpb"], "p"), ("xn", ["q", "b", "vgnd", "vnb"], "n")]
    with pytest.raises(NetlistError):
        ctrlstate.storage_nodes("odd", (["clk", "d", "q"], devices))


def test_master_nodes(kit_library):
    _, library = kit_library
    # the transmission gate X14/X25 passes a_761_289# = inv(a_543_47#) into the slave
    cell = library["sky130_fd_sc_hd__dfrtp_1"]
    assert ctrlstate.master_nodes("dfrtp_1", cell, "a_1108_47#") == ("a_761_289#", "a_543_47#")


def test_clock_gate_enable_latch(kit_library):
    _, library = kit_library
    # GCLK = inv(a_957_369#), a_957_369# = nand(CLK, a_642_307#)
    cell = library["sky130_fd_sc_hd__dlclkp_1"]
    assert ctrlstate.storage_nodes("dlclkp_1", cell, "gclk") == ("a_642_307#", "a_957_369#")


def test_ic_lines_set_the_code(kit_library):
    path, _ = kit_library
    lines = ctrlstate.ic_lines("cells/wwb_ctrl.sp", [path], "xdut.xctrl", code=13)
    assert len(lines) == 21 and all(line.startswith(".ic v(xdut.xctrl.") for line in lines)
    by_instance = {line.split(".")[3]: line for line in lines}
    for instance, nodes, _ in ctrlstate.read_library(["cells/wwb_ctrl.sp"])["wwb_ctrl"][1]:
        if nodes[-1].startswith("applied_"):
            bit = (13 >> int(nodes[-1].split("_")[1])) & 1
            assert by_instance[instance].count(f"={{vdd*{bit}}}") == 2
    # released (two flops), loaded, READY and bits 0, 2 and 3 of code 13, slave and master each
    assert sum(line.count("={vdd*1}") for line in lines) == 14
    assert lines[-1] == ".ic v(xdut.xctrl.xclock_gate.a_642_307#)=0 v(xdut.xctrl.xclock_gate.a_957_369#)={vdd}"


def test_ic_lines_with_parameters(kit_library):
    path, _ = kit_library
    lines = ctrlstate.ic_lines("cells/wwb_ctrl.sp", [path], "xdut.xctrl")
    assert sum("code_bit" in line for line in lines) == 5


def test_unknown_register_fails(kit_library, tmp_path):
    path, _ = kit_library
    netlist = tmp_path / "wwb_ctrl.sp"
    text = open("cells/wwb_ctrl.sp").read().replace("Xloaded__DFF_PN0_ ", "Xstray__DFF_PN0_ ")
    netlist.write_text(text)
    with pytest.raises(NetlistError, match="stray"):
        ctrlstate.ic_lines(netlist, [path], "xdut.xctrl", code=13)


def test_register_is_named_by_its_instance():
    # a flop whose output the flow buffered keeps its register's name in its instance
    assert ctrlstate.register_of("Xready__DFFE_PN0P_", "net17") == "ready"
    assert ctrlstate.register_of("Xapplied_0___DFFE_PN0P_", "applied_0_") == "applied_0_"
    assert ctrlstate.register_of("X_123_", "loaded") == "loaded"


def state_file(path, code, ready):
    time = np.linspace(0, 10e-6, 11)
    columns = [np.full_like(time, 1.8)]
    columns += [np.full_like(time, 1.8 * ((code >> bit) & 1)) for bit in (4, 3, 2, 1, 0)]
    columns.append(np.full_like(time, 1.8 * ready))
    np.savetxt(path, np.column_stack([c for column in columns for c in (time, column)]))


def test_check_start_reads_the_code(tmp_path):
    state_file(tmp_path / "ctrl.txt", 13, 1)
    assert ctrlstate.check_start(tmp_path / "ctrl.txt", 13) == (13, 13)


@pytest.mark.parametrize("code, ready", [(11, 1), (22, 1), (13, 0)])
def test_check_start_refuses_another_state(tmp_path, code, ready):
    # 11 and 22 are 13 with its bit order or two bits swapped
    state_file(tmp_path / "ctrl.txt", code, ready)
    with pytest.raises(ctrlstate.StateError):
        ctrlstate.check_start(tmp_path / "ctrl.txt", 13)


def test_check_start_without_a_file(tmp_path):
    with pytest.raises(ctrlstate.StateError):
        ctrlstate.check_start(tmp_path / "ctrl.txt", 13)
