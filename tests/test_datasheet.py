"""Datasheet figures from Liberty"""

import os
from pathlib import Path

import pytest

import handdeck
from damask import datasheet, liberty
from damask.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "damask_typ_3p30V_27C.lib"
EXTRACTED = ROOT / "build" / "extracted"


def library(tmp_path, rise=((0.1, 0.3), (0.2, 0.4)), fall=((0.1, 0.3), (0.2, 0.4)), slew=((0.1, 0.2), (0.1, 0.2)),
            capacitance="0.005"):
    """A made-up inverter whose tables span input slews of 0.1 and 0.5 ns and loads of 0.01 and 0.03 pF"""
    def table(kind, values):
        rows = ", ".join(f'"{a}, {b}"' for a, b in values)
        return f'{kind} (t) {{ index_1 ("0.1, 0.5"); index_2 ("0.01, 0.03"); values ({rows}); }}'
    text = (f'library (x) {{ cell (inv) {{ area : 1.5; pin (A) {{ capacitance : {capacitance}; }} '
            f'pin (Y) {{ timing () {{ related_pin : "A"; {table("cell_rise", rise)} {table("cell_fall", fall)} '
            f'{table("rise_transition", slew)} {table("fall_transition", slew)} }} }} }} }}')
    path = tmp_path / "x.lib"
    path.write_text(text)
    return liberty.read(path).one("cell", "inv")


def test_table_is_read_between_its_points(tmp_path):
    # Halfway along the loads the rows give 0.2 ns at 0.1 ns and 0.3 ns at 0.5 ns of input slew; a quarter
    # of the way along the slews that is 0.2 + 0.25 * 0.1 = 0.225 ns
    cell = library(tmp_path)
    rise, fall = datasheet.delays(cell, "Y", "A", 0.2, 0.02)
    assert rise == pytest.approx(0.225) and fall == pytest.approx(0.225)


@pytest.mark.parametrize("slew, load", [(0.09, 0.02), (0.51, 0.02), (0.2, 0.009), (0.2, 0.031)])
def test_a_point_outside_the_table_is_refused(tmp_path, slew, load):
    with pytest.raises(liberty.LibertyError, match="outside"):
        datasheet.delays(library(tmp_path), "Y", "A", slew, load)


def test_rise_and_fall_are_not_swapped(tmp_path):
    cell = library(tmp_path, rise=((0.1, 0.3), (0.2, 0.4)), fall=((0.5, 0.7), (0.6, 0.8)))
    rise, fall = datasheet.delays(cell, "Y", "A", 0.1, 0.01)
    assert (rise, fall) == pytest.approx((0.1, 0.5))


def test_fo4_takes_four_inputs_and_its_own_slew(tmp_path):
    # Load 4 x 5 fF = 20 fF, halfway along the loads; the slew table gives 0.15 ns at every input slew, so the
    # delay is read at 0.15 ns: an eighth of the way along the slews, 0.2 + 0.125 * 0.1 = 0.2125 ns
    cell = library(tmp_path)
    delay, slew, load = datasheet.fo4(cell)
    assert load == pytest.approx(0.02)
    assert slew == pytest.approx(0.15)
    assert delay == pytest.approx(0.2125)


@pytest.mark.parametrize("capacitance", ["zero", "0", "-0.005"])
def test_a_garbled_input_capacitance_is_refused(tmp_path, capacitance):
    with pytest.raises(DatasheetError, match="capacitance"):
        datasheet.fo4(library(tmp_path, capacitance=capacitance))


def test_a_missing_timing_group_is_refused(tmp_path):
    with pytest.raises(DatasheetError, match="0 timing groups from B"):
        datasheet.delays(library(tmp_path), "Y", "B", 0.2, 0.02)


def test_main_fails_on_a_missing_liberty(tmp_path, capsys):
    assert datasheet.main(["--ours", str(tmp_path / "none.lib"), "--kit", str(tmp_path / "none.lib")]) == 1
    assert "no such Liberty" in capsys.readouterr().err


def test_fo4_from_liberty_matches_a_chain_of_inverters(tmp_path):
    """The FO4 delay that the typical Liberty gives the drive-1 inverter against a chain simulated by hand"""
    cell = datasheet.cells_of(TYPICAL)["damask_inv_1"]
    delay, slew, load = datasheet.fo4(cell)
    found = handdeck.delays(tmp_path, "inv_1_fo4.sp", EXTRACTED / "damask_inv_1.spice")
    simulated = (found["rise"] + found["fall"]) / 2
    print(f"FO4: Liberty {delay * 1000:.1f} ps at {load * 1000:.2f} fF and {slew * 1000:.1f} ps, "
          f"chain {simulated * 1000:.1f} ps (rise {found['rise'] * 1000:.1f}, fall {found['fall'] * 1000:.1f})")
    assert delay == pytest.approx(simulated, rel=0.1)


def test_each_side_of_a_pair_is_read_from_its_own_input_pin(tmp_path):
    # A flip-flop takes its clock on CKN here and on CLK in the kit; each side is read from its own pin. At
    # 25 fF the rows give 0.25 and 0.35 ns (0.65 and 0.75 ns on the kit's rise), and at 0.2 ns of input slew,
    # a quarter of the way along the slews, 0.275 ns (0.675 ns)
    ours = {"flop": library(tmp_path, rise=((0.1, 0.3), (0.2, 0.4)))}
    kit_folder = tmp_path / "kit"
    kit_folder.mkdir()
    kit = {"kit_flop": library(kit_folder, rise=((0.5, 0.7), (0.6, 0.8)))}
    lines = datasheet.compare(ours, kit, [("flop", "kit_flop", "Y", ("A", "A"))], [])
    assert lines[1:] == ["flop: area 1.5000 um2, rise 275.0 ps, fall 275.0 ps",
                         "kit_flop: area 1.5000 um2, rise 675.0 ps, fall 275.0 ps"]
    with pytest.raises(DatasheetError, match="0 timing groups from CLK"):
        datasheet.compare(ours, kit, [("flop", "kit_flop", "Y", ("A", "CLK"))], [])


def test_the_flip_flop_stands_beside_the_kit_s_from_its_clock():
    assert ("damask_c2dff_1", "sg13g2_dfrbpq_1", "Q", ("CKN", "CLK")) in datasheet.PAIRS
