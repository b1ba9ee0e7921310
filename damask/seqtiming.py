"""Sequential timing on the driver's own lines"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from damask import decks, liberty
from damask.datasheet import cells_of

# Clock at 50 MHz: the ideal source's rising and falling edges begin at these
# times in ns, and the last rising and falling edges are the searched ones
PERIOD = 20.0
RISING = (2.0, 22.0, 42.0, 62.0)
FALLING = (12.0, 32.0, 52.0, 72.0)
SOURCE_RAMP = 0.1
STOP = 81.0
STEP = 0.05

# Wire on each line and load on each cell's Q, in F
WIRE = 10e-15
Q_LOAD = 25e-15

# The toggling load flip-flops' data moves in the middle of CLK high, 5 ns
# from both clock edges, with a period of two clock periods. It starts high so
# that their Q falls at the searched rising edge, where CKN slews slower than
# where Q rises (0.95 against 0.78 ns at typ_3p30V_27C).
TOGGLE = RISING[0] + PERIOD / 4

# Search window of a data edge around its clock edge, in ns, and the steps
# of the bisection after both ends have been run
EARLY = 3.0
LATE = 2.0
STEPS = 12

# A figure matches the Liberty within this share or this many ns
SHARE = 0.05
FLOOR = 0.002

KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
CHECKS = ("setup", "hold")
FIGURES = KINDS + ("clock_rise", "clock_fall")
LINES = ("ckn", "cknb", "ckp", "ckpb")


class SeqtimingError(Exception):
    pass


@dataclass(frozen=True)
class Configuration:
    """One cell on the lines: straight or crossed, the clock edge that its search judges, and the line at its CKN
    pin"""
    name: str
    cell: str
    crossed: bool
    flipflop: bool

    @property
    def reference(self):
        return "cknb" if self.crossed else "ckn"

    @property
    def closing(self):
        """Rising or falling edge of the reference pin that closes the cell"""
        return "rise" if self.flipflop else "fall"

    @property
    def searched(self):
        """Start of the ideal clock edge whose lines the search times"""
        return FALLING[3] if self.name == "latch" else RISING[3]


CONFIGURATIONS = (Configuration("flipflop", "damask_c2dff_1", False, True),
                  Configuration("latch", "damask_c2latch_1", False, False),
                  Configuration("latch_crossed", "damask_c2latch_1", True, False))


@dataclass(frozen=True)
class Load:
    """What the driver's lines carry: one driver for every cell under test or one for each configuration and
    check, the flip-flops beside the cells on each driver, its slices, and whether those flip-flops take new
    data every cycle"""
    name: str
    shared: bool
    flops: int
    slices: int
    toggling: bool


# The rated load puts the clock pins of about 32 flip-flops on each line.
# The light one is hsreg8's: each driver carries one flip-flop and the setup
# or the hold pair of one configuration, three clock pins and the wire, about
# 28 fF a line under the flip-flops and 21 fF under the latches. Each pair's
# data edges go to opposite levels near one clock edge, so that what they
# couple into the lines pulls both ways.
LOADS = {load.name: load for load in (Load("rated", True, 25, 23, False),
                                      Load("light", False, 1, 4, True),
                                      Load("toggling", True, 25, 23, True))}


def load_named(name):
    if name not in LOADS:
        raise SeqtimingError(f"no load {name!r}; the loads are {', '.join(LOADS)}")
    return LOADS[name]


def data_wave(configuration, kind):
    """Data levels of one cell under test before its searched edge, as (time, level) steps in ns; the searched
    edge moves to the other level at the parameter's time. A flip-flop takes D at rising edges, the straight
    latch closes at falling edges and the crossed latch at rising edges. Each cell shows a clock-to-Q rise and
    fall on earlier edges, and holds the searched edge's old level."""
    rise = kind.endswith("rise")
    if configuration.flipflop:
        steps = {"setup_rise": [(0, 0), (13, 1), (33, 0)], "setup_fall": [(0, 0), (33, 1)],
                 "hold_rise": [(0, 0), (33, 1), (52, 0)], "hold_fall": [(0, 0), (52, 1)]}[kind]
    elif not configuration.crossed:
        steps = {"setup_rise": [(0, 1), (40, 0), (55, 1), (65, 0)], "setup_fall": [(0, 0), (55, 1)],
                 "hold_rise": [(0, 0)], "hold_fall": [(0, 1)]}[kind]
    else:
        steps = {"setup_rise": [(0, 1), (25, 0), (45, 1), (55, 0)], "setup_fall": [(0, 0), (45, 1)],
                 "hold_rise": [(0, 0)], "hold_fall": [(0, 1)]}[kind]
    if steps[-1][1] != (0 if rise else 1):
        raise SeqtimingError(f"{configuration.name} {kind}: the data does not end on the searched edge's old level")
    return steps


