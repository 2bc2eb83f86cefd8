"""Register state of the control logic in a pre-charged run."""

import argparse
import re
import sys
from pathlib import Path

from wwb import measure, spice
from wwb.netlist import NetlistError, logical_lines, split_instance

BITS = 5
FLOP = re.compile(r"sky130_fd_sc_hd__df\w+")
CLOCK_GATE = re.compile(r"sky130_fd_sc_hd__dlclkp_\w+")
SUPPLIES = {"vpwr", "vgnd", "vpb", "vnb"}
STATE_NODES = ["vdd", "code4", "code3", "code2", "code1", "code0", "ready"]
STATE_VECTORS = "v(vdd) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(ready)"


class StateError(spice.SpiceError):
    """A run whose logic does not start as the bench sets it."""


def regulating_levels():
    """Level of each register bit in regulation: released, loaded, idle and ready.

    A bit of the applied code is given as its parameter name, code_bitK. The
    synchronisers hold what they held when READY closed the clock gate, every bit low.
    """
    levels = {"release_sync_0_": "1", "release_sync_1_": "1", "released": "1",
              "loaded": "1", "deepen": "0", "ready": "1"}
    for bit in range(4):
        levels[f"dwell_{bit}_"] = "0"
    for bit in range(3):
        levels[f"request_sync_{bit}_"] = "0"
        levels[f"boost_sync_{bit}_"] = "0"
    for bit in range(BITS):
        levels[f"applied_{bit}_"] = f"code_bit{bit}"
    return levels


def read_library(paths):
    """Subcircuits of SPICE files: name to (ports, [(instance, nodes, model)])."""
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            low = line.lower()
            if low.startswith(".subckt"):
                words = line.split()
                current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
            elif low.startswith(".ends"):
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                cells.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None and line[0] in "xXmM":
                current[2].append(split_instance(line))
    return cells


def gates_driving(devices, node):
    return {nodes[1] for _, nodes, _ in devices if node in (nodes[0], nodes[2])}


def storage_nodes(name, cell, output="q"):
    """(node that holds the output's level, node that holds its complement) of a latch.

    The complement is the one gate that drives the output, and the storage node is the one
    gate, other than the complement and the cell's ports, of the devices that drive it.
    For a flop this is the slave latch; for the clock gate, its enable latch and the nand
    that it feeds.
    """
    ports, devices = cell
    if output not in ports:
        raise NetlistError(f"{name} has no port {output.upper()}")
    inverse = gates_driving(devices, output) - SUPPLIES
    if len(inverse) != 1:
        raise NetlistError(f"{name}: {output.upper()} is driven by gates {sorted(inverse)}, not one")
    (inverse,) = inverse
    follower = gates_driving(devices, inverse) - set(ports) - {inverse}
    if len(follower) != 1:
        raise NetlistError(f"{name}: the node beside the output's driver is not one of "
                           f"{sorted(follower)}")
    return follower.pop(), inverse


def master_nodes(name, cell, slave):
    """(master node that the slave takes, its complement) of a flop.

    The master node reaches the slave node through a transmission gate, an nfet and a
    pfet channel side by side; its complement is the one other gate that drives it.
    """
    ports, devices = cell
    channels = {}
    for _, nodes, model in devices:
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        if slave in (drain, source):
            other = source if drain == slave else drain
            channels.setdefault(other, []).append((model, gate))
    passes = [node for node, through in channels.items() if node not in SUPPLIES
              and any("nfet" in m for m, _ in through) and any("pfet" in m for m, _ in through)]
    if len(passes) != 1:
        raise NetlistError(f"{name}: the slave node is passed from {sorted(passes)}, not one node")
    (master,) = passes
    clocks = {gate for _, gate in channels[master]}
    inverse = gates_driving(devices, master) - clocks - set(ports) - {master}
    if len(inverse) != 1:
        raise NetlistError(f"{name}: the master node is driven by gates {sorted(inverse)}, not one")
    return master, inverse.pop()


REGISTER = re.compile(r"x(.+)__dff[a-z0-9_]*")


def register_of(instance, net):
    """Register that a flop holds: its instance is named for it by synthesis, as
    Xapplied_0___DFFE_PN0P_, while its output net may be a buffer's input, as net16."""
    match = REGISTER.fullmatch(instance.lower())
    return match.group(1) if match else net


