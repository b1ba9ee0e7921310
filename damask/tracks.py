"""Cells joined on Metal2 tracks"""

import math
from dataclasses import dataclass

from .geometry import (RAILS, Label, Layout, LayoutError, check_width, cuts, minimum_width, orient, psd_band, rails, snap,
                       strip_limits)
from .template import RULES

# Pad centres of gates that do not share the NMOS pad, in um: a PMOS gate, an
# NMOS gate alone in its column, and an island gate below its channel
PMOS_PAD_Y = 2.62
ISLAND_PAD_Y = 0.70
# A PMOS laid over other columns has its pad this far below its channel
OVER_PAD_DROP = 0.44

# The island's well and the row's well kept along the cell's right side, in um.
# The island keeps NW.b1 from the well of the row above and, at half of it from
# the VSS edge, from the island of a driver flipped below.
ISLAND_GAP = 1.80
ISLAND_BOTTOM = 0.90
ISLAND_TOP = 3.24
EDGE_WELL = 0.62

# Horizontal Metal2 tracks, on the block's Metal1 and Metal3 grid
TRACKS = tuple(round(0.63 + 0.42 * k, 2) for k in range(10))
STRAP = 0.20
VIA = 0.20
METAL1_SPACE = RULES["M1.b"]
METAL2_SPACE = 0.21
# Via1 needs 0.05 of metal beyond its cut of 0.19 at a line end, and Via2 the same
VIA_REACH = 0.19 / 2 + 0.05
# A pin is the piece of its strap over this many Metal2 tracks at the strap's middle
PIN_TRACKS = 2

POLY_NECK = 0.40
PAD_POLY = RULES["Cnt.d"] * 2 + 0.16


@dataclass
class Finger:
    name: str
    row: str
    slot: int
    left: float
    right: float
    width: float
    length: float
    alone: bool = False
    over: bool = False


@dataclass
class Terminal:
    net: str
    box: tuple


def build(schematic, recipe, template):
    """Shapes, labels and hints of a cell whose nets run on Metal2 tracks"""
    for rail in RAILS:
        if rail not in schematic.ports:
            raise LayoutError(f"{schematic.name}: port {rail} is missing")

    # Place the fingers and size the cell
    fingers, slots, row_end = _place_fingers(schematic, recipe, template)
    fingers += _lay_over(schematic, recipe, template, slots)
    island_start, right = _place_island(schematic, recipe, template, fingers, slots, row_end)
    width = snap(right + template.first_column)
    if recipe.max_width and width > recipe.max_width + 1e-9:
        raise LayoutError(f"{schematic.name}: {width} um wide, more than the {recipe.max_width} um its recipe allows")
    check_width(schematic.name, width, template)
    _check_placed(schematic, recipe, fingers, template)

    # Draw wells, diffusion, ties and gates
    layout = Layout(schematic.name, width, template.height, list(schematic.ports))
    _wells(layout, template, row_end, island_start, fingers, recipe)
    terminals = _draw_diffusion(layout, schematic, fingers, template)
    if island_start is not None:
        terminals.append(_tie_island(layout, recipe, template, island_start))
        terminals.append(_tie_well(layout, schematic, recipe, template, slots))
    shared = _shared_gates(fingers, schematic.devices)
    for finger in fingers:
        terminals += _gate(layout, finger, schematic.devices, shared, template)

    # Join the nets on tracks and label the pins
    metal1, straps, nets = _wire_tracks(schematic, terminals, width, template)
    _emit(layout, metal1, straps, nets)
    rails(layout, template)
    _label_pins(layout, schematic, recipe, straps, nets, template)
    return layout


