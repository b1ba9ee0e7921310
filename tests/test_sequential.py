"""Latch and flip-flop characterisation tests"""

import os
from pathlib import Path

import handdeck
import pytest

from damask import characterise, combinational, constraints, decks, liberty, recipe, sequential
from damask.decks import CharacteriseError
from damask.function import Function

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BUILT_TYPICAL = ROOT / "build" / "lib" / "damask_typ_3p30V_27C.lib"
BUILT_DRIVER = ROOT / "build" / "characterise" / "typ_3p30V_27C" / "damask_hsdrv_1"
BUILT_LINES = {load: BUILT_DRIVER / f"lines_{load}" / "lines.txt" for load in sequential.LINE_LOADS}
EXTRACTED = ROOT / "build" / "extracted"
LATCH = sequential.Latch("CKN", "D", "Q", "S", {"CKN": 1, "CKNB": 0, "CKP": 1, "CKPB": 0})
LEVELS = {"CKN": (0, "vdd/2"), "CKNB": (0, "vdd/2"), "CKP": ("vdd/2", "vdd"), "CKPB": ("vdd/2", "vdd")}
PORTS = ["D", "CKN", "CKNB", "CKP", "CKPB", "Q", "VDD", "VSS"]


FLIPFLOP = sequential.Latch("CKN", "D", "Q", "S", {"CKN": 1, "CKNB": 0, "CKP": 1, "CKPB": 0}, "flipflop", "M")
FLIPFLOP_NETLIST = """.subckt damask_c2dff_1 D CKN CKNB CKP CKPB Q VDD VSS
X0 mf m VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Q s VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
"""


def latch_cell(netlist=Path("latch.spice")):
    return decks.Cell("damask_c2latch_1", PORTS, {"Q": Function("D")}, netlist, dict(LEVELS), {}, {}, LATCH)


def flipflop_cell(tmp_path):
    netlist = tmp_path / "flipflop.spice"
    netlist.write_text(FLIPFLOP_NETLIST)
    return decks.Cell("damask_c2dff_1", PORTS, {"Q": Function("D")}, netlist, dict(LEVELS), {}, {}, FLIPFLOP,
                      ["CKNB", "CKPB"])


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


FLIPFLOP_TABLE = """kind = "tracks"
columns = [["XMN", "XMP"]]
[flipflop]
clock = "CKN"
data = "D"
output = "Q"
master = "M"
storage = "S"
high = { CKN = 1, CKNB = 0 }
"""


def test_flipflop_recipe_is_read():
    flop = sequential.from_flipflop(recipe.parse(FLIPFLOP_TABLE).flipflop)
    assert (flop.flipflop, flop.enable, flop.master, flop.storage, flop.clocks) == (True, "CKN", "M", "S",
                                                                                   ["CKN", "CKNB"])


@pytest.mark.parametrize("change, words", [
    (('master = "M"\n', ""), "exactly"),
    (('master = "M"', 'master = "s"'), "two nets"),
    (("CKN = 1, CKNB = 0", "CKN = 0, CKNB = 1"), "is 1 while CLK = 1"),
    (("CKNB = 0", "CKNB = true"), "0 or 1"),
    (("CKNB = 0", "Q = 0"), "lists the data or output"),
    (("[flipflop]", '[function]\nQ = "D"\n[flipflop]'), "from the flipflop table alone"),
    (("[flipflop]", '[latch]\nenable = "CKN"\ndata = "D"\noutput = "Q"\nstorage = "S"\nopen = { CKN = 1 }\n'
                    '[flipflop]'), "from the flipflop table alone"),
])
def test_garbled_flipflop_recipe_fails(change, words):
    with pytest.raises(recipe.RecipeError, match=words):
        recipe.parse(FLIPFLOP_TABLE.replace(*change))


# Levels of the clock pins

def test_clock_pins_sit_on_their_own_swing_when_open_and_closed():
    cell = latch_cell()
    assert [sequential.clock_level(cell, pin, 1, 3.3) for pin in LATCH.clocks] == [1.65, 0.0, 3.3, 1.65]
    assert [sequential.clock_level(cell, pin, 0, 3.3) for pin in LATCH.clocks] == [0.0, 1.65, 1.65, 3.3]


def test_data_arc_holds_the_clock_open():
    cell = latch_cell()
    arcs = characterise.cell_arcs(cell)
    assert [(arc.pin, arc.kind) for arc in arcs] == [("D", "combinational"), ("CKN", "rising_edge")]
    corner = decks.Corner("typ_3p30V_27C", "tt", 3.3, 27)
    deck = combinational.arc_deck(cell, arcs[0], corner, [(0, 0)], (0.1,), (0.01,), "/pdk")
    for source in ("vckn ckn 0 1.65", "vcknb cknb 0 0", "vckp ckp 0 3.3", "vckpb ckpb 0 1.65"):
        assert source in deck.splitlines()


