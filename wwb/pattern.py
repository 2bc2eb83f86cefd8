#!/usr/bin/env python3
"""Array write-read pattern"""

import argparse
import shlex
import sys

CYCLE = 1e-6
EDGE = 2e-9
THRESHOLD = 0.9
COLUMNS = 16
ROWS = 16

# event times within a cycle
BITLINE_RELEASE = 100e-9
ENABLE_RISE = 120e-9
LINE_RISE = 150e-9
LINE_FALL = 250e-9
STROBE = 245e-9
ENABLE_FALL = 270e-9
BITLINE_RESTORE = 290e-9
DATA_CLEAR = 300e-9

# control inputs of wwb_array and their idle levels
INPUTS = [
    ("wwla", 0), ("wwlr", 0), ("rwla", 0), ("foota", 1), ("preb", 0),
    ("wea", 0), ("da", 0), ("wer", 0), ("de", 0), ("do", 0),
]

# one entry a cycle: (operation, accessed data, written data of the other cells)
CYCLES = [
    ("write_all", 0, None),
    ("write_column", None, 1),
    ("read", 0, None),
    ("write_accessed", 1, None),
    ("write_column", None, 0),
    ("read", 1, None),
]
DURATION = len(CYCLES) * CYCLE
FINAL_CHECK = DURATION - 0.2 * CYCLE


def row_bit(column):
    """Checkerboard value held by the critical-row cell in this column."""
    return column % 2


def pattern(t0, inst="xarr"):
    """Strobe list of the pattern: (time, node, expected bit)."""
    strobes = []
    column_data = None
    for index, (operation, accessed, others) in enumerate(CYCLES):
        start = t0 + index * CYCLE
        if operation == "write_all":
            column_data = accessed
        elif operation == "write_column":
            column_data = others
        elif operation == "read":
            if column_data is None or column_data == accessed:
                raise ValueError("read without opposite data in the column")
            strobes.append((start + STROBE, f"{inst}_rda", accessed))
            for column in range(1, COLUMNS):
                strobes.append((start + STROBE, f"{inst}.rd{column}", row_bit(column)))

    end = t0 + FINAL_CHECK
    for column in range(1, COLUMNS):
        strobes.append((end, f"{inst}.xr{column}.q", row_bit(column)))
    for row in range(1, ROWS):
        strobes.append((end, f"{inst}.xc{row}.q", column_data))
    return strobes


def levels(t0):
    """Logic level of every control input as a list of (time, level) steps."""
    steps = {name: [(0.0, idle)] for name, idle in INPUTS}

    def pulse(name, rise, fall, level=1):
        idle = dict(INPUTS)[name]
        steps[name].append((rise, level))
        steps[name].append((fall, idle))

    for index, (operation, accessed, others) in enumerate(CYCLES):
        start = t0 + index * CYCLE
        pulse("preb", start + BITLINE_RELEASE, start + BITLINE_RESTORE)
        if operation == "read":
            pulse("rwla", start + LINE_RISE, start + LINE_FALL)
            pulse("foota", start + LINE_RISE, start + LINE_FALL, 0)
            continue

        if operation in ("write_all", "write_accessed"):
            pulse("wwla", start + LINE_RISE, start + LINE_FALL)
        if operation in ("write_all", "write_column"):
            pulse("wwlr", start + LINE_RISE, start + LINE_FALL)
        pulse("wea", start + ENABLE_RISE, start + ENABLE_FALL)
        data = accessed if accessed is not None else others
        pulse("da", start + BITLINE_RELEASE, start + DATA_CLEAR, data)
        if operation == "write_all":
            pulse("wer", start + ENABLE_RISE, start + ENABLE_FALL)
            pulse("de", start + BITLINE_RELEASE, start + DATA_CLEAR, row_bit(0))
            pulse("do", start + BITLINE_RELEASE, start + DATA_CLEAR, row_bit(1))
    return steps


