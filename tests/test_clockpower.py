"""Clock power bench and its post script"""

import re
import tomllib
from pathlib import Path

import pytest

from handdeck import ideal_run
from damask import clockpower
from damask.clockpower import ClockpowerError, Kit, Registers

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clockpower.sp"
IDEAL = ROOT / "tests" / "cases" / "clockpower_ideal.sp"
CONFIG = ROOT / "signoff" / "clockpower.toml"
VDD = 3.3
FREQUENCY = 50e6

# A made-up run of 15 cycles at 50 MHz. Each cycle the driver gives
# 200 fF x VDD/2 and the buffer 400 fF x VDD. On their rising edges ck takes
# 240 fF x VDD and ckb 160 fF x VDD, and the kit buffers give 400 fF x 1.2 V
# a cycle.
REGISTERS = ("clockpower run=registers vdd=3.3 period=2e-08 from=2.05e-07 to=5.05e-07 driver=4.95e-12 "
             "buffer=1.98e-11 hvdd_start=1.65 hvdd_end=1.652 ck=1.188e-11 ckb=7.92e-12")
KIT = ("clockpower run=kit cell=sg13g2_buf_4 against=damask_inv_4 vdd=1.2 period=2e-08 from=2.5e-08 to=6.5e-08 "
       "kit=9.6e-13 ck_load=2.4e-13 ckb_load=1.6e-13")


def log(*lines):
    return "\n".join(["Note: a line ngspice prints", *lines, "ngspice-45 done"]) + "\n"


def figures(lines):
    """Each figure line's value, by name; a name printed twice fails"""
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def changed(line, old, new):
    assert old in line, f"{old!r} is not in {line!r}"
    return line.replace(old, new, 1)


# Reading the log

def test_a_whole_log_is_read():
    registers, kit = clockpower.read_log(log(REGISTERS, KIT))
    assert registers == Registers(3.3, 2e-8, 2.05e-7, 5.05e-7, 4.95e-12, 1.98e-11, 1.65, 1.652, 1.188e-11,
                                  7.92e-12)
    assert kit == Kit("sg13g2_buf_4", "damask_inv_4", 1.2, 2e-8, 2.5e-8, 6.5e-8, 9.6e-13, 2.4e-13, 1.6e-13)


@pytest.mark.parametrize("lines, message", [
    ((KIT,), "no registers line"),
    ((REGISTERS,), "no kit line"),
    ((REGISTERS, KIT, REGISTERS), "registers line appears twice"),
    ((REGISTERS, KIT, KIT), "kit line appears twice"),
    ((changed(REGISTERS, "ck=1.188e-11", "ck="), KIT), "ck= is not a number"),
    ((changed(REGISTERS, "driver=4.95e-12", "driver=4.9.5e-12"), KIT), "driver=4.9.5e-12 is not a number"),
    ((REGISTERS, changed(KIT, "kit=9.6e-13", "kit=nan")), "kit=nan is not a number"),
    ((changed(REGISTERS, " hvdd_end=1.652", ""), KIT), "registers line has"),
    ((REGISTERS, changed(KIT, "ckb_load=1.6e-13", "ckb_load=1.6e-13 temp=27")), "kit line has"),
    ((changed(REGISTERS, "buffer=1.98e-11", "buffer=1.98e-11 buffer=1.98e-11"), KIT), "registers line has"),
    ((changed(REGISTERS, "hvdd_end=1.652", "hvdd_end 1.652"), KIT), "cannot read the clockpower line"),
    ((changed(REGISTERS, "run=registers", "run=half"), KIT), "no known run"),
])
def test_a_missing_garbled_or_doubled_line_fails(lines, message):
    with pytest.raises(ClockpowerError, match=message):
        clockpower.read_log(log(*lines))


# The figures of a made-up run

def report(registers=REGISTERS, kit=KIT):
    found = figures(clockpower.report(log(registers, kit)))
    for name, value in found.items():
        print(f"clockpower: {name} = {value}")
    return found


