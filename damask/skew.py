"""Skew of the clock lines at the latches"""

import re
import sys

from damask import post
from damask.network import CROSSED, STRAIGHT

# hsreg8's latches and the driver's outputs, as benches/skew.sp names them
LATCHES = tuple(f"{kind}_{bit}" for kind in ("master", "slave") for bit in range(4))
DRIVER = "driver"
TAPS = (*LATCHES, DRIVER)
PINS = ("ckn", "cknb", "ckp", "ckpb")
PMOS_LINES = ("ckp", "ckpb")
NMOS_LINES = ("ckn", "cknb")
EDGES = ("rise", "fall")
EDGE_WORDS = {"rise": "rising", "fall": "falling"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CROSSING = re.compile(r"crossing tap=(\S*) pin=(\S*) edge=(\S*) at=(\S*)")


class SkewError(Exception):
    pass


def line_of(tap, pin):
    """The driver's line on a tap's pin, crossed at a master latch"""
    lines = CROSSED if tap.startswith("master_") else STRAIGHT
    return lines[pin.upper()].lower()


def read_log(text):
    """The time at which each line crossed the middle of its swing, by tap, line and edge, in s"""
    found = {}
    for line in text.splitlines():
        if not line.startswith("crossing"):
            continue
        match = CROSSING.fullmatch(line.strip())
        if match is None:
            raise SkewError(f"garbled crossing line: {line.strip()}")
        tap, pin, edge, at = match.groups()
        if tap not in TAPS or pin not in PINS or edge not in EDGES:
            raise SkewError(f"crossing of an unknown tap, pin or edge: {line.strip()}")
        if not at:
            raise SkewError(f"ngspice found no crossing of {pin} at {tap} on CLK {EDGE_WORDS[edge]}")
        if not re.fullmatch(NUMBER, at):
            raise SkewError(f"at={at} is not a time: {line.strip()}")
        key = (tap, line_of(tap, pin), edge)
        if key in found:
            raise SkewError(f"the crossing of {pin} at {tap} on CLK {EDGE_WORDS[edge]} appears twice")
        found[key] = float(at)
    if not found:
        raise SkewError("the log has no crossing lines")

    # Check that every tap has every line on both edges
    for tap in TAPS:
        for pin in PINS:
            for edge in EDGES:
                if (tap, line_of(tap, pin), edge) not in found:
                    raise SkewError(f"the log has no crossing of {pin} at {tap} on CLK {EDGE_WORDS[edge]}")
    return found


def skews(times):
    """Each PMOS line's time less each NMOS line's, by tap, edge and pair of lines, in s"""
    return {(tap, edge, pmos, nmos): times[tap, pmos, edge] - times[tap, nmos, edge]
            for tap in TAPS for edge in EDGES for pmos in PMOS_LINES for nmos in NMOS_LINES}


def describe(key, skew):
    tap, edge, pmos, nmos = key
    order = "after" if skew >= 0 else "before"
    return (f"{skew * 1e12:+.1f} ps at {tap}, {pmos.upper()} {order} {nmos.upper()} "
            f"on CLK {EDGE_WORDS[edge]}")


def report(text):
    """Figure lines of the skew bench from its log"""
    found = skews(read_log(text))
    latches = {key: skew for key, skew in found.items() if key[0] != DRIVER}
    driver = {key: skew for key, skew in found.items() if key[0] == DRIVER}
    late = max(latches, key=latches.get)
    early = min(latches, key=latches.get)

    # Compare each latch's skew with the same skew at the driver's outputs
    network = max(abs(skew - found[(DRIVER, *key[1:])]) for key, skew in latches.items())

    print(f"skew: latest PMOS line {describe(late, latches[late])}", file=sys.stderr)
    print(f"skew: earliest PMOS line {describe(early, latches[early])}", file=sys.stderr)
    return [
        f"pmos_late_ps = {latches[late] * 1e12:.1f}",
        f"pmos_early_ps = {latches[early] * 1e12:.1f}",
        f"driver_pmos_late_ps = {max(driver.values()) * 1e12:.1f}",
        f"driver_pmos_early_ps = {min(driver.values()) * 1e12:.1f}",
        f"network_part_ps = {network * 1e12:.1f}",
    ]


def main(argv=None):
    return post.main("skew", report, (SkewError,), argv)


if __name__ == "__main__":
    sys.exit(main())
