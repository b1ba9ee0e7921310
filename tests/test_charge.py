"""Charge bench and its post script"""

import tomllib
from pathlib import Path

import pytest

from handdeck import ideal_run
from damask import charge
from damask.charge import ChargeError, Edge

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
CLOCKNET = ROOT / "build" / "block" / "hsreg8" / "hsreg8_clocknet.sp"
CONFIG = ROOT / "signoff" / "damask.toml"
VDD = 3.3

# Made-up edges at 3.3 V, charges in C. Rising: the driver's own CKPB 10 fF and
# CKN 6 fF, with 150 fF and 100 fF beyond the pins. Falling: its own CKP 8 fF
# and CKNB 4 fF, with 90 fF and 120 fF beyond. An unloaded driver held at V
# gives C_P (3.3 V - V) - C_N V, at 1.485 V in cases 0 and 2 and at 1.815 V in
# case 1.
RISE = "vdd=3.3 pmos=2.475e-13 nmos=1.65e-13 net=8.91e-14"
FALL = "vdd=3.3 pmos=1.485e-13 nmos=1.98e-13 net=-4.29e-14"
UNLOADED = {("rise", 0.45): "own=9.24e-15 level=0.45", ("rise", 0.55): "own=3.96e-15 level=0.55",
       ("fall", 0.45): "own=8.58e-15 level=0.45", ("fall", 0.55): "own=4.62e-15 level=0.55"}


def whole(rise=RISE, fall=FALL):
    """The charge lines of every case, cycle and edge"""
    return [f"charge case={case} cycle={cycle} edge={edge} {rise if edge == 'rise' else fall} "
            f"{UNLOADED[edge, 0.55 if case == 1 else 0.45]}"
            for case in charge.CASES for cycle in charge.CYCLES for edge in charge.EDGES]


def log(lines):
    return "\n".join(["Note: a line ngspice prints", *lines, "ngspice-45 done"]) + "\n"


def dropped(*marks):
    """The whole log less the lines that hold every one of the marks"""
    return [line for line in whole() if not all(mark in line for mark in marks)]


def changed(old, new, number=0):
    lines = whole()
    assert old in lines[number]
    lines[number] = lines[number].replace(old, new)
    return lines


def figures(lines):
    """Every value of each figure line, by name"""
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# Reading the log

def test_a_whole_log_is_read():
    edges = charge.read_log(log(whole()))
    assert sorted(edges) == sorted((case, edge) for case in (0, 1, 2) for edge in ("rise", "fall"))
    assert edges[2, "rise"] == Edge(3.3, 2.475e-13, 1.65e-13, 8.91e-14, 9.24e-15, 3.96e-15)
    assert edges[0, "fall"] == Edge(3.3, 1.485e-13, 1.98e-13, -4.29e-14, 8.58e-15, 4.62e-15)


def test_each_edge_is_the_mean_of_its_two_cycles():
    lines = whole()
    lines[7] = lines[7].replace("nmos=1.98e-13", "nmos=2.18e-13")
    assert lines[7].startswith("charge case=1 cycle=2 edge=fall")
    assert charge.read_log(log(lines))[1, "fall"].nmos == pytest.approx(2.08e-13)


@pytest.mark.parametrize("lines, message", [
    (dropped("case=2 cycle=1 "), "no charge for case 2, cycle 1, rise"),
    (dropped("case=1 ", "edge=fall"), "no charge for case 1, cycle 1, fall"),
    (dropped("case=0 cycle=2 edge=rise"), "no charge for case 0, cycle 2, rise"),
    (changed("net=8.91e-14", "net=8.9.1e-14"), "net=8.9.1e-14 is not a number"),
    (changed("own=9.24e-15", "own=nan"), "own=nan is not a number"),
    (changed(" own=9.24e-15", ""), "charge line has"),
    (changed("level=0.45", "level="), "charge line has"),
    (changed("level=0.45", "level=0.45 temp=27"), "charge line has"),
    (changed("level=0.45", "level=0.5"), "held at 0.5 VDD, not 0.45 or 0.55"),
    ([line.replace("own=3.96e-15 level=0.55", "own=9.24e-15 level=0.45") for line in whole()],
     "no case held the unloaded driver at the high level"),
    ([*whole(), whole()[5]], "case 1, cycle 1, fall appears twice"),
    ([*whole(), whole()[0].replace("case=0", "case=3")], "unknown cases or edges"),
    ([*whole(), whole()[0].replace("cycle=1", "cycle=3")], "unknown cases or edges"),
    ([*whole(), whole()[0].replace("edge=rise", "edge=both")], "unknown cases or edges"),
])
def test_a_missing_or_garbled_line_fails(lines, message):
    with pytest.raises(ChargeError, match=message):
        charge.read_log(log(lines))