def test_figures_of_a_made_up_run_match_the_hand_calculation():
    found = report()

    # 4.95 pC and 19.8 pC at 3.3 V over 300 ns
    assert found["half_swing_power_uw"] == pytest.approx(54.45, abs=0.001)
    assert found["full_swing_power_uw"] == pytest.approx(217.8, abs=0.001)
    assert found["power_ratio"] == pytest.approx(0.25, abs=1e-4)
    assert found["saving"] == pytest.approx(0.75, abs=1e-4)
    assert found["hvdd_drift_ratio"] == pytest.approx(0.002 / 3.3, abs=1e-5)
    assert found["ck_load_ff"] == pytest.approx(240.0, abs=0.01)
    assert found["ckb_load_ff"] == pytest.approx(160.0, abs=0.01)

    # 0.96 pC at 1.2 V over 40 ns
    assert found["kit_power_uw"] == pytest.approx(28.8, abs=0.001)


@pytest.mark.parametrize("start, end, refused", [
    (1.65, 1.65 + 0.00301 * 3.3, True), (1.65, 1.65 + 0.00299 * 3.3, False),
    (1.65, 1.65 - 0.00301 * 3.3, True), (1.65, 1.65 - 0.00299 * 3.3, False),
])
def test_a_mid_rail_that_moves_past_the_limit_is_refused_either_way(start, end, refused):
    registers = changed(changed(REGISTERS, "hvdd_start=1.65", f"hvdd_start={start}"), "hvdd_end=1.652",
                        f"hvdd_end={end:.6f}")
    if refused:
        with pytest.raises(ClockpowerError, match="the mid rail moved by"):
            report(registers)
    else:
        assert report(registers)["hvdd_drift_ratio"] == pytest.approx((end - start) / 3.3, abs=1e-5)


@pytest.mark.parametrize("level, refused", [(0.4499, True), (0.4501, False), (0.5501, True), (0.5499, False)])
def test_a_mid_rail_outside_the_settled_band_is_refused(level, refused):
    volts = f"{level * 3.3:.6f}"
    registers = changed(changed(REGISTERS, "hvdd_start=1.65", f"hvdd_start={volts}"), "hvdd_end=1.652",
                        f"hvdd_end={volts}")
    if refused:
        with pytest.raises(ClockpowerError, match="outside 0.45 to 0.55 VDD"):
            report(registers)
    else:
        assert report(registers)["hvdd_ratio"] == pytest.approx(level, abs=1e-4)


@pytest.mark.parametrize("end, refused", [("5.0500001e-07", False), ("5.05001e-07", True), ("4.95e-07", True)])
def test_a_window_of_part_of_a_cycle_is_refused(end, refused):
    registers = changed(REGISTERS, "to=5.05e-07", f"to={end}")
    if refused:
        with pytest.raises(ClockpowerError, match="not a whole number"):
            report(registers)
    else:
        assert report(registers)["full_swing_power_uw"] == pytest.approx(217.8, rel=1e-6)


@pytest.mark.parametrize("registers, kit, message", [
    (changed(REGISTERS, "driver=4.95e-12", "driver=0"), KIT, "half-swing driver gave 0 C"),
    (changed(REGISTERS, "buffer=1.98e-11", "buffer=-1.98e-11"), KIT, "full-swing buffer gave -1.98e-11 C"),
    (REGISTERS, changed(KIT, "kit=9.6e-13", "kit=0"), "kit buffers gave 0 C"),
    (changed(REGISTERS, "ck=1.188e-11", "ck=-1.188e-11"), KIT, "line ck took -1.188e-11 C"),
    (changed(REGISTERS, "ckb=7.92e-12", "ckb=0"), KIT, "line ckb took 0 C"),
    (changed(REGISTERS, "vdd=3.3", "vdd=0"), KIT, "the registers run has vdd=0 V"),
    (REGISTERS, changed(KIT, "period=2e-08", "period=0"), "the kit run has vdd=1.2 V and period=0 s"),
])
def test_a_clock_without_charge_is_refused(registers, kit, message):
    with pytest.raises(ClockpowerError, match=message):
        report(registers, kit)


