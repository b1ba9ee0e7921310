"""Block merge and picture tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
MERGE = ROOT / "flow" / "klayout" / "merge.py"
PICTURE = ROOT / "flow" / "klayout" / "picture.py"
CELL_GDS = ROOT / "build" / "gds"
LIBRARY_LEF = ROOT / "lef" / "damask.lef"
PLATFORM = Path(os.environ.get("FLOW_HOME", "FLOW_HOME is not set")) / "platforms" / "ihp-sg13g2"
TECH_LEF = PLATFORM / "lef" / "sg13g2_tech.lef"
LAYER_MAP = PLATFORM / "sg13g2.map"
TWO_CELLS = CASES / "merge_two_cells.def"
TOP = "merge_two_cells"
PLACED = {"damask_inv_1": (960, 2520), "damask_nand2_1": (2400, 2520)}
DIGIBND = (16, 0)
DEVICE_LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0),
                 "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal1": (8, 0)}
PORTS = {"a": (1680, 100), "b": (3120, 9980), "y": (3600, 9980)}
POWER = {"VDD": (2880, 7560), "VSS": (2880, 2520)}


@pytest.fixture(scope="module")
def inputs():
    """Fail, never skip, when the kit or the cells' GDS are missing"""
    for path in (TECH_LEF, LAYER_MAP, LIBRARY_LEF):
        assert path.is_file(), f"{path} is missing"
    for name in PLACED:
        assert (CELL_GDS / f"{name}.gds").is_file(), f"{CELL_GDS}/{name}.gds is missing; run make cells"
    return CELL_GDS


