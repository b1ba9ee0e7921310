"""Driver, capacitor slice and the tracks generator"""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from damask import geometry, hsclock, layout, magic, netlist, recipe, tracks
from damask.template import TEMPLATE

ROOT = Path(__file__).parent.parent
CELLS = ROOT / "cells"


def built(name):
    return layout.build(netlist.read(CELLS / f"{name}.spice"), recipe.read(CELLS / f"{name}.toml"), TEMPLATE)


def test_driver_and_slice_pins_reach_metal2():
    for name in ("damask_hsdrv_1", "damask_hscap_1"):
        cell = built(name)
        layers = {shape[0] for shape in cell.shapes}
        print(f"{name}: {cell.width} um wide, pins {sorted(cell.pins)}")
        assert {"metal2", "via1"} <= layers
        assert "HVDD" in cell.pins


def test_driver_island_keeps_nw_b1_from_every_vdd_well():
    cell = built("damask_hsdrv_1")
    wells = sorted((s[1:] for s in cell.shapes if s[0] == "nwell"), key=lambda box: box[0])
    island = [box for box in wells if box[3] <= tracks.ISLAND_TOP + 1e-9]
    others = [box for box in wells if box not in island]
    assert len(island) == 1
    for box in others:
        gap = max(box[0] - island[0][2], island[0][0] - box[2], box[1] - island[0][3])
        print(f"island {island[0]} to well {box}: {gap:.3f} um")
        assert gap >= tracks.ISLAND_GAP - 1e-9


def island_case(start):
    """A layout, finger and recipe whose island starts start um right of the row's last column"""
    cell = geometry.Layout("case", 20.16, TEMPLATE.height, ["VDD", "VSS"])
    finger = tracks.Finger("XMP", "i", 0, 5.0 + start, 5.96 + start, 1.0, 0.4)
    plan = recipe.Recipe("tracks", [], {}, island=["XMP"], island_net="HVDD")
    return cell, finger, plan


def test_island_at_nw_b1_is_taken():
    # The island's well starts 1.34 um left of its first column, the row's well ends 0.44 um right of its last
    cell, finger, plan = island_case(3.58)
    tracks._wells(cell, TEMPLATE, 5.0, finger.left, [finger], plan)


def test_island_just_inside_nw_b1_is_refused():
    cell, finger, plan = island_case(3.575)
    with pytest.raises(layout.LayoutError, match="NW.b1"):
        tracks._wells(cell, TEMPLATE, 5.0, finger.left, [finger], plan)


def test_slice_at_its_width_limit_is_taken_and_past_it_refused():
    schematic = netlist.read(CELLS / "damask_hscap_1.spice")
    plan = recipe.read(CELLS / "damask_hscap_1.toml")
    width = layout.build(schematic, plan, TEMPLATE).width
    layout.build(schematic, replace(plan, max_width=width), TEMPLATE)
    with pytest.raises(layout.LayoutError, match="more than"):
        layout.build(schematic, replace(plan, max_width=width - 0.005), TEMPLATE)


def test_every_cell_fits_between_the_taps_of_an_inner_row():
    for path in sorted(CELLS.glob("*.toml")):
        width = built(path.stem).width
        print(f"{path.stem}: {width} um of {TEMPLATE.widest_cell} um")
        assert width <= TEMPLATE.widest_cell + 1e-9


def test_driver_as_drawn_is_taken_and_one_column_wider_refused():
    schematic = netlist.read(CELLS / "damask_hsdrv_1.spice")
    plan = recipe.read(CELLS / "damask_hsdrv_1.toml")
    drawn = layout.build(schematic, plan, TEMPLATE)
    print(f"driver: {drawn.width} um")
    assert drawn.width == pytest.approx(36.00)
    with pytest.raises(layout.LayoutError, match="36.96 um is more than the 36.48 um between two taps"):
        layout.build(schematic, replace(plan, columns=plan.columns + [["", ""]]), TEMPLATE)


