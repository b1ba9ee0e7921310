"""Clock-net balance tests"""

from pathlib import Path

import pytest

from damask import clocknets
from damask.clocknets import ClockNetError

ROOT = Path(__file__).parent.parent

# The driver's pins and the net each sits on in the hand-written blocks
DRIVER_PINS = {"CLK": "clk", "CKN": "ckn", "CKNB": "cknb", "CKP": "ckp", "CKPB": "ckpb"}
HEADER = "net                 pins_fF    wire_fF   total_fF"


def block(tmp_path, ground, coupling=(), pins=20.0, nets=None, cells=None, wire=None):
    """A driver, one latch and a quiet net as a SPEF and its net report, capacitances in fF

    Each net carries its ground capacitance and its couplings on one inner node;
    a coupling goes into the sections of both its nets, as OpenRCX writes it.
    """
    nets = dict(DRIVER_PINS) if nets is None else nets
    cells = {"driver": "damask_hsdrv_1"} if cells is None else cells
    members = {net: [] for net in {*nets.values(), *ground, "data"}}
    for pin, net in nets.items():
        members[net] += [(f"{instance}:{pin}", cell) for instance, cell in cells.items()]
        if pin != "CLK":
            members[net].append((f"latch:{pin}", "damask_c2latch_1"))
    members["data"].append(("latch:D", "damask_c2latch_1"))

    sections, rows = [], [HEADER]
    for net, conn in sorted(members.items()):
        caps = [f"{net}:1 {ground.get(net, 0.0) / 1000:.6g}"]
        caps += [f"{a}:1 {b}:1 {value / 1000:.6g}" for a, b, value in coupling if net in (a, b)]
        total = ground.get(net, 0.0) + sum(value for a, b, value in coupling if net in (a, b))
        lines = [f"*D_NET {net} {total / 1000:.6g}", "*CONN"]
        lines += [f"*I {node} {'O' if cell == 'damask_hsdrv_1' and not node.endswith(':CLK') else 'I'} *D {cell}"
                  for node, cell in conn]
        lines += ["*CAP", *[f"{number} {cap}" for number, cap in enumerate(caps, 1)], "*RES"]
        lines += [f"{number} {net}:1 {node} 10" for number, (node, _) in enumerate(conn, 1)]
        sections.append("\n".join([*lines, "*END", ""]))
        report_wire = total if wire is None else wire.get(net, total)
        net_pins = pins if net in nets.values() and net != nets.get("CLK") else 0.0
        rows.append(f"{net:<16} {net_pins:10.3f} {report_wire:10.3f} {net_pins + report_wire:10.3f}")

    spef = tmp_path / "block.spef"
    spef.write_text("\n".join(['*SPEF "ieee 1481-1999"', '*DESIGN "block"', "*DIVIDER /", "*DELIMITER :",
                               "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
                              + sections))
    report = tmp_path / "net_capacitance.txt"
    report.write_text("\n".join(rows) + "\n")
    return report, spef


BALANCED = {"ckn": 10.0, "cknb": 10.0, "ckp": 10.0, "ckpb": 10.0}


def switched(lines):
    return {name: round(line.switched, 6) for name, line in lines.items()}


def test_balanced_lines_pass(tmp_path):
    lines = clocknets.read(*block(tmp_path, BALANCED))
    assert switched(lines) == {"ckn": 30.0, "cknb": 30.0, "ckp": 30.0, "ckpb": 30.0}
    assert [ratio for _, _, ratio in clocknets.check(lines)] == [1.0, 1.0]


def test_coupling_between_opposing_lines_breaks_matched_totals(tmp_path):
    # Design review, finding 20: 150 fF on every line, 40 fF of CKN's and CKNB's between them
    ground = {"ckn": 60.0, "cknb": 60.0, "ckp": 100.0, "ckpb": 100.0}
    lines = clocknets.read(*block(tmp_path, ground, [("ckn", "cknb", 40.0)], pins=50.0))
    assert switched(lines) == {"ckn": 190.0, "cknb": 190.0, "ckp": 150.0, "ckpb": 150.0}
    with pytest.raises(ClockNetError, match=r"ckpb switches 150.000 fF against 190.000 fF on ckn, a ratio of 0.7895"):
        clocknets.check(lines)


def test_coupling_between_lines_that_move_together_drops_out(tmp_path):
    # The same 40 fF between CKN and CKP, and between CKPB and CKNB, leaves 110 fF on each line
    ground = {"ckn": 60.0, "cknb": 60.0, "ckp": 60.0, "ckpb": 60.0}
    coupling = [("ckn", "ckp", 40.0), ("ckpb", "cknb", 40.0)]
    lines = clocknets.read(*block(tmp_path, ground, coupling, pins=50.0))
    assert switched(lines) == {"ckn": 110.0, "cknb": 110.0, "ckp": 110.0, "ckpb": 110.0}
    assert [ratio for _, _, ratio in clocknets.check(lines)] == [1.0, 1.0]


# 30 fF on each line: the PMOS line may reach 32.4 fF and the NMOS line 30 / 0.92 = 32.609 fF
@pytest.mark.parametrize("pmos, nmos", clocknets.PAIRS)
@pytest.mark.parametrize("larger, ground, refused", [
    ("pmos", 12.39, False), ("pmos", 12.41, True),
    ("nmos", 12.60, False), ("nmos", 12.61, True),
])
def test_either_line_of_a_pair_just_past_the_margin_is_refused(tmp_path, pmos, nmos, larger, ground, refused):
    grown = pmos if larger == "pmos" else nmos
    lines = clocknets.read(*block(tmp_path, {**BALANCED, grown: ground}))
    print(f"{grown} at {lines[grown].switched:.3f} fF: ratio {lines[pmos].switched / lines[nmos].switched:.5f}")
    if refused:
        with pytest.raises(ClockNetError, match=f"{pmos} switches .* on {nmos}, .* outside 1 \\+- 0.08"):
            clocknets.check(lines)
    else:
        clocknets.check(lines)


def test_coupling_between_ckn_and_ckpb_counts_twice_on_both(tmp_path):
    lines = clocknets.read(*block(tmp_path, BALANCED, [("ckn", "ckpb", 5.0)]))
    assert (lines["ckn"].coupling, lines["ckpb"].coupling) == (5.0, 5.0)
    assert switched(lines) == {"ckn": 40.0, "cknb": 30.0, "ckp": 30.0, "ckpb": 40.0}


def test_coupling_to_a_quiet_net_counts_once(tmp_path):
    lines = clocknets.read(*block(tmp_path, BALANCED, [("ckp", "data", 4.0)]))
    assert switched(lines)["ckp"] == 34.0


# 3 fF from CKPB to CLK: CLK moves +2 while CKPB moves -1 (in VDD/2), a weight of
# 1 - 2 / -1 = 3, so CKPB switches 20 + 10 + 3 x 3 = 39 fF; CKN moves +1 with CLK,
# a weight of 1 - 2 / 1 = -1, and switches 20 + 10 - 3 = 27 fF
@pytest.mark.parametrize("line, expected", [("ckn", 27.0), ("cknb", 39.0), ("ckp", 27.0), ("ckpb", 39.0)])
def test_coupling_to_clk_counts_with_its_weight(tmp_path, line, expected):
    lines = clocknets.read(*block(tmp_path, BALANCED, [(line, "clk", 3.0)]))
    assert switched(lines)[line] == expected


def test_clock_nets_are_found_by_the_driver_pins(tmp_path):
    # The net named ckp sits on the driver's CKN pin and the other way round
    nets = {**DRIVER_PINS, "CKN": "ckp", "CKP": "ckn"}
    lines = clocknets.read(*block(tmp_path, {**BALANCED, "ckn": 12.0}, nets=nets))
    assert (lines["ckn"].net, lines["ckp"].net) == ("ckp", "ckn")
    assert switched(lines) == {"ckn": 30.0, "cknb": 30.0, "ckp": 32.0, "ckpb": 30.0}


@pytest.mark.parametrize("missing", ["report", "spef"])
def test_missing_file_fails(tmp_path, missing):
    report, spef = block(tmp_path, BALANCED)
    (report if missing == "report" else spef).unlink()
    with pytest.raises(ClockNetError, match="no net report" if missing == "report" else "no SPEF file"):
        clocknets.read(report, spef)


@pytest.mark.parametrize("pin", ["CKNB", "CLK"])
def test_driver_pin_on_no_net_fails(tmp_path, pin):
    nets = {name: net for name, net in DRIVER_PINS.items() if name != pin}
    with pytest.raises(ClockNetError, match=f"the driver's pin {pin} is on no net"):
        clocknets.read(*block(tmp_path, BALANCED, nets=nets))


def test_clock_net_missing_from_the_report_fails(tmp_path):
    report, spef = block(tmp_path, BALANCED)
    report.write_text("".join(line for line in report.read_text().splitlines(True)
                              if not line.startswith("ckpb ")))
    with pytest.raises(ClockNetError, match="the net report has no net ckpb, on the driver's pin CKPB"):
        clocknets.read(report, spef)


@pytest.mark.parametrize("cells, words", [
    ({"driver": "damask_inv_1"}, "0 instances of damask_hsdrv_1"),
    ({"driver": "damask_hsdrv_1", "spare": "damask_hsdrv_1"},
     "2 instances of damask_hsdrv_1, one expected: driver, spare"),
])
def test_block_without_one_driver_fails(tmp_path, cells, words):
    with pytest.raises(ClockNetError, match=words):
        clocknets.read(*block(tmp_path, BALANCED, cells=cells))


def test_driver_pins_sharing_a_net_fail(tmp_path):
    nets = {**DRIVER_PINS, "CKP": "ckn"}
    with pytest.raises(ClockNetError, match="the driver's pins CKN, CKP share a net"):
        clocknets.read(*block(tmp_path, BALANCED, nets=nets))


# The SPEF gives ckn 10 fF of wire
@pytest.mark.parametrize("wire, refused", [(10.001, False), (9.999, False), (10.003, True), (9.997, True)])
def test_report_wire_must_match_the_spef(tmp_path, wire, refused):
    files = block(tmp_path, BALANCED, wire={"ckn": wire})
    if refused:
        with pytest.raises(ClockNetError, match="net ckn has 10.0000 fF in the SPEF but .* not of one run"):
            clocknets.read(*files)
    else:
        clocknets.read(*files)


@pytest.mark.parametrize("old, new, words", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", "no C_UNIT line"),
    ("ckn:1 0.01\n", "ckn:1 0.0l\n", "'0.0l' is not a number"),
    ("*CAP\n1 ckn:1", "*CAP\n1 ckn:1 ckn:2 0.01\n2 ckn:1", "capacitances add up"),
    ("1 ckn:1 driver:CKN 10\n", "1 ckn:1 driver:CKN\n", "cannot read '1 ckn:1 driver:CKN'"),
])
def test_garbled_spef_fails(tmp_path, old, new, words):
    report, spef = block(tmp_path, BALANCED)
    assert old in spef.read_text()
    spef.write_text(spef.read_text().replace(old, new, 1))
    with pytest.raises(ClockNetError, match=words):
        clocknets.read(report, spef)


