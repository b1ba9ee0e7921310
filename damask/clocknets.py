"""Balance of a block's routed clock nets"""

import sys
from pathlib import Path

# Rule 1 of the mid rail: each PMOS line within 8% of its NMOS partner
MARGIN = 0.08

# The PMOS net that falls to HVDD while its partner rises to it: on CLK rising
# CKPB gives and CKN takes, on CLK falling CKP gives and CKNB takes
PAIRS = (("ckpb", "ckn"), ("ckp", "cknb"))

HEADER = ["net", "pins_fF", "wire_fF", "total_fF"]


class ClockNetError(ValueError):
    pass


def read_report(path):
    """Total capacitance of each net in fF, from the block flow's net report"""
    path = Path(path)
    if not path.is_file():
        raise ClockNetError(f"{path}: no net report; run make block")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER:
        raise ClockNetError(f"{path}: the first line is not the report's header")
    totals = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            name, pins, wire, total = fields[0], *map(float, fields[1:])
        except ValueError:
            raise ClockNetError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
        if len(fields) != 4 or name in totals or abs(pins + wire - total) > 0.002:
            raise ClockNetError(f"{path}, line {number}: cannot read {line.strip()!r}")
        totals[name] = total
    return totals


def check(totals, pairs=PAIRS, margin=MARGIN):
    """Each pair's PMOS to NMOS ratio; refuses a missing net or a pair outside the margin"""
    ratios = []
    for pmos, nmos in pairs:
        missing = [net for net in (pmos, nmos) if net not in totals]
        if missing:
            raise ClockNetError(f"the report has no net {', '.join(missing)}")
        if totals[nmos] <= 0:
            raise ClockNetError(f"net {nmos} has no capacitance")
        ratio = totals[pmos] / totals[nmos]
        if abs(ratio - 1) > margin:
            raise ClockNetError(f"{pmos} has {totals[pmos]:.3f} fF against {totals[nmos]:.3f} fF on {nmos}, "
                                f"a ratio of {ratio:.4f}, outside 1 +- {margin}")
        ratios.append((pmos, nmos, ratio))
    return ratios


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("clocknets: give the block's net_capacitance.txt", file=sys.stderr)
        return 2
    try:
        totals = read_report(argv[0])
        ratios = check(totals)
    except ClockNetError as error:
        print(f"clocknets: {error}", file=sys.stderr)
        return 1
    for pmos, nmos, ratio in ratios:
        print(f"clocknets: {pmos} {totals[pmos]:.3f} fF against {nmos} {totals[nmos]:.3f} fF, ratio {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