def source_line(name, steps, parameter, vdd):
    """PWL source into the cell's data inverter, so it carries the complement of the data levels"""
    points = []
    level = 1 - steps[0][1]
    points.append(f"0 {level * vdd:.6g}")
    for time, data in steps[1:]:
        points.append(f"{time:.6g}n {level * vdd:.6g}")
        level = 1 - data
        points.append(f"{time + SOURCE_RAMP:.6g}n {level * vdd:.6g}")
    points.append(f"{{{parameter}*1e-9}} {level * vdd:.6g}")
    points.append(f"{{({parameter}+{SOURCE_RAMP:g})*1e-9}} {(1 - level) * vdd:.6g}")
    return f"v{name} src_{name} 0 pwl({' '.join(points)})"


def cells_under_test():
    return [(configuration, kind) for configuration in CONFIGURATIONS for kind in KINDS]


def label(configuration, kind):
    return f"{configuration.name}_{kind}"


def drivers(load):
    """The label of each driver: an empty one for the shared driver, or one for each configuration and check"""
    return [""] if load.shared else [label(c, check) for c in CONFIGURATIONS for check in CHECKS]


def driver_of(load, configuration, kind):
    """Label of the driver whose lines a cell under test takes"""
    return "" if load.shared else label(configuration, kind.split("_")[0])


def per_driver(base, driver):
    """A net or instance of the driver of this label: the shared driver's as it is, or another's with the label
    added"""
    return f"{base}_{driver}" if driver else base


def driver_lines(load, driver):
    """One driver with CLK through its own inverters, its slices, its load flip-flops and the wire of its lines"""
    def own(base):
        return per_driver(base, driver)

    nets = " ".join(own(line) for line in LINES)
    data = "toggle" if load.toggling else "0"
    lines = [f"{own('xclock1')} clk_source {own('clk_mid')} vdd vss damask_inv_1",
             f"{own('xclock4')} {own('clk_mid')} {own('clk')} vdd vss damask_inv_4",
             f"{own('xdriver')} {own('clk')} {nets} {own('hvdd')} vdd vss damask_hsdrv_1",
             f"{own('xslices')} {own('hvdd')} vdd vss damask_hscap_1 m={load.slices}",
             f"{own('xload')} {data} {nets} {own('load_q')} vdd vss damask_c2dff_1 m={load.flops}"]
    lines += [f"{own(f'cwire_{line}')} {own(line)} 0 {WIRE:g}" for line in LINES]
    return lines


def deck(header, netlist, vdd, load):
    """The drivers on their slices, their lines loaded with flip-flops and wire, and every cell under test"""
    lines = [f"* Sequential timing on the driver's own lines, {load.name} load", header.strip(),
             f".include {Path(netlist).resolve()}"]
    parameters = " ".join(f"t_{label(c, k)}=70" for c, k in cells_under_test())
    lines += [f".param {parameters}",
              "vvdd vdd 0 {vdd}", "vvss vss 0 0",
              f"vclk clk_source 0 pulse(0 {{vdd}} {RISING[0]:g}n {SOURCE_RAMP:g}n {SOURCE_RAMP:g}n "
              f"{PERIOD / 2 - SOURCE_RAMP:g}n {PERIOD:g}n)"]
    if load.toggling:
        lines.append(f"vtoggle toggle 0 pulse({{vdd}} 0 {TOGGLE:g}n {SOURCE_RAMP:g}n {SOURCE_RAMP:g}n "
                     f"{PERIOD - SOURCE_RAMP:g}n {2 * PERIOD:g}n)")
    for driver in drivers(load):
        lines += driver_lines(load, driver)
    for configuration, kind in cells_under_test():
        name = label(configuration, kind)
        ckn, cknb, ckp, ckpb = (per_driver(line, driver_of(load, configuration, kind)) for line in LINES)
        pins = f"{cknb} {ckn} {ckpb} {ckp}" if configuration.crossed else f"{ckn} {cknb} {ckp} {ckpb}"
        lines += [source_line(name, data_wave(configuration, kind), f"t_{name}", vdd),
                  f"xdata_{name} src_{name} d_{name} vdd vss damask_inv_1",
                  f"x_{name} d_{name} {pins} q_{name} vdd vss {configuration.cell}",
                  f"cq_{name} q_{name} 0 {Q_LOAD:g}"]
    # Shunts let the first operating point settle the bistable cells
    lines += [".option klu method=gear reltol=1e-4 rshunt=1e12", ".end", ""]
    return "\n".join(lines)


