"""Cell recipe reader"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .function import Function, FunctionError

KINDS = ("logic", "tracks", "tap", "fill")
LATCH_KEYS = ("enable", "data", "output", "storage", "open")
FLIPFLOP_KEYS = ("clock", "data", "output", "master", "storage", "high")


class RecipeError(ValueError):
    pass


@dataclass
class Recipe:
    kind: str
    columns: list
    function: dict
    sites: int = 0
    island: list = field(default_factory=list)
    island_net: str = ""
    over: dict = field(default_factory=dict)
    max_width: float = 0.0
    swing: dict = field(default_factory=dict)
    latch: dict = field(default_factory=dict)
    drive: int = 1
    flipflop: dict = field(default_factory=dict)


def _levels(table, key, name, source):
    """The clock levels that a latch or flip-flop table gives under key, 0 or 1 for each clock pin"""
    levels = table[key]
    if not isinstance(levels, dict) or not levels or not all(v in (0, 1) and not isinstance(v, bool)
                                                             for v in levels.values()):
        raise RecipeError(f"{source}: {name} must give each clock pin 0 or 1")
    if table["data"] in levels or table["output"] in levels:
        raise RecipeError(f"{source}: {name} lists the data or output pin")
    return levels


def _latch(data, functions, source):
    """A latch's pins, its storage node and the clock levels that open it"""
    latch = data.get("latch", {})
    if not latch:
        return {}
    if not isinstance(latch, dict) or set(latch) != set(LATCH_KEYS):
        raise RecipeError(f"{source}: latch must give exactly {', '.join(LATCH_KEYS)}")
    if functions:
        raise RecipeError(f"{source}: a latch takes its function from the latch table, not from function")
    if not all(isinstance(latch[key], str) and latch[key] for key in LATCH_KEYS[:4]):
        raise RecipeError(f"{source}: latch enable, data, output and storage must name pins and a net")
    if _levels(latch, "open", "latch open", source).get(latch["enable"]) != 1:
        raise RecipeError(f"{source}: the latch opens with its enable {latch['enable']} at 1")
    return dict(latch)


def _flipflop(data, functions, source):
    """A flip-flop's pins, its master and slave storage nodes and the clock levels while CLK = 1"""
    flop = data.get("flipflop", {})
    if not flop:
        return {}
    if not isinstance(flop, dict) or set(flop) != set(FLIPFLOP_KEYS):
        raise RecipeError(f"{source}: flipflop must give exactly {', '.join(FLIPFLOP_KEYS)}")
    if functions or "latch" in data:
        raise RecipeError(f"{source}: a flip-flop takes its function from the flipflop table alone")
    if not all(isinstance(flop[key], str) and flop[key] for key in FLIPFLOP_KEYS[:5]):
        raise RecipeError(f"{source}: flipflop clock, data and output must name pins, master and storage nets")
    if flop["master"].lower() == flop["storage"].lower():
        raise RecipeError(f"{source}: the master and slave storage nodes must be two nets")
    if _levels(flop, "high", "flipflop high", source).get(flop["clock"]) != 1:
        raise RecipeError(f"{source}: the flip-flop's clock {flop['clock']} is 1 while CLK = 1")
    return dict(flop)


def parse(text, source="recipe"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecipeError(f"{source}: {error}") from None
    unknown = set(data) - {"kind", "columns", "function", "sites", "island", "island_net", "over", "swing", "max_width",
                       "latch", "drive", "flipflop"}
    if unknown:
        raise RecipeError(f"{source}: unknown keys {sorted(unknown)}")
    kind = data.get("kind")
    if kind not in KINDS:
        raise RecipeError(f"{source}: kind must be one of {KINDS}, not {kind!r}")
    columns = data.get("columns", [])
    if kind in ("logic", "tracks"):
        if not columns:
            raise RecipeError(f"{source}: a {kind} cell needs columns")
        for number, column in enumerate(columns):
            # A tracks cell may leave either place of a column empty
            named = [isinstance(n, str) and (n or kind == "tracks") for n in column] if isinstance(column, list) else []
            if len(named) != 2 or not all(named):
                raise RecipeError(f"{source}: column {number} must name an NMOS and a PMOS device")
    elif columns:
        raise RecipeError(f"{source}: a {kind} has no columns")
    sites = data.get("sites", 0)
    if kind == "fill":
        if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
            raise RecipeError(f"{source}: a fill needs a whole number of sites, at least 1")
    elif "sites" in data:
        raise RecipeError(f"{source}: only a fill gives its sites; a {kind} cell's width follows from its layout")
    island, island_net, over = data.get("island", []), data.get("island_net", ""), data.get("over", {})
    if kind != "tracks" and (island or island_net or over):
        raise RecipeError(f"{source}: only a tracks cell has an island or devices over other columns")
    if not (isinstance(island, list) and all(isinstance(n, str) and n for n in island)):
        raise RecipeError(f"{source}: island must list PMOS devices by name")
    if not isinstance(island_net, str) or (island and not island_net):
        raise RecipeError(f"{source}: an island needs island_net, the net of its well")
    if not isinstance(over, dict) or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0
                                             for v in over.values()):
        raise RecipeError(f"{source}: over must give each PMOS device the column it starts at")
    max_width = data.get("max_width", 0.0)
    if not isinstance(max_width, (int, float)) or isinstance(max_width, bool) or max_width < 0:
        raise RecipeError(f"{source}: max_width must be a width in um")
    swing = data.get("swing", {})
    if not isinstance(swing, dict) or not all(isinstance(pair, list) and len(pair) == 2 for pair in swing.values()):
        raise RecipeError(f"{source}: swing must give each pin a low and a high level")
    functions = data.get("function", {})
    if not isinstance(functions, dict) or not all(isinstance(v, str) for v in functions.values()):
        raise RecipeError(f"{source}: function must map each output to an expression")
    if kind == "logic" and not functions:
        raise RecipeError(f"{source}: a logic cell needs a function for each output")
    if kind not in ("logic", "tracks") and (functions or "latch" in data or "flipflop" in data):
        raise RecipeError(f"{source}: a {kind} has no function")
    latch = _latch(data, functions, source)
    flipflop = _flipflop(data, functions, source)
    drive = data.get("drive", 1)
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise RecipeError(f"{source}: drive must be a whole number, at least 1")
    if "drive" in data and not functions:
        raise RecipeError(f"{source}: only a cell with a function has a drive")
    try:
        parsed = {output: Function(text) for output, text in functions.items()}
    except FunctionError as error:
        raise RecipeError(f"{source}: {error}") from None
    return Recipe(kind, [tuple(column) for column in columns], parsed, sites, island, island_net, over,
                  float(max_width), {pin: tuple(pair) for pin, pair in swing.items()}, latch, drive, flipflop)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecipeError(f"{path}: no such recipe")
    return parse(path.read_text(), str(path))
