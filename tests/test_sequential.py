"""Latch characterisation tests"""

import subprocess
from pathlib import Path

import handdeck
import pytest

from damask import characterise, liberty, recipe, sequential
from damask.characterise import CharacteriseError
from damask.function import Function

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BUILT_TYPICAL = ROOT / "build" / "lib" / "damask_typ_3p30V_27C.lib"
EXTRACTED = ROOT / "build" / "extracted"
LATCH = sequential.Latch("CKN", "D", "Q", "S", {"CKN": 1, "CKNB": 0, "CKP": 1, "CKPB": 0})
LEVELS = {"CKN": (0, "vdd/2"), "CKNB": (0, "vdd/2"), "CKP": ("vdd/2", "vdd"), "CKPB": ("vdd/2", "vdd")}
PORTS = ["D", "CKN", "CKNB", "CKP", "CKPB", "Q", "VDD", "VSS"]
EVERY = [(i, j) for i in range(2) for j in range(2)]


def latch_cell(netlist=Path("latch.spice")):
    return characterise.Cell("damask_c2latch_1", PORTS, {"Q": Function("D")}, netlist, dict(LEVELS), {}, {}, LATCH)


# Recipe

LATCH_TABLE = """kind = "tracks"
columns = [["XMN", "XMP"]]
[latch]
enable = "CKN"
data = "D"
output = "Q"
storage = "S"
open = { CKN = 1, CKNB = 0 }
"""


def test_latch_recipe_is_read():
    plan = recipe.parse(LATCH_TABLE)
    assert sequential.from_recipe(plan.latch).clocks == ["CKN", "CKNB"]


@pytest.mark.parametrize("change, words", [
    (('storage = "S"\n', ""), "exactly"),
    (("CKN = 1, CKNB = 0", "CKN = 0, CKNB = 1"), "opens with its enable"),
    (("CKNB = 0", "CKNB = 2"), "0 or 1"),
    (("CKNB = 0", "D = 0"), "lists the data"),
    (("[latch]", '[function]\nQ = "D"\n[latch]'), "takes its function from the latch"),
])
def test_garbled_latch_recipe_fails(change, words):
    with pytest.raises(recipe.RecipeError, match=words):
        recipe.parse(LATCH_TABLE.replace(*change))


# Levels of the clock pins

def test_clock_pins_sit_on_their_own_swing_when_open_and_closed():
    cell = latch_cell()
    assert [sequential.clock_level(cell, pin, 1, 3.3) for pin in LATCH.clocks] == [1.65, 0.0, 3.3, 1.65]
    assert [sequential.clock_level(cell, pin, 0, 3.3) for pin in LATCH.clocks] == [0.0, 1.65, 1.65, 3.3]


def test_data_arc_holds_the_clock_open():
    cell = latch_cell()
    arcs = characterise.cell_arcs(cell)
    assert [(arc.pin, arc.kind) for arc in arcs] == [("D", "combinational"), ("CKN", "rising_edge")]
    corner = characterise.Corner("typ_3p30V_27C", "tt", 3.3, 27)
    deck = characterise.arc_deck(cell, arcs[0], corner, [(0, 0)], (0.1,), (0.01,), "/pdk")
    for source in ("vckn ckn 0 1.65", "vcknb cknb 0 0", "vckp ckp 0 3.3", "vckpb ckpb 0 1.65"):
        assert source in deck.splitlines()


