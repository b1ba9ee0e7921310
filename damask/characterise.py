"""Cell characteriser"""

from dataclasses import dataclass, field
from pathlib import Path

from . import combinational, decks, sequential
from .combinational import LOAD_LIMITS, LOADS, SLEW_LIMITS, SLEWS, check_index


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    slews: tuple
    loads: tuple
    points: dict
    kind: str = "combinational"


@dataclass
class CellFigures:
    name: str
    inputs: list
    functions: dict
    leakage: list
    arcs: list
    swings: dict = field(default_factory=dict)
    others: list = field(default_factory=list)
    latch: object = None
    outputs: dict = field(default_factory=dict)


def cell_arcs(cell):
    """Every arc of a cell: its functions' arcs, a latch's enable to output, and a flip-flop's clock to output
    alone"""
    if cell.latch and cell.latch.flipflop:
        return [sequential.clock_arc(cell)]
    return combinational.cell_arcs(cell) + ([sequential.clock_arc(cell)] if cell.latch else [])


def measure_arc(cell, arc, corner, slews, loads, folder, pdk_root, points=None, timing=None):
    """Run an arc's deck and convert its log into figures per point; a clock arc's pins move as timing gives"""
    points = points or [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    if arc.kind == "rising_edge":
        if timing is None:
            raise decks.CharacteriseError(f"{cell.name}: no timing of the clock pins for {arc.name}")
        deck = sequential.clock_deck(cell, arc, corner, points, slews, loads, pdk_root, timing)
    else:
        deck = combinational.arc_deck(cell, arc, corner, points, slews, loads, pdk_root)
    text = decks.run_deck(deck, folder, pdk_root)
    source = Path(folder) / "deck.sp"
    found = decks.parse_points(text, points, source)
    swings = cell.swing(arc.output, corner.vdd), cell.swing(arc.pin, corner.vdd)
    return {(slews[i], loads[j]): decks.figures(found[(i, j)], arc, corner, slews[i], loads[j], source, *swings)
            for i, j in points}


def characterise(cells, corners, out, pdk_root, jobs=1, report=print):
    """Every cell at every corner; figures by corner name"""
    check_index(SLEWS, SLEW_LIMITS, "ns", "slew")
    check_index(LOADS, LOAD_LIMITS, "pF", "load")
    tasks = [(corner, cell, arc) for corner in corners for cell in cells for arc in cell_arcs(cell)]
    folder = lambda corner, cell, name: Path(out) / corner.name / cell.name / name

    latches = [(corner, cell) for corner in corners for cell in cells if cell.latch]
    lines = clock_lines(sorted({corner for corner, _ in latches}, key=lambda corner: corner.name),
                        [cell for _, cell in latches], out, pdk_root, jobs, report)

    def run_arc(pool, corner, cell, arc, slews, loads, points, label):
        where = folder(corner, cell, f"{arc.name}.{label}")
        return pool.submit(f"{corner.name} {cell.name} {arc.name} {label}",
                           lambda: measure_arc(cell, arc, corner, slews, loads, where, pdk_root, points,
                                               lines.get(corner.name)),
                           lambda result: f"{len(result)} points")

    def run_leakage(corner, cell):
        where = folder(corner, cell, "leakage")
        if cell.latch:
            storage = sequential.storage_net(cell.netlist, cell.name, cell.latch.storage)
            text = decks.run_deck(sequential.leakage_deck(cell, corner, pdk_root, storage), where, pdk_root)
            return sequential.latch_leakage(text, corner.vdd, where / "deck.sp", cell.latch.states)
        text = decks.run_deck(combinational.leakage_deck(cell, corner, pdk_root), where, pdk_root)
        return [power for power, in decks.parse_leakage(text, 2 ** len(cell.inputs), where / "deck.sp")]

    def run_outputs(corner, cell):
        where = folder(corner, cell, "outputs")
        text = decks.run_deck(combinational.output_deck(cell, corner, pdk_root), where, pdk_root)
        return combinational.parse_outputs(text, sorted(cell.functions), where / "deck.sp")

    constant = [(corner, cell) for corner in corners for cell in cells if not cell_arcs(cell)]
    with decks.RunPool(jobs, report) as pool:
        first = {task: run_arc(pool, *task, SLEWS, combinational.cell_loads(task[1]), None, "table") for task in tasks}
        leakage = {(corner, cell.name): pool.submit(f"{corner.name} {cell.name} leakage",
                                                    lambda corner=corner, cell=cell: run_leakage(corner, cell),
                                                    lambda result: f"{len(result)} states")
                   for corner in corners for cell in cells}
        timing = {(corner, cell.name): sequential.submit(pool, cell, corner, folder, pdk_root, report,
                                                         lines[corner.name])
                  for corner, cell in latches}
        outputs = {(corner, cell.name): pool.submit(f"{corner.name} {cell.name} outputs",
                                                    lambda corner=corner, cell=cell: run_outputs(corner, cell),
                                                    lambda result: f"{len(result)} outputs")
                   for corner, cell in constant}
        first = {task: future.result() for task, future in first.items()}

        # Add midpoints where the slowest side state's tables bend
        grids, second = {}, {}
        for corner in corners:
            for cell in cells:
                for pin, output, arcs in _groups(cell):
                    merged = combinational.slowest([first[(corner, cell, arc)] for arc in arcs])
                    tables = [{p: merged[p][edge][kind] for p in merged}
                              for edge in ("rise", "fall") for kind in ("delay", "slew")]
                    table_loads = combinational.cell_loads(cell)
                    slews, loads = combinational.added_points(SLEWS, table_loads, tables)
                    check_index(slews, SLEW_LIMITS, "ns", "slew")
                    check_index(loads, LOAD_LIMITS, "pF", "load")
                    grids[(corner, cell.name, pin, output)] = (slews, loads)
                    points = [(i, j) for i, s in enumerate(slews) for j, c in enumerate(loads)
                              if s not in SLEWS or c not in table_loads]
                    for arc in arcs:
                        if points:
                            second[(corner, cell, arc)] = run_arc(pool, corner, cell, arc, slews, loads, points,
                                                                  "added")
        second = {task: future.result() for task, future in second.items()}
        leakage = {key: future.result() for key, future in leakage.items()}
        outputs = {key: future.result() for key, future in outputs.items()}
        named = {cell.name: cell for cell in cells}
        timing = {key: sequential.collect(futures, named[key[1]]) for key, futures in timing.items()}

    figures = {}
    for corner in corners:
        figures[corner.name] = []
        for cell in cells:
            arc_tables = []
            for pin, output, arcs in _groups(cell):
                slews, loads = grids[(corner, cell.name, pin, output)]
                results = [{**first[(corner, cell, arc)], **second.get((corner, cell, arc), {})} for arc in arcs]
                senses = {arc.sense for arc in arcs}
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                arc_tables.append(ArcTables(pin, output, sense, slews, loads, combinational.slowest(results),
                                              arcs[0].kind))
            swings = {pin: cell.swing(pin, corner.vdd) for pin in cell.stated()}
            inputs = sorted(set(cell.inputs) | set(cell.held))
            others = [port for port in cell.ports if port not in ("VDD", "VSS", *inputs, *cell.functions)]
            figures[corner.name].append(CellFigures(cell.name, inputs, cell.functions, leakage[(corner, cell.name)],
                                                    arc_tables, swings, others, timing.get((corner, cell.name)),
                                                    outputs.get((corner, cell.name), {})))
    return figures


def clock_lines(corners, latches, out, pdk_root, jobs, report):
    """The driver's lines at its light and its rated load at each corner, from the extracted views beside the
    latches' own, before any latch or flip-flop run needs them"""
    if not latches:
        return {}
    extracted = {Path(cell.netlist).parent for cell in latches}
    if len(extracted) != 1:
        raise decks.CharacteriseError("the latches' extracted views lie in more than one folder")
    extracted = extracted.pop()
    for cell in latches:
        if cell.latch.clocks != sorted(sequential.LINES) or cell.latch.enable != "CKN":
            raise decks.CharacteriseError(f"{cell.name}: its clock pins are not the driver's lines")

    def measure(corner, load):
        where = Path(out) / corner.name / sequential.DRIVER / f"lines_{load}"
        deck = sequential.line_deck(corner, extracted, pdk_root, load)
        decks.refuse_errors(decks.run_deck(deck, where, pdk_root), where / "deck.sp")
        waves = where / "lines.txt"
        if not waves.is_file():
            raise decks.CharacteriseError(f"{where / 'deck.sp'}: ngspice wrote no waveforms")
        timing = sequential.line_timing(waves.read_text(), waves)
        report(f"damask: {corner.name} clock lines at the driver's {load} load: {sequential.describe_lines(timing)}")
        return timing

    with decks.RunPool(jobs, report) as pool:
        futures = {(corner.name, load): pool.submit(f"{corner.name} clock lines at the {load} load",
                                                    lambda corner=corner, load=load: measure(corner, load))
                   for corner in corners for load in sequential.LINE_LOADS}
        return {corner.name: sequential.Lines(futures[(corner.name, "light")].result(),
                                              futures[(corner.name, "rated")].result()) for corner in corners}


def _groups(cell):
    """Arcs of a cell grouped by pin and output, in a fixed order"""
    groups = {}
    for arc in cell_arcs(cell):
        groups.setdefault((arc.pin, arc.output), []).append(arc)
    return [(pin, output, arcs) for (pin, output), arcs in sorted(groups.items())]