def test_flipflop_has_its_clock_arc_alone(tmp_path):
    arcs = characterise.cell_arcs(flipflop_cell(tmp_path))
    assert [(arc.pin, arc.output, arc.kind) for arc in arcs] == [("CKN", "Q", "rising_edge")]


CORNER = decks.Corner("typ_3p30V_27C", "tt", 3.3, 27)
# Every pin on a straight ramp with the reference pin's timing, at a light load
# whose CKN takes 0.3 ns from 20% to 80% and a rated load whose CKN takes 0.6 ns
LIGHT = {True: 0.3, False: 0.3}
RATED = {True: 0.6, False: 0.6}
ALIGNED = {(pin, rising): ((-0.5, 0.0), (0.5, 1.0)) for pin in sequential.LINES for rising in (True, False)}
TOGETHER = sequential.Lines(sequential.LineTiming(ALIGNED, LIGHT), sequential.LineTiming(ALIGNED, RATED))

# Made-up lines, each on a straight ramp: on CLK rising CKNB crosses 50% four
# ramps before CKN with an edge 0.6 ramps long and CKP one ramp after it; on
# CLK falling CKPB crosses two ramps after CKN with an edge two ramps long
def ramp(centre, length=1.0):
    return ((centre - length / 2, 0.0), (centre + length / 2, 1.0))


SKEWED_EDGES = {
    ("CKN", True): ramp(0), ("CKNB", True): ramp(-4, 0.6), ("CKP", True): ramp(1), ("CKPB", True): ramp(0),
    ("CKN", False): ramp(0), ("CKNB", False): ramp(0), ("CKP", False): ramp(0), ("CKPB", False): ramp(2, 2),
}
SKEWED = sequential.Lines(sequential.LineTiming(SKEWED_EDGES, LIGHT), sequential.LineTiming(SKEWED_EDGES, RATED))

# At the light load CKNB leads CKN by one ramp on CLK rising, and at the rated
# load by two ramps
LEADING = sequential.Lines(sequential.LineTiming({**ALIGNED, ("CKNB", True): ramp(-1)}, LIGHT),
                           sequential.LineTiming({**ALIGNED, ("CKNB", True): ramp(-2)}, RATED))


def blended(centre, ramp_name, blend, light, rated, scale="", below=0, above=0):
    edge = blend.split("_")[1]
    return (f"{{({centre} + {ramp_name} * ((1 - {blend}) * ({light}) + {blend} * ({rated})) + below_{edge} * ({below}) "
            f"+ above_{edge} * ({above})){scale}}}")


@pytest.mark.parametrize("edge, stored", [("rise", "3.3"), ("fall", "0")])
def test_flipflop_constraint_run_starts_holding_the_old_bit_and_raises_its_clock(tmp_path, edge, stored):
    deck = sequential.constraint_circuit(flipflop_cell(tmp_path), CORNER, edge, "/pdk", TOGETHER).splitlines()
    assert (f"vunit_ckn unit_ckn 0 pwl(0 0 {blended('tclock', 'cramp', 'blend_rise', -0.5, -0.5, ' * 1e-9')} 0 "
            f"{blended('tclock', 'cramp', 'blend_rise', 0.5, 0.5, ' * 1e-9')} 1)") in deck
    assert f".nodeset v(x1.m)={{{stored}}} v(x1.s)={{{stored}}}" in deck
    assert ".option rshunt=1e12" in deck
    assert "bckn ckn_drive 0 v = 0 + (1.65) * v(unit_ckn)" in deck


def test_flipflop_constraint_run_moves_each_pin_on_its_own_edge_of_clk_rising(tmp_path):
    deck = sequential.constraint_circuit(flipflop_cell(tmp_path), CORNER, "rise", "/pdk", SKEWED).splitlines()
    assert (f"vunit_cknb unit_cknb 0 pwl(0 0 {blended('tclock', 'cramp', 'blend_rise', -4.3, -4.3, ' * 1e-9')} 0 "
            f"{blended('tclock', 'cramp', 'blend_rise', -3.7, -3.7, ' * 1e-9')} 1)") in deck
    assert (f"vunit_ckpb unit_ckpb 0 pwl(0 0 {blended('tclock', 'cramp', 'blend_rise', -0.5, -0.5, ' * 1e-9')} 0 "
            f"{blended('tclock', 'cramp', 'blend_rise', 0.5, 0.5, ' * 1e-9')} 1)") in deck


def test_latch_constraint_run_closes_its_enable_on_clk_falling_with_no_node_set():
    deck = sequential.constraint_circuit(latch_cell(CASES / "ideal_latch.spice"), CORNER, "rise", "/pdk", SKEWED)
    assert (f"vunit_ckpb unit_ckpb 0 pwl(0 1 {blended('tclock', 'cramp', 'blend_fall', 1, 1, ' * 1e-9')} 1 "
            f"{blended('tclock', 'cramp', 'blend_fall', 3, 3, ' * 1e-9')} 0)") in deck
    assert ".nodeset" not in deck and "rshunt=1e12" in deck


