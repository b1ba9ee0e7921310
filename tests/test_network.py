"""Clock network writer tests"""

from collections import Counter
from pathlib import Path

import pytest

from damask import network, spef
from damask.network import NetworkError
from damask.spef import SpefError

ROOT = Path(__file__).parent.parent
CELLS = ROOT / "cells"
CASE = ROOT / "tests" / "cases" / "network_two_latches.spef"
HSREG8 = ROOT / "build" / "block" / "hsreg8" / "hsreg8.spef"

# Ground capacitance in fF on each line's driver pin, first latch and second latch, and on its inner node
LINE_GROUND = [0.5, 0.6, 0.7]
INNER_GROUND = {"ckn": 1.8, "cknb": 1.2, "ckp": 1.8, "ckpb": 1.8}
LINE_RESISTORS = {"ckn": (20, 30, 31), "cknb": (21, 32, 33), "ckp": (22, 34, 35), "ckpb": (23, 36, 37)}


def variant(tmp_path, *replacements):
    """The two-latch case with pieces of text replaced in turn"""
    text = CASE.read_text()
    for old, new in replacements:
        assert old in text, f"{old!r} is not in {CASE.name}"
        text = text.replace(old, new, 1)
    path = tmp_path / "variant.spef"
    path.write_text(text)
    return path


def subcircuit(path):
    """A written network's ports and its elements by kind, values in fF and ohm"""
    lines = path.read_text().splitlines()
    heads = [line for line in lines if line.startswith(".subckt ")]
    assert len(heads) == 1, f"{path}: {len(heads)} .subckt lines"
    assert lines[-1] == f".ends {heads[0].split()[1]}"
    elements = {"r": [], "cg": [], "cc": [], "x": []}
    for line in lines[lines.index(heads[0]) + 1:-1]:
        name, *fields = line.split()
        kind = next((kind for kind in ("cg", "cc", "r", "x") if name.startswith(kind)), None)
        assert kind, f"{path}: cannot read {line!r}"
        if kind == "x":
            elements[kind].append((name, *fields))
        else:
            scale = 1.0 if kind == "r" else 1e15
            elements[kind].append((*fields[:2], round(float(fields[2]) * scale, 6)))
    return heads[0].split()[2:], elements


def write(tmp_path, spef_path=CASE):
    path = tmp_path / "network.sp"
    print(f"writing {path.name} from {Path(spef_path).name}")
    name, ports = network.write(spef.read(spef_path), path, CELLS)
    return name, ports, path


def test_ports_in_order(tmp_path):
    name, ports, path = write(tmp_path)
    assert name == "two_latches_clocknet"
    assert ports == ["clk", "ckn", "cknb", "ckp", "ckpb", "hvdd", "port_clk", "vdd", "vss", "d", "q"]
    assert subcircuit(path)[0] == ports


def test_each_resistor_once(tmp_path):
    resistors = subcircuit(write(tmp_path)[2])[1]["r"]
    expected = [("port_clk", "clk_1", 5.0), ("clk_1", "clk", 6.0)]
    for line, (driver, first, second) in LINE_RESISTORS.items():
        expected += [(line, f"{line}_1", driver), (f"{line}_1", f"first_{line}", first),
                     (f"{line}_1", f"second_{line}", second)]
    assert Counter(resistors) == Counter(expected)


def test_each_capacitor_once(tmp_path):
    elements = subcircuit(write(tmp_path)[2])[1]
    grounded = [("port_clk", "vss", 0.3), ("clk", "vss", 0.4), ("clk_1", "vss", 0.4), ("hvdd", "vss", 0.8)]
    for line, inner in INNER_GROUND.items():
        grounded += [(node, "vss", value) for node, value in zip((line, f"first_{line}", f"second_{line}"),
                                                                  LINE_GROUND)]
        grounded.append((f"{line}_1", "vss", inner))

    # Send CKN's coupling to EN, outside the network, to ground
    grounded.append(("ckn_1", "vss", 1.0))
    assert Counter(elements["cg"]) == Counter(grounded)

    # Write the coupling that both lines list once, and the one to a load's net as it stands
    assert Counter(elements["cc"]) == Counter([("ckn_1", "cknb_1", 2.0), ("ckp_1", "middle", 0.5)])


