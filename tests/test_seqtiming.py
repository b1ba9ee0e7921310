"""Sequential timing bench on the driver's lines"""

from pathlib import Path

import pytest

from damask import liberty, seqtiming
from damask.seqtiming import CONFIGURATIONS, FIGURES, LINES, LOADS, SeqtimingError

CASES = Path(__file__).parent / "cases"
CELLS = {group.arguments[0]: group for group in liberty.read(CASES / "seqtiming.lib").find("cell")}
FLIPFLOP, LATCH, CROSSED = CONFIGURATIONS


# Edges of a waveform

RAMP_TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
RAMP_VALUES = [0.0, 0.0, 3.3, 3.3, 0.0, 0.0]


def test_crossings_and_slews_of_a_ramp():
    assert seqtiming.crossings(RAMP_TIMES, RAMP_VALUES, 1.65, "rise", 0, 5) == pytest.approx([1.5])
    assert seqtiming.crossings(RAMP_TIMES, RAMP_VALUES, 1.65, "fall", 0, 5) == pytest.approx([3.5])
    assert seqtiming.slew(RAMP_TIMES, RAMP_VALUES, 0.0, 3.3, "rise", 0, 5, "v(a)") == pytest.approx(0.6)
    assert seqtiming.slew(RAMP_TIMES, RAMP_VALUES, 0.0, 3.3, "fall", 2, 5, "v(a)") == pytest.approx(0.6)
    assert seqtiming.level_at(RAMP_TIMES, RAMP_VALUES, 1.25) == pytest.approx(0.825)


def test_a_missing_edge_or_waveform_fails():
    with pytest.raises(SeqtimingError, match="does not rise"):
        seqtiming.first_crossing(RAMP_TIMES, RAMP_VALUES, 1.65, "rise", 2, 5, "v(a)")
    with pytest.raises(SeqtimingError, match="no points"):
        seqtiming.crossings([0.0], [0.0], 1.65, "rise", 0, 5)
    with pytest.raises(SeqtimingError, match="no waveform at 6"):
        seqtiming.level_at(RAMP_TIMES, RAMP_VALUES, 6.0)


def test_q_between_the_rails_fails():
    name = seqtiming.label(FLIPFLOP, "setup_rise")
    times = [0.0, 100.0]
    with pytest.raises(SeqtimingError, match="between the rails"):
        seqtiming.outcome(FLIPFLOP, "setup_rise", times, {f"v(q_{name})": [1.6, 1.6]}, 3.3, 60.0)
    assert seqtiming.outcome(FLIPFLOP, "setup_rise", times, {f"v(q_{name})": [3.3, 3.3]}, 3.3, 60.0)
    hold = seqtiming.label(FLIPFLOP, "hold_rise")
    assert not seqtiming.outcome(FLIPFLOP, "hold_rise", times, {f"v(q_{hold})": [3.3, 3.3]}, 3.3, 60.0)


def test_q_that_moves_back_through_half_its_swing_fails():
    name = seqtiming.label(FLIPFLOP, "hold_fall")
    times = [0.0, 61.0, 62.0, 63.0, 64.0, 100.0]
    glitch = [3.3, 3.3, 1.0, 3.3, 3.3, 3.3]
    assert not seqtiming.outcome(FLIPFLOP, "hold_fall", times, {f"v(q_{name})": glitch}, 3.3, 60.0)
    short = [3.3, 3.3, 1.7, 3.3, 3.3, 3.3]
    assert seqtiming.outcome(FLIPFLOP, "hold_fall", times, {f"v(q_{name})": short}, 3.3, 60.0)
    assert seqtiming.outcome(FLIPFLOP, "hold_fall", times, {f"v(q_{name})": glitch}, 3.3, 63.5)


# The load flip-flops' toggling

def square(moves, end=100.0):
    """Q from 0 V, crossing half of 3.3 V at each of the moves in ns"""
    times, values, level = [0.0], [0.0], 0.0
    for moment in moves:
        times += [moment - 0.001, moment + 0.001]
        values += [level, 3.3 - level]
        level = 3.3 - level
    return times + [end], values + [level]


