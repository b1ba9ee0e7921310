"""Clock power of the half-swing and full-swing registers"""

import functools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from damask import liberty, post
from damask.datasheet import DatasheetError, timing

# The registers' run: window and supply, each clock source's charge over the
# window, the mid rail at both ends of the window, and each full-swing line's
# charge on its rising edges
REGISTER_KEYS = ("run", "vdd", "period", "from", "to", "driver", "buffer", "hvdd_start", "hvdd_end", "ck", "ckb")
KIT_KEYS = ("run", "cell", "against", "vdd", "period", "from", "to", "kit", "ck_load", "ckb_load")
RUNS = {"registers": REGISTER_KEYS, "kit": KIT_KEYS}
TEXT_KEYS = ("run", "cell", "against")

# The window must hold the mid rail this still, as a share of VDD. Over
# settled cycles the slices' charge from VDD nets to zero. A drift leaves CA
# times the drift uncounted and moves C_H times the drift between HVDD and the
# driver's supply, which at this limit, with kojima16's 18 slices of 181 fF,
# is at most 32 fC, 0.3% of the driver's charge over the window.
DRIFT_LIMIT = 0.003

# The mid rail must lie in the locked settled band at both ends of the window
BAND = (0.45, 0.55)

# The kit run's loads must be the registers' line capacitance within this share
LOAD_AGREEMENT = 1e-3

# A window holds a whole number of cycles within this share of one
WHOLE = 1e-6

# Kit buffers to choose from, the pins of the buffers compared, and the input
# slew of the comparison in ns
KIT_BUFFERS = ("sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16")
OUTPUTS = {"damask": "Y", "sg13g2": "X"}
SLEW = 0.2
OURS = Path(__file__).resolve().parents[1] / "lib" / "damask_typ_3p30V_27C.lib"
KIT = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ClockpowerError(Exception):
    pass


@dataclass(frozen=True)
class Registers:
    """The registers' run: volts, seconds and coulombs"""
    vdd: float
    period: float
    start: float
    end: float
    driver: float
    buffer: float
    hvdd_start: float
    hvdd_end: float
    ck: float
    ckb: float


@dataclass(frozen=True)
class Kit:
    """The kit buffers' run: the cells compared, volts, seconds, coulombs and farads"""
    cell: str
    against: str
    vdd: float
    period: float
    start: float
    end: float
    kit: float
    ck_load: float
    ckb_load: float


def read_log(text):
    """The two runs from the lines that the bench echoed"""
    found = {}
    for line in text.splitlines():
        if not line.startswith("clockpower "):
            continue
        words = line.split()[1:]
        pairs = [re.fullmatch(r"(\w+)=(\S*)", word) for word in words]
        if not all(pairs):
            raise ClockpowerError(f"cannot read the clockpower line: {line.strip()}")
        fields = dict(pair.groups() for pair in pairs)
        run = fields.get("run")
        if run not in RUNS:
            raise ClockpowerError(f"clockpower line of no known run: {line.strip()}")
        if len(pairs) != len(fields) or set(fields) != set(RUNS[run]):
            raise ClockpowerError(f"{run} line has {sorted(fields)}, not {sorted(RUNS[run])}: {line.strip()}")
        for key in RUNS[run]:
            if key not in TEXT_KEYS and not re.fullmatch(NUMBER, fields[key]):
                raise ClockpowerError(f"{key}={fields[key]} is not a number: {line.strip()}")
        if run in found:
            raise ClockpowerError(f"the {run} line appears twice")
        found[run] = fields
    for run in RUNS:
        if run not in found:
            raise ClockpowerError(f"the log has no {run} line")

    registers, kit = found["registers"], found["kit"]
    return (Registers(*(float(registers[key]) for key in REGISTER_KEYS[1:])),
            Kit(kit["cell"], kit["against"], *(float(kit[key]) for key in KIT_KEYS[3:])))


def whole_cycles(what, vdd, period, start, end):
    """The number of whole cycles in a run's window"""
    if vdd <= 0 or period <= 0:
        raise ClockpowerError(f"the {what} run has vdd={vdd:g} V and period={period:g} s")
    cycles = (end - start) / period
    if cycles < 1 - WHOLE or abs(cycles - round(cycles)) > WHOLE:
        raise ClockpowerError(f"the {what} run's window from {start:g} s to {end:g} s holds "
                              f"{cycles:.6g} cycles, not a whole number")
    return round(cycles)


def transition(cell, slew, load):
    """Mean of a cell's rise and fall transition in ns at an input slew in ns and a load in pF"""
    output = OUTPUTS[cell.arguments[0].split("_", 1)[0]]
    group = timing(cell, output, "A")
    return (liberty.interpolate(group.one("rise_transition"), slew, load)
            + liberty.interpolate(group.one("fall_transition"), slew, load)) / 2


def nearest(target, candidates):
    """The name whose value lies nearest the target; two equally near are refused"""
    ranked = sorted((abs(value - target), name) for name, value in candidates.items())
    if len(ranked) > 1 and ranked[0][0] == ranked[1][0]:
        raise ClockpowerError(f"{ranked[0][1]} and {ranked[1][1]} lie equally near {target:g}")
    return ranked[0][1]


def _stamp(path):
    """A Liberty file's path with its size and time, so that a changed file is read again"""
    path = Path(path)
    if not path.is_file():
        raise liberty.LibertyError(f"{path}: no Liberty file")
    status = path.stat()
    return str(path), status.st_size, status.st_mtime_ns


