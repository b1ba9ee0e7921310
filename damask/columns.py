"""Cells of paired columns"""

from .geometry import (RAILS, Label, Layout, LayoutError, check_width, cuts, minimum_width, orient, psd_band, rails, snap,
                       strip_limits)
from .template import GRID, RULES


def _check_devices(schematic, recipe, template):
    listed = {}
    for column, (nmos, pmos) in enumerate(recipe.columns):
        for name, polarity in ((nmos, "n"), (pmos, "p")):
            device = schematic.devices.get(name)
            if device is None:
                raise LayoutError(f"{schematic.name}: the recipe names {name}, which the schematic lacks")
            if device.polarity != polarity:
                raise LayoutError(f"{schematic.name}: {name} stands in the {'NMOS' if polarity == 'n' else 'PMOS'} row but is not of that kind")
            listed.setdefault(name, []).append(column)
        if schematic.devices[nmos].gate != schematic.devices[pmos].gate:
            raise LayoutError(f"{schematic.name}: column {column} pairs {nmos} and {pmos}, whose gates differ")
    for name, device in schematic.devices.items():
        columns = listed.get(name)
        if columns is None:
            raise LayoutError(f"{schematic.name}: the recipe does not place {name}")
        if len(columns) != device.ng or columns != list(range(columns[0], columns[0] + device.ng)):
            raise LayoutError(f"{schematic.name}: {name} has ng={device.ng} and needs as many neighbouring columns")
        length = template.nmos_length if device.polarity == "n" else template.pmos_length
        if abs(device.l - length) > 1e-6:
            raise LayoutError(f"{schematic.name}: {name} has l={device.l}u; this template draws l={length}u")
        finger = device.w / device.ng
        limit = (template.nmos_top_limit - template.nmos_bottom if device.polarity == "n"
                 else template.pmos_top - template.pmos_bottom_limit)
        if finger > limit + 1e-6:
            raise LayoutError(f"{schematic.name}: {name} has {finger:g} um a finger; the row holds {limit:g} um")
        if finger < minimum_width(template) - 1e-6:
            raise LayoutError(f"{schematic.name}: {name} has {finger:g} um a finger; the least is {minimum_width(template):g} um")
        if abs(finger / GRID - round(finger / GRID)) > 1e-6:
            raise LayoutError(f"{schematic.name}: {name} finger width {finger:g} um is off the {GRID} um grid")
    for rail in RAILS:
        if rail not in schematic.ports:
            raise LayoutError(f"{schematic.name}: port {rail} is missing")


def _frame(layout, template):
    rails(layout, template)
    layout.add("nwell", 0, template.nwell_bottom, layout.width, layout.height)
    layout.hints["THKOX"] = [(0, 0, layout.width, layout.height)]