@pytest.mark.parametrize("psd_bottom, fits", [(1.65, True), (1.645, False)])
def test_island_tie_just_short_of_a_contact_is_refused(psd_bottom, fits):
    cell = geometry.Layout("case", 20.16, TEMPLATE.height, ["VDD", "VSS"])
    plan = recipe.Recipe("tracks", [["", ""]], {}, island_net="HVDD")
    tie = lambda: tracks._tie_island(cell, plan, replace(TEMPLATE, psd_bottom=psd_bottom), 10.0)
    if fits:
        assert tie().net == "HVDD"
    else:
        with pytest.raises(layout.LayoutError, match="no contact fits on the island's tie"):
            tie()


@pytest.mark.parametrize("well_tie, fits", [(0.30, True), (0.295, False)])
def test_well_tie_just_short_of_a_contact_is_refused(well_tie, fits):
    cell = geometry.Layout("case", 20.16, TEMPLATE.height, ["VDD", "VSS"])
    plan = recipe.Recipe("tracks", [["", ""]], {})
    schematic = netlist.read(CELLS / "damask_fill_1.spice")
    tie = lambda: tracks._tie_well(cell, schematic, plan, replace(TEMPLATE, tap_well_tie=well_tie), [(0.24, 1.2)])
    if fits:
        assert tie().net == "VDD"
    else:
        with pytest.raises(layout.LayoutError, match="no contact fits on the VDD tie"):
            tie()


def test_slice_holds_equal_drawn_gates():
    schematic = netlist.read(CELLS / "damask_hscap_1.spice")
    area = {d.polarity: d.w * d.l * d.m for d in schematic.devices.values()}
    assert area["p"] == pytest.approx(area["n"])
    ca, cb = hsclock.slice_capacitance(schematic)
    print(f"CA {ca:.1f} fF, CB {cb:.1f} fF")
    assert 0.9 < ca / cb < 1.1


@pytest.mark.parametrize("pmos_line, nmos_line, slices", [
    (100.0, 100.0, 10), (100.0, 100.001, 11), (100.001, 100.0, 11), (0.0, 0.0, 1)])
def test_slices_needed_just_past_a_whole_slice(pmos_line, nmos_line, slices):
    assert hsclock.slices_needed(pmos_line, nmos_line, 200.0) == slices


@pytest.mark.parametrize("args", [(-1.0, 1.0, 100.0), (1.0, 1.0, 0.0)])
def test_slices_needed_refuses_nonsense(args):
    with pytest.raises(hsclock.SizingError):
        hsclock.slices_needed(*args)


def test_rated_load_needs_the_slices_the_datasheet_states():
    ca, cb = hsclock.slice_capacitance(netlist.read(CELLS / "damask_hscap_1.spice"))
    needed = hsclock.slices_needed(hsclock.RATED_LOAD, hsclock.RATED_LOAD, ca + cb)
    datasheet = (ROOT / "doc" / "cells.rst").read_text()
    print(f"{needed} slices of {ca + cb:.0f} fF for {hsclock.RATED_LOAD:g} fF a line")
    assert f"{needed} slices" in datasheet


def test_recipe_over_a_column_with_pmos_is_refused():
    schematic = netlist.read(CELLS / "damask_hsdrv_1.spice")
    plan = recipe.read(CELLS / "damask_hsdrv_1.toml")
    with pytest.raises(layout.LayoutError, match="with no PMOS"):
        layout.build(schematic, replace(plan, over={"XMK1": 0}), TEMPLATE)


@pytest.mark.parametrize("text, words", [
    ('kind = "tracks"\ncolumns = [["XMN", ""]]\nisland = ["XMP"]\n', "island_net"),
    ('kind = "tracks"\ncolumns = [["XMN", ""]]\nover = { XMP = -1 }\n', "column it starts at"),
    ('kind = "tracks"\ncolumns = [["XMN", ""]]\nmax_width = "wide"\n', "max_width"),
    ('kind = "tracks"\ncolumns = [["XMN", ""]]\n[swing]\nY = [0]\n', "low and a high"),
    ('kind = "logic"\ncolumns = [["XMN", "XMP"]]\nisland = ["XMP"]\n[function]\nY = "!A"\n', "only a tracks"),
])
def test_garbled_tracks_recipe_fails(text, words):
    with pytest.raises(recipe.RecipeError, match=words):
        recipe.parse(text)


