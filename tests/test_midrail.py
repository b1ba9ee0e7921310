"""Mid-rail equation and the ratio bench"""

import re
import subprocess
from pathlib import Path

import pytest

from handdeck import ideal_run
from damask import midrail
from damask.midrail import Case, Driver, Line, MidrailError

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3

HELD = "ratio held vdd=3.3 low=-4.4e-07 high=4.4e-07 step=2.5e-14"
EDGES = [f"ratio edge at={at} charge={charge}" for at, charge in
         ((30, -1e-16), (40, -4.6e-15), (50, -2e-16), (60, -5.1e-15),
          (110, 3.8e-15), (120, -9.4e-16), (130, 3.2e-15), (140, -9.4e-16))]
CASE = ("ratio case=2 ca=3.2E-13 cb=8E-14 cp=2E-13 cn=2E-13 vdd=3.3 start=2.067 first=1.842 "
        "settled=1.644")


def log(*lines):
    return "\n".join(["Note: a line ngspice prints", *lines, "done"]) + "\n"


def test_a_whole_log_is_read():
    held, edges, cases = midrail.read_log(log(HELD, *EDGES, CASE))
    assert held["step"] == pytest.approx(2.5e-14)
    assert edges[140] == pytest.approx(-9.4e-16)
    assert cases[0].ca == pytest.approx(3.2e-13) and cases[0].number == 2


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


def test_main_fails_on_a_missing_or_garbled_log(tmp_path, capsys):
    assert midrail.main([str(tmp_path / "absent.log")]) == 1
    garbled = tmp_path / "run.log"
    garbled.write_text(log(HELD, *EDGES[:3], CASE))
    assert midrail.main([str(garbled)]) == 1
    assert "no charge" in capsys.readouterr().err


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


def test_case_at_another_supply_is_refused():
    with pytest.raises(MidrailError, match="held run at"):
        midrail.predict(lossless(), Case(0, 1e-12, 1e-12, 0, 0, 3.0, 1.5, 0, 0))


def test_ratio_bench_measures_an_ideal_driver(tmp_path):
    """The bench and the equations on switches and capacitors of known value"""
    bench = (ROOT / "benches" / "ratio.sp").read_text().split("\n", 1)[1]
    driver_cell = (ROOT / "tests" / "cases" / "ideal_driver.spice").read_text()
    (tmp_path / "deck.sp").write_text(f"* ratio bench on an ideal driver\n.param vdd={VDD}\n{driver_cell}\n{bench}")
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


# The benches' own counts on ideal cells

def bench_body(bench):
    """A bench deck less its title line, with the files it includes read in"""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")[1:]
    included = [re.fullmatch(r"\.include (\S+)", line) for line in lines]
    return "\n".join((ROOT / "benches" / found[1]).read_text() if found else line
                     for line, found in zip(lines, included))


def run_bench(tmp_path, bench, latch=None):
    """A bench deck on the ideal driver, slice and latch, with the latch text changed if asked"""
    body = bench_body(bench)
    driver_cell = (ROOT / "tests" / "cases" / "ideal_driver.spice").read_text()
    cells = (ROOT / "tests" / "cases" / "ideal_latch.spice").read_text()
    if latch:
        assert latch[0] in cells
        cells = cells.replace(*latch)
    return ideal_run(tmp_path, f"{bench} bench on ideal cells", driver_cell, cells, body, vdd=VDD)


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
def test_midrail_counts_no_lost_bit_on_working_latches(tmp_path, bench):
    assert counts(run_bench(tmp_path, bench), "capture_errors") == [0] * 3


@pytest.mark.parametrize("bench", MIDRAIL_LOADS)
def test_midrail_counts_the_bits_of_latches_that_never_open(tmp_path, bench):
    # Held at 0 the stuck register shows the right bit; held at 1 it misses all 100,
    # and with new data every cycle it misses every other one
    assert counts(run_bench(tmp_path, bench, NEVER_OPENS), "capture_errors") == [0, 100, 50]


def test_clockstop_counts_no_lost_state_on_working_latches(tmp_path):
    assert counts(run_bench(tmp_path, "clockstop"), "held_errors") == [0] * 4


def test_clockstop_counts_latches_that_leak_to_their_turned_data(tmp_path):
    # A closed input that leaks in 100 us lets the data turned over in the stop
    # into both groups' storage nodes
    assert counts(run_bench(tmp_path, "clockstop", ("roff=1e12", "roff=1e8")), "held_errors") == [2] * 4


def test_edges_counts_no_error_on_working_latches(tmp_path):
    assert counts(run_bench(tmp_path, "edges"), "errors") == [0] * 3


def test_edges_counts_every_bit_that_a_stuck_register_drops(tmp_path):
    # The 20 bits judged hold 10 ones, which a register stuck at 0 loses
    assert counts(run_bench(tmp_path, "edges", NEVER_OPENS), "errors") == [10] * 3
