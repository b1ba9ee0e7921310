"""Block flow tests on hsreg8 and kojima16"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from damask import liberty
from damask.template import TEMPLATE

ROOT = Path(__file__).parent.parent
BLOCK = ROOT / "build" / "block" / "hsreg8"
CASES = ROOT / "tests" / "cases"
TAP = "damask_tap_1"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "damask_typ_3p30V_27C.lib"
UNITS = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
ROW_HEIGHT = 5.04
DRIVER_WIDTH = 36.00
LATCH_WIDTH = 6.24

# The pins on each compared net, as cell and pin
NET_PINS = {"D": [("damask_nand2_1", "A")], "EN": [("damask_nand2_1", "B")] * 4, "Q": [("damask_c2latch_1", "Q")]}


def report(folder=BLOCK):
    path = folder / "net_capacitance.txt"
    assert path.is_file(), "run make block first"
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["net", "pins_fF", "wire_fF", "total_fF"]
    rows = {}
    for line in lines[1:]:
        name, pins, wire, total = line.split()
        rows[name] = (float(pins), float(wire), float(total))
    return rows


@pytest.mark.parametrize("name", ["hsreg8", "kojima16"])
def test_report_holds_every_signal_net_once(name):
    netlist = (ROOT / "block" / name / f"{name}.v").read_text()
    nets = set(re.findall(r"^\s*(?:input|output|wire)\s+(.+);", netlist, re.M))
    names = {name.strip() for group in nets for name in group.split(",")}
    assert set(report(ROOT / "build" / "block" / name)) == names


def routed_def(path=BLOCK / "hsreg8.def"):
    """A routed DEF's text and its database units per um"""
    assert path.is_file(), f"{path} is missing; run make block first"
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    assert units, f"{path}: no UNITS DISTANCE"
    return text, int(units[1])


def placed_cells(path=BLOCK / "hsreg8.def"):
    """Each instance's cell and lower left corner in um, every component read"""
    text, units = routed_def(path)
    declared = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    assert declared, f"{path}: no COMPONENTS section"
    found = re.findall(r"^\s*- (\S+) (\S+) [^;]*?\+ (?:FIXED|PLACED|FIRM) \( (-?\d+) (-?\d+) \)",
                       declared[2], re.M)
    assert found, f"{path}: the DEF places no instance"
    assert len(found) == int(declared[1]), f"{path}: read {len(found)} of {declared[1]} components"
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


def lef_widths():
    """Each cell's width in um, from the committed library LEF"""
    text = (ROOT / "lef" / "damask.lef").read_text()
    widths = {name: float(width) for name, width in
              re.findall(r"^MACRO (\S+)\n(?:(?!END ).*\n)*?\s*SIZE ([\d.]+) BY", text, re.M)}
    assert widths, "lef/damask.lef holds no MACRO with a SIZE"
    return widths


def taps_by_row(cells):
    """The x of every tap, by the y of its row, in um"""
    rows = {}
    for cell, x, y in cells.values():
        if cell == TAP:
            rows.setdefault(y, []).append(x)
    return rows


def misfits(cells, widths):
    """Each cell that does not sit inside the room between the two taps beside it in its row"""
    taps = taps_by_row(cells)
    found = []
    for name, (cell, x, y) in sorted(cells.items()):
        if cell == TAP:
            continue
        assert cell in widths, f"{name}: the LEF has no cell {cell}"
        left = [tap for tap in taps.get(y, []) if tap <= x]
        right = [tap for tap in taps.get(y, []) if tap > x]
        if not left or not right:
            found.append(f"{name} ({cell}) at {x:.2f} um in the row at {y:.2f} um has no tap on its "
                         f"{'left' if not left else 'right'}")
            continue
        start, end = max(left) + TEMPLATE.tap_width, min(right)
        if x < start - 1e-6 or x + widths[cell] > end + 1e-6:
            found.append(f"{name} ({cell}, {widths[cell]:.2f} um) at {x:.2f} um does not fit the "
                         f"{end - start:.2f} um room from {start:.2f} to {end:.2f} um in the row at {y:.2f} um")
    return found


