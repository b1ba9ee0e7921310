"""Mid-rail equation of the half-swing driver"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from damask import liberty, post

# The driver works from the first edge on only with HVDD inside this band
# (design review, finding 9), in shares of VDD
WORKING_RANGE = (0.43, 0.70)

# Times of the ratio bench's held run, in ns: each edge with HVDD held low,
# then high, and the half period between edges
RISE_LOW, FALL_LOW = (30, 50), (40, 60)
RISE_HIGH, FALL_HIGH = (110, 130), (120, 140)
HALF_PERIOD = 10e-9
LOW, HIGH = 0.45, 0.55

# The real-load case: the latch on the lines, each line on the pin of its own
# name, and the Liberty of each corner that gives the pins' capacitance
LATCH = "damask_c2latch_1"
LINES = ("ckn", "cknb", "ckp", "ckpb")
LIBERTY = Path(__file__).resolve().parents[1] / "lib"
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}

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
class Real:
    """The free run on real latches: CA and CB in F, latch gates on each line, mid-rail levels in V"""
    ca: float
    cb: float
    gates: dict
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
        elif kind != "real":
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


def read_real(text):
    """The real-load case that the ratio bench echoed"""
    found = [line for line in text.splitlines() if line.startswith("ratio real ")]
    if len(found) != 1:
        raise MidrailError(f"the log holds {len(found)} real-load cases, not one")
    values = _fields(found[0], ("ca", "cb", *LINES, "vdd", "start", "first", "settled"))
    gates = {}
    for name in LINES:
        count = values.pop(name)
        if count < 0 or not count.is_integer():
            raise MidrailError(f"the real-load case has {count} latch gates on {name}, not a whole number")
        gates[name] = int(count)
    if values["ca"] <= 0 or values["cb"] <= 0 or values["vdd"] <= 0:
        raise MidrailError(f"the real-load case needs positive CA, CB and VDD: {found[0].strip()}")
    return Real(gates=gates, **values)


def pin_capacitances(path, vdd):
    """Capacitance of each clock pin of the latch in a Liberty file at the supply vdd, in F, by line name"""
    try:
        library = liberty.read(path)
        unit = library.attributes.get("capacitive_load_unit")
        if not (isinstance(unit, list) and len(unit) == 2 and re.fullmatch(NUMBER, unit[0])
                and unit[1].lower() in CAPACITANCE_UNITS):
            raise MidrailError(f"{path}: capacitive_load_unit is {unit}, not a number and ff or pf")
        scale = float(unit[0]) * CAPACITANCE_UNITS[unit[1].lower()]
        voltage = library.attributes.get("nom_voltage")
        if not (isinstance(voltage, str) and re.fullmatch(NUMBER, voltage)):
            raise MidrailError(f"{path}: nom_voltage is {voltage}, not a number")
        if abs(float(voltage) - vdd) > 1e-3 * vdd:
            raise MidrailError(f"{path}: nom_voltage is {voltage}, and the bench ran at {vdd} V")
        cell = library.one("cell", LATCH)
        found = {}
        for name in LINES:
            value = cell.one("pin", name.upper()).attributes.get("capacitance")
            if not isinstance(value, str) or not re.fullmatch(NUMBER, value) or float(value) <= 0:
                raise MidrailError(f"{path}: {LATCH} pin {name.upper()} has capacitance {value}, "
                                   f"not a positive number")
            found[name] = float(value) * scale
    except liberty.LibertyError as error:
        raise MidrailError(str(error)) from None
    return found


def real_loads(real, pins):
    """Liberty load of the lines that meet on the rising edge (CKPB, CKN) and on the falling edge (CKP, CKNB)"""
    load = {name: real.gates[name] * pins[name] for name in LINES}
    return Line(load["ckpb"], load["ckn"]), Line(load["ckp"], load["cknb"])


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


def _edge(drive, hold, own, load):
    """One edge and the half period after it, as V -> alpha V + beta"""
    pmos, nmos = own.pmos + load.pmos, own.nmos + load.nmos
    total = hold + pmos + nmos
    decay = math.exp(-drive.conductance * HALF_PERIOD / total)
    return decay * hold / total, decay * pmos * drive.vdd / total + drive.centre * (1 - decay)


def _levels(drive, hold, start, rise, fall):
    """First-edge and settled mid rail in V, with each edge's load added to the driver's own lines"""
    up = _edge(drive, hold, drive.rise, rise)
    down = _edge(drive, hold, drive.fall, fall)

    # The first edge rises from the level measured at power-up
    first = up[0] * start + up[1]

    # The periodic levels just before a rising and a falling edge
    before_rise = (down[0] * up[1] + down[1]) / (1 - down[0] * up[0])
    before_fall = up[0] * before_rise + up[1]
    return first, (before_rise + before_fall) / 2


def _in_range(name, kind, value):
    if not WORKING_RANGE[0] <= value <= WORKING_RANGE[1]:
        raise MidrailError(f"{name}: {kind} mid rail {value:.3f} VDD is outside the driver's working range "
                           f"{WORKING_RANGE[0]} to {WORKING_RANGE[1]} VDD")


def predict(drive, case):
    """First-edge and settled mid rail of a case, and the paper's equation"""
    if abs(case.vdd - drive.vdd) > 1e-3 * drive.vdd:
        raise MidrailError(f"case {case.number} ran at {case.vdd} V and the held run at {drive.vdd} V")
    for name in ("ca", "cb", "cp", "cn"):
        if getattr(case, name) < 0:
            raise MidrailError(f"case {case.number}: {name} is negative")
    load = Line(case.cp, case.cn)
    first, settled = _levels(drive, case.ca + case.cb + drive.hvdd, case.start, load, load)
    paper = (case.cp + case.ca) / (case.cp + case.cn + case.ca + case.cb)
    prediction = Prediction(first / drive.vdd, settled / drive.vdd, paper)
    _in_range(f"case {case.number}", "predicted first", prediction.first)
    _in_range(f"case {case.number}", "predicted settled", prediction.settled)
    return prediction


