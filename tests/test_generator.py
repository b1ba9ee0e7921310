"""Cell generator tests"""

import shutil
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from damask import cli, columns, geometry, layout, magic, netlist, outline, recipe
from damask.template import TEMPLATE

ROOT = Path(__file__).parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).parent / "cases"


def drawn(name, template=TEMPLATE, schematic=None):
    schematic = schematic or netlist.read(CELLS / f"{name}.spice")
    return layout.build(schematic, recipe.read(CELLS / f"{name}.toml"), template)


def activ(cell, layer):
    return [s[1:] for s in cell.shapes if s[0] == layer]


def region(boxes):
    """Boxes in um as a merged region in nm"""
    return db.Region([db.Box(*(round(v * 1000) for v in box)) for box in boxes]).merged()


@pytest.mark.parametrize("name, width", [("damask_inv_1", 1.44), ("damask_nand2_1", 2.40), ("damask_tap_1", 0.96),
                                         ("damask_fill_1", 0.48), ("damask_fill_2", 0.96), ("damask_fill_4", 1.92),
                                         ("damask_inv_2", 2.40), ("damask_inv_4", 4.32), ("damask_buf_1", 2.40),
                                         ("damask_nor2_1", 2.40), ("damask_tiehi", 1.44), ("damask_tielo", 1.44),
                                         ("damask_c2dff_1", 12.00)])
def test_cells_fill_whole_sites(name, width):
    cell = drawn(name)
    print(f"{name} is {cell.width} um wide")
    assert cell.width == width
    TEMPLATE.check_width(cell.width)


@pytest.mark.parametrize("name, fingers", [("damask_inv_2", 2), ("damask_inv_4", 4)])
def test_inverter_fingers_share_one_diffusion_per_row(name, fingers):
    cell = drawn(name)
    half = TEMPLATE.contact / 2 + TEMPLATE.activ_enclosure
    span = (round((TEMPLATE.column_x(0) - half) * 1000), round((TEMPLATE.column_x(fingers) + half) * 1000))
    for layer in ("hvndiff", "hvpdiff"):
        diffusion = region(activ(cell, layer))
        box = diffusion.bbox()
        print(f"{name} {layer}: {diffusion.count()} piece from {box.left} to {box.right} nm")
        assert diffusion.count() == 1 and diffusion.is_box()
        assert (box.left, box.right) == span
    assert region(activ(cell, "poly")).count() == 1


@pytest.mark.parametrize("name, output, held, row", [("damask_tiehi", "HI", "LOW", "n"),
                                                     ("damask_tielo", "LO", "HIGH", "p")])
def test_tie_holds_its_output_through_a_device(name, output, held, row):
    schematic = netlist.read(CELLS / f"{name}.spice")
    gates = {device.gate for device in schematic.devices.values()}
    print(f"{name}: gates on {sorted(gates)}")
    assert gates == {held}
    assert any(d.gate == d.drain == held for d in schematic.devices.values() if d.polarity == row)

    # Metal1 of the held net joins its gate contact to a contact in the diode's row, clear of rails and output
    cell = drawn(name)
    held_metal = region(activ(cell, "metal1")).interacting(region(activ(cell, "pc")))
    diode = region(activ(cell, "hvndc" if row == "n" else "hvpdc"))
    assert held_metal.count() == 1 and not held_metal.interacting(diode).is_empty()
    for pin in (output, "VDD", "VSS"):
        assert held_metal.interacting(region(cell.pins[pin])).is_empty(), f"{held} touches {pin}"


def test_fill_just_past_the_room_between_taps_is_refused():
    schematic = netlist.read(CELLS / "damask_fill_1.spice")
    sites = round(TEMPLATE.widest_cell / TEMPLATE.site_width)
    taken = layout.build(schematic, recipe.Recipe("fill", [], {}, sites=sites), TEMPLATE)
    print(f"fill of {sites} sites: {taken.width} um")
    with pytest.raises(layout.LayoutError, match="damask_fill_1: cell width 36.96 um is more than"):
        layout.build(schematic, recipe.Recipe("fill", [], {}, sites=sites + 1), TEMPLATE)