def routed_blocks():
    return sorted(path.name for path in (ROOT / "block").iterdir() if path.is_dir())


@pytest.mark.parametrize("block", routed_blocks())
def test_every_cell_of_a_routed_block_sits_in_a_room_it_fits(block):
    cells = placed_cells(ROOT / "build" / "block" / block / f"{block}.def")
    print(f"{block}: {len(cells)} instances, {sum(cell == TAP for cell, _, _ in cells.values())} of them taps")
    assert misfits(cells, lef_widths()) == []


def test_made_up_block_with_exact_room_passes():
    assert misfits(placed_cells(CASES / "room_exact.def"), lef_widths()) == []


def test_made_up_block_one_site_short_fails():
    found = misfits(placed_cells(CASES / "room_one_site_short.def"), lef_widths())
    print(found)
    assert found == ["driver (damask_hsdrv_1, 36.00 um) at 0.96 um does not fit the 35.52 um room "
                     "from 0.96 to 36.48 um in the row at 0.00 um"]


@pytest.mark.parametrize("taps", [[0.0, 36.96, 74.88], [74.88, 36.96, 0.0], [36.96, 0.0, 74.88]])
def test_room_is_taken_between_the_nearest_taps_in_any_order(taps):
    widths = {TAP: TEMPLATE.tap_width, "damask_hsdrv_1": 36.00}
    cells = {f"tap_{k}": (TAP, x, 0.0) for k, x in enumerate(taps)}
    cells["driver"] = ("damask_hsdrv_1", 0.96, 0.0)
    assert misfits(cells, widths) == []
    cells["driver"] = ("damask_hsdrv_1", 37.92, 0.0)
    assert misfits(cells, widths) == []
    cells["driver"] = ("damask_hsdrv_1", 37.44, 0.0)
    assert len(misfits(cells, widths)) == 1


def test_room_needs_a_tap_on_each_side_in_the_cell_row():
    widths = {TAP: TEMPLATE.tap_width, "damask_inv_1": 1.44}
    cells = {"tap": (TAP, 0.0, 0.0), "other": (TAP, 40.0, 5.04), "inv": ("damask_inv_1", 0.96, 0.0)}
    assert misfits(cells, widths) == ["inv (damask_inv_1) at 0.96 um in the row at 0.00 um has no tap on its right"]


def test_room_refuses_a_cell_that_the_lef_lacks():
    cells = {"tap": (TAP, 0.0, 0.0), "right": (TAP, 9.6, 0.0), "odd": ("nokit_inv_1", 0.96, 0.0)}
    with pytest.raises(AssertionError, match="the LEF has no cell nokit_inv_1"):
        misfits(cells, lef_widths())


@pytest.mark.parametrize("case, words", [("room_garbled.def", "read 2 of 3 components"),
                                         ("room_absent.def", "is missing")])
def test_garbled_or_missing_block_fails(case, words):
    with pytest.raises(AssertionError, match=words):
        placed_cells(CASES / case)


def widest_gaps(cells):
    """The widest tap-to-tap distance of the core's top and bottom rows and of its inner rows, in um"""
    rows = taps_by_row(cells)
    assert len(rows) >= 3, "the core has no inner row"
    gaps = {y: max(b - a for a, b in zip(sorted(xs), sorted(xs)[1:])) for y, xs in rows.items() if len(xs) > 1}
    assert len(gaps) == len(rows), "a row holds a single tap"
    edges = (min(rows), max(rows))
    return max(gaps[y] for y in edges), max(gap for y, gap in gaps.items() if y not in edges)


def rows_of_taps(*rows):
    return {f"tap_{y}_{k}": (TAP, x, y) for y, xs in enumerate(rows) for k, x in enumerate(xs)}


