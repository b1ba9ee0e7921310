"""Cells' GDS merged into a routed block"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

METALS = [(8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4"), (67, "Metal5"),
          (126, "TopMetal1"), (134, "TopMetal2")]
DRAWING = 0
# Magic's cifinput reads text on datatype 2 of a metal ("calma MET1PIN 8 2") as a port on that metal
LABEL = 2
POWER_NETS = ("VDD", "VSS")
NET = "net"
PIN = "pin"


class MergeError(Exception):
    pass


def arguments(argv):
    parser = argparse.ArgumentParser(description="Merge the cells' GDS into a routed block's DEF")
    parser.add_argument("--def", dest="def_file", required=True, type=Path, help="routed block")
    parser.add_argument("--lef", action="append", required=True, type=Path,
                        help="technology LEF first, then the library LEF; give once per file")
    parser.add_argument("--gds-dir", required=True, type=Path, help="folder of the cells' NAME.gds")
    parser.add_argument("--map", required=True, type=Path, help="LEF/DEF layer map of the kit")
    parser.add_argument("--top", required=True, help="the block's DEF design name and top cell")
    parser.add_argument("--out", required=True, type=Path, help="GDS to write")
    return parser.parse_args(argv)


def check_inputs(args):
    for kind, path in [("DEF", args.def_file), *[("LEF", lef) for lef in args.lef], ("layer map", args.map)]:
        if not path.is_file():
            raise MergeError(f"no {kind} file {path}")
    if not args.gds_dir.is_dir():
        raise MergeError(f"no GDS folder {args.gds_dir}")


def statements(text, section):
    found = re.search(rf"^\s*{section}\s+\d+\s*;(.*?)^\s*END\s+{section}\b", text, re.S | re.M)
    if found is None:
        return []
    return [words for words in (part.split() for part in found[1].split(";")) if words and words[0] == "-"]


def read_def(path, top):
    """The DEF's components as {master: first instance}, and its pin names"""
    text = re.sub(r"(^|\s)#.*$", r"\1", path.read_text(), flags=re.M)
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if design is None or design[1] != top:
        raise MergeError(f"{path}: the design is {design[1] if design else 'not named'}, not {top}")
    masters = {}
    for words in statements(text, "COMPONENTS"):
        masters.setdefault(words[2], words[1])
    pins = [words[1] for words in statements(text, "PINS")]
    print(f"merge: {path} places {len(masters)} cells: {', '.join(sorted(masters))}; {len(pins)} pins")
    return masters, pins


def lef_macros(paths):
    return {name for path in paths for name in re.findall(r"^\s*MACRO\s+(\S+)", path.read_text(), re.M)}


def load_cells(masters, lefs, gds_dir):
    macros = lef_macros(lefs)
    cells = []
    for name in sorted(masters):
        if name not in macros:
            raise MergeError(f"cell {name} (instance {masters[name]}) is not a MACRO in {', '.join(map(str, lefs))}")
        path = gds_dir / f"{name}.gds"
        if not path.is_file():
            raise MergeError(f"cell {name} (instance {masters[name]}) has no GDS file {path}")
        layout = db.Layout()
        layout.read(str(path))
        if layout.cell(name) is None:
            raise MergeError(f"cell {name}: {path} holds no cell {name}")
        print(f"merge: {name} from {path}")
        cells.append(layout)
    return cells


def read_block(args, cells):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(lef.resolve()) for lef in args.lef]
    config.map_file = str(args.map.resolve())
    config.read_lef_with_def = False
    # Take every macro from the cells' GDS, never from LEF geometry
    config.macro_resolution_mode = 2
    config.macro_layouts = cells
    # Labels come from add_labels on the pin datatype instead of the map's NAME layers
    config.produce_labels = False
    config.net_property_name = NET
    config.pin_property_name = PIN
    layout = db.Layout()
    try:
        layout.read(str(args.def_file), options)
    except RuntimeError as error:
        raise MergeError(f"{args.def_file}: {str(error).splitlines()[0]}") from None
    return layout


def check_block(layout, top, masters):
    tops = sorted(cell.name for cell in layout.top_cells())
    if tops != [top]:
        raise MergeError(f"the layout's top cells are {', '.join(tops)}, not {top} alone")
    for name in sorted(masters):
        cell = layout.cell(name)
        if cell is None or cell.is_ghost_cell() or cell.is_empty():
            raise MergeError(f"cell {name} came out empty from its GDS")
    ghosts = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if ghosts:
        raise MergeError(f"cells without layout: {', '.join(ghosts)}")


