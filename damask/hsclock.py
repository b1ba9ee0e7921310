"""Half-swing clock sizing"""

import math

# Gate oxide thickness of the kit's thick-oxide model cards, in m
OXIDE = {"sg13_hv_nmos": 7.4256e-9, "sg13_hv_pmos": 6.945e-9}
PERMITTIVITY = 3.9 * 8.854e-12

# Load and frequency the driver is rated for, in fF a clock line and MHz
RATED_LOAD = 200.0
RATED_FREQUENCY = 50.0

# Rule 2 of the mid rail: CA + CB at least this many times C_P + C_N
MARGIN = 10


class SizingError(ValueError):
    pass


def gate_capacitance(device):
    """Oxide capacitance of a device's whole gate, in fF"""
    if device.model not in OXIDE:
        raise SizingError(f"{device.name}: no oxide thickness for model {device.model}")
    return device.w * device.l * device.m * 1e-12 * PERMITTIVITY / OXIDE[device.model] * 1e15


def slice_capacitance(schematic, net="HVDD"):
    """CA (PMOS gates on the mid rail) and CB (NMOS gates on it) of a slice, in fF"""
    ca = sum(gate_capacitance(d) for d in schematic.devices.values() if d.gate == net and d.polarity == "p")
    cb = sum(gate_capacitance(d) for d in schematic.devices.values() if d.gate == net and d.polarity == "n")
    if not ca or not cb:
        raise SizingError(f"{schematic.name}: no PMOS and NMOS gate on {net}")
    return ca, cb


def slices_needed(pmos_line, nmos_line, per_slice):
    """Least number of slices whose CA + CB is MARGIN times C_P + C_N, all in fF"""
    if min(pmos_line, nmos_line) < 0 or per_slice <= 0:
        raise SizingError("line and slice capacitances must be positive")
    return max(1, math.ceil(MARGIN * (pmos_line + nmos_line) / per_slice - 1e-9))
