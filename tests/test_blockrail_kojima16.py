"""kojima16 mid-rail bench on ideal cells"""

import re
from pathlib import Path

import pytest

from handdeck import ideal_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "blockrail_kojima16.sp"
MODELLED = ROOT / "build" / "block" / "kojima16" / "kojima16_modelled.sp"
IDEAL_NETWORK = CASES / "ideal_clocknet_modelled.spice"
INCLUDE = ".include ../build/block/kojima16/kojima16_modelled.sp"
NETWORK = "kojima16_clocknet_modelled"
NEVER_OPENS = ("vt={vdd / 4}", "vt={vdd * 4}")


def ports(text):
    found = [line.split()[2:] for line in text.splitlines() if line.startswith(f".subckt {NETWORK} ")]
    assert len(found) == 1, f"{NETWORK} is defined {len(found)} times"
    return found[0]


def test_deck_gives_a_node_to_every_generated_port():
    assert MODELLED.is_file(), f"{MODELLED.relative_to(ROOT)} is missing: make block writes it, so run it first"
    generated = ports(MODELLED.read_text())
    assert ports(IDEAL_NETWORK.read_text()) == generated
    found = [line.split() for line in DECK.read_text().splitlines() if line.startswith("xnetwork ")]
    assert len(found) == 1 and found[0][-1] == NETWORK, found
    print(f"blockrail_kojima16: {len(found[0]) - 2} nodes for the ports {' '.join(generated)}")
    assert len(found[0]) - 2 == len(generated)


def run_bench(tmp_path, flip_flop="ideal_flipflop.spice", change=None):
    """The deck on ideal cells and the ideal network, with the flip-flop text changed if asked"""
    deck = DECK.read_text()
    assert INCLUDE in deck.splitlines()
    body = deck.split("\n", 1)[1].replace(INCLUDE, IDEAL_NETWORK.read_text())
    cells = (CASES / flip_flop).read_text()
    if change:
        assert change[0] in cells
        cells = cells.replace(*change)
    latch = (CASES / "ideal_latch.spice").read_text()
    driver = (CASES / "ideal_driver.spice").read_text()
    title = f"blockrail_kojima16 on the ideal network, {flip_flop}{', changed' if change else ''}"
    return ideal_run(tmp_path, title, driver, latch, cells, body, timeout=120)


def wrong_bits(text):
    found = re.findall(r"^wrong_bits\s*=\s*(\S+)", text, re.M)
    print(f"blockrail_kojima16: wrong_bits = {found}")
    assert len(found) == 1
    return float(found[0])


def data(time):
    """D in the deck at a time in ns: the exclusive or of its two pulse trains, away from their edges"""
    first = time >= 20 and (time - 20) % 60 < 20
    second = time >= 20 and (time - 20) % 100 < 40
    return int(first != second)


def test_working_flip_flops_lose_no_bit(tmp_path):
    text = run_bench(tmp_path)
    assert wrong_bits(text) == 0
    for name in ("vh_min_ratio", "vh_max_ratio", "vh_settled_min_ratio", "vh_settled_max_ratio"):
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        assert len(values) == 1 and 0 < float(values[0]) < 1, f"{name} = {values}"


def test_flip_flops_that_never_open_lose_every_one_of_the_pattern(tmp_path):
    # Both real stages and the latch behind them read 0, so every 1 that they
    # should show is wrong: after each rising edge the bit D held 5 ns before
    # it, and before the edge the bit of the edge before
    expected = sum(2 * data(edge - 5) + 2 * data(edge - 25) + data(edge - 5)
                   for edge in (10 + 20 * cycle for cycle in range(31, 131)))
    print(f"blockrail_kojima16: {expected} ones of the pattern reach the readings")
    assert wrong_bits(run_bench(tmp_path, change=NEVER_OPENS)) == expected


def test_flip_flops_that_take_both_edges_show_wrong_bits(tmp_path):
    assert wrong_bits(run_bench(tmp_path, "ideal_flipflop_both_edges.spice")) > 0