def test_flipflop_pulse_run_pulses_from_either_level(tmp_path):
    deck = sequential.pulse_circuit(flipflop_cell(tmp_path), CORNER, "/pdk", SKEWED)
    assert "bunit_ckn unit_ckn 0 v = high * max(0, " in deck
    assert "(1 - high) * (1 - max(0, " in deck
    assert ("(time - (topen + cramp * ((1 - blend_rise) * (-4.3) + blend_rise * (-4.3)) + below_rise * (0) + "
            "above_rise * (0)) * 1e-9) / (cramp * max(((1 - blend_rise) * (0.6) + blend_rise * (0.6)), 1e-6) * "
            "1e-9)") in deck
    assert ".nodeset v(x1.m)={3.3 - old} v(x1.s)={3.3 - old}" in deck


def test_clock_deck_opens_each_window_where_the_first_pin_moves(tmp_path):
    cell = flipflop_cell(tmp_path)
    deck = sequential.clock_deck(cell, sequential.clock_arc(cell), CORNER, [(0, 0)], (0.06,), (0.001,), "/pdk",
                                 SKEWED)
    lines = deck.splitlines()
    t3 = float(next(line for line in lines if line.startswith("alterparam t3=")).split("=")[1].rstrip("n"))
    trigger = next(line for line in lines if line.startswith("meas tran delay1"))
    assert f"td={t3 - 4.3 * 0.1:.6g}n" in trigger
    first, last = (blended("t3", "ramp", "blend_rise", time, time) for time in (-4.3, -3.7))
    assert f"{first} 0 {last} 1" in deck


def test_clock_deck_blends_the_two_loads_at_each_points_ramp(tmp_path):
    cell = flipflop_cell(tmp_path)
    ramps = [decks.window(slew, 0.001)[0] for slew in (0.1, 0.4, 0.7)]
    deck = sequential.clock_deck(cell, sequential.clock_arc(cell), CORNER, [(0, 0), (1, 0), (2, 0)], (0.1, 0.4, 0.7),
                                 (0.001,), "/pdk", LEADING)
    blends = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("alterparam blend_rise=")]
    assert blends == pytest.approx([LEADING.blend(ramp, True) for ramp in ramps], abs=1e-5)
    assert f"{blended('t3', 'ramp', 'blend_rise', -1.5, -2.5, below=-2, above=-1)} 0" in deck


# Blend of the light and the rated load

@pytest.mark.parametrize("slew", [0.1, 0.29, 0.31, 0.45, 0.59, 0.61, 3.0])
def test_blend_takes_the_light_shape_below_the_light_ramp_and_the_rated_one_above(slew):
    ramp = slew / (decks.SLEW_HIGH - decks.SLEW_LOW)
    share = (ramp - 0.5) / (1.0 - 0.5)
    expected = 0.0 if ramp <= 0.5 else 1.0 if ramp >= 1.0 else share * 1.0 / ramp
    below, above = min(0.0, ramp - 0.5), max(0.0, ramp - 1.0)
    assert LEADING.blend(ramp, True) == pytest.approx(expected)
    assert LEADING.parameters(ramp) == pytest.approx({"blend_rise": expected, "blend_fall": expected,
                                                      "below_rise": below, "below_fall": below,
                                                      "above_rise": above, "above_fall": above})


@pytest.mark.parametrize("slew, lead", [(0.06, 0.7), (0.15, 0.25), (0.3, -0.5), (0.45, -1.25), (0.6, -2.0),
                                        (0.9, -3.5)])
def test_lead_follows_one_line_through_both_loads_and_beyond(slew, lead):
    start, end = LEADING.edge("CKNB", True)
    assert start[2:4] == pytest.approx((-2, -1))
    middle = [(first + second) / 2 for first, second in zip(start[:2], end[:2])]
    assert middle == pytest.approx([-1, -2])
    ramp = slew / 0.6
    placed = LEADING.placed("CKNB", True, ramp)
    assert ramp * (placed[0][0] + placed[-1][0]) / 2 == pytest.approx(lead)


@pytest.mark.parametrize("pins", [["CKN", "CKNB"], ["CKNB", "CKN"]])
def test_window_follows_the_pins_as_placed_for_the_ramp(pins):
    lines = sequential.Lines(sequential.LineTiming({**ALIGNED, ("CKNB", True): ramp(-1)}, LIGHT),
                             sequential.LineTiming({**ALIGNED, ("CKNB", True): ramp(-2, 1.2)}, RATED))
    # At twice the rated ramp CKNB's 50% crossing lies 5.0 ns before CKN's and its edge starts 1.2 ns earlier
    assert lines.before(pins, True, 2.0) == pytest.approx((5.0 + 1.2) / 2.0)
    assert lines.shortest(pins, True, 2.0) == pytest.approx(1.0)
    assert lines.after(pins, True, 2.0) == pytest.approx(0.5)
    # At the light ramp the light shape stands as it is
    assert lines.before(pins, True, 0.5) == pytest.approx(1.5)


