"""Gate netlist of the control logic as a SPICE subcircuit of kit cells."""

import argparse
import hashlib
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
MODULE = "wwb_ctrl"
PORTS = ["CLK", "EN", "REF_OK", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "PUMP_REQ",
         "BOOST", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "DEEPEN", "READY", "VDD", "VSS"]
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}

# Output pins of the library's cells; any other pin left open is a floating gate.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM", "Z"}

# Wire load: 0.1 fF/um of metal 1 or 2, about 5 um for every pin on a net plus 5 um to reach
# the net's first branch. The logic is a block of about 40 um square, so a net stays local,
# and the cells' own wiring comes with their extracted layout.
WIRE_FIXED_FF = 0.5
WIRE_PER_PIN_FF = 0.5

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|\S")
SIZED = re.compile(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_]+)")


class GateError(ValueError):
    """A gate netlist or kit cell that can't be converted."""


@dataclass
class KitCell:
    name: str
    ports: list
    has_devices: bool


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list
    vectors: dict
    directions: dict
    instances: list
    aliases: list


def read_kit(path):
    """Every subcircuit of the kit's SPICE, with its ports and whether it holds devices."""
    cells = {}
    current = None
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            current = KitCell(words[1], [w for w in words[2:] if "=" not in w], False)
        elif low.startswith(".ends"):
            if current is None:
                raise GateError(f"{path}: .ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is not None and line[0] in "xXmMrRcCdD":
            current.has_devices = True
    if not cells:
        raise GateError(f"{path} holds no subcircuits")
    return cells


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GateError("PDK_ROOT is not set")
    path = Path(root) / KIT_SPICE
    if not path.is_file():
        raise GateError(f"{path} is missing")
    return path


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(statement):
    """Tokens of one statement; an escaped name keeps its backslash and loses its space."""
    found = TOKEN.findall(statement)
    if "".join(found) != re.sub(r"\s+", "", statement):
        raise GateError(f"unreadable statement: {statement.strip()[:80]!r}")
    return found


def bit_name(name, index=None):
    return name if index is None else f"{name}[{index}]"


class Reader:
    """Cursor over a statement's tokens."""

    def __init__(self, words, statement):
        self.words = words
        self.position = 0
        self.statement = statement

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None or (expected is not None and word != expected):
            raise GateError(f"expected {expected or 'more'} in {self.statement.strip()[:80]!r}")
        self.position += 1
        return word

    def done(self):
        return self.position >= len(self.words)


def read_range(reader):
    """(msb, lsb) of an optional [m:l], or None."""
    if reader.peek() != "[":
        return None
    reader.take("[")
    msb = int(reader.take())
    if reader.peek() == ":":
        reader.take(":")
        lsb = int(reader.take())
    else:
        lsb = msb
    reader.take("]")
    return msb, lsb


def indices(bounds):
    msb, lsb = bounds
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def constant_bits(word):
    """Bits of a sized constant, most significant first, as '0' or '1'."""
    match = SIZED.fullmatch(word)
    if not match:
        raise GateError(f"unreadable constant {word!r}")
    width, base, digits = match.groups()
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise GateError(f"constant {word!r} has unknown bits")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base.lower()])
    width = int(width) if width else 32
    return [str((value >> bit) & 1) for bit in reversed(range(width))]


def expression(reader, vectors):
    """Bits of a net expression, most significant first; a constant bit is '0' or '1'."""
    word = reader.take()
    if word == "{":
        bits = expression(reader, vectors)
        while reader.peek() == ",":
            reader.take(",")
            bits += expression(reader, vectors)
        reader.take("}")
        return bits
    if "'" in word:
        return constant_bits(word)
    if word in "()[];,.:=":
        raise GateError(f"unexpected {word!r} in {reader.statement.strip()[:80]!r}")
    bounds = read_range(reader)
    if bounds is not None:
        return [bit_name(word, i) for i in indices(bounds)]
    if word in vectors and vectors[word] is not None:
        return [bit_name(word, i) for i in indices(vectors[word])]
    return [word]