def predict_real(drive, real, rise, fall):
    """First-edge and settled mid rail of the real-load case, in shares of VDD, from the Liberty loads of
    each edge's lines"""
    if abs(real.vdd - drive.vdd) > 1e-3 * drive.vdd:
        raise MidrailError(f"the real-load case ran at {real.vdd} V and the held run at {drive.vdd} V")
    first, settled = _levels(drive, real.ca + real.cb + drive.hvdd, real.start, rise, fall)
    first, settled = first / drive.vdd, settled / drive.vdd
    _in_range("the real-load case", "predicted first", first)
    _in_range("the real-load case", "predicted settled", settled)

    # Liberty is not exact on real gates, so the measured rail must also stay where the driver works
    _in_range("the real-load case", "measured first", real.first / real.vdd)
    _in_range("the real-load case", "measured settled", real.settled / real.vdd)
    return first, settled


def report(text, corner):
    """Figure lines of the ratio bench from its log, with the latch's pin capacitances from the corner's Liberty"""
    held, edges, cases = read_log(text)
    real = read_real(text)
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

    # The real-load case, under figure names of its own
    rise, fall = real_loads(real, pin_capacitances(liberty_path(corner), drive.vdd))
    predicted_first, predicted_settled = predict_real(drive, real, rise, fall)
    first, settled = real.first / real.vdd, real.settled / real.vdd
    lines += [
        f"real_ckn_load_ff = {rise.nmos * 1e15:.4g}",
        f"real_cknb_load_ff = {fall.nmos * 1e15:.4g}",
        f"real_ckp_load_ff = {fall.pmos * 1e15:.4g}",
        f"real_ckpb_load_ff = {rise.pmos * 1e15:.4g}",
        f"real_first_ratio = {first:.5f}",
        f"real_first_predicted_ratio = {predicted_first:.5f}",
        f"real_first_difference = {first - predicted_first:.5f}",
        f"real_settled_ratio = {settled:.5f}",
        f"real_settled_predicted_ratio = {predicted_settled:.5f}",
        f"real_settled_difference = {settled - predicted_settled:.5f}",
    ]
    return lines


def liberty_path(corner):
    """The Liberty file of the corner that signoff runs"""
    if not re.fullmatch(r"\w+", corner):
        raise MidrailError(f"SIGNOFF_CORNER is {corner!r}, so no Liberty gives the latch's pin capacitances")
    return LIBERTY / f"damask_{corner}.lib"


def main(argv=None):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    return post.main("midrail", lambda text: report(text, corner), (MidrailError,), argv)


if __name__ == "__main__":
    sys.exit(main())