def _place_fingers(schematic, recipe, template):
    """Fingers of the NMOS and PMOS rows, slot by slot; the slots' spans and the row's end"""
    devices = schematic.devices
    fingers, slots, x = [], [], template.first_column
    for index, (nmos, pmos) in enumerate(recipe.columns):
        span = max([_span(devices, name, template, schematic.name) for name in (nmos, pmos) if name] or [1])
        slots.append((x, x + span * template.column_pitch))
        for name, row in ((nmos, "n"), (pmos, "p")):
            if name:
                finger = _finger(devices, name, row, index, x, span, template, schematic.name)
                # An NMOS with no PMOS above may grow to NW.d1 under the row's well
                finger.alone = row == "n" and not pmos
                fingers.append(finger)
        x += span * template.column_pitch
    return fingers, slots, x


def _lay_over(schematic, recipe, template, slots):
    """PMOS fingers laid over columns that hold NMOS alone"""
    devices = schematic.devices
    fingers = []
    for name, first in sorted(recipe.over.items()):
        span = _span(devices, name, template, schematic.name)
        if first + span > len(recipe.columns) or any(recipe.columns[k][1] for k in range(first, first + span)):
            raise LayoutError(f"{schematic.name}: {name} needs {span} columns from column {first} with no PMOS")
        finger = _finger(devices, name, "p", first, slots[first][0], span, template, schematic.name)
        finger.over = True
        fingers.append(finger)
    return fingers


def _place_island(schematic, recipe, template, fingers, slots, row_end):
    """Fingers of the island right of the row, added to fingers and slots; the island's first slot and the
    right end of the devices"""
    if not recipe.island:
        return None, row_end

    # Leave NW.b1 of PWell to the row's well, then the tie
    island_tie = row_end + 3 * template.column_pitch
    island_start = island_tie + template.column_pitch
    x = island_start
    for name in recipe.island:
        span = _span(schematic.devices, name, template, schematic.name)
        fingers.append(_finger(schematic.devices, name, "i", len(slots), x, span, template, schematic.name))
        slots.append((x, x + span * template.column_pitch))
        x += span * template.column_pitch
    return island_start, x + 3 * template.column_pitch


def _draw_diffusion(layout, schematic, fingers, template):
    """Diffusion and contacts, strip by strip; the Metal1 terminal of each contact column"""
    devices = schematic.devices
    strip_low, strip_high = strip_limits(template)
    half = template.contact / 2 + template.activ_enclosure
    gate_nets = {devices[f.name].gate for f in fingers}
    terminals = []
    for row in ("n", "p", "i"):
        for strip in _strips([f for f in fingers if f.row == row]):
            sides = orient([f.name for f in strip], devices)
            nets = [sides[0][0]] + [side[1] for side in sides]
            columns = [strip[0].left] + [f.right for f in strip]
            layer = "hvndiff" if row == "n" else "hvpdiff"
            spans = []
            for finger in strip:
                bottom, top = _rows(template)[row](finger.width)
                layout.add(layer, finger.left - half, bottom, finger.right + half, top)
                spans.append((bottom, top))
            for k, (net, x) in enumerate(zip(nets, columns)):
                around = [spans[j] for j in (k - 1, k) if 0 <= j < len(spans)]
                bottom, top = max(b for b, _ in around), min(t for _, t in around)
                inside = 0 < k < len(nets) - 1 and net not in schematic.ports and net not in gate_nets and \
                    sum(n == net for n in nets) == 1
                if inside:
                    continue
                box = _contacts(layout, "hvndc" if row == "n" else "hvpdc", x,
                                max(bottom + template.activ_enclosure, strip_low),
                                min(top - template.activ_enclosure, strip_high), template, f"net {net} at x = {x:g}")
                terminals.append(Terminal(net, box))
    return terminals


def _tie_island(layout, recipe, template, island_start):
    """The island's tie to its net, left of its first slot"""
    x = island_start - template.column_pitch
    tie = template.tap_tie_width / 2
    bottom, top = _island_active()
    top = min(top, template.psd_bottom - RULES["pSD.d"])
    layout.add("hvnsd", x - tie, bottom, x + tie, top)
    box = _contacts(layout, "hvnsc", x, max(bottom + template.activ_enclosure, strip_limits(template)[0]),
                    top - template.activ_enclosure, template, "the island's tie")
    return Terminal(recipe.island_net, box)


