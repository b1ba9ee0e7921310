"""Layout recipe reader"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = ("logic", "tap")


class RecipeError(ValueError):
    pass


@dataclass
class Recipe:
    kind: str
    columns: list


def parse(text, source="recipe"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecipeError(f"{source}: {error}") from None
    unknown = set(data) - {"kind", "columns"}
    if unknown:
        raise RecipeError(f"{source}: unknown keys {sorted(unknown)}")
    kind = data.get("kind")
    if kind not in KINDS:
        raise RecipeError(f"{source}: kind must be one of {KINDS}, not {kind!r}")
    columns = data.get("columns", [])
    if kind == "logic":
        if not columns:
            raise RecipeError(f"{source}: a logic cell needs columns")
        for number, column in enumerate(columns):
            if not (isinstance(column, list) and len(column) == 2 and all(isinstance(n, str) and n for n in column)):
                raise RecipeError(f"{source}: column {number} must name an NMOS and a PMOS device")
    elif columns:
        raise RecipeError(f"{source}: a tap has no columns")
    return Recipe(kind, [tuple(column) for column in columns])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecipeError(f"{path}: no such recipe")
    return parse(path.read_text(), str(path))
