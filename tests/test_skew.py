"""Skew bench and its post script"""

import re
import tomllib
from pathlib import Path

import pytest

from damask import skew
from damask.skew import SkewError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "skew.sp"
CASES = ROOT / "tests" / "cases"
CLOCKNET = ROOT / "build" / "block" / "hsreg8" / "hsreg8_clocknet.sp"
CONFIG = ROOT / "signoff" / "damask.toml"

# Made-up crossings. At the driver's outputs, in ns, CLK rising: CKN 70.600,
# CKNB 70.250, CKP 70.550, CKPB 70.300. CLK falling: CKN 80.580, CKNB 80.350,
# CKP 80.900, CKPB 80.340. Each latch has every line later by its own 10 to
# 17 ps, but for CKP at slave_2 on CLK falling, 4 ps later still, and CKPB at
# master_1 on CLK rising, 8 ps earlier. A master's lines stand under the pins
# that take them.
WHOLE = (CASES / "skew_whole.out").read_text()
NOT_FOUND = (CASES / "skew_not_found.out").read_text()


def crossing(tap, pin, edge):
    return f"crossing tap={tap} pin={pin} edge={edge} at="


def moved(text, tap, pin, edge, ps):
    """The log with the crossing of one pin moved by ps"""
    lines = text.splitlines()
    number = next(number for number, line in enumerate(lines) if line.startswith(crossing(tap, pin, edge)))
    at = float(lines[number].rsplit("=", 1)[1]) + ps * 1e-12
    lines[number] = f"{crossing(tap, pin, edge)}{at!r}"
    return "\n".join(lines) + "\n"


def dropped(text, *marks):
    """The log less the lines that hold every one of the marks"""
    return "".join(line for line in text.splitlines(keepends=True) if not all(mark in line for mark in marks))


def changed(old, new):
    assert WHOLE.count(old) == 1, old
    return WHOLE.replace(old, new)


def figures(text):
    found = dict(line.split(" = ") for line in skew.report(text))
    for name, value in found.items():
        print(f"skew: {name} = {value}")
    return {name: float(value) for name, value in found.items()}


# Reading the log

def test_a_whole_log_is_read():
    times = skew.read_log(WHOLE)
    assert len(times) == 9 * 4 * 2
    assert times["driver", "ckp", "fall"] == pytest.approx(80.900e-9)
    assert times["slave_2", "ckp", "fall"] == pytest.approx(80.919e-9)


@pytest.mark.parametrize("tap, pin, line", [
    ("master_0", "ckn", "cknb"), ("master_0", "cknb", "ckn"), ("master_3", "ckp", "ckpb"), ("master_3", "ckpb", "ckp"),
    ("slave_0", "ckn", "ckn"), ("slave_0", "cknb", "cknb"), ("slave_3", "ckp", "ckp"), ("slave_3", "ckpb", "ckpb"),
    ("driver", "ckn", "ckn"), ("driver", "ckpb", "ckpb"),
])
def test_a_master_takes_the_lines_crossed(tap, pin, line):
    assert skew.line_of(tap, pin) == line


def test_a_master_pin_is_read_as_the_line_it_takes():
    times = skew.read_log(WHOLE)
    assert times["master_0", "cknb", "rise"] == pytest.approx(70.260e-9)
    assert times["master_0", "ckn", "rise"] == pytest.approx(70.610e-9)
    assert skew.skews(times)["master_1", "rise", "ckpb", "ckn"] == pytest.approx(-308e-12)


def test_the_order_of_the_lines_does_not_matter():
    lines = WHOLE.splitlines()
    assert skew.report("\n".join(reversed(lines))) == skew.report(WHOLE)


