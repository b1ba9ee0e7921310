"""Mid-rail equation and the ratio bench"""

import re
import subprocess
from pathlib import Path

import pytest

from handdeck import ideal_run
from damask import midrail
from damask.midrail import Case, Driver, Line, MidrailError, Real

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3

HELD = "ratio held vdd=3.3 low=-4.4e-07 high=4.4e-07 step=2.5e-14"
EDGES = [f"ratio edge at={at} charge={charge}" for at, charge in
         ((30, -1e-16), (40, -4.6e-15), (50, -2e-16), (60, -5.1e-15),
          (110, 3.8e-15), (120, -9.4e-16), (130, 3.2e-15), (140, -9.4e-16))]
CASE = ("ratio case=2 ca=3.2E-13 cb=8E-14 cp=2E-13 cn=2E-13 vdd=3.3 start=2.067 first=1.842 "
        "settled=1.644")
REAL = ("ratio real ca=2E-13 cb=2E-13 ckn=8 cknb=8 ckp=20 ckpb=20 vdd=3.3 start=1.678 first=1.773 "
        "settled=2.004")

# Clock pins of the made-up latch in fF, as in tests/cases/ideal_latch_gates.spice,
# each different so that a swapped pin shows
PINS = {"CKN": 4.0, "CKNB": 3.5, "CKP": 3.0, "CKPB": 2.5}


def log(*lines):
    return "\n".join(["Note: a line ngspice prints", *lines, "done"]) + "\n"


def liberty_text(pins=PINS, unit="pf", vdd=VDD):
    """A made-up Liberty holding the latch's clock pins, capacitances given in fF"""
    scale = {"pf": 1e-3, "ff": 1.0}[unit]
    groups = "".join(f"    pin ({pin}) {{\n      direction : input;\n      capacitance : {value * scale:.6g};\n    }}\n"
                     for pin, value in pins.items())
    return (f"library (made_up) {{\n  capacitive_load_unit (1, {unit});\n  nom_voltage : {vdd};\n"
            f"  cell (damask_c2latch_1) {{\n{groups}  }}\n}}\n")


def write_liberty(folder, text=None, corner="typ_3p30V_27C"):
    path = folder / f"damask_{corner}.lib"
    path.write_text(liberty_text() if text is None else text)
    return path


def test_a_whole_log_is_read():
    held, edges, cases = midrail.read_log(log(HELD, *EDGES, CASE, REAL))
    assert held["step"] == pytest.approx(2.5e-14)
    assert edges[140] == pytest.approx(-9.4e-16)
    assert cases[0].ca == pytest.approx(3.2e-13) and cases[0].number == 2
    real = midrail.read_real(log(HELD, *EDGES, CASE, REAL))
    assert real.gates == {"ckn": 8, "cknb": 8, "ckp": 20, "ckpb": 20}
    assert real.ca == pytest.approx(2e-13) and real.settled == pytest.approx(2.004)


@pytest.mark.parametrize("lines, message", [
    ((*EDGES, CASE), "no held run"),
    ((HELD, *EDGES[:-1], CASE), "no charge for the edges at \\[140\\]"),
    ((HELD, *EDGES), "no free case"),
    ((HELD, HELD, *EDGES, CASE), "two held runs"),
    ((HELD.replace("step=2.5e-14", "step=nan"), *EDGES, CASE), "not a number"),
    ((HELD.replace(" step=2.5e-14", ""), *EDGES, CASE), "not \\['high'"),
    ((HELD, *EDGES, CASE.replace("settled=1.644", "settled=1.6.4")), "not a number"),
    ((HELD, *EDGES, CASE, "ratio sample at=1"), "unknown ratio line"),
])
def test_a_missing_or_garbled_measurement_fails(lines, message):
    with pytest.raises(MidrailError, match=message):
        midrail.read_log(log(*lines))


def test_held_current_that_falls_with_hvdd_fails():
    held, edges, _ = midrail.read_log(log(HELD.replace("low=-4.4e-07 high=4.4e-07", "low=4.4e-07 high=-4.4e-07"),
                                          *EDGES, CASE))
    with pytest.raises(MidrailError, match="does not rise"):
        midrail.driver(held, edges)