def test_a_key_given_twice_in_a_line_fails():
    with pytest.raises(ChargeError):
        charge.read_log(log(changed("pmos=2.475e-13", "pmos=2.475e-13 pmos=9e-13")))


# One edge's pair of lines

def unloaded(own_pmos, own_nmos):
    """Net charges of the unloaded drivers held at 0.45 and 0.55 VDD"""
    return {"low": own_pmos * 0.55 * VDD - own_nmos * 0.45 * VDD,
            "high": own_pmos * 0.45 * VDD - own_nmos * 0.55 * VDD}


@pytest.mark.parametrize("own_pmos, own_nmos, refused", [
    (10e-15, -0.1e-15, True), (10e-15, 0.1e-15, False),
    (-0.1e-15, 6e-15, True), (0.1e-15, 6e-15, False),
])
def test_driver_with_negative_own_capacitance_is_refused(own_pmos, own_nmos, refused):
    edge = Edge(VDD, 2.475e-13, 1.65e-13, 8.91e-14, **unloaded(own_pmos, own_nmos))
    if refused:
        with pytest.raises(ChargeError, match="own line capacitance"):
            charge.pair(edge)
    else:
        one = charge.pair(edge)
        assert one.own_pmos == pytest.approx(own_pmos * VDD / 2)
        assert one.own_nmos == pytest.approx(own_nmos * VDD / 2)


@pytest.mark.parametrize("nmos, refused", [(-1e-18, True), (0.0, True), (1e-18, False)])
def test_nmos_line_that_took_no_charge_is_refused(nmos, refused):
    # The PMOS pin reads the whole charge less the driver's own 10 fF at 1.65 V
    edge = Edge(VDD, 6e-15 * VDD / 2 + nmos + 8.91e-14 - 10e-15 * VDD / 2, nmos, 8.91e-14,
                **unloaded(10e-15, 6e-15))
    if refused:
        with pytest.raises(ChargeError, match="NMOS line took"):
            charge.pair(edge)
    else:
        assert charge.pair(edge).nmos == pytest.approx(6e-15 * VDD / 2 + nmos)


@pytest.mark.parametrize("net, refused", [(-175.0e-15, True), (-174.8e-15, False)])
def test_pmos_line_without_whole_charge_is_refused(net, refused):
    # The NMOS line's whole charge is 174.9 fC: 100 fF beyond its pin and 6 fF its own, at 1.65 V
    edge = Edge(VDD, 174.9e-15 + net - 10e-15 * VDD / 2, 1.65e-13, net, **unloaded(10e-15, 6e-15))
    if refused:
        with pytest.raises(ChargeError, match="PMOS line's whole charge"):
            charge.pair(edge)
    else:
        assert charge.pair(edge).pmos == pytest.approx(0.1e-15, abs=1e-18)


def test_pmos_reading_against_the_net_charge_fails():
    # Through its pin CKPB gave -247.5 fC, where CKN and the held rail say +247.5 fC
    with pytest.raises(ChargeError):
        charge.report(log(whole(rise=RISE.replace("pmos=2.475e-13", "pmos=-2.475e-13"))))


@pytest.mark.parametrize("share, refused", [(1.101, True), (1.099, False), (0.899, True), (0.901, False)])
def test_pmos_reading_just_past_the_agreement_is_refused_either_way(share, refused):
    # The whole PMOS charge is 100 fF and the NMOS 106 fF at 1.65 V; the pin
    # reads the whole less the driver's own 10 fF
    whole_pmos = 100e-15 * VDD / 2
    edge = Edge(VDD, share * whole_pmos - 10e-15 * VDD / 2, 100e-15 * VDD / 2, -6e-15 * VDD / 2,
                **unloaded(10e-15, 6e-15))
    if refused:
        with pytest.raises(ChargeError, match="apart"):
            charge.pair(edge)
    else:
        assert charge.pair(edge).pmos == pytest.approx(whole_pmos)