def test_a_pin_that_never_passes_half_its_edge_fails():
    stuck = {**ALIGNED, ("CKP", True): ((-0.5, 0.0), (0.5, 0.4))}
    lines = sequential.Lines(sequential.LineTiming(stuck, LIGHT), sequential.LineTiming(stuck, RATED))
    with pytest.raises(CharacteriseError, match="does not pass 50%"):
        lines.edge("CKP", True)


def test_blend_refuses_a_rated_ramp_no_longer_than_the_light_one():
    lines = sequential.Lines(sequential.LineTiming(ALIGNED, RATED), sequential.LineTiming(ALIGNED, LIGHT))
    with pytest.raises(CharacteriseError, match="not longer"):
        lines.blend(0.5, True)
    with pytest.raises(CharacteriseError, match="not longer"):
        sequential.Lines(sequential.LineTiming(ALIGNED, RATED), sequential.LineTiming(ALIGNED, RATED)).blend(0.5, True)


def test_blend_refuses_loads_taken_on_different_shares():
    other = {**ALIGNED, ("CKP", True): ((-0.5, 0.0), (0.0, 0.4), (0.5, 1.0))}
    lines = sequential.Lines(sequential.LineTiming(ALIGNED, LIGHT), sequential.LineTiming(other, RATED))
    with pytest.raises(CharacteriseError, match="different shares"):
        lines.edge("CKP", True)


# Timing of the driver's lines

@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_first_start_and_last_end_in_either_order(order):
    pins = ["CKN", "CKNB", "CKP"][::order]
    assert SKEWED.before(pins, True, 0.7) == pytest.approx(4.3)
    assert SKEWED.after(pins, True, 0.7) == pytest.approx(1.5)
    assert SKEWED.shortest(pins, True, 0.7) == pytest.approx(0.6)
    assert SKEWED.before(["CKPB"], False, 0.7) == 0.0


def test_line_timing_of_a_missing_pin_fails():
    with pytest.raises(CharacteriseError, match="no timing of clock pin CKX"):
        SKEWED.edge("CKX", True)


def made_up_lines(step=0.01):
    """Waveforms of the four lines over the timed cycle, as line_deck writes them: straight ramps, CKN's
    taking 1 ns from 42.5 ns on CLK rising and from 52.5 ns on CLK falling. CKNB moves 0.4 ns earlier in
    half the time on CLK rising, CKP 0.2 ns later, and CKPB 0.3 ns later in twice the time on CLK falling."""
    def ramp_at(time, start, length):
        return min(1.0, max(0.0, (time - start) / length))

    rows = []
    for k in range(int(round(22.0 / step)) + 1):
        time = 41.0 + k * step
        ckn = 1.65 * (ramp_at(time, 42.5, 1.0) - ramp_at(time, 52.5, 1.0))
        cknb = 1.65 * (1 - ramp_at(time, 42.35, 0.5) + ramp_at(time, 52.5, 1.0))
        ckp = 1.65 + 1.65 * (ramp_at(time, 42.7, 1.0) - ramp_at(time, 52.5, 1.0))
        ckpb = 3.3 - 1.65 * (ramp_at(time, 42.5, 1.0) - ramp_at(time, 52.3, 2.0))
        rows.append(f"{time * 1e-9:.9e} {ckn:.6f} {cknb:.6f} {ckp:.6f} {ckpb:.6f}")
    return "\n".join(rows) + "\n"


def test_line_timing_is_read_against_ckn_on_each_edge():
    timing = sequential.line_timing(made_up_lines(), "lines.txt")
    assert timing.reference == pytest.approx({True: 0.6, False: 0.6})
    half = lambda pin, rising: dict((share, time) for time, share in timing.edge(pin, rising))
    assert half("CKN", True)[0.5] == pytest.approx(0.0, abs=1e-3)
    assert half("CKNB", True)[0.5] == pytest.approx(-0.4, abs=1e-3)
    assert half("CKNB", True)[0.8] - half("CKNB", True)[0.2] == pytest.approx(0.3, abs=1e-3)
    assert half("CKP", True)[0.5] == pytest.approx(0.2, abs=1e-3)
    assert half("CKPB", False)[0.5] == pytest.approx(0.3, abs=1e-3)
    assert timing.edge("CKN", True)[0] == pytest.approx((-0.5, 0.0), abs=1e-3)
    assert timing.edge("CKN", True)[-1] == pytest.approx((0.5, 1.0), abs=1e-3)
    assert "CKNB -0.400 ns x0.50" in sequential.describe_lines(timing)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(" 0.000000 ", " bogus "), "cannot read"),
    (lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()), "cannot read"),
    (lambda text: "\n".join(text.splitlines()[:1500]), "do not cover"),
    (lambda text: "", "do not cover"),
    (lambda text: "\n".join(reversed(text.splitlines())), "cannot read"),
    (lambda text: "\n".join(" ".join(line.split()[:3] + ["3.3", line.split()[4]]) for line in text.splitlines()),
     "CKP does not move"),
])
def test_garbled_line_waveforms_fail(change, words):
    with pytest.raises(CharacteriseError, match=words):
        sequential.line_timing(change(made_up_lines()), "lines.txt")