def parse_verilog(text, module=MODULE):
    """The named module of a flat gate netlist."""
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if not match:
        raise GateError(f"no module {module}")
    statements = match.group(1).split(";")
    header = statements.pop(0)
    ports = [p.strip() for p in header.strip().strip("()").split(",") if p.strip()]
    ports = [p for p in ports if p.lstrip("\\") not in POWER and p.lstrip("\\") not in ("VDD", "VSS")]
    vectors, directions, instances, aliases = {}, {}, [], []
    for statement in statements:
        if not statement.strip():
            continue
        words = tokens(statement)
        reader = Reader(words, statement)
        keyword = words[0]
        if keyword in ("input", "output", "inout", "wire", "supply0", "supply1"):
            reader.take()
            bounds = read_range(reader)
            while True:
                name = reader.take()
                if not (name.startswith("\\") or re.fullmatch(r"[A-Za-z_][\w$]*", name)):
                    raise GateError(f"unreadable declaration: {statement.strip()[:80]!r}")
                if keyword in ("supply0", "supply1"):
                    aliases.append(([name], [keyword[-1]]))
                vectors.setdefault(name, bounds)
                if keyword in ("input", "output", "inout"):
                    directions[name] = keyword
                if reader.done():
                    break
                reader.take(",")
        elif keyword == "assign":
            reader.take()
            left = expression(reader, vectors)
            reader.take("=")
            right = expression(reader, vectors)
            if not reader.done() or len(left) != len(right):
                raise GateError(f"unreadable assign: {statement.strip()[:80]!r}")
            aliases.append((left, right))
        elif keyword.startswith(CELL_PREFIX) or (len(words) > 2 and words[2] == "("):
            instances.append(read_instance(reader, vectors))
        else:
            raise GateError(f"unreadable statement: {statement.strip()[:80]!r}")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise GateError(f"ports without direction: {', '.join(missing)}")
    return Module(module, ports, vectors, directions, instances, aliases)


def read_instance(reader, vectors):
    cell = reader.take()
    name = reader.take()
    instance = Instance(cell, name)
    reader.take("(")
    while reader.peek() != ")":
        if reader.peek() == ",":
            reader.take(",")
            continue
        reader.take(".")
        pin = reader.take()
        reader.take("(")
        bits = []
        if reader.peek() != ")":
            bits = expression(reader, vectors)
        reader.take(")")
        if len(bits) > 1:
            raise GateError(f"{name}: pin {pin} takes {len(bits)} bits")
        if pin in instance.pins:
            raise GateError(f"{name}: pin {pin} connected twice")
        instance.pins[pin] = bits[0] if bits else None
    reader.take(")")
    if not reader.done():
        raise GateError(f"{name}: text after its pin list")
    return instance


class Nets:
    """Union of net names joined by assign statements; a supply or port names its group."""

    def __init__(self, ports):
        self.parent = {}
        self.rank = {name: 1 for name in ports}
        self.rank.update(VDD=0, VSS=0)

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if a in self.rank and b in self.rank:
            raise GateError(f"{a} and {b} are assigned to each other; a port needs a tie cell")
        if b in self.rank:
            a, b = b, a
        self.parent[b] = a


def port_bits(module):
    """SPICE port name of each port bit, TRIM4 for trim[4]."""
    names = {}
    for port in module.ports:
        bounds = module.vectors.get(port)
        if bounds is None:
            names[port] = port.upper()
        else:
            for i in indices(bounds):
                names[bit_name(port, i)] = f"{port.upper()}{i}"
    return names


def spice_name(name):
    """A node or instance name that ngspice reads: escapes and brackets become underscores."""
    plain = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return plain if re.match(r"[A-Za-z_]", plain) else "n" + plain


@dataclass
class Conversion:
    lines: list
    used: dict
    dropped: dict


