"""Block mid-rail bench on ideal cells"""

import math
import re
from pathlib import Path

import pytest

from handdeck import ideal_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CLOCKNET = ROOT / "build" / "block" / "hsreg8" / "hsreg8_clocknet.sp"
IDEAL_NETWORK = CASES / "ideal_clocknet.spice"
INCLUDE = ".include ../build/block/hsreg8/hsreg8_clocknet.sp"
VDD = 3.3
NEVER_OPENS = ("vt={vdd / 4}", "vt={vdd * 4}")
BANDS = ("vh_min_ratio", "vh_max_ratio", "vh_settled_min_ratio", "vh_settled_max_ratio")


def subcircuit(text):
    """Ports of the one subcircuit, and each instance's nodes and cell by name"""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [line for line in lines if line[0].lower() == ".subckt"]
    assert len(heads) == 1 and heads[0][1] == "hsreg8_clocknet", heads
    instances = {line[0]: (line[1:-1], line[-1]) for line in lines if line[0].lower().startswith("x")}
    resistors = [line[1:3] for line in lines if line[0].lower().startswith("r")]
    return heads[0][2:], instances, resistors


def generated():
    assert CLOCKNET.is_file(), f"{CLOCKNET.relative_to(ROOT)} is missing: make block writes it, so run it first"
    return CLOCKNET.read_text()


def pins_by_line(text):
    """Each instance's nodes, a node on a port's resistor tree named after that port"""
    ports, instances, resistors = subcircuit(text)
    group = {}

    def root(node):
        while group.get(node, node) != node:
            node = group[node]
        return node

    for one, other in resistors:
        group[root(one)] = root(other)
    named = {root(port): port for port in ports}
    return {name: ([named.get(root(node), node) for node in nodes], cell) for name, (nodes, cell) in instances.items()}


def test_ideal_network_has_the_generated_ports():
    listed = generated().splitlines()[2][1:].split()
    ideal, _, _ = subcircuit(IDEAL_NETWORK.read_text())
    print(f"blockrail: generated ports {listed}")
    assert ideal == listed


def test_ideal_network_wires_its_latches_and_slices_as_generated():
    routed, ideal = pins_by_line(generated()), pins_by_line(IDEAL_NETWORK.read_text())
    for name, pins in sorted(routed.items()):
        print(f"blockrail: {name} {' '.join(pins[0])} {pins[1]}")
    assert len(routed) == 12
    assert ideal == routed


def run_bench(tmp_path, latch=None):
    """The blockrail deck on the ideal driver, latch and clock network, with the latch text changed if asked"""
    deck = (ROOT / "benches" / "blockrail.sp").read_text()
    assert INCLUDE in deck.splitlines()
    body = deck.split("\n", 1)[1].replace(INCLUDE, IDEAL_NETWORK.read_text())
    cells = (CASES / "ideal_latch.spice").read_text()
    if latch:
        assert latch[0] in cells
        cells = cells.replace(*latch)
    driver_cell = (CASES / "ideal_driver.spice").read_text()
    title = f"blockrail bench on the ideal clock network{', latches changed' if latch else ''}"
    return ideal_run(tmp_path, title, driver_cell, cells, body, vdd=VDD, timeout=120)


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    print(f"blockrail: {name} = {found}")
    return found


def bands(text):
    """The band figures, each printed once as a number between 0 and 1"""
    found = {}
    for name in BANDS:
        values = printed(text, name)
        assert len(values) == 1, f"{name} printed {values}"
        found[name] = float(values[0])
        assert math.isfinite(found[name]) and 0 < found[name] < 1, f"{name} = {values[0]}"
    return found


def test_working_latches_lose_no_bit(tmp_path):
    text = run_bench(tmp_path)
    assert [float(value) for value in printed(text, "wrong_bits")] == [0]
    found = bands(text)
    assert found["vh_min_ratio"] <= found["vh_settled_min_ratio"] <= found["vh_settled_max_ratio"]
    assert found["vh_settled_max_ratio"] <= found["vh_max_ratio"]

    # Lines of 10 + 30 and 8 + 30 fF against 6 + 30 and 4 + 30 fF, and a keeper
    # of 2 uS about VDD/2 that acts as 40 fF per 20 ns cycle, half on each side
    fixed = (78 + 20) / (78 + 70 + 40)
    print(f"blockrail: settled band {found['vh_settled_min_ratio']} to {found['vh_settled_max_ratio']}, "
          f"fixed point {fixed:.4f}")
    assert found["vh_settled_min_ratio"] == pytest.approx(fixed, abs=0.003)
    assert found["vh_settled_max_ratio"] == pytest.approx(fixed, abs=0.003)


def data(time):
    """D in the deck at a time in ns: the exclusive or of its two pulse trains, away from their edges"""
    first = time >= 20 and (time - 20) % 60 < 20
    second = time >= 20 and (time - 20) % 100 < 40
    return int(first != second)


def test_latches_that_never_open_lose_every_one_of_the_pattern(tmp_path):
    text = run_bench(tmp_path, NEVER_OPENS)

    # The storage nodes start at 0 V with the supply and never open, so every
    # stage reads 0. A stage's bit is wrong wherever the data it should hold was
    # 1: D 5 ns before the same rising edge for the first stage, and one cycle
    # earlier for each stage after it.
    expected = sum(data(10 + 20 * cycle - 5 - 20 * stage) for cycle in range(31, 131) for stage in range(4))
    print(f"blockrail: {expected} ones of the pattern reach the four stages over the last 100 cycles")
    assert [float(value) for value in printed(text, "wrong_bits")] == [expected]
    bands(text)