def _tie_well(layout, schematic, recipe, template, slots):
    """A VDD tie in the row's well, in the first empty column, with its hole in the pSD band"""
    # Once the cell ties one well, the sign-off judges every body
    empty = [k for k, (nmos, pmos) in enumerate(recipe.columns)
             if not nmos and not pmos and k not in _covered(recipe, schematic.devices, template, schematic.name)]
    if not empty:
        raise LayoutError(f"{schematic.name}: a cell with an island needs an empty column for its VDD tie")
    x = snap((slots[empty[0]][0] + slots[empty[0]][1]) / 2)
    tie = template.tap_tie_width / 2
    bottom, top = snap(template.pmos_top - template.tap_well_tie), template.pmos_top
    layout.add("hvnsd", x - tie, bottom, x + tie, top)
    box = _contacts(layout, "hvnsc", x, bottom + template.activ_enclosure,
                    min(top - template.activ_enclosure, strip_limits(template)[1]), template, "the VDD tie")
    gap = RULES["pSD.d1"]
    hole = (snap(x - tie - gap), snap(bottom - gap), snap(x + tie + gap), snap(top + gap))
    layout.hints["PSD"] = psd_band(layout, template, hole)
    return Terminal("VDD", box)


def _contacts(layout, cut, x, low, high, template, where):
    """A column of contacts centred between low and high; the Metal1 box over them"""
    bottoms = cuts(low, high, template)
    if not bottoms:
        raise LayoutError(f"{layout.name}: no contact fits on {where}")
    for y in bottoms:
        layout.add(cut, x - template.contact / 2, y, x + template.contact / 2, y + template.contact)
    wire = template.wire_width / 2
    return (snap(x - wire), snap(bottoms[0] - RULES["M1.c1"]), snap(x + wire),
            snap(bottoms[-1] + template.contact + RULES["M1.c1"]))


def _wire_tracks(schematic, terminals, width, template):
    """Rails wired straight to their edge and every other net on a Metal2 track: the Metal1 shapes, each net's
    strap and each net's terminals"""
    metal1 = [(t.net, t.box) for t in terminals]
    for terminal in terminals:
        if terminal.net in RAILS:
            x1, y1, x2, y2 = terminal.box
            box = (x1, 0.0, x2, y2) if terminal.net == "VSS" else (x1, y1, x2, template.height)
            metal1.append((terminal.net, box))
    nets = {}
    for terminal in terminals:
        if terminal.net not in RAILS:
            nets.setdefault(terminal.net, []).append(terminal)
    order = [net for net in sorted(nets, key=lambda net: (-len(nets[net]), net))
             if len(nets[net]) > 1 or net in schematic.ports]
    placed = _assign(order, nets, metal1, [], width)
    if placed is None:
        raise LayoutError(f"{schematic.name}: no choice of Metal2 tracks joins nets {', '.join(order)} "
                          "without one crossing another")
    straps = []
    for net, (y, stubs, strap) in zip(order, placed):
        metal1 += [(net, box) for box in stubs]
        straps.append((net, strap))
    _check_spacing(metal1, schematic.name)
    return metal1, straps, nets