def merge(def_file, out, top=TOP, gds_dir=CELL_GDS, lefs=(TECH_LEF, LIBRARY_LEF), layer_map=LAYER_MAP):
    command = [sys.executable, str(MERGE), "--def", str(def_file)]
    for lef in lefs:
        command += ["--lef", str(lef)]
    command += ["--gds-dir", str(gds_dir), "--map", str(layer_map), "--top", top, "--out", str(out)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def refused(result, out, *words):
    """The merge failed with one error line holding every word, and left no GDS"""
    assert result.returncode != 0
    errors = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(errors) == 1, result.stderr
    for word in words:
        assert word in errors[0]
    assert not out.exists()
    assert not list(out.parent.glob("*.part"))


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def texts(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    return {shape.text_string: (shape.text_pos.x, shape.text_pos.y) for shape in cell.shapes(index).each(db.Shapes.STexts)}


def same(region, other):
    return (region ^ other).is_empty()


def variant(tmp_path, old, new):
    """A copy of the two-cell DEF with one change"""
    text = TWO_CELLS.read_text()
    assert re.search(old, text, re.S), f"{old} is not in {TWO_CELLS}"
    path = tmp_path / TWO_CELLS.name
    path.write_text(re.sub(old, new, text, flags=re.S))
    return path


@pytest.fixture(scope="module")
def merged(inputs, tmp_path_factory):
    out = tmp_path_factory.mktemp("merged") / f"{TOP}.gds"
    result = merge(TWO_CELLS, out, gds_dir=inputs)
    assert result.returncode == 0, result.stderr
    assert out.is_file()
    return out


# Good merge

def test_top_cell_is_the_block(merged):
    layout = read(merged)
    assert [cell.name for cell in layout.top_cells()] == [TOP]


def test_instances_sit_where_the_def_places_them(merged):
    layout = read(merged)
    top = layout.cell(TOP)
    placed = {instance.cell.name: (instance.trans.disp.x, instance.trans.disp.y)
              for instance in top.each_inst() if instance.cell.name.startswith("damask_")}
    print("placed", placed)
    assert placed == PLACED


@pytest.mark.parametrize("name", sorted(PLACED))
def test_instances_hold_the_whole_cell_gds(merged, name):
    layout = read(merged)
    cell = layout.cell(name)
    source = read(CELL_GDS / f"{name}.gds")
    original = source.cell(name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        layer = (info.layer, info.datatype)
        mine = layout.find_layer(*layer)
        assert mine is not None, f"{name} lost {layer}"
        assert same(db.Region(original.shapes(index)), db.Region(cell.shapes(mine))), f"{name} differs from its GDS on {layer}"
        assert texts(original, layer) == texts(cell, layer), f"{name} labels differ on {layer}"
    print(f"{name}: {len(source.layer_indexes())} layers as in its GDS")


@pytest.mark.parametrize("name", sorted(PLACED))
def test_instances_hold_digibnd_and_device_layers(merged, name):
    layout = read(merged)
    cell = layout.cell(name)
    boundary = db.Region(cell.shapes(layout.find_layer(*DIGIBND)))
    width = {"damask_inv_1": 1440, "damask_nand2_1": 2400}[name]
    assert same(boundary, db.Region(db.Box(0, 0, width, 5040)))
    for label, layer in DEVICE_LAYERS.items():
        index = layout.find_layer(*layer)
        assert index is not None and not cell.shapes(index).is_empty(), f"{name} has no {label} {layer}"


def test_routing_vias_rails_and_pins_are_kept(merged):
    layout = read(merged)
    top = layout.cell(TOP)

    def own(layer):
        return db.Region(top.shapes(layout.find_layer(*layer)))

    vias = {}
    for instance in top.each_inst():
        if instance.cell.name.startswith("VIA_"):
            vias[instance.cell.name] = vias.get(instance.cell.name, 0) + 1
    print("vias", vias)
    assert vias == {"VIA_Via1_YY": 5, "VIA_Via2_XX": 2}
    assert same(own((8, 0)), db.Region([db.Box(960, 2300, 4800, 2740), db.Box(960, 7340, 4800, 7780)]))
    assert same(own((30, 0)), db.Region(db.Box(2060, 6400, 4180, 6600)))
    assert same(own((10, 2)), db.Region([db.Box(x - 100, y - 100, x + 100, y + 100) for x, y in PORTS.values()]))
    wires = [db.Box(1580, 0, 1780, 4600), db.Box(3020, 4400, 3220, 10080),
             db.Box(3500, 5900, 3700, 10080), db.Box(3980, 4400, 4180, 6600)]
    assert same(own((10, 0)), db.Region(wires))


def test_ports_and_power_carry_pin_labels(merged):
    layout = read(merged)
    top = layout.cell(TOP)
    assert texts(top, (10, 2)) == PORTS
    assert texts(top, (8, 2)) == POWER


def test_labels_lie_on_top_cell_metal(merged):
    layout = read(merged)
    top = layout.cell(TOP)
    for layer, labels in (((10, 2), PORTS), ((8, 2), POWER)):
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(layer[0], 0)))
        for name, (x, y) in labels.items():
            probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            assert not metal.interacting(probe).is_empty(), f"{name} lies on no metal {layer[0]}"


def test_merge_is_deterministic(merged, tmp_path):
    again = tmp_path / f"{TOP}.gds"
    assert merge(TWO_CELLS, again).returncode == 0
    assert again.read_bytes() == merged.read_bytes()


# Refusals

def test_missing_cell_gds_is_refused(inputs, tmp_path):
    cells = tmp_path / "gds"
    cells.mkdir()
    shutil.copy(inputs / "damask_inv_1.gds", cells)
    out = tmp_path / f"{TOP}.gds"
    refused(merge(TWO_CELLS, out, gds_dir=cells), out, "damask_nand2_1", str(cells / "damask_nand2_1.gds"))


def test_gds_without_its_cell_is_refused(inputs, tmp_path):
    cells = tmp_path / "gds"
    cells.mkdir()
    shutil.copy(inputs / "damask_inv_1.gds", cells)
    shutil.copy(inputs / "damask_inv_1.gds", cells / "damask_nand2_1.gds")
    out = tmp_path / f"{TOP}.gds"
    refused(merge(TWO_CELLS, out, gds_dir=cells), out, "damask_nand2_1", "holds no cell")


def test_cell_missing_from_the_library_is_refused(inputs, tmp_path):
    out = tmp_path / "merge_unknown_cell.gds"
    result = merge(CASES / "merge_unknown_cell.def", out, top="merge_unknown_cell")
    refused(result, out, "damask_xor2_1", "MACRO", str(LIBRARY_LEF))


@pytest.mark.parametrize("missing, words", [
    ("def", "no DEF file"),
    ("lef", "no LEF file"),
    ("map", "no layer map file"),
    ("gds", "no GDS folder"),
])
def test_missing_input_is_refused(inputs, tmp_path, missing, words):
    absent = tmp_path / "absent"
    out = tmp_path / f"{TOP}.gds"
    paths = {"def": TWO_CELLS, "lefs": (TECH_LEF, LIBRARY_LEF), "layer_map": LAYER_MAP, "gds_dir": inputs}
    key = {"def": "def", "lef": "lefs", "map": "layer_map", "gds": "gds_dir"}[missing]
    paths[key] = (TECH_LEF, absent) if key == "lefs" else absent
    result = merge(paths["def"], out, gds_dir=paths["gds_dir"], lefs=paths["lefs"], layer_map=paths["layer_map"])
    refused(result, out, words, str(absent))


def test_other_design_name_is_refused(inputs, tmp_path):
    out = tmp_path / "hsreg8.gds"
    refused(merge(TWO_CELLS, out, top="hsreg8"), out, TOP, "hsreg8")


def test_pin_on_another_net_is_refused(inputs, tmp_path):
    moved = variant(tmp_path, r"FIXED \( 3120 9980 \)", "FIXED ( 1680 3000 )")
    out = tmp_path / f"{TOP}.gds"
    refused(merge(moved, out), out, "label b", "a, b")


def test_block_without_power_rails_is_refused(inputs, tmp_path):
    bare = variant(tmp_path, r"SPECIALNETS 2 ;.*END SPECIALNETS", "")
    out = tmp_path / f"{TOP}.gds"
    refused(merge(bare, out), out, "power net VDD")


# Picture

def picture(gds, png):
    result = subprocess.run([sys.executable, str(PICTURE), str(gds), str(png)], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def test_picture_shows_the_block(merged, tmp_path):
    png = tmp_path / f"{TOP}.png"
    assert picture(merged, png).returncode == 0
    image = lay.PixelBuffer.read_png(str(png))
    colours = {image.pixel(x, y) for x in range(0, image.width(), 8) for y in range(0, image.height(), 8)}
    print(f"{png.name}: {image.width()} x {image.height()} px, {png.stat().st_size} bytes, {len(colours)} colours sampled")
    assert image.width() == 800
    assert png.stat().st_size < 300_000
    assert len(colours) > 10


def test_picture_of_a_missing_gds_fails(tmp_path):
    png = tmp_path / "absent.png"
    result = picture(tmp_path / "absent.gds", png)
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert not png.exists()
