"""Mid-rail equation of the half-swing driver"""

import math
import re
import sys
from dataclasses import dataclass

from damask import post

# The driver works from the first edge on only with HVDD inside this band
# (design review, finding 9), in shares of VDD
WORKING_RANGE = (0.43, 0.70)

# Times of the ratio bench's held run, in ns: each edge with HVDD held low,
# then high, and the half period between edges
RISE_LOW, FALL_LOW = (30, 50), (40, 60)
RISE_HIGH, FALL_HIGH = (110, 130), (120, 140)
HALF_PERIOD = 10e-9
LOW, HIGH = 0.45, 0.55

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MidrailError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    """Switched capacitance of the PMOS and the NMOS line that meet on one edge, in F"""
    pmos: float
    nmos: float


@dataclass(frozen=True)
class Driver:
    """The driver as the held run measures it"""
    vdd: float
    rise: Line
    fall: Line
    hvdd: float
    conductance: float
    centre: float


@dataclass(frozen=True)
class Case:
    """One free run: ideal capacitors in F, mid-rail levels in V"""
    number: int
    ca: float
    cb: float
    cp: float
    cn: float
    vdd: float
    start: float
    first: float
    settled: float


@dataclass(frozen=True)
class Prediction:
    """Predicted and paper levels of a case, in shares of VDD"""
    first: float
    settled: float
    paper: float


def _fields(line, keys):
    found = dict(re.findall(r"(\w+)=(\S+)", line))
    if set(found) != set(keys):
        raise MidrailError(f"ratio line has {sorted(found)}, not {sorted(keys)}: {line.strip()}")
    values = {}
    for key in keys:
        if not re.fullmatch(NUMBER, found[key]):
            raise MidrailError(f"{key}={found[key]} is not a number: {line.strip()}")
        values[key] = float(found[key])
    return values


def read_log(text):
    """The held measurements and the free cases that the ratio bench echoed"""
    held, edges, cases = None, {}, []
    for line in text.splitlines():
        if not line.startswith("ratio "):
            continue
        kind = line.split()[1]
        if kind == "held":
            if held is not None:
                raise MidrailError("the log holds two held runs")
            held = _fields(line, ("vdd", "low", "high", "step"))
        elif kind == "edge":
            values = _fields(line, ("at", "charge"))
            edges[int(values["at"])] = values["charge"]
        elif kind.startswith("case="):
            values = _fields(line, ("case", "ca", "cb", "cp", "cn", "vdd", "start", "first", "settled"))
            cases.append(Case(int(values.pop("case")), **values))
        else:
            raise MidrailError(f"unknown ratio line: {line.strip()}")
    if held is None:
        raise MidrailError("the log holds no held run")
    wanted = RISE_LOW + FALL_LOW + RISE_HIGH + FALL_HIGH
    missing = [at for at in wanted if at not in edges]
    if missing:
        raise MidrailError(f"the log has no charge for the edges at {missing} ns")
    if not cases:
        raise MidrailError("the log holds no free case")
    return held, edges, cases


def driver(held, edges):
    """Each edge's line capacitances, the driver's own HVDD capacitance and its keeper"""
    vdd = held["vdd"]
    low, high = LOW * vdd, HIGH * vdd

    def line(at_low, at_high):
        # Charge supplied to HVDD on an edge is C_N V - C_P (VDD - V)
        q_low = sum(edges[at] for at in at_low) / len(at_low)
        q_high = sum(edges[at] for at in at_high) / len(at_high)
        total = (q_high - q_low) / (high - low)
        pmos = (total * low - q_low) / vdd
        return Line(pmos, total - pmos)

    rise, fall = line(RISE_LOW, RISE_HIGH), line(FALL_LOW, FALL_HIGH)
    conductance = (held["high"] - held["low"]) / (high - low)
    if conductance <= 0:
        raise MidrailError(f"the held current does not rise with HVDD ({held['low']} A, {held['high']} A)")
    centre = low - held["low"] / conductance

    # The step also charges the two lines that sit on HVDD while CLK is low
    hvdd = held["step"] / (high - low) - fall.pmos - fall.nmos
    for name, value in (("rise PMOS", rise.pmos), ("rise NMOS", rise.nmos), ("fall PMOS", fall.pmos),
                        ("fall NMOS", fall.nmos), ("HVDD", hvdd)):
        if value < 0:
            raise MidrailError(f"the {name} capacitance comes out negative ({value:.3g} F)")
    return Driver(vdd, rise, fall, hvdd, conductance, centre)