def test_flipflop_leakage_sets_an_open_master_on_its_data(tmp_path):
    deck = sequential.leakage_deck(flipflop_cell(tmp_path), CORNER, "/pdk", "s").splitlines()
    assert ".nodeset v(x1.s)={(1 - stored) * 3.3}" in deck
    assert ".nodeset v(x1.m)={(1 - (opened ? stored : data)) * 3.3}" in deck
    assert sum(line.startswith("echo LEAK") for line in deck) == 8


def test_storage_node_must_be_one_net_of_the_netlist(tmp_path):
    netlist = tmp_path / "latch.spice"
    netlist.write_text(".subckt damask_c2latch_1 D Q VDD VSS\nX0 Q s VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    assert sequential.storage_net(netlist, "damask_c2latch_1", "S") == "s"
    with pytest.raises(CharacteriseError, match="not one net"):
        sequential.storage_net(netlist, "damask_c2latch_1", "M")


# Reading the runs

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
    assert sequential.latch_leakage("\n".join(LEAK_LINES), 3.3, "deck.sp") == pytest.approx([2.0, 1.8, 2.0, 2.3,
                                                                                              1.7, 1.8])


@pytest.mark.parametrize("lines, words", [
    ([*LEAK_LINES[:4], "LEAK 4 1.7e-12 3.3", LEAK_LINES[5]], "holds its storage node"),
    (LEAK_LINES[:5], "no leakage for states \\[5\\]"),
    ([*LEAK_LINES[:5], "LEAK 5 garbled 1e-9"], "cannot read"),
    ([*LEAK_LINES[:5], "LEAK 5 1.8e-12"], "cannot read"),
])
def test_wrong_state_or_garbled_leakage_fails(lines, words):
    with pytest.raises(CharacteriseError, match=words):
        sequential.latch_leakage("\n".join(lines), 3.3, "deck.sp")


FLOP_LEAK = [f"LEAK {k} 3.0e-12 {3.3 if not stored else 1e-9}" for k, (_, _, stored) in
             enumerate(sequential.FLIPFLOP_STATES)]


def test_flipflop_leakage_reads_eight_states_each_on_its_stored_bit():
    assert sequential.FLIPFLOP_STATES[:2] == ((1, 0, 0), (1, 1, 0)) and len(set(sequential.FLIPFLOP_STATES)) == 8
    found = sequential.latch_leakage("\n".join(FLOP_LEAK), 3.3, "deck.sp", sequential.FLIPFLOP_STATES)
    assert found == pytest.approx([3.0] * 8)
    lost = [*FLOP_LEAK[:5], "LEAK 5 3.0e-12 1e-9", *FLOP_LEAK[6:]]
    with pytest.raises(CharacteriseError, match="state 5 holds its storage node"):
        sequential.latch_leakage("\n".join(lost), 3.3, "deck.sp", sequential.FLIPFLOP_STATES)
    with pytest.raises(CharacteriseError, match="no leakage for states \\[7\\]"):
        sequential.latch_leakage("\n".join(FLOP_LEAK[:7]), 3.3, "deck.sp", sequential.FLIPFLOP_STATES)


def test_flipflop_leakage_conditions_name_the_stored_bit_at_either_clock_level():
    clocks = {"CKN": 1, "CKP": 1}
    assert sequential.when((1, 0, 1), "D", clocks, True) == "CKN & CKP & !D & IQ"
    assert sequential.when((0, 1, 0), "D", clocks, True) == "!CKN & !CKP & D & !IQ"


DATA_LINES = ["PIN D 0 1.32e-14 -1.32e-14", "PIN D 1 1.65e-14 -1.65e-14"]


def test_flipflop_data_pin_capacitance_is_read_over_both_clock_levels(tmp_path):
    pins = sequential.parse_pins("\n".join(DATA_LINES), flipflop_cell(tmp_path), 3.3, "deck.sp", ["D"])
    # 13.2 and 16.5 fC over 3.3 V are 4 and 5 fF
    assert pins["D"]["rise"] == pytest.approx(0.0045) and pins["D"]["fall_range"] == pytest.approx((0.004, 0.005))
    with pytest.raises(CharacteriseError, match="cannot read"):
        sequential.parse_pins("\n".join([*DATA_LINES, "PIN CKN 0 1e-15 -1e-15"]), flipflop_cell(tmp_path), 3.3,
                              "deck.sp", ["D"])
    with pytest.raises(CharacteriseError, match="no charge of D holding 1"):
        sequential.parse_pins(DATA_LINES[0], flipflop_cell(tmp_path), 3.3, "deck.sp", ["D"])


def test_leakage_conditions_name_the_clock_the_data_and_the_stored_bit():
    assert sequential.when((1, 0, 0), "D", LATCH.open) == "CKN & !CKNB & CKP & !CKPB & !D"
    assert sequential.when((0, 1, 0), "D", {"CKN": 1, "CKP": 1}) == "!CKN & !CKP & D & !IQ"


def test_clock_pins_that_the_fixture_drives_are_read_from_the_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "latch"\nlevels = {CKN = [0, "vdd/2"]}\n'
                      'bias = {CKNB = "open", HVDD = "vdd/2"}\n')
    settings = decks.read_settings(config)["latch"]
    assert settings["bias"] == {"HVDD": "vdd/2"} and settings["driven"] == ["CKNB"]


