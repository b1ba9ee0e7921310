"""Clock network writer tests"""

import re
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


def subcircuit(path, name=None):
    """A written network's ports and its elements by kind, values in fF and ohm

    Without a name the file must hold one subcircuit.
    """
    lines = path.read_text().splitlines()
    heads = [line for line in lines if line.startswith(".subckt ")]
    if name is None:
        assert len(heads) == 1, f"{path}: {len(heads)} .subckt lines"
        assert lines[-1] == f".ends {heads[0].split()[1]}"
        name = heads[0].split()[1]
    head = next(line for line in heads if line.split()[1] == name)
    elements = {"r": [], "cg": [], "cc": [], "x": []}
    for line in lines[lines.index(head) + 1:lines.index(f".ends {name}")]:
        name, *fields = line.split()
        kind = next((kind for kind in ("cg", "cc", "r", "x") if name.startswith(kind)), None)
        assert kind, f"{path}: cannot read {line!r}"
        if kind == "x":
            elements[kind].append((name, *fields))
        else:
            scale = 1.0 if kind == "r" else 1e15
            elements[kind].append((*fields[:2], round(float(fields[2]) * scale, 6)))
    return head.split()[2:], elements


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
    instances = subcircuit(path, "hsreg8_clocknet")[1]["x"]
    print(f"hsreg8: {len(instances)} instances, ports {' '.join(ports)}")
    assert sorted(name for name, *_ in instances) == [f"x{load}" for load in loads]
    assert {fields[-1] for fields in instances} == {"damask_c2latch_1", "damask_hscap_1"}
    assert ports[:6] == ["clk", "ckn", "cknb", "ckp", "ckpb", "hvdd"]


# Latch pairs as flip-flops

def crossed(tmp_path):
    """The two-latch case with the first latch on the clock lines crossed, a master to the second"""
    swap = {"CKN": "CKNB", "CKNB": "CKN", "CKP": "CKPB", "CKPB": "CKP"}
    text = re.sub(r"\*12:(CKNB|CKN|CKPB|CKP)\b", lambda found: f"*12:{swap[found[1]]}", CASE.read_text())
    path = tmp_path / "crossed.spef"
    path.write_text(text)
    return path


def test_straight_latches_form_no_flip_flop(tmp_path):
    assert network.pairs(spef.read(CASE), CELLS) == []
    path = write(tmp_path)[2]
    assert "flipflops" not in path.read_text()


def test_a_master_on_crossed_lines_and_its_slave_form_a_flip_flop(tmp_path):
    path = crossed(tmp_path)
    assert network.pairs(spef.read(path), CELLS) == [("first", "second")]
    name, ports, written = write(tmp_path, path)
    latches, flip_flops = subcircuit(written, name), subcircuit(written, f"{name}_flipflops")
    print(f"flip-flop network: {flip_flops[1]['x']}")
    assert flip_flops[0] == latches[0] == ports

    # The flip-flop takes the master's D and the slave's clock pins and Q
    assert flip_flops[1]["x"] == [
        ("xfirst_second", "d", "second_ckn", "second_cknb", "second_ckp", "second_ckpb", "q", "vdd", "vss",
         "damask_c2dff_1"),
    ]

    # The wire stays, and the coupling to the net between the latches goes to ground
    assert Counter(flip_flops[1]["r"]) == Counter(latches[1]["r"])
    assert ("ckp_1", "middle", 0.5) in latches[1]["cc"]
    assert Counter(flip_flops[1]["cc"]) == Counter([("ckn_1", "cknb_1", 2.0)])
    assert Counter(flip_flops[1]["cg"]) == Counter(latches[1]["cg"] + [("ckp_1", "vss", 0.5)])


def test_a_master_whose_output_leaves_the_pair_forms_no_flip_flop(tmp_path):
    # The net between the latches also leaves the block at a port
    path = crossed(tmp_path)
    text = path.read_text().replace("*CONN\n*I *12:Q O", "*CONN\n*P MIDDLE O\n*I *12:Q O")
    assert "*P MIDDLE O" in text
    path.write_text(text)
    assert network.pairs(spef.read(path), CELLS) == []


