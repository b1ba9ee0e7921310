"""Cell layout by recipe kind"""

from . import columns, tracks
from .geometry import LayoutError
from .template import TemplateError

BUILDERS = {
    "logic": columns.build_logic,
    "tap": columns.build_tap,
    "fill": columns.build_fill,
    "tracks": tracks.build,
}


def build(schematic, recipe, template):
    """Shapes, labels and mask hints of one cell"""
    try:
        template.validate()
    except TemplateError as error:
        raise LayoutError(f"template refused: {error}") from None
    builder = BUILDERS.get(recipe.kind)
    if builder is None:
        raise LayoutError(f"{schematic.name}: no layout kind {recipe.kind!r}; the kinds are {', '.join(BUILDERS)}")
    return builder(schematic, recipe, template)