def test_nets_that_cannot_share_the_tracks_are_refused(monkeypatch):
    monkeypatch.setattr(tracks, "TRACKS", tracks.TRACKS[:1])
    with pytest.raises(layout.LayoutError, match="no choice of Metal2 tracks"):
        built("damask_hsdrv_1")


def test_drive_bench_divides_by_the_schematic_widths():
    devices = netlist.read(CELLS / "damask_hsdrv_1.spice").devices
    text = (ROOT / "benches" / "drive.sp").read_text()
    found = re.findall(r"^\* (\w+)\nlet \w+ = -?i\(\w+\) \* 1e6 / ([\d.]+)$", text, re.M)
    assert len(found) == 8
    for name, width in found:
        assert float(width) == pytest.approx(devices[name].w), name


def test_long_strap_gives_a_pin_over_two_tracks_at_its_middle():
    # The strap holds tracks 0.72 to 9.36, and the pair 5.04 and 5.52 centres nearest its middle at 5.05
    window = tracks._pin_window((0.5, 1.0, 9.6, 1.2), TEMPLATE, "case", "N")
    print(f"window {window}")
    assert window == (4.8, 1.0, 5.76, 1.2)


def test_strap_of_two_tracks_stays_whole_and_of_three_is_cut():
    # Via2 needs 0.145 um of strap beyond a track's centre: 0.24 and 0.72 fit in 0.095 to 0.865
    assert tracks._pin_window((0.095, 1.0, 0.865, 1.2), TEMPLATE, "case", "N") == (0.095, 1.0, 0.865, 1.2)
    window = tracks._pin_window((0.095, 1.0, 1.345, 1.2), TEMPLATE, "case", "N")
    print(f"three tracks: {window}")
    assert window[2] - window[0] < 1.345 - 0.095


def test_strap_just_short_of_a_track_is_refused():
    tracks._pin_window((0.095, 1.0, 0.385, 1.2), TEMPLATE, "case", "N")
    with pytest.raises(layout.LayoutError, match="holds no Via2"):
        tracks._pin_window((0.1, 1.0, 0.385, 1.2), TEMPLATE, "case", "N")


def test_driver_inputs_are_pieces_of_their_straps_and_outputs_whole_lines():
    cell = built("damask_hsdrv_1")
    straps = [shape[1:] for shape in cell.shapes if shape[0] == "metal2"]
    assert cell.pins_are_labels
    for label in cell.labels:
        if label.text in geometry.RAILS:
            assert label.layer == "metal1" and label.box == cell.pins[label.text][0]
            continue
        x1, y1, x2, y2 = label.box
        strap = next(s for s in straps if s[0] <= x1 and x2 <= s[2] and (s[1], s[3]) == (y1, y2))
        print(f"{label.text}: pin {x2 - x1:.2f} um of a {strap[2] - strap[0]:.2f} um strap")
        assert label.layer == "metal2" and cell.pins[label.text] == [label.box]
        if label.text in ("CLK", "HVDD"):
            assert x2 - x1 <= tracks.PIN_TRACKS * TEMPLATE.site_width + 1e-9
        else:
            assert label.box == strap


def test_only_tracks_cells_write_pins_from_their_labels():
    driver = magic.script(built("damask_hsdrv_1"), TEMPLATE, {})
    inverter = magic.script(built("damask_inv_1"), TEMPLATE, {})
    assert "lef write damask_hsdrv_1 -toplayer -pinonly" in driver
    assert "lef write damask_inv_1 -toplayer\n" in inverter
