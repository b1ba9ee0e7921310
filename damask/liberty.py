"""Liberty writer and reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import combinational, decks, sequential
from . import function as logic

INDENT = "  "


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(v) for v in values)


def table(kind, template, slews, loads, values, depth):
    pad = INDENT * depth
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}{INDENT}index_1 ("{row(slews)}");',
             f'{pad}{INDENT}index_2 ("{row(loads)}");',
             f"{pad}{INDENT}values ( \\"]
    rows = [f'{pad}{INDENT * 2}"{row(line)}"' for line in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}{INDENT});", f"{pad}}}"]
    return lines


def footprint(name):
    """The function part of a cell name, without prefix and drive"""
    return re.sub(r"_\d+$", "", name.removeprefix("damask_"))


def constraint_table(kind, slews, values, depth):
    """A constraint by data transition (rows) and enable transition (columns)"""
    pad = INDENT * depth
    grid = [[values[(i, j)] for j in range(len(slews))] for i in range(len(slews))]
    return [f"{pad}{kind} (constraint_template) {{", f'{pad}{INDENT}index_1 ("{row(slews)}");',
            f'{pad}{INDENT}index_2 ("{row(slews)}");', f"{pad}{INDENT}values ( \\",
            ", \\\n".join(f'{pad}{INDENT * 2}"{row(line)}"' for line in grid) + " \\",
            f"{pad}{INDENT});", f"{pad}}}"]


def constraint_groups(latch, depth):
    """Setup and hold of the data pin against the enable's closing edge, or the flip-flop clock's rising edge"""
    pad = INDENT * depth
    lines = []
    closing = "rising" if latch.flipflop else "falling"
    for kind, tables in ((f"setup_{closing}", latch.setup), (f"hold_{closing}", latch.hold)):
        lines += [f"{pad}timing () {{", f'{pad}{INDENT}related_pin : "{latch.enable}";',
                  f"{pad}{INDENT}timing_type : {kind};"]
        for edge in ("rise", "fall"):
            lines += constraint_table(f"{edge}_constraint", latch.data_slews, tables[edge], depth + 1)
        lines.append(f"{pad}}}")
    return lines


def clock_pin(figures, pin, depth):
    """A clock pin of a latch or flip-flop, or a flip-flop's data pin: its charge, its level and, on the enable,
    the shortest open pulse, or on a flip-flop's clock the shortest high and low pulses"""
    pad = INDENT * depth
    latch = figures.latch
    charge = latch.data_pin if pin == latch.data else latch.pins[pin]
    largest_slew = max(arc.slews[-1] for arc in figures.arcs)
    lines = [f"{pad}pin ({pin}) {{", f'{pad}{INDENT}direction : "input";']
    if pin == latch.enable:
        lines.append(f"{pad}{INDENT}clock : true;")
    if pin in figures.swings:
        lines.append(f"{pad}{INDENT}input_voltage : {swing_name(*figures.swings[pin])};")
    lines.append(f"{pad}{INDENT}capacitance : {number((charge['rise'] + charge['fall']) / 2)};")
    for edge in ("rise", "fall"):
        low, high = charge[f"{edge}_range"]
        lines += [f"{pad}{INDENT}{edge}_capacitance : {number(charge[edge])};",
                  f"{pad}{INDENT}{edge}_capacitance_range ({number(low)}, {number(high)});"]
    lines.append(f"{pad}{INDENT}max_transition : {number(largest_slew)};")
    if pin == latch.data:
        lines += constraint_groups(latch, depth + 1)
    if pin == latch.enable:
        lines += [f"{pad}{INDENT}timing () {{", f'{pad}{INDENT * 2}related_pin : "{pin}";',
                  f"{pad}{INDENT * 2}timing_type : min_pulse_width;"]
        for edge, values in (("rise", latch.pulse), ("fall", latch.pulse_low)):
            if values is None:
                continue
            lines += [f"{pad}{INDENT * 2}{edge}_constraint (pulse_template) {{",
                      f'{pad}{INDENT * 3}index_1 ("{row(latch.clock_slews)}");',
                      f'{pad}{INDENT * 3}values ("{row(values)}");',
                      f"{pad}{INDENT * 2}}}"]
        lines.append(f"{pad}{INDENT}}}")
    return lines + [f"{pad}}}"]


