"""Cell geometry"""

import itertools
import math
from dataclasses import dataclass, field

from .template import GRID, RULES, TemplateError

RAILS = ("VSS", "VDD")


class LayoutError(ValueError):
    pass


@dataclass
class Label:
    text: str
    layer: str
    box: tuple


@dataclass
class Layout:
    name: str
    width: float
    height: float
    ports: list
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    lef_class: str = "CORE"
    # LEF pins are the label areas, and the rest of each net is obstruction
    pins_are_labels: bool = False

    def add(self, layer, x1, y1, x2, y2):
        box = tuple(snap(v) for v in (x1, y1, x2, y2))
        if box[0] >= box[2] or box[1] >= box[3]:
            raise LayoutError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append((layer, *box))
        return box


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def check_width(name, width, template):
    """Refuse a cell off the site grid or wider than the room between two taps"""
    try:
        template.check_width(width)
    except TemplateError as error:
        raise LayoutError(f"{name}: {error}") from None


def cuts(low, high, template):
    """Contact cut bottoms in a span, centred"""
    pitch = template.contact + template.contact_space
    count = math.floor((high - low + template.contact_space) / pitch + 1e-9)
    if count < 1:
        return []
    used = count * pitch - template.contact_space
    start = snap(low + (high - low - used) / 2)
    return [snap(start + k * pitch) for k in range(count)]


def orient(row, devices):
    """Left and right diffusion nets of each finger, so that neighbours share a net"""
    fingers = [devices[name] for name in row]
    for choice in itertools.product((0, 1), repeat=len(fingers)):
        sides = []
        for device, flip in zip(fingers, choice):
            sides.append((device.drain, device.source) if flip else (device.source, device.drain))
        if all(sides[i][1] == sides[i + 1][0] for i in range(len(sides) - 1)):
            return sides
    raise LayoutError(f"devices {', '.join(row)} share no diffusion in this order; the recipe needs another order")


def strip_limits(template):
    """Lowest and highest contact edge that keeps strip ends clear of the rails (M1.e)"""
    clear = template.rail_width / 2 + RULES["M1.e"] + RULES["M1.c1"]
    return clear, template.height - clear


def minimum_width(template):
    """Least finger width that still holds a contact, on the worse of the two rows"""
    low, high = strip_limits(template)
    nmos = max(low, template.nmos_bottom + template.activ_enclosure) + template.contact + template.activ_enclosure - template.nmos_bottom
    pmos = template.pmos_top - (min(high, template.pmos_top - template.activ_enclosure) - template.contact - template.activ_enclosure)
    return snap(max(nmos, pmos))


def psd_band(layout, template, hole):
    """The row's pSD band, from the pSD bottom edge to the top edge, with a hole around a well tie"""
    return [
        (0, template.psd_bottom, hole[0], layout.height),
        (hole[2], template.psd_bottom, layout.width, layout.height),
        (hole[0], template.psd_bottom, hole[2], hole[1]),
        (hole[0], hole[3], hole[2], layout.height),
    ]


def rails(layout, template):
    """VSS and VDD rails on the bottom and top edges, with their labels and pins"""
    width, height = layout.width, layout.height
    half = template.rail_width / 2
    layout.add("metal1", 0, -half, width, half)
    layout.add("metal1", 0, height - half, width, height + half)
    layout.pins["VSS"] = [(0, -half, width, half)]
    layout.pins["VDD"] = [(0, height - half, width, height + half)]
    for rail in RAILS:
        layout.labels.append(Label(rail, "metal1", layout.pins[rail][0]))
