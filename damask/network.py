"""Clock network of a routed block for the benches"""

import argparse
import re
import sys
from pathlib import Path

from damask import netlist, spef
from damask.spef import SpefError

DRIVER = "damask_hsdrv_1"
LATCH = "damask_c2latch_1"
FLIP_FLOP = "damask_c2dff_1"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# The full-swing register's clock buffer: library inverters on their own supply
INVERTER = re.compile(r"damask_inv_\d+")
CLOCK_PINS = ("CKN", "CKNB", "CKP", "CKPB")
BUFFER_SUPPLIES = {"VDD": "vdd_buffer", "VSS": "vss"}

# The line that each clock pin of a latch takes when the latch is open while
# CLK = 1 (straight), and when it is open while CLK = 0 (crossed)
STRAIGHT = {"CKN": "CKN", "CKNB": "CKNB", "CKP": "CKP", "CKPB": "CKPB"}
CROSSED = {"CKN": "CKNB", "CKNB": "CKN", "CKP": "CKPB", "CKPB": "CKP"}


class NetworkError(ValueError):
    pass


def _spice_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def _driver(parasitics):
    found = [instance for instance, cell in parasitics.cells.items() if cell == DRIVER]
    if len(found) != 1:
        raise NetworkError(f"{parasitics.design} has {len(found)} instances of {DRIVER}, one expected")
    return found[0]


def _ports(cell, cells_folder, cache):
    if cell not in cache:
        path = Path(cells_folder) / f"{cell}.spice"
        if not path.is_file():
            raise NetworkError(f"{path}: no schematic of {cell}")
        cache[cell] = netlist.read(path).ports
    return cache[cell]


def _clock_nets(parasitics, driver, driver_pins):
    """The net of every pin, and the driver's pin on each clock net"""
    pin_net = {pin: net.name for net in parasitics.nets.values() for pin in net.pins}
    clock_nets = {}
    for pin in driver_pins:
        if f"{driver}:{pin}" not in pin_net:
            raise NetworkError(f"{parasitics.design}: the driver's pin {pin} is on no net")
        clock_nets[pin_net[f"{driver}:{pin}"]] = pin
    return pin_net, clock_nets


def build(parasitics, cells_folder="cells"):
    """The driver's nets as RC with their coupling, and every other cell on them"""
    driver = _driver(parasitics)
    schematics = {}
    driver_pins = [pin for pin in _ports(DRIVER, cells_folder, schematics) if pin not in SUPPLIES]
    pin_net, clock_nets = _clock_nets(parasitics, driver, driver_pins)

    # Take every other instance on the driver's nets as a load
    loads = sorted({pin.rsplit(":", 1)[0] for net in clock_nets for pin in parasitics.nets[net].pins} - {driver})
    load_nets = {pin_net[pin] for pin in pin_net if pin.rsplit(":", 1)[0] in loads} - set(clock_nets)
    boundary = sorted(net for net in load_nets
                      if parasitics.nets[net].ports
                      or any(pin.rsplit(":", 1)[0] not in loads for pin in parasitics.nets[net].pins))

    # Name every node of the network
    names = {}
    for net, pin in clock_nets.items():
        for node in parasitics.nets[net].pins:
            instance, port = node.rsplit(":", 1)
            names[node] = _spice_name(pin if instance == driver else f"{instance}_{port}")
        for node in parasitics.nets[net].ports:
            names[node] = _spice_name(f"port_{node}")
    for net in load_nets:
        for node in (*parasitics.nets[net].pins, *parasitics.nets[net].ports):
            names[node] = _spice_name(net)

    node_name = _namer(parasitics, pin_net, names, clock_nets, load_nets, "the clock network")
    resistors, grounded, coupled = _elements(parasitics, clock_nets, node_name)

    instances = []
    for instance in loads:
        cell = parasitics.cells.get(instance)
        if cell is None:
            raise NetworkError(f"{parasitics.design}: no cell is named for {instance}")
        nodes = []
        for port in _ports(cell, cells_folder, schematics):
            node = f"{instance}:{port}"
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif node in names:
                nodes.append(names[node])
            else:
                raise NetworkError(f"{parasitics.design}: pin {port} of {instance} is on no net")
        instances.append((_spice_name(instance), nodes, cell))

    ports = [_spice_name(pin) for pin in driver_pins]
    ports += sorted(names[node] for net in clock_nets for node in parasitics.nets[net].ports)
    ports += ["vdd", "vss"] + [_spice_name(net) for net in boundary]
    return ports, resistors, grounded, coupled, instances


