"""Block flow tests on hsreg8"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from damask import liberty
from damask.template import TEMPLATE

ROOT = Path(__file__).parent.parent
BLOCK = ROOT / "build" / "block" / "hsreg8"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "damask_typ_3p30V_27C.lib"
UNITS = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
ROW_HEIGHT = 5.04
DRIVER_WIDTH = 36.00
LATCH_WIDTH = 6.24

# The pins on each compared net, as cell and pin
NET_PINS = {"D": [("damask_nand2_1", "A")], "EN": [("damask_nand2_1", "B")] * 4, "Q": [("damask_c2latch_1", "Q")]}


def report():
    path = BLOCK / "net_capacitance.txt"
    assert path.is_file(), "run make block first"
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["net", "pins_fF", "wire_fF", "total_fF"]
    rows = {}
    for line in lines[1:]:
        name, pins, wire, total = line.split()
        rows[name] = (float(pins), float(wire), float(total))
    return rows


def test_report_holds_every_signal_net_once():
    netlist = (ROOT / "block" / "hsreg8" / "hsreg8.v").read_text()
    nets = set(re.findall(r"^\s*(?:input|output|wire)\s+(.+);", netlist, re.M))
    names = {name.strip() for group in nets for name in group.split(",")}
    assert set(report()) == names


def routed_def():
    """The routed DEF's text and its database units per um"""
    path = BLOCK / "hsreg8.def"
    assert path.is_file(), "run make block first"
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    assert units, f"{path}: no UNITS DISTANCE"
    return text, int(units[1])


def placed_cells():
    """Each instance's cell and lower left corner in um"""
    text, units = routed_def()
    found = re.findall(r"^\s*- (\S+) (\S+) \+ (?:FIXED|PLACED|FIRM) \( (-?\d+) (-?\d+) \)", text, re.M)
    assert found, "the routed DEF places no instance"
    return {name: (cell, int(x) / units, int(y) / units) for name, cell, x, y in found}


def routed_points(net):
    """Every point of a net's routing in um"""
    text, units = routed_def()
    found = re.search(rf"^\s*- {net} (.*?);", text[text.index("\nNETS "):], re.M | re.S)
    assert found and "+ ROUTED" in found[1], f"no routing for net {net}"
    points = []
    for segment in re.findall(r"(?:ROUTED|NEW) \S+ ([^\n]*)", found[1]):
        x = y = None
        for new_x, new_y in re.findall(r"\( (\S+) (\S+)(?: \S+)? \)", re.sub(r"RECT \([^)]*\)", "", segment)):
            x = x if new_x == "*" else int(new_x) / units
            y = y if new_y == "*" else int(new_y) / units
            points.append((x, y))
    assert points, f"no routed point for net {net}"
    return points


def widest_room(cells):
    """The widest room between two neighbouring taps of one row, in um"""
    rows = {}
    for cell, x, y in cells.values():
        if cell == "damask_tap_1":
            rows.setdefault(y, []).append(x)
    rooms = [b - a - TEMPLATE.tap_width for xs in rows.values() for a, b in zip(sorted(xs), sorted(xs)[1:])]
    assert rooms, "no row holds two taps"
    return max(rooms)


@pytest.mark.parametrize("taps, room", [
    ([0.0, 37.92], 36.96), ([0.0, 18.24, 37.44], 18.24), ([0.0, 37.44, 55.68], 36.48),
    ([55.68, 0.0, 37.44], 36.48), ([0.0, 18.24, 55.68], 36.48)])
def test_widest_room_is_the_widest_gap_of_any_row(taps, room):
    cells = {f"tap_{k}": ("damask_tap_1", x, 5.04) for k, x in enumerate(taps)}
    cells["other"] = ("damask_tap_1", 100.0, 10.08)
    cells["driver"] = ("damask_hsdrv_1", 60.0, 5.04)
    assert widest_room(cells) == pytest.approx(room)


def test_widest_room_needs_two_taps_in_a_row():
    with pytest.raises(AssertionError, match="no row holds two taps"):
        widest_room({"tap": ("damask_tap_1", 0.0, 5.04), "other": ("damask_tap_1", 40.0, 10.08)})


@pytest.mark.xfail(strict=True, reason="listed miss damask:template:widest_cell: hsreg8's widest room between "
                                       "taps is 36.48 um")
def test_widest_cell_fits_between_two_taps_of_the_routed_block():
    room = widest_room(placed_cells())
    print(f"widest room between two taps of hsreg8: {room:.2f} um; the template takes cells up to "
          f"{TEMPLATE.widest_cell} um")
    assert TEMPLATE.widest_cell <= room + 1e-9


def test_clock_loads_and_slices_sit_next_to_the_driver():
    cells = placed_cells()
    _, driver_x, driver_y = cells["driver"]
    latches = {name: place for name, place in cells.items() if place[0] == "damask_c2latch_1"}
    slices = {name: place for name, place in cells.items() if place[0] == "damask_hscap_1"}
    assert len(latches) == 8 and len(slices) == 4
    for name, (_, x, y) in latches.items():
        print(f"{name}: {x:.2f} um, row {(y - driver_y) / ROW_HEIGHT:+.0f} from the driver")
        assert abs(abs(y - driver_y) - ROW_HEIGHT) < 0.001
        assert driver_x <= x and x + LATCH_WIDTH <= driver_x + DRIVER_WIDTH
    for name, (_, x, y) in slices.items():
        print(f"{name}: {x:.2f} um, row {(y - driver_y) / ROW_HEIGHT:+.0f} from the driver")
        assert abs(y - driver_y) < ROW_HEIGHT + 0.001


