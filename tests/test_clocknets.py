"""Clock-net balance tests"""

from pathlib import Path

import pytest

from damask import clocknets
from damask.clocknets import ClockNetError

ROOT = Path(__file__).parent.parent
REPORT = ROOT / "build" / "block" / "hsreg8" / "net_capacitance.txt"


def report(tmp_path, rows):
    path = tmp_path / "net_capacitance.txt"
    lines = ["net                 pins_fF    wire_fF   total_fF"]
    lines += [f"{name:<16} {pins:10.3f} {wire:10.3f} {pins + wire:10.3f}" for name, pins, wire in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


BALANCED = [("ckn", 20.0, 10.0), ("cknb", 20.0, 10.0), ("ckp", 20.0, 10.0), ("ckpb", 20.0, 10.0)]


def test_balanced_nets_pass(tmp_path):
    ratios = clocknets.check(clocknets.read_report(report(tmp_path, BALANCED)))
    assert [ratio for _, _, ratio in ratios] == [1.0, 1.0]


@pytest.mark.parametrize("pmos_wire, refused", [(12.37, False), (12.41, True), (7.63, False), (7.59, True)])
def test_pmos_net_just_past_the_margin_is_refused_either_way(tmp_path, pmos_wire, refused):
    # 30 fF on CKN: 8% is 2.4 fF, so CKPB of 32.4 fF or 27.6 fF is the limit
    rows = [("ckpb", 20.0, pmos_wire) if name == "ckpb" else (name, pins, wire) for name, pins, wire in BALANCED]
    totals = clocknets.read_report(report(tmp_path, rows))
    if refused:
        with pytest.raises(ClockNetError, match="outside"):
            clocknets.check(totals)
    else:
        clocknets.check(totals)


@pytest.mark.parametrize("order", [0, 1])
def test_either_net_of_a_pair_larger_is_refused(order):
    pair = (33.0, 30.0) if order == 0 else (30.0, 33.0)
    totals = {"ckp": pair[0], "cknb": pair[1], "ckpb": 30.0, "ckn": 30.0}
    with pytest.raises(ClockNetError, match="ckp has"):
        clocknets.check(totals)


@pytest.mark.parametrize("rows, words", [
    (BALANCED[:3], "no net ckpb"),
    ([*BALANCED[:3], ("ckpb", 20.0, 10.0), ("ckpb", 20.0, 10.0)], "cannot read"),
])
def test_missing_or_doubled_net_fails(tmp_path, rows, words):
    with pytest.raises(ClockNetError, match=words):
        clocknets.check(clocknets.read_report(report(tmp_path, rows)))


@pytest.mark.parametrize("text, words", [
    ("", "header"),
    ("net pins wire total\nckn 1 2 3\n", "header"),
    ("net                 pins_fF    wire_fF   total_fF\nckn 20.0 ten 30.0\n", "cannot read"),
    ("net                 pins_fF    wire_fF   total_fF\nckn 20.0 10.0 35.0\n", "cannot read"),
])
def test_garbled_report_fails(tmp_path, text, words):
    path = tmp_path / "net_capacitance.txt"
    path.write_text(text)
    with pytest.raises(ClockNetError, match=words):
        clocknets.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ClockNetError, match="no net report"):
        clocknets.read_report(tmp_path / "absent.txt")
    assert clocknets.main([str(tmp_path / "absent.txt")]) == 1


def test_routed_hsreg8_clock_nets_balance_within_rule_1():
    totals = clocknets.read_report(REPORT)
    for pmos, nmos, ratio in clocknets.check(totals):
        print(f"hsreg8: {pmos} {totals[pmos]:.3f} fF against {nmos} {totals[nmos]:.3f} fF, ratio {ratio:.4f}")