@pytest.mark.parametrize("old, new, words", [
    # A ground capacitance on a pin of another net
    ("*CAP\n1 ckn:1 0.01", "*CAP\n1 latch:D 0.01", "net ckn lists a ground capacitance on latch:D, a node of net data"),
    # A coupling with neither node on the line
    ("*CAP\n1 ckn:1 0.01", "*CAP\n1 ckn:1 0\n2 latch:D clk:1 0.01",
     "net ckn lists a coupling between latch:D and clk:1, nodes of nets data and clk"),
    # A coupling to a node on no net
    ("*CAP\n1 ckn:1 0.01", "*CAP\n1 ckn:1 0\n2 ckn:1 spare:A 0.01", "node spare:A belongs to no net"),
])
def test_capacitance_off_the_line_fails(tmp_path, old, new, words):
    report, spef = block(tmp_path, BALANCED)
    assert old in spef.read_text()
    spef.write_text(spef.read_text().replace(old, new, 1))
    with pytest.raises(ClockNetError, match=words):
        clocknets.read(report, spef)


@pytest.mark.parametrize("rows, words", [
    ([("ckpb", 20.0, 10.0), ("ckpb", 20.0, 10.0)], "cannot read"),
    ([("ckpb", 20.0, 10.0, 35.0)], "cannot read"),
])
def test_doubled_or_unbalanced_report_row_fails(tmp_path, rows, words):
    path = tmp_path / "net_capacitance.txt"
    lines = [HEADER] + [f"{row[0]} {row[1]} {row[2]} {row[3] if len(row) > 3 else row[1] + row[2]}" for row in rows]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ClockNetError, match=words):
        clocknets.read_report(path)