def flops(ctrl, library, kind=FLOP, output="q"):
    """(instance, cell, output net) of every flop, or clock gate, of the logic's netlist."""
    found = []
    subckts = read_library([ctrl])
    if "wwb_ctrl" not in subckts:
        raise NetlistError(f"{ctrl} holds no subcircuit wwb_ctrl")
    for instance, nodes, model in subckts["wwb_ctrl"][1]:
        if not kind.fullmatch(model):
            continue
        if model not in library:
            raise NetlistError(f"{instance}: no netlist of {model}")
        ports = library[model][0]
        if len(ports) != len(nodes):
            raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
        found.append((instance, model, nodes[ports.index(output)]))
    if not found:
        raise NetlistError(f"{ctrl} has no {kind.pattern}")
    return found


def ic_lines(ctrl, library_files, instance, code=None):
    """.ic lines that set every flop and the clock gate to their regulating levels.

    The benches start with CLK high, so the clock gate's latch is closed and holds whatever
    the operating point gives it, and so is the master of every flop on the free clock. Both
    latches of each flop are set to its level, and the clock gate's enable latch low.
    Without a code, the applied code's bits come from the parameters code_bit0 to code_bit4.
    """
    library = read_library(library_files)
    levels = regulating_levels()
    lines = []
    named = set()
    for name, model, out in flops(ctrl, library):
        net = register_of(name, out)
        if net not in levels:
            raise NetlistError(f"{name}: flop {net} is no register of the logic")
        named.add(net)
        level = levels[net]
        if level.startswith("code_bit") and code is not None:
            level = str((code >> int(level[-1])) & 1)
        slave, inverse = storage_nodes(model, library[model])
        master, master_inverse = master_nodes(model, library[model], slave)
        path = f"{instance}.{name}"
        lines.append(f".ic v({path}.{slave})={{vdd*{level}}} v({path}.{inverse})={{vdd*(1-{level})}} "
                     f"v({path}.{master})={{vdd*{level}}} v({path}.{master_inverse})={{vdd*(1-{level})}}")
    gates = flops(ctrl, library, CLOCK_GATE, "gclk")
    if len(gates) != 1:
        raise NetlistError(f"{len(gates)} clock gates in the logic, not one")
    for name, model, _ in gates:
        enable, nand = storage_nodes(model, library[model], "gclk")
        path = f"{instance}.{name}"
        lines.append(f".ic v({path}.{enable})=0 v({path}.{nand})={{vdd}}")
    missing = sorted(set(levels) - named - {"released", "release_sync_1_"})
    if missing or not named & {"released", "release_sync_1_"}:
        raise NetlistError(f"registers without a flop: {', '.join(missing) or 'released'}")
    return lines


def applied_code(v, index, level):
    return sum(int(v[f"code{bit}"][index] > level) << bit for bit in range(BITS))


def check_start(path, code):
    """Applied code and READY at the start and end of a run, which must start regulating."""
    try:
        time, v = measure.read_wrdata(path, STATE_NODES)
    except measure.MeasureError as error:
        raise StateError(str(error)) from error
    level = 0.5 * float(v["vdd"][0])
    start = applied_code(v, 0, level)
    end = applied_code(v, -1, level)
    ready = bool(v["ready"][0] > level)
    print(f"ctrl: applied code {start} at the start, {end} at {time[-1] * 1e6:.1f} us, "
          f"READY {'high' if ready else 'low'} at the start", flush=True)
    if start != code or not ready:
        raise StateError(f"the logic starts with code {start} and READY "
                         f"{'high' if ready else 'low'}, not code {code} and READY high")
    return start, end


def regulating(setup, code):
    """.ic lines of a pre-charged command bench's logic, from the cells that signoff gives it."""
    try:
        return ic_lines(setup.root / "cells" / "wwb_ctrl.sp", [setup.netlist], "xdut.xctrl", code)
    except (NetlistError, OSError) as error:
        raise StateError(f"the logic's start state can't be set: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ctrl", help="the control logic's SPICE netlist")
    parser.add_argument("--library", nargs="+", required=True,
                        help="SPICE files of the kit cells as the benches simulate them")
    parser.add_argument("--instance", required=True, help="path of the logic, as xdut.xctrl")
    parser.add_argument("--out", required=True, help="include to write")
    args = parser.parse_args(argv)
    try:
        lines = ic_lines(args.ctrl, args.library, args.instance.lower())
    except (NetlistError, OSError) as error:
        print(f"ctrlstate: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python3 -m wwb.ctrlstate"] + (argv if argv is not None else sys.argv[1:]))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(f"* generated by wwb/ctrlstate.py: {command}\n"
                              + "\n".join(lines) + "\n")
    print(f"ctrlstate: {len(lines)} flops into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