def test_storage_node_must_be_one_net_of_the_netlist(tmp_path):
    netlist = tmp_path / "latch.spice"
    netlist.write_text(".subckt damask_c2latch_1 D Q VDD VSS\nX0 Q s VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    assert sequential.storage_net(netlist, "damask_c2latch_1", "S") == "s"
    with pytest.raises(CharacteriseError, match="not one net"):
        sequential.storage_net(netlist, "damask_c2latch_1", "M")


# Reading the runs

def constraint_log(*lines):
    return "\n".join(["Circuit: * latch", *lines, ""])


def test_constraints_are_read_as_the_passing_end():
    found = sequential.parse_constraints(constraint_log(
        "CONSTRAINT 0 0 0.240234 0.238281", "CONSTRAINT 0 1 0.3 0.299", "CONSTRAINT 1 0 -0.5 -0.501",
        "CONSTRAINT 1 1 0.1 0.0995"), EVERY, "deck.sp")
    assert found == {(0, 0): 0.240234, (0, 1): 0.3, (1, 0): -0.5, (1, 1): 0.1}


@pytest.mark.parametrize("lines, words", [
    (("CONSTRAINT 0 0 0.24 0.238", "OPEN 0 1 0 1"), "never closed its bracket"),
    (("CONSTRAINT 0 1 0.24 0.238",), "no constraint at points"),
    (("CONSTRAINT 0 0 0.24 0.238", "CONSTRAINT 0 0 0.24 0.238"), "cannot read"),
    (("CONSTRAINT 0 0 0.24",), "cannot read"),
    (("CONSTRAINT 0 0 0.24 0.2", "CONSTRAINT 0 1 0.24 0.238"), "wider than its resolution"),
    (("CONSTRAINT 0 0 0.238 0.24", "CONSTRAINT 0 1 0.24 0.238"), "wider than its resolution"),
    (("CONSTRAINT 0 0 0.24 0.238", "CONSTRAINT 0 1 0.24 0.238", "CONSTRAINT 3 3 0.24 0.238"), "did not run"),
    (("Error: timestep too small", "CONSTRAINT 0 0 0.24 0.238"), "ngspice reported"),
])
def test_open_garbled_or_missing_search_fails(lines, words):
    with pytest.raises(CharacteriseError, match=words):
        sequential.parse_constraints(constraint_log(*lines), [(0, 0), (0, 1)], "deck.sp")


@pytest.mark.parametrize("order", [0, 1])
def test_pulse_width_is_the_wider_of_both_data_in_either_order(order):
    zero = {(0, 0): 0.26, (0, 1): 0.41}
    one = {(0, 0): 0.31, (0, 1): 0.38}
    tables = (zero, one) if order == 0 else (one, zero)
    assert sequential.worst_pulse(*tables) == {(0, 0): 0.31, (0, 1): 0.41}


def test_pulse_tables_of_different_points_fail():
    with pytest.raises(CharacteriseError, match="different points"):
        sequential.worst_pulse({(0, 0): 0.26}, {(0, 1): 0.31})


PIN_LINES = [f"PIN {pin} {held} {4.125e-15 + held * 1.65e-16:.6g} {-4.125e-15:.6g}"
             for held in (0, 1) for pin in ("CKN", "CKNB", "CKP", "CKPB")]


def test_clock_pin_capacitance_is_charge_over_its_swing():
    pins = sequential.parse_pins("\n".join(PIN_LINES), latch_cell(), 3.3, "deck.sp")
    # 4.125 fC over a swing of 1.65 V is 2.5 fF; the held bit adds 0.1 fF on the rising edge
    assert pins["CKN"]["rise"] == pytest.approx(0.00255)
    assert pins["CKN"]["rise_range"] == pytest.approx((0.0025, 0.0026))
    assert pins["CKPB"]["fall"] == pytest.approx(0.0025)


@pytest.mark.parametrize("lines, words", [
    (PIN_LINES[:-1], "no charge of CKPB holding 1"),
    ([*PIN_LINES[:-1], "PIN CKPB 1 4e-15"], "cannot read"),
    ([*PIN_LINES[:-1], "PIN CKPB 1 -4e-15 4e-15"], "took no charge"),
    ([*PIN_LINES, "PIN CLK 0 4e-15 -4e-15"], "cannot read"),
])
def test_missing_or_garbled_pin_charge_fails(lines, words):
    with pytest.raises(CharacteriseError, match=words):
        sequential.parse_pins("\n".join(lines), latch_cell(), 3.3, "deck.sp")


LEAK_LINES = ["LEAK 0 2.0e-12 3.3", "LEAK 1 1.8e-12 1e-9", "LEAK 2 2.0e-12 3.3", "LEAK 3 2.3e-12 3.3",
              "LEAK 4 1.7e-12 1e-9", "LEAK 5 1.8e-12 1e-9"]


def test_latch_leakage_is_read_in_picowatts():
    assert sequential.parse_leakage("\n".join(LEAK_LINES), 3.3, "deck.sp") == pytest.approx([2.0, 1.8, 2.0, 2.3,
                                                                                              1.7, 1.8])


@pytest.mark.parametrize("lines, words", [
    ([*LEAK_LINES[:4], "LEAK 4 1.7e-12 3.3", LEAK_LINES[5]], "holds its storage node"),
    (LEAK_LINES[:5], "no leakage for states \\[5\\]"),
    ([*LEAK_LINES[:5], "LEAK 5 garbled 1e-9"], "cannot read"),
])
def test_wrong_state_or_garbled_leakage_fails(lines, words):
    with pytest.raises(CharacteriseError, match=words):
        sequential.parse_leakage("\n".join(lines), 3.3, "deck.sp")


def test_leakage_conditions_name_the_clock_the_data_and_the_stored_bit():
    assert sequential.when((1, 0, 0), LATCH) == "CKN & !CKNB & CKP & !CKPB & !D"
    assert sequential.when((0, 1, 0), LATCH) == "!CKN & CKNB & !CKP & CKPB & D & !IQ"


# The search on a made-up storage node

SEARCH_DECK = """* search on a node that switches at a known offset
.param offset=0 threshold=0.5 stuck=0
.subckt made_up
bs s 0 v = (stuck == 0 && offset > threshold) ? 3.3 : 0
rs s 0 1k
.ends
x1 made_up
.control
{control}
quit
.endc
.end
"""


def run_search(tmp_path, points):
    control = "\n".join(sequential.search_control(points, "s", True, 1.65, "made up"))
    (tmp_path / "deck.sp").write_text(SEARCH_DECK.format(control=control))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    return run.stdout


def test_search_finds_known_offsets_from_its_neighbours_seed(tmp_path):
    thresholds = [0.5, 2.7, -3.0, -2.99]
    points = [(0, j, [f"alterparam threshold={value}"], 1.0, 0.1) for j, value in enumerate(thresholds)]
    found = sequential.parse_constraints(run_search(tmp_path, points), [(0, j) for j in range(4)], "deck.sp")
    print(f"search: {found} against {thresholds}")
    for j, value in enumerate(thresholds):
        assert value <= found[(0, j)] <= value + sequential.RESOLUTION


def test_search_whose_bracket_never_closes_fails(tmp_path):
    points = [(0, 0, ["alterparam stuck=1"], 1.0, 0.1)]
    text = run_search(tmp_path, points)
    assert "CONSTRAINT" not in text
    with pytest.raises(CharacteriseError, match="never closed its bracket"):
        sequential.parse_constraints(text, [(0, 0)], "deck.sp")


# Against the built library

def test_latch_clock_to_q_matches_a_deck_set_by_hand(tmp_path):
    assert BUILT_TYPICAL.is_file(), "run make lib first"
    hand = handdeck.delays(tmp_path, "latch_clock_delay.sp", EXTRACTED / "damask_c2latch_1.spice")

    pin = liberty.read(BUILT_TYPICAL).one("cell", "damask_c2latch_1").one("pin", "Q")
    timing = next(t for t in pin.find("timing") if t.attributes["related_pin"] == "CKN")
    assert timing.attributes["timing_type"] == "rising_edge"
    table = {}
    for edge in ("rise", "fall"):
        slews, loads, values = liberty.lookup(timing.one(f"cell_{edge}"))
        table[edge] = values[slews.index(0.2)][loads.index(0.025)]
    print(f"latch CKN to Q at 0.2 ns, 25 fF: hand deck {hand}, Liberty {table} (ns)")
    for edge in ("rise", "fall"):
        assert hand[edge] == pytest.approx(table[edge], rel=0.03)


def test_latch_liberty_states_its_constraints_and_levels():
    cell = liberty.read(BUILT_TYPICAL).one("cell", "damask_c2latch_1")
    group = cell.one("latch", "IQ", "IQN")
    assert group.attributes["enable"] == "CKN" and group.attributes["data_in"] == "D"
    kinds = sorted(t.attributes["timing_type"] for t in cell.one("pin", "D").find("timing"))
    assert kinds == ["combinational", "hold_falling", "setup_falling"] or kinds == ["hold_falling", "setup_falling"]
    assert cell.one("pin", "CKN").one("timing").attributes["timing_type"] == "min_pulse_width"
    for pin in LATCH.clocks:
        assert cell.one("pin", pin).attributes["input_voltage"].startswith("swing_")
