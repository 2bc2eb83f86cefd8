"""Flat device list of a bench deck and the project's cells."""

import re
from dataclasses import dataclass
from pathlib import Path

KIT_MOS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__special_pfet_01v8_hvt": "p",
}
KIT_DIODES = (
    "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "sky130_fd_pr__model__parasitic__diode_ps2dn",
    "sky130_fd_pr__diode_pw2nd_05v5",
)
KIT_PASSIVE = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_generic_po")
CELL_FOLDERS = ("cells", "array")


class NetlistError(ValueError):
    """A deck or cell that can't be read."""


@dataclass
class Device:
    path: str
    model: str
    nodes: tuple


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def read_subckts(text, subckts):
    """Add every .subckt of a file to the dictionary, name to (ports, body)."""
    current = None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"nested .subckt at {line!r}")
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"nameless .subckt: {line!r}")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1].lower(), [p.lower() for p in ports], [])
        elif low.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subckt {current[0]} has no .ends")
    return subckts


def split_instance(line):
    """Nodes and subcircuit name of an X line."""
    words = [w for w in re.split(r"\s+", line.strip()) if w]
    plain = [i for i, w in enumerate(words) if "=" not in w]
    if len(plain) < 2:
        raise NetlistError(f"instance without a subcircuit: {line!r}")
    last = plain[-1]
    return words[0].lower(), [w.lower() for w in words[1:last]], words[last].lower()


def top_lines(text, root):
    """Top-level element lines of a deck, its .include files inlined."""
    lines = []
    in_control = False
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if low.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip('"')
            target = target.replace("$ROOT/", "")
            path = Path(root) / target
            if not path.is_file():
                raise NetlistError(f"included file {target} is missing")
            lines.extend(top_lines(path.read_text(), root))
            continue
        lines.append(line)
    return lines


def project_subckts(root):
    """Every subcircuit of the project's cell folders."""
    subckts = {}
    for folder in CELL_FOLDERS:
        for path in sorted((Path(root) / folder).glob("*.sp")):
            read_subckts(path.read_text(), subckts)
    return subckts


def flatten(deck, root=".", libraries=()):
    """Kit devices of a deck with ngspice's hierarchical node names.

    libraries are SPICE files of cells that the project's folders lack, such as the kit's
    standard cells as signoff extracts them.
    """
    deck_text = Path(deck).read_text()
    subckts = {}
    for path in libraries:
        if not Path(path).is_file():
            raise NetlistError(f"cell library {path} is missing")
        read_subckts(Path(path).read_text(), subckts)
    subckts.update(project_subckts(root))
    lines = top_lines(deck_text, root)
    inline = {}
    body = []
    current = None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            current = [line]
        elif low.startswith(".ends") and current is not None:
            current.append(line)
            read_subckts("\n".join(current), inline)
            current = None
        elif current is not None:
            current.append(line)
        else:
            body.append(line)
    subckts.update(inline)

    devices = []
    _expand(body, "", {}, subckts, devices, depth=0)
    if not devices:
        raise NetlistError(f"{deck} has no kit devices")
    return devices


def _node(name, prefix, mapping):
    if name == "0" or name == "gnd":
        return "0"
    if name in mapping:
        return mapping[name]
    return prefix + name


def _expand(lines, prefix, mapping, subckts, devices, depth):
    if depth > 20:
        raise NetlistError("subcircuits nest deeper than 20 levels")
    for line in lines:
        if not line[0] in "xX":
            continue
        name, nodes, model = split_instance(line)
        nodes = [_node(n, prefix, mapping) for n in nodes]
        path = prefix + name
        if model in KIT_MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a MOS needs four nodes")
            devices.append(Device(path, model, tuple(nodes)))
        elif model in KIT_DIODES:
            if len(nodes) != 2:
                raise NetlistError(f"{path}: a diode needs two nodes")
            devices.append(Device(path, model, tuple(nodes)))
        elif model in KIT_PASSIVE:
            continue
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise NetlistError(
                    f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            inner = dict(zip(ports, nodes))
            _expand(body, path + ".", inner, subckts, devices, depth + 1)
        else:
            raise NetlistError(f"{path}: unknown subcircuit {model}")
