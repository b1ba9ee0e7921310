"""Schematic reader tests"""

from pathlib import Path

import pytest

from damask import netlist

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def test_inverter_reads():
    schematic = netlist.read(CELLS / "damask_inv_1.spice")
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    nmos = schematic.devices["XMN"]
    assert (nmos.model, nmos.w, nmos.l, nmos.gate) == ("sg13_hv_nmos", 0.8, 0.45, "A")


def test_units_and_continuation_read():
    text = ".subckt c A Y VDD VSS\nXMN Y A VSS VSS sg13_hv_nmos\n+ w=800n l=0.45e-6\n.ends\n"
    device = netlist.parse(text).devices["XMN"]
    assert (device.w, device.l) == (0.8, 0.45)


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "cannot read length '0.8q'"),
    ("truncated.spice", "no .ends"),
    ("unknown_model.spice", "model 'sg13_lv_nmos'"),
    ("missing.spice", "no such schematic"),
])
def test_bad_schematic_fails_clearly(case, words):
    print(f"reading {case}")
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.read(CASES / case)


@pytest.mark.parametrize("text, words", [
    ("", "no .subckt"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n", "outside the .subckt"),
    (".subckt c A\nXMN Y A VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n", "four nets and a model"),
    (".subckt c A\nXMN Y A VSS VSS sg13_hv_nmos l=0.45u\n.ends\n", "no w="),
    (".subckt c A\nXMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=two\n.ends\n", "garbled ng"),
    (".subckt c A\nR1 A B 1k\n.ends\n", "only X devices"),
    (".subckt c A\n.include x.lib\n.ends\n", "unexpected control line"),
    (".subckt c A A\n.ends\n", "named twice"),
])
def test_garbled_lines_fail(text, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.parse(text)