def test_each_latch_once_on_its_nodes(tmp_path):
    instances = subcircuit(write(tmp_path)[2])[1]["x"]
    assert instances == [
        ("xfirst", "d", "first_ckn", "first_cknb", "first_ckp", "first_ckpb", "middle", "vdd", "vss",
         "damask_c2latch_1"),
        ("xsecond", "middle", "second_ckn", "second_cknb", "second_ckp", "second_ckpb", "q", "vdd", "vss",
         "damask_c2latch_1"),
    ]


def test_quiet_net_stays_outside(tmp_path):
    ports, elements = subcircuit(write(tmp_path)[2])
    nodes = {*ports, *(node for kind in ("r", "cg", "cc") for *ends, _ in elements[kind] for node in ends)}
    nodes |= {node for _, *fields in elements["x"] for node in fields[:-1]}
    assert not [node for node in nodes if node.startswith(("en", "gate"))]


def test_coupling_given_two_values_is_refused(tmp_path):
    path = variant(tmp_path, ("*D_NET *6 0.005", "*D_NET *6 0.0051"),
                   ("4 *6:1 0.0012\n5 *5:1 *6:1 0.002", "4 *6:1 0.0012\n5 *5:1 *6:1 0.0021"))
    with pytest.raises(NetworkError, match=r"the coupling between ckn:1 and cknb:1 is 2e-15 F and 2.1e-15 F"):
        network.build(spef.read(path), CELLS)


# Every pin of an instance names its cell, so each test renames them all
@pytest.mark.parametrize("old, new, words", [
    ("*D damask_hsdrv_1", "*D damask_inv_1", "two_latches has 0 instances of damask_hsdrv_1"),
    ("*D damask_nand2_1", "*D damask_hsdrv_1", "two_latches has 2 instances of damask_hsdrv_1"),
])
def test_block_without_one_driver_is_refused(tmp_path, old, new, words):
    path = tmp_path / "variant.spef"
    path.write_text(CASE.read_text().replace(old, new))
    with pytest.raises(NetworkError, match=words):
        network.build(spef.read(path), CELLS)


def test_driver_pin_on_no_net_is_refused(tmp_path):
    path = variant(tmp_path, ("*I *11:CKPB O *D damask_hsdrv_1\n", ""))
    with pytest.raises(NetworkError, match="the driver's pin CKPB is on no net"):
        network.build(spef.read(path), CELLS)


def test_load_pin_on_no_net_is_refused(tmp_path):
    path = variant(tmp_path, ("*I *12:D I *D damask_c2latch_1\n", ""))
    with pytest.raises(NetworkError, match="pin D of first is on no net"):
        network.build(spef.read(path), CELLS)


def test_load_without_a_schematic_is_refused(tmp_path):
    path = tmp_path / "variant.spef"
    path.write_text(CASE.read_text().replace("*D damask_c2latch_1", "*D damask_c2latch_9"))
    with pytest.raises(NetworkError, match="no schematic of damask_c2latch_9"):
        network.build(spef.read(path), CELLS)


@pytest.mark.parametrize("old, new", [
    # A ground capacitance of CKN's section on a pin of EN
    ("4 *5:1 0.0018", "4 *14:B 0.0018"),
    # A coupling of CKN's section between two nodes of EN
    ("4 *5:1 0.0018", "4 *14:B *3:1 0.0018"),
], ids=["ground", "coupling"])
def test_capacitance_off_the_network_is_refused(tmp_path, old, new):
    path = variant(tmp_path, (old, new))
    with pytest.raises((NetworkError, SpefError)):
        network.build(spef.read(path), CELLS)


def test_hsreg8_holds_every_latch_and_slice_once(tmp_path):
    parasitics = spef.read(HSREG8)
    loads = sorted(instance for instance, cell in parasitics.cells.items()
                   if cell in ("damask_c2latch_1", "damask_hscap_1"))
    assert len(loads) == 12, f"hsreg8 should hold 8 latches and 4 slices, not {loads}"
    _, ports, path = write(tmp_path, HSREG8)
    instances = subcircuit(path)[1]["x"]
    print(f"hsreg8: {len(instances)} instances, ports {' '.join(ports)}")
    assert sorted(name for name, *_ in instances) == [f"x{load}" for load in loads]
    assert {fields[-1] for fields in instances} == {"damask_c2latch_1", "damask_hscap_1"}
    assert ports[:6] == ["clk", "ckn", "cknb", "ckp", "ckpb", "hvdd"]
