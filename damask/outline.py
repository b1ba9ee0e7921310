"""Cell outline and row bands in the GDS"""

import klayout.db as db

DIGIBND = (16, 0)
BOUNDARY = (189, 4)
THICK_GATE_OX = (44, 0)
PSD = (14, 0)


class OutlineError(ValueError):
    pass


def finish(raw, out, name, width, height):
    """Add DigiBnd and clip the row bands to the outline"""
    layout = db.Layout()
    layout.read(str(raw))
    cell = layout.cell(name)
    if cell is None:
        raise OutlineError(f"{raw}: no cell {name}")
    outline = db.Box(0, 0, round(width / layout.dbu), round(height / layout.dbu))

    boundary = db.Region(cell.shapes(layout.layer(*BOUNDARY)))
    if not (boundary ^ db.Region(outline)).is_empty():
        raise OutlineError(f"{name}: Magic's boundary {list(boundary.each())} differs from the outline {outline}")
    cell.shapes(layout.layer(*DIGIBND)).insert(outline)

    # Magic grows ThickGateOx and pSD past the side edges; the abutted neighbour carries the same bands
    for layer in (THICK_GATE_OX, PSD):
        index = layout.layer(*layer)
        shapes = cell.shapes(index)
        clipped = (db.Region(shapes) & db.Region(outline)).merged()
        shapes.clear()
        shapes.insert(clipped)

    band = db.Region(cell.shapes(layout.layer(*THICK_GATE_OX))).merged()
    if band.count() != 1 or not (band ^ db.Region(outline)).is_empty():
        raise OutlineError(f"{name}: ThickGateOx is not one rectangle over the outline")
    layout.write(str(out))