def test_unknown_layout_kind_is_refused():
    schematic = netlist.read(CELLS / "damask_fill_1.spice")
    with pytest.raises(layout.LayoutError, match="no layout kind 'nokind'"):
        layout.build(schematic, recipe.Recipe("nokind", [], {}, sites=1), TEMPLATE)


def test_schematic_size_moves_the_layout():
    schematic = netlist.read(CELLS / "damask_inv_1.spice")
    before = activ(drawn("damask_inv_1", schematic=schematic), "hvndiff")
    schematic.devices["XMN"].w = 1.2
    after = activ(drawn("damask_inv_1", schematic=schematic), "hvndiff")
    assert before[0][3] == pytest.approx(0.40 + 0.80)
    assert after[0][3] == pytest.approx(0.40 + 1.20)


def test_device_wider_than_its_row_is_refused():
    schematic = netlist.read(CELLS / "damask_inv_1.spice")
    schematic.devices["XMN"].w = 1.305
    with pytest.raises(layout.LayoutError, match="the row holds 1.3 um"):
        drawn("damask_inv_1", schematic=schematic)
    schematic.devices["XMN"].w = 1.30
    drawn("damask_inv_1", schematic=schematic)


def test_device_narrower_than_a_contact_row_is_refused():
    least = geometry.minimum_width(TEMPLATE)
    schematic = netlist.read(CELLS / "damask_inv_1.spice")
    schematic.devices["XMN"].w = least
    drawn("damask_inv_1", schematic=schematic)
    schematic.devices["XMN"].w = round(least - 0.005, 3)
    with pytest.raises(layout.LayoutError, match="the least is"):
        drawn("damask_inv_1", schematic=schematic)


def test_length_other_than_the_template_is_refused():
    schematic = netlist.read(CELLS / "damask_inv_1.spice")
    schematic.devices["XMP"].l = 0.45
    with pytest.raises(layout.LayoutError, match="draws l=0.4u"):
        drawn("damask_inv_1", schematic=schematic)


def test_recipe_naming_a_missing_device_is_refused():
    schematic = netlist.read(CELLS / "damask_inv_1.spice")
    plan = recipe.Recipe("logic", [("XMN", "XMQ")], {})
    with pytest.raises(layout.LayoutError, match="XMQ, which the schematic lacks"):
        layout.build(schematic, plan, TEMPLATE)


def test_pins_off_every_metal2_track_are_refused():
    shifted = replace(TEMPLATE, metal2_track_offset=0.48)
    with pytest.raises(layout.LayoutError, match="misses every Metal2 track"):
        drawn("damask_inv_1", template=shifted)


def test_pin_access_at_the_via_enclosure():
    x = TEMPLATE.metal2_track_offset
    side = 0.19 / 2 + 0.01
    cell = geometry.Layout("probe", 0.48, 5.04, ["A", "VDD", "VSS"])
    cell.pins["A"] = [(x - side, 1.8, x + side, 2.1)]
    columns.check_pin_access(cell, TEMPLATE)
    cell.pins["A"] = [(x - side + 0.005, 1.8, x + side, 2.1)]
    with pytest.raises(layout.LayoutError, match="pin A misses"):
        columns.check_pin_access(cell, TEMPLATE)
    cell.pins["A"] = [(x - side, 1.8, x + side, 1.8 + 0.285)]
    with pytest.raises(layout.LayoutError, match="pin A misses"):
        columns.check_pin_access(cell, TEMPLATE)
    end = 0.19 / 2 + 0.05
    cell.pins["A"] = [(x - end, 2.34, x + end, 2.60)]
    columns.check_pin_access(cell, TEMPLATE)
    cell.pins["A"] = [(x - end + 0.005, 2.34, x + end, 2.60)]
    with pytest.raises(layout.LayoutError, match="pin A misses"):
        columns.check_pin_access(cell, TEMPLATE)