def test_negative_driver_capacitance_fails():
    held, edges, _ = midrail.read_log(log(HELD.replace("step=2.5e-14", "step=1e-15"), *EDGES, CASE))
    with pytest.raises(MidrailError, match="HVDD capacitance comes out negative"):
        midrail.driver(held, edges)


@pytest.mark.parametrize("lines, message", [
    ((HELD, *EDGES, CASE), "0 real-load cases"),
    ((HELD, *EDGES, CASE, REAL, REAL), "2 real-load cases"),
    ((HELD, *EDGES, CASE, REAL.replace(" ckpb=20", "")), "not \\['ca'"),
    ((HELD, *EDGES, CASE, REAL.replace("first=1.773", "first=1.7.73")), "not a number"),
    ((HELD, *EDGES, CASE, REAL.replace("ckn=8", "ckn=8.5")), "8.5 latch gates on ckn"),
    ((HELD, *EDGES, CASE, REAL.replace("ckp=20", "ckp=-20")), "-20.0 latch gates on ckp"),
    ((HELD, *EDGES, CASE, REAL.replace("cb=2E-13", "cb=0")), "positive CA, CB"),
])
def test_a_missing_or_garbled_real_load_line_fails(lines, message):
    with pytest.raises(MidrailError, match=message):
        midrail.read_real(log(*lines))