def build_logic(schematic, recipe, template):
    _check_devices(schematic, recipe, template)
    columns = len(recipe.columns)
    width = template.cell_width(columns)
    check_width(schematic.name, width, template)
    layout = Layout(schematic.name, width, template.height, list(schematic.ports))
    _frame(layout, template)
    layout.hints["PSD"] = [(0, template.psd_bottom, width, template.height)]
    devices = schematic.devices
    half = template.contact / 2 + template.activ_enclosure
    strip_low, strip_high = strip_limits(template)
    wire = template.wire_width / 2

    # place diffusion rows
    contacts = {}
    uses = {}
    rows = {"n": [c[0] for c in recipe.columns], "p": [c[1] for c in recipe.columns]}
    spans = {}
    for row, names in rows.items():
        sides = orient(names, devices)
        nets = [sides[0][0]] + [s[1] for s in sides]
        layer = "hvndiff" if row == "n" else "hvpdiff"
        for index, name in enumerate(names):
            finger = devices[name].w / devices[name].ng
            if row == "n":
                bottom, top = template.nmos_bottom, template.nmos_bottom + finger
            else:
                bottom, top = template.pmos_top - finger, template.pmos_top
            layout.add(layer, template.column_x(index) - half, bottom, template.column_x(index + 1) + half, top)
            spans.setdefault((row, index), []).append((bottom, top))
            spans.setdefault((row, index + 1), []).append((bottom, top))
        for column, net in enumerate(nets):
            uses.setdefault(net, []).append((row, column))
            contacts[(row, column)] = net

    # decide which diffusion columns get contacts
    gate_nets = {devices[n].gate for n, _ in recipe.columns}
    contacted = {}
    for (row, column), net in contacts.items():
        shared_inside = len(uses[net]) == 1 and 0 < column < columns and net not in schematic.ports and net not in gate_nets
        if shared_inside:
            continue
        bottom = max(b for b, _ in spans[(row, column)])
        top = min(t for _, t in spans[(row, column)])
        low = max(bottom + template.activ_enclosure, strip_low)
        high = min(top - template.activ_enclosure, strip_high)
        bottoms = cuts(low, high, template)
        if not bottoms:
            raise LayoutError(f"{schematic.name}: no contact fits on net {net} in column {column}")
        x = template.column_x(column)
        ctype = "hvndc" if row == "n" else "hvpdc"
        for y in bottoms:
            layout.add(ctype, x - template.contact / 2, y, x + template.contact / 2, y + template.contact)
        contacted[(row, column)] = (bottoms[0] - RULES["M1.c1"], bottoms[-1] + template.contact + RULES["M1.c1"])

    # draw gates
    pads = {}
    endcap = RULES["Gat.c"]
    for index, (nmos, pmos) in enumerate(recipe.columns):
        x = template.gate_x(index)
        n_top = template.nmos_bottom + devices[nmos].w / devices[nmos].ng
        p_bottom = template.pmos_top - devices[pmos].w / devices[pmos].ng
        ln, lp = template.nmos_length, template.pmos_length
        layout.add("poly", x - ln / 2, template.nmos_bottom - endcap, x + ln / 2, n_top + endcap)
        narrow = min(ln, lp)
        layout.add("poly", x - narrow / 2, n_top + endcap, x + narrow / 2, p_bottom - endcap)
        layout.add("poly", x - lp / 2, p_bottom - endcap, x + lp / 2, template.pmos_top + endcap)
        pads.setdefault(devices[nmos].gate, []).append(index)

    # connect each gate net once, with a pad on its first column
    for net, indices in pads.items():
        if indices != list(range(indices[0], indices[-1] + 1)):
            raise LayoutError(f"{schematic.name}: gate net {net} is split by another gate; the recipe needs its columns together")
        first, last = template.gate_x(indices[0]), template.gate_x(indices[-1])
        poly_pad = template.contact / 2 + RULES["Cnt.d"]
        if last > first:
            layout.add("poly", first, template.pad_y - poly_pad, last, template.pad_y + poly_pad)
        c = template.contact / 2
        layout.add("pc", first - c, template.pad_y - c, first + c, template.pad_y + c)
        box = layout.add("metal1", first - template.pad_width / 2, template.pad_y - template.pad_height / 2,
                         first + template.pad_width / 2, template.pad_y + template.pad_height / 2)
        pads[net] = (first, box)

    # wire rails and signal nets in Metal1
    jogged = None
    for net in sorted(set(contacts.values()) | set(pads)):
        places = sorted(((row, column) for (row, column), n in contacts.items() if n == net and (row, column) in contacted))
        if net in RAILS:
            _wire_rail(layout, net, places, contacted, template, schematic.name)
            continue
        columns_used = sorted({column for _, column in places})
        pad = pads.get(net)
        rows_used = {row for row, _ in places}
        boxes = []
        if pad is None and len(columns_used) == 1 and rows_used == {"n", "p"}:
            x = template.column_x(columns_used[0])
            low = contacted[("n", columns_used[0])][0]
            high = contacted[("p", columns_used[0])][1]
            boxes.append(layout.add("metal1", x - wire, low, x + wire, high))
        elif pad is None and len(places) == 1:
            row, column = places[0]
            x = template.column_x(column)
            low, high = contacted[places[0]]
            boxes.append(layout.add("metal1", x - wire, low, x + wire, high))
        elif places:
            if jogged is not None:
                raise LayoutError(f"{schematic.name}: nets {jogged} and {net} both need the jog track")
            jogged = net
            xs = [template.column_x(c) for c in columns_used] + ([pad[0]] if pad else [])
            jog_low, jog_high = template.jog_y - wire, template.jog_y + wire
            if len(xs) > 1:
                boxes.append(layout.add("metal1", min(xs) - wire, jog_low, max(xs) + wire, jog_high))
            for row, column in places:
                x = template.column_x(column)
                low, high = contacted[(row, column)]
                if row == "n":
                    boxes.append(layout.add("metal1", x - wire, low, x + wire, jog_high))
                else:
                    boxes.append(layout.add("metal1", x - wire, jog_low, x + wire, high))
            if pad and len(xs) > 1:
                boxes.append(layout.add("metal1", pad[0] - wire, pad[1][1], pad[0] + wire, jog_high))
        if pad:
            boxes.append(pad[1])
        if net in schematic.ports:
            layout.pins[net] = boxes
            x1, y1, x2, y2 = pad[1] if pad else boxes[0]
            # keep a pad's label off its poly contact, where Magic would move it
            y = (y2 + template.pad_y + template.contact / 2) / 2 if pad else (y1 + y2) / 2
            x, y = snap((x1 + x2) / 2), snap(y)
            layout.labels.append(Label(net, "metal1", (x, y, x, y)))

    missing = [p for p in schematic.ports if p not in layout.pins]
    if missing:
        raise LayoutError(f"{schematic.name}: ports {missing} touch no device")
    check_pin_access(layout, template)
    return layout