def test_garbled_recipe_fails():
    with pytest.raises(recipe.RecipeError, match="kind must be"):
        recipe.parse('kind = "analog"\n')
    with pytest.raises(recipe.RecipeError, match="column 0"):
        recipe.parse('kind = "logic"\ncolumns = [["XMN"]]\n')
    with pytest.raises(recipe.RecipeError):
        recipe.parse('kind = "logic"\ncolumns = [[\n')


@pytest.mark.parametrize("text, words", [
    ('kind = "logic"\ncolumns = [["XMN", "XMP"]]\n', "needs a function"),
    ('kind = "logic"\ncolumns = [["XMN", "XMP"]]\n[function]\nY = "!(A"\n', "missing"),
    ('kind = "logic"\ncolumns = [["XMN", "XMP"]]\nfunction = "!A"\n', "map each output"),
    ('kind = "tap"\n[function]\nY = "!A"\n', "no function"),
    ('kind = "fill"\n', "whole number of sites"),
    ('kind = "fill"\nsites = 0\n', "whole number of sites"),
    ('kind = "fill"\nsites = 1.5\n', "whole number of sites"),
    ('kind = "tap"\nsites = 2\n', "only a fill"),
    ('kind = "logic"\ndrive = 0\ncolumns = [["XMN", "XMP"]]\n[function]\nY = "!A"\n', "at least 1"),
    ('kind = "logic"\ndrive = 1.5\ncolumns = [["XMN", "XMP"]]\n[function]\nY = "!A"\n', "whole number"),
    ('kind = "logic"\ndrive = true\ncolumns = [["XMN", "XMP"]]\n[function]\nY = "!A"\n', "whole number"),
    ('kind = "fill"\nsites = 1\ndrive = 2\n', "only a cell with a function"),
])
def test_recipe_function_is_checked(text, words):
    with pytest.raises(recipe.RecipeError, match=words):
        recipe.parse(text)


def test_fill_at_least_one_site_is_taken():
    assert recipe.parse('kind = "fill"\nsites = 1\n').sites == 1


def test_fill_draws_the_bands_alone():
    cell = drawn("damask_fill_2")
    layers = sorted({shape[0] for shape in cell.shapes})
    print(f"damask_fill_2 draws {layers} and hints {sorted(cell.hints)}")
    assert layers == ["metal1", "nwell"]
    assert sorted(cell.hints) == ["PSD", "THKOX"] and cell.lef_class == "CORE SPACER"


def seeded(tmp_path, name, schematic_text=None):
    """A cells folder with one cell, and an out folder holding stale views of it"""
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CELLS / f"{name}.toml", cells)
    (cells / f"{name}.spice").write_text(schematic_text or (CELLS / f"{name}.spice").read_text())
    out = tmp_path / "build"
    for view, suffix in cli.VIEWS.items():
        (out / view).mkdir(parents=True)
        (out / view / f"{name}{suffix}").write_text("stale")
    return cells, out


def no_views(out, name):
    return not any((out / view / f"{name}{suffix}").exists() for view, suffix in cli.VIEWS.items())


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "cannot read length"),
    ("truncated.spice", "no .ends"),
    ("unknown_model.spice", "sg13_lv_nmos"),
])
def test_bad_schematic_leaves_no_view(tmp_path, case, words):
    cells, out = seeded(tmp_path, "damask_inv_1", (CASES / case).read_text())
    with pytest.raises(cli.BuildError, match=words):
        cli.build_cell("damask_inv_1", cells, out, TEMPLATE)
    assert no_views(out, "damask_inv_1")


def test_unknown_kit_fails_and_leaves_no_view(tmp_path):
    cells, out = seeded(tmp_path, "damask_inv_1")
    with pytest.raises(cli.BuildError, match="kit nokit has no Magic set-up"):
        cli.build_cell("damask_inv_1", cells, out, replace(TEMPLATE, kit="nokit"))
    assert no_views(out, "damask_inv_1")


