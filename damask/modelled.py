"""Modelled flip-flop loads on a routed clock network"""

import argparse
import re
import sys
from pathlib import Path

from damask import netlist, network, spef
from damask.network import FLIP_FLOP, NetworkError
from damask.spef import SpefError

CLOCK_PINS = ("CKN", "CKNB", "CKP", "CKPB")
RAILS = ("VDD", "VSS")
MODEL = f"{FLIP_FLOP}_clock_load"
JUNCTIONS = ("ad", "as", "pd", "ps")


def clock_load(path):
    """The extracted flip-flop's clocked devices and every capacitance on its clock pins, as subcircuit lines

    A clocked device's inner node, where the real cell joins it to a data
    device, is tied to the device's rail: a node left to the device alone
    stopped the routed run with "timestep too small". Every other node of the
    cell is held at VSS, so a clock pin's coupling to it counts as
    capacitance to ground, and a resistor with an end on such a node goes.
    Devices that the ties put in parallel become the fingers of one device,
    since the kit's PSP model ignores m, and the capacitors between each pair
    of nodes one capacitor. The ties leave no bias on a device's junctions,
    so their areas and perimeters go.
    """
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no extracted netlist of {FLIP_FLOP}; run make extract")
    ports, devices, capacitors, resistors = None, [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}, line {number}"
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if ports is not None or len(words) < 3 or words[1] != FLIP_FLOP:
                raise NetworkError(f"{where}: expected one .subckt {FLIP_FLOP}")
            ports = words[2:]
        elif words[0].lower() == ".ends":
            continue
        elif words[0][0] in "Xx" and len(words) >= 6:
            devices.append(words)
        elif words[0][0] in "Cc" and len(words) == 4:
            capacitors.append(words)
        elif words[0][0] in "Rr" and len(words) == 4:
            resistors.append(words)
        else:
            raise NetworkError(f"{where}: cannot read {line.strip()!r}")
    if ports is None or any(pin not in ports for pin in (*CLOCK_PINS, *RAILS)):
        raise NetworkError(f"{path}: {FLIP_FLOP} has no port list with {', '.join(CLOCK_PINS + RAILS)}")

    # Keep the clocked devices with their inner nodes
    kept = [words for words in devices if words[2] in CLOCK_PINS]
    for pin in CLOCK_PINS:
        if not any(words[2] == pin for words in kept):
            raise NetworkError(f"{path}: no device takes {pin} on its gate")
    for words in kept:
        if words[1] not in RAILS and words[3] not in RAILS:
            raise NetworkError(f"{path}: clocked device {words[0]} has neither end on a rail")
    rail = {}
    for words in kept:
        end, inner = (words[1], words[3]) if words[1] in RAILS else (words[3], words[1])
        if rail.setdefault(inner, end) != end:
            raise NetworkError(f"{path}: inner node {inner} sits between clocked devices on both rails")
    nodes = {*CLOCK_PINS, *RAILS}

    def node(name):
        return name if name in nodes else rail.get(name, "VSS")

    # Join the devices that the ties put in parallel, as fingers of one device
    joined = {}
    for words in kept:
        sizes = tuple(word for word in words[6:] if word.split("=")[0] not in JUNCTIONS)
        if any(word.split("=")[0] in ("m", "ng") for word in sizes):
            raise NetworkError(f"{path}: clocked device {words[0]} already has fingers or a multiplier")
        key = (node(words[1]), words[2], node(words[3]), words[4], words[5], sizes)
        joined.setdefault(key, []).append(words)
    lines = [f".subckt {MODEL} {' '.join(CLOCK_PINS + RAILS)}"]
    for (drain, gate, source, bulk, model, sizes), group in joined.items():
        width = [word for word in sizes if word.startswith("w=")]
        found = re.fullmatch(r"w=([0-9.]+)u", width[0]) if len(width) == 1 else None
        if not found:
            raise NetworkError(f"{path}: clocked device {group[0][0]} has no width in um")
        rest = [word for word in sizes if not word.startswith("w=")]
        total = float(found[1]) * len(group)
        lines.append(" ".join((group[0][0], drain, gate, source, bulk, model, f"w={total:.6g}u", *rest,
                               f"ng={len(group)}")))

    # Sum the capacitance on each clock pin by the node at its other end
    summed = {}
    for name, a, b, value in capacitors:
        if a in CLOCK_PINS or b in CLOCK_PINS:
            ends = tuple(sorted((node(a), node(b))))
            try:
                farad = float(value)
            except ValueError:
                raise NetworkError(f"{path}: capacitor {name} has no value in farad: {value}") from None
            summed.setdefault(ends, [name, 0.0])[1] += farad
    lines += [f"{name} {a} {b} {farad:.6g}" for (a, b), (name, farad) in summed.items()]
    lines += [" ".join(words) for words in resistors if words[1] in nodes and words[2] in nodes]
    return lines + [f".ends {MODEL}"]


