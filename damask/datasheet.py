"""Datasheet figures from Liberty"""

import argparse
import sys
from pathlib import Path

from . import liberty

# The point at which the datasheet sets each cell beside the kit's, in ns and pF
SLEW = 0.2
LOAD = 0.025

# Fixed-point steps of the FO4 input slew, and the change in ns that ends them
FO4_STEPS = 50
FO4_SETTLED = 1e-6


class DatasheetError(ValueError):
    pass


def timing(cell, output, pin):
    """The one timing group of a cell from an input pin to an output"""
    found = [t for t in cell.one("pin", output).find("timing") if t.attributes.get("related_pin") == pin]
    if len(found) != 1:
        raise DatasheetError(f"{cell.arguments[0]}: {len(found)} timing groups from {pin} to {output}")
    return found[0]


def delays(cell, output, pin, slew, load):
    """Rise and fall delay in ns at an input slew and load"""
    group = timing(cell, output, pin)
    return liberty.interpolate(group.one("cell_rise"), slew, load), liberty.interpolate(group.one("cell_fall"), slew, load)


def capacitance(cell, pin):
    value = cell.one("pin", pin).attributes.get("capacitance")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{cell.arguments[0]}: pin {pin} has capacitance {value}") from None
    if value <= 0:
        raise DatasheetError(f"{cell.arguments[0]}: pin {pin} has capacitance {value}")
    return value


def fo4(cell, output="Y", pin="A"):
    """Mean of rise and fall delay in ns into four copies of the cell's own input, driven by the slew that the
    cell itself gives into that load"""
    group = timing(cell, output, pin)
    load = 4 * capacitance(cell, pin)
    slew = 0.1
    for _ in range(FO4_STEPS):
        given = (liberty.interpolate(group.one("rise_transition"), slew, load)
                 + liberty.interpolate(group.one("fall_transition"), slew, load)) / 2
        if abs(given - slew) < FO4_SETTLED:
            rise, fall = delays(cell, output, pin, given, load)
            return (rise + fall) / 2, given, load
        slew = given
    raise DatasheetError(f"{cell.arguments[0]}: the FO4 slew does not settle in {FO4_STEPS} steps")


def cells_of(path):
    return {group.arguments[0]: group for group in liberty.read(path).find("cell")}


def compare(ours, kit, pairs, inverters):
    """Lines of the datasheet's comparison: area and delay of each pair, and FO4 of the inverters"""
    lines = [f"point: input slew {SLEW} ns, load {LOAD} pF"]
    for own, theirs, output, pins in pairs:
        for label, cells, name, pin in (("damask", ours, own, pins and pins[0]), ("kit", kit, theirs, pins and pins[1])):
            if name not in cells:
                raise DatasheetError(f"no cell {name} in the {label} Liberty")
            cell = cells[name]
            area = float(cell.attributes["area"])
            if pin:
                rise, fall = delays(cell, output, pin, SLEW, LOAD)
                lines.append(f"{name}: area {area:.4f} um2, rise {rise * 1000:.1f} ps, fall {fall * 1000:.1f} ps")
            else:
                lines.append(f"{name}: area {area:.4f} um2")
    for own, theirs in inverters:
        for cells, name in ((ours, own), (kit, theirs)):
            delay, slew, load = fo4(cells[name])
            lines.append(f"{name}: FO4 {delay * 1000:.1f} ps, slew {slew * 1000:.1f} ps into {load * 1000:.2f} fF")
    return lines


# Each pair gives the output and the input pin of each side. The kit's flip-flop, the nearest to ours, also
# has a reset, and it takes its clock on CLK where ours takes it on CKN.
PAIRS = [("damask_inv_1", "sg13g2_inv_1", "Y", ("A", "A")), ("damask_inv_2", "sg13g2_inv_2", "Y", ("A", "A")),
         ("damask_inv_4", "sg13g2_inv_4", "Y", ("A", "A")), ("damask_buf_1", "sg13g2_buf_1", "X", ("A", "A")),
         ("damask_nand2_1", "sg13g2_nand2_1", "Y", ("A", "A")), ("damask_nor2_1", "sg13g2_nor2_1", "Y", ("A", "A")),
         ("damask_c2dff_1", "sg13g2_dfrbpq_1", "Q", ("CKN", "CLK")),
         ("damask_tiehi", "sg13g2_tiehi", "L_HI", None), ("damask_tielo", "sg13g2_tielo", "L_LO", None)]
INVERTERS = [("damask_inv_1", "sg13g2_inv_1"), ("damask_inv_2", "sg13g2_inv_2"), ("damask_inv_4", "sg13g2_inv_4")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="set the library's cells beside the kit's from both Liberty files")
    parser.add_argument("--ours", default="lib/damask_typ_3p30V_27C.lib")
    parser.add_argument("--kit", required=True, help="the kit's typical Liberty")
    args = parser.parse_args(argv)
    try:
        lines = compare(cells_of(args.ours), cells_of(args.kit), PAIRS, INVERTERS)
    except (OSError, liberty.LibertyError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