@pytest.mark.parametrize("text, words", [
    ("", "header"),
    ("net pins wire total\nckn 1 2 3\n", "header"),
    (f"{HEADER}\nckn 20.0 ten 30.0\n", "line 2: cannot read 'ckn 20.0 ten 30.0'"),
    (f"{HEADER}\nckn 20.0 10.0\n", "cannot read"),
])
def test_garbled_report_fails(tmp_path, text, words):
    path = tmp_path / "net_capacitance.txt"
    path.write_text(text)
    with pytest.raises(ClockNetError, match=words):
        clocknets.read_report(path)


def test_check_refuses_a_missing_line_or_a_line_without_charge(tmp_path):
    lines = clocknets.read(*block(tmp_path, BALANCED))
    with pytest.raises(ClockNetError, match="no clock line ckpb"):
        clocknets.check({name: line for name, line in lines.items() if name != "ckpb"})
    lines["ckn"].pins = -10.0
    with pytest.raises(ClockNetError, match="line ckn switches 0.000 fF, no charge"):
        clocknets.check(lines)


def test_command_line(tmp_path, capsys):
    report, spef = block(tmp_path, BALANCED)
    assert clocknets.main([str(report)]) == 2
    assert "give the block's net_capacitance.txt and its SPEF" in capsys.readouterr().err
    assert clocknets.main([str(report), str(spef)]) == 0
    assert "ckpb 30.000 fF against ckn 30.000 fF, ratio 1.0000" in capsys.readouterr().out
    assert clocknets.main([str(report), str(tmp_path / "absent.spef")]) == 1
    assert capsys.readouterr().err.startswith("clocknets: ")
    unbalanced = block(tmp_path, {**BALANCED, "cknb": 20.0})
    assert clocknets.main([str(path) for path in unbalanced]) == 1
    assert "clocknets: ckp switches 30.000 fF against 40.000 fF on cknb" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["hsreg8", "kojima16"])
def test_routed_clock_lines_balance_within_rule_1(name):
    folder = ROOT / "build" / "block" / name
    lines = clocknets.read(folder / "net_capacitance.txt", folder / f"{name}.spef")
    for line in lines.values():
        print(f"{name}: {clocknets.describe(line)}")
    for pmos, nmos, ratio in clocknets.check(lines):
        print(f"{name}: {pmos} {lines[pmos].switched:.3f} fF against {nmos} {lines[nmos].switched:.3f} fF, "
              f"ratio {ratio:.4f}")
