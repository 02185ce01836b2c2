"""Flatten a hand-written SPICE netlist into its MOS devices with hierarchical node names."""

import dataclasses
import re
from pathlib import Path

GROUND = {"0", "gnd"}
MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+$")


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def polarity(self):
        return MOS.match(self.model)[1]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s+(\$\s|;).*$", "", raw.rstrip())
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(paths):
    """Subcircuits by lower-case name, and the top-level instance lines, of all files in order."""
    subcircuits, top, inside = {}, [], None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"no netlist at {path}")
        text = path.read_text(errors="replace")
        text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                if inside is not None or len(words) < 2:
                    raise NetlistError(f"{path}: bad .subckt line {line!r}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                inside = Subcircuit(words[1], ports, [])
            elif words[0] == ".ends":
                if inside is None:
                    raise NetlistError(f"{path}: .ends outside a subcircuit")
                subcircuits.setdefault(inside.name, inside)
                inside = None
            elif inside is not None:
                inside.lines.append(line.lower())
            elif words[0].startswith("x"):
                top.append(line.lower())
        if inside is not None:
            raise NetlistError(f"{path}: .subckt {inside.name} has no .ends")
    return subcircuits, top


def _instance(line):
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"instance with no model: {line!r}")
    return words[0], words[1:-1], words[-1]


def _node(node, mapping, prefix):
    if node in GROUND:
        return "0"
    return mapping.get(node, f"{prefix}{node}")


def flatten(subcircuits, top_lines, ground=()):
    """Every MOS under the top-level instances, with nodes as ngspice names them (xdut.xoutput.trk)."""
    devices = []

    def walk(line, mapping, prefix):
        name, nodes, model = _instance(line)
        nodes = [_node(node, mapping, prefix) for node in nodes]
        path = prefix + name
        if MOS.match(model):
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a MOS needs four nodes, has {len(nodes)}")
            devices.append(Device(path, model, *nodes))
        elif model in subcircuits:
            cell = subcircuits[model]
            if len(nodes) != len(cell.ports):
                raise NetlistError(f"{path}: {model} has {len(cell.ports)} ports, given {len(nodes)}")
            inner = dict(zip(cell.ports, nodes))
            for element in cell.lines:
                if element.startswith("x"):
                    walk(element, inner, path + ".")
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{path}: no subcircuit {model}")

    for line in top_lines:
        walk(line, {node: "0" for node in ground}, "")
    if not devices:
        raise NetlistError("the netlist holds no MOS device")
    return devices
