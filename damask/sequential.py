"""Latch characterisation"""

import re
import time
from dataclasses import dataclass
from pathlib import Path

from . import characterise as base

# Constraint tables: data pin transition by enable transition, in ns
CONSTRAINT_SLEWS = (0.05, 0.2, 0.8, 3.2)

# Search of a constraint, in ns: the first bracket, how often it may widen,
# the resolution and the most halvings
FIRST_BRACKET = (-1.0, 3.0)
SEED_WIDTH = 0.25
WIDENINGS = 8
RESOLUTION = 0.002
HALVINGS = 16

# The enable's closing edge sits here in a constraint run, and the storage
# node is judged this long after everything has moved, in ns
CLOSING_EDGE = 12.0
JUDGE_AFTER = 3.0

# Edge of the data pin when it is not the measured one, in ns
DATA_RAMP = 0.1

# Rated load on the output for the repeated setup search, in pF
RATED_LOAD = 0.1

# The enable's pulse in a pulse-width run opens here, in ns
PULSE_AT = 6.0

# Clock transition of the clock-pin charge run, in ns
PIN_SLEW = 0.1

# Leakage states: open, data, stored bit; an open latch stores its data
LEAKAGE_STATES = ((1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 0, 1), (0, 1, 1))

CONSTRAINT_LINE = re.compile(r"^(CONSTRAINT|OPEN)\s")


@dataclass(frozen=True)
class Latch:
    enable: str
    data: str
    output: str
    storage: str
    open: dict

    @property
    def clocks(self):
        return sorted(self.open)


@dataclass
class LatchFigures:
    enable: str
    data: str
    output: str
    open: dict
    data_slews: tuple
    clock_slews: tuple
    setup: dict
    hold: dict
    pulse: list
    pins: dict
    rated_setup: tuple


def from_recipe(table):
    return Latch(table["enable"], table["data"], table["output"], table["storage"], dict(table["open"]))


def storage_net(netlist, name, storage):
    """The storage node's net as the extracted netlist spells it"""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise base.CharacteriseError(f"{netlist}: no .subckt {name}")
    nets = {token for line in match.group(0).splitlines()[1:] for token in line.split()[1:]}
    found = [net for net in nets if net.lower() == storage.lower()]
    if len(found) != 1:
        raise base.CharacteriseError(f"{netlist}: the storage node {storage} of {name} is not one net there")
    return found[0].lower()


def clock_level(cell, pin, opened, vdd):
    """A clock pin's voltage with the latch open or closed"""
    low, high = cell.swing(pin, vdd)
    return high if cell.latch.open[pin] == opened else low