def test_figures_of_a_made_up_log_match_the_hand_calculation():
    found = figures(charge.report(log(whole())))
    for name, values in found.items():
        print(f"charge: {name} = {values}")

    # Own lines: (low - high) / 0.33 V is C_P + C_N, 16 fF rising and 12 fF
    # falling, and (low + (C_P + C_N) x 1.485 V) / 3.3 V is C_P
    assert found["driver_ckpb_charge_fc"] == pytest.approx([10 * 1.65], abs=0.002)
    assert found["driver_ckn_charge_fc"] == pytest.approx([6 * 1.65], abs=0.002)
    assert found["driver_ckp_charge_fc"] == pytest.approx([8 * 1.65], abs=0.002)
    assert found["driver_cknb_charge_fc"] == pytest.approx([4 * 1.65], abs=0.002)

    # Whole charges: NMOS lines 165 + 9.9 and 198 + 6.6 fC, PMOS lines those plus the net
    for case in (0, 1, 2):
        assert found[f"case{case}_ckpb_charge_fc"] == pytest.approx([264.0], abs=0.002)
        assert found[f"case{case}_ckn_charge_fc"] == pytest.approx([174.9], abs=0.002)
        assert found[f"case{case}_ckp_charge_fc"] == pytest.approx([161.7], abs=0.002)
        assert found[f"case{case}_cknb_charge_fc"] == pytest.approx([204.6], abs=0.002)

    # 160 / 106 fF, 98 / 124 fF, and 258 fF of PMOS lines in 488 fF in all
    assert found["ckpb_ckn_ratio"] == pytest.approx([1.5094] * 3, abs=1e-4)
    assert found["ckp_cknb_ratio"] == pytest.approx([0.7903] * 3, abs=1e-4)
    assert found["predicted_ratio"] == pytest.approx([0.5287] * 3, abs=1e-4)


# The post script's command line