def _wire_rail(layout, net, places, contacted, template, name):
    wire = template.wire_width / 2
    for row, column in places:
        if (net == "VSS") != (row == "n"):
            raise LayoutError(f"{name}: {net} reaches the {'NMOS' if row == 'n' else 'PMOS'} row, away from its rail")
        x = template.column_x(column)
        low, high = contacted[(row, column)]
        if net == "VSS":
            layout.add("metal1", x - wire, 0, x + wire, high)
        else:
            layout.add("metal1", x - wire, low, x + wire, template.height)


def build_tap(schematic, recipe, template):
    if schematic.devices:
        raise LayoutError(f"{schematic.name}: a tap holds no devices")
    if sorted(schematic.ports) != sorted(RAILS):
        raise LayoutError(f"{schematic.name}: a tap has the ports VDD and VSS alone")
    width = template.tap_width
    layout = Layout(schematic.name, width, template.height, list(schematic.ports), lef_class="CORE WELLTAP")
    _frame(layout, template)
    tie = template.tap_tie_width / 2
    centre = width / 2
    x1, x2 = centre - tie, centre + tie
    strip_low, strip_high = strip_limits(template)
    wire = template.wire_width / 2
    c = template.contact / 2

    # substrate tie under VSS
    bottom, top = template.nmos_bottom, template.nmos_bottom + template.tap_substrate_tie
    layout.add("hvpsd", x1, bottom, x2, top)
    bottoms = cuts(max(bottom + template.activ_enclosure, strip_low), top - template.activ_enclosure, template)
    if not bottoms:
        raise LayoutError(f"{schematic.name}: no contact fits on the substrate tie")
    for y in bottoms:
        layout.add("hvpsc", centre - c, y, centre + c, y + template.contact)
    layout.add("metal1", centre - wire, 0, centre + wire, bottoms[-1] + template.contact + RULES["M1.c1"])

    # well tie under VDD
    n_bottom, n_top = template.pmos_top - template.tap_well_tie, template.pmos_top
    layout.add("hvnsd", x1, n_bottom, x2, n_top)
    bottoms = cuts(n_bottom + template.activ_enclosure, min(n_top - template.activ_enclosure, strip_high), template)
    if not bottoms:
        raise LayoutError(f"{schematic.name}: no contact fits on the well tie")
    for y in bottoms:
        layout.add("hvnsc", centre - c, y, centre + c, y + template.contact)
    layout.add("metal1", centre - wire, bottoms[0] - RULES["M1.c1"], centre + wire, template.height)

    # pSD over the substrate tie, and the row band with a hole over the well tie
    margin = template.tap_psd_margin
    gap = RULES["pSD.d1"]
    hole = (snap(x1 - gap), snap(n_bottom - gap), snap(x2 + gap), snap(n_top + gap))
    layout.hints["PSD"] = [(snap(x1 - margin), snap(bottom - margin), snap(x2 + margin), snap(top + margin)),
                           *psd_band(layout, template, hole)]
    return layout


def build_fill(schematic, recipe, template):
    if schematic.devices:
        raise LayoutError(f"{schematic.name}: a fill holds no devices")
    if sorted(schematic.ports) != sorted(RAILS):
        raise LayoutError(f"{schematic.name}: a fill has the ports VDD and VSS alone")
    width = snap(recipe.sites * template.site_width)
    check_width(schematic.name, width, template)
    layout = Layout(schematic.name, width, template.height, list(schematic.ports), lef_class="CORE SPACER")
    _frame(layout, template)
    layout.hints["PSD"] = [(0, template.psd_bottom, width, template.height)]
    return layout


def check_pin_access(layout, template):
    """Refuse a cell whose signal pins hold no Via1 on a Metal2 track"""
    tracks = template.metal2_tracks(layout.width)
    side = RULES["V1.a"] / 2 + RULES["V1.c"]
    end = RULES["V1.a"] / 2 + RULES["V1.c1"]
    for pin, boxes in layout.pins.items():
        if pin in RAILS:
            continue
        reachable = False
        for x1, y1, x2, y2 in boxes:
            for x in tracks:
                # either pair of opposite sides may take the end enclosure
                for across, along in ((side, end), (end, side)):
                    if x - across >= x1 - 1e-9 and x + across <= x2 + 1e-9 and y2 - y1 >= 2 * along - 1e-9:
                        reachable = True
        if not reachable:
            raise LayoutError(f"{layout.name}: pin {pin} misses every Metal2 track ({', '.join(f'{t:g}' for t in tracks)})")
