"""Characteriser, Liberty and Verilog tests"""

import os
import re
import tomllib
from pathlib import Path

import handdeck
import pytest

from damask import characterise, combinational, decks, liberty, verilog
from damask import function as logic
from damask.decks import CharacteriseError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TYPICAL = ROOT / "lib" / "damask_typ_3p30V_27C.lib"
EXTRACTED = ROOT / "build" / "extracted"
POINTS = [(0, 0), (0, 1), (1, 0), (1, 1)]
CORNER = decks.Corner("typ_3p30V_27C", "tt", 3.3, 27)
INVERTER_ARC = decks.Arc("damask_inv_1", "A", "Y", (), "negative_unate")


# Index limits

def test_library_indices_lie_within_limits():
    combinational.check_index(combinational.SLEWS, combinational.SLEW_LIMITS, "ns", "slew")
    combinational.check_index(combinational.LOADS, combinational.LOAD_LIMITS, "pF", "load")


@pytest.mark.parametrize("values, limits", [
    ((0.05, 5.0), combinational.SLEW_LIMITS),
    ((0.01, 0.2), combinational.SLEW_LIMITS),
    ((0.0005, 1.0), combinational.LOAD_LIMITS),
])
def test_index_at_its_limits_is_taken(values, limits):
    combinational.check_index(values, limits, "", "test")


@pytest.mark.parametrize("values, limits, words", [
    ((0.05, 5.001), combinational.SLEW_LIMITS, "outside"),
    ((0.0099, 0.2), combinational.SLEW_LIMITS, "outside"),
    ((0.001, 1.001), combinational.LOAD_LIMITS, "outside"),
    ((0.00049, 0.2), combinational.LOAD_LIMITS, "outside"),
    ((0.1, 0.1, 0.2), combinational.SLEW_LIMITS, "rise strictly"),
    ((0.2, 0.1), combinational.SLEW_LIMITS, "rise strictly"),
    ((0.1,), combinational.SLEW_LIMITS, "points"),
    (tuple(0.1 + 0.1 * k for k in range(14)), combinational.SLEW_LIMITS, "points"),
])
def test_index_past_a_limit_is_refused(values, limits, words):
    with pytest.raises(CharacteriseError, match=words):
        combinational.check_index(values, limits, "", "test")


# Functions and arcs

def test_nand_arcs_need_the_other_input_high():
    function = logic.Function("!(A & B)")
    sides, sense = logic.arcs(function, "A")
    assert sides == [{"B": 1}] and sense == "negative_unate"


def test_exclusive_or_is_not_unate():
    sides, sense = logic.arcs(logic.Function("A ^ B"), "A")
    assert sides == [{"B": 0}, {"B": 1}] and sense == "non_unate"


@pytest.mark.parametrize("text, values, result", [
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, False),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, True),
    ("A | B ^ C", {"A": 1, "B": 1, "C": 0}, True),
    ("!(A | B) ^ C", {"A": 0, "B": 0, "C": 1}, False),
])
def test_and_binds_tighter_than_exclusive_or_than_or(text, values, result):
    assert logic.Function(text)(values) == result


@pytest.mark.parametrize("text, inputs, result", [("1", [], True), ("0", [], False), ("!0", [], True),
                                                  ("A & 1", ["A"], True)])
def test_constants_read_as_tie_outputs(text, inputs, result):
    function = logic.Function(text)
    assert function.inputs == inputs
    assert function({name: 1 for name in inputs}) == result