def test_hsreg8_latch_pairs_stand_as_four_flip_flops(tmp_path):
    assert network.pairs(spef.read(HSREG8), CELLS) == [(f"master_{bit}", f"slave_{bit}") for bit in range(4)]
    _, ports, path = write(tmp_path, HSREG8)
    flip_flops = subcircuit(path, "hsreg8_clocknet_flipflops")
    names = sorted((name, fields[-1]) for name, *fields in flip_flops[1]["x"])
    print(f"hsreg8 flip-flops: {names}")
    assert flip_flops[0] == ports
    assert names == sorted([(f"xmaster_{bit}_slave_{bit}", "damask_c2dff_1") for bit in range(4)]
                           + [(f"xslice_{bit}", "damask_hscap_1") for bit in range(4)])


# The full-swing register's buffer

TWO_FLOPS = ROOT / "tests" / "cases" / "clockpower_two_flops.spef"
KOJIMA16 = ROOT / "build" / "block" / "kojima16" / "kojima16.spef"
BUFFER = {"clock_in": "damask_inv_1", "clock_true": "damask_inv_4", "clock_middle": "damask_inv_2",
          "clock_false": "damask_inv_4"}


def renamed(tmp_path, instance_number, cell):
    """The two-flop case with every pin of one instance naming another cell"""
    text = re.sub(rf"(\*I \*{instance_number}:\w+ [IO] \*D )\w+", rf"\g<1>{cell}",
                  TWO_FLOPS.read_text())
    path = tmp_path / "renamed.spef"
    path.write_text(text)
    return path


def full_swing_subcircuit(path, name):
    """A written full-swing network's ports, its elements by kind, and its zero-volt sources"""
    lines = path.read_text().splitlines()
    sources = [line.split() for line in lines if line.startswith("v")]
    assert all(len(source) == 4 and source[3] == "0" for source in sources), sources
    bare = path.with_name(f"{path.stem}_without_sources.sp")
    bare.write_text("\n".join(line for line in lines if not line.startswith("v")) + "\n")
    return (*subcircuit(bare, name), sources)


def test_full_swing_network_of_two_flops(tmp_path):
    name, _, path = write(tmp_path, TWO_FLOPS)
    ports, elements, sources = full_swing_subcircuit(path, f"{name}_fullswing")
    print(f"two_flops full-swing ports: {' '.join(ports)}")
    assert ports == ["clk", "vdd_buffer", "vdd", "vss", "d", "q"]

    # Each inverter on the buffer's supply, its output behind the source of its net
    instances = {name: fields for name, *fields in elements["x"]}
    for inverter, cell in BUFFER.items():
        assert instances[f"x{inverter}"][1:] == [f"{inverter}_y", "vdd_buffer", "vss", cell]
    assert instances["xclock_in"][0] == "clk"
    assert sorted(sources) == sorted([["vck", "clock_true_y", "ck", "0"], ["vckb", "clock_false_y", "ckb", "0"],
                                      ["vclock_n", "clock_in_y", "clock_n", "0"],
                                      ["vclock_p", "clock_middle_y", "clock_p", "0"]])

    # The flip-flops at their pins, and none on the half-swing lines
    assert instances["xfirst"] == ["d", "first_ckn", "first_cknb", "first_ckp", "first_ckpb", "middle", "vdd", "vss",
                                   "damask_c2dff_1"]
    assert instances["xsecond"][0] == "middle" and instances["xsecond"][5] == "q"
    assert "xheld" not in instances