def cell_group(figures, area, limits):
    pad = INDENT * 2
    latch = figures.latch
    worst = max(figures.leakage)
    lines = [f"{INDENT}cell ({figures.name}) {{",
             f"{pad}area : {number(area)};",
             f'{pad}cell_footprint : "{footprint(figures.name)}";',
             f"{pad}cell_leakage_power : {number(worst)};"]
    if latch:
        conditions = [sequential.when(state, latch.data, latch.named, latch.flipflop) for state in latch.states]
    else:
        conditions = [logic.when(state) for state in logic.states(figures.inputs)]
    for condition, value in zip(conditions, figures.leakage, strict=True):
        # A cell with no inputs has one state, which needs no condition
        lines += [f"{pad}leakage_power () {{",
                  *([f'{pad}{INDENT}when : "{condition}";'] if condition else []),
                  f"{pad}{INDENT}value : {number(value)};",
                  f"{pad}}}"]
    if latch and latch.flipflop:
        lines += [f"{pad}ff (IQ, IQN) {{", f'{pad}{INDENT}clocked_on : "{latch.enable}";',
                  f'{pad}{INDENT}next_state : "{latch.data}";', f"{pad}}}"]
    elif latch:
        lines += [f"{pad}latch (IQ, IQN) {{", f'{pad}{INDENT}enable : "{latch.enable}";',
                  f'{pad}{INDENT}data_in : "{latch.data}";', f"{pad}}}"]

    # Input pins
    for pin in figures.inputs:
        if latch and (pin in latch.pins or (latch.flipflop and pin == latch.data)):
            lines += clock_pin(figures, pin, 2)
            continue
        groups = [arc for arc in figures.arcs if arc.pin == pin]
        largest_slew = max(arc.slews[-1] for arc in groups)
        lines += [f"{pad}pin ({pin}) {{", f'{pad}{INDENT}direction : "input";']
        if pin in figures.swings:
            lines.append(f"{pad}{INDENT}input_voltage : {swing_name(*figures.swings[pin])};")
        means, ranges = {}, {}
        for edge in ("rise", "fall"):
            values = [point[f"capacitance_{edge}"] for arc in groups for point in arc.points.values()]
            means[edge] = max(sum(p[f"capacitance_{edge}"] for p in arc.points.values()) / len(arc.points)
                              for arc in groups)
            ranges[edge] = (min(values), max(values))
        lines.append(f"{pad}{INDENT}capacitance : {number((means['rise'] + means['fall']) / 2)};")
        for edge in ("rise", "fall"):
            lines.append(f"{pad}{INDENT}{edge}_capacitance : {number(means[edge])};")
            lines.append(f"{pad}{INDENT}{edge}_capacitance_range ({number(ranges[edge][0])}, "
                         f"{number(ranges[edge][1])});")
        lines.append(f"{pad}{INDENT}max_transition : {number(largest_slew)};")
        if latch and pin == latch.data:
            lines += constraint_groups(latch, 3)
        lines.append(f"{pad}}}")

    # Output pins
    for output in sorted(figures.functions):
        groups = [arc for arc in figures.arcs if arc.output == output]
        text = "IQ" if latch else figures.functions[output].text.replace(" ", "")
        lines += [f"{pad}pin ({output}) {{",
                  f'{pad}{INDENT}direction : "output";',
                  f'{pad}{INDENT}function : "{text}";',
                  *([f"{pad}{INDENT}output_voltage : {swing_name(*figures.swings[output])};"]
                    if output in figures.swings else [])]
        if groups:
            lines.append(f"{pad}{INDENT}max_capacitance : {number(limits[(figures.name, output)])};")
        else:
            lines.append(f"{pad}{INDENT}capacitance : {number(figures.outputs[output])};")
        for arc in groups:
            grid = lambda edge, kind: [[arc.points[(s, c)][edge][kind] for c in arc.loads] for s in arc.slews]
            lines += [f"{pad}{INDENT}timing () {{", f'{pad}{INDENT * 2}related_pin : "{arc.pin}";']
            if arc.kind == "combinational":
                lines.append(f"{pad}{INDENT * 2}timing_sense : {arc.sense};")
            lines.append(f"{pad}{INDENT * 2}timing_type : {arc.kind};")
            for kind, edge, figure in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                       ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
                lines += table(kind, "delay_template", arc.slews, arc.loads, grid(edge, figure), 3)
            lines.append(f"{pad}{INDENT}}}")
        for arc in groups:
            grid = lambda edge: [[arc.points[(s, c)][edge]["energy"] for c in arc.loads] for s in arc.slews]
            lines += [f"{pad}{INDENT}internal_power () {{", f'{pad}{INDENT * 2}related_pin : "{arc.pin}";']
            lines += table("rise_power", "energy_template", arc.slews, arc.loads, grid("rise"), 3)
            lines += table("fall_power", "energy_template", arc.slews, arc.loads, grid("fall"), 3)
            lines.append(f"{pad}{INDENT}}}")
        lines.append(f"{pad}}}")
    lines += other_pins(figures.others)
    lines.append(f"{INDENT}}}")
    return lines