def chains(instances, flip_flop_ports):
    """The flip-flops that begin or end a chain, and those between"""
    flops = [(name, dict(zip(flip_flop_ports, nodes))) for name, nodes, cell in instances if cell == FLIP_FLOP]
    inputs = {pins["D"] for _, pins in flops}
    outputs = {pins["Q"] for _, pins in flops}
    ends = {name for name, pins in flops if pins["D"] not in outputs or pins["Q"] not in inputs}
    return ends, {name for name, _ in flops} - ends


def build(parasitics, cells_folder="cells"):
    """The network with every flip-flop but the ends of each chain as clocked devices alone

    A net that only modelled flip-flops touched leaves the network, and its
    coupling goes to ground at the clock net's end. A net from a modelled
    flip-flop to a real one becomes a port, which the bench drives.
    """
    ports, resistors, grounded, coupled, instances = network.build(parasitics, cells_folder)
    flip_flop_ports = netlist.read(Path(cells_folder) / f"{FLIP_FLOP}.spice").ports
    real, modelled = chains(instances, flip_flop_ports)
    if not modelled:
        raise NetworkError(f"{parasitics.design}: no chain of flip-flops has a stage between its ends")

    # Replace each modelled flip-flop
    kept, touched_by_kept, left = [], set(ports), set()
    for name, nodes, cell in instances:
        pins = dict(zip(flip_flop_ports, nodes)) if cell == FLIP_FLOP else {}
        if name in modelled:
            kept.append((name, [pins[pin] for pin in (*CLOCK_PINS, *RAILS)], MODEL))
            touched_by_kept.update(pins[pin] for pin in CLOCK_PINS)
            left.update((pins["D"], pins["Q"]))
        else:
            kept.append((name, nodes, cell))
            touched_by_kept.update(nodes)
    gone = left - touched_by_kept
    driven = {node for name, nodes, cell in instances if name in real
              for pin, node in zip(flip_flop_ports, nodes) if pin == "D" and node in left}
    new_ports = sorted(driven - set(ports))

    # Ground the coupling to nets that left
    moved, still = [], []
    for a, b, value in coupled:
        if a in gone and b in gone:
            continue
        if a in gone or b in gone:
            moved.append((b if a in gone else a, value))
        else:
            still.append((a, b, value))
    grounded = [(node, value) for node, value in grounded if node not in gone] + moved
    return ports + new_ports, resistors, grounded, still, kept, sorted(real)


def write(parasitics, extracted, path, cells_folder="cells"):
    """The model subcircuit and the network NAME_clocknet_modelled"""
    model = clock_load(extracted)
    ports, resistors, grounded, coupled, instances, real = build(parasitics, cells_folder)
    name = f"{parasitics.design}_clocknet_modelled"
    lines = [f"* Clock network of {parasitics.design} with modelled flip-flops, generated by damask.modelled",
             "* from the block's SPEF and the extracted flip-flop. Written by make block and never committed.",
             f"* Real flip-flops: {' '.join(real)}. Ports, in order:",
             f"* {' '.join(ports)}"]
    lines += model + [""]
    lines += network.subcircuit(name, ports, resistors, grounded, coupled, instances)
    Path(path).write_text("\n".join(lines + [""]))
    return name, ports, real


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed block's clock network with modelled flip-flops")
    parser.add_argument("--spef", type=Path, required=True)
    parser.add_argument("--extracted", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--cells", type=Path, default=Path("cells"))
    args = parser.parse_args(argv)
    try:
        parasitics = spef.read(args.spef)
        name, ports, real = write(parasitics, args.extracted, args.out, args.cells)
    except (SpefError, NetworkError, netlist.NetlistError) as error:
        print(f"modelled: {error}", file=sys.stderr)
        return 1
    print(f"modelled: wrote {name} to {args.out}, real flip-flops {' '.join(real)}, ports {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