def _namer(parasitics, pin_net, names, inside_nets, single_nets, network):
    """A function that gives a node its name in the network, or None for a node of a net outside it

    A node of a net inside the network keeps the name that names gives it or
    takes one of its own, and every node of a single net takes the net's name.
    """
    def node_name(node, inside=True):
        owner = node.rsplit(":", 1)[0] if ":" in node else node
        if node not in names and owner in inside_nets:
            names[node] = _spice_name(node.replace(":", "_"))
        if node in names:
            return names[node]
        if owner in single_nets:
            return _spice_name(owner)
        if node not in pin_net and owner not in parasitics.nets:
            raise NetworkError(f"{parasitics.design}: node {node} is on no net")
        if inside:
            raise NetworkError(f"{parasitics.design}: node {node} lies outside {network}")
        return None

    return node_name


def _elements(parasitics, nets, node_name):
    """The resistors, grounded and coupling capacitors of the nets, on the names node_name gives"""
    resistors, grounded, coupled = [], [], {}
    for net in nets:
        spef_net = parasitics.nets[net]
        for a, b, value in spef_net.resistors:
            resistors.append((node_name(a), node_name(b), value))
        for node, value in spef_net.ground.items():
            if value > 0:
                grounded.append((node_name(node), value))
        for a, b, value in spef_net.coupling:
            if value <= 0:
                continue
            ends = (node_name(a, inside=False), node_name(b, inside=False))
            if ends == (None, None):
                raise NetworkError(f"{parasitics.design}: the coupling between {a} and {b} in net {net} "
                                   "touches no node of the network")
            if None in ends:
                # Coupling to a net outside the network goes to ground
                grounded.append((ends[0] or ends[1], value))
                continue
            key = frozenset((a, b))
            if key in coupled and abs(coupled[key][2] - value) > 1e-6 * value:
                raise NetworkError(f"{parasitics.design}: the coupling between {a} and {b} is "
                                   f"{coupled[key][2]:.6g} F and {value:.6g} F")
            coupled[key] = (*ends, value)
    return resistors, grounded, list(coupled.values())


def pairs(parasitics, cells_folder="cells"):
    """Latch pairs that form a flip-flop, as (master, slave)

    The master takes the clock lines crossed, the slave takes them straight,
    and the master's Q drives the slave's D and nothing else.
    """
    driver = _driver(parasitics)
    driver_pins = [pin for pin in _ports(DRIVER, cells_folder, {}) if pin not in SUPPLIES]
    pin_net, clock_nets = _clock_nets(parasitics, driver, driver_pins)
    latches = sorted(instance for instance, cell in parasitics.cells.items() if cell == LATCH)

    def takes(instance, lines):
        return all(clock_nets.get(pin_net.get(f"{instance}:{pin}")) == line for pin, line in lines.items())

    found = []
    for master in (latch for latch in latches if takes(latch, CROSSED)):
        middle = pin_net.get(f"{master}:Q")
        if middle is None or parasitics.nets[middle].ports:
            continue
        others = sorted(set(parasitics.nets[middle].pins) - {f"{master}:Q"})
        if len(others) != 1 or not others[0].endswith(":D"):
            continue
        slave = others[0].rsplit(":", 1)[0]
        if slave in latches and takes(slave, STRAIGHT):
            found.append((master, slave))
    return found


def with_flip_flops(parasitics, found, instances, coupled, cells_folder="cells"):
    """The instances with each latch pair as one flip-flop, the coupling that moves to ground, and the rest

    A flip-flop takes the master's D and the slave's clock pins and Q. The
    net between master and slave leaves the network, so its coupling goes to
    ground at the clock net's end, as for any net outside the network.
    """
    schematics = {}
    latch_ports = _ports(LATCH, cells_folder, schematics)
    flip_flop_ports = _ports(FLIP_FLOP, cells_folder, schematics)
    by_name = {instance: nodes for instance, nodes, _ in instances}
    replaced, flip_flops, middles = set(), [], set()
    for master, slave in found:
        master_nodes = dict(zip(latch_ports, by_name[_spice_name(master)]))
        slave_nodes = dict(zip(latch_ports, by_name[_spice_name(slave)]))
        nodes = [master_nodes["D"] if port == "D" else slave_nodes[port] for port in flip_flop_ports]
        flip_flops.append((_spice_name(f"{master}_{slave}"), nodes, FLIP_FLOP))
        replaced |= {_spice_name(master), _spice_name(slave)}
        middles.add(master_nodes["Q"])
    kept = [instance for instance in instances if instance[0] not in replaced]

    grounded, still_coupled = [], []
    for a, b, value in coupled:
        if a in middles or b in middles:
            grounded.append((b if a in middles else a, value))
        else:
            still_coupled.append((a, b, value))
    return flip_flops + kept, grounded, still_coupled