def test_load_that_toggles_once_a_cycle_passes():
    seqtiming.toggled(*square([23.0, 43.0, 63.0]), 3.3, "v(load_q)")
    seqtiming.toggled(*square([22.01, 42.01, 80.99]), 3.3, "v(load_q)")


@pytest.mark.parametrize("moves, message", [
    ([21.99, 43.0, 63.0], "0 times between 22 and 42"),
    ([23.0, 43.0, 81.01], "0 times between 62 and 81"),
    ([23.0, 41.99, 63.0], "2 times between 22 and 42"),
    ([23.0, 30.0, 31.0, 43.0, 63.0], "3 times between 22 and 42"),
    ([23.0, 63.0], "0 times between 42 and 62"),
])
def test_load_that_misses_a_toggle_or_glitches_fails(moves, message):
    with pytest.raises(SeqtimingError, match=message):
        seqtiming.toggled(*square(moves), 3.3, "v(load_q)")


def test_a_garbled_load_waveform_fails():
    times, values = square([23.0, 43.0, 63.0])
    with pytest.raises(SeqtimingError, match="no points"):
        seqtiming.toggled(times, values[:-1], 3.3, "v(load_q)")


# The loads

def test_loads_are_named():
    assert seqtiming.load_named("light") == LOADS["light"]
    assert list(LOADS) == ["rated", "light", "toggling"]


@pytest.mark.parametrize("name", ["heavy", "Light", " light", "light,toggling", ""])
def test_an_unknown_load_fails(name):
    with pytest.raises(SeqtimingError, match="the loads are rated, light, toggling"):
        seqtiming.load_named(name)


def test_the_bench_refuses_an_unknown_load(capsys):
    assert seqtiming.main(["--load", "heavy"]) == 2
    assert "no load 'heavy'; the loads are rated, light, toggling" in capsys.readouterr().err


def test_a_shared_driver_keeps_its_names_and_a_pairs_driver_takes_its_label():
    assert seqtiming.drivers(LOADS["rated"]) == [""]
    assert seqtiming.driver_of(LOADS["toggling"], LATCH, "hold_rise") == ""
    assert seqtiming.per_driver("ckn", "") == "ckn"
    assert seqtiming.drivers(LOADS["light"]) == ["flipflop_setup", "flipflop_hold", "latch_setup", "latch_hold",
                                                 "latch_crossed_setup", "latch_crossed_hold"]
    assert seqtiming.driver_of(LOADS["light"], LATCH, "hold_rise") == "latch_hold"
    assert seqtiming.per_driver("ckn", "latch_hold") == "ckn_latch_hold"


# The deck

def test_rated_deck_holds_every_cell_under_test_on_the_shared_lines():
    deck = seqtiming.deck(".param vdd=3.3", "cells.spice", 3.3, LOADS["rated"])
    assert deck.count("damask_c2dff_1\n") == 4 and deck.count("damask_c2latch_1\n") == 8
    assert deck.count("damask_hsdrv_1\n") == 1 and "vtoggle" not in deck
    assert "xload 0 ckn cknb ckp ckpb load_q vdd vss damask_c2dff_1 m=25" in deck
    assert "xslices hvdd vdd vss damask_hscap_1 m=23" in deck
    crossed = seqtiming.label(CROSSED, "setup_rise")
    assert f"x_{crossed} d_{crossed} cknb ckn ckpb ckp q_{crossed} vdd vss damask_c2latch_1" in deck
    assert "v(load_q)" not in seqtiming.vectors(LOADS["rated"])


def instances_on(deck, net):
    """Instance and capacitor names of the deck that connect to a net"""
    return sorted(line.split()[0] for line in deck.splitlines()
                  if line[:1] in "xc" and net in line.split()[1:])