def metal_shapes(cell):
    """Yield (metal, shape) for the top cell's own shapes on the drawing layer of each metal"""
    layout = cell.layout()
    for number, _ in METALS:
        index = layout.find_layer(number, DRAWING)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.polygon is not None:
                yield number, shape


def net_regions(cell):
    """{metal: {net: Region}} of the top cell's routing, special routing and pins"""
    nets = {}
    for number, shape in metal_shapes(cell):
        net = shape.property(NET)
        if net is not None:
            nets.setdefault(number, {}).setdefault(net, db.Region()).insert(shape.polygon)
    return nets


def pin_regions(cell):
    """{pin: (metal, net, Region)} on the top metal of each pin"""
    pins = {}
    for number, shape in metal_shapes(cell):
        pin = shape.property(PIN)
        if pin is None:
            continue
        if pin not in pins or pins[pin][0] != number:
            pins[pin] = (number, shape.property(NET), db.Region())
        pins[pin][2].insert(shape.polygon)
    return pins


def label_point(region):
    pieces = region.merged().decompose_trapezoids_to_region()
    largest = min(pieces.each(), key=lambda piece: (-piece.area(), piece.bbox().left, piece.bbox().bottom))
    return largest.bbox().center()


def add_labels(cell, pin_names):
    """Label each DEF pin, and VDD and VSS where no pin names them; returns {label: net}"""
    layout = cell.layout()
    names = dict(METALS)
    pins = pin_regions(cell)
    nets = net_regions(cell)
    wanted = {}
    for pin in pin_names:
        if pin not in pins:
            raise MergeError(f"pin {pin} has no shape on a metal layer in the DEF")
        number, net, region = pins[pin]
        wanted[pin] = (number, net, region)
    for power in POWER_NETS:
        if power in wanted:
            continue
        layers = [number for number, _ in METALS if power in nets.get(number, {})]
        if not layers:
            raise MergeError(f"power net {power} has no metal in the DEF")
        wanted[power] = (layers[-1], power, nets[layers[-1]][power])
    expected = {}
    for label, (number, net, region) in wanted.items():
        point = label_point(region)
        cell.shapes(layout.layer(number, LABEL)).insert(db.Text(label, db.Trans(point.x, point.y)))
        expected[label] = net
        print(f"merge: label {label} on {names[number]} ({number}/{LABEL}) at "
              f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})")
    return expected, nets


def write_block(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    # GDS keeps only numbered properties, so the net and pin names stay behind in memory
    layout.write(str(path), options)


def check_labels(path, top, expected, nets):
    """Each label of the written top cell lies on the written metal of its own net"""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    found = set()
    for number, name in METALS:
        label_index = layout.find_layer(number, LABEL)
        if label_index is None:
            continue
        metal = db.Region()
        for datatype in (DRAWING, LABEL):
            index = layout.find_layer(number, datatype)
            if index is not None:
                metal.insert(cell.begin_shapes_rec(index))
        for shape in cell.shapes(label_index).each(db.Shapes.STexts):
            label, point = shape.text_string, shape.text_pos
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            where = f"label {label} on {name} at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
            if label not in expected:
                raise MergeError(f"{where} names no pin or power net")
            if metal.interacting(probe).is_empty():
                raise MergeError(f"{where} lies on no {name} in {path}")
            owners = sorted(net for net, region in nets.get(number, {}).items() if not region.interacting(probe).is_empty())
            if owners != [expected[label]]:
                raise MergeError(f"{where} lies on nets {', '.join(owners) or 'none'}, not on {expected[label]} alone")
            found.add(label)
    missing = sorted(set(expected) - found)
    if missing:
        raise MergeError(f"{path} lacks the labels {', '.join(missing)}")
    print(f"merge: {len(found)} labels lie on their own nets")


def merge(args):
    check_inputs(args)
    masters, pin_names = read_def(args.def_file, args.top)
    cells = load_cells(masters, args.lef, args.gds_dir)

    print(f"merge: reading {args.def_file} with {', '.join(map(str, args.lef))}")
    layout = read_block(args, cells)
    check_block(layout, args.top, masters)
    top = layout.cell(args.top)
    print(f"merge: {top.name} holds {top.child_instances()} instances")

    expected, nets = add_labels(top, pin_names)

    # Write beside the output and rename, so that a failed run leaves no GDS behind
    args.out.parent.mkdir(parents=True, exist_ok=True)
    part = args.out.with_name(args.out.name + ".part")
    try:
        write_block(layout, part)
        check_labels(part, args.top, expected, nets)
        os.replace(part, args.out)
    finally:
        part.unlink(missing_ok=True)
    print(f"merge: wrote {args.out}")


def main(argv=None):
    args = arguments(argv)
    try:
        merge(args)
    except MergeError as error:
        print(f"merge: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