@pytest.mark.parametrize("text", ["", "!(A & B", "A $ B", "A &", "A B", "2", "1 0", "10"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.Function(text)


# Worst-of picks

def point(rise_delay, fall_delay, capacitance):
    return {(0.1, 0.01): {
        "rise": {"delay": rise_delay, "slew": rise_delay * 2, "energy": rise_delay * 3},
        "fall": {"delay": fall_delay, "slew": fall_delay * 2, "energy": fall_delay * 3},
        "capacitance_rise": capacitance, "capacitance_fall": capacitance}}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_wins_in_either_order(order):
    states = [point(0.30, 0.10, 0.004), point(0.20, 0.15, 0.005)]
    if order:
        states.reverse()
    merged = combinational.slowest(states)[(0.1, 0.01)]
    assert merged["rise"] == {"delay": 0.30, "slew": 0.60, "energy": pytest.approx(0.90)}
    assert merged["fall"] == {"delay": 0.15, "slew": 0.30, "energy": pytest.approx(0.45)}
    assert merged["capacitance_rise"] == 0.005


def figures_of(leakage):
    arc = characterise.ArcTables("A", "Y", "negative_unate", (0.1,), (0.01,), point(0.2, 0.1, 0.004))
    return characterise.CellFigures("damask_inv_1", ["A"], {"Y": logic.Function("!A")}, leakage, [arc])


@pytest.mark.parametrize("leakage", [[1.5, 7.25], [7.25, 1.5]])
def test_cell_leakage_is_the_leakiest_state_in_either_order(leakage):
    text = "\n".join(liberty.cell_group(figures_of(leakage), 7.2576, {("damask_inv_1", "Y"): 0.2}))
    assert "cell_leakage_power : 7.25;" in text
    assert re.search(r'when : "!A";\s+value : ' + str(leakage[0]), text)


# Loads and max_capacitance

def test_load_index_scales_with_drive():
    cell = decks.Cell("damask_inv_4", ["A", "Y", "VDD", "VSS"], {"Y": logic.Function("!A")}, Path("x"), drive=4)
    assert combinational.cell_loads(cell) == tuple(round(4 * load, 6) for load in combinational.LOADS)
    cell.drive = 6
    with pytest.raises(decks.CharacteriseError, match="outside"):
        combinational.cell_loads(cell)


def sloped(name, slews):
    """Figures of one arc whose slowest output slew at each load of the library's index is given, in ns"""
    points = {}
    for input_slew in (0.1, 3.2):
        for load, slew in zip(combinational.LOADS, slews):
            scale = 1.0 if input_slew == 3.2 else 0.5
            points[(input_slew, load)] = {"rise": {"delay": 0.1, "slew": slew * scale, "energy": 0.0},
                                          "fall": {"delay": 0.1, "slew": slew * scale * 0.9, "energy": 0.0}}
    arc = characterise.ArcTables("A", "Y", "negative_unate", (0.1, 3.2), combinational.LOADS, points)
    return characterise.CellFigures(name, ["A"], {"Y": logic.Function("!A")}, [1.0, 1.0], [arc])


SLOW_SLEWS = [0.1, 0.3, 0.6, 1.0, 2.0, 3.0, 4.0]


def test_max_capacitance_is_the_load_where_the_slow_slew_meets_its_limit():
    # 3.2 ns lies a fifth of the way from 3.0 ns at 0.1 pF to 4.0 ns at 0.2 pF
    found = liberty.max_capacitances([sloped("damask_inv_1", SLOW_SLEWS)])
    assert found[("damask_inv_1", "Y")] == pytest.approx(0.12)


@pytest.mark.parametrize("last, expected", [(3.19, 0.2), (3.21, 0.1 + 0.1 * 0.2 / 0.21)])
def test_max_capacitance_just_inside_and_past_the_limit_at_the_last_load(last, expected):
    found = liberty.max_capacitances([sloped("damask_inv_1", SLOW_SLEWS[:-2] + [3.0, last])])
    assert found[("damask_inv_1", "Y")] == pytest.approx(expected)


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_takes_the_slower_of_two_arcs_in_either_order(order):
    fast, slow = sloped("damask_nand2_1", [s / 2 for s in SLOW_SLEWS]), sloped("damask_nand2_1", SLOW_SLEWS)
    arcs = [fast.arcs[0], slow.arcs[0]]
    if order:
        arcs.reverse()
    fast.arcs = arcs
    assert liberty.max_capacitances([fast])[("damask_nand2_1", "Y")] == pytest.approx(0.12)


def test_a_cell_past_the_slew_limit_at_its_lightest_load_is_refused():
    with pytest.raises(liberty.LibertyError, match="lightest load"):
        liberty.max_capacitances([sloped("damask_inv_1", [3.3] * 7)])


def tie(outputs):
    figures = characterise.CellFigures("damask_tiehi", [], {"HI": logic.Function("1")}, [12.5], [])
    figures.outputs = outputs
    return figures


def test_tie_cell_group_gives_its_output_capacitance_and_one_leakage():
    text = "\n".join(liberty.cell_group(tie({"HI": 0.0021}), 4.8, {}))
    print(text)
    assert 'function : "1";' in text and "capacitance : 0.0021;" in text
    assert "when" not in text and "max_capacitance" not in text
    assert re.search(r"leakage_power \(\) \{\s+value : 12.5;", text)


def test_tie_cell_group_without_its_output_capacitance_fails():
    with pytest.raises(KeyError):
        liberty.cell_group(tie({}), 4.8, {})


@pytest.mark.parametrize("text, message", [
    ("OUTPUT HI 2.1e-15\n", None),
    ("", "no capacitance for HI"),
    ("OUTPUT HI nan\n", "cannot read"),
    ("OUTPUT HI -2e-15\n", "cannot read"),
    ("OUTPUT HI\n", "cannot read"),
    ("OUTPUT LO 2e-15\n", "cannot read"),
    ("OUTPUT HI 2e-15\nOUTPUT HI 2e-15\n", "cannot read"),
    ("OUTPUT HI 2e-15\nError: no such vector\n", "ngspice reported"),
])
def test_output_capacitance_reader(text, message):
    if message is None:
        assert combinational.parse_outputs(text, ["HI"], "deck.sp") == {"HI": pytest.approx(0.0021)}
        return
    with pytest.raises(decks.CharacteriseError, match=message):
        combinational.parse_outputs(text, ["HI"], "deck.sp")


# Bends

@pytest.mark.parametrize("offset, bent", [(2.70, [1]), (2.80, [])])
def test_bend_just_past_its_share(offset, bent):
    xs = [0.0, 1.0, 2.0, 3.0]
    ys = [offset + x * x for x in xs]
    # The cubic gives offset + 2.25 at 1.5 and the line offset + 2.5, so 5% falls at offset 2.75
    found = combinational.bent_intervals(xs, ys)
    assert (1 in found) == bool(bent)


@pytest.mark.parametrize("scale, bent", [(0.0084, True), (0.0076, False)])
def test_bend_just_past_its_floor(scale, bent):
    xs = [0.0, 1.0, 2.0, 3.0]
    ys = [scale * x * x for x in xs]
    # At interval 1 the gap is scale / 4 against a floor of 0.002 ns, and the share is far above 5%
    assert (1 in combinational.bent_intervals(xs, ys)) == bent


def test_straight_table_gets_no_point():
    slews, loads = (0.1, 0.2, 0.4, 0.8), (0.01, 0.02, 0.04)
    table = {(s, c): 0.05 + s + 3 * c for s in slews for c in loads}
    assert combinational.added_points(slews, loads, [table]) == (slews, loads)


# Runs that fail

@pytest.mark.parametrize("log, words", [
    ("ngspice_timestep.out", "Timestep too small"),
    ("ngspice_missing.out", r"no measurement at points \[\(1, 0\)\]"),
    ("ngspice_garbled.out", "cannot read"),
    ("ngspice_measure_error.out", "out of interval"),
])
def test_failed_run_names_its_deck(log, words):
    text = (CASES / log).read_text()
    with pytest.raises(CharacteriseError, match=f"deck_{log}.sp.*{words}"):
        decks.parse_points(text, POINTS, f"deck_{log}.sp")


def test_full_log_is_read():
    found = decks.parse_points((CASES / "ngspice_full.out").read_text(), POINTS, "deck.sp")
    assert sorted(found) == POINTS and len(found[(0, 0)]) == 13


def test_nonzero_exit_fails_though_every_measurement_printed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(CharacteriseError, match=r"run1/deck.sp: ngspice exited with 1"):
        decks.run_deck("* empty\n.end\n", tmp_path / "run1", "/nonexistent")


def numbers(settled_fall, settled_rise):
    return [1e-10, 1e-10, 3.3e-14, -1e-14, settled_fall, 3.3e-11,
            1e-10, 1e-10, 3.3e-14, 1e-14, settled_rise, 3.3e-11, 3.3e-11]


@pytest.mark.parametrize("fall, rise, fails", [
    (0.066, 3.3, False), (0.0661, 3.3, True), (0.0, 3.234, False), (0.0, 3.2339, True)])
def test_output_must_settle_in_its_window(fall, rise, fails):
    call = lambda: decks.figures(numbers(fall, rise), INVERTER_ARC, CORNER, 0.1, 0.01, "deck.sp")
    if fails:
        with pytest.raises(CharacteriseError, match="deck.sp: Y stood at"):
            call()
    else:
        call()


def test_energy_takes_off_the_load_on_a_rising_output():
    result = decks.figures(numbers(0.0, 3.3), INVERTER_ARC, CORNER, 0.1, 0.01, "deck.sp")
    _, span = decks.window(0.1, 0.01)
    leakage = 3.3e-11 * span * 1e-9
    # 1e-14 C from 3.3 V is 33 fJ; 10 fF charged to 3.3 V takes 108.9 fJ from the supply
    assert result["fall"]["energy"] == pytest.approx((3.3e-14 - leakage) * 1e12, rel=1e-9)
    assert result["rise"]["energy"] == pytest.approx((3.3e-14 - leakage - 1.089e-13) * 1e12, rel=1e-9)


def test_pin_must_take_charge():
    bad = numbers(0.0, 3.3)
    bad[3] = 1e-14
    with pytest.raises(CharacteriseError, match="A took"):
        decks.figures(bad, INVERTER_ARC, CORNER, 0.1, 0.01, "deck.sp")


# Missing or garbled inputs

def test_missing_or_garbled_specification_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no such specification"):
        decks.read_corners(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[corner]]\nname = \"typ\"\nvdd = 3.3\n")
    with pytest.raises(CharacteriseError, match="lacks or garbles"):
        decks.read_corners(tmp_path / "bad.toml")
    (tmp_path / "empty.toml").write_text("kind = \"cells\"\n")
    with pytest.raises(CharacteriseError, match="no \\[\\[corner\\]\\]"):
        decks.read_corners(tmp_path / "empty.toml")


def test_corner_of_the_specification_is_read():
    corners = decks.read_corners(ROOT / "signoff" / "damask.limits.toml")
    assert [(c.name, c.process, c.vdd, c.temp, c.res) for c in corners] == [
        ("typ_3p30V_27C", "tt", 3.3, 27.0, "typ"), ("slow_3p00V_125C", "ss", 3.0, 125.0, "wcs")]


def test_process_without_diode_section_is_refused():
    with pytest.raises(CharacteriseError, match="no diode section"):
        decks.Corner("x", "sf", 3.3, 27).header("/nonexistent")


def test_missing_netlist_or_port_fails(tmp_path):
    functions = {"Y": logic.Function("!A")}
    with pytest.raises(CharacteriseError, match="make extract"):
        decks.read_cell("damask_inv_1", tmp_path / "none.spice", functions)
    (tmp_path / "inv.spice").write_text(".subckt damask_inv_1 A Z VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="pin Y"):
        decks.read_cell("damask_inv_1", tmp_path / "inv.spice", functions)


@pytest.mark.parametrize("text, words", [
    ("LEAK 0 1e-12\n", r"no leakage for states \[1\]"),
    ("LEAK 0 1e-12\nLEAK 1 x\n", "cannot read"),
    ("LEAK 0 1e-12\nLEAK 0 1e-12\nLEAK 1 1e-12\n", "cannot read"),
    ("LEAK 0 1e-12\nError: singular matrix\nLEAK 1 1e-12\n", "singular matrix"),
    ("LEAK 0 1e-12\nLEAK 1 1e-12\nLEAK 2 1e-12\n", "cannot read"),
    ("LEAK 0 1e-12\nLEAK 1 1e-12 3.3\n", "cannot read"),
])
def test_garbled_leakage_fails(text, words):
    with pytest.raises(CharacteriseError, match=f"leak.sp.*{words}"):
        decks.parse_leakage(text, 2, "leak.sp")


def test_leakage_is_supply_power_in_picowatts():
    assert decks.parse_leakage("LEAK 0 6.6e-12\nLEAK 1 9.9e-11\n", 2, "leak.sp") == [
        (pytest.approx(6.6),), (pytest.approx(99.0),)]


@pytest.mark.parametrize("watts, picowatts", [(-0.9e-15, 0.0), (0.9e-15, 0.0), (1.1e-15, 1.1e-3)])
def test_leakage_within_its_resolution_of_zero_is_zero(watts, picowatts):
    assert decks.parse_leakage(f"LEAK 0 {watts}\n", 1, "leak.sp") == [(pytest.approx(picowatts),)]


def test_leakage_below_zero_past_its_resolution_fails():
    with pytest.raises(CharacteriseError, match="less than nothing"):
        decks.parse_leakage("LEAK 0 -1.1e-15\n", 1, "leak.sp")


def test_run_pool_reports_each_run_and_passes_a_failure_on():
    said = []
    with decks.RunPool(2, said.append) as pool:
        counted = pool.submit("case one", lambda: [1, 2, 3], lambda result: f"{len(result)} points")
        plain = pool.submit("case two", lambda: "done")
        failed = pool.submit("case three", lambda: decks.refuse_errors("Error: singular matrix", "deck.sp"))
    assert counted.result() == [1, 2, 3] and plain.result() == "done"
    with pytest.raises(CharacteriseError, match="singular matrix"):
        failed.result()
    assert sorted(re.sub(r"[\d.]+ s$", "T s", line) for line in said) == [
        "damask: case one: 3 points, T s", "damask: case two: T s"]


def test_garbled_liberty_fails(tmp_path):
    (tmp_path / "a.lib").write_text("library (a) {\n  cell (b) {\n    area : 1;\n")
    with pytest.raises(liberty.LibertyError, match="ends inside a group"):
        liberty.read(tmp_path / "a.lib")
    (tmp_path / "b.lib").write_text("library (a) { cell (b) { area = 1; } }\n")
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read(tmp_path / "b.lib")
    with pytest.raises(liberty.LibertyError, match="no such Liberty"):
        liberty.read(tmp_path / "none.lib")


def test_garbled_lef_size_fails(tmp_path):
    (tmp_path / "a.lef").write_text("MACRO a\n  SIZE 1.44 5.04 ;\nEND a\n")
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.lef_areas(tmp_path / "a.lef")


# Specify delays

def delay_group(loads, values):
    text = (f'library (x) {{ cell (c) {{ pin (Y) {{ timing () {{ related_pin : "A"; cell_rise (t) {{ '
            f'index_1 ("0.1, 0.2"); index_2 ("{", ".join(map(str, loads))}"); '
            f'values ("9, 9, 9", "{", ".join(map(str, values))}"); }} }} }} }} }}')
    return text


@pytest.mark.parametrize("loads, values, expected", [
    ((0.005, 0.025, 0.05), (0.1, 0.2, 0.4), 0.2),
    ((0.004, 0.02, 0.048), (0.1, 0.2, 0.48), 0.2 + 0.28 * 5 / 28),
])
def test_specify_delay_is_taken_at_its_load_or_between_two(tmp_path, loads, values, expected):
    (tmp_path / "x.lib").write_text(delay_group(loads, values))
    cell = liberty.read(tmp_path / "x.lib").one("cell", "c")
    assert verilog.delay(cell, "Y", "A", "cell_rise") == pytest.approx(expected)


def test_specify_load_outside_the_table_is_refused(tmp_path):
    (tmp_path / "x.lib").write_text(delay_group((0.03, 0.05, 0.1), (0.1, 0.2, 0.4)))
    cell = liberty.read(tmp_path / "x.lib").one("cell", "c")
    with pytest.raises(verilog.VerilogError, match="does not reach"):
        verilog.delay(cell, "Y", "A", "cell_rise")


# Committed views

def test_specify_delays_are_the_typical_table_at_their_point():
    cells = {c.arguments[0]: c for c in liberty.read(TYPICAL).find("cell")}
    text = (ROOT / "verilog" / "damask.v").read_text()
    paths = re.findall(r"module (\w+)|\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
    checked = 0
    module = None
    for name, pin, output, rise, fall in paths:
        if name:
            module = name
            continue
        timing = [t for t in cells[module].one("pin", output).find("timing") if t.attributes["related_pin"] == pin]
        for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
            slews, loads, values = liberty.lookup(timing[0].one(kind))
            line = values[slews.index(verilog.SPECIFY_SLEW)]
            pairs = list(zip(loads, line))
            (low, below), (high, above) = next((a, b) for a, b in zip(pairs, pairs[1:])
                                               if a[0] <= verilog.SPECIFY_LOAD <= b[0])
            table = below + (above - below) * (verilog.SPECIFY_LOAD - low) / (high - low)
            assert float(value) == pytest.approx(table, abs=0.0006)
        checked += 1
    # Setup, hold and pulse width carry no delay
    arcs = sum(1 for cell in cells.values() for pin in cell.find("pin") for timing in pin.find("timing")
               if timing.find("cell_rise"))
    print(f"{checked} specify paths against {arcs} Liberty delay arcs")
    assert checked == arcs > 0


def test_inverter_delay_matches_a_deck_set_by_hand(tmp_path):
    hand = handdeck.delays(tmp_path, "inv_1_delay.sp", EXTRACTED / "damask_inv_1.spice")

    timing = liberty.read(TYPICAL).one("cell", "damask_inv_1").one("pin", "Y").one("timing")
    table = {}
    for edge in ("rise", "fall"):
        slews, loads, values = liberty.lookup(timing.one(f"cell_{edge}"))
        table[edge] = values[slews.index(0.2)][loads.index(0.025)]
    print(f"inverter at 0.2 ns, 25 fF: hand deck {hand}, Liberty {table} (ns)")

    # The edges differ by more than twice the tolerance, so a swap would fail
    assert abs(table["rise"] - table["fall"]) > 0.06 * table["fall"]
    for edge in ("rise", "fall"):
        assert hand[edge] == pytest.approx(table[edge], rel=0.03)


# Gate oxide thickness of the kit's thick-oxide model cards, in m
OXIDE = {"sg13_hv_nmos": 7.4256e-9, "sg13_hv_pmos": 6.945e-9}
PERMITTIVITY = 3.9 * 8.854e-12


def test_inverter_pin_capacitance_against_its_gate_area():
    netlist = (EXTRACTED / "damask_inv_1.spice").read_text()
    gates = 0.0
    for model, width, length in re.findall(r"^X\S+ \S+ A \S+ \S+ (\S+) .*\bw=([\d.]+)u l=([\d.]+)u", netlist, re.M):
        gates += width_area(width, length) * PERMITTIVITY / OXIDE[model]
    wires = sum(float(value) for value in re.findall(r"^Cw\S+ (?:A \S+|\S+ A) (\S+)$", netlist, re.M))
    hand = (gates + wires) * 1e12
    pin = liberty.read(TYPICAL).one("cell", "damask_inv_1").one("pin", "A")
    table = float(pin.attributes["capacitance"])
    print(f"inverter A: oxide {gates * 1e15:.3f} fF and wiring {wires * 1e15:.3f} fF give {hand * 1e3:.3f} fF; "
          f"Liberty {table * 1e3:.3f} fF")

    # A gate holds the whole oxide capacitance only in inversion, so the pin sits a little below it
    assert 0.7 * hand < table < 1.05 * hand


def width_area(width, length):
    return float(width) * float(length) * 1e-12


# Levels and bias of half-swing pins

@pytest.mark.parametrize("text, value", [("vdd/2", 1.65), ("vdd*3/8", 1.2375), (0, 0.0), ("vdd - 0.3", 3.0)])
def test_level_reads_as_volts(text, value):
    assert decks.voltage(text, 3.3) == pytest.approx(value)


@pytest.mark.parametrize("text", ["vdd/0", "vss/2", "vdd**2", "abs(vdd)", "", "vdd/"])
def test_garbled_level_fails(text):
    with pytest.raises(CharacteriseError, match="level"):
        decks.voltage(text, 3.3)


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no such configuration"):
        decks.read_settings(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text('[[cell]]\nname = "x"\nlevels = {Y = [0]}\n')
    with pytest.raises(CharacteriseError, match="low and a high"):
        decks.read_settings(tmp_path / "bad.toml")
    (tmp_path / "broken.toml").write_text('[[cell]\n')
    with pytest.raises(CharacteriseError, match="broken.toml"):
        decks.read_settings(tmp_path / "broken.toml")


def test_recipe_swing_comes_before_drive_levels_and_rails():
    functions = {"Y": logic.Function("A")}
    cell = decks.Cell("c", ["A", "Y", "B", "VDD", "VSS"], functions, Path("x"),
                             levels={"A": (0, "vdd/2"), "Y": ("vdd/8", "vdd*3/8")}, swings={"Y": ("vdd/2", "vdd")})
    assert cell.swing("Y", 3.0) == (1.5, 3.0)
    assert cell.swing("A", 3.0) == (0.0, 1.5)
    assert cell.swing("B", 3.0) == (0.0, 3.0)
    assert cell.stated() == ["A", "Y"]


def test_driver_settings_are_read_from_the_configuration():
    settings = decks.read_settings(ROOT / "signoff" / "cells.toml")
    assert settings["damask_hsdrv_1"]["bias"] == {"HVDD": "vdd/2"}
    assert set(settings["damask_hsdrv_1"]["levels"]) == {"CKN", "CKNB", "CKP", "CKPB"}


def test_sequential_settings_are_read_through_the_configuration_s_includes():
    settings = decks.read_settings("signoff/damask.toml")
    assert {"damask_hsdrv_1", "damask_c2latch_1", "damask_c2dff_1"} <= set(settings)
    assert settings["damask_c2dff_1"]["driven"] == ["CKNB", "CKPB"]
    assert "damask_c2dff_1" not in decks.read_settings("signoff/central.toml")


@pytest.mark.parametrize("include, words", [
    ('"missing.toml"', "no such configuration"),
    ("3", "include must name"),
    ('["SELF"]', "included twice"),
    ('["OTHER", "OTHER"]', "included twice"),
    ('"TWIN"', "two \\[\\[cell\\]\\] tables"),
])
def test_missing_circular_or_doubled_include_fails(tmp_path, include, words):
    config, other, twin = tmp_path / "config.toml", tmp_path / "other.toml", tmp_path / "twin.toml"
    other.write_text("")
    twin.write_text('[[cell]]\nname = "c"\n')
    include = include.replace("SELF", str(config)).replace("OTHER", str(other)).replace("TWIN", str(twin))
    config.write_text(f'include = {include}\n[[cell]]\nname = "c"\n')
    with pytest.raises(decks.CharacteriseError, match=words):
        decks.read_settings(config)


def test_output_deck_reads_an_ideal_tie_output_by_hand(tmp_path):
    """A tie output of 10 kohm to VDD and 5 fF to VSS reads 5 fF, whatever the resistor conducts"""
    netlist = tmp_path / "tie.spice"
    netlist.write_text(".subckt damask_tiehi HI VDD VSS\nr1 hi vdd 10k\nc1 hi vss 5f\n.ends\n")
    cell = decks.Cell("damask_tiehi", ["HI", "VDD", "VSS"], {"HI": logic.Function("1")}, netlist)
    corner = decks.Corner("typ_3p30V_27C", "tt", 3.3, 27)
    deck = combinational.output_deck(cell, corner, os.environ["PDK_ROOT"])
    text = decks.run_deck(deck, tmp_path / "run", os.environ["PDK_ROOT"])
    found = combinational.parse_outputs(text, ["HI"], tmp_path / "run" / "deck.sp")
    print(f"output deck: HI {found['HI'] * 1000:.4f} fF against 5 fF")
    assert found["HI"] == pytest.approx(0.005, rel=1e-3)


# Part of the library

LIBRARY = """/* header */
library (x) {
  nom_voltage : 3.3;
  cell (a) {
    area : 1;
  }
  cell (b) {
    area : 2;
    pin (Y) {
      direction : "output";
    }
  }
  cell (c) {
    area : 3;
  }
}
"""


def test_subset_keeps_the_header_and_the_named_cells_only(tmp_path):
    text = liberty.subset(LIBRARY, ["a", "c"], "x.lib")
    (tmp_path / "part.lib").write_text(text)
    library = liberty.read(tmp_path / "part.lib")
    print(text)
    assert [cell.arguments[0] for cell in library.find("cell")] == ["a", "c"]
    assert library.attributes["nom_voltage"] == "3.3"
    assert text.startswith("/* The cells a, c of x.lib")


@pytest.mark.parametrize("text, message", [
    (LIBRARY, "no cell d"),
    (LIBRARY.replace("  }\n  cell (c)", "  cell (c)", 1), "opens inside cell b"),
    (LIBRARY.replace("    area : 3;\n  }\n}", "    area : 3;\n}"), "cell c does not close"),
])
def test_subset_of_a_garbled_or_short_library_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.subset(text, ["a", "d"] if message == "no cell d" else ["a"], "x.lib")


def test_central_subset_of_the_committed_liberty_holds_the_central_cells(tmp_path):
    names = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())["library"]["cells"]
    (tmp_path / "part.lib").write_text(liberty.subset(TYPICAL.read_text(), names, TYPICAL))
    found = sorted(cell.arguments[0] for cell in liberty.read(tmp_path / "part.lib").find("cell"))
    print(f"central subset: {found}")
    assert found == sorted(names)