@pytest.mark.parametrize("load, refused", [("2.4025e-13", True), ("2.4023e-13", False),
                                           ("2.3975e-13", True), ("2.3977e-13", False)])
def test_a_kit_run_on_another_load_is_refused(load, refused):
    kit = changed(KIT, "ck_load=2.4e-13", f"ck_load={load}")
    if refused:
        with pytest.raises(ClockpowerError, match="the kit buffer on ck drove"):
            report(kit=kit)
    else:
        assert report(kit=kit)["kit_power_uw"] == pytest.approx(28.8, abs=0.001)


# The kit buffer's drive

def test_the_rule_is_taken_at_the_heavier_line_whichever_it_is():
    swapped = changed(changed(REGISTERS, "ck=1.188e-11", "ck=7.92e-12"), "ckb=7.92e-12", "ckb=1.188e-11")
    swapped_kit = changed(changed(KIT, "ck_load=2.4e-13", "ck_load=1.6e-13"), "ckb_load=1.6e-13", "ckb_load=2.4e-13")
    own, theirs = clockpower.kit_choice("damask_inv_4", 240e-15)
    for found in (report(), report(swapped, swapped_kit)):
        assert found["line_transition_ns"] == pytest.approx(own, abs=1e-4)
        assert found["kit_transition_ns"] == pytest.approx(theirs["sg13g2_buf_4"], abs=1e-4)


@pytest.mark.parametrize("candidates", [
    {"near": 0.30, "far": 0.10}, {"far": 0.10, "near": 0.30},
    {"near": 0.26, "far": 0.50}, {"far": 0.50, "near": 0.26},
])
def test_the_nearest_transition_wins_in_either_order(candidates):
    assert clockpower.nearest(0.35, candidates) == "near"


def test_two_buffers_equally_near_are_refused():
    with pytest.raises(ClockpowerError, match="lie equally near"):
        clockpower.nearest(0.25, {"sg13g2_buf_4": 0.5, "sg13g2_buf_8": 0.0})


def test_liberty_picks_the_bench_buffer_about_the_measured_lines():
    # The routed lines take about 240 fF; the choice holds from 150 to 350 fF
    for load in (150e-15, 240e-15, 350e-15):
        own, theirs = clockpower.kit_choice("damask_inv_4", load)
        print(f"clockpower: at {load * 1e15:.0f} fF damask_inv_4 {own:.3f} ns, "
              + ", ".join(f"{name} {value:.3f} ns" for name, value in theirs.items()))
        assert clockpower.nearest(own, theirs) == "sg13g2_buf_4"


def test_a_bench_on_another_kit_buffer_is_refused():
    with pytest.raises(ClockpowerError, match="the bench drives the lines with sg13g2_buf_8, but sg13g2_buf_4"):
        report(kit=changed(KIT, "cell=sg13g2_buf_4", "cell=sg13g2_buf_8"))


def test_a_line_driver_missing_from_the_liberty_is_refused():
    with pytest.raises(ClockpowerError, match="has no cell damask_inv_8"):
        report(kit=changed(KIT, "against=damask_inv_4", "against=damask_inv_8"))


def test_the_rule_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ClockpowerError, match="PDK_ROOT is not set"):
        report()


# The post script's command line

def test_main_reads_the_log_of_the_signoff_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(REGISTERS, KIT))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clockpower.main([]) == 0
    assert "full_swing_power_uw = 217.800" in capsys.readouterr().out.splitlines()


def test_main_fails_on_a_missing_or_garbled_log(tmp_path, capsys):
    assert clockpower.main([str(tmp_path / "absent.log")]) == 1
    assert "absent.log" in capsys.readouterr().err
    garbled = tmp_path / "run.log"
    garbled.write_text(log(REGISTERS, changed(KIT, "kit=9.6e-13", "kit=")))
    assert clockpower.main([str(garbled)]) == 1
    captured = capsys.readouterr()
    assert "kit= is not a number" in captured.err
    assert captured.out == ""


