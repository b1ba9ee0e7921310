"""Schematic reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int = 1
    m: int = 1

    @property
    def polarity(self):
        return MODELS[self.model]


@dataclass
class Schematic:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def _length_um(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([unpm]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read length '{text}'")
    value = float(match.group(1))
    unit = match.group(2)
    # bare numbers in SPICE are metres
    return round(value * 1e6 if unit == "" else value * SCALE[unit], 4)


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def parse(text, source="schematic"):
    """Read one .subckt of thick-oxide devices"""
    schematic = None
    ended = False
    for number, line in _logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if schematic is not None:
                raise NetlistError(f"{where}: a second .subckt; one cell a file")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [w for w in words[2:] if "=" not in w]
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is named twice")
            schematic = Schematic(words[1], ports)
        elif keyword == ".ends":
            if schematic is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            ended = True
        elif keyword.startswith("x"):
            if schematic is None or ended:
                raise NetlistError(f"{where}: device outside the .subckt")
            _add_device(schematic, words, where)
        elif keyword.startswith("."):
            raise NetlistError(f"{where}: unexpected control line '{words[0]}'")
        else:
            raise NetlistError(f"{where}: cannot read '{line}'; only X devices of {', '.join(MODELS)}")
    if schematic is None:
        raise NetlistError(f"{source}: no .subckt")
    if not ended:
        raise NetlistError(f"{source}: .subckt {schematic.name} has no .ends (truncated?)")
    return schematic


def _add_device(schematic, words, where):
    name = words[0]
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if len(positional) != 5:
        raise NetlistError(f"{where}: {name} needs four nets and a model, found {len(positional)} words")
    drain, gate, source, bulk, model = positional
    if model not in MODELS:
        raise NetlistError(f"{where}: {name} uses model '{model}'; only {', '.join(MODELS)} are allowed")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}=")
    try:
        ng = int(params.get("ng", "1"))
        m = int(params.get("m", "1"))
    except ValueError:
        raise NetlistError(f"{where}: {name} has a garbled ng= or m=") from None
    if ng < 1 or m != 1:
        raise NetlistError(f"{where}: {name} needs ng >= 1 and m = 1")
    if name in schematic.devices:
        raise NetlistError(f"{where}: device {name} is named twice")
    schematic.devices[name] = Device(name, model, drain, gate, source, bulk,
                                     _length_um(params["w"], where), _length_um(params["l"], where), ng, m)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such schematic")
    return parse(path.read_text(), str(path))