def subcircuit(name, ports, resistors, grounded, coupled, instances):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [f"r{number} {a} {b} {value:.6g}" for number, (a, b, value) in enumerate(resistors, 1)]
    lines += [f"cg{number} {node} vss {value:.6g}" for number, (node, value) in enumerate(grounded, 1)]
    lines += [f"cc{number} {a} {b} {value:.6g}" for number, (a, b, value) in enumerate(coupled, 1)]
    lines += [f"x{instance} {' '.join(nodes)} {cell}" for instance, nodes, cell in instances]
    return lines + [f".ends {name}"]


def _buffer(parasitics, pin_net):
    """The inverters of the full-swing buffer by the net each drives, and the nets that feed it

    The buffer's lines are the nets of flip-flop clock pins that no half-swing
    driver is on. Each line is followed back through the inverter that drives
    it to a net that leaves the block at a port.
    """
    design = parasitics.design
    halfswing = {pin_net[pin] for pin in pin_net if parasitics.cells.get(pin.rsplit(":", 1)[0]) == DRIVER}
    flip_flops = sorted(instance for instance, cell in parasitics.cells.items() if cell == FLIP_FLOP)
    lines = set()
    for instance in flip_flops:
        for pin in CLOCK_PINS:
            if f"{instance}:{pin}" not in pin_net:
                raise NetworkError(f"{design}: pin {pin} of {instance} is on no net")
            if pin_net[f"{instance}:{pin}"] not in halfswing:
                lines.add(pin_net[f"{instance}:{pin}"])

    driven, inputs, todo = {}, set(), sorted(lines)
    while todo:
        net = todo.pop(0)
        if net in driven or net in inputs:
            continue
        drivers = [pin for pin, direction in parasitics.nets[net].pins.items() if direction == "O"]
        if not drivers and parasitics.nets[net].ports:
            inputs.add(net)
            continue
        if len(drivers) != 1:
            raise NetworkError(f"{design}: net {net} of the full-swing clock has {len(drivers)} drivers, one expected")
        instance = drivers[0].rsplit(":", 1)[0]
        cell = parasitics.cells.get(instance)
        if not INVERTER.fullmatch(cell or ""):
            raise NetworkError(f"{design}: net {net} of the full-swing clock is driven by {instance}, "
                               f"a {cell}, not a library inverter")
        if f"{instance}:A" not in pin_net:
            raise NetworkError(f"{design}: pin A of {instance} is on no net")
        driven[net] = instance
        todo.append(pin_net[f"{instance}:A"])
    return driven, sorted(inputs)