def pwl(steps):
    """PWL text of the inverted level, because a kit inverter follows the source."""

    def volts(level):
        return "0" if level else "{vdd}"

    time, previous = steps[0]
    points = [f"0 {volts(previous)}"]
    for time, level in steps[1:]:
        if level != previous:
            points.append(f"{time:.9e} {volts(previous)}")
            points.append(f"{time + EDGE:.9e} {volts(level)}")
            previous = level
    return " ".join(points)


def stimulus(t0, inst, supply, ground, save_strobes=True):
    """SPICE lines of the sources, drivers and read load."""
    lines = []
    for name, steps in levels(t0).items():
        node = f"{inst}_{name}"
        lines.append(f"V{node}_src {node}_src {ground} PWL({pwl(steps)})")
        lines.append(f"X{node}_p {node} {node}_src {supply} {supply} sky130_fd_pr__pfet_01v8 "
                     "l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58")
        lines.append(f"X{node}_n {node} {node}_src {ground} {ground} sky130_fd_pr__nfet_01v8 "
                     "l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")

    lines.append("")
    lines.append("* read output load")
    node = f"{inst}_rda"
    lines.append(f"X{node}_lp {node}_load {node} {supply} {supply} sky130_fd_pr__pfet_01v8 "
                 "l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    lines.append(f"X{node}_ln {node}_load {node} {ground} {ground} sky130_fd_pr__nfet_01v8 "
                 "l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")

    if not save_strobes:
        return lines
    lines.append("")
    lines.append("* strobed nodes")
    nodes = sorted({node for _, node, _ in pattern(t0, inst)})
    for start in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    return lines


def check(t0, inst, figure):
    """Control-block lines that count wrong reads and flipped bits."""
    lines = ["* preset every strobe, so a failed measure counts as an error",
             "* keep the strobes out of the printed figures"]
    terms = []
    for index, (time, node, bit) in enumerate(pattern(t0, inst)):
        vector = f"{figure}_s{index}"
        lines.append(f"let {vector} = -9")
        lines.append(f"meas tran {vector} find v({node}) at={time:.6e} > /dev/null")
        if bit:
            terms.append(f"({vector} le {THRESHOLD})")
        else:
            terms.append(f"({vector} gt {THRESHOLD}) + ({vector} lt -1)")

    lines.append("")
    lines.append("* count errors")
    lines.append(f"let {figure} = 0")
    for start in range(0, len(terms), 8):
        lines.append(f"let {figure} = {figure} + " + " + ".join(terms[start:start + 8]))
    lines.append(f'echo "{figure} = $&{figure}"')
    return lines


def write(path, header, lines):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        handle.write("\n".join(lines) + "\n")
    print(f"pattern: wrote {path} ({len(lines)} lines)", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(
        description="Write the stimulus and check includes of the array write-read pattern.")
    parser.add_argument("--t0", type=float, required=True, help="pattern start in seconds")
    parser.add_argument("--inst", default="xarr", help="instance name of wwb_array in the bench")
    parser.add_argument("--stim", help="stimulus include to write")
    parser.add_argument("--check", help="check include to write")
    parser.add_argument("--figure", default="read_errors", help="name of the printed figure")
    parser.add_argument("--supply", default="vdd", help="supply node of the drivers")
    parser.add_argument("--ground", default="0", help="ground node of the drivers")
    parser.add_argument("--save-all", action="store_true",
                        help="write no .save lines, for benches that keep every node")
    args = parser.parse_args()
    if not args.stim and not args.check:
        parser.error("give --stim, --check or both")

    command = "python3 wwb/pattern.py " + " ".join(shlex.quote(arg) for arg in sys.argv[1:])
    header = f"* generated by wwb/pattern.py: {command}"
    inst = args.inst.lower()
    if args.stim:
        write(args.stim, header, stimulus(args.t0, inst, args.supply, args.ground,
                                                not args.save_all))
    if args.check:
        write(args.check, header, check(args.t0, inst, args.figure))


if __name__ == "__main__":
    main()