def _edge(drive, hold, line, cp, cn):
    """One edge and the half period after it, as V -> alpha V + beta"""
    pmos, nmos = line.pmos + cp, line.nmos + cn
    total = hold + pmos + nmos
    decay = math.exp(-drive.conductance * HALF_PERIOD / total)
    return decay * hold / total, decay * pmos * drive.vdd / total + drive.centre * (1 - decay)


def predict(drive, case):
    """First-edge and settled mid rail of a case, and the paper's equation"""
    if abs(case.vdd - drive.vdd) > 1e-3 * drive.vdd:
        raise MidrailError(f"case {case.number} ran at {case.vdd} V and the held run at {drive.vdd} V")
    for name in ("ca", "cb", "cp", "cn"):
        if getattr(case, name) < 0:
            raise MidrailError(f"case {case.number}: {name} is negative")
    hold = case.ca + case.cb + drive.hvdd
    rise = _edge(drive, hold, drive.rise, case.cp, case.cn)
    fall = _edge(drive, hold, drive.fall, case.cp, case.cn)

    # The first edge rises from the level measured at power-up
    first = rise[0] * case.start + rise[1]

    # The periodic levels just before a rising and a falling edge
    before_rise = (fall[0] * rise[1] + fall[1]) / (1 - fall[0] * rise[0])
    before_fall = rise[0] * before_rise + rise[1]
    settled = (before_rise + before_fall) / 2

    paper = (case.cp + case.ca) / (case.cp + case.cn + case.ca + case.cb)
    prediction = Prediction(first / drive.vdd, settled / drive.vdd, paper)
    for name in ("first", "settled"):
        value = getattr(prediction, name)
        if not WORKING_RANGE[0] <= value <= WORKING_RANGE[1]:
            raise MidrailError(f"case {case.number}: predicted {name} mid rail {value:.3f} VDD is outside the "
                               f"driver's working range {WORKING_RANGE[0]} to {WORKING_RANGE[1]} VDD")
    return prediction


def report(text):
    """Figure lines of the ratio bench from its log"""
    held, edges, cases = read_log(text)
    drive = driver(held, edges)
    lines = [
        f"driver_rise_pmos_ff = {drive.rise.pmos * 1e15:.4g}",
        f"driver_rise_nmos_ff = {drive.rise.nmos * 1e15:.4g}",
        f"driver_fall_pmos_ff = {drive.fall.pmos * 1e15:.4g}",
        f"driver_fall_nmos_ff = {drive.fall.nmos * 1e15:.4g}",
        f"driver_hvdd_ff = {drive.hvdd * 1e15:.4g}",
        f"keeper_conductance_us = {drive.conductance * 1e6:.4g}",
        f"keeper_centre_ratio = {drive.centre / drive.vdd:.5f}",
    ]
    for case in cases:
        prediction = predict(drive, case)
        first, settled = case.first / case.vdd, case.settled / case.vdd
        lines += [
            f"case{case.number}_paper_ratio = {prediction.paper:.5f}",
            f"case{case.number}_first_ratio = {first:.5f}",
            f"case{case.number}_first_predicted_ratio = {prediction.first:.5f}",
            f"case{case.number}_settled_ratio = {settled:.5f}",
            f"case{case.number}_settled_predicted_ratio = {prediction.settled:.5f}",
            f"first_edge_difference = {first - prediction.first:.5f}",
            f"settled_difference = {settled - prediction.settled:.5f}",
        ]
    return lines


def main(argv=None):
    return post.main("midrail", report, (MidrailError,), argv)


if __name__ == "__main__":
    sys.exit(main())
