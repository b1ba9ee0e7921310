"""Latch and flip-flop characterisation"""

import re
import time
from dataclasses import dataclass
from pathlib import Path

from . import decks
from . import constraints

# Constraint tables: data pin transition by enable transition, in ns
CONSTRAINT_SLEWS = (0.05, 0.2, 0.8, 3.2)

# A constraint run centres its earlier edge this long after the start, and
# judges the latch this long after everything has moved, in ns
FIRST_EDGE = 0.3
JUDGE_AFTER = 3.0

# Regeneration time of the latch's storage loop, in ns, for the margin of a
# constraint run
REGENERATION = 0.07

# Load on the output of the constraint tables, and the rated load and table
# point of the repeated setup search, in pF
LIGHT_LOAD = 0.001
RATED_LOAD = 0.1
RATED_POINT = (1, 1)

# Edge of the data pin when it is not the measured one, in ns
DATA_RAMP = 0.1

# Clock transition of the clock-pin charge run, in ns
PIN_SLEW = 0.1

# Leakage states: open, data, stored bit; an open latch stores its data
LEAKAGE_STATES = ((1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 0, 1), (0, 1, 1))

# Leakage states of a flip-flop: clock, data, stored bit. Its slave keeps the
# bit while CLK = 0, and its master while CLK = 1.
FLIPFLOP_STATES = tuple((clock, data, stored) for clock in (1, 0) for stored in (0, 1) for data in (0, 1))

# Time from a data edge to the clock edge that opens the slave in the clock
# deck, in ns: a latch needs the storage node settled, a flip-flop the master
# and its internal inverter too
SETTLE = {"latch": 1.0, "flipflop": 2.0}

# The driver's loads under which the clock pins are timed, as flip-flops on each
# line and slices on HVDD: the light load of hsreg8 and the rated load. Each
# line also carries 10 fF of wire, and CLK comes from an ideal 0.1 ns edge
# through damask_inv_1 and damask_inv_4 at 50 MHz. The edges of the third cycle
# are timed.
DRIVER = "damask_hsdrv_1"
LINE_CELLS = (DRIVER, "damask_hscap_1", "damask_c2dff_1", "damask_inv_1", "damask_inv_4")
LINES = ("CKN", "CKNB", "CKP", "CKPB")
LINE_LOADS = {"light": (3, 4), "rated": (32, 23)}
LINE_WIRE = 10e-15
LINE_PERIOD = 20.0
LINE_SOURCE_RAMP = 0.1
TIMED_START = 2.0
TIMED_CYCLE = 2

# Shares of each line's edge at which its shape is taken, and how long before
# each edge, in ns, the line counts as settled
EDGE_SHARES = (0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9, 0.95, 0.98)
LINE_SETTLED = 1.0

# Parameters of a timing deck that place the clock pins' edges, with their
# values at the rated load
PLACING = "blend_rise=1 blend_fall=1 below_rise=0 below_fall=0 above_rise=0 above_fall=0"

@dataclass(frozen=True)
class Latch:
    """A latch, or a flip-flop of two. For a flip-flop, enable is its clock, open gives the clock levels while
    CLK = 1 and storage is the slave's node; master is the master's."""
    enable: str
    data: str
    output: str
    storage: str
    open: dict
    kind: str = "latch"
    master: str = ""

    @property
    def clocks(self):
        return sorted(self.open)

    @property
    def flipflop(self):
        return self.kind == "flipflop"

    @property
    def states(self):
        return FLIPFLOP_STATES if self.flipflop else LEAKAGE_STATES


@dataclass(frozen=True)
class LineTiming:
    """Each clock pin's edge on CLK rising (True) and falling (False) as points (time, share of the edge), from
    0 to 1 in the pin's own direction. Time counts from the reference pin's 50% crossing in units of the
    deck's reference ramp, whose 20% to 80% time is 0.6 of it, as a straight ramp's is. Reference is the CKN
    line's 20% to 80% time on each CLK edge in ns."""
    edges: dict
    reference: dict = None

    def edge(self, pin, rising):
        if (pin, rising) not in self.edges:
            raise decks.CharacteriseError(f"no timing of clock pin {pin} on CLK {'rising' if rising else 'falling'}")
        return self.edges[(pin, rising)]



def _halfway(points, pin):
    """Time of an edge's 50% point, between the points around it"""
    for (start, low), (end, high) in zip(points, points[1:]):
        if low <= 0.5 <= high and high > low:
            return start + (0.5 - low) / (high - low) * (end - start)
    raise decks.CharacteriseError(f"{pin}'s edge does not pass 50%")