def vectors(load):
    names = []
    for driver in drivers(load):
        names += [f"v({per_driver(net, driver)})" for net in LINES + ("hvdd",)]
        if load.toggling:
            names.append(f"v({per_driver('load_q', driver)})")
    for configuration, kind in cells_under_test():
        names += [f"v(d_{label(configuration, kind)})", f"v(q_{label(configuration, kind)})"]
    return names


def crossings(times, values, level, edge, start, stop):
    """Times in ns where a waveform crosses a level on the given edge between start and stop"""
    if len(times) != len(values) or len(times) < 2:
        raise SeqtimingError("a waveform has no points")
    found = []
    for k in range(1, len(times)):
        if times[k] < start or times[k - 1] > stop:
            continue
        before, after = values[k - 1] - level, values[k] - level
        crossed = before < 0 <= after if edge == "rise" else before > 0 >= after
        if crossed:
            share = before / (before - after)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return [time for time in found if start <= time <= stop]


def first_crossing(times, values, level, edge, start, stop, what):
    found = crossings(times, values, level, edge, start, stop)
    if not found:
        raise SeqtimingError(f"{what} does not {edge} through {level:.4g} V between {start:g} and {stop:g} ns")
    return found[0]


def slew(times, values, low, high, edge, start, stop, what):
    """Time from 20% to 80% of a swing, or 80% to 20% on a falling edge"""
    first, second = (low + 0.2 * (high - low), low + 0.8 * (high - low))
    if edge == "fall":
        first, second = second, first
    begin = first_crossing(times, values, first, edge, start, stop, what)
    end = first_crossing(times, values, second, edge, begin, stop, what)
    return end - begin


def level_at(times, values, moment):
    """A waveform's value at a moment, by linear interpolation"""
    if not times or not times[0] <= moment <= times[-1]:
        raise SeqtimingError(f"no waveform at {moment:g} ns")
    for k in range(1, len(times)):
        if times[k] >= moment:
            span = times[k] - times[k - 1]
            share = 0.0 if span == 0 else (moment - times[k - 1]) / span
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def toggled(times, values, vdd, what):
    """Raise unless a load flip-flop's Q crossed half its swing once in each clock cycle from the second CLK
    rising edge to the end of the run"""
    for index, start in enumerate(RISING[1:], 1):
        stop = RISING[index + 1] if index + 1 < len(RISING) else STOP
        moves = sum(len(crossings(times, values, vdd / 2, edge, start, stop)) for edge in ("rise", "fall"))
        if moves != 1:
            raise SeqtimingError(f"{what} crosses half its swing {moves} times between {start:g} and {stop:g} ns, "
                                 f"where the load toggles once")


def swing(line, vdd):
    return (0.0, vdd / 2) if line in ("ckn", "cknb") else (vdd / 2, vdd)


def reference_edge(configuration, driver, times, waves, vdd, edge, start):
    """Crossing in ns and slew of the line at a cell's CKN pin, on the driver of this label, on an edge after
    start"""
    line = configuration.reference
    low, high = swing(line, vdd)
    vector = f"v({per_driver(line, driver)})"
    values = waves[vector]
    # The pin's edge follows CLK, or its complement on a crossed cell's CKN pin
    pin_edge = edge if not configuration.crossed else ("fall" if edge == "rise" else "rise")
    crossing = first_crossing(times, values, (low + high) / 2, pin_edge, start, start + PERIOD / 2, vector)
    return crossing, slew(times, values, low, high, pin_edge, start, start + PERIOD / 2, vector)


def outcome(configuration, kind, times, waves, vdd, moved):
    """True where the cell took the value that the search asks, the new data for setup and the old for hold,
    and Q moved at most once through half its swing from half a nanosecond before the data source moved at
    moved ns, as the Liberty's constraints ask"""
    name = label(configuration, kind)
    judged = configuration.searched + 8.0 if configuration.name == "latch" else RISING[3] + 8.0
    old = 0 if kind.endswith("rise") else 1
    wanted = 1 - old if kind.startswith("setup") else old
    values = waves[f"v(q_{name})"]
    q = level_at(times, values, judged)
    if min(q, vdd - q) > vdd / 4:
        raise SeqtimingError(f"{name}: Q sits at {q:.3g} V {judged:g} ns into the run, between the rails")
    moves = sum(len(crossings(times, values, vdd / 2, edge, moved - 0.5, judged)) for edge in ("rise", "fall"))
    return (q > vdd / 2) == bool(wanted) and moves <= 1


