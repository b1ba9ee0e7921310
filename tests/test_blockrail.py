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
NETWORK = "hsreg8_clocknet"
FLIP_FLOPS = "hsreg8_clocknet_flipflops"
NEVER_OPENS = ("vt={vdd / 4}", "vt={vdd * 4}")
BANDS = ("vh_min_ratio", "vh_max_ratio", "vh_settled_min_ratio", "vh_settled_max_ratio")


def subcircuit(text, name=NETWORK):
    """Ports of the named subcircuit, and each of its instances' nodes and cell by name"""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [number for number, line in enumerate(lines) if line[0].lower() == ".subckt"]
    assert [lines[number][1] for number in heads] == [NETWORK, FLIP_FLOPS], [lines[number] for number in heads]
    start = next(number for number in heads if lines[number][1] == name)
    end = lines.index([".ends", name])
    body = lines[start + 1:end]
    instances = {line[0]: (line[1:-1], line[-1]) for line in body if line[0].lower().startswith("x")}
    resistors = [line[1:3] for line in body if line[0].lower().startswith("r")]
    return lines[start][2:], instances, resistors


def generated():
    assert CLOCKNET.is_file(), f"{CLOCKNET.relative_to(ROOT)} is missing: make block writes it, so run it first"
    return CLOCKNET.read_text()


def pins_by_line(text, name=NETWORK):
    """Each instance's nodes, a node on a port's resistor tree named after that port"""
    ports, instances, resistors = subcircuit(text, name)
    group = {}

    def root(node):
        while group.get(node, node) != node:
            node = group[node]
        return node

    for one, other in resistors:
        group[root(one)] = root(other)
    named = {root(port): port for port in ports}
    return {name: ([named.get(root(node), node) for node in nodes], cell) for name, (nodes, cell) in instances.items()}


@pytest.mark.parametrize("name", [NETWORK, FLIP_FLOPS])
def test_ideal_network_has_the_generated_ports(name):
    listed = generated().splitlines()[2][1:].split()
    print(f"blockrail: generated ports {listed}")
    assert subcircuit(generated(), name)[0] == listed
    assert subcircuit(IDEAL_NETWORK.read_text(), name)[0] == listed


@pytest.mark.parametrize("name, loads", [(NETWORK, 12), (FLIP_FLOPS, 8)])
def test_ideal_network_wires_its_loads_and_slices_as_generated(name, loads):
    routed, ideal = pins_by_line(generated(), name), pins_by_line(IDEAL_NETWORK.read_text(), name)
    for instance, pins in sorted(routed.items()):
        print(f"blockrail: {name} {instance} {' '.join(pins[0])} {pins[1]}")
    assert len(routed) == loads
    assert ideal == routed


def test_each_flip_flop_stands_on_its_slave_latch_pins():
    _, latches, _ = subcircuit(generated())
    _, flip_flops, _ = subcircuit(generated(), FLIP_FLOPS)
    for bit in range(4):
        master, slave = latches[f"xmaster_{bit}"][0], latches[f"xslave_{bit}"][0]
        nodes, cell = flip_flops[f"xmaster_{bit}_slave_{bit}"]
        print(f"blockrail: bit {bit} flip-flop {' '.join(nodes)}, slave {' '.join(slave)}")
        assert cell == "damask_c2dff_1"
        assert nodes == [master[0], *slave[1:]]
    assert sorted(cell for _, cell in flip_flops.values()) == ["damask_c2dff_1"] * 4 + ["damask_hscap_1"] * 4


def run_bench(tmp_path, flip_flop="ideal_flipflop.spice", change=None):
    """The blockrail deck on ideal cells and the ideal clock network, with the flip-flop text changed if asked"""
    deck = (ROOT / "benches" / "blockrail.sp").read_text()
    assert INCLUDE in deck.splitlines()
    body = deck.split("\n", 1)[1].replace(INCLUDE, IDEAL_NETWORK.read_text())
    cells = (CASES / flip_flop).read_text()
    if change:
        assert change[0] in cells
        cells = cells.replace(*change)
    slices = (CASES / "ideal_latch.spice").read_text()
    driver_cell = (CASES / "ideal_driver.spice").read_text()
    title = f"blockrail bench on the ideal clock network, {flip_flop}{', changed' if change else ''}"
    return ideal_run(tmp_path, title, driver_cell, slices, cells, body, vdd=VDD, timeout=120)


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


def test_working_flip_flops_lose_no_bit(tmp_path):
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


def test_flip_flops_that_never_open_lose_every_one_of_the_pattern(tmp_path):
    text = run_bench(tmp_path, change=NEVER_OPENS)

    # The storage nodes start at 0 V with the supply and never open, so every
    # stage reads 0. A stage's bit is wrong wherever the data it should hold was
    # 1. After a rising edge that is D 5 ns before the same edge for the first
    # stage, and one cycle earlier for each stage after it. Before the edge it
    # is the bit of the edge before.
    expected = sum(data(10 + 20 * cycle - 5 - 20 * stage - 20 * before)
                   for cycle in range(31, 131) for stage in range(4) for before in (0, 1))
    print(f"blockrail: {expected} ones of the pattern reach the four stages over the last 100 cycles")
    assert [float(value) for value in printed(text, "wrong_bits")] == [expected]
    bands(text)


def test_flip_flops_that_take_both_edges_show_wrong_bits(tmp_path):
    # The data that comes on a falling edge reaches the first stage at once,
    # and each stage's bit moves on to the next, where the reading before the
    # rising edge finds it
    text = run_bench(tmp_path, "ideal_flipflop_both_edges.spice")
    assert float(printed(text, "wrong_bits")[0]) > 0
    bands(text)