def test_main_reads_the_log_of_the_signoff_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(whole()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert charge.main([]) == 0
    assert "ckp_cknb_ratio = 0.7903" in capsys.readouterr().out.splitlines()


def test_main_fails_on_a_missing_or_garbled_log(tmp_path, capsys):
    assert charge.main([str(tmp_path / "absent.log")]) == 1
    assert "absent.log" in capsys.readouterr().err
    garbled = tmp_path / "run.log"
    garbled.write_text(log(dropped("case=1 cycle=1 edge=rise")))
    assert charge.main([str(garbled)]) == 1
    assert "no charge for case 1, cycle 1, rise" in capsys.readouterr().err


def test_main_without_a_log_or_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert charge.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_fails_on_a_log_at_zero_supply(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(whole(rise=RISE.replace("vdd=3.3", "vdd=0"))))
    assert charge.main([str(path)]) == 1


def test_main_fails_on_a_log_that_is_not_text(tmp_path):
    path = tmp_path / "run.log"
    path.write_bytes(log(whole()).encode() + b"\xff\xfe garbage\n")
    assert charge.main([str(path)]) == 1


# The bench on ideal elements

OWN = {"ckpb": 10, "ckn": 6, "ckp": 8, "cknb": 4}
ROWS = {"charge_ckpb_ckn": ("ckpb", "ckn"), "charge_ckp_cknb": ("ckp", "cknb")}


def run_bench(tmp_path, loads):
    """Figures of the charge bench's body on the ideal driver, with the load in fF on each line"""
    title = ("charge bench on the ideal driver, loads "
             + ", ".join(f"{line} {value:.2f} fF" for line, value in loads.items()))
    printed = ideal_run(tmp_path, title,
                        ".param " + " ".join(f"{line}_load={value:.4f}f" for line, value in loads.items()),
                        (CASES / "ideal_driver.spice").read_text(),
                        (CASES / "charge_ideal_load.spice").read_text(),
                        (BENCHES / "charge.inc").read_text(), vdd=VDD, timeout=120)
    found = figures(charge.report(printed))
    for name, values in found.items():
        print(f"charge: {name} = {values}")
    return found


def test_ideal_bench_predicts_the_fixed_point_of_unequal_lines(tmp_path):
    loads = {"ckpb": 150, "ckn": 100, "ckp": 150, "cknb": 100}
    found = run_bench(tmp_path, loads)
    fixed = (10 + 8 + 2 * 150) / (10 + 8 + 2 * 150 + 6 + 4 + 2 * 100)
    print(f"charge: predicted_ratio {found['predicted_ratio']} against the fixed point {fixed:.4f}")
    assert found["predicted_ratio"] == pytest.approx([fixed] * 3, abs=0.002)
    for line, own in OWN.items():
        assert found[f"driver_{line}_charge_fc"] == pytest.approx([own * VDD / 2], rel=0.03)
        for case in (0, 1, 2):
            assert found[f"case{case}_{line}_charge_fc"] == pytest.approx([(own + loads[line]) * VDD / 2], rel=0.02)


def spec(name):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    return rows[name]


def sized(ratios):
    """Loads in fF that put each pair's whole charges in its ratio, with 100 fF beyond each NMOS pin"""
    loads = {}
    for (pmos, nmos), ratio in zip(ROWS.values(), ratios):
        loads[nmos] = 100
        loads[pmos] = (OWN[nmos] + 100) * ratio - OWN[pmos]
    return loads


@pytest.mark.parametrize("ratios, passes", [
    ((1.09, 0.91), False), ((0.91, 1.09), False),
    ((1.07, 0.93), True), ((0.93, 1.07), True),
])
def test_rows_refuse_a_pair_9_percent_apart_and_pass_one_7_percent_apart(tmp_path, ratios, passes):
    found = run_bench(tmp_path, sized(ratios))
    for name, ratio in zip(ROWS, ratios):
        row = spec(name)
        values = found[row["figure"].removeprefix("charge.")]
        judged = [row["min"] <= value <= row["max"] for value in values]
        print(f"charge: {name} at {ratio}: {values} against {row['min']} to {row['max']}, passes {judged}")
        assert values == pytest.approx([ratio] * 3, abs=0.002)
        assert judged == [passes] * 3


# The decks around the body

def generated_ports(clocknet=CLOCKNET, block="hsreg8"):
    """The ports that the generated clock network lists, in order"""
    assert clocknet.is_file(), f"{clocknet.relative_to(ROOT)} is missing: make block writes it, so run it first"
    text = clocknet.read_text().splitlines()
    assert text[1].endswith("Ports, in order:") and text[2].startswith("* "), text[:3]
    ports = text[2][2:].split()
    assert f".subckt {block}_clocknet {' '.join(ports)}" in text
    return ports


@pytest.mark.parametrize("deck", ["charge.sp", "charge_routed.sp", "charge_kojima16.sp"])
def test_both_charge_decks_run_the_one_body(deck):
    lines = (BENCHES / deck).read_text().splitlines()
    assert lines.count(".include charge.inc") == 1
    assert not any(line.lower().startswith((".control", ".tran", "tran ")) for line in lines)


@pytest.mark.parametrize("deck, subcircuit", [("charge_routed.sp", "hsreg8_clocknet"),
                                              ("blockrail.sp", "hsreg8_clocknet_flipflops")])
def test_network_instance_gives_a_node_to_every_generated_port(deck, subcircuit):
    # The flip-flop network takes the same ports as the latch network
    ports = generated_ports()
    assert f".subckt {subcircuit} {' '.join(ports)}" in CLOCKNET.read_text().splitlines()
    found = [line.split() for line in (BENCHES / deck).read_text().splitlines() if line.startswith("xnetwork ")]
    assert len(found) == 1 and found[0][-1] == subcircuit, found
    nodes = found[0][1:-1]
    print(f"{deck}: {len(nodes)} nodes for the {len(ports)} ports of {CLOCKNET.name}")
    assert len(nodes) == len(ports), f"{deck} gives {nodes} to the ports {ports}"


def test_kojima16_network_instance_gives_a_node_to_every_generated_port():
    modelled = ROOT / "build" / "block" / "kojima16" / "kojima16_modelled.sp"
    assert modelled.is_file(), f"{modelled.relative_to(ROOT)} is missing: make block writes it, so run it first"
    text = modelled.read_text().splitlines()
    assert text[2].endswith("Ports, in order:") and text[3].startswith("* "), text[:4]
    ports = text[3][2:].split()
    assert f".subckt kojima16_clocknet_modelled {' '.join(ports)}" in text
    found = [line.split() for line in (BENCHES / "charge_kojima16.sp").read_text().splitlines()
             if line.startswith("xnetwork ")]
    assert len(found) == 1 and found[0][-1] == "kojima16_clocknet_modelled", found
    print(f"charge_kojima16.sp: {len(found[0]) - 2} nodes for the {len(ports)} ports of {modelled.name}")
    assert len(found[0]) - 2 == len(ports)