def convert(module, kit):
    """Subcircuit lines, kit cells used and their counts, and dropped cells and their counts."""
    ports = port_bits(module)
    expected = {p for p in PORTS if p not in ("VDD", "VSS")}
    if set(ports.values()) != expected:
        raise GateError(f"ports {sorted(ports.values())} differ from {sorted(expected)}")

    # join assigned nets, ports and constants first so that they name their group
    nets = Nets(ports.values())
    for bit, spice in ports.items():
        nets.join(spice, bit)
    for value, spice in CONSTANTS.items():
        nets.join(spice, value)
    for left, right in module.aliases:
        for a, b in zip(left, right):
            nets.join(a, b)

    names = {}
    taken = {p.lower() for p in PORTS}

    def node(net):
        root = nets.find(net)
        if root in PORTS:
            return root
        if root not in names:
            base = spice_name(root)
            candidate, count = base, 1
            while candidate.lower() in taken:
                count += 1
                candidate = f"{base}_{count}"
            taken.add(candidate.lower())
            names[root] = candidate
        return names[root]

    lines, used, dropped = [], {}, {}
    pin_count = {}
    open_nets = set()
    instance_names = set()
    for instance in module.instances:
        cell = kit.get(instance.cell)
        if cell is None:
            raise GateError(f"{instance.name}: the kit has no cell {instance.cell}")
        unknown = [pin for pin in instance.pins if pin not in cell.ports]
        if unknown:
            raise GateError(f"{instance.name}: {instance.cell} has no pin {', '.join(unknown)}")
        if not cell.has_devices:
            dropped[cell.name] = dropped.get(cell.name, 0) + 1
            continue
        used[cell.name] = used.get(cell.name, 0) + 1
        label = "X" + spice_name(instance.name)
        while label.lower() in instance_names:
            label += "_"
        instance_names.add(label.lower())
        nodes = []
        for pin in cell.ports:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            net = instance.pins.get(pin)
            if net is None:
                if pin not in OUTPUT_PINS:
                    raise GateError(f"{instance.name}: input {pin} of {cell.name} is open")
                net = f"{instance.name}_{pin}_open"
                open_nets.add(node(net))
            spice = node(net)
            nodes.append(spice)
            if spice not in ("VDD", "VSS") and spice not in open_nets:
                pin_count[spice] = pin_count.get(spice, 0) + 1
        lines.append(f"{label} {' '.join(nodes)} {cell.name}")
    if not used:
        raise GateError(f"{module.name} has no cell with devices")

    unused = [spice for spice in PORTS[:-2] if spice not in pin_count]
    if unused:
        raise GateError(f"ports on no cell: {', '.join(unused)}")

    # estimated wire loads, ports counted as one pin each
    for spice in PORTS[:-2]:
        pin_count[spice] = pin_count.get(spice, 0) + 1
    loads = []
    for spice in sorted(pin_count, key=lambda n: (n not in PORTS, n.lower())):
        farad = WIRE_FIXED_FF + WIRE_PER_PIN_FF * pin_count[spice]
        loads.append(f"CW{spice} {spice} VSS {farad:g}f")
    return Conversion(lines + ["", "* estimated wire loads"] + loads, used, dropped)


def render(conversion, source, first_line):
    """The subcircuit's text. It names its source but not where it is written, so that
    the committed copy and one built beside it for comparison are the same file."""
    digest = hashlib.sha256(Path(source).read_bytes()).hexdigest()[:16]
    head = [
        "* wwb_ctrl: control logic on the kit's standard cells",
        f"* generated by wwb/gates.py from {source} (make ctrl-netlist); do not edit",
        f"* netlist sha256 {digest}" + (f", its first line: {first_line}" if first_line else ""),
        "",
        f".subckt {MODULE} {' '.join(PORTS)}",
    ]
    return "\n".join(head + conversion.lines + [f".ends {MODULE}", ""])


def first_comment(text):
    """First line of the netlist when it is a comment, such as the writer's name."""
    line = text.lstrip().splitlines()[0].strip() if text.strip() else ""
    if line.startswith("/*") and line.endswith("*/"):
        return line[2:-2].strip()
    if line.startswith("//"):
        return line[2:].strip()
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog of wwb_ctrl")
    parser.add_argument("--out", required=True, help="SPICE subcircuit to write")
    parser.add_argument("--kit", help="kit SPICE of the cells (default: from PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        source = Path(args.netlist)
        if not source.is_file():
            raise GateError(f"{source} is missing")
        kit = read_kit(args.kit or kit_spice_path())
        text = source.read_text()
        module = parse_verilog(text)
        conversion = convert(module, kit)
    except (GateError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(conversion, args.netlist, first_comment(text)))
    for cell, count in sorted(conversion.dropped.items()):
        print(f"gates: dropped {count} {cell}, a cell without devices")
    total = sum(conversion.used.values())
    print(f"gates: {total} instances of {len(conversion.used)} kit cells into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