def full_swing(parasitics, cells_folder="cells"):
    """The full-swing clock buffer's nets as RC with their coupling, its inverters, and the cells they drive

    None where no inverter drives a flip-flop's clock net beyond the half-swing
    drivers. Returns the ports, the elements, and a zero-volt source from each
    inverter's output to its net, as (name, inverter node, net node).
    """
    pin_net = {pin: net.name for net in parasitics.nets.values() for pin in net.pins}
    driven, inputs = _buffer(parasitics, pin_net)
    if not driven:
        return None
    design = parasitics.design
    buffer = set(driven.values())

    # Take every other instance on the buffer's nets as a load
    loads = sorted({pin.rsplit(":", 1)[0] for net in driven for pin in parasitics.nets[net].pins} - buffer)
    load_nets = {pin_net[pin] for pin in pin_net if pin.rsplit(":", 1)[0] in loads} - set(driven)
    single = load_nets | set(inputs)
    boundary = sorted(net for net in load_nets - set(inputs)
                      if parasitics.nets[net].ports
                      or any(pin.rsplit(":", 1)[0] not in loads for pin in parasitics.nets[net].pins))

    # Name every node: a net's node at its inverter takes the net's name
    names = {}
    for net, inverter in driven.items():
        for node in parasitics.nets[net].pins:
            names[node] = _spice_name(net if node == f"{inverter}:Y" else node.replace(":", "_"))
        for node in parasitics.nets[net].ports:
            names[node] = _spice_name(f"port_{node}")
    for net in single:
        for node in (*parasitics.nets[net].pins, *parasitics.nets[net].ports):
            names[node] = _spice_name(net)

    node_name = _namer(parasitics, pin_net, names, driven, single, "the full-swing clock network")
    resistors, grounded, coupled = _elements(parasitics, sorted(driven), node_name)

    # Place the inverters behind their sources, then the loads at their pins
    sources, instances = [], []
    for net, inverter in sorted(driven.items(), key=lambda item: item[1]):
        sources.append((_spice_name(f"v{net}"), _spice_name(f"{inverter}_y"), _spice_name(net)))
    outputs = {inverter: _spice_name(f"{inverter}_y") for inverter in buffer}
    for instance in sorted(buffer) + loads:
        cell = parasitics.cells.get(instance)
        if cell is None:
            raise NetworkError(f"{design}: no cell is named for {instance}")
        supplies = BUFFER_SUPPLIES if instance in buffer else SUPPLIES
        nodes = []
        for port in _ports(cell, cells_folder, {}):
            node = f"{instance}:{port}"
            if port in supplies:
                nodes.append(supplies[port])
            elif instance in buffer and port == "Y":
                nodes.append(outputs[instance])
            elif node in names:
                nodes.append(names[node])
            else:
                raise NetworkError(f"{design}: pin {port} of {instance} is on no net")
        instances.append((_spice_name(instance), nodes, cell))

    ports = [_spice_name(net) for net in inputs]
    ports += sorted(names[node] for net in driven for node in parasitics.nets[net].ports)
    ports += ["vdd_buffer", "vdd", "vss"] + [_spice_name(net) for net in boundary]
    return ports, resistors, grounded, coupled, instances, sources


def write(parasitics, path, cells_folder="cells"):
    """The network as a subcircuit NAME_clocknet, as NAME_clocknet_flipflops where latch pairs form flip-flops,
    and the full-swing network as NAME_clocknet_fullswing where the block has one"""
    ports, resistors, grounded, coupled, instances = build(parasitics, cells_folder)
    name = f"{parasitics.design}_clocknet"
    lines = [f"* Clock network of {parasitics.design}, generated by damask.network from the block's SPEF",
             "* Written by make block and never committed. Ports, in order:",
             f"* {' '.join(ports)}"]
    lines += subcircuit(name, ports, resistors, grounded, coupled, instances)
    found = pairs(parasitics, cells_folder)
    if found:
        flip_flops, moved, still_coupled = with_flip_flops(parasitics, found, instances, coupled, cells_folder)
        lines += ["",
                  "* The same network with each master and slave latch pair as one flip-flop on the",
                  "* slave's pins. The master's pins keep their wire, and the net between the two",
                  "* couples to ground."]
        lines += subcircuit(f"{name}_flipflops", ports, resistors, grounded + moved, still_coupled, flip_flops)
    full = full_swing(parasitics, cells_folder)
    if full:
        full_ports, *elements, sources = full
        full_lines = subcircuit(f"{name}_fullswing", full_ports, *elements)
        full_lines[-1:-1] = [f"{source} {a} {b} 0" for source, a, b in sources]
        lines += ["",
                  "* The full-swing network: the inverters that drive the flip-flops' clock pins beyond",
                  "* any half-swing driver, on their own supply vdd_buffer, the nets they drive, and the",
                  "* cells on those nets. A zero-volt source vNET joins each inverter's output to its net.",
                  "* Ports, in order:",
                  f"* {' '.join(full_ports)}"]
        lines += full_lines
    Path(path).write_text("\n".join(lines + [""]))
    return name, ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed block's clock network for the benches")
    parser.add_argument("--spef", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--cells", type=Path, default=Path("cells"))
    args = parser.parse_args(argv)
    try:
        parasitics = spef.read(args.spef)
        name, ports = write(parasitics, args.out, args.cells)
        found = pairs(parasitics, args.cells)
        full = full_swing(parasitics, args.cells)
    except (SpefError, NetworkError, netlist.NetlistError) as error:
        print(f"network: {error}", file=sys.stderr)
        return 1
    print(f"network: wrote {name} to {args.out}, ports {' '.join(ports)}")
    if found:
        print(f"network: wrote {name}_flipflops beside it, with {len(found)} latch pairs as flip-flops: "
              + ", ".join(f"{master} and {slave}" for master, slave in found))
    if full:
        print(f"network: wrote {name}_fullswing beside it, ports {' '.join(full[0])}, buffer "
              + ", ".join(instance for instance, _, cell in full[4] if INVERTER.fullmatch(cell)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