@functools.lru_cache(maxsize=8)
def _cells(path, size, time):
    """Each cell group of a Liberty file by name; each file is parsed once while it stays the same"""
    return {group.arguments[0]: group for group in liberty.read(path).find("cell")}


def kit_choice(against, load, ours=OURS, kit=None):
    """The full-swing line driver's transition, and each kit buffer's, into the load in F, in ns"""
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ClockpowerError("PDK_ROOT is not set, so the kit's Liberty cannot be read")
        kit = Path(root) / KIT
    own, theirs = _cells(*_stamp(ours)), _cells(*_stamp(kit))
    if against not in own:
        raise ClockpowerError(f"{ours} has no cell {against}")
    missing = [name for name in KIT_BUFFERS if name not in theirs]
    if missing:
        raise ClockpowerError(f"{kit} has no cell {', '.join(missing)}")
    return (transition(own[against], SLEW, load * 1e12),
            {name: transition(theirs[name], SLEW, load * 1e12) for name in KIT_BUFFERS})


def figures(registers, kit, ours=OURS, kit_liberty=None):
    """Figure lines of the two runs"""
    cycles = whole_cycles("registers", registers.vdd, registers.period, registers.start, registers.end)
    kit_cycles = whole_cycles("kit", kit.vdd, kit.period, kit.start, kit.end)
    window = registers.end - registers.start

    # Check the mid rail over the window
    for name, level in (("start", registers.hvdd_start), ("end", registers.hvdd_end)):
        share = level / registers.vdd
        if not BAND[0] <= share <= BAND[1]:
            raise ClockpowerError(f"the mid rail stood at {share:.4f} VDD at the window's {name}, outside "
                                  f"{BAND[0]} to {BAND[1]} VDD")
    drift = (registers.hvdd_end - registers.hvdd_start) / registers.vdd
    if abs(drift) > DRIFT_LIMIT:
        raise ClockpowerError(f"the mid rail moved by {drift:+.5f} VDD over the window, more than "
                              f"{DRIFT_LIMIT} VDD: settle it longer")

    # Each full-swing line's capacitance, which the kit buffers drive
    loads = {}
    for line, charge, given in (("ck", registers.ck, kit.ck_load), ("ckb", registers.ckb, kit.ckb_load)):
        if charge <= 0:
            raise ClockpowerError(f"line {line} took {charge:.4g} C on its rising edges, no charge")
        loads[line] = charge / (cycles * registers.vdd)
        if abs(given / loads[line] - 1) > LOAD_AGREEMENT:
            raise ClockpowerError(f"the kit buffer on {line} drove {given:.4g} F, where the line took "
                                  f"{loads[line]:.4g} F")
    heavier = max(loads.values())

    # Each clock's charge from its supply
    for name, charge in (("half-swing driver", registers.driver), ("full-swing buffer", registers.buffer),
                         ("kit buffers", kit.kit)):
        if charge <= 0:
            raise ClockpowerError(f"the supply of the {name} gave {charge:.4g} C over the window, no charge")
    half = registers.vdd * registers.driver / window
    full = registers.vdd * registers.buffer / window

    # The kit buffer whose transition into the heavier line comes nearest the line driver's
    own, theirs = kit_choice(kit.against, heavier, ours, kit_liberty)
    chosen = nearest(own, theirs)
    if chosen != kit.cell:
        raise ClockpowerError(f"the bench drives the lines with {kit.cell}, but {chosen}'s transition "
                              f"into {heavier * 1e15:.1f} fF, {theirs[chosen]:.3f} ns, lies nearest "
                              f"{kit.against}'s {own:.3f} ns")
    kit_power = kit.vdd * kit.kit / (kit.end - kit.start)

    print(f"clockpower: {cycles} cycles from {registers.start * 1e9:g} ns, kit {kit_cycles} cycles", file=sys.stderr)
    print(f"clockpower: {kit.cell} at {theirs[kit.cell]:.3f} ns against {kit.against} at {own:.3f} ns, "
          + ", ".join(f"{name} {value:.3f} ns" for name, value in theirs.items()), file=sys.stderr)
    return [
        f"half_swing_power_uw = {half * 1e6:.3f}",
        f"full_swing_power_uw = {full * 1e6:.3f}",
        f"power_ratio = {half / full:.4f}",
        f"saving = {1 - half / full:.4f}",
        f"hvdd_ratio = {registers.hvdd_end / registers.vdd:.4f}",
        f"hvdd_drift_ratio = {drift:.5f}",
        f"ck_load_ff = {loads['ck'] * 1e15:.2f}",
        f"ckb_load_ff = {loads['ckb'] * 1e15:.2f}",
        f"line_transition_ns = {own:.4f}",
        f"kit_transition_ns = {theirs[kit.cell]:.4f}",
        f"kit_power_uw = {kit_power * 1e6:.3f}",
    ]


def report(text):
    """Figure lines of the clockpower bench from its log"""
    try:
        return figures(*read_log(text))
    except (liberty.LibertyError, DatasheetError) as error:
        raise ClockpowerError(str(error)) from None


def main(argv=None):
    return post.main("clockpower", report, (ClockpowerError,), argv)


if __name__ == "__main__":
    sys.exit(main())
