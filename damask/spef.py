"""SPEF reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}

# A net's capacitances, summed, must give the total of its D_NET line to
# within this share; OpenRCX rounds each figure to six digits
TOTAL_TOLERANCE = 1e-4

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SpefError(ValueError):
    pass


@dataclass
class Net:
    """One D_NET, with node names resolved and values in farad and ohm"""
    name: str
    total: float
    pins: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    ground: dict = field(default_factory=dict)
    coupling: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def capacitance(self):
        return sum(self.ground.values()) + sum(value for _, _, value in self.coupling)


@dataclass
class Parasitics:
    design: str
    nets: dict
    cells: dict

    def net_of(self, node):
        """The net that a resolved node belongs to"""
        if ":" in node:
            owner, _ = node.rsplit(":", 1)
            if owner in self.nets:
                return owner
        for net in self.nets.values():
            if node in net.pins or node in net.ports:
                return net.name
        raise SpefError(f"node {node} belongs to no net of {self.design}")


def _number(text, where):
    if not NUMBER.fullmatch(text):
        raise SpefError(f"{where}: '{text}' is not a number")
    return float(text)


def _unit(header, key, units, where):
    match = re.search(rf"^\*{key}\s+(\S+)\s+(\S+)\s*$", header, re.M)
    if not match or match.group(2).upper() not in units:
        raise SpefError(f"{where}: no {key} line in a unit it knows")
    return _number(match.group(1), where) * units[match.group(2).upper()]


class _Names:
    def __init__(self, table):
        self.table = table

    def name(self, text, where):
        if not text.startswith("*"):
            return text
        if text[1:] not in self.table:
            raise SpefError(f"{where}: {text} is not in the name map")
        return self.table[text[1:]]

    def node(self, text, where):
        """A node as NAME or NAME:PIN, with map indices replaced"""
        if ":" in text:
            owner, pin = text.rsplit(":", 1)
            return f"{self.name(owner, where)}:{pin}"
        return self.name(text, where)


def read(path):
    """Every D_NET of a SPEF file"""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no SPEF file")
    text = path.read_text()
    first = text.find("*D_NET")
    if first < 0:
        raise SpefError(f"{path}: no D_NET section")
    header = text[:first]
    design = re.search(r'^\*DESIGN\s+"([^"]+)"', header, re.M)
    if not design:
        raise SpefError(f"{path}: no DESIGN line")
    farad = _unit(header, "C_UNIT", CAPACITANCE_UNITS, path)
    ohm = _unit(header, "R_UNIT", RESISTANCE_UNITS, path)

    # Read the name map
    table = {}
    mapped = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.M | re.S)
    for number, line in enumerate((mapped.group(1) if mapped else "").splitlines()):
        if not line.strip():
            continue
        match = re.fullmatch(r"\*(\d+)\s+(\S+)", line.strip())
        if not match:
            raise SpefError(f"{path}: cannot read name map line '{line.strip()}'")
        if match.group(1) in table:
            raise SpefError(f"{path}: name map index *{match.group(1)} appears twice")
        table[match.group(1)] = match.group(2)
    names = _Names(table)

    nets, cells, owners = {}, {}, {}
    for block in re.split(r"^(?=\*D_NET\b)", text[first:], flags=re.M):
        if not block.strip():
            continue
        net = _read_net(block, names, farad, ohm, cells, path)
        if net.name in nets:
            raise SpefError(f"{path}: net {net.name} appears twice")
        for pin in net.pins:
            if pin in owners:
                raise SpefError(f"{path}: pin {pin} is on nets {owners[pin]} and {net.name}")
            owners[pin] = net.name
        nets[net.name] = net
    return Parasitics(design.group(1), nets, cells)


def _name_cell(cells, instance, words, where):
    if len(words) != 1:
        raise SpefError(f"{where}: the *D of {instance} names no single cell")
    if cells.setdefault(instance, words[0]) != words[0]:
        raise SpefError(f"{where}: {instance} is named both {cells[instance]} and {words[0]}")


def _read_net(block, names, farad, ohm, cells, path):
    lines = [line.strip() for line in block.splitlines() if line.strip()]
    words = lines[0].split()
    where = f"{path}, {lines[0]}"
    if len(words) != 3:
        raise SpefError(f"{where}: cannot read the D_NET line")
    net = Net(names.name(words[1], where), _number(words[2], where) * farad)
    if lines[-1] != "*END":
        raise SpefError(f"{where}: the net has no *END")
    section = None
    for line in lines[1:-1]:
        if line in ("*CONN", "*CAP", "*RES"):
            section = line
            continue
        fields = line.split()
        if section == "*CONN" and fields[0] == "*I" and len(fields) >= 3:
            node = names.node(fields[1], where)
            net.pins[node] = fields[2]
            if "*D" in fields:
                _name_cell(cells, node.rsplit(":", 1)[0], fields[fields.index("*D") + 1:], where)
        elif section == "*CONN" and fields[0] == "*P" and len(fields) >= 3:
            net.ports.append(names.node(fields[1], where))
        elif section == "*CAP" and len(fields) == 3:
            net.ground[names.node(fields[1], where)] = _number(fields[2], where) * farad
        elif section == "*CAP" and len(fields) == 4:
            net.coupling.append((names.node(fields[1], where), names.node(fields[2], where),
                                 _number(fields[3], where) * farad))
        elif section == "*RES" and len(fields) == 4:
            net.resistors.append((names.node(fields[1], where), names.node(fields[2], where),
                                  _number(fields[3], where) * ohm))
        else:
            raise SpefError(f"{where}: cannot read '{line}'")
    if abs(net.capacitance() - net.total) > TOTAL_TOLERANCE * max(net.total, 1e-18) + 1e-21:
        raise SpefError(f"{where}: its capacitances add up to {net.capacitance() * 1e15:.6f} fF, "
                        f"not the {net.total * 1e15:.6f} fF it states")
    return net