def test_full_swing_elements_each_once(tmp_path):
    name, _, path = write(tmp_path, TWO_FLOPS)
    elements = full_swing_subcircuit(path, f"{name}_fullswing")[1]
    resistors = [("clock_n", "clock_n_1", 3.0), ("clock_n_1", "clock_true_a", 4.0),
                 ("clock_n_1", "clock_middle_a", 5.0), ("clock_p", "clock_false_a", 6.0)]
    for line, first in (("ck", 30), ("ckb", 40)):
        resistors.append((line, f"{line}_1", float(first)))
        pins = ("ckn", "ckp") if line == "ck" else ("cknb", "ckpb")
        resistors += [(f"{line}_1", f"{flop}_{pin}", float(first + 1 + number))
                      for number, (flop, pin) in enumerate((flop, pin) for flop in ("first", "second") for pin in pins)]
    assert Counter(elements["r"]) == Counter(resistors)

    # The coupling of ck to the half-swing line CKN goes to ground
    grounded = {("ck_1", "vss", 0.7), ("ck_1", "vss", 2.0), ("ckb_1", "vss", 1.8), ("clock_n_1", "vss", 0.2)}
    assert grounded <= set(elements["cg"])
    assert len(elements["cg"]) == 19

    # Coupling to the other line, to the net between the flip-flops and to CLK stays
    assert Counter(elements["cc"]) == Counter([("ck_1", "ckb_1", 3.0), ("ck_1", "middle", 0.4),
                                               ("clk", "clock_n_1", 0.5)])


def test_block_without_full_swing_flip_flops_writes_no_full_swing_network(tmp_path):
    assert network.full_swing(spef.read(CASE), CELLS) is None
    assert "fullswing" not in write(tmp_path)[2].read_text()


def test_half_swing_networks_keep_their_ports_beside_the_full_swing_one(tmp_path):
    name, ports, path = write(tmp_path, TWO_FLOPS)
    assert ports == ["clk", "ckn", "cknb", "ckp", "ckpb", "hvdd", "port_clk", "vdd", "vss", "d", "qh", "clock_n"]
    assert subcircuit(path, name)[0] == ports
    text = path.read_text()
    assert text.index(".ends two_flops_clocknet\n") < text.index(".subckt two_flops_clocknet_fullswing")


def test_line_driven_by_a_buffer_cell_is_refused(tmp_path):
    path = renamed(tmp_path, 16, "damask_buf_1")
    with pytest.raises(NetworkError, match="net ck of the full-swing clock is driven by clock_true, a damask_buf_1, "
                                           "not a library inverter"):
        network.full_swing(spef.read(path), CELLS)


def test_line_without_a_driver_is_refused(tmp_path):
    path = tmp_path / "undriven.spef"
    path.write_text(TWO_FLOPS.read_text().replace("*I *18:Y O *D damask_inv_4\n", "", 1))
    with pytest.raises(NetworkError, match="net ckb of the full-swing clock has 0 drivers, one expected"):
        network.full_swing(spef.read(path), CELLS)


def test_main_refuses_a_missing_or_garbled_spef(tmp_path, capsys):
    out = tmp_path / "network.sp"
    assert network.main(["--spef", str(tmp_path / "absent.spef"), "--out", str(out)]) == 1
    assert "absent.spef: no SPEF file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(TWO_FLOPS.read_text().replace("*D_NET *12 0.0079", "*D_NET *12 0.0097"))
    assert network.main(["--spef", str(garbled), "--out", str(out)]) == 1
    assert "not the 9.700000 fF it states" in capsys.readouterr().err
    assert not out.exists()


def test_kojima16_full_swing_network_holds_the_buffer_and_its_register(tmp_path):
    parasitics = spef.read(KOJIMA16)
    _, _, path = write(tmp_path, KOJIMA16)
    ports, elements, _ = full_swing_subcircuit(path, "kojima16_clocknet_fullswing")
    cells = {name: fields[-1] for name, *fields in elements["x"]}
    print(f"kojima16 full-swing: ports {' '.join(ports)}, {len(cells)} instances")
    assert ports == ["clk", "vdd_buffer", "vdd", "vss", "qf", "full_0"]
    expected = {f"x{inverter}": cell for inverter, cell in BUFFER.items()}
    expected |= {f"x{instance}": "damask_c2dff_1" for instance, cell in parasitics.cells.items()
                 if instance.startswith("full_flop_")}
    assert len(expected) == 20
    assert cells == expected

    # The half-swing network still takes its driver's pins first
    assert subcircuit(path, "kojima16_clocknet")[0][:6] == ["clk", "ckn", "cknb", "ckp", "ckpb", "hvdd"]