@pytest.mark.parametrize("text, message", [
    (dropped(WHOLE, "tap=slave_3 pin=ckpb edge=rise"), "no crossing of ckpb at slave_3 on CLK rising"),
    (dropped(WHOLE, "tap=master_2 pin=ckn edge=fall"), "no crossing of ckn at master_2 on CLK falling"),
    (dropped(WHOLE, "tap=driver "), "no crossing of ckn at driver on CLK rising"),
    (dropped(WHOLE, "crossing "), "no crossing lines"),
    (WHOLE + "crossing tap=slave_0 pin=ckn edge=rise at=7.0611E-08\n", "ckn at slave_0 on CLK rising appears twice"),
    (WHOLE + "crossing tap=slave_0 pin=ckn edge=rise at=7.0700E-08\n", "ckn at slave_0 on CLK rising appears twice"),
    (NOT_FOUND, "ngspice found no crossing of cknb at slave_1 on CLK falling"),
    (changed("slave_1 pin=ckp edge=rise at=7.056300E-08", "slave_1 pin=ckp edge=rise at=7.05.6300E-08"),
     "at=7.05.6300E-08 is not a time"),
    (changed("slave_1 pin=ckp edge=rise at=7.056300E-08", "slave_1 pin=ckp edge=rise at=nan"), "at=nan is not a time"),
    (changed("slave_1 pin=ckp edge=rise at=7.056300E-08", "slave_1 pin=ckp edge=rise"), "garbled crossing line"),
    (changed("slave_1 pin=ckp edge=rise at=7.056300E-08", "slave_1 pin=ckp edge=rise at=7.056300E-08 extra"),
     "garbled crossing line"),
    (changed("slave_1 pin=ckp edge=rise at=7.056300E-08", "slave_1 edge=rise at=7.056300E-08"), "garbled crossing line"),
    (changed("tap=slave_1 pin=ckp edge=rise", "tap=slave_4 pin=ckp edge=rise"), "unknown tap, pin or edge"),
    (changed("tap=slave_1 pin=ckp edge=rise", "tap=slave_1 pin=ck edge=rise"), "unknown tap, pin or edge"),
    (changed("tap=slave_1 pin=ckp edge=rise", "tap=slave_1 pin=ckp edge=both"), "unknown tap, pin or edge"),
])
def test_a_missing_or_garbled_line_fails(text, message):
    with pytest.raises(SkewError, match=message):
        skew.read_log(text)


# The figures

def test_figures_of_a_made_up_log_match_the_hand_calculation():
    found = figures(WHOLE)

    # At the driver CKP comes 80.900 - 80.350 ns after CKNB on CLK falling,
    # and CKPB 70.300 - 70.600 ns before CKN on CLK rising
    assert found["driver_pmos_late_ps"] == pytest.approx(550.0)
    assert found["driver_pmos_early_ps"] == pytest.approx(-300.0)

    # slave_2 adds 4 ps to the first and master_1 8 ps to the second
    assert found["pmos_late_ps"] == pytest.approx(554.0)
    assert found["pmos_early_ps"] == pytest.approx(-308.0)
    assert found["network_part_ps"] == pytest.approx(8.0)


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_the_worst_of_two_unequal_skews_is_picked_in_either_order(first, second):
    text = moved(WHOLE, "slave_0", "ckp", "fall", 4 + first)
    text = moved(text, "slave_3", "ckp", "fall", 4 + second)
    text = moved(text, "slave_0", "ckpb", "rise", -8 - first)
    text = moved(text, "slave_3", "ckpb", "rise", -8 - second)
    found = figures(text)
    assert found["pmos_late_ps"] == pytest.approx(557.0)
    assert found["pmos_early_ps"] == pytest.approx(-311.0)
    assert found["network_part_ps"] == pytest.approx(11.0)


@pytest.mark.parametrize("shift", [-0.1, 0.1])
def test_a_skew_just_either_side_of_554_ps_is_read_as_it_is(shift):
    text = moved(WHOLE, "slave_2", "ckp", "fall", shift)
    text = moved(text, "master_1", "ckp", "rise", -shift)
    found = figures(text)
    assert found["pmos_late_ps"] == pytest.approx(554.0 + shift)
    assert found["pmos_early_ps"] == pytest.approx(-308.0 - shift)