def max_capacitances(slow):
    """Largest load of each output at which the slow corner's slowest output edge stays within the slew
    limit, the largest input slew of the tables; at most the tables' last load"""
    limit = combinational.SLEWS[-1]
    found = {}
    for figures in slow:
        for output in sorted(figures.functions):
            groups = [arc for arc in figures.arcs if arc.output == output]
            if not groups:
                continue
            loads = sorted({load for arc in groups for load in arc.loads})
            worst = []
            for load in loads:
                slews = [point[edge]["slew"] for arc in groups for (_, at), point in arc.points.items()
                         if at == load for edge in ("rise", "fall")]
                if not slews:
                    raise LibertyError(f"{figures.name} {output}: no slew at {load:g} pF")
                worst.append(max(slews))
            if worst[0] > limit:
                raise LibertyError(f"{figures.name} {output}: {worst[0]:g} ns at {loads[0]:g} pF, beyond the "
                                   f"{limit:g} ns slew limit at the lightest load")
            found[(figures.name, output)] = loads[-1]
            for k in range(1, len(loads)):
                if worst[k] > limit:
                    share = (limit - worst[k - 1]) / (worst[k] - worst[k - 1])
                    found[(figures.name, output)] = loads[k - 1] + share * (loads[k] - loads[k - 1])
                    break
    return found


def physical_group(name, area, ports):
    pad = INDENT * 2
    lines = [f"{INDENT}cell ({name}) {{", f"{pad}area : {number(area)};", f"{pad}cell_leakage_power : 0;",
             f"{pad}dont_touch : true;", f"{pad}dont_use : true;"]
    lines += other_pins(ports)
    return lines + [f"{INDENT}}}"]


def other_pins(ports):
    """Pins with no logic, such as the mid rail"""
    pad = INDENT * 2
    lines = []
    for port in sorted(ports):
        lines += [f"{pad}pin ({port}) {{", f'{pad}{INDENT}direction : "inout";', f"{pad}}}"]
    return lines


def swing_name(low, high):
    return f"swing_{number(low).replace('.', 'p')}_{number(high).replace('.', 'p')}"


def swing_groups(cells):
    """Input and output voltage groups of every swing that a pin states"""
    swings = sorted({swing for cell in cells for swing in cell.swings.values()})
    lines = []
    for low, high in swings:
        name = swing_name(low, high)
        lines += [f"{INDENT}input_voltage ({name}) {{", f"{INDENT * 2}vil : {number(low)};",
                  f"{INDENT * 2}vih : {number(high)};", f"{INDENT * 2}vimin : {number(low)};",
                  f"{INDENT * 2}vimax : {number(high)};", f"{INDENT}}}",
                  f"{INDENT}output_voltage ({name}) {{", f"{INDENT * 2}vol : {number(low)};",
                  f"{INDENT * 2}voh : {number(high)};", f"{INDENT * 2}vomin : {number(low)};",
                  f"{INDENT * 2}vomax : {number(high)};", f"{INDENT}}}"]
    return lines


