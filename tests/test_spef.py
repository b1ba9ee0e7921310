"""SPEF reader tests"""

from pathlib import Path

import pytest

from damask import spef
from damask.spef import SpefError

CASE = Path(__file__).parent / "cases" / "spef_two_inverters.spef"


def variant(tmp_path, old, new):
    """The two-inverter case with one piece of text replaced"""
    text = CASE.read_text()
    assert old in text, f"{old!r} is not in {CASE.name}"
    path = tmp_path / "variant.spef"
    path.write_text(text.replace(old, new, 1))
    return path


def femto(values):
    return pytest.approx(values, rel=1e-9, abs=1e-24)


def test_two_inverters_are_read_whole():
    parasitics = spef.read(CASE)
    assert parasitics.design == "two_inverters"
    assert list(parasitics.nets) == ["IN", "middle", "OUT"]
    assert parasitics.cells == {"first": "damask_inv_1", "second": "damask_inv_1"}

    # Check the input net, its port and its map indices resolved
    net = parasitics.nets["IN"]
    assert net.total == femto(2.5e-15)
    assert net.ports == ["IN"]
    assert net.pins == {"first:A": "I"}
    assert net.ground == femto({"IN": 0.5e-15, "first:A": 0.6e-15, "IN:2": 0.4e-15})
    assert [ends for *ends, _ in net.resistors] == [["IN", "IN:2"], ["IN:2", "first:A"]]
    assert [value for *_, value in net.resistors] == pytest.approx([20.0, 30.0])

    # Check the coupling in both nets' sections
    for name in ("IN", "middle"):
        [(a, b, value)] = parasitics.nets[name].coupling
        assert (a, b, value) == ("IN:2", "middle:3", femto(1e-15))
    assert parasitics.nets["middle"].pins == {"first:Y": "O", "second:A": "I"}
    assert parasitics.nets["OUT"].ports == ["OUT"]


@pytest.mark.parametrize("node, net", [("IN", "IN"), ("IN:2", "IN"), ("first:A", "IN"), ("middle:3", "middle"),
                                       ("first:Y", "middle"), ("second:A", "middle"), ("OUT", "OUT")])
def test_each_node_belongs_to_its_net(node, net):
    assert spef.read(CASE).net_of(node) == net


@pytest.mark.parametrize("node", ["second:B", "third:A", "CLK"])
def test_node_on_no_net_is_refused(node):
    with pytest.raises(SpefError, match=f"node {node} belongs to no net of two_inverters"):
        spef.read(CASE).net_of(node)


@pytest.mark.parametrize("unit, scale", [("1 FF", 1e-3), ("1000 FF", 1.0), ("1 ff", 1e-3)])
def test_capacitance_unit_in_femtofarad(tmp_path, unit, scale):
    picofarad = spef.read(CASE)
    parasitics = spef.read(variant(tmp_path, "*C_UNIT 1 PF", f"*C_UNIT {unit}"))
    for name, net in parasitics.nets.items():
        assert net.total == femto(picofarad.nets[name].total * scale)
        assert net.ground == femto({node: value * scale for node, value in picofarad.nets[name].ground.items()})
        assert net.coupling == [(a, b, femto(value * scale)) for a, b, value in picofarad.nets[name].coupling]
        assert net.resistors == picofarad.nets[name].resistors


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SpefError, match="no SPEF file"):
        spef.read(tmp_path / "absent.spef")


def test_file_without_a_net_is_refused(tmp_path):
    path = tmp_path / "header.spef"
    path.write_text(CASE.read_text().split("*D_NET")[0])
    with pytest.raises(SpefError, match="no D_NET section"):
        spef.read(path)


# The D_NET of OUT states 0.0009 pF, which its capacitances give exactly;
# the reader allows a share of 1e-4, 0.09 aF
@pytest.mark.parametrize("old, new, words", [
    ('*DESIGN "two_inverters"\n', "", "no DESIGN line"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", "no C_UNIT line in a unit it knows"),
    ("*R_UNIT 1 KOHM", "*R_UNIT 1 MILLIOHM", "no R_UNIT line in a unit it knows"),
    ("*I *5:A I", "*I *9:A I", r"\*9 is not in the name map"),
    ("*RES\n1 IN *1:2 0.02 \n2 *1:2 *4:A 0.03 \n*END", "*RES\n1 IN *1:2 0.02 \n2 *1:2 *4:A 0.03 ",
     r"\*D_NET \*1 0.0025: the net has no \*END"),
    ("2 *4:A 0.0006", "2 *4:A 0,0006", "'0,0006' is not a number"),
    ("1 IN *1:2 0.02 ", "1 IN *1:2", r"cannot read '1 IN \*1:2'"),
    ("*NAME_MAP\n*1 IN", "*NAME_MAP\n*1 IN extra", "cannot read name map line"),
    ("*D_NET *2 0.0009", "*D_NET *2 0.0009001", "add up to 0.900000 fF, not the 0.900100 fF it states"),
    ("*D_NET *2 0.0009", "*D_NET *3 0.0009", "net middle appears twice"),
])
def test_garbled_file_is_refused(tmp_path, old, new, words):
    with pytest.raises(SpefError, match=words):
        spef.read(variant(tmp_path, old, new))


def test_total_just_inside_the_tolerance_is_read(tmp_path):
    parasitics = spef.read(variant(tmp_path, "*D_NET *2 0.0009", "*D_NET *2 0.00090008"))
    assert parasitics.nets["OUT"].total == femto(0.90008e-15)


# Inconsistent connections

@pytest.mark.parametrize("old, new, message", [
    ("*I *4:A I *D damask_inv_1", "*I *4:A I *D", "names no single cell"),
    ("*5 second\n", "*5 second\n*5 third\n", "appears twice"),
    ("*P OUT O\n", "*P OUT O\n*I *5:A I *D damask_inv_1\n", "is on nets"),
    ("*I *4:A I *D damask_inv_1", "*I *4:A I *D damask_nand2_1", "is named both"),
])
def test_inconsistent_connection_is_refused(tmp_path, old, new, message):
    with pytest.raises(SpefError, match=message):
        spef.read(variant(tmp_path, old, new))