def test_light_deck_pairs_the_cells_under_test_on_six_drivers():
    deck = seqtiming.deck(".param vdd=3.3", "cells.spice", 3.3, LOADS["light"])
    assert deck.count("damask_hsdrv_1\n") == 6 and deck.count("damask_hscap_1 m=4\n") == 6
    assert deck.count("damask_inv_4\n") == 6 and deck.count(" 1e-14\n") == 24
    assert deck.count("damask_c2dff_1 m=1\n") == 6 and deck.count("vtoggle toggle 0 pulse(") == 1
    vectors = seqtiming.vectors(LOADS["light"])
    for configuration, kind in seqtiming.cells_under_test():
        name = seqtiming.label(configuration, kind)
        check, edge = kind.split("_")
        driver = seqtiming.label(configuration, check)
        partner = seqtiming.label(configuration, f"{check}_{'fall' if edge == 'rise' else 'rise'}")
        ckn, cknb, ckp, ckpb = (f"{line}_{driver}" for line in LINES)
        pins = f"{cknb} {ckn} {ckpb} {ckp}" if configuration.crossed else f"{ckn} {cknb} {ckp} {ckpb}"
        assert f"x_{name} d_{name} {pins} q_{name} vdd vss {configuration.cell}" in deck
        assert f"xdriver_{driver} clk_{driver} {ckn} {cknb} {ckp} {ckpb} hvdd_{driver} vdd vss damask_hsdrv_1" in deck
        assert f"xload_{driver} toggle {ckn} {cknb} {ckp} {ckpb} load_q_{driver} vdd vss damask_c2dff_1 m=1" in deck
        for line in (ckn, cknb, ckp, ckpb):
            assert instances_on(deck, line) == sorted([f"x_{name}", f"x_{partner}", f"xload_{driver}",
                                                       f"xdriver_{driver}", f"cwire_{line}"])
        assert f"v({ckn})" in vectors and f"v(load_q_{driver})" in vectors
    assert "v(ckn)" not in vectors


def test_toggling_deck_moves_the_rated_loads_data_between_clock_edges():
    deck = seqtiming.deck(".param vdd=3.3", "cells.spice", 3.3, LOADS["toggling"])
    assert deck.count("damask_hsdrv_1\n") == 1
    assert "xload toggle ckn cknb ckp ckpb load_q vdd vss damask_c2dff_1 m=25" in deck
    assert "vtoggle toggle 0 pulse({vdd} 0 7n 0.1n 0.1n 19.9n 40n)" in deck
    assert "v(load_q)" in seqtiming.vectors(LOADS["toggling"])
    clock_edges = seqtiming.RISING + seqtiming.FALLING
    moves = [seqtiming.TOGGLE + k * seqtiming.PERIOD for k in range(4)]
    assert min(abs(move - edge) for move in moves for edge in clock_edges) == pytest.approx(5.0)


def test_each_cell_under_test_is_timed_on_its_own_drivers_line():
    driver = seqtiming.driver_of(LOADS["light"], FLIPFLOP, "hold_fall")
    times = [0.0, 62.5, 63.5, 80.0]
    waves = {"v(ckn_flipflop_hold)": [0.0, 0.0, 1.65, 1.65], "v(ckn_flipflop_setup)": [0.0, 0.0, 0.0, 0.0]}
    crossing, slew = seqtiming.reference_edge(FLIPFLOP, driver, times, waves, 3.3, "rise", 62.0)
    assert crossing == pytest.approx(63.0) and slew == pytest.approx(0.6)


def test_clock_to_q_is_timed_on_the_setup_pairs_line():
    times = [0.0, 22.0, 23.0, 30.0, 31.0, 42.0, 43.0, 80.0]
    waves = {"v(ckn_flipflop_setup)": [0.0, 0.0, 1.65, 1.65, 0.0, 0.0, 1.65, 1.65],
             "v(ckn_flipflop_hold)": [0.0] * 8,
             "v(q_flipflop_setup_rise)": [0.0, 0.0, 0.0, 3.3, 3.3, 3.3, 3.3, 0.0]}
    found = seqtiming.clock_to_q(FLIPFLOP, LOADS["light"], times, waves, 3.3)
    assert found["clock_rise"] == pytest.approx((26.5 - 22.5, 0.6))
    assert found["clock_fall"] == pytest.approx((61.5 - 42.5, 0.6))


def test_every_data_wave_ends_on_its_old_level():
    for configuration, kind in seqtiming.cells_under_test():
        old = 0 if kind.endswith("rise") else 1
        assert seqtiming.data_wave(configuration, kind)[-1][1] == old


# Against the Liberty