def library(corner, cells, physical, areas, limits):
    """Liberty text of one corner: characterised cells, then cells with no logic; limits gives each output's
    max_capacitance"""
    name = f"damask_{corner.name}"
    pad = INDENT
    slews, loads = combinational.SLEWS, combinational.LOADS
    lines = ["/* Generated by damask.liberty from the damask characteriser's ngspice runs on the",
             "   extracted cells; make lib writes it and make views copies it here. Do not edit. */",
             f"library ({name}) {{",
             f"{pad}delay_model : table_lookup;",
             f"{pad}time_unit : \"1ns\";",
             f"{pad}voltage_unit : \"1V\";",
             f"{pad}current_unit : \"1uA\";",
             f"{pad}leakage_power_unit : \"1pW\";",
             f"{pad}pulling_resistance_unit : \"1kohm\";",
             f"{pad}capacitive_load_unit (1, pf);",
             f"{pad}nom_process : 1;",
             f"{pad}nom_voltage : {number(corner.vdd)};",
             f"{pad}nom_temperature : {number(corner.temp)};"]
    for edge in ("rise", "fall"):
        lines += [f"{pad}input_threshold_pct_{edge} : {number(decks.DELAY_THRESHOLD * 100)};",
                  f"{pad}output_threshold_pct_{edge} : {number(decks.DELAY_THRESHOLD * 100)};",
                  f"{pad}slew_lower_threshold_pct_{edge} : {number(decks.SLEW_LOW * 100)};",
                  f"{pad}slew_upper_threshold_pct_{edge} : {number(decks.SLEW_HIGH * 100)};"]
    lines += [f"{pad}slew_derate_from_library : 1;",
              f"{pad}default_cell_leakage_power : 0;",
              f"{pad}default_fanout_load : 1;",
              f"{pad}default_inout_pin_cap : 0;",
              f"{pad}default_input_pin_cap : 0;",
              f"{pad}default_output_pin_cap : 0;",
              f"{pad}default_leakage_power_density : 0;",
              f"{pad}default_max_transition : {number(slews[-1])};",
              f"{pad}operating_conditions ({corner.name}) {{",
              f"{pad}{INDENT}process : 1;",
              f"{pad}{INDENT}temperature : {number(corner.temp)};",
              f"{pad}{INDENT}voltage : {number(corner.vdd)};",
              f"{pad}}}",
              f"{pad}default_operating_conditions : {corner.name};",
              f"{pad}lu_table_template (delay_template) {{",
              f"{pad}{INDENT}variable_1 : input_net_transition;",
              f"{pad}{INDENT}variable_2 : total_output_net_capacitance;",
              f'{pad}{INDENT}index_1 ("{row(slews)}");',
              f'{pad}{INDENT}index_2 ("{row(loads)}");',
              f"{pad}}}",
              f"{pad}lu_table_template (constraint_template) {{",
              f"{pad}{INDENT}variable_1 : constrained_pin_transition;",
              f"{pad}{INDENT}variable_2 : related_pin_transition;",
              f'{pad}{INDENT}index_1 ("{row(sequential.CONSTRAINT_SLEWS)}");',
              f'{pad}{INDENT}index_2 ("{row(sequential.CONSTRAINT_SLEWS)}");',
              f"{pad}}}",
              f"{pad}lu_table_template (pulse_template) {{",
              f"{pad}{INDENT}variable_1 : related_pin_transition;",
              f'{pad}{INDENT}index_1 ("{row(sequential.CONSTRAINT_SLEWS)}");',
              f"{pad}}}",
              f"{pad}power_lut_template (energy_template) {{",
              f"{pad}{INDENT}variable_1 : input_transition_time;",
              f"{pad}{INDENT}variable_2 : total_output_net_capacitance;",
              f'{pad}{INDENT}index_1 ("{row(slews)}");',
              f'{pad}{INDENT}index_2 ("{row(loads)}");',
              f"{pad}}}"]
    lines += swing_groups(cells)
    entries = [(cell.name, cell_group(cell, areas[cell.name], limits)) for cell in cells]
    entries += [(cell, physical_group(cell, areas[cell], ports)) for cell, ports in physical.items()]
    for _, group in sorted(entries):
        lines += group
    lines += ["}", ""]
    return "\n".join(lines)


