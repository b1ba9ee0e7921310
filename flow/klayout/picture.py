"""Picture of a GDS top cell"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800


def arguments(argv):
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS to a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    return parser.parse_args(argv)


def layer_properties():
    """The kit platform's layer colours, from FLOW_HOME"""
    if "FLOW_HOME" not in os.environ:
        raise ValueError("FLOW_HOME is not set")
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"


def render(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(properties), True)
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise ValueError(f"{gds}: the top cell is empty")
    # Frame the cell with a margin of 2% so that its edges stay visible
    box = box.enlarged(box.width() * 0.02, box.width() * 0.02)
    height = max(1, round(WIDTH * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)
    print(f"picture: {png} is {WIDTH} x {height} px, {png.stat().st_size} bytes")


def main(argv=None):
    args = arguments(argv)
    try:
        properties = layer_properties()
    except ValueError as error:
        print(f"picture: error: {error}", file=sys.stderr)
        return 1
    for path in (args.gds, properties):
        if not path.is_file():
            print(f"picture: error: no file {path}", file=sys.stderr)
            return 1
    print(f"picture: rendering {args.gds} with {properties}")
    try:
        render(args.gds, args.png, properties)
    except (ValueError, RuntimeError) as error:
        args.png.unlink(missing_ok=True)
        print(f"picture: error: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