def test_main_without_a_log_or_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert clockpower.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# The bench on ideal elements

def ideal(tmp_path, *parameters, body=None):
    """Figures of the bench's body on the ideal cells and networks, with parameters set after the case's"""
    body = [line for line in (body or BENCH.read_text()).splitlines() if not line.startswith(".include")]
    printed = ideal_run(tmp_path, "clockpower bench on ideal switches and capacitors", IDEAL.read_text(),
                        *parameters, *body, vdd=VDD, timeout=120)
    return figures(clockpower.report(printed))


def test_ideal_bench_matches_c_v_squared_f_on_each_line(tmp_path):
    found = ideal(tmp_path)
    for name, value in found.items():
        print(f"clockpower ideal: {name} = {value}")

    # Half swing: each PMOS line rises from VDD/2 to VDD once a cycle, 120 fF
    # CKPB and 80 fF CKP, and the keeper of 2 Gohm draws VDD/2 Gohm
    half = (120e-15 + 80e-15) * VDD ** 2 / 2 * FREQUENCY + VDD * VDD / 2e9
    # Full swing: ck 240 fF and ckb 160 fF, each from 0 to VDD once a cycle
    full = (240e-15 + 160e-15) * VDD ** 2 * FREQUENCY
    kit = (240e-15 + 160e-15) * 1.2 ** 2 * FREQUENCY
    print(f"clockpower ideal: by hand {half * 1e6:.3f} uW, {full * 1e6:.3f} uW, kit {kit * 1e6:.3f} uW")
    assert found["half_swing_power_uw"] == pytest.approx(half * 1e6, rel=0.005)
    assert found["full_swing_power_uw"] == pytest.approx(full * 1e6, rel=0.005)
    assert found["power_ratio"] == pytest.approx(0.25, abs=0.002)
    assert found["saving"] == pytest.approx(0.75, abs=0.002)
    assert found["ck_load_ff"] == pytest.approx(240, rel=0.005)
    assert found["ckb_load_ff"] == pytest.approx(160, rel=0.005)
    assert found["kit_power_uw"] == pytest.approx(kit * 1e6, rel=0.005)
    assert found["hvdd_ratio"] == pytest.approx(0.5, abs=0.001)


def test_ideal_bench_reading_each_line_on_its_falling_edge_is_refused(tmp_path):
    text = BENCH.read_text()
    swapped = changed(changed(text, "i(v.xfull.vck) * about_rise", "i(v.xfull.vck) * (1 - about_rise)"),
                      "i(v.xfull.vckb) * (1 - about_rise)", "i(v.xfull.vckb) * about_rise")
    with pytest.raises(ClockpowerError, match="line ck took -"):
        ideal(tmp_path, body=swapped)


def test_ideal_bench_whose_mid_rail_leaves_the_band_is_refused(tmp_path):
    # CKP at 200 fF against CKNB at 80 fF moves the rail towards 0.62 VDD
    with pytest.raises(ClockpowerError, match="outside 0.45 to 0.55 VDD"):
        ideal(tmp_path, ".param ckp_load=200f")


# The deck and its configuration

def test_deck_instantiates_the_kit_buffer_it_names():
    text = BENCH.read_text()
    named = re.findall(r"\bcell=(\S+)", text)
    instantiated = re.findall(r"^x\S+ .* (sg13g2_\w+)$", text, re.M)
    assert named == ["sg13g2_buf_4"]
    assert instantiated == ["sg13g2_buf_4", "sg13g2_buf_4"]


def test_rows_gate_nothing_and_run_at_one_point():
    config = tomllib.loads(CONFIG.read_text())
    assert [bench["name"] for bench in config["bench"]] == ["clockpower"]
    assert config["bench"][0]["post"] == "python3 -m damask.clockpower"
    for row in config["spec"]:
        assert row["figure"].startswith("clockpower.")
        assert row["stretch"] is True
        assert row["corners"] == ["typ_3p30V_27C"] and row["reason"]
        assert row["at"] == {"temp": [27]}
