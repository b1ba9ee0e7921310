"""Balance of a block's routed clock nets"""

import sys
from dataclasses import dataclass
from pathlib import Path

from damask import spef
from damask.spef import SpefError

# Rule 1 of the mid rail: each PMOS line within 8% of its NMOS partner
MARGIN = 0.08

# The PMOS line that falls to HVDD while its partner rises to it: on CLK rising
# CKPB gives and CKN takes, on CLK falling CKP gives and CKNB takes
PAIRS = (("ckpb", "ckn"), ("ckp", "cknb"))

HEADER = ["net", "pins_fF", "wire_fF", "total_fF"]

DRIVER = "damask_hsdrv_1"
LINES = ("CKN", "CKNB", "CKP", "CKPB")

# Signed swing of the net on each driver pin on CLK rising, in VDD/2; every
# other net is quiet. CLK falling negates them all, so the weights hold on both edges
SWINGS = {"CKN": 1, "CKNB": -1, "CKP": 1, "CKPB": -1, "CLK": 2}

# The report and the SPEF each round a net's wire to their own digits
ROUNDING = 0.002


class ClockNetError(ValueError):
    pass


@dataclass
class Row:
    pins: float
    wire: float
    total: float


@dataclass
class Line:
    """A clock line's switched capacitance in fF and its parts"""
    pin: str
    net: str
    pins: float
    ground: float
    coupling: float
    weighted: float

    @property
    def switched(self):
        return self.pins + self.ground + self.weighted


def read_report(path):
    """Pin, wire and total capacitance of each net in fF, from the block flow's net report"""
    path = Path(path)
    if not path.is_file():
        raise ClockNetError(f"{path}: no net report; run make block")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER:
        raise ClockNetError(f"{path}: the first line is not the report's header")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            name, pins, wire, total = fields[0], *map(float, fields[1:])
        except ValueError:
            raise ClockNetError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
        if len(fields) != 4 or name in rows or abs(pins + wire - total) > ROUNDING:
            raise ClockNetError(f"{path}, line {number}: cannot read {line.strip()!r}")
        rows[name] = Row(pins, wire, total)
    return rows


def driver_nets(parasitics):
    """The net on each of the driver's clock pins, found by the driver instance's pins"""
    drivers = sorted(instance for instance, cell in parasitics.cells.items() if cell == DRIVER)
    if len(drivers) != 1:
        raise ClockNetError(f"{parasitics.design} has {len(drivers)} instances of {DRIVER}, "
                            f"one expected{': ' + ', '.join(drivers) if drivers else ''}")
    nets = {}
    for pin in SWINGS:
        node = f"{drivers[0]}:{pin}"
        found = [net.name for net in parasitics.nets.values() if node in net.pins]
        if len(found) != 1:
            raise ClockNetError(f"{parasitics.design}: the driver's pin {pin} is on "
                                f"{len(found) or 'no'} net{'s' if len(found) > 1 else ''}")
        nets[pin] = found[0]
    shared = [pin for pin in SWINGS if list(nets.values()).count(nets[pin]) > 1]
    if shared:
        raise ClockNetError(f"{parasitics.design}: the driver's pins {', '.join(shared)} share a net")
    return nets


def switched_lines(report, parasitics):
    """Each clock line's switched capacitance, keyed by the lower-case driver pin"""
    nets = driver_nets(parasitics)
    swing_of = {net: SWINGS[pin] for pin, net in nets.items()}
    lines = {}
    for pin in LINES:
        name = nets[pin]
        net = parasitics.nets[name]
        if name not in report:
            raise ClockNetError(f"the net report has no net {name}, on the driver's pin {pin}")
        row = report[name]

        # Match the report's wire to the SPEF
        if abs(net.total * 1e15 - row.wire) > ROUNDING:
            raise ClockNetError(f"net {name} has {net.total * 1e15:.4f} fF in the SPEF but {row.wire:.3f} fF "
                                f"of wire in the net report; the two files are not of one run")

        # Add the ground capacitance
        ground = 0.0
        for node, value in net.ground.items():
            if parasitics.net_of(node) != name:
                raise ClockNetError(f"net {name} lists a ground capacitance on {node}, "
                                    f"a node of net {parasitics.net_of(node)}")
            ground += value * 1e15

        # Weight each coupling by the two nets' relative swing
        coupling = weighted = 0.0
        for a, b, value in net.coupling:
            ends = [parasitics.net_of(a), parasitics.net_of(b)]
            if name not in ends:
                raise ClockNetError(f"net {name} lists a coupling between {a} and {b}, "
                                    f"nodes of nets {ends[0]} and {ends[1]}")
            ends.remove(name)
            weight = 1 - swing_of.get(ends[0], 0) / SWINGS[pin]
            coupling += value * 1e15
            weighted += weight * value * 1e15
        lines[pin.lower()] = Line(pin, name, row.pins, ground, coupling, weighted)
    return lines


def read(report_path, spef_path):
    """The clock lines of a block from its net report and its SPEF"""
    report = read_report(report_path)
    try:
        return switched_lines(report, spef.read(spef_path))
    except SpefError as error:
        raise ClockNetError(str(error)) from None


def check(lines, pairs=PAIRS, margin=MARGIN):
    """Each pair's PMOS to NMOS ratio of switched capacitance; refuses a pair outside the margin"""
    ratios = []
    for pmos, nmos in pairs:
        missing = [line for line in (pmos, nmos) if line not in lines]
        if missing:
            raise ClockNetError(f"no clock line {', '.join(missing)}")
        given, taken = lines[pmos].switched, lines[nmos].switched
        if taken <= 0:
            raise ClockNetError(f"line {nmos} switches {taken:.3f} fF, no charge to compare")
        ratio = given / taken
        if abs(ratio - 1) > margin:
            raise ClockNetError(f"{pmos} switches {given:.3f} fF against {taken:.3f} fF on {nmos}, "
                                f"a ratio of {ratio:.4f}, outside 1 +- {margin}")
        ratios.append((pmos, nmos, ratio))
    return ratios


def describe(line):
    return (f"{line.pin.lower()} (net {line.net}) switches {line.switched:.3f} fF: pins {line.pins:.3f}, "
            f"ground {line.ground:.3f}, coupling {line.coupling:.3f} weighted to {line.weighted:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("clocknets: give the block's net_capacitance.txt and its SPEF", file=sys.stderr)
        return 2
    try:
        lines = read(*argv)
        ratios = check(lines)
    except ClockNetError as error:
        print(f"clocknets: {error}", file=sys.stderr)
        return 1
    for line in lines.values():
        print(f"clocknets: {describe(line)}")
    for pmos, nmos, ratio in ratios:
        print(f"clocknets: {pmos} {lines[pmos].switched:.3f} fF against {nmos} {lines[nmos].switched:.3f} fF, "
              f"ratio {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
