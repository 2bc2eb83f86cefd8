"""Junction, oxide and forward-bias scan over every kit device of a run."""

import argparse
import re
import sys
from pathlib import Path

from wwb.netlist import KIT_MOS, flatten

KINDS = ("oxide", "junction", "forward")
LINE = re.compile(r"^scan (oxide|junction|forward) (\S+) (\S+) (\S+)$")
VECTOR = re.compile(r"\bv\([^()]*\)")


class ScanError(ValueError):
    """A scan that can't be trusted."""


def pairs(devices):
    """(kind, positive node, negative node) whose largest difference counts."""
    found = set()

    def add(kind, plus, minus):
        if plus != minus:
            found.add((kind, plus, minus))

    for device in devices:
        if device.model in KIT_MOS:
            drain, gate, source, body = device.nodes
            for node in (source, drain):
                add("oxide", gate, node)
                add("oxide", node, gate)
            if KIT_MOS[device.model] == "n":
                add("oxide", body, gate)
                for node in (drain, source):
                    add("junction", node, body)
                    add("forward", body, node)
            else:
                add("oxide", gate, body)
                for node in (drain, source):
                    add("junction", body, node)
                    add("forward", node, body)
        else:
            anode, cathode = device.nodes
            add("junction", cathode, anode)
            add("forward", anode, cathode)
    return sorted(found)


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def control_lines(devices, forward_from):
    """ngspice control lines that echo each pair's largest difference.

    Every pair reuses the one vector scan_v: a new vector name for each of thousands of
    pairs makes ngspice's let about three times slower.
    """
    lines = [
        "* scan window: forward bias counts from the given time on",
        f"let scan_window = time ge {forward_from:.6e}",
        "let scan_floor = (1 - scan_window) * -100",
    ]
    for kind, plus, minus in pairs(devices):
        difference = f"({voltage(plus)} - {voltage(minus)})"
        if kind == "forward":
            difference = f"({difference} * scan_window + scan_floor)"
        lines.append(f"let scan_v = vecmax({difference})")
        lines.append(f'echo "scan {kind} {plus} {minus} $&scan_v"')
    return lines


def save_lines(lines, per_line=12):
    """save lines for every node voltage that the given control lines read.

    A run that saves only these keeps a few thousand vectors instead of every internal
    node of every device, which makes each lookup of the scan fast.
    """
    nodes = sorted({match for line in lines for match in VECTOR.findall(line)})
    if not nodes:
        raise ScanError("no node voltages to save")
    return ["save " + " ".join(nodes[i:i + per_line]) for i in range(0, len(nodes), per_line)]


GENERATOR = "xdut."
WELL = "vwell"


def in_generator(plus, minus):
    """True for a pair of the generator's own devices or of any junction to the well.

    Every other pair belongs to the load's periphery or the bench's drivers, whose
    figures are printed apart.
    """
    return any(node.startswith(GENERATOR) or node == WELL for node in (plus, minus))


def parse(text, keep=None):
    """Worst value and pair of each kind from a run's log.

    keep, when given, chooses the pairs that count; every line is still read and checked.
    """
    worst = {}
    count = 0
    for line in text.splitlines():
        if not line.startswith("scan "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ScanError(f"unreadable scan line: {line!r}")
        kind, plus, minus, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise ScanError(f"scan value is no number: {line!r}") from error
        if number != number:
            raise ScanError(f"scan value is not a number: {line!r}")
        if keep is not None and not keep(plus, minus):
            continue
        count += 1
        if kind not in worst or number > worst[kind][0]:
            worst[kind] = (number, plus, minus)
    missing = [kind for kind in KINDS if kind not in worst]
    if missing:
        raise ScanError(f"no scan lines of kind {', '.join(missing)}")
    return worst, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench deck whose devices are scanned")
    parser.add_argument("--out", required=True, help="control include to write")
    parser.add_argument("--forward-from", type=float, default=0.0,
                        help="time from which forward bias counts, in s")
    parser.add_argument("--under", action="append", default=[],
                        help="scan only devices below this instance (repeatable)")
    parser.add_argument("--library", nargs="+", default=[],
                        help="SPICE files of cells beyond the project's, as the benches simulate them")
    args = parser.parse_args(argv)

    devices = flatten(args.deck, libraries=args.library)
    if args.under:
        prefixes = tuple(name.lower().rstrip(".") + "." for name in args.under)
        devices = [d for d in devices if d.path.startswith(prefixes)]
        if not devices:
            raise SystemExit(f"scan: no devices below {', '.join(args.under)}")
    lines = control_lines(devices, args.forward_from)
    command = " ".join(["python3 -m wwb.scan"] + (argv if argv is not None else sys.argv[1:]))
    header = f"* generated by wwb/scan.py from {args.deck}: {command}"
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(header + "\n" + "\n".join(lines) + "\n")
    print(f"scan: {len(devices)} devices, {len(lines) // 2} pairs into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