# The search on a made-up storage node, in an ngspice session

MADE_UP = """* made-up latch whose storage node takes the new data where it came early enough
.param tclock=1 tdata=1 dramp=0.1 cramp=0.1 load=0.001 threshold=0.3 extra=0 stuck=0 blend_rise=1 blend_fall=1
+ below_rise=0 below_fall=0 above_rise=0 above_fall=0
.subckt made_up q
bs s 0 v = (stuck == 0 && tclock - tdata > threshold + (load > 0.05 ? extra : 0)) ? 0 : 3.3
rs s 0 1k
bq q 0 v = 3.3 - v(s)
.ends
x1 q made_up
.end
"""


def made_up_search(session, prediction=None, load=sequential.LIGHT_LOAD, slope=None):
    cell = latch_cell()
    evaluate = lambda offset: sequential.constraint_run(session, cell, 3.3, "s", "setup", "rise", offset, 0.1, 0.1,
                                                        load, TOGETHER)
    return sequential._search(session, "setup rise", (0, 0), evaluate, prediction, slope)


def test_search_finds_known_offsets_in_ngspice_from_the_first_bracket_and_its_neighbours(tmp_path):
    thresholds = [0.5, 2.7, -3.0, -2.99]
    found = []
    with decks.Session(MADE_UP, tmp_path, os.environ["PDK_ROOT"]) as session:
        for threshold in thresholds:
            session.command(f"alterparam threshold={threshold}")
            result = made_up_search(session, found[-1].passing if found else None, slope=found[-1].slope if found
                                    else None)
            found.append(result)
        print(f"search: {[round(r.passing, 5) for r in found]} against {thresholds}, "
              f"{session.transients} transients")
    for threshold, result in zip(thresholds, found):
        assert threshold - 1e-6 < result.passing < threshold + constraints.RESOLUTION


def test_search_whose_bracket_never_closes_stops_the_run(tmp_path):
    with decks.Session(MADE_UP, tmp_path, os.environ["PDK_ROOT"]) as session:
        session.command("alterparam stuck=1")
        with pytest.raises(CharacteriseError, match="never closed its bracket"):
            made_up_search(session)


def test_session_refuses_an_ngspice_error(tmp_path):
    with pytest.raises(CharacteriseError, match="no such command"):
        with decks.Session(MADE_UP, tmp_path, os.environ["PDK_ROOT"]) as session:
            session.command("bogus_command")


def test_session_whose_ngspice_stops_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice stopped"):
        with decks.Session(MADE_UP, tmp_path, os.environ["PDK_ROOT"]) as session:
            session.command("quit")


def test_session_refuses_a_missing_vector(tmp_path):
    with pytest.raises(CharacteriseError):
        with decks.Session(MADE_UP, tmp_path, os.environ["PDK_ROOT"]) as session:
            session.transient({"tclock": 1.0}, 2.0, 0.05, ["v(q)", "v(x1.nothing)"])


# The setup search again at the rated load

@pytest.mark.parametrize("rated, stops", [(0.300 + constraints.RESOLUTION - 1e-4, False),
                                          (0.300 + constraints.RESOLUTION + 1e-4, True)])
def test_rated_setup_past_the_table_by_its_resolution_stops_the_run(rated, stops):
    if stops:
        with pytest.raises(CharacteriseError, match="with 100 fF on Q"):
            sequential.check_rated(latch_cell(), 0.300, rated)
    else:
        sequential.check_rated(latch_cell(), 0.300, rated)


@pytest.mark.parametrize("rated, stops", [(0.500 + constraints.RESOLUTION - 1e-4, False),
                                          (0.500 + constraints.RESOLUTION + 1e-4, True)])
