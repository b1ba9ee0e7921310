"""Switched charge of the clock lines with HVDD held"""

import re
import sys
from dataclasses import dataclass

from damask import post

# Levels of the unloaded driver that gives the driver's own lines, in shares
# of VDD; each case holds it at one of them
LOW, HIGH = 0.45, 0.55
CASES = (0, 1, 2)
CYCLES = (1, 2)
EDGES = ("rise", "fall")
KEYS = ("case", "cycle", "edge", "vdd", "pmos", "nmos", "net", "own", "level")

# The PMOS line's charge read at its pin, with the driver's own, must agree
# with the whole charge that the held rail gives within this share. On the
# clean cells the two came within 3.9%, the driver's crowbar current moving
# with the load.
AGREEMENT = 0.10

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ChargeError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """One edge of the held run, averaged over the cycles read: charges in C, VDD in V; low and high are
    the unloaded driver's net charge at its two levels"""
    vdd: float
    pmos: float
    nmos: float
    net: float
    low: float
    high: float


@dataclass(frozen=True)
class Pair:
    """Whole charge that a PMOS line gives and its NMOS partner takes on one edge, in C"""
    pmos: float
    nmos: float
    own_pmos: float
    own_nmos: float

    @property
    def ratio(self):
        return self.pmos / self.nmos


def read_log(text):
    """Each case's edges, averaged over the cycles, from the lines the bench echoed"""
    found = {}
    for line in text.splitlines():
        if not line.startswith("charge "):
            continue
        pairs = re.findall(r"(\w+)=(\S+)", line)
        fields = dict(pairs)
        if len(pairs) != len(fields) or set(fields) != set(KEYS):
            raise ChargeError(f"charge line has {sorted(fields)}, not {sorted(KEYS)}: {line.strip()}")
        for key in KEYS[3:]:
            if not re.fullmatch(NUMBER, fields[key]):
                raise ChargeError(f"{key}={fields[key]} is not a number: {line.strip()}")
        if float(fields["vdd"]) <= 0:
            raise ChargeError(f"vdd={fields['vdd']} is no supply: {line.strip()}")
        key = (fields["case"], fields["cycle"], fields["edge"])
        if key in found:
            raise ChargeError(f"case {key[0]}, cycle {key[1]}, {key[2]} appears twice")
        found[key] = {name: float(fields[name]) for name in KEYS[3:]}

    # Average each case's edges over the cycles
    runs = {}
    for case in CASES:
        for edge in EDGES:
            for cycle in CYCLES:
                if (str(case), str(cycle), edge) not in found:
                    raise ChargeError(f"the log has no charge for case {case}, cycle {cycle}, {edge}")
                runs.setdefault((case, edge), []).append(found.pop((str(case), str(cycle), edge)))
    if found:
        raise ChargeError(f"the log has charges of unknown cases or edges: {sorted(found)}")

    # Average the unloaded driver's charge over the cases at each level
    own = {}
    for (case, edge), group in runs.items():
        for run in group:
            level = next((name for name, value in (("low", LOW), ("high", HIGH))
                          if abs(run["level"] - value) < 1e-6), None)
            if level is None:
                raise ChargeError(f"case {case}, {edge}: the unloaded driver was held at {run['level']} VDD, "
                                  f"not {LOW} or {HIGH}")
            own.setdefault((edge, level), []).append(run["own"])
    for edge in EDGES:
        for level in ("low", "high"):
            if (edge, level) not in own:
                raise ChargeError(f"no case held the unloaded driver at the {level} level")

    def mean(values):
        return sum(values) / len(values)

    return {(case, edge): Edge(mean([run["vdd"] for run in group]), mean([run["pmos"] for run in group]),
                               mean([run["nmos"] for run in group]), mean([run["net"] for run in group]),
                               mean(own[edge, "low"]), mean(own[edge, "high"]))
            for (case, edge), group in runs.items()}


def pair(edge):
    """The whole charges of an edge's two lines

    The zero-volt sources read only the charge beyond the driver's outputs, so
    the driver's own part comes from the unloaded driver, whose net charge is
    C_P (VDD - V) - C_N V at each held level V. The PMOS line's whole charge
    is the NMOS line's plus the net charge given to the held rail, so that every
    charge on HVDD, the driver's crowbar current included, counts.
    """
    low, high = LOW * edge.vdd, HIGH * edge.vdd
    own_total = (edge.low - edge.high) / (high - low)
    own_pmos = (edge.low + own_total * low) / edge.vdd
    own_nmos = own_total - own_pmos
    if own_pmos <= 0 or own_nmos <= 0:
        raise ChargeError(f"the driver's own line capacitance comes out at {own_pmos:.3g} F (PMOS) and "
                          f"{own_nmos:.3g} F (NMOS); both must be positive")
    if edge.nmos <= 0:
        raise ChargeError(f"the NMOS line took {edge.nmos:.3g} C through its pin, no charge")
    nmos = edge.nmos + own_nmos * edge.vdd / 2
    pmos = nmos + edge.net
    if pmos <= 0:
        raise ChargeError(f"the PMOS line's whole charge comes out at {pmos:.3g} C")
    at_pin = edge.pmos + own_pmos * edge.vdd / 2
    if abs(at_pin / pmos - 1) > AGREEMENT:
        raise ChargeError(f"the PMOS line gave {at_pin:.4g} C at its pin with the driver's own, against "
                          f"{pmos:.4g} C from the held rail, more than {AGREEMENT:.0%} apart")
    return Pair(pmos, nmos, own_pmos * edge.vdd / 2, own_nmos * edge.vdd / 2)


def report(text):
    """Figure lines of a charge bench from its log"""
    edges = read_log(text)
    lines = []
    for case in CASES:
        rise, fall = pair(edges[case, "rise"]), pair(edges[case, "fall"])
        given, taken = rise.pmos + fall.pmos, rise.nmos + fall.nmos
        lines += [
            f"case{case}_ckpb_charge_fc = {rise.pmos * 1e15:.3f}",
            f"case{case}_ckn_charge_fc = {rise.nmos * 1e15:.3f}",
            f"case{case}_ckp_charge_fc = {fall.pmos * 1e15:.3f}",
            f"case{case}_cknb_charge_fc = {fall.nmos * 1e15:.3f}",
            f"ckpb_ckn_ratio = {rise.ratio:.4f}",
            f"ckp_cknb_ratio = {fall.ratio:.4f}",
            f"predicted_ratio = {given / (given + taken):.4f}",
        ]
    rise, fall = pair(edges[0, "rise"]), pair(edges[0, "fall"])
    lines += [
        f"driver_ckpb_charge_fc = {rise.own_pmos * 1e15:.3f}",
        f"driver_ckn_charge_fc = {rise.own_nmos * 1e15:.3f}",
        f"driver_ckp_charge_fc = {fall.own_pmos * 1e15:.3f}",
        f"driver_cknb_charge_fc = {fall.own_nmos * 1e15:.3f}",
    ]
    return lines


def main(argv=None):
    return post.main("charge", report, (ChargeError,), argv)


if __name__ == "__main__":
    sys.exit(main())