def clock_to_q(configuration, load, times, waves, vdd):
    """Clock pin to Q rise and fall of the setup_rise cell on its earlier edges, with their clock slews, in ns.
    The flip-flop's Q rises at the second rising edge and falls at the third. The latch opens on old Q at the
    third and fourth rising edges, the crossed latch at the second and third falling edges."""
    name = label(configuration, "setup_rise")
    if configuration.flipflop:
        edges = (("fall", RISING[2]), ("rise", RISING[1]))
    elif not configuration.crossed:
        edges = (("fall", RISING[2]), ("rise", RISING[3]))
    else:
        edges = (("fall", FALLING[1]), ("rise", FALLING[2]))
    found = {}
    low, high = swing(configuration.reference, vdd)
    vector = f"v({per_driver(configuration.reference, driver_of(load, configuration, 'setup_rise'))})"
    values = waves[vector]
    for q_edge, start in edges:
        stop = start + PERIOD / 2
        pin = first_crossing(times, values, (low + high) / 2, "rise", start, stop, vector)
        pin_slew = slew(times, values, low, high, "rise", start, stop, vector)
        q = first_crossing(times, waves[f"v(q_{name})"], vdd / 2, q_edge, start, stop + PERIOD / 2, f"v(q_{name})")
        found[f"clock_{q_edge}"] = (q - pin, pin_slew)
    return found


def search(session, vdd, load, report=print):
    """Setup and hold of every cell under test, searched together: each run sets every cell's data edge at the
    middle of its own bracket. A toggling load is checked on both ends of the window."""
    brackets, references = {}, {}
    ends = {}
    for end in ("early", "late"):
        parameters = {}
        for configuration, kind in cells_under_test():
            estimate = configuration.searched + 1.0
            parameters[f"t_{label(configuration, kind)}"] = estimate - EARLY if end == "early" else estimate + LATE
        times, waves = session.transient(parameters, STOP, STEP, vectors(load))
        if load.toggling:
            for driver in drivers(load):
                vector = f"v({per_driver('load_q', driver)})"
                toggled(times, waves[vector], vdd, vector)
        ends[end] = (parameters, times, waves)
    figures = {}
    for configuration, kind in cells_under_test():
        name = label(configuration, kind)
        early, late = (outcome(configuration, kind, ends[end][1], ends[end][2], vdd, ends[end][0][f"t_{name}"])
                       for end in ("early", "late"))
        passing, failing = ("early", "late") if kind.startswith("setup") else ("late", "early")
        if not (early if passing == "early" else late) or (late if passing == "early" else early):
            raise SeqtimingError(f"{name}: the window of {EARLY:g} ns before and {LATE:g} ns after the clock edge "
                                 f"does not hold both outcomes")
        brackets[name] = {"passing": ends[passing][0][f"t_{name}"], "failing": ends[failing][0][f"t_{name}"]}
        references[name] = ends[passing]
    last = {name: references[name] for name in brackets}
    for step in range(STEPS):
        parameters = {f"t_{name}": (bracket["passing"] + bracket["failing"]) / 2 for name, bracket in brackets.items()}
        times, waves = session.transient(parameters, STOP, STEP, vectors(load))
        for configuration, kind in cells_under_test():
            name = label(configuration, kind)
            if outcome(configuration, kind, times, waves, vdd, parameters[f"t_{name}"]):
                brackets[name]["passing"] = parameters[f"t_{name}"]
                last[name] = (parameters, times, waves)
            else:
                brackets[name]["failing"] = parameters[f"t_{name}"]
        report(f"seqtiming: step {step + 1} of {STEPS}", flush=True)
    for configuration, kind in cells_under_test():
        name = label(configuration, kind)
        _, times, waves = last[name]
        edge = "rise" if configuration.name != "latch" else "fall"
        clock, clock_slew = reference_edge(configuration, driver_of(load, configuration, kind), times, waves, vdd,
                                           edge, configuration.searched)
        data_edge = "rise" if kind.endswith("rise") else "fall"
        start = configuration.searched - EARLY - 1.0
        data = first_crossing(times, waves[f"v(d_{name})"], vdd / 2, data_edge, start, start + EARLY + LATE + 3.0,
                              f"v(d_{name})")
        data_slew = slew(times, waves[f"v(d_{name})"], 0.0, vdd, data_edge, start, start + EARLY + LATE + 3.0,
                         f"v(d_{name})")
        value = clock - data if kind.startswith("setup") else data - clock
        figures[name] = (value, data_slew, clock_slew)
    _, times, waves = ends["early"]
    for configuration in CONFIGURATIONS:
        for key, value in clock_to_q(configuration, load, times, waves, vdd).items():
            figures[f"{configuration.name}_{key}"] = value
    return figures