@pytest.mark.parametrize("net", ["ckn", "cknb", "ckp", "ckpb"])
def test_clock_net_runs_over_the_driver(net):
    _, driver_x, driver_y = placed_cells()["driver"]
    points = routed_points(net)
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    print(f"{net}: wire from {min(xs):.2f} to {max(xs):.2f} um across, {min(ys):.2f} to {max(ys):.2f} um up; "
          f"the driver spans {driver_x:.2f} to {driver_x + DRIVER_WIDTH:.2f} um")
    assert driver_x <= min(xs) and max(xs) <= driver_x + DRIVER_WIDTH
    assert driver_y - ROW_HEIGHT <= min(ys) and max(ys) <= driver_y + 2 * ROW_HEIGHT


def pin_capacitance(cell_group, pin):
    """The top of a pin's capacitance ranges, which OpenSTA reports for a net, in fF"""
    attributes = cell_group.one("pin", pin).attributes
    if attributes.get("direction") == "output":
        return 0.0
    return max(float(attributes[f"{edge}_capacitance_range"][1]) for edge in ("rise", "fall")) * 1e3


def test_report_pin_column_is_the_liberty_pin_capacitance():
    cells = {c.arguments[0]: c for c in liberty.read(TYPICAL).find("cell")}
    for net, pins in NET_PINS.items():
        expected = sum(pin_capacitance(cells[cell], pin) for cell, pin in pins)
        print(f"{net}: Liberty pins {expected:.3f} fF, report {report()[net][0]:.3f} fF")
        assert report()[net][0] == pytest.approx(expected, abs=0.002)


def magic_caps(tmp_path):
    """Total capacitance of each net in Magic's flat extraction of the block"""
    gds = BLOCK / "hsreg8.gds"
    assert gds.is_file(), "run make block first"
    (tmp_path / "run.tcl").write_text(
        f"gds read {gds}\nload hsreg8\nselect top cell\nflatten hsreg8_flat\nload hsreg8_flat\n"
        "extract do local\nextract all\next2spice cthresh 0\next2spice -o hsreg8_flat.spice\nquit -noprompt\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"], cwd=tmp_path,
                         capture_output=True, text=True)
    spice = tmp_path / "hsreg8_flat.spice"
    assert run.returncode == 0 and spice.is_file(), run.stdout + run.stderr
    totals = {}
    for line in spice.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            match = re.fullmatch(r"([-\d.eE+]+)([fpa]?)", words[3])
            assert match, f"cannot read {line!r}"
            value = float(match[1]) * UNITS[match[2]]
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    return totals


def pin_wiring(cell, pin):
    """Wiring capacitance on a pin inside its cell, from the extraction the characteriser uses"""
    text = (EXTRACTED / f"{cell}.spice").read_text()
    return sum(float(value) for value in re.findall(rf"^Cw\S+ (?:{pin} \S+|\S+ {pin}) (\S+)$", text, re.M)) * 1e15


def test_routed_wire_capacitance_against_magic(tmp_path):
    magic = magic_caps(tmp_path)
    for net, pins in NET_PINS.items():
        inside = sum(pin_wiring(cell, pin) for cell, pin in pins)
        routed = magic[net] - inside
        openrcx = report()[net][1]
        print(f"{net}: Magic {magic[net]:.3f} fF less {inside:.3f} fF inside the cells is {routed:.3f} fF; "
              f"OpenRCX {openrcx:.3f} fF")

        # The two extractors differ by up to half on these nets, so a factor of two still falls outside
        assert 0.8 * openrcx < routed < 1.8 * openrcx


def test_slices_meet_rule_2_for_the_routed_clock_lines():
    from damask import hsclock, netlist
    rows = report()
    pmos_line = max(rows["ckp"][2], rows["ckpb"][2])
    nmos_line = max(rows["ckn"][2], rows["cknb"][2])
    ca, cb = hsclock.slice_capacitance(netlist.read(ROOT / "cells" / "damask_hscap_1.spice"))
    slices = len(re.findall(r"^\s*damask_hscap_1\s", (ROOT / "block" / "hsreg8" / "hsreg8.v").read_text(), re.M))
    needed = hsclock.slices_needed(pmos_line, nmos_line, ca + cb)
    print(f"clock lines {pmos_line:.2f} and {nmos_line:.2f} fF outside the driver need {needed} slices; "
          f"hsreg8 has {slices}")
    assert slices >= needed


@pytest.mark.parametrize("pmos_line, nmos_line", [(150, 100), (100, 150), (100, 100)])
def test_ideal_mid_rail_settles_at_the_fixed_point(tmp_path, pmos_line, nmos_line):
    deck = (ROOT / "tests" / "cases" / "midrail_ideal.sp").read_text()
    deck = deck.replace("CP_FF", f"{pmos_line}f").replace("CN_FF", f"{nmos_line}f")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.search(r"^settled\s*=\s*(\S+)", run.stdout, re.M)
    assert found, run.stdout
    measured = float(found[1]) / 3.3
    predicted = pmos_line / (pmos_line + nmos_line)
    print(f"C_P {pmos_line} fF, C_N {nmos_line} fF: settled {measured:.4f} VDD, fixed point {predicted:.4f} VDD")
    # A line counted twice or the lines swapped moves the fixed point by 0.1 VDD or more
    assert measured == pytest.approx(predicted, abs=0.01)