def test_rated_high_pulse_past_the_table_by_its_resolution_stops_the_run(tmp_path, rated, stops):
    if stops:
        with pytest.raises(CharacteriseError, match="high pulse of CKN is 0.5 ns at 1 fF but"):
            sequential.check_rated_pulse(flipflop_cell(tmp_path), 0.500, rated)
    else:
        sequential.check_rated_pulse(flipflop_cell(tmp_path), 0.500, rated)


def test_flipflop_clock_pins_are_measured_a_cycle_later_than_the_latch_s(tmp_path):
    flop = sequential.pins_deck(flipflop_cell(tmp_path), CORNER, 0.1, "/pdk").splitlines()
    latch = sequential.pins_deck(latch_cell(), CORNER, 0.1, "/pdk").splitlines()
    assert "meas tran up integ i(vckn0) from=12n to=22n" in latch and "tran 0.005n 32n" in latch
    assert "meas tran up integ i(vckn0) from=32n to=42n" in flop and "tran 0.005n 52n" in flop
    assert "meas tran up integ i(vcknb1) from=42n to=52n" in flop
    assert any(line.startswith("vunit unit 0 pwl(0 1 2n 1 2.16667n 0 12n 0") and line.endswith("42.1667n 0)")
               for line in flop)


def test_made_up_node_whose_rated_setup_lies_past_the_bound_stops_the_run(tmp_path):
    with decks.Session(MADE_UP, tmp_path, os.environ["PDK_ROOT"]) as session:
        session.command(f"alterparam extra={2 * constraints.RESOLUTION + 0.0005}")
        light = made_up_search(session)
        rated = made_up_search(session, light.passing, sequential.RATED_LOAD, light.slope)
    print(f"made-up setup {light.passing:.5f} ns light, {rated.passing:.5f} ns rated")
    with pytest.raises(CharacteriseError, match="with 100 fF on Q"):
        sequential.check_rated(latch_cell(), light.passing, rated.passing)


# Against the built library

def hand_clock_pins(timing):
    """The four clock pins of the hand-set deck, each edge shaped as the driver's line and placed against
    CKN's 50% crossing, placed for CKN's ramp as the characteriser places them. CKN's edges, straight ramps of 0.333 ns
    for a 20% to 80% time of 0.2 ns, would begin at 1 and 10 ns on CLK falling and at 4 and 13 ns on CLK
    rising."""
    ramp = 0.2 / 0.6
    levels = {"CKN": (1.65, 0.0), "CKNB": (0.0, 1.65), "CKP": (3.3, 1.65), "CKPB": (1.65, 3.3)}
    lines = []
    for pin, (opened, closed) in levels.items():
        points = [f"0 {opened}"]
        for start, rising in ((1.0, False), (4.0, True), (10.0, False), (13.0, True)):
            before, after = (closed, opened) if rising else (opened, closed)
            for time, share in timing.placed(pin, rising, ramp):
                points.append(f"{start + ramp / 2 + ramp * time:.5f}n {before + (after - before) * share:.5f}")
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def test_latch_clock_to_q_matches_a_deck_set_by_hand(tmp_path):
    assert BUILT_TYPICAL.is_file(), "run make lib first"
    assert all(path.is_file() for path in BUILT_LINES.values()), "run make lib first"
    shapes = {load: sequential.line_timing(path.read_text(), path) for load, path in BUILT_LINES.items()}
    for load, shape in shapes.items():
        print(f"driver's lines at typ_3p30V_27C, {load} load: {sequential.describe_lines(shape)}")
    timing = sequential.Lines(shapes["light"], shapes["rated"])
    found = handdeck.measures(tmp_path, "latch_clock_delay.sp", EXTRACTED / "damask_c2latch_1.spice",
                              {"CLOCK_PINS": hand_clock_pins(timing)})
    hand = {edge: found[edge] * 1e9 for edge in ("rise", "fall")}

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


def agrees(stated, measured, share=0.05):
    """A Liberty capacitance within a share of the second simulation's"""
    return abs(stated - measured) <= share * measured


def test_cknb_and_ckpb_capacitance_match_a_second_simulation(tmp_path):
    # signoff drives CKNB and CKPB from its fixture and gives them no swing of their own, so their
    # Liberty capacitance is compared here with a pin-charge deck set by hand (design review, finding 21)
    assert BUILT_TYPICAL.is_file(), "run make lib first"
    found = handdeck.measures(tmp_path, "latch_pin_charge.sp", EXTRACTED / "damask_c2latch_1.spice")
    cell = liberty.read(BUILT_TYPICAL).one("cell", "damask_c2latch_1")
    for pin in ("CKNB", "CKPB"):
        # Two latches, one holding each bit, over a swing of 1.65 V, in pF
        measured = (-found[f"{pin.lower()}_rise"] + found[f"{pin.lower()}_fall"]) / 2 / 2 / 1.65 * 1e12
        stated = float(cell.one("pin", pin).attributes["capacitance"])
        print(f"{pin}: Liberty {stated * 1e3:.4g} fF, hand deck {measured * 1e3:.4g} fF")
        assert agrees(stated, measured)
        assert not agrees(2 * stated, measured)