def test_liberty_figures_are_read_at_the_measured_slews():
    assert seqtiming.liberty_figure(CELLS, FLIPFLOP, "setup_rise", 0.05, 1.0) == pytest.approx(0.5)
    assert seqtiming.liberty_figure(CELLS, FLIPFLOP, "hold_rise", 0.2, 1.5) == pytest.approx(-0.7)
    assert seqtiming.liberty_figure(CELLS, FLIPFLOP, "clock_rise", 1.0, None) == pytest.approx(0.82)
    assert seqtiming.liberty_figure(CELLS, LATCH, "setup_fall", 0.1, 1.0) == pytest.approx(0.3)
    assert seqtiming.liberty_figure(CELLS, CROSSED, "clock_fall", 1.5, None) == pytest.approx(1.1)


def test_a_slew_outside_the_index_is_read_at_its_edge():
    assert seqtiming.liberty_figure(CELLS, FLIPFLOP, "setup_rise", 0.03, 1.0) == pytest.approx(0.5)
    assert seqtiming.liberty_figure(CELLS, FLIPFLOP, "clock_rise", 2.0, None) == pytest.approx(0.92)


def test_a_missing_cell_or_group_fails():
    with pytest.raises(SeqtimingError, match="holds no damask_c2dff_1"):
        seqtiming.liberty_figure({}, FLIPFLOP, "setup_rise", 0.05, 1.0)
    with pytest.raises(SeqtimingError, match="0 setup_rising groups"):
        seqtiming.liberty_figure({"damask_c2dff_1": CELLS["damask_c2latch_1"]}, FLIPFLOP, "setup_rise", 0.05, 1.0)


def test_a_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "seqtiming.lib").read_text().replace('values ( "0.4, 0.6"', 'values ( "0.4, 0.6, 0.7"'))
    cells = {group.arguments[0]: group for group in liberty.read(garbled).find("cell")}
    with pytest.raises(liberty.LibertyError, match="values do not fit"):
        seqtiming.liberty_figure(cells, FLIPFLOP, "setup_rise", 0.05, 1.0)


@pytest.mark.parametrize("measured, stated, error", [
    (0.525, 0.5, 1.0), (0.5251, 0.5, 1.004), (0.475, 0.5, -1.0), (-0.7351, -0.7, -1.0029),
    (0.003, 0.001, 1.0), (0.0031, 0.001, 1.05), (-0.001, 0.001, -1.0),
])
def test_mismatch_counts_in_the_larger_of_five_percent_and_two_ps(measured, stated, error):
    assert seqtiming.mismatch(measured, stated) == pytest.approx(error, abs=1e-3)


def exact_figures():
    """Every figure equal to the made-up Liberty's, at a D slew of 0.05 ns and a clock slew of 1.0 ns"""
    figures = {}
    for configuration in CONFIGURATIONS:
        for kind in FIGURES:
            stated = seqtiming.liberty_figure(CELLS, configuration, kind, 0.05 if kind[0] in "sh" else 1.0, 1.0)
            figures[f"{configuration.name}_{kind}"] = (stated, 1.0) if kind.startswith("clock") else (stated, 0.05, 1.0)
    return figures


def reported(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("first, second", [("setup_rise", "clock_fall"), ("clock_fall", "setup_rise")])
def test_worst_mismatch_is_the_largest_in_either_order(first, second):
    figures = exact_figures()
    value, *slews = figures[f"flipflop_{first}"]
    figures[f"flipflop_{first}"] = (value * 1.10, *slews)
    value, *slews = figures[f"flipflop_{second}"]
    figures[f"flipflop_{second}"] = (value * 0.96, *slews)
    found = reported(seqtiming.compare(figures, CELLS))
    assert found["flipflop_worst_mismatch"] == pytest.approx(2.0)
    assert found["latch_worst_mismatch"] == 0 and found["latch_crossed_worst_mismatch"] == 0
    assert found[f"flipflop_{second}_mismatch"] == pytest.approx(-0.8)


def test_a_missing_figure_fails():
    figures = exact_figures()
    del figures["latch_crossed_hold_fall"]
    with pytest.raises(SeqtimingError, match="no figure latch_crossed_hold_fall"):
        seqtiming.compare(figures, CELLS)


def test_the_bench_outside_signoff_refuses_to_run(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seqtiming.main([]) == 2
    assert "run under signoff" in capsys.readouterr().err