def _header(cell, corner, pdk_root, title):
    lines = [title, corner.header(pdk_root), f".include {Path(cell.netlist).resolve()}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    supplies = base._sources(cell, corner, lines)
    return lines, supplies


def _clock_sources(cell, vdd, lines, unit="unit"):
    """Clock pins driven from one waveform: 1 opens the latch and 0 closes it"""
    for pin in cell.latch.clocks:
        closed, opened = clock_level(cell, pin, 0, vdd), clock_level(cell, pin, 1, vdd)
        lines += [f"b{pin.lower()} {pin.lower()}_drive 0 v = {closed:.6g} + ({opened - closed:.6g}) * v({unit})",
                  f"v{pin.lower()} {pin.lower()}_drive {pin.lower()} 0"]


def clock_deck(cell, arc, corner, points, slews, loads, pdk_root):
    """Enable to output: the latch opens on new data, Q rising then falling, at every point"""
    latch, vdd = cell.latch, corner.vdd
    lines, supplies = _header(cell, corner, pdk_root, f"* {cell.name} {arc.pin} to {arc.output}, at {corner.name}")
    lines.append(".param ramp=0.1n load=1f t1=1n t2=2n t3=3n t4=4n t5=5n t6=6n")
    lines.append(f"vunit unit 0 pwl(0 1 {{t1}} 1 {{t1 + ramp}} 0 {{t3}} 0 {{t3 + ramp}} 1 {{t4}} 1 {{t4 + ramp}} 0 "
                 f"{{t6}} 0 {{t6 + ramp}} 1)")
    _clock_sources(cell, vdd, lines)
    data, output = latch.data.lower(), arc.output.lower()
    lines.append(f"v{data} {data} 0 pwl(0 0 {{t2}} 0 {{t2 + {DATA_RAMP}n}} {vdd:.6g} {{t5}} {vdd:.6g} "
                 f"{{t5 + {DATA_RAMP}n}} 0)")
    lines.append(f"cload {output} 0 {{load}}")
    lines.append(".option klu method=gear reltol=1e-4")
    lines.append(".control")
    enable = arc.pin.lower()
    low, high = cell.swing(arc.pin, vdd)
    in_threshold = low + (high - low) * base.DELAY_THRESHOLD
    out_low, out_high = cell.swing(arc.output, vdd)
    out_level = lambda share: out_low + (out_high - out_low) * share
    for i, j in points:
        ramp, span = base.window(slews[i], loads[j])
        t1 = base.START
        t2 = t1 + ramp + 0.5
        t3 = t2 + 1.0
        t4 = t3 + span
        t5 = t4 + ramp + 0.5
        t6 = t5 + 1.0
        t7 = t6 + span
        step = max(0.001, min(ramp / 25, span / 400))
        lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam load={loads[j]:.6g}p"]
        lines += [f"alterparam t{k}={value:.6g}n" for k, value in enumerate((t1, t2, t3, t4, t5, t6), 1)]
        lines += ["reset", f"tran {step / 10:.6g}n {t7 + 0.01:.6g}n 0 {step:.6g}n"]
        # The enable rises at both edges, opening the latch on new data
        edges = (("rise", "rise", t3, t4), ("rise", "fall", t6, t7))
        lines += base.point_measures(i, j, enable, in_threshold, output, out_level, edges, t7, supplies)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _run_block(storage, passes_high, threshold):
    """Run at offset x and leave passed = 1 where the storage node ends on the wanted side"""
    # ngspice reads > and < in a let line as redirection
    compare = "gt" if passes_high else "lt"
    return [
        "alterparam offset=$&x",
        "let stop = (stop_base + abs(x)) * 1e-9",
        "reset",
        "tran $&tstep $&stop",
        f"let final = v(x1.{storage})[length(v(x1.{storage})) - 1]",
        f"let good = final {compare} {threshold:.6g}",
        "set passed = $&good",
        "destroy all",
    ]


def search_control(points, storage, passes_high, threshold, label):
    """ngspice control lines of a bracketed bisection at every point, each seeded from the one before.
    points are (i, j, parameter lines, stop_base in ns, step in ns). A larger offset passes."""
    run = _run_block(storage, passes_high, threshold)
    lines = [f"let seed = {(FIRST_BRACKET[0] + FIRST_BRACKET[1]) / 2:.6g}",
             f"let first_width = {(FIRST_BRACKET[1] - FIRST_BRACKET[0]) / 2:.6g}"]
    for number, (i, j, parameters, stop_base, step) in enumerate(points):
        width = "first_width" if number == 0 else f"{SEED_WIDTH:.6g}"
        lines += [f"* {label} point {i} {j}", *parameters,
                  f"let stop_base = {stop_base:.6g}", f"let tstep = {step * 1e-9:.6g}",
                  f"let width = {width}", "let lo = seed - width", "let hi = seed + width",
                  "let found_hi = 0", "let found_lo = 0", "let tries = 0",
                  # Widen upwards until the upper end passes
                  f"while tries < {WIDENINGS}", "let x = hi", *run,
                  "if $passed", "let found_hi = 1", "break", "end",
                  "let lo = hi", "let hi = hi + width", "let width = width * 2", "let tries = tries + 1", "end",
                  # Widen downwards until the lower end fails
                  "let tries = 0", f"let width = {width}",
                  f"while tries < {WIDENINGS}", "let x = lo", *run,
                  "if $passed", "let hi = lo", "let lo = lo - width", "let width = width * 2",
                  "let tries = tries + 1", "else", "let found_lo = 1", "break", "end", "end",
                  "let closed = found_hi * found_lo",
                  "if closed",
                  "let halvings = 0",
                  f"while halvings < {HALVINGS}",
                  f"if hi - lo < {RESOLUTION:.6g}", "break", "end",
                  "let x = (lo + hi) / 2", *run,
                  "if $passed", "let hi = x", "else", "let lo = x", "end",
                  "let halvings = halvings + 1", "end",
                  f"echo CONSTRAINT {i} {j} $&hi $&lo",
                  "let seed = hi",
                  "else",
                  f"echo OPEN {i} {j} $&found_hi $&found_lo",
                  "end"]
    return lines


def constraint_deck(cell, corner, kind, edge, data_slews, clock_slews, pdk_root, storage, load=0.001, only=None):
    """Setup or hold of the data pin's rising or falling edge against the enable's closing edge"""
    latch, vdd = cell.latch, corner.vdd
    lines, _ = _header(cell, corner, pdk_root, f"* {cell.name} {kind} of {latch.data} {edge} against "
                                               f"{latch.enable} falling, at {corner.name}")
    lines.append(".param offset=0 dramp=0.1 cramp=0.1")
    closing = CLOSING_EDGE
    # The enable's 50% crossing sits at the closing edge, the data pin's at the offset before it
    # (setup) or after it (hold)
    lines.append(f"vunit unit 0 pwl(0 1 {{({closing} - cramp / 2) * 1e-9}} 1 {{({closing} + cramp / 2) * 1e-9}} 0)")
    _clock_sources(cell, vdd, lines)
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    centre = f"({closing} - offset)" if kind == "setup" else f"({closing} + offset)"
    data = latch.data.lower()
    lines.append(f"v{data} {data} 0 pwl(0 {old:.6g} {{max({centre} - dramp / 2, 0.01) * 1e-9}} {old:.6g} "
                 f"{{max({centre} + dramp / 2, 0.02) * 1e-9}} {new:.6g})")
    lines.append(f"cload {latch.output.lower()} 0 {load:.6g}p")
    lines.append(".option klu method=gear reltol=1e-4")
    lines.append(".control")

    # Setup passes where the node took the new data, hold where it kept the old; the
    # storage node holds the complement of the data that it took
    kept = new if kind == "setup" else old
    passes_high = kept == 0.0
    points = []
    for i, data_slew in enumerate(data_slews):
        for j, clock_slew in enumerate(clock_slews):
            if only is not None and (i, j) not in only:
                continue
            dramp, cramp = data_slew / (base.SLEW_HIGH - base.SLEW_LOW), clock_slew / (base.SLEW_HIGH - base.SLEW_LOW)
            stop_base = closing + cramp / 2 + dramp + JUDGE_AFTER
            step = max(0.005, min(min(dramp, cramp) / 10, 0.05))
            points.append((i, j, [f"alterparam dramp={dramp:.6g}", f"alterparam cramp={cramp:.6g}"],
                           stop_base, step))
    lines += search_control(points, storage, passes_high, vdd / 2, f"{kind} {edge}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_deck(cell, corner, new, clock_slews, pdk_root, storage):
    """Shortest open pulse of the enable that takes new data, at each enable transition"""
    latch, vdd = cell.latch, corner.vdd
    lines, _ = _header(cell, corner, pdk_root, f"* {cell.name} pulse width of {latch.enable} taking "
                                               f"{latch.data} = {new}, at {corner.name}")
    # The offset is the pulse's width between its 50% crossings. A pulse shorter than
    # the ramp becomes a triangle that does not reach the open level.
    lines.append(".param offset=1 cramp=0.1")
    clamp = lambda start: f"min(1, max(0, (time - ({start}) * 1e-9) / (cramp * 1e-9)))"
    lines.append(f"bunit unit 0 v = 1 - {clamp('1')} + {clamp(f'{PULSE_AT} - cramp / 2')} "
                 f"- {clamp(f'{PULSE_AT} + offset - cramp / 2')}")
    _clock_sources(cell, vdd, lines)
    old_level, new_level = (0.0, vdd) if new else (vdd, 0.0)
    data = latch.data.lower()
    lines.append(f"v{data} {data} 0 pwl(0 {old_level:.6g} {{(2 + cramp) * 1e-9}} {old_level:.6g} "
                 f"{{(2 + cramp) * 1e-9 + {DATA_RAMP}n}} {new_level:.6g})")
    lines.append(f"cload {latch.output.lower()} 0 0.001p")
    lines.append(".option klu method=gear reltol=1e-4")
    lines.append(".control")
    points = []
    for j, clock_slew in enumerate(clock_slews):
        cramp = clock_slew / (base.SLEW_HIGH - base.SLEW_LOW)
        step = max(0.005, min(cramp / 10, 0.05))
        points.append((0, j, [f"alterparam cramp={cramp:.6g}"], PULSE_AT + cramp + JUDGE_AFTER, step))
    # The node holds the complement of the data it took
    lines += search_control(points, storage, not new, vdd / 2, f"pulse {new}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pins_deck(cell, corner, clock_slew, pdk_root):
    """Charge of each clock pin on its rising and falling edge, with the latch holding 0 and with it holding 1"""
    latch, vdd = cell.latch, corner.vdd
    lines = [f"* {cell.name} clock pin charge, at {corner.name}", corner.header(pdk_root),
             f".include {Path(cell.netlist).resolve()}"]
    base._sources(cell, corner, lines)
    ramp = clock_slew / (base.SLEW_HIGH - base.SLEW_LOW)
    # Open, closed from 2 ns, open from 12 ns, closed from 22 ns; the second cycle is measured
    lines.append(f"vunit unit 0 pwl(0 1 2n 1 {2 + ramp:.6g}n 0 12n 0 {12 + ramp:.6g}n 1 22n 1 {22 + ramp:.6g}n 0)")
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
    lines += [".option klu method=gear reltol=1e-4", ".control", "tran 0.005n 32n"]
    for held in (0, 1):
        for pin in latch.clocks:
            source = f"v{pin.lower()}{held}"
            rises = latch.open[pin] == 1
            opening, closing = ("12n", "22n"), ("22n", "32n")
            rise_window, fall_window = (opening, closing) if rises else (closing, opening)
            lines += [f"meas tran up integ i({source}) from={rise_window[0]} to={rise_window[1]}",
                      f"meas tran down integ i({source}) from={fall_window[0]} to={fall_window[1]}",
                      f"echo PIN {pin} {held} $&up $&down"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, corner, pdk_root, storage):
    """Operating point of every state: open with either data, closed holding either bit under either data"""
    latch, vdd = cell.latch, corner.vdd
    lines, supplies = _header(cell, corner, pdk_root, f"* {cell.name} leakage at {corner.name}")
    lines.append(".param opened=1 data=0 stored=0")
    for pin in latch.clocks:
        closed, opened = clock_level(cell, pin, 0, vdd), clock_level(cell, pin, 1, vdd)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{opened ? {opened:.6g} : {closed:.6g}}}")
    data = latch.data.lower()
    lines.append(f"v{data} {data} 0 {{data * {vdd:.6g}}}")
    # The storage node holds the complement of the stored bit
    lines.append(f".nodeset v(x1.{storage})={{(1 - stored) * {vdd:.6g}}}")
    lines.append(".control")
    power = " + ".join(f"{level:.6g} * i(v{name})" for name, level in supplies)
    for number, (opened, data_value, stored) in enumerate(LEAKAGE_STATES):
        lines += [f"alterparam opened={opened}", f"alterparam data={data_value}", f"alterparam stored={stored}",
                  "reset", "op", f"let leak = -({power})", f"let node = v(x1.{storage})",
                  f"echo LEAK {number} $&leak $&node", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_constraints(text, points, source):
    """The smallest passing offset at each point, in ns; a bracket that never closed fails"""
    base._refuse_errors(text, source)
    found = {}
    for line in text.splitlines():
        if not CONSTRAINT_LINE.match(line):
            continue
        fields = line.split()
        try:
            key = (int(fields[1]), int(fields[2]))
        except (IndexError, ValueError):
            raise base.CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if fields[0] == "OPEN":
            raise base.CharacteriseError(f"{source}: the search at point {key} never closed its bracket "
                                         f"within {WIDENINGS} widenings")
        try:
            passing, failing = float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise base.CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if len(fields) != 5 or key in found:
            raise base.CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        if not failing < passing or passing - failing > 2 * RESOLUTION:
            raise base.CharacteriseError(f"{source}: the search at point {key} ended between {failing} and "
                                         f"{passing} ns, wider than its resolution")
        found[key] = passing
    missing = [key for key in points if key not in found]
    if missing:
        raise base.CharacteriseError(f"{source}: no constraint at points {missing}")
    extra = [key for key in found if key not in points]
    if extra:
        raise base.CharacteriseError(f"{source}: constraints at points it did not run {extra}")
    return found


def worst_pulse(*tables):
    """At each enable transition, the widest of the pulses that each data value needs"""
    keys = set(tables[0])
    if any(set(table) != keys for table in tables):
        raise base.CharacteriseError("pulse-width searches ran at different points")
    return {key: max(table[key] for table in tables) for key in sorted(keys)}


def parse_pins(text, cell, vdd, source):
    """Each clock pin's rising and falling capacitance in pF, over both stored bits"""
    base._refuse_errors(text, source)
    found = {}
    for line in text.splitlines():
        if not line.startswith("PIN "):
            continue
        fields = line.split()
        try:
            pin, held, up, down = fields[1], int(fields[2]), float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise base.CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if len(fields) != 5 or (pin, held) in found or pin not in cell.latch.open:
            raise base.CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        found[(pin, held)] = (up, down)
    pins = {}
    for pin in cell.latch.clocks:
        low, high = cell.swing(pin, vdd)
        rises, falls = [], []
        for held in (0, 1):
            if (pin, held) not in found:
                raise base.CharacteriseError(f"{source}: no charge of {pin} holding {held}")
            up, down = found[(pin, held)]
            rises.append(up / (high - low) * 1e12)
            falls.append(-down / (high - low) * 1e12)
        if min(rises + falls) <= 0:
            raise base.CharacteriseError(f"{source}: {pin} took no charge on an edge")
        pins[pin] = {"rise": sum(rises) / 2, "fall": sum(falls) / 2,
                     "rise_range": (min(rises), max(rises)), "fall_range": (min(falls), max(falls))}
    return pins


def parse_leakage(text, vdd, source):
    """Leakage power in pW of each state, refusing a closed state that settled on the other bit"""
    base._refuse_errors(text, source)
    found = {}
    for line in text.splitlines():
        if not line.startswith("LEAK"):
            continue
        fields = line.split()
        try:
            number, power, node = int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise base.CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if len(fields) != 4 or number in found or not 0 <= number < len(LEAKAGE_STATES):
            raise base.CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        stored = LEAKAGE_STATES[number][2]
        wanted = (1 - stored) * vdd
        if abs(node - wanted) > 0.1 * vdd:
            raise base.CharacteriseError(f"{source}: state {number} holds its storage node at {node:.3g} V, "
                                         f"not {wanted:.3g} V")
        found[number] = power * 1e12
    missing = [number for number in range(len(LEAKAGE_STATES)) if number not in found]
    if missing:
        raise base.CharacteriseError(f"{source}: no leakage for states {missing}")
    return [found[number] for number in range(len(LEAKAGE_STATES))]


def when(state, latch):
    """Liberty condition of a leakage state"""
    opened, data, stored = state
    clock = " & ".join((pin if level == opened else f"!{pin}") for pin, level in sorted(latch.open.items()))
    parts = [clock, latch.data if data else f"!{latch.data}"]
    if not opened:
        parts.append("IQ" if stored else "!IQ")
    return " & ".join(parts)


def submit(pool, cell, corner, folder, pdk_root, report):
    """Queue every constraint, pulse-width and clock-pin run of a latch at one corner"""
    storage = storage_net(cell.netlist, cell.name, cell.latch.storage)
    slews = CONSTRAINT_SLEWS
    every = [(i, j) for i in range(len(slews)) for j in range(len(slews))]

    def run(name, deck, parse):
        def job():
            started = time.monotonic()
            where = folder(corner, cell, name)
            text = base.run_deck(deck, where, pdk_root)
            result = parse(text, where / "deck.sp")
            report(f"damask: {corner.name} {cell.name} {name}: {time.monotonic() - started:.1f} s")
            return result
        return pool.submit(job)

    futures = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            deck = constraint_deck(cell, corner, kind, edge, slews, slews, pdk_root, storage)
            futures[(kind, edge)] = run(f"{kind}_{edge}", deck, lambda text, source: parse_constraints(text, every,
                                                                                                      source))
    rated = [(1, 1)]
    deck = constraint_deck(cell, corner, "setup", "rise", slews, slews, pdk_root, storage, load=RATED_LOAD,
                           only=set(rated))
    futures["rated"] = run("setup_rise_rated_load", deck, lambda text, source: parse_constraints(text, rated, source))
    pulses = [(0, j) for j in range(len(slews))]
    for new in (0, 1):
        deck = pulse_deck(cell, corner, new, slews, pdk_root, storage)
        futures[("pulse", new)] = run(f"pulse_{new}", deck, lambda text, source: parse_constraints(text, pulses,
                                                                                                  source))
    deck = pins_deck(cell, corner, PIN_SLEW, pdk_root)
    futures["pins"] = run("clock_pins", deck, lambda text, source: parse_pins(text, cell, corner.vdd, source))
    return futures


def collect(futures, cell):
    """The latch's figures from its finished runs"""
    results = {key: future.result() for key, future in futures.items()}
    # The table is searched at 1 fF on the output. It must not promise less setup than the
    # rated load needs; a rated load that needs less leaves the table on the safe side.
    light, rated = results[("setup", "rise")][(1, 1)], results["rated"][(1, 1)]
    if rated > light + 2 * RESOLUTION:
        raise base.CharacteriseError(f"{cell.name}: setup of {cell.latch.data} rising is {light:.4g} ns at 1 fF "
                                     f"but {rated:.4g} ns with {RATED_LOAD * 1e3:g} fF on {cell.latch.output}")
    pulse = worst_pulse(results[("pulse", 0)], results[("pulse", 1)])
    return LatchFigures(cell.latch.enable, cell.latch.data, cell.latch.output, dict(cell.latch.open),
                        CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                        {edge: results[("setup", edge)] for edge in ("rise", "fall")},
                        {edge: results[("hold", edge)] for edge in ("rise", "fall")},
                        [pulse[(0, j)] for j in range(len(CONSTRAINT_SLEWS))], results["pins"], (light, rated))