@dataclass(frozen=True)
class Lines:
    """The clock pins' edges at the light and the rated load. Between the two loads' reference ramps each
    point of an edge moves linearly in time with the ramp, from where it lies at the light load to where it
    lies at the rated load. Below the light ramp the light load's shape is stretched, and above the rated ramp
    the rated load's, each moved so that the pin's 50% crossing carries on along the same line. A pin's lead
    over CKN thus follows the driver's load rather than a fixed share of CKN's ramp. A deck writes each point
    as the ramp times a blend of the two shapes in ramps, plus the ramp short of the light one or beyond the
    rated one times the pin's move there."""
    light: LineTiming
    rated: LineTiming

    def edge(self, pin, rising):
        """Points (time at the light load, time at the rated load, move below, move above, share), times in
        ramps"""
        light, rated = self.light.edge(pin, rising), self.rated.edge(pin, rising)
        if [share for _, share in light] != [share for _, share in rated]:
            raise decks.CharacteriseError(f"the two loads give {pin} on different shares of its edge")
        below, above = self.moves(pin, rising)
        return tuple((first, second, below, above, share) for (first, share), (second, _) in zip(light, rated))

    def ramps(self, rising):
        """The light and the rated load's reference ramps in ns"""
        share = decks.SLEW_HIGH - decks.SLEW_LOW
        low, high = (timing.reference[rising] / share for timing in (self.light, self.rated))
        if high <= low:
            raise decks.CharacteriseError("the rated load's reference ramp is not longer than the light load's")
        return low, high

    def moves(self, pin, rising):
        """How far a pin's 50% crossing moves, in ramps, for each ramp short of the light one and beyond the
        rated one: the slope of its lead between the two loads less its lead in ramps at that load"""
        low, high = self.ramps(rising)
        middle = [_halfway(timing.edge(pin, rising), pin) for timing in (self.light, self.rated)]
        slope = (high * middle[1] - low * middle[0]) / (high - low)
        return slope - middle[0], slope - middle[1]

    def blend(self, ramp, rising):
        """Weight of the rated load's shape for a reference ramp in ns"""
        low, high = self.ramps(rising)
        if ramp <= low:
            return 0.0
        if ramp >= high:
            return 1.0
        return (ramp - low) / (high - low) * high / ramp

    def parameters(self, ramp):
        """The deck parameters that place both edges for a reference ramp in ns"""
        found = {}
        for rising, edge in ((True, "rise"), (False, "fall")):
            low, high = self.ramps(rising)
            found[f"blend_{edge}"] = self.blend(ramp, rising)
            found[f"below_{edge}"] = min(0.0, ramp - low)
            found[f"above_{edge}"] = max(0.0, ramp - high)
        return found

    def placed(self, pin, rising, ramp):
        """A pin's edge as (time, share) points in ramps, placed for a reference ramp in ns"""
        edge = "rise" if rising else "fall"
        values = self.parameters(ramp)
        blend, below, above = (values[f"{name}_{edge}"] for name in ("blend", "below", "above"))
        return tuple(((1 - blend) * light + blend * rated + (below * move_below + above * move_above) / ramp, share)
                     for light, rated, move_below, move_above, share in self.edge(pin, rising))

    def before(self, pins, rising, ramp):
        """How long before the reference pin's 50% crossing the first pin starts to move, in ramps"""
        return max(0.0, -min(self.placed(pin, rising, ramp)[0][0] for pin in pins))

    def after(self, pins, rising, ramp):
        """How long after the reference pin's 50% crossing the last pin stops moving, in ramps"""
        return max(0.0, max(self.placed(pin, rising, ramp)[-1][0] for pin in pins))

    def shortest(self, pins, rising, ramp):
        """The shortest time that a pin takes for its whole edge, in ramps"""
        return min(self.placed(pin, rising, ramp)[-1][0] - self.placed(pin, rising, ramp)[0][0] for pin in pins)


@dataclass
class LatchFigures:
    enable: str
    data: str
    output: str
    named: dict
    data_slews: tuple
    clock_slews: tuple
    setup: dict
    hold: dict
    pulse: list
    pins: dict
    rated_setup: tuple
    kind: str = "latch"
    pulse_low: list = None
    data_pin: dict = None

    @property
    def flipflop(self):
        return self.kind == "flipflop"

    @property
    def states(self):
        return FLIPFLOP_STATES if self.flipflop else LEAKAGE_STATES


def from_recipe(table):
    return Latch(table["enable"], table["data"], table["output"], table["storage"], dict(table["open"]))


def from_flipflop(table):
    return Latch(table["clock"], table["data"], table["output"], table["storage"], dict(table["high"]), "flipflop",
                 table["master"])


def clock_arc(cell):
    """The enable or clock to output, taken on its rising edge"""
    return decks.Arc(cell.name, cell.latch.enable, cell.latch.output, (), "non_unate", "rising_edge")


def storage_net(netlist, name, storage):
    """The storage node's net as the extracted netlist spells it"""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise decks.CharacteriseError(f"{netlist}: no .subckt {name}")
    nets = {token for line in match.group(0).splitlines()[1:] for token in line.split()[1:]}
    found = [net for net in nets if net.lower() == storage.lower()]
    if len(found) != 1:
        raise decks.CharacteriseError(f"{netlist}: the storage node {storage} of {name} is not one net there")
    return found[0].lower()


def clock_level(cell, pin, opened, vdd):
    """A clock pin's voltage with the latch open or closed, or a flip-flop's with CLK at 1 or 0"""
    low, high = cell.swing(pin, vdd)
    return high if cell.latch.open[pin] == opened else low