def test_cell_builds_every_view(tmp_path):
    cells, out = seeded(tmp_path, "damask_inv_1")
    print("running Magic on damask_inv_1")
    cli.build_cell("damask_inv_1", cells, out, TEMPLATE)
    gds = db.Layout()
    gds.read(str(out / "gds" / "damask_inv_1.gds"))
    cell = gds.cell("damask_inv_1")
    outline_box = db.Box(0, 0, 1440, 5040)
    for layer in ((16, 0), (44, 0)):
        region = db.Region(cell.shapes(gds.layer(*layer))).merged()
        assert region.count() == 1 and (region ^ db.Region(outline_box)).is_empty(), layer
    lef = (out / "lef" / "damask_inv_1.lef").read_text()
    assert "SITE damask_site ;" in lef and "CLASS CORE ;" in lef and "USE GROUND ;" in lef


def test_magic_tcl_error_fails_the_run(tmp_path):
    tcl = 'if {[catch {error "no such cell"} message]} { puts "DAMASK-ERROR: $message"; quit -noprompt }\nquit -noprompt\n'
    with pytest.raises(magic.MagicError, match="DAMASK-ERROR: no such cell"):
        magic.run(tcl, tmp_path, TEMPLATE.kit)


def test_magic_complaint_fails_the_run(tmp_path):
    with pytest.raises(magic.MagicError, match="Magic said: Unrecognized layer: nosuchlayer"):
        magic.run('paint nosuchlayer\nputs "DAMASK-DONE"\nquit -noprompt\n', tmp_path, TEMPLATE.kit)


def test_magic_stopping_early_fails_the_run(tmp_path):
    with pytest.raises(magic.MagicError, match="stopped before the end"):
        magic.run("quit -noprompt\n", tmp_path, TEMPLATE.kit)


def test_outline_refuses_a_wrong_boundary(tmp_path):
    gds = db.Layout()
    gds.dbu = 0.001
    cell = gds.create_cell("probe")
    cell.shapes(gds.layer(189, 4)).insert(db.Box(0, 0, 960, 5040))
    gds.write(str(tmp_path / "probe.gds"))
    with pytest.raises(outline.OutlineError, match="differs from the outline"):
        outline.finish(tmp_path / "probe.gds", tmp_path / "out.gds", "probe", 1.44, 5.04)
    with pytest.raises(outline.OutlineError, match="no cell other"):
        outline.finish(tmp_path / "probe.gds", tmp_path / "out.gds", "other", 1.44, 5.04)


@pytest.mark.parametrize("left, right", [(1.6, 0.8), (0.8, 1.6)])
def test_shared_contact_column_fits_the_narrower_finger(left, right):
    schematic = netlist.read(CELLS / "damask_nand2_1.spice")
    schematic.devices["XMPB"].w = left
    schematic.devices["XMPA"].w = right
    cell = drawn("damask_nand2_1", schematic=schematic)
    middle = TEMPLATE.column_x(1)
    cuts = [s for s in activ(cell, "hvpdc") if s[0] < middle < s[2]]
    narrow = min(left, right)
    print(f"{len(cuts)} contacts in the shared column of {left} and {right} um fingers")
    assert cuts and all(s[1] >= TEMPLATE.pmos_top - narrow + TEMPLATE.activ_enclosure - 1e-9 for s in cuts)
    assert len(cuts) == 2


@pytest.mark.parametrize("changes", [{"nmos_bottom": 0.34}, {"pmos_top": 4.70}])
def test_least_width_takes_the_worse_row(changes):
    print(f"least finger width with {changes}")
    assert geometry.minimum_width(replace(TEMPLATE, **changes)) == pytest.approx(0.36)
    assert geometry.minimum_width(TEMPLATE) == pytest.approx(0.30)