@pytest.mark.parametrize("edge_row", [[0.0, 18.24, 37.44], [37.44, 18.24, 0.0]])
@pytest.mark.parametrize("inner_row", [[0.0, 37.44, 55.68], [55.68, 0.0, 37.44]])
def test_widest_gaps_take_the_widest_of_each_kind_of_row(edge_row, inner_row):
    assert widest_gaps(rows_of_taps([0.0, 18.24], inner_row, edge_row)) == pytest.approx((19.2, 37.44))
    assert widest_gaps(rows_of_taps(edge_row, inner_row, [0.0, 18.24])) == pytest.approx((19.2, 37.44))


@pytest.mark.parametrize("rows, words", [(([0.0, 18.24], [0.0, 18.24]), "no inner row"),
                                         (([0.0, 18.24], [0.0], [0.0, 18.24]), "a row holds a single tap")])
def test_widest_gaps_refuse_a_core_they_cannot_read(rows, words):
    with pytest.raises(AssertionError, match=words):
        widest_gaps(rows_of_taps(*rows))


def test_routed_rows_take_the_template_tap_pitch():
    edge, inner = widest_gaps(placed_cells())
    print(f"hsreg8: taps up to {edge:.2f} um apart in the top and bottom rows and {inner:.2f} um in the inner row")
    assert inner == pytest.approx(TEMPLATE.tap_pitch)
    assert edge == pytest.approx(TEMPLATE.edge_room + TEMPLATE.tap_width)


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


@pytest.mark.parametrize("name", ["hsreg8", "kojima16"])
def test_slices_meet_rule_2_for_the_routed_clock_lines(name):
    from damask import hsclock, netlist
    rows = report(ROOT / "build" / "block" / name)
    pmos_line = max(rows["ckp"][2], rows["ckpb"][2])
    nmos_line = max(rows["ckn"][2], rows["cknb"][2])
    ca, cb = hsclock.slice_capacitance(netlist.read(ROOT / "cells" / "damask_hscap_1.spice"))
    slices = len(re.findall(r"^\s*damask_hscap_1\s", (ROOT / "block" / name / f"{name}.v").read_text(), re.M))
    needed = hsclock.slices_needed(pmos_line, nmos_line, ca + cb)
    print(f"clock lines {pmos_line:.2f} and {nmos_line:.2f} fF outside the driver need {needed} slices; "
          f"{name} has {slices}")
    assert slices >= needed


KOJIMA16 = ROOT / "build" / "block" / "kojima16" / "kojima16.def"

# Rows of kojima16's fixed cells and regions, counted from the bottom of the core
KOJIMA16_ROWS = {"driver": {3}, "slice_": {1, 3}, "half_flop_": {2, 3, 4}, "latch": {2, 3, 4},
                 "full_flop_": {5, 6, 7}, "clock_": {5, 6, 7}}


def test_kojima16_cells_keep_to_their_rows():
    cells = placed_cells(KOJIMA16)
    core_y = min(y for cell, _, y in cells.values())
    counts = {prefix: 0 for prefix in KOJIMA16_ROWS}
    for name, (cell, x, y) in sorted(cells.items()):
        for prefix, rows in KOJIMA16_ROWS.items():
            if name.startswith(prefix):
                row = round((y - core_y) / ROW_HEIGHT)
                print(f"{name} ({cell}): row {row}, {x:.2f} um")
                assert row in rows, f"{name} lies in row {row}, outside rows {sorted(rows)}"
                counts[prefix] += 1
    assert counts == {"driver": 1, "slice_": 18, "half_flop_": 16, "latch": 1, "full_flop_": 16, "clock_": 4}


def test_kojima16_driver_sits_in_the_middle_of_its_register():
    cells = placed_cells(KOJIMA16)
    _, driver_x, _ = cells["driver"]
    middle = driver_x + DRIVER_WIDTH / 2
    flops = [x + 6.0 for name, (_, x, _) in cells.items() if name.startswith("half_flop_")]
    left = sum(1 for x in flops if x < middle)
    print(f"driver middle at {middle:.2f} um; {left} half-swing flip-flops to its left, {len(flops) - left} to its right")
    assert abs(2 * left - len(flops)) <= 4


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