@pytest.mark.parametrize("stated, measured, expected", [(1.0, 1.0, True), (1.049, 1.0, True), (1.051, 1.0, False),
                                                        (0.951, 1.0, True), (0.949, 1.0, False), (2.0, 1.0, False)])
def test_capacitance_agreement_holds_to_five_percent_either_way(stated, measured, expected):
    assert agrees(stated, measured) == expected


# The flip-flop against the built library

def test_flipflop_liberty_states_its_edge_constraints_and_both_pulses():
    assert BUILT_TYPICAL.is_file(), "run make lib first"
    cell = liberty.read(BUILT_TYPICAL).one("cell", "damask_c2dff_1")
    group = cell.one("ff", "IQ", "IQN")
    assert group.attributes["clocked_on"] == "CKN" and group.attributes["next_state"] == "D"
    kinds = sorted(t.attributes["timing_type"] for t in cell.one("pin", "D").find("timing"))
    assert kinds == ["hold_rising", "setup_rising"]
    assert [t.attributes["timing_type"] for t in cell.one("pin", "Q").find("timing")] == ["rising_edge"]
    pulse = cell.one("pin", "CKN").one("timing")
    assert pulse.attributes["timing_type"] == "min_pulse_width"
    assert pulse.one("rise_constraint") and pulse.one("fall_constraint")
    assert len(cell.find("leakage_power")) == 8


def test_flipflop_clock_pin_pairs_take_equal_charge_for_either_stored_bit():
    # Rule 1 of the mid rail: each PMOS line's charge within 8% of its NMOS partner's, so the worst pairing of
    # the ranges over both stored bits and both edges must stay inside it
    for path in (BUILT_TYPICAL, BUILT_TYPICAL.with_name("damask_slow_3p00V_125C.lib")):
        cell = liberty.read(path).one("cell", "damask_c2dff_1")
        ranges = {}
        for pin in LATCH.clocks:
            group = cell.one("pin", pin)
            values = [float(v) for edge in ("rise", "fall") for v in group.attributes[f"{edge}_capacitance_range"]]
            ranges[pin] = (min(values), max(values))
        for pmos, nmos in (("CKPB", "CKN"), ("CKP", "CKNB")):
            low, high = ranges[pmos][0] / ranges[nmos][1], ranges[pmos][1] / ranges[nmos][0]
            print(f"{path.name}: {pmos} over {nmos} from {low:.3f} to {high:.3f}")
            assert 0.92 <= low and high <= 1.08


def test_flipflop_cknb_and_ckpb_capacitance_match_a_second_simulation(tmp_path):
    # The same check as the latch's (design review, finding 21), on a deck of two flip-flops set by hand
    assert BUILT_TYPICAL.is_file(), "run make lib first"
    found = handdeck.measures(tmp_path, "flipflop_pin_charge.sp", EXTRACTED / "damask_c2dff_1.spice")
    assert found["qzero_end"] < 0.1 and found["qone_end"] > 3.2
    cell = liberty.read(BUILT_TYPICAL).one("cell", "damask_c2dff_1")
    for pin in ("CKNB", "CKPB"):
        # Two flip-flops, one holding each bit, over a swing of 1.65 V, in pF
        measured = (-found[f"{pin.lower()}_rise"] + found[f"{pin.lower()}_fall"]) / 2 / 2 / 1.65 * 1e12
        stated = float(cell.one("pin", pin).attributes["capacitance"])
        print(f"{pin}: Liberty {stated * 1e3:.4g} fF, hand deck {measured * 1e3:.4g} fF")
        assert agrees(stated, measured)
        assert not agrees(2 * stated, measured)


def test_clock_lines_refuse_cells_off_the_drivers_lines(tmp_path):
    other = sequential.Latch("CKN", "D", "Q", "S", {"CKN": 1, "CKNB": 0})
    cell = decks.Cell("damask_c2latch_1", PORTS, {"Q": Function("D")}, tmp_path / "latch.spice", dict(LEVELS), {},
                      {}, other)
    with pytest.raises(CharacteriseError, match="not the driver's lines"):
        characterise.clock_lines([CORNER], [cell], tmp_path, "/pdk", 1, print)
    elsewhere = latch_cell(tmp_path / "one" / "latch.spice"), latch_cell(tmp_path / "two" / "latch.spice")
    with pytest.raises(CharacteriseError, match="more than one folder"):
        characterise.clock_lines([CORNER], list(elsewhere), tmp_path, "/pdk", 1, print)
    assert characterise.clock_lines([CORNER], [], tmp_path, "/pdk", 1, print) == {}