def clamped(group, slew, index):
    """A slew moved into its table's index, where the table holds its edge value"""
    points = liberty.lookup(group)[index]
    return min(max(slew, points[0]), points[-1])


def liberty_figure(cells, configuration, kind, first, second):
    """The committed Liberty's figure for one measured one: a constraint at the data and clock slews, or a
    clock-to-Q delay at the clock slew and the Q load"""
    if configuration.cell not in cells:
        raise SeqtimingError(f"the Liberty holds no {configuration.cell}")
    cell = cells[configuration.cell]
    if kind.startswith("clock"):
        groups = [t for t in cell.one("pin", "Q").find("timing") if t.attributes.get("related_pin") == "CKN"]
        if len(groups) != 1:
            raise SeqtimingError(f"{configuration.cell}: {len(groups)} timing groups from CKN to Q")
        table = groups[0].one("cell_rise" if kind == "clock_rise" else "cell_fall")
        return liberty.interpolate(table, clamped(table, first, 0), Q_LOAD * 1e12)
    check, edge = kind.split("_")
    closing = "rising" if configuration.flipflop else "falling"
    groups = [t for t in cell.one("pin", "D").find("timing")
              if t.attributes.get("related_pin") == "CKN" and t.attributes.get("timing_type") == f"{check}_{closing}"]
    if len(groups) != 1:
        raise SeqtimingError(f"{configuration.cell}: {len(groups)} {check}_{closing} groups on D")
    table = groups[0].one(f"{edge}_constraint")
    return liberty.interpolate(table, clamped(table, first, 0), clamped(table, second, 1))


def mismatch(measured, stated):
    """Difference in units of the allowed one, the larger of 5% of the Liberty's figure and 2 ps"""
    return (measured - stated) / max(SHARE * abs(stated), FLOOR)


def compare(figures, cells):
    """Figure lines: each measured figure, its Liberty figure and mismatch, and each configuration's worst"""
    lines = []
    for configuration in CONFIGURATIONS:
        worst = None
        for kind in FIGURES:
            name = f"{configuration.name}_{kind}"
            if name not in figures:
                raise SeqtimingError(f"no figure {name}")
            if kind.startswith("clock"):
                value, clock_slew = figures[name]
                stated = liberty_figure(cells, configuration, kind, clock_slew, None)
                lines.append(f"{name}_clock_slew = {clock_slew:.4f}")
            else:
                value, data_slew, clock_slew = figures[name]
                stated = liberty_figure(cells, configuration, kind, data_slew, clock_slew)
                lines += [f"{name}_data_slew = {data_slew:.4f}", f"{name}_clock_slew = {clock_slew:.4f}"]
            error = mismatch(value, stated)
            lines += [f"{name} = {value:.4f}", f"{name}_liberty = {stated:.4f}", f"{name}_mismatch = {error:.3f}"]
            if worst is None or abs(error) > abs(worst):
                worst = error
        lines.append(f"{configuration.name}_worst_mismatch = {abs(worst):.3f}")
    return lines


def main(argv=None):
    """Write the deck of one load in the run folder that signoff gives, search, and compare with the committed
    Liberty"""
    parser = argparse.ArgumentParser(prog="seqtiming", description="Sequential timing on the driver's own lines")
    parser.add_argument("--load", default="rated", help=f"load of the driver's lines: {', '.join(LOADS)}")
    arguments = parser.parse_args(argv)
    try:
        load = load_named(arguments.load)
    except SeqtimingError as error:
        print(f"seqtiming: {error}", file=sys.stderr)
        return 2
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        print(f"seqtiming: run under signoff; {', '.join(unset)} not set", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parents[1]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        lib = root / "lib" / f"damask_{os.environ['SIGNOFF_CORNER']}.lib"
        cells = cells_of(lib)
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        text = deck(header, os.environ["SIGNOFF_NETLIST"], vdd, load)
        sharing = "one driver" if load.shared else f"{len(drivers(load))} drivers"
        print(f"seqtiming: {os.environ['SIGNOFF_CORNER']}, {load.name} load, {len(cells_under_test())} cells under "
              f"test on {sharing}", flush=True)
        with decks.Session(text, Path(os.environ["SIGNOFF_DIR"]) / "search", os.environ["PDK_ROOT"]) as session:
            figures = search(session, vdd, load)
        lines = compare(figures, cells)
    except (OSError, ValueError, decks.CharacteriseError, liberty.LibertyError, SeqtimingError) as error:
        print(f"seqtiming: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
