"""Cell recipe reader"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .function import Function, FunctionError

KINDS = ("logic", "tap", "fill")


class RecipeError(ValueError):
    pass


@dataclass
class Recipe:
    kind: str
    columns: list
    function: dict
    sites: int = 0


def parse(text, source="recipe"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecipeError(f"{source}: {error}") from None
    unknown = set(data) - {"kind", "columns", "function", "sites"}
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
        raise RecipeError(f"{source}: a {kind} has no columns")
    sites = data.get("sites", 0)
    if kind == "fill":
        if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
            raise RecipeError(f"{source}: a fill needs a whole number of sites, at least 1")
    elif "sites" in data:
        raise RecipeError(f"{source}: only a fill gives its sites; a {kind} cell's width follows from its layout")
    functions = data.get("function", {})
    if not isinstance(functions, dict) or not all(isinstance(v, str) for v in functions.values()):
        raise RecipeError(f"{source}: function must map each output to an expression")
    if kind == "logic" and not functions:
        raise RecipeError(f"{source}: a logic cell needs a function for each output")
    if kind != "logic" and functions:
        raise RecipeError(f"{source}: a {kind} has no function")
    try:
        parsed = {output: Function(text) for output, text in functions.items()}
    except FunctionError as error:
        raise RecipeError(f"{source}: {error}") from None
    return Recipe(kind, [tuple(column) for column in columns], parsed, sites)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecipeError(f"{path}: no such recipe")
    return parse(path.read_text(), str(path))