def interpolate(group, slew, load):
    """A delay or slew table's value at an input slew and load inside its index, bilinear"""
    slews, loads, values = lookup(group)

    def bracket(index, value, what):
        if not index[0] <= value <= index[-1]:
            raise LibertyError(f"{group.kind}: {what} {value:g} lies outside {index[0]:g} to {index[-1]:g}")
        upper = next(k for k, point in enumerate(index) if point >= value)
        lower = max(upper - 1, 0)
        share = 0.0 if upper == lower else (value - index[lower]) / (index[upper] - index[lower])
        return lower, upper, share

    i0, i1, s = bracket(slews, slew, "slew")
    j0, j1, c = bracket(loads, load, "load")
    low = values[i0][j0] + c * (values[i0][j1] - values[i0][j0])
    high = values[i1][j0] + c * (values[i1][j1] - values[i1][j0])
    return low + s * (high - low)


def subset(text, names, source="Liberty"):
    """The Liberty text of this writer with only the named cells, for a configuration of part of the library"""
    lines, kept, inside, found = text.splitlines(), [], None, set()
    for line in lines:
        head = re.fullmatch(rf"{INDENT}cell \((\S+)\) {{", line)
        if head:
            if inside is not None:
                raise LibertyError(f"{source}: cell {head[1]} opens inside cell {inside}")
            inside = head[1]
            found.add(inside)
        if inside is None or inside in names:
            kept.append(line)
        if inside is not None and line == f"{INDENT}}}":
            inside = None
    if inside is not None:
        raise LibertyError(f"{source}: cell {inside} does not close")
    missing = sorted(set(names) - found)
    if missing:
        raise LibertyError(f"{source}: no cell {', '.join(missing)}")
    note = f"/* The cells {', '.join(sorted(names))} of {source}, cut out by damask.cli subset. */"
    return "\n".join([note, *kept]) + "\n"


def lef_areas(path):
    """Cell areas in um2 from the SIZE of each MACRO of a LEF file"""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such LEF")
    areas, macro = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise LibertyError(f"{path}: cannot read {line.strip()!r}")
            areas[macro] = round(float(words[1]) * float(words[3]), 6)
            macro = None
    return areas


# Reader

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^*\[\]]+)|([(){}:;,])|(\\\n))', re.S)


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, *arguments):
        return [g for g in self.groups if g.kind == kind and (not arguments or g.arguments == list(arguments))]

    def one(self, kind, *arguments):
        found = self.find(kind, *arguments)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}): {len(found)} groups {kind} "
                               f"{' '.join(arguments)}")
        return found[0]


def _tokens(text, source):
    position, tokens = 0, []
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if rest:
                raise LibertyError(f"{source}: cannot read at {rest[:40]!r}")
            return tokens
        position = match.end()
        if match.group(2):
            tokens.append(match.group(2)[1:-1])
        elif match.group(3) or match.group(4):
            tokens.append(match.group(3) or match.group(4))


def read(path):
    """The library group of a Liberty file"""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty")
    tokens = _tokens(path.read_text(), path)
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "the end"
            raise LibertyError(f"{path}: expected {token!r}, found {found!r}")
        position += 1

    def statement(parent):
        nonlocal position
        name = tokens[position]
        position += 1
        if tokens[position] == ":":
            position += 1
            parent.attributes[name] = tokens[position]
            position += 1
            expect(";")
            return
        expect("(")
        arguments = []
        while tokens[position] != ")":
            if tokens[position] != ",":
                arguments.append(tokens[position])
            position += 1
        expect(")")
        if position < len(tokens) and tokens[position] == "{":
            position += 1
            group = Group(name, arguments)
            while tokens[position] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            expect(";")
            parent.attributes[name] = arguments

    top = Group("file", [])
    try:
        while position < len(tokens):
            statement(top)
    except IndexError:
        raise LibertyError(f"{path}: ends inside a group") from None
    return top.one("library")


def numbers(text):
    return [float(value) for value in text.replace(",", " ").split()]


def lookup(group):
    """Index and values of a table group"""
    slews = numbers(group.attributes["index_1"][0])
    loads = numbers(group.attributes["index_2"][0])
    values = [numbers(line) for line in group.attributes["values"]]
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise LibertyError(f"{group.kind}: values do not fit its index")
    return slews, loads, values
