"""Combinational characterisation"""

from pathlib import Path

from . import decks
from . import function as logic
from .decks import CharacteriseError

# Table indices in ns and pF, chosen for thick-oxide cells at 3 to 3.3 V
SLEWS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2)
LOADS = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)

# Frequency at which an output with no input arc is probed, in Hz
OUTPUT_FREQUENCY = 1e7

# Limits of any index, in ns and pF
SLEW_LIMITS = (0.01, 5.0)
LOAD_LIMITS = (0.0005, 1.0)
MOST_POINTS = 13

# Add a point midway where a cubic through the neighbours leaves the straight
# line by more than both of these, the share and floor that sign-off allows
BEND_SHARE = 0.05
BEND_FLOOR = 0.002


def check_index(values, limits, unit, what):
    """Refuse an index outside its limits, unordered or too long"""
    low, high = limits
    if not 2 <= len(values) <= MOST_POINTS:
        raise CharacteriseError(f"{what} index has {len(values)} points; 2 to {MOST_POINTS} are allowed")
    for value in values:
        if not low <= value <= high:
            raise CharacteriseError(f"{what} index {value:g} {unit} lies outside {low:g} to {high:g} {unit}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CharacteriseError(f"{what} index must rise strictly: {', '.join(f'{v:g}' for v in values)}")
    return tuple(values)


def cell_loads(cell):
    """The load index of a cell, the library's scaled by its drive"""
    return check_index(tuple(round(load * cell.drive, 6) for load in LOADS), LOAD_LIMITS, "pF", f"{cell.name} load")


def cell_arcs(cell):
    """Every arc of a cell's functions, one for each side state that lets its pin through"""
    arcs = []
    for output in sorted(cell.functions):
        function = cell.functions[output]
        for pin in function.inputs:
            sides, _ = logic.arcs(function, pin)
            for side in sides:
                sense = "positive_unate" if function({**side, pin: 1}) else "negative_unate"
                arcs.append(decks.Arc(cell.name, pin, output, tuple(sorted(side.items())), sense))
    return arcs


def arc_deck(cell, arc, corner, points, slews, loads, pdk_root):
    """One ngspice deck that runs every point of an arc's table"""
    vdd = corner.vdd
    lines = [f"* {cell.name} {arc.pin} to {arc.output}"
             + "".join(f", {pin}={value}" for pin, value in arc.side) + f", at {corner.name}",
             corner.header(pdk_root),
             ".param ramp=0.1n load=1f width=10n",
             f".include {Path(cell.netlist).resolve()}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    supplies = decks.sources(cell, corner, lines)
    side = {**cell.held, **dict(arc.side)}
    for pin in sorted(set(cell.inputs) | set(cell.held)):
        if pin == arc.pin:
            continue
        low, high = cell.swing(pin, vdd)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {high if side[pin] else low:.6g}")
    pin, output = arc.pin.lower(), arc.output.lower()
    in_low, in_high = cell.swing(arc.pin, vdd)
    out_low, out_high = cell.swing(arc.output, vdd)
    lines.append(f"v{pin} {pin} 0 pulse({in_low:.6g} {in_high:.6g} {decks.START}n {{ramp}} {{ramp}} {{width}} 1)")
    lines.append(f"cload {output} 0 {{load}}")
    lines.append(".option klu method=gear reltol=1e-4")
    lines.append(".control")
    first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    in_threshold = in_low + (in_high - in_low) * decks.DELAY_THRESHOLD
    out_level = lambda share: out_low + (out_high - out_low) * share
    for i, j in points:
        ramp, span = decks.window(slews[i], loads[j])
        t1 = decks.START + span
        t2 = t1 + span
        stop = f"{t2 + 0.01:.6g}n"
        step = max(0.001, min(ramp / 25, span / 400))
        lines += [f"alterparam ramp={ramp:.6g}n",
                  f"alterparam load={loads[j]:.6g}p",
                  f"alterparam width={span - ramp:.6g}n",
                  "reset",
                  f"tran {step / 10:.6g}n {stop} 0 {step:.6g}n"]
        edges = (("rise", first, decks.START, t1), ("fall", second, t1, t2))
        lines += decks.point_measures(i, j, pin, in_threshold, output, out_level, edges, t2, supplies)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, corner, pdk_root):
    """One deck that solves the operating point of every input state"""
    vdd = corner.vdd
    lines = [f"* {cell.name} leakage at {corner.name}",
             corner.header(pdk_root),
             f".include {Path(cell.netlist).resolve()}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    supplies = decks.sources(cell, corner, lines)
    lines += [f"v{pin.lower()} {pin.lower()} 0 {cell.swing(pin, vdd)[0]:.6g}" for pin in cell.inputs]
    lines.append(".control")
    power = " + ".join(f"{level:.6g} * i(v{name})" for name, level in supplies)
    for number, state in enumerate(logic.states(cell.inputs)):
        lines += [f"alter v{pin.lower()} dc={cell.swing(pin, vdd)[value]:.6g}" for pin, value in state.items()]
        lines += ["op", f"let leak = -({power})", f"echo LEAK {number} $&leak", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def output_deck(cell, corner, pdk_root):
    """One deck that reads the capacitance of each output of a cell with no inputs at its own level"""
    vdd = corner.vdd
    lines = [f"* {cell.name} output capacitance at {corner.name}",
             corner.header(pdk_root),
             f".include {Path(cell.netlist).resolve()}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    decks.sources(cell, corner, lines)
    for output, function in sorted(cell.functions.items()):
        level = cell.swing(output, vdd)[1 if function({}) else 0]
        lines.append(f"vprobe_{output.lower()} {output.lower()} 0 dc {level:.6g} ac 1")
    lines += [".control", f"ac lin 1 {OUTPUT_FREQUENCY:g} {OUTPUT_FREQUENCY:g}"]
    for output in sorted(cell.functions):
        # The source gives the current that charges the pin, so its branch current is -j w C
        lines += [f"let cap = -imag(i(vprobe_{output.lower()})) / (2 * pi * {OUTPUT_FREQUENCY:g})",
                  f"echo OUTPUT {output} $&cap"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_outputs(text, outputs, source):
    """Capacitance in pF of each output that an output deck echoed"""
    decks.refuse_errors(text, source)
    found = {}
    for line in text.splitlines():
        if not line.startswith("OUTPUT"):
            continue
        fields = line.split()
        try:
            name, value = fields[1], float(fields[2])
        except (IndexError, ValueError):
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if len(fields) != 3 or name not in outputs or name in found or not value > 0:
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        found[name] = value * 1e12
    missing = [name for name in outputs if name not in found]
    if missing:
        raise CharacteriseError(f"{source}: no capacitance for {', '.join(missing)}")
    return found


def bent_intervals(xs, ys):
    """Intervals whose midpoint leaves the straight line by more than the bend limits"""
    bent = []
    for k in range(len(xs) - 1):
        lower = max(0, min(k - 1, len(xs) - 4))
        near = list(range(lower, min(len(xs), lower + 4)))
        middle = (xs[k] + xs[k + 1]) / 2
        curve = 0.0
        for a in near:
            weight = 1.0
            for b in near:
                if b != a:
                    weight *= (middle - xs[b]) / (xs[a] - xs[b])
            curve += weight * ys[a]
        straight = (ys[k] + ys[k + 1]) / 2
        if abs(curve - straight) > max(BEND_SHARE * abs(curve), BEND_FLOOR):
            bent.append(k)
    return bent


def added_points(slews, loads, tables):
    """Midpoints to add on each axis where any delay or slew table bends sharply"""
    slew_middles, load_middles = set(), set()
    for table in tables:
        for j in range(len(loads)):
            column = [table[(s, loads[j])] for s in slews]
            slew_middles.update(bent_intervals(slews, column))
        for i in range(len(slews)):
            row = [table[(slews[i], c)] for c in loads]
            load_middles.update(bent_intervals(loads, row))
    new_slews = sorted(set(slews) | {round((slews[k] + slews[k + 1]) / 2, 6) for k in slew_middles})
    new_loads = sorted(set(loads) | {round((loads[k] + loads[k + 1]) / 2, 6) for k in load_middles})
    return tuple(new_slews), tuple(new_loads)


def slowest(results):
    """At each point and output edge, the side state with the longest delay"""
    merged = {}
    for point in results[0]:
        merged[point] = {}
        for edge in ("rise", "fall"):
            merged[point][edge] = max((result[point][edge] for result in results), key=lambda f: f["delay"])
        for edge in ("rise", "fall"):
            key = f"capacitance_{edge}"
            if key in results[0][point]:
                merged[point][key] = max(result[point][key] for result in results)
    return merged