def test_the_driver_outputs_count_for_no_latch():
    found = figures(moved(WHOLE, "driver", "ckp", "fall", 30))
    assert found["driver_pmos_late_ps"] == pytest.approx(580.0)
    assert found["pmos_late_ps"] == pytest.approx(554.0)

    # Every latch but slave_2 now lies 30 ps short of the driver on CKP
    assert found["network_part_ps"] == pytest.approx(30.0)


# The post script's command line

def test_main_reads_the_log_of_the_signoff_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(WHOLE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert skew.main([]) == 0
    printed = capsys.readouterr()
    assert printed.out.splitlines()[:2] == ["pmos_late_ps = 554.0", "pmos_early_ps = -308.0"]
    assert "slave_2, CKP after CKNB on CLK falling" in printed.err


@pytest.mark.parametrize("text", [None, "", NOT_FOUND, dropped(WHOLE, "tap=slave_3 pin=ckpb edge=rise"),
                                  WHOLE + "crossing tap=slave_0 pin=ckn edge=rise at=7.0611E-08\n"])
def test_main_fails_and_names_the_log(tmp_path, capsys, text):
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    assert skew.main([str(path)]) == 1
    assert str(path) in capsys.readouterr().err


def test_main_fails_on_a_log_that_is_not_text(tmp_path):
    path = tmp_path / "run.log"
    path.write_bytes(WHOLE.encode() + b"\xff\xfe garbage\n")
    assert skew.main([str(path)]) == 1


def test_main_without_a_log_or_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert skew.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# The bench and its deck

def test_the_bench_has_its_post_script_and_no_row():
    config = tomllib.loads(CONFIG.read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "skew")
    assert bench["deck"] == "benches/skew.sp"
    assert bench["post"] == "python3 -m damask.skew"
    assert not [row["name"] for row in config["spec"] if row["figure"].startswith("skew.")]


def test_the_deck_echoes_each_crossing_it_measures_once():
    lines = DECK.read_text().splitlines()
    echoed = []
    for number, line in enumerate(lines):
        match = re.fullmatch(r'echo "crossing tap=(\w+) pin=(\w+) edge=(\w+) at=\$&t_(\w+)"', line)
        if not match:
            continue
        tap, pin, edge, name = match.groups()
        assert name == f"{tap}_{pin}_{edge}", line
        node = pin if tap == skew.DRIVER else f"xnetwork.{tap}_{pin}"
        level = "nmos_level" if pin in skew.NMOS_LINES else "pmos_level"
        delay = {"rise": "69n", "fall": "79n"}[edge]
        assert lines[number - 1] == (f"meas tran t_{name} when v({node})=$&{level} cross=1 td={delay} > /dev/null")
        echoed.append((tap, pin, edge))
    print(f"skew.sp: {len(echoed)} crossings echoed")
    assert sorted(echoed) == sorted((tap, pin, edge) for tap in skew.TAPS for pin in skew.PINS for edge in skew.EDGES)


def test_every_node_of_the_deck_is_in_the_generated_network():
    assert CLOCKNET.is_file(), f"{CLOCKNET.relative_to(ROOT)} is missing: make block writes it, so run it first"
    text = CLOCKNET.read_text()
    body = text[text.index(".subckt hsreg8_clocknet "):text.index(".ends hsreg8_clocknet")]
    nodes = {node for line in body.splitlines()[1:] for node in line.split()[1:]}
    ports = body.splitlines()[0].split()[2:]
    probed = set(re.findall(r"xnetwork\.(\w+)", DECK.read_text()))
    print(f"skew.sp: {len(probed)} nodes of the network probed")
    assert len(probed) == 32
    assert probed <= nodes, sorted(probed - nodes)
    instance = [line.split() for line in DECK.read_text().splitlines() if line.startswith("xnetwork ")]
    assert len(instance) == 1 and instance[0][-1] == "hsreg8_clocknet"
    assert len(instance[0]) - 2 == len(ports)