def _emit(layout, metal1, straps, nets):
    """Metal1, the Metal2 straps and a Via1 on each terminal"""
    for net, box in metal1:
        layout.add("metal1", *box)
    for net, strap in straps:
        layout.add("metal2", *strap)
        y = (strap[1] + strap[3]) / 2
        for terminal in nets[net]:
            x = _via_x(terminal, layout.width)
            layout.add("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def _label_pins(layout, schematic, recipe, straps, nets, template):
    """A pin and label on each signal port's strap"""
    layout.pins_are_labels = True
    outputs = set(recipe.function) | {table["output"] for table in (recipe.latch, recipe.flipflop) if table}
    for net in schematic.ports:
        if net in RAILS:
            continue
        if net not in nets:
            raise LayoutError(f"{schematic.name}: port {net} touches no device")
        strap = next(strap for n, strap in straps if n == net)
        # An output keeps its whole strap as pin, since a block taps the line along its length
        pin = strap if net in outputs else _pin_window(strap, template, schematic.name, net)
        layout.pins[net] = [pin]
        layout.labels.append(Label(net, "metal2", pin))


def _pin_window(strap, template, cell, net):
    """The piece of a strap that a router reaches, over Metal2 tracks at its middle"""
    # OpenROAD's pin access took minutes over straps as long as the driver's, so
    # only this piece is pin and the rest of the strap obstruction
    x1, y1, x2, y2 = strap
    tracks = [x for x in template.metal2_tracks(x2) if x1 + VIA_REACH - 1e-9 <= x <= x2 - VIA_REACH + 1e-9]
    if not tracks:
        raise LayoutError(f"{cell}: the Metal2 strap of {net} holds no Via2 on a Metal2 track")
    if len(tracks) <= PIN_TRACKS:
        return strap
    middle = (x1 + x2) / 2
    runs = [tracks[k:k + PIN_TRACKS] for k in range(len(tracks) - PIN_TRACKS + 1)]
    chosen = min(runs, key=lambda run: abs((run[0] + run[-1]) / 2 - middle))
    half = template.site_width / 2
    return (max(x1, snap(chosen[0] - half)), y1, min(x2, snap(chosen[-1] + half)), y2)


def _covered(recipe, devices, template, cell):
    """Columns under a PMOS finger laid over them"""
    return {k for name, first in recipe.over.items()
            for k in range(first, first + _span(devices, name, template, cell))}


def _span(devices, name, template, cell):
    """Slots a finger takes: one, or more for a long channel"""
    device = devices.get(name)
    if device is None:
        raise LayoutError(f"{cell}: the recipe names {name}, which the schematic lacks")
    standard = template.nmos_length if device.polarity == "n" else template.pmos_length
    if device.l <= standard + 1e-9:
        return 1
    clearance = (template.column_pitch - template.nmos_length) / 2
    return math.ceil((device.l + 2 * clearance) / template.column_pitch - 1e-9)


def _finger(devices, name, row, slot, left, span, template, cell):
    device = devices[name]
    wanted = "n" if row == "n" else "p"
    if device.polarity != wanted:
        where = {"n": "NMOS row", "p": "PMOS row", "i": "island"}[row]
        raise LayoutError(f"{cell}: {name} stands in the {where} but is not of that kind")
    return Finger(name, row, slot, snap(left), snap(left + span * template.column_pitch), device.w / device.ng,
                  device.l)


def _island_active():
    """Lowest and highest active in the island"""
    enclosure = RULES["NW.c1.digibnd"]
    return snap(ISLAND_BOTTOM + enclosure), snap(ISLAND_TOP - enclosure)


def _rows(template):
    """Active bottom and top of a finger of width w in each row"""
    return {
        "n": lambda w: (template.nmos_bottom, snap(template.nmos_bottom + w)),
        "p": lambda w: (snap(template.pmos_top - w), template.pmos_top),
        "i": lambda w: (_island_active()[0], snap(_island_active()[0] + w)),
    }


def _limits(template):
    """Least bottom and greatest top of active in each row"""
    return {
        "n": (template.nmos_bottom, template.nmos_top_limit),
        "p": (template.pmos_bottom_limit, template.pmos_top),
        "i": _island_active(),
    }


def _check_placed(schematic, recipe, fingers, template):
    placed = {}
    for finger in fingers:
        placed.setdefault(finger.name, []).append(finger)
    least = minimum_width(template)
    for name, device in schematic.devices.items():
        found = placed.get(name)
        if not found:
            raise LayoutError(f"{schematic.name}: the recipe does not place {name}")
        standard = template.nmos_length if device.polarity == "n" else template.pmos_length
        if device.l > standard + 1e-9 and device.ng != 1:
            raise LayoutError(f"{schematic.name}: {name} has a long channel and must have one finger")
        if device.l < standard - 1e-9:
            raise LayoutError(f"{schematic.name}: {name} has l={device.l}u; this template draws at least l={standard}u")
        slots = [f.slot for f in found]
        if len(found) != device.ng or slots != list(range(slots[0], slots[0] + device.ng)):
            raise LayoutError(f"{schematic.name}: {name} has ng={device.ng} and needs as many neighbouring columns")
        bottom, top = _limits(template)[found[0].row]
        if all(f.alone for f in found):
            top = snap(template.nwell_bottom - RULES["NW.d1.digibnd"])
        finger = device.w / device.ng
        if finger > top - bottom + 1e-6:
            raise LayoutError(f"{schematic.name}: {name} has {finger:g} um a finger; its row holds {top - bottom:g} um")
        if finger < least - 1e-6:
            raise LayoutError(f"{schematic.name}: {name} has {finger:g} um a finger; the least is {least:g} um")
        body = recipe.island_net if found[0].row == "i" else ("VSS" if device.polarity == "n" else "VDD")
        if device.bulk != body:
            raise LayoutError(f"{schematic.name}: {name} has its body on {device.bulk}; where it stands the well is {body}")


def _strips(fingers):
    """Runs of fingers in neighbouring slots, which share diffusion"""
    strips = []
    for finger in sorted(fingers, key=lambda f: f.left):
        if strips and abs(strips[-1][-1].right - finger.left) < 1e-9:
            strips[-1].append(finger)
        else:
            strips.append([finger])
    return strips


def _shared_gates(fingers, devices):
    """Slots whose NMOS and PMOS take one gate net, and so one poly"""
    by_slot = {}
    for finger in fingers:
        if finger.row in ("n", "p"):
            by_slot.setdefault(finger.slot, {})[finger.row] = finger
    return {slot for slot, pair in by_slot.items()
            if len(pair) == 2 and devices[pair["n"].name].gate == devices[pair["p"].name].gate}


def _gate(layout, finger, devices, shared, template):
    """Poly of one finger with its neck and pad; the pad's terminal, if it has one"""
    centre = (finger.left + finger.right) / 2
    bottom, top = _rows(template)[finger.row](finger.width)
    end = RULES["Gat.c"]
    length = finger.length
    layout.add("poly", centre - length / 2, bottom - end, centre + length / 2, top + end)
    neck = min(POLY_NECK, length)
    if finger.row == "p" and finger.slot in shared:
        # The NMOS finger below draws the pad; join the two gates
        layout.add("poly", centre - neck / 2, template.pad_y, centre + neck / 2, bottom - end)
        return []
    pad_y = {"n": template.pad_y, "p": PMOS_PAD_Y, "i": ISLAND_PAD_Y}[finger.row]
    if finger.alone:
        pad_y = PMOS_PAD_Y
    if finger.over:
        pad_y = snap(bottom - OVER_PAD_DROP)
    if finger.row == "n":
        layout.add("poly", centre - neck / 2, top + end, centre + neck / 2, pad_y + PAD_POLY / 2)
    else:
        # PMOS pads sit below their channel
        layout.add("poly", centre - neck / 2, pad_y - PAD_POLY / 2, centre + neck / 2, bottom - end)
    layout.add("poly", centre - PAD_POLY / 2, pad_y - PAD_POLY / 2, centre + PAD_POLY / 2, pad_y + PAD_POLY / 2)
    c = template.contact / 2
    layout.add("pc", centre - c, pad_y - c, centre + c, pad_y + c)
    box = (snap(centre - template.pad_width / 2), snap(pad_y - template.pad_height / 2),
           snap(centre + template.pad_width / 2), snap(pad_y + template.pad_height / 2))
    return [Terminal(devices[finger.name].gate, box)]


def _assign(order, nets, metal1, straps, width):
    """Tracks for every net in order, trying the shortest stubs first and going back on a dead end"""
    if not order:
        return []
    net = order[0]
    for y, stubs, strap in _tracks(net, nets[net], metal1, straps, width):
        rest = _assign(order[1:], nets, metal1 + [(net, box) for box in stubs], straps + [(net, strap)], width)
        if rest is not None:
            return [(y, stubs, strap)] + rest
    return None


def _via_x(terminal, width):
    """Where a terminal's via sits: on its stub, but far enough in that the strap's end
    keeps half of M2.b from the cell side"""
    centre = (terminal.box[0] + terminal.box[2]) / 2
    clear = METAL2_SPACE / 2 + VIA_REACH
    return snap(min(max(centre, clear), width - clear))


def _tracks(net, terminals, metal1, straps, width):
    """Each track that can take a net, with its stubs and strap, shortest stubs first"""
    xs = [_via_x(t, width) for t in terminals]
    strap_x = (snap(min(xs) - VIA_REACH), snap(max(xs) + VIA_REACH))
    if strap_x[1] - strap_x[0] < 0.75:
        middle = (strap_x[0] + strap_x[1]) / 2
        strap_x = (snap(middle - 0.375), snap(middle + 0.375))
    found = []
    for y in TRACKS:
        strap = (strap_x[0], snap(y - STRAP / 2), strap_x[1], snap(y + STRAP / 2))
        if any(other != net and _near(strap, box, METAL2_SPACE) for other, box in straps):
            continue
        stubs = []
        for terminal in terminals:
            x1, y1, x2, y2 = terminal.box
            stub = (x1, snap(min(y1, y - VIA_REACH)), x2, snap(max(y2, y + VIA_REACH)))
            if any(other != net and _near(stub, box, METAL1_SPACE) for other, box in metal1):
                break
            stubs.append(stub)
        else:
            found.append((sum(s[3] - s[1] for s in stubs), y, stubs, strap))
    return [choice[1:] for choice in sorted(found)]


def _near(a, b, space):
    """Whether two boxes overlap or stand closer than space"""
    return a[0] < b[2] + space - 1e-9 and b[0] < a[2] + space - 1e-9 and \
        a[1] < b[3] + space - 1e-9 and b[1] < a[3] + space - 1e-9


def _check_spacing(metal1, cell):
    for k, (net, box) in enumerate(metal1):
        for other, second in metal1[k + 1:]:
            if other != net and _near(box, second, METAL1_SPACE):
                raise LayoutError(f"{cell}: Metal1 of {net} and {other} stand closer than M1.b")


def _wells(layout, template, row_end, island_start, fingers, recipe):
    """The row's well, implant and thick-oxide bands, and the island below a VDD band"""
    width, height = layout.width, layout.height
    layout.hints["THKOX"] = [(0, 0, width, height)]
    layout.hints["PSD"] = [(0, template.psd_bottom, width, height)]
    if island_start is None:
        layout.add("nwell", 0, template.nwell_bottom, width, height)
        return
    enclosure = RULES["NW.c1.digibnd"]
    half = template.contact / 2 + template.activ_enclosure

    # The row's well stops short of the island, whose well keeps NW.b1 from it and
    # from the well kept along the right side; a band over the island would leave
    # generated nBuLay too narrow (NBL.a) where two drivers meet across a rail
    row_well = snap(row_end + half + enclosure)
    layout.add("nwell", 0, template.nwell_bottom, row_well, height)
    layout.add("nwell", snap(width - EDGE_WELL), template.nwell_bottom, width, height)
    island = [f for f in fingers if f.row == "i"]
    tie = island_start - template.column_pitch - template.tap_tie_width / 2 - RULES["NW.e1.digibnd"]
    left = snap(min(tie, island[0].left - half - enclosure))
    right = snap(max(f.right for f in island) + half + enclosure)
    if left - row_well < ISLAND_GAP - 1e-9 or width - EDGE_WELL - right < ISLAND_GAP - 1e-9 or \
            height - ISLAND_TOP < ISLAND_GAP - 1e-9 or 2 * ISLAND_BOTTOM < ISLAND_GAP - 1e-9:
        raise LayoutError(f"{layout.name}: the island stands closer than NW.b1 ({ISLAND_GAP} um) to a VDD well")
    layout.add("nwell", left, ISLAND_BOTTOM, right, ISLAND_TOP)