def _header(cell, corner, pdk_root, title):
    lines = [title, corner.header(pdk_root), f".include {Path(cell.netlist).resolve()}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    supplies = decks.sources(cell, corner, lines)
    return lines, supplies


def initial_state(cell, level, instance="x1"):
    """Node sets that start a flip-flop's master and slave holding the complement of a data level, given as
    a number or a parameter expression in V; a latch starts open and needs none"""
    if not cell.latch.flipflop:
        return []
    nets = [storage_net(cell.netlist, cell.name, name) for name in (cell.latch.master, cell.latch.storage)]
    return [".nodeset " + " ".join(f"v({instance}.{net})={{{_level(level)}}}" for net in nets)]


def shunts():
    """Tie every node to ground through 1 Tohm in the timing decks. Without them, a flip-flop's first operating
    point at the slow corner met a singular matrix at a PMOS model's inner node and fell back to gmin
    stepping, which drops its node sets, and the latch's did at the typical corner once each clock pin had a
    source of its own. Leakage runs do without, since the shunts draw picowatts from the supply."""
    return [".option rshunt=1e12"]


def _level(level):
    return level if isinstance(level, str) else f"{level:.6g}"


def _clock_sources(cell, vdd, lines):
    """Clock pins driven each from its own waveform unit_PIN: 1 opens the latch and 0 closes it"""
    for pin in cell.latch.clocks:
        closed, opened = clock_level(cell, pin, 0, vdd), clock_level(cell, pin, 1, vdd)
        lines += [f"b{pin.lower()} {pin.lower()}_drive 0 v = {closed:.6g} + ({opened - closed:.6g}) * "
                  f"v(unit_{pin.lower()})",
                  f"v{pin.lower()} {pin.lower()}_drive {pin.lower()} 0"]


def _blended(light, rated, blend):
    return f"((1 - {blend}) * ({light:.6g}) + {blend} * ({rated:.6g}))"


def _edge_names(rising):
    """The deck parameters that place the points of an edge on CLK rising or falling"""
    edge = "rise" if rising else "fall"
    return f"blend_{edge}", f"below_{edge}", f"above_{edge}"


def _placed(light, rated, move_below, move_above, ramp, rising):
    blend, below, above = _edge_names(rising)
    return f"{ramp} * {_blended(light, rated, blend)} + {below} * ({move_below:.6g}) + {above} * ({move_above:.6g})"


def _pwl_points(points, centre, ramp, rising, first, last, scale=""):
    """PWL time and level pairs of one shaped edge from level first to level last, each time an expression of
    the edge's centre, the reference ramp and the parameters that place the edge"""
    return [f"{{({centre} + {_placed(*point[:4], ramp, rising)}){scale}}} {first + (last - first) * point[4]:.6g}"
            for point in points]


def _shaped(points, centre, ramp, rising):
    """A B-source expression rising from 0 to 1 along one shaped edge, centre and ramp in ns"""
    blend = _edge_names(rising)[0]
    terms = []
    for (start_light, start_rated, move_below, move_above, low), (end_light, end_rated, _, _, high) in \
            zip(points, points[1:]):
        if high == low:
            continue
        start = _placed(start_light, start_rated, move_below, move_above, ramp, rising)
        length = f"max({_blended(end_light - start_light, end_rated - start_rated, blend)}, 1e-6)"
        terms.append(f"({high - low:.6g}) * min(1, max(0, (time - ({centre} + {start}) * 1e-9) / "
                     f"({ramp} * {length} * 1e-9)))")
    return "(" + " + ".join(terms) + ")"


def line_deck(corner, extracted, pdk_root, load="rated"):
    """The driver at one of its timed loads, writing its four lines over the timed cycle to lines.txt"""
    if load not in LINE_LOADS:
        raise decks.CharacteriseError(f"no load {load} of the driver; there are {', '.join(LINE_LOADS)}")
    flops, slices = LINE_LOADS[load]
    vdd = corner.vdd
    lines = [f"* {DRIVER} clock lines at its {load} load, at {corner.name}", corner.header(pdk_root)]
    lines += [f".include {(Path(extracted) / f'{name}.spice').resolve()}" for name in LINE_CELLS]
    rising = TIMED_START + TIMED_CYCLE * LINE_PERIOD
    lines += [f"vvdd vdd 0 {vdd:.6g}", "vvss vss 0 0",
              f"vclk clk_source 0 pulse(0 {vdd:.6g} {TIMED_START:g}n {LINE_SOURCE_RAMP:g}n {LINE_SOURCE_RAMP:g}n "
              f"{LINE_PERIOD / 2 - LINE_SOURCE_RAMP:g}n {LINE_PERIOD:g}n)",
              "xclock1 clk_source clk_mid vdd vss damask_inv_1",
              "xclock4 clk_mid clk vdd vss damask_inv_4",
              f"xdriver clk ckn cknb ckp ckpb hvdd vdd vss {DRIVER}",
              f"xslices hvdd vdd vss damask_hscap_1 m={slices}",
              f"xflops 0 ckn cknb ckp ckpb flops_q vdd vss damask_c2dff_1 m={flops}"]
    lines += [f"cwire_{line.lower()} {line.lower()} 0 {LINE_WIRE:g}" for line in LINES]
    lines += [".option klu method=gear reltol=1e-4 rshunt=1e12", ".control", "set wr_singlescale",
              f"tran 0.001n {rising + LINE_PERIOD:g}n {rising - LINE_SETTLED:g}n 0.01n",
              "wrdata lines.txt " + " ".join(f"v({line.lower()})" for line in LINES),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _first_crossing(times, values, level, after):
    """The first time after a moment that a rising series reaches a level, by linear interpolation"""
    for k in range(1, len(times)):
        if times[k] > after and values[k - 1] < level <= values[k]:
            return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
    return None


def line_timing(text, source, start=None):
    """Each line's shaped edges against CKN's from the four waveforms that line_deck writes: time in ns, then
    CKN, CKNB, CKP and CKPB in V. Each edge is taken as a share of the move between the line's settled level
    before it and before the next edge, at fixed shares, and closed at 0 and 1 by straight lines."""
    start = TIMED_START + TIMED_CYCLE * LINE_PERIOD if start is None else start
    times, columns = [], [[] for _ in LINES]
    for line in text.splitlines():
        fields = line.split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise decks.CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if len(numbers) != len(LINES) + 1 or (times and numbers[0] * 1e9 <= times[-1]):
            raise decks.CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        times.append(numbers[0] * 1e9)
        for column, value in zip(columns, numbers[1:]):
            column.append(value)
    if not times or times[0] > start - LINE_SETTLED / 2 or times[-1] < start + LINE_PERIOD - LINE_SETTLED / 2:
        raise decks.CharacteriseError(f"{source}: the waveforms do not cover the timed cycle from {start:g} ns")

    def level(column, moment):
        k = next(k for k, time in enumerate(times) if time >= moment)
        return column[k]

    crossings, reference = {}, {}
    for rising, edge_start in ((True, start), (False, start + LINE_PERIOD / 2)):
        for pin, column in zip(LINES, columns):
            old = level(column, edge_start - LINE_SETTLED / 2)
            new = level(column, edge_start + LINE_PERIOD / 2 - LINE_SETTLED / 2)
            if abs(new - old) < 0.25 * max(abs(value) for value in column):
                raise decks.CharacteriseError(f"{source}: {pin} does not move on CLK {'rising' if rising else 'falling'}")
            shares = [(value - old) / (new - old) for value in column]
            found = [_first_crossing(times, shares, share, edge_start) for share in EDGE_SHARES]
            if None in found:
                raise decks.CharacteriseError(f"{source}: {pin} does not finish its edge on CLK "
                                              f"{'rising' if rising else 'falling'}")
            crossings[(pin, rising)] = found
        middle = crossings[("CKN", rising)][EDGE_SHARES.index(0.5)]
        reference[rising] = (crossings[("CKN", rising)][EDGE_SHARES.index(0.8)]
                             - crossings[("CKN", rising)][EDGE_SHARES.index(0.2)])
        for pin in LINES:
            found = crossings[(pin, rising)]
            # Close the edge at 0 and 1 along its first and last segments
            first = found[0] - EDGE_SHARES[0] * (found[1] - found[0]) / (EDGE_SHARES[1] - EDGE_SHARES[0])
            last = found[-1] + (1 - EDGE_SHARES[-1]) * (found[-1] - found[-2]) / (EDGE_SHARES[-1] - EDGE_SHARES[-2])
            points = [(first, 0.0), *zip(found, EDGE_SHARES), (last, 1.0)]
            crossings[(pin, rising)] = tuple(((time - middle) * (decks.SLEW_HIGH - decks.SLEW_LOW) / reference[rising],
                                              share) for time, share in points)
    return LineTiming(crossings, reference)


def describe_lines(timing):
    """One line for the log: each pin's 50% crossing against CKN's in ns and its 20% to 80% time as a share of
    CKN's, on CLK rising and falling"""
    parts = []
    for rising in (True, False):
        scale = timing.reference[rising] / (decks.SLEW_HIGH - decks.SLEW_LOW)
        words = []
        for pin in LINES:
            points = dict((share, time) for time, share in timing.edge(pin, rising))
            words.append(f"{pin} {points[0.5] * scale:+.3f} ns x{(points[0.8] - points[0.2]) / 0.6:.2f}")
        parts.append(f"CLK {'rising' if rising else 'falling'}, CKN 20% to 80% in {timing.reference[rising]:.3f} ns: "
                     + ", ".join(words))
    return "; ".join(parts)


def clock_deck(cell, arc, corner, points, slews, loads, pdk_root, timing):
    """Enable to output: the latch opens, or the flip-flop's slave opens, on new data, Q rising then falling,
    at every point. CLK falls at t1 and t4 and rises at t3 and t6, where the reference pin crosses 50% of
    its swing, and each clock pin moves as timing gives."""
    latch, vdd = cell.latch, corner.vdd
    lines, supplies = _header(cell, corner, pdk_root, f"* {cell.name} {arc.pin} to {arc.output}, at {corner.name}")
    lines += initial_state(cell, vdd) + shunts()
    lines.append(".param ramp=0.1n load=1f t1=1n t2=2n t3=3n t4=4n t5=5n t6=6n " + PLACING)
    for pin in latch.clocks:
        steps = ["0 1"]
        for centre, level in (("t1", 0), ("t3", 1), ("t4", 0), ("t6", 1)):
            steps += _pwl_points(timing.edge(pin, bool(level)), centre, "ramp", bool(level), 1 - level, level)
        lines.append(f"vunit_{pin.lower()} unit_{pin.lower()} 0 pwl({' '.join(steps)})")
    _clock_sources(cell, vdd, lines)
    data, output = latch.data.lower(), arc.output.lower()
    lines.append(f"v{data} {data} 0 pwl(0 0 {{t2}} 0 {{t2 + {DATA_RAMP}n}} {vdd:.6g} {{t5}} {vdd:.6g} "
                 f"{{t5 + {DATA_RAMP}n}} 0)")
    lines.append(f"cload {output} 0 {{load}}")
    lines.append(".option klu method=gear reltol=1e-4")
    lines.append(".control")
    enable = arc.pin.lower()
    low, high = cell.swing(arc.pin, vdd)
    in_threshold = low + (high - low) * decks.DELAY_THRESHOLD
    out_low, out_high = cell.swing(arc.output, vdd)
    out_level = lambda share: out_low + (out_high - out_low) * share
    pins = latch.clocks
    for i, j in points:
        ramp, span = decks.window(slews[i], loads[j])
        rise_before, rise_after = timing.before(pins, True, ramp), timing.after(pins, True, ramp)
        fall_before, fall_after = timing.before(pins, False, ramp), timing.after(pins, False, ramp)
        shortest = min(timing.shortest(pins, True, ramp), timing.shortest(pins, False, ramp))
        # Each window opens where the first pin starts to move and lasts the span, longer by what the
        # pins' whole edge takes beyond one ramp
        span += max(0.0, rise_before + rise_after - 1) * ramp
        t1 = decks.START + fall_before * ramp
        t2 = t1 + fall_after * ramp + 0.5
        t3 = t2 + SETTLE[latch.kind] + rise_before * ramp
        t4 = t3 - rise_before * ramp + span + fall_before * ramp
        t5 = t4 + fall_after * ramp + 0.5
        t6 = t5 + SETTLE[latch.kind] + rise_before * ramp
        t7 = t6 - rise_before * ramp + span
        step = max(0.001, min(ramp * shortest / 25, span / 400))
        lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam load={loads[j]:.6g}p"]
        lines += [f"alterparam {name}={value:.6g}{'' if name.startswith('blend') else 'n'}"
                  for name, value in timing.parameters(ramp).items()]
        lines += [f"alterparam t{k}={value:.6g}n" for k, value in enumerate((t1, t2, t3, t4, t5, t6), 1)]
        lines += ["reset", f"tran {step / 10:.6g}n {t7 + 0.01:.6g}n 0 {step:.6g}n"]
        # The enable rises at both edges, opening the latch on new data
        edges = (("rise", "rise", t3 - rise_before * ramp, t4 - fall_before * ramp),
                 ("rise", "fall", t6 - rise_before * ramp, t7))
        lines += decks.point_measures(i, j, enable, in_threshold, output, out_level, edges, t7, supplies)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def data_levels(edge, vdd):
    """Old and new level of the data pin on its rising or falling edge"""
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def _ramps(*slews):
    return [slew / (decks.SLEW_HIGH - decks.SLEW_LOW) for slew in slews]


def _timescale(*ramps):
    """Time in ns that scales the storage node's stay in the middle band into a margin: the latch's own
    regeneration, lengthened by slow edges that keep the node there longer on every run"""
    return REGENERATION + max(ramps) / 4


def _step(*ramps):
    return max(0.005, min(min(ramps) / 10, 0.05))


def constraint_circuit(cell, corner, edge, pdk_root, timing):
    """The latch with its enable closing once, or the flip-flop with its clock rising once, and its data pin
    moving once, each edge timed by a parameter; each clock pin moves as timing gives"""
    latch, vdd = cell.latch, corner.vdd
    closing = "rising" if latch.flipflop else "falling"
    lines, _ = _header(cell, corner, pdk_root, f"* {cell.name} setup and hold of {latch.data} {edge} against "
                                               f"{latch.enable} {closing}, at {corner.name}")
    lines.append(f".param tclock=1 tdata=1 dramp=0.1 cramp=0.1 load={LIGHT_LOAD:.6g} {PLACING}")
    before, after = (0, 1) if latch.flipflop else (1, 0)
    for pin in latch.clocks:
        steps = _pwl_points(timing.edge(pin, latch.flipflop), "tclock", "cramp", latch.flipflop, before, after,
                            " * 1e-9")
        lines.append(f"vunit_{pin.lower()} unit_{pin.lower()} 0 pwl(0 {before} {' '.join(steps)})")
    _clock_sources(cell, vdd, lines)
    old, new = data_levels(edge, vdd)
    lines += initial_state(cell, vdd - old) + shunts()
    data = latch.data.lower()
    lines.append(f"v{data} {data} 0 pwl(0 {old:.6g} {{(tdata - dramp / 2) * 1e-9}} {old:.6g} "
                 f"{{(tdata + dramp / 2) * 1e-9}} {new:.6g})")
    lines.append(f"cload {latch.output.lower()} 0 {{load * 1e-12}}")
    lines += [".option klu method=gear reltol=1e-4", ".end", ""]
    return "\n".join(lines)


def pulse_circuit(cell, corner, pdk_root, timing):
    """The latch closed on old data, which then changes, and opened by one pulse of parameter width. A
    flip-flop starts holding the old data with CLK low (high = 1) or high (high = 0), its data changes, and
    one pulse of CLK to the other level and back must bring the new data to Q: a high pulse opens the slave
    on the master's new data, a low pulse opens the master, whose data the slave then takes. Each clock pin
    moves as timing gives."""
    latch, vdd = cell.latch, corner.vdd
    lines, _ = _header(cell, corner, pdk_root, f"* {cell.name} pulse width of {latch.enable}, at {corner.name}")
    # A pulse shorter than its ramp is a triangle that does not reach the open level. A pin whose closing
    # edge comes before its opening one takes no pulse.
    lines.append(f".param topen=3 width=1 cramp=0.1 tdata=1 old=0 new={vdd:.6g} high=1 first={FIRST_EDGE:g} "
                 f"load={LIGHT_LOAD:.6g} {PLACING}")

    for pin in latch.clocks:
        rising, falling = timing.edge(pin, True), timing.edge(pin, False)
        close = "topen + max(width, 0)"
        up = lambda centre: _shaped(rising, centre, "cramp", True)
        down = lambda centre: _shaped(falling, centre, "cramp", False)
        high_pulse = f"max(0, {up('topen')} - {down(close)})"
        if latch.flipflop:
            # A high pulse opens on CLK rising and a low pulse on CLK falling
            low_pulse = f"max(0, {down('topen')} - {up(close)})"
            unit = f"high * {high_pulse} + (1 - high) * (1 - {low_pulse})"
        else:
            unit = f"1 - {down('first')} + {high_pulse}"
        lines.append(f"bunit_{pin.lower()} unit_{pin.lower()} 0 v = {unit}")
    lines += initial_state(cell, f"{vdd:.6g} - old") + shunts()
    _clock_sources(cell, vdd, lines)
    data = latch.data.lower()
    lines.append(f"v{data} {data} 0 pwl(0 {{old}} {{(tdata - {DATA_RAMP / 2:.6g}) * 1e-9}} {{old}} "
                 f"{{(tdata + {DATA_RAMP / 2:.6g}) * 1e-9}} {{new}})")
    lines.append(f"cload {latch.output.lower()} 0 {{load * 1e-12}}")
    lines += [".option klu method=gear reltol=1e-4", ".end", ""]
    return "\n".join(lines)


def _judged(cell, vdd, storage, times, waves, kept, timescale):
    """The run's outcome, where the latch must hold the data level kept: Q on it, the storage node on its
    complement"""
    high = kept > vdd / 2
    out_low, out_high = cell.swing(cell.latch.output, vdd)
    output = f"v({cell.latch.output.lower()})"
    return constraints.judge(times, waves.get(output), waves.get(f"v(x1.{storage})"), out_high if high else out_low,
                             (out_low, out_high), 0.0 if high else vdd, (0.0, vdd), timescale)


def constraint_run(session, cell, vdd, storage, kind, edge, offset, dramp, cramp, load, timing):
    """Outcome of one setup or hold run: the data edge offset ns before (setup) or after (hold) the enable's
    closing edge, between their 50% crossings"""
    pins, rising = cell.latch.clocks, cell.latch.flipflop
    gap = -offset if kind == "setup" else offset
    clock = max(FIRST_EDGE + timing.before(pins, rising, cramp) * cramp, FIRST_EDGE + dramp / 2 - gap)
    data = clock + gap
    stop = max(clock + timing.after(pins, rising, cramp) * cramp, data + dramp / 2) + JUDGE_AFTER
    parameters = {"tclock": clock, "tdata": data, "dramp": dramp, "cramp": cramp, "load": load,
                  **timing.parameters(cramp)}
    times, waves = session.transient(parameters, stop, _step(dramp, cramp * timing.shortest(pins, rising, cramp)),
                                     _vectors(cell, storage))
    old, new = data_levels(edge, vdd)
    return _judged(cell, vdd, storage, times, waves, new if kind == "setup" else old, _timescale(dramp, cramp))


def pulse_run(session, cell, vdd, storage, new, width, cramp, timing, high=1, load=LIGHT_LOAD):
    """Outcome of one pulse of the enable, width ns between its 50% crossings, that must take new data; for a
    flip-flop a pulse of its clock to the given level and back. The load on the output is in pF."""
    pins = cell.latch.clocks
    opens_rising = bool(high) or not cell.latch.flipflop
    # The latch closes first at first, where the reference pin crosses 50%
    first = FIRST_EDGE + timing.before(pins, False, cramp) * cramp
    data = first + timing.after(pins, False, cramp) * cramp + 0.3 + DATA_RAMP / 2
    # A flip-flop's master takes the new data before a high pulse, so the pulse times the slave alone
    settle = SETTLE["flipflop"] if cell.latch.flipflop else 0.3
    opening = data + DATA_RAMP / 2 + settle + timing.before(pins, opens_rising, cramp) * cramp
    stop = opening + max(width, 0) + timing.after(pins, not opens_rising, cramp) * cramp + JUDGE_AFTER
    levels = (0.0, vdd) if new else (vdd, 0.0)
    fastest = min(timing.shortest(pins, True, cramp), timing.shortest(pins, False, cramp))
    times, waves = session.transient({"topen": opening, "width": width, "cramp": cramp, "tdata": data,
                                      "old": levels[0], "new": levels[1], "high": high, "first": first,
                                      "load": load, **timing.parameters(cramp)}, stop, _step(cramp * fastest),
                                     _vectors(cell, storage))
    return _judged(cell, vdd, storage, times, waves, levels[1], _timescale(cramp))


def _vectors(cell, storage):
    return [f"v({cell.latch.output.lower()})", f"v(x1.{storage})"]


def _search(session, label, point, evaluate, prediction, slope):
    """One point's search, stopping the characterisation with the deck and point where it cannot close"""
    try:
        return constraints.search(evaluate, prediction, slope)
    except constraints.SearchError as error:
        raise decks.CharacteriseError(f"{session.source}: {label} at point {point}: {error}") from None


def constraint_tables(cell, corner, edge, slews, folder, pdk_root, storage, report, timing):
    """Setup and hold tables of one data edge, searched point by point in one ngspice session; on the rising
    edge also setup at the rated load. Hold starts from its neighbours' holds, and setup from minus the hold
    of its point, moved by the sum of setup and hold that its neighbours showed, since both limits come from
    the same decision of the latch."""
    vdd = corner.vdd
    found = {"setup": {}, "hold": {}}
    runs = {"setup": [], "hold": []}
    seconds = {"setup": 0.0, "hold": 0.0}
    slopes = {"setup": None, "hold": None}
    sums = {}
    rated = None
    with decks.Session(constraint_circuit(cell, corner, edge, pdk_root, timing), folder, pdk_root) as session:
        def point_search(kind, point, prediction, load=LIGHT_LOAD):
            dramp, cramp = _ramps(slews[point[0]], slews[point[1]])
            started = time.monotonic()
            result = _search(session, f"{kind} {edge}", point, lambda offset: constraint_run(
                session, cell, vdd, storage, kind, edge, offset, dramp, cramp, load, timing), prediction, slopes[kind])
            seconds[kind] += time.monotonic() - started
            return result

        for point in [(i, j) for i in range(len(slews)) for j in range(len(slews))]:
            hold = point_search("hold", point, constraints.predict(found["hold"], *point, slews, slews))
            setup = point_search("setup", point, -hold.passing + (constraints.predict(sums, *point, slews, slews) or 0))
            for kind, result in (("setup", setup), ("hold", hold)):
                found[kind][point] = result.passing
                runs[kind].append(result.runs)
                slopes[kind] = result.slope
            sums[point] = setup.passing + hold.passing
        if edge == "rise":
            rated = point_search("setup", RATED_POINT, found["setup"][RATED_POINT], RATED_LOAD).passing
    for kind in ("setup", "hold"):
        count, total = len(found[kind]), sum(runs[kind])
        report(f"damask: {corner.name} {cell.name} {kind}_{edge}: {count} points, {total} transients, "
               f"{total / count:.2f} a point, {seconds[kind]:.1f} s; by point, row by row: "
               + " ".join(str(number) for number in runs[kind]))
    if rated is not None:
        report(f"damask: {corner.name} {cell.name} setup_{edge} at point {RATED_POINT}: {rated:.4f} ns with "
               f"{RATED_LOAD * 1e3:g} fF on {cell.latch.output}, {found['setup'][RATED_POINT]:.4f} ns with "
               f"{LIGHT_LOAD * 1e3:g} fF")
    return found["setup"], found["hold"], {kind: sum(numbers) for kind, numbers in runs.items()}, rated


def pulse_tables(cell, corner, slews, folder, pdk_root, judged, report, timing):
    """Shortest pulse that takes each data value, at each enable transition: the latch's open pulse, or a
    flip-flop's high pulse and then its low pulse, each judged on the storage node that judged gives for
    its level"""
    vdd = corner.vdd
    levels = (1, 0) if cell.latch.flipflop else (1,)
    found = {(high, new): {} for high in levels for new in (0, 1)}
    slope = None
    with decks.Session(pulse_circuit(cell, corner, pdk_root, timing), folder, pdk_root) as session:
        for high in levels:
            for new in (0, 1):
                started, runs = time.monotonic(), 0
                for j, slew in enumerate(slews):
                    cramp, = _ramps(slew)
                    point = (0, j)
                    prediction = constraints.predict(found[(high, new)], 0, j, (0.0,), slews)
                    if prediction is None and found[(high, 1 - new)]:
                        prediction = found[(high, 1 - new)][point]
                    result = _search(session, f"pulse {'high' if high else 'low'} {new}", point,
                                     lambda width: pulse_run(session, cell, vdd, judged[high], new, width, cramp,
                                                             timing, high),
                                     prediction, slope)
                    found[(high, new)][point] = result.passing
                    runs += result.runs
                    slope = result.slope
                count = len(found[(high, new)])
                shape = ("high " if high else "low ") if cell.latch.flipflop else ""
                report(f"damask: {corner.name} {cell.name} {shape}pulse taking {new}: {count} points, {runs} "
                       f"transients, {runs / count:.2f} a point, {time.monotonic() - started:.1f} s")
        # A flip-flop's slave takes its feedback from the storage node, so a short high pulse that takes the
        # data at light load must take it with the rated load on Q too (design review, finding 12)
        rated = None
        if cell.latch.flipflop:
            point = (0, RATED_POINT[1])
            cramp, = _ramps(slews[point[1]])
            rated = max(_search(session, f"pulse high {new} at the rated load", point,
                                lambda width: pulse_run(session, cell, vdd, judged[1], new, width, cramp, timing,
                                                        1, RATED_LOAD), found[(1, new)][point], slope).passing
                        for new in (0, 1))
            light = max(found[(1, new)][point] for new in (0, 1))
            report(f"damask: {corner.name} {cell.name} high pulse at point {point}: {rated:.4f} ns with "
                   f"{RATED_LOAD * 1e3:g} fF on {cell.latch.output}, {light:.4f} ns with {LIGHT_LOAD * 1e3:g} fF")
    pulses = {high: worst_pulse(found[(high, 0)], found[(high, 1)]) for high in levels}
    return pulses, rated


def pins_deck(cell, corner, clock_slew, pdk_root):
    """Charge of each clock pin on its rising and falling edge, with the latch or flip-flop holding 0 and with
    it holding 1"""
    latch, vdd = cell.latch, corner.vdd
    lines = [f"* {cell.name} clock pin charge, at {corner.name}", corner.header(pdk_root),
             f".include {Path(cell.netlist).resolve()}"]
    decks.sources(cell, corner, lines)
    ramp = clock_slew / (decks.SLEW_HIGH - decks.SLEW_LOW)

    # CLK high, low from 2 ns, high from 12 ns, low from 22 ns. A latch holds its bit from the first falling
    # edge, so its second cycle is measured. A flip-flop holds it only after a rising edge, so its clock runs
    # one cycle more and its third cycle is measured.
    edges = [2, 12, 22] + ([32, 42] if latch.flipflop else [])
    start = edges[-2]
    points = " ".join(f"{time}n {1 - k % 2} {time + ramp:.6g}n {k % 2}" for k, time in enumerate(edges))
    lines.append(f"vunit unit 0 pwl(0 1 {points})")
    for held in (0, 1):
        for pin in latch.clocks:
            closed, opened = clock_level(cell, pin, 0, vdd), clock_level(cell, pin, 1, vdd)
            lines += [f"b{pin.lower()}{held} {pin.lower()}{held}_drive 0 v = {closed:.6g} + ({opened - closed:.6g})"
                      " * v(unit)",
                      f"v{pin.lower()}{held} {pin.lower()}{held}_drive {pin.lower()}{held} 0"]
        lines.append(f"vdata{held} data{held} 0 {vdd * held:.6g}")
        nodes = {port: port.lower() for port in cell.ports}
        nodes.update({pin: f"{pin.lower()}{held}" for pin in latch.clocks})
        nodes[latch.data] = f"data{held}"
        nodes[latch.output] = f"out{held}"
        lines.append(f"x{held} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}")
    lines += [".option klu method=gear reltol=1e-4", ".control", f"tran 0.005n {start + 20}n"]
    for held in (0, 1):
        for pin in latch.clocks:
            source = f"v{pin.lower()}{held}"
            rises = latch.open[pin] == 1
            opening, closing = (f"{start}n", f"{start + 10}n"), (f"{start + 10}n", f"{start + 20}n")
            rise_window, fall_window = (opening, closing) if rises else (closing, opening)
            lines += [f"meas tran up integ i({source}) from={rise_window[0]} to={rise_window[1]}",
                      f"meas tran down integ i({source}) from={fall_window[0]} to={fall_window[1]}",
                      f"echo PIN {pin} {held} $&up $&down"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, corner, pdk_root, storage):
    """Operating point of every state: a latch open with either data, or closed holding either bit under
    either data; a flip-flop with CLK at either level, holding either bit under either data"""
    latch, vdd = cell.latch, corner.vdd
    lines, supplies = _header(cell, corner, pdk_root, f"* {cell.name} leakage at {corner.name}")
    lines.append(".param opened=1 data=0 stored=0")
    for pin in latch.clocks:
        closed, opened = clock_level(cell, pin, 0, vdd), clock_level(cell, pin, 1, vdd)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{opened ? {opened:.6g} : {closed:.6g}}}")
    data = latch.data.lower()
    lines.append(f"v{data} {data} 0 {{data * {vdd:.6g}}}")
    # The storage node holds the complement of the stored bit, and an open master the complement of the data.
    # A node set that the open master overrides sent the operating point into gmin stepping, which lost the
    # slave's bit.
    lines.append(f".nodeset v(x1.{storage})={{(1 - stored) * {vdd:.6g}}}")
    if latch.flipflop:
        master = storage_net(cell.netlist, cell.name, latch.master)
        lines.append(f".nodeset v(x1.{master})={{(1 - (opened ? stored : data)) * {vdd:.6g}}}")
    lines.append(".control")
    power = " + ".join(f"{level:.6g} * i(v{name})" for name, level in supplies)
    for number, (opened, data_value, stored) in enumerate(latch.states):
        lines += [f"alterparam opened={opened}", f"alterparam data={data_value}", f"alterparam stored={stored}",
                  "reset", "op", f"let leak = -({power})", f"let node = v(x1.{storage})",
                  f"echo LEAK {number} $&leak $&node", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def data_deck(cell, corner, data_slew, pdk_root):
    """Charge of a flip-flop's data pin on its rising and falling edge, with CLK low and with CLK high"""
    latch, vdd = cell.latch, corner.vdd
    lines = [f"* {cell.name} data pin charge, at {corner.name}", corner.header(pdk_root),
             f".include {Path(cell.netlist).resolve()}"]
    decks.sources(cell, corner, lines)
    ramp = data_slew / (decks.SLEW_HIGH - decks.SLEW_LOW)
    data = latch.data.lower()

    # Both flip-flops load 0 on a first cycle, CLK falling at 0.5 ns and rising at 1 ns; the one measured
    # with CLK low sees it fall again at 1.5 ns. D rises at 2 ns and falls at 12 ns through a sensing source.
    cycle = "0 1 0.5n 1 0.6n 0 1n 0 1.1n 1"
    lines += [f"vcycle0 cycle0 0 pwl({cycle} 1.5n 1 1.6n 0)", f"vcycle1 cycle1 0 pwl({cycle})"]
    for clock in (0, 1):
        nodes = {port: port.lower() for port in cell.ports}
        for pin in latch.clocks:
            nodes[pin] = f"{pin.lower()}{clock}"
            closed, opened = clock_level(cell, pin, 0, vdd), clock_level(cell, pin, 1, vdd)
            lines.append(f"b{pin.lower()}{clock} {pin.lower()}{clock} 0 v = {closed:.6g} + ({opened - closed:.6g})"
                         f" * v(cycle{clock})")
        nodes[latch.data] = f"{data}{clock}"
        nodes[latch.output] = f"out{clock}"
        lines += [f"v{data}{clock}_drive {data}{clock}_drive 0 pwl(0 0 2n 0 {2 + ramp:.6g}n {vdd:.6g} 12n "
                  f"{vdd:.6g} {12 + ramp:.6g}n 0)",
                  f"v{data}{clock} {data}{clock}_drive {data}{clock} 0",
                  f"x{clock} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}"]
    lines += [".option klu method=gear reltol=1e-4", ".control", "tran 0.005n 22n"]
    for clock in (0, 1):
        source = f"v{data}{clock}"
        lines += [f"meas tran up integ i({source}) from=2n to=12n",
                  f"meas tran down integ i({source}) from=12n to=22n",
                  f"echo PIN {latch.data} {clock} $&up $&down"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def worst_pulse(*tables):
    """At each enable transition, the widest of the pulses that each data value needs"""
    keys = set(tables[0])
    if any(set(table) != keys for table in tables):
        raise decks.CharacteriseError("pulse-width searches ran at different points")
    return {key: max(table[key] for table in tables) for key in sorted(keys)}


def parse_pins(text, cell, vdd, source, pins=None):
    """Each pin's rising and falling capacitance in pF, over both states of its deck: the clock pins' over
    both stored bits, or a flip-flop's data pin's over both clock levels"""
    decks.refuse_errors(text, source)
    pins = pins or cell.latch.clocks
    found = {}
    for line in text.splitlines():
        if not line.startswith("PIN "):
            continue
        fields = line.split()
        try:
            pin, held, up, down = fields[1], int(fields[2]), float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise decks.CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if len(fields) != 5 or (pin, held) in found or pin not in pins:
            raise decks.CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        found[(pin, held)] = (up, down)
    result = {}
    for pin in pins:
        low, high = cell.swing(pin, vdd)
        rises, falls = [], []
        for held in (0, 1):
            if (pin, held) not in found:
                raise decks.CharacteriseError(f"{source}: no charge of {pin} holding {held}")
            up, down = found[(pin, held)]
            rises.append(up / (high - low) * 1e12)
            falls.append(-down / (high - low) * 1e12)
        if min(rises + falls) <= 0:
            raise decks.CharacteriseError(f"{source}: {pin} took no charge on an edge")
        result[pin] = {"rise": sum(rises) / 2, "fall": sum(falls) / 2,
                       "rise_range": (min(rises), max(rises)), "fall_range": (min(falls), max(falls))}
    return result


def latch_leakage(text, vdd, source, states=LEAKAGE_STATES):
    """Leakage power in pW of each state, refusing a closed state that settled on the other bit"""
    found = decks.parse_leakage(text, len(states), source, extra=1)
    for number, (power, node) in enumerate(found):
        stored = states[number][2]
        wanted = (1 - stored) * vdd
        if abs(node - wanted) > 0.1 * vdd:
            raise decks.CharacteriseError(f"{source}: state {number} holds its storage node at {node:.3g} V, "
                                          f"not {wanted:.3g} V")
    return [power for power, _ in found]


def when(state, data_pin, clocks, flipflop=False):
    """Liberty condition of a leakage state, naming the given clock pins with the level that opens the latch,
    or that they take while CLK = 1"""
    opened, data, stored = state
    clock = " & ".join((pin if level == opened else f"!{pin}") for pin, level in sorted(clocks.items()))
    parts = [clock, data_pin if data else f"!{data_pin}"]
    if flipflop or not opened:
        parts.append("IQ" if stored else "!IQ")
    return " & ".join(parts)


def submit(pool, cell, corner, folder, pdk_root, report, timing):
    """Queue every constraint, pulse-width and pin-charge run of a latch or flip-flop at one corner, its clock
    pins timed as timing gives. A flip-flop's master decides at the clock edge, so setup, hold and the low
    pulse judge its storage node, where the margin shrinks smoothly towards the limit; the slave only follows
    it. The high pulse opens the slave on settled data and judges the slave's node."""
    storage = storage_net(cell.netlist, cell.name, cell.latch.storage)
    master = storage_net(cell.netlist, cell.name, cell.latch.master) if cell.latch.flipflop else storage
    slews = CONSTRAINT_SLEWS

    def timed(name, work):
        where = folder(corner, cell, name)
        return pool.submit(f"{corner.name} {cell.name} {name}", lambda: work(where))

    futures = {}
    for edge in ("rise", "fall"):
        futures[edge] = timed(f"setup_hold_{edge}", lambda where, edge=edge: constraint_tables(
            cell, corner, edge, slews, where, pdk_root, master, report, timing))
    futures["pulse"] = timed("pulse", lambda where: pulse_tables(cell, corner, slews, where, pdk_root,
                                                                 {1: storage, 0: master}, report, timing))
    deck = pins_deck(cell, corner, PIN_SLEW, pdk_root)
    futures["pins"] = timed("clock_pins", lambda where: parse_pins(decks.run_deck(deck, where, pdk_root), cell,
                                                                   corner.vdd, where / "deck.sp"))
    if cell.latch.flipflop:
        deck_data = data_deck(cell, corner, PIN_SLEW, pdk_root)
        futures["data"] = timed("data_pin", lambda where: parse_pins(
            decks.run_deck(deck_data, where, pdk_root), cell, corner.vdd, where / "deck.sp", [cell.latch.data]))
    return futures


def check_rated(cell, light, rated):
    """The table is searched at a light load on the output. It must not promise less setup than the rated load
    needs, beyond the search's resolution; a rated load that needs less leaves the table on the safe side."""
    if rated > light + constraints.RESOLUTION:
        raise decks.CharacteriseError(f"{cell.name}: setup of {cell.latch.data} rising is {light:.4g} ns at "
                                      f"{LIGHT_LOAD * 1e3:g} fF but {rated:.4g} ns with {RATED_LOAD * 1e3:g} fF on "
                                      f"{cell.latch.output}")


def check_rated_pulse(cell, light, rated):
    """The high pulse of a flip-flop is searched at a light load on the output. It must not promise a shorter
    pulse than the rated load needs, beyond the search's resolution."""
    if rated > light + constraints.RESOLUTION:
        raise decks.CharacteriseError(f"{cell.name}: the high pulse of {cell.latch.enable} is {light:.4g} ns at "
                                      f"{LIGHT_LOAD * 1e3:g} fF but {rated:.4g} ns with {RATED_LOAD * 1e3:g} fF on "
                                      f"{cell.latch.output}")


def collect(futures, cell):
    """The latch's figures from its finished runs"""
    results = {key: future.result() for key, future in futures.items()}
    setup, hold = {}, {}
    for edge in ("rise", "fall"):
        setup[edge], hold[edge], _, rated = results[edge]
        if edge == "rise":
            light = setup[edge][RATED_POINT]
            check_rated(cell, light, rated)
    tables, rated_pulse = results["pulse"]
    pulses = {high: [table[(0, j)] for j in range(len(CONSTRAINT_SLEWS))] for high, table in tables.items()}
    if rated_pulse is not None:
        check_rated_pulse(cell, pulses[1][RATED_POINT[1]], rated_pulse)
    # The leakage conditions leave out the clock pins that the sign-off's fixture drives from the others
    named = {pin: level for pin, level in cell.latch.open.items() if pin not in cell.driven}
    return LatchFigures(cell.latch.enable, cell.latch.data, cell.latch.output, named,
                        CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, setup, hold, pulses[1], results["pins"], (light, rated),
                        cell.latch.kind, pulses.get(0), results.get("data", {}).get(cell.latch.data))
