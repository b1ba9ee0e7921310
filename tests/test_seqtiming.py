"""Sequential timing bench on the driver's lines"""

from pathlib import Path

import pytest

from damask import liberty, seqtiming
from damask.seqtiming import CONFIGURATIONS, FIGURES, SeqtimingError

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


# The deck

def test_deck_holds_every_cell_under_test_on_its_own_lines():
    deck = seqtiming.deck(".param vdd=3.3", "cells.spice", 3.3)
    assert deck.count("damask_c2dff_1\n") == 4 and deck.count("damask_c2latch_1\n") == 8
    assert "xload 0 ckn cknb ckp ckpb load_q vdd vss damask_c2dff_1 m=25" in deck
    crossed = seqtiming.label(CROSSED, "setup_rise")
    assert f"x_{crossed} d_{crossed} cknb ckn ckpb ckp q_{crossed} vdd vss damask_c2latch_1" in deck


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