def test_main_fails_on_a_missing_or_garbled_log(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_3p30V_27C")
    monkeypatch.setattr(midrail, "LIBERTY", tmp_path)
    write_liberty(tmp_path)
    assert midrail.main([str(tmp_path / "absent.log")]) == 1
    garbled = tmp_path / "run.log"
    garbled.write_text(log(HELD, *EDGES[:3], CASE, REAL))
    assert midrail.main([str(garbled)]) == 1
    assert "no charge" in capsys.readouterr().err
    garbled.write_text(log(HELD, *EDGES, CASE, REAL.replace("settled=2.004", "settled=nan")))
    assert midrail.main([str(garbled)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_prints_the_real_load_case_under_its_own_names(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_3p30V_27C")
    monkeypatch.setattr(midrail, "LIBERTY", tmp_path)
    write_liberty(tmp_path)
    (tmp_path / "run.log").write_text(log(HELD, *EDGES, CASE, REAL))
    assert midrail.main([str(tmp_path / "run.log")]) == 0
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
    print(figures)

    # 8 gates of 4 fF on CKN, 8 of 3.5 fF on CKNB, 20 of 3 fF on CKP, 20 of 2.5 fF on CKPB
    assert float(figures["real_ckn_load_ff"]) == pytest.approx(32)
    assert float(figures["real_cknb_load_ff"]) == pytest.approx(28)
    assert float(figures["real_ckp_load_ff"]) == pytest.approx(60)
    assert float(figures["real_ckpb_load_ff"]) == pytest.approx(50)
    for stage, measured in (("first", 1.773), ("settled", 2.004)):
        difference = measured / VDD - float(figures[f"real_{stage}_predicted_ratio"])
        assert float(figures[f"real_{stage}_ratio"]) == pytest.approx(measured / VDD, abs=1e-5)
        assert float(figures[f"real_{stage}_difference"]) == pytest.approx(difference, abs=2e-5)

    # The ideal cases' rows hold 0.01 VDD, which real gates need not meet, so
    # they see the one ideal case only
    for name in ("first_edge_difference", "settled_difference"):
        assert len(re.findall(rf"^{name} = ", printed, re.M)) == 1
    assert float(figures["first_edge_difference"]) == pytest.approx(1.842 / VDD - float(
        figures["case2_first_predicted_ratio"]), abs=2e-5)


@pytest.mark.parametrize("corner, message", [
    ("", "SIGNOFF_CORNER is ''"),
    ("typ_3p30V_27C", "no such Liberty"),
])
def test_main_fails_without_the_corners_liberty(tmp_path, capsys, monkeypatch, corner, message):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(midrail, "LIBERTY", tmp_path)
    (tmp_path / "run.log").write_text(log(HELD, *EDGES, CASE, REAL))
    assert midrail.main([str(tmp_path / "run.log")]) == 1
    assert message in capsys.readouterr().err


def test_liberty_pin_capacitances_are_read_in_farads(tmp_path):
    for unit in ("pf", "ff"):
        found = midrail.pin_capacitances(write_liberty(tmp_path, liberty_text(unit=unit)), VDD)
        assert found == pytest.approx({"ckn": 4e-15, "cknb": 3.5e-15, "ckp": 3e-15, "ckpb": 2.5e-15})


@pytest.mark.parametrize("change, message", [
    (("capacitance : 0.0035;", "capacitance : 0.00.35;"), "CKNB has capacitance 0.00.35"),
    (("capacitance : 0.0035;", "capacitance : nan;"), "CKNB has capacitance nan"),
    (("capacitance : 0.0035;", "capacitance : 0;"), "CKNB has capacitance 0,"),
    (("capacitance : 0.0035;", "capacitance : -0.0035;"), "CKNB has capacitance -0.0035"),
    (("capacitance : 0.0035;", "rise_capacitance : 0.0035;"), "CKNB has capacitance None"),
    (("capacitance : 0.0035;", "capacitance : 0.0035 0.0035;"), "expected ';'"),
    (("pin (CKPB)", "pin (CKPB_MOVED)"), "0 groups pin CKPB"),
    (("cell (damask_c2latch_1)", "cell (damask_inv_1)"), "0 groups cell damask_c2latch_1"),
    (("capacitive_load_unit (1, pf);", ""), "capacitive_load_unit is None"),
    (("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);"), "capacitive_load_unit is \\['1', 'nf'\\]"),
    (("nom_voltage : 3.3;", "nom_voltage : 3;"), "nom_voltage is 3, and the bench ran at 3.3 V"),
    (("nom_voltage : 3.3;", ""), "nom_voltage is None, not a number"),
    (("  }\n}\n", "  }\n"), "ends inside a group"),
])
def test_a_missing_pin_or_garbled_liberty_fails(tmp_path, change, message):
    text = liberty_text()
    assert change[0] in text
    with pytest.raises(MidrailError, match=message):
        midrail.pin_capacitances(write_liberty(tmp_path, text.replace(*change)), VDD)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(MidrailError, match="no such Liberty"):
        midrail.pin_capacitances(tmp_path / "damask_typ_3p30V_27C.lib", VDD)


def lossless(rise=Line(0.0, 0.0), fall=Line(0.0, 0.0), hvdd=0.0):
    """A driver whose keeper barely conducts, centred on VDD/2"""
    return Driver(VDD, rise, fall, hvdd, 1e-15, VDD / 2)


def case(ca, cb, cp, cn, start=VDD / 2, number=0):
    return Case(number, ca, cb, cp, cn, VDD, start, 0.0, 0.0)


def test_settled_rail_is_the_fixed_point_of_the_lines():
    prediction = midrail.predict(lossless(), case(1e-12, 1e-12, 150e-15, 100e-15))
    assert prediction.settled == pytest.approx(0.6, abs=1e-6)


def test_first_edge_from_the_divider_is_the_paper_equation():
    ca, cb, cp, cn = 300e-15, 200e-15, 120e-15, 100e-15
    prediction = midrail.predict(lossless(), case(ca, cb, cp, cn, start=VDD * ca / (ca + cb)))
    assert prediction.first == pytest.approx(prediction.paper, abs=1e-6)
    assert prediction.paper == pytest.approx((cp + ca) / (cp + cn + ca + cb))


def test_keeper_pulls_the_fixed_point_towards_its_centre():
    cp, cn = 150e-15, 100e-15
    keeper = Driver(VDD, Line(0, 0), Line(0, 0), 0.0, 2e-6, VDD / 2)
    settled = midrail.predict(keeper, case(1e-12, 1e-12, cp, cn)).settled
    # A conductance G over half a period of 10 ns acts as G T/4 on each side
    share = 2e-6 * 20e-9 / 4
    assert settled == pytest.approx((cp + share) / (cp + cn + 2 * share), abs=0.002)
    assert 0.5 < settled < 0.6


@pytest.mark.parametrize("pmos, refused", [(0.699, False), (0.701, True), (0.431, False), (0.429, True)])
def test_ratio_just_outside_the_working_range_is_refused(pmos, refused):
    lines = case(1e-12, 1e-12, pmos * 1e-12, (1 - pmos) * 1e-12)
    if refused:
        with pytest.raises(MidrailError, match="working range"):
            midrail.predict(lossless(), lines)
    else:
        assert midrail.predict(lossless(), lines).settled == pytest.approx(pmos, abs=1e-4)


def test_unequal_capacitances_in_both_orders_give_mirrored_results():
    drive = lossless(Line(7e-15, 5e-15), Line(6e-15, 4e-15), 60e-15)
    mirror = lossless(Line(5e-15, 7e-15), Line(4e-15, 6e-15), 60e-15)
    one = midrail.predict(drive, case(240e-15, 160e-15, 200e-15, 160e-15, start=1.8))
    other = midrail.predict(mirror, case(160e-15, 240e-15, 160e-15, 200e-15, start=VDD - 1.8))
    assert one.first != pytest.approx(0.5, abs=0.01)
    assert one.first == pytest.approx(1 - other.first, abs=1e-9)
    assert one.settled == pytest.approx(1 - other.settled, abs=1e-9)
    assert one.paper == pytest.approx(1 - other.paper, abs=1e-9)


def real(gates, start=VDD / 2, first=VDD / 2, settled=VDD / 2):
    return Real(200e-15, 200e-15, dict(zip(midrail.LINES, gates)), VDD, start, first, settled)


def test_real_load_prediction_matches_a_hand_calculation(tmp_path):
    # A driver with 7 and 5 fF of its own on the rising edge's lines (CKPB, CKN),
    # 6 and 4 fF on the falling edge's (CKP, CKNB), 60 fF on HVDD and no keeper
    drive = lossless(Line(7e-15, 5e-15), Line(6e-15, 4e-15), 60e-15)

    # 10 gates on each NMOS line and 12 on each PMOS line; Liberty gives
    # CKN 2.0, CKNB 2.5, CKP 3.0, CKPB 3.5 fF
    pins = midrail.pin_capacitances(write_liberty(tmp_path, liberty_text(
        {"CKN": 2.0, "CKNB": 2.5, "CKP": 3.0, "CKPB": 3.5})), VDD)
    rise, fall = midrail.real_loads(real((10, 10, 12, 12)), pins)
    assert (rise.pmos, rise.nmos) == pytest.approx((42e-15, 20e-15))
    assert (fall.pmos, fall.nmos) == pytest.approx((36e-15, 25e-15))
    first, settled = midrail.predict_real(drive, real((10, 10, 12, 12)), rise, fall)

    # Rising edge, in fF: H = 200 + 200 + 60 = 460, P = 7 + 42 = 49, N = 5 + 20 = 25,
    # H + P + N = 534. From VDD/2 the first edge gives
    # (460 * 0.5 + 49) / 534 = 279 / 534 = 0.522472 VDD.
    assert first == pytest.approx(279 / 534, abs=1e-5)
    assert first == pytest.approx(0.522472, abs=1e-5)

    # Falling edge: P = 6 + 36 = 42, N = 4 + 25 = 29, H + P + N = 531. With x the
    # level before the rising edge and y before the falling edge, in VDD,
    # y = (460 x + 49) / 534 and x = (460 y + 42) / 531, so
    # (531 * 534 - 460 * 460) x = 460 * 49 + 42 * 534, 71954 x = 44968,
    # x = 0.624955, y = (460 x + 49) / 534 = 0.630111, and their mean is 0.627533.
    x = 44968 / 71954
    y = (460 * x + 49) / 534
    assert settled == pytest.approx((x + y) / 2, abs=1e-5)
    assert settled == pytest.approx(0.627533, abs=1e-5)

    # The pairs swapped put 43 and 30 fF on the rising edge, which gives
    # (230 + 43) / 533 = 0.512195 at the first edge. Every load doubled puts
    # 91 and 45 fF on the rising edge and 78 and 54 fF on the falling edge, which
    # give (230 + 91) / 596 = 0.538591 at the first edge and, as above,
    # (592 * 596 - 460 * 460) x = 460 * 91 + 78 * 596, x = 88348 / 141232 = 0.625552,
    # y = (460 x + 91) / 596 = 0.635493, settled 0.630523. Each lies far beyond the
    # tolerance of the checks above.
    swapped, _ = midrail.predict_real(drive, real((10, 10, 12, 12)), fall, rise)
    assert swapped == pytest.approx(273 / 533, abs=1e-5)
    doubled = [Line(2 * line.pmos, 2 * line.nmos) for line in (rise, fall)]
    doubled_first, doubled_settled = midrail.predict_real(drive, real((10, 10, 12, 12)), *doubled)
    assert doubled_first == pytest.approx(321 / 596, abs=1e-5)
    x = 88348 / 141232
    assert doubled_settled == pytest.approx((x + (460 * x + 91) / 596) / 2, abs=1e-5)
    assert abs(doubled_settled - settled) > 100 * 1e-5


def test_unequal_pin_capacitances_in_both_orders_give_mirrored_results(tmp_path):
    # The mirror swaps each edge's PMOS and NMOS line, in the driver and in Liberty
    drive = lossless(Line(7e-15, 6e-15), Line(6e-15, 5e-15), 60e-15)
    mirror = lossless(Line(6e-15, 7e-15), Line(5e-15, 6e-15), 60e-15)
    pins = {"CKN": 2.2, "CKNB": 2.4, "CKP": 2.8, "CKPB": 3.0}
    mirrored = {"CKN": 3.0, "CKNB": 2.8, "CKP": 2.4, "CKPB": 2.2}
    gates = (10, 10, 10, 10)
    results = []
    for one, values, start in ((drive, pins, 1.8), (mirror, mirrored, VDD - 1.8)):
        loads = midrail.real_loads(real(gates), midrail.pin_capacitances(write_liberty(tmp_path,
                                                                         liberty_text(values)), VDD))
        results.append(midrail.predict_real(one, real(gates, start=start), *loads))
    (first, settled), (other_first, other_settled) = results
    print(f"first {first:.5f} and {other_first:.5f}, settled {settled:.5f} and {other_settled:.5f} VDD")
    assert settled == pytest.approx(0.555, abs=0.005)
    assert first == pytest.approx(1 - other_first, abs=1e-9)
    assert settled == pytest.approx(1 - other_settled, abs=1e-9)


@pytest.mark.parametrize("measured", [{"first": 0.42 * VDD}, {"settled": 0.71 * VDD}])
def test_real_load_measured_outside_the_working_range_is_refused(measured):
    drive = lossless(Line(7e-15, 5e-15), Line(6e-15, 4e-15), 60e-15)
    load = Line(30e-15, 25e-15)
    with pytest.raises(MidrailError, match="measured .* working range"):
        midrail.predict_real(drive, real((10, 10, 10, 10), **measured), load, load)


def test_case_at_another_supply_is_refused():
    with pytest.raises(MidrailError, match="held run at"):
        midrail.predict(lossless(), Case(0, 1e-12, 1e-12, 0, 0, 3.0, 1.5, 0, 0))


def test_ratio_bench_measures_an_ideal_driver(tmp_path):
    """The bench and the equations on switches and capacitors of known value"""
    bench = (ROOT / "benches" / "ratio.sp").read_text().split("\n", 1)[1]
    driver_cell = (ROOT / "tests" / "cases" / "ideal_driver.spice").read_text()
    latch_cell = (ROOT / "tests" / "cases" / "ideal_latch_gates.spice").read_text()
    (tmp_path / "deck.sp").write_text(f"* ratio bench on an ideal driver\n.param vdd={VDD}\n{driver_cell}\n"
                                      f"{latch_cell}\n{bench}")
    print("ratio: running the bench on the ideal driver")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    held, edges, cases = midrail.read_log(run.stdout)
    drive = midrail.driver(held, edges)
    print(f"ratio: lines {drive.rise} on the rising edge, {drive.fall} on the falling edge, HVDD {drive.hvdd:.4g} F, "
          f"keeper {drive.conductance:.4g} S about {drive.centre:.4f} V")

    # The rising edge joins CKPB and CKN to HVDD, the falling edge CKP and CKNB
    assert drive.rise.pmos == pytest.approx(10e-15, rel=0.03)
    assert drive.rise.nmos == pytest.approx(6e-15, rel=0.03)
    assert drive.fall.pmos == pytest.approx(8e-15, rel=0.03)
    assert drive.fall.nmos == pytest.approx(4e-15, rel=0.03)
    assert drive.hvdd == pytest.approx(50e-15, rel=0.03)
    assert drive.conductance == pytest.approx(2e-6, rel=0.01)
    assert drive.centre == pytest.approx(VDD / 2, abs=1e-3)
    assert len(cases) == 8
    for one in cases:
        prediction = midrail.predict(drive, one)
        first, settled = one.first / VDD, one.settled / VDD
        print(f"case {one.number}: first {first:.4f} against {prediction.first:.4f}, "
              f"settled {settled:.4f} against {prediction.settled:.4f} VDD")
        assert first == pytest.approx(prediction.first, abs=0.002)
        assert settled == pytest.approx(prediction.settled, abs=0.002)

    # The ideal latch's pins are capacitors of the made-up Liberty's values, so
    # on it the real-load case must meet its prediction as the ideal cases do
    loaded = midrail.read_real(run.stdout)
    assert loaded.gates == {"ckn": 8, "cknb": 8, "ckp": 20, "ckpb": 20}
    pins = midrail.pin_capacitances(write_liberty(tmp_path), VDD)
    rise, fall = midrail.real_loads(loaded, pins)
    predicted_first, predicted_settled = midrail.predict_real(drive, loaded, rise, fall)
    first, settled = loaded.first / VDD, loaded.settled / VDD
    print(f"real load: first {first:.4f} against {predicted_first:.4f}, "
          f"settled {settled:.4f} against {predicted_settled:.4f} VDD")
    assert settled > 0.55
    assert first == pytest.approx(predicted_first, abs=0.002)
    assert settled == pytest.approx(predicted_settled, abs=0.002)


# The benches' own counts on ideal cells

def bench_body(bench):
    """A bench deck less its title line, with the files it includes read in"""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")[1:]
    included = [re.fullmatch(r"\.include (\S+)", line) for line in lines]
    return "\n".join((ROOT / "benches" / found[1]).read_text() if found else line
                     for line, found in zip(lines, included))


def run_bench(tmp_path, bench, flip_flop="ideal_flipflop.spice", change=None):
    """A bench deck on the ideal driver, slice and flip-flop, with the flip-flop text changed if asked"""
    body = bench_body(bench)
    driver_cell = (ROOT / "tests" / "cases" / "ideal_driver.spice").read_text()
    slices = (ROOT / "tests" / "cases" / "ideal_latch.spice").read_text()
    cells = (ROOT / "tests" / "cases" / flip_flop).read_text()
    if change:
        assert change[0] in cells
        cells = cells.replace(*change)
    return ideal_run(tmp_path, f"{bench} bench on ideal cells, {flip_flop}", driver_cell, slices, cells, body, vdd=VDD)


def counts(text, name):
    found = [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)]
    print(f"{name}: {found}")
    return found


NEVER_OPENS = ("vt={vdd / 4}", "vt={vdd * 4}")


MIDRAIL_LOADS = {"midrail": ".param flops=16 slices=23 wire=100f", "midrail_least": ".param flops=1 slices=2 wire=1f"}


@pytest.mark.parametrize("bench", MIDRAIL_LOADS)
def test_midrail_decks_differ_only_in_their_load(bench):
    lines = [line for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines() if line[:1] != "*"]
    assert lines == [MIDRAIL_LOADS[bench], ".include midrail.inc", ".end"]


@pytest.mark.parametrize("bench", MIDRAIL_LOADS)
def test_midrail_counts_no_lost_bit_on_working_flip_flops(tmp_path, bench):
    assert counts(run_bench(tmp_path, bench), "capture_errors") == [0] * 3


@pytest.mark.parametrize("bench", MIDRAIL_LOADS)
def test_midrail_counts_the_bits_of_flip_flops_that_never_open(tmp_path, bench):
    # Held at 0 the stuck register shows the right bit. Held at 1 both readings
    # of all 100 cycles are wrong, and with new data every cycle one of the two.
    assert counts(run_bench(tmp_path, bench, change=NEVER_OPENS), "capture_errors") == [0, 200, 100]


@pytest.mark.parametrize("bench", MIDRAIL_LOADS)
def test_midrail_counts_the_bits_of_flip_flops_that_take_both_edges(tmp_path, bench):
    # Held data gives no sign. New data every cycle reaches Q at the falling
    # edge, so each of the 100 readings before a rising edge shows the next bit.
    assert counts(run_bench(tmp_path, bench, "ideal_flipflop_both_edges.spice"), "capture_errors") == [0, 0, 100]


def test_clockstop_counts_no_lost_state_on_working_flip_flops(tmp_path):
    assert counts(run_bench(tmp_path, "clockstop"), "held_errors") == [0] * 4


def test_clockstop_counts_flip_flops_that_leak_to_their_turned_data(tmp_path):
    # A closed input that leaks in 100 us lets the data turned over in the stop
    # into both groups' storage nodes
    assert counts(run_bench(tmp_path, "clockstop", change=("roff=1e12", "roff=1e8")), "held_errors") == [2] * 4


def test_edges_counts_no_error_on_working_flip_flops(tmp_path):
    assert counts(run_bench(tmp_path, "edges"), "errors") == [0] * 3


def test_edges_counts_every_bit_that_a_stuck_register_drops(tmp_path):
    # Each of the three registers is read twice in each of the 20 cycles judged,
    # and the bits it should show hold 20 ones of the pattern, which registers
    # stuck at 0 lose
    assert counts(run_bench(tmp_path, "edges", change=NEVER_OPENS), "errors") == [60] * 3


def test_edges_counts_the_bits_of_flip_flops_that_take_both_edges(tmp_path):
    assert min(counts(run_bench(tmp_path, "edges", "ideal_flipflop_both_edges.spice"), "errors")) > 0


def test_edges_delays_the_lines_of_its_skewed_registers(tmp_path):
    """Each late copy crosses the middle of its swing one skew after the driver's line, the other copies with it

    The ideal driver's edges take a few tens of picoseconds, which the bench's
    steps of up to 0.2 ns follow only to about 75 ps, so the skew is held to
    100 ps.
    """
    body = bench_body("edges").replace("  linearize ", "\n".join([
        "  let pmos_middle = 1.5 * half_level",
        "  let nmos_middle = half_level / 2",
        "  meas tran pmos_sent when v(ckp)=$&pmos_middle rise=3",
        "  meas tran pmos_late when v(pmos_late_ckp)=$&pmos_middle rise=3",
        "  meas tran nmos_sent when v(cknb)=$&nmos_middle rise=3",
        "  meas tran nmos_late when v(nmos_late_cknb)=$&nmos_middle rise=3",
        "  meas tran pmos_copy when v(nmos_late_ckp)=$&pmos_middle rise=3",
        "  meas tran nmos_copy when v(pmos_late_cknb)=$&nmos_middle rise=3",
        "  let copy_skew = max(abs(pmos_copy - pmos_sent), abs(nmos_copy - nmos_sent))",
        '  echo "copy_skew = $&copy_skew"',
        "  let pmos_skew = pmos_late - pmos_sent",
        "  let nmos_skew = nmos_late - nmos_sent",
        '  echo "pmos_skew = $&pmos_skew"',
        '  echo "nmos_skew = $&nmos_skew"',
        "  linearize "]), 1)
    driver_cell = (ROOT / "tests" / "cases" / "ideal_driver.spice").read_text()
    slices = (ROOT / "tests" / "cases" / "ideal_latch.spice").read_text()
    cells = (ROOT / "tests" / "cases" / "ideal_flipflop.spice").read_text()
    printed = ideal_run(tmp_path, "edges bench with its skews measured", driver_cell, slices, cells, body, vdd=VDD)
    skew = re.search(r"^\.param skew=(\d+)p$", body, re.M)
    assert skew, "edges.sp sets no skew in picoseconds"
    skew = float(skew[1]) * 1e-12
    assert counts(printed, "pmos_skew") == pytest.approx([skew] * 3, abs=100e-12)
    assert counts(printed, "nmos_skew") == pytest.approx([skew] * 3, abs=100e-12)
    assert max(counts(printed, "copy_skew")) < 5e-12
