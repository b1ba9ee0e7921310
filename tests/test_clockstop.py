"""Clock stop at DC and its reader"""

import os
import tomllib
from pathlib import Path

import pytest

import handdeck
from damask import clockstop, decks
from damask.clockstop import ClockstopError, State

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "damask.toml"
VDD = 3.3

RELEASE = """* typ_3p30V_27C
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.option seed=1
.temp 27
.param vdd=3.3
"""


def stop_line(level, bit, hvdd=1.65, **outputs):
    levels = {name: bit * VDD for name in ("mf0", "q0", "mf1", "q1", "mfg", "qg")} | outputs
    return (f"stop level={level} bit={bit} vdd={VDD} hvdd={hvdd} "
            + " ".join(f"{name}={value}" for name, value in levels.items()))


def restart_line(level, bit, edge, **outputs):
    new = (1 - bit) * VDD
    levels = {"q0": new, "q1": new if edge == 2 else bit * VDD, "qg": new} | outputs
    return f"restart level={level} bit={bit} edge={edge} " + " ".join(f"{name}={value}" for name, value in levels.items())


def whole():
    """The lines of a process whose four states hold and restart cleanly"""
    lines = []
    for level in (0, 1):
        for bit in (0, 1):
            lines.append(stop_line(level, bit))
            lines += [restart_line(level, bit, edge) for edge in (1, 2)]
    return lines


def log(lines):
    return "\n".join(["Note: a line ngspice prints", *lines, "ngspice-45 done"]) + "\n"


def states(rail=0.5, lost=0):
    """Four states at one rail in shares of VDD, the first losing the given number of outputs"""
    found = []
    for number, (level, bit) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
        stopped = {name: bit * VDD for name in ("mf0", "q0", "mf1", "q1", "mfg", "qg")}
        if number == 0:
            for name in list(stopped)[:lost]:
                stopped[name] = (1 - bit) * VDD
        restarted = {edge: {"q0": (1 - bit) * VDD, "q1": (1 - bit if edge == 2 else bit) * VDD, "qg": (1 - bit) * VDD}
                     for edge in (1, 2)}
        found.append(State(level, bit, VDD, rail * VDD, stopped, restarted))
    return found


def figures(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def spec(name):
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}[name]


# Reading the log

def test_a_whole_log_gives_four_states_that_lose_nothing():
    found = clockstop.read_log(log(whole()))
    assert [(state.level, state.bit) for state in found] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert all(state.rail == pytest.approx(0.5) and state.lost() == 0 for state in found)


@pytest.mark.parametrize("lines, message", [
    ([line for line in whole() if not line.startswith("stop level=1 bit=0")], "no operating point for clock level 1"),
    ([line for line in whole() if not line.startswith("restart level=0 bit=1 edge=2")], "no restart edge 2"),
    ([line.replace("hvdd=1.65", "hvdd=nan") for line in whole()], "is not a number"),
    ([line.replace("hvdd=1.65", "hvdd=") for line in whole()], "not \\["),
    ([line.replace(" qg=0.0", "") for line in whole()], "not \\["),
    (whole() + [whole()[0]], "stops twice"),
    (whole() + [whole()[1]], "appears twice"),
    ([line.replace(f"vdd={VDD}", "vdd=0") for line in whole()], "no supply"),
    (whole() + ["Error: no convergence in operating point"], "ngspice reports"),
    (whole() + ["doAnalyses: TRAN:  Timestep too small; time = 1e-08"], "ngspice reports"),
    (whole() + ["Warning: Transient solution failed"], "ngspice reports"),
    ([], "no operating point"),
])
def test_a_missing_garbled_or_failed_run_is_refused(lines, message):
    with pytest.raises(ClockstopError, match=message):
        clockstop.read_log(log(lines))


# Counting lost bits

def replaced(line):
    """The whole log with the line of the same state and edge put in"""
    key = line.split()[:4 if line.startswith("restart") else 3]
    return [line if old.split()[:len(key)] == key else old for old in whole()]


@pytest.mark.parametrize("line, lost", [
    (stop_line(0, 0, q1=VDD), 1),
    (stop_line(1, 1, mf0=0.0, mfg=0.0), 2),
    (stop_line(0, 1, q0=0.76 * VDD), 0),
    (stop_line(0, 1, q0=0.74 * VDD), 1),
    (stop_line(0, 0, q0=0.24 * VDD), 0),
    (stop_line(0, 0, q0=0.26 * VDD), 1),
    (restart_line(0, 0, 1, q1=VDD), 1),
    (restart_line(1, 1, 2, q0=VDD, q1=VDD, qg=VDD), 3),
])
def test_each_output_off_its_bit_counts_once(line, lost):
    assert sum(state.lost() for state in clockstop.read_log(log(replaced(line)))) == lost


def test_a_register_that_never_captures_loses_every_new_bit():
    # Each state's outputs keep the old bit through both edges: after the first
    # edge the first stage and the group are wrong, after the second all three
    lines = []
    for level in (0, 1):
        for bit in (0, 1):
            lines.append(stop_line(level, bit))
            lines += [restart_line(level, bit, edge, q0=bit * VDD, q1=bit * VDD, qg=bit * VDD) for edge in (1, 2)]
    assert [state.lost() for state in clockstop.read_log(log(lines))] == [5] * 4


# The worst rail and the rows

@pytest.mark.parametrize("low, high", [("ff", "fs"), ("fs", "ff")])
def test_the_worst_of_two_unequal_rails_is_taken_in_either_order(low, high):
    results = {process: states() for process in clockstop.PROCESSES}
    results[low] = states(0.47)
    results[high] = states(0.53)
    found = figures(clockstop.report(results))
    assert found["rail_low_ratio"] == pytest.approx(0.47)
    assert found["rail_high_ratio"] == pytest.approx(0.53)
    assert found[f"{low}_rail_low_ratio"] == pytest.approx(0.47)
    assert found[f"{high}_rail_high_ratio"] == pytest.approx(0.53)


def test_the_worst_state_of_one_process_is_taken_in_either_order():
    for order in ([0.48, 0.52], [0.52, 0.48]):
        results = {process: states() for process in clockstop.PROCESSES}
        results["tt"] = [State(state.level, state.bit, VDD, rail * VDD, state.stopped, state.restarted)
                         for state, rail in zip(states(), order + [0.5, 0.5])]
        found = figures(clockstop.report(results))
        assert (found["tt_rail_low_ratio"], found["tt_rail_high_ratio"]) == pytest.approx((0.48, 0.52))


def test_lost_bits_of_every_process_add_up():
    results = {process: states() for process in clockstop.PROCESSES}
    results["sf"] = states(lost=2)
    results["ss"] = states(lost=1)
    found = figures(clockstop.report(results))
    assert (found["sf_lost_bits"], found["ss_lost_bits"], found["lost_bits"]) == (2, 1, 3)


def test_a_missing_process_corner_is_refused():
    results = {process: states() for process in clockstop.PROCESSES if process != "sf"}
    with pytest.raises(ClockstopError, match="no run at the process corners sf"):
        clockstop.report(results)


@pytest.mark.parametrize("rail, passes", [(0.4499, False), (0.4501, True), (0.5499, True), (0.5501, False)])
def test_a_rail_just_outside_the_band_fails_its_row(rail, passes):
    results = {process: states() for process in clockstop.PROCESSES}
    results["fs"] = states(rail)
    found = figures(clockstop.report(results))
    low, high = spec("clockstop_dc_low"), spec("clockstop_dc_high")
    judged = found["rail_low_ratio"] >= low["min"] and found["rail_high_ratio"] <= high["max"]
    print(f"clockstop_dc: rail {rail} VDD, rows {low['min']} to {high['max']}, passes {judged}")
    assert judged == passes


def test_one_lost_bit_fails_its_row():
    results = {process: states() for process in clockstop.PROCESSES}
    results["ff"] = states(lost=1)
    assert figures(clockstop.report(results))["lost_bits"] > spec("clockstop_dc_lost")["max"]


# The decks

def test_header_takes_each_process_at_the_bench_temperature():
    text, vdd = clockstop.header(RELEASE, "fs")
    assert vdd == 3.3
    assert "cornerMOSlv.lib mos_fs" in text and "cornerMOShv.lib mos_fs" in text and "mos_tt" not in text
    assert ".temp 150" in text and ".temp 27" not in text
    assert "res_typ" in text and ".param vdd=3.3" in text


@pytest.mark.parametrize("old, new, message", [
    (".lib PDK/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n", "", "one cornerMOSlv"),
    (".temp 27\n", "", "one .temp"),
    (".param vdd=3.3", ".param vdd=three", "one positive vdd"),
    (".param vdd=3.3", ".param vdd=0", "one positive vdd"),
])
def test_a_garbled_header_is_refused(old, new, message):
    with pytest.raises(ClockstopError, match=message):
        clockstop.header(RELEASE.replace(old, new), "ff")


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert clockstop.main() == 2
    assert "run under signoff" in capsys.readouterr().err


def test_main_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(RELEASE)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/nonexistent"))
    assert clockstop.main() == 1
    assert "no such netlist" in capsys.readouterr().err


# The bench on the extracted cells

def cells(tmp_path, keeper=True):
    """The extracted driver, slice and flip-flop in one netlist, the driver's keeper deliberately removed if asked"""
    parts = []
    for cell in ("damask_hsdrv_1", "damask_hscap_1", "damask_c2dff_1"):
        path = EXTRACTED / f"{cell}.spice"
        assert path.is_file(), "run make extract first"
        parts.append(path.read_text())
    text = "\n".join(parts)
    if not keeper:
        # The keeper is the driver's only pair of 7 um long PMOS devices
        keepers = [line for line in text.splitlines() if " l=7u " in line]
        assert len(keepers) == 2 and all("sg13_hv_pmos" in line for line in keepers), keepers
        text = "\n".join(line for line in text.splitlines() if line not in keepers)
    path = tmp_path / ("cells.spice" if keeper else "cells_without_keeper.spice")
    path.write_text(text)
    return path


def run_process(tmp_path, netlist, process):
    pdk_root = os.environ["PDK_ROOT"]
    release = RELEASE.replace("PDK", f"{pdk_root}")
    text, vdd = clockstop.header(release, process)
    print(f"clockstop_dc: {process} on {netlist.name}, running")
    found = clockstop.read_log(decks.run_deck(clockstop.deck(text, netlist, process, vdd), tmp_path / process,
                                              pdk_root))
    for state in found:
        print(clockstop.describe(process, state))
    return found


def test_dc_rail_matches_the_held_leakage_over_the_keeper(tmp_path):
    """The rail's offset from VDD/2 is the net leakage into HVDD over the keeper's conductance"""
    netlist = cells(tmp_path)
    found = run_process(tmp_path, netlist, "ff")
    held = handdeck.measures(tmp_path, "keeper_held.sp", netlist)
    conductance = (held["inflow_at_half"] - held["inflow_at_step"]) / 0.01
    offset = held["inflow_at_half"] / conductance / VDD
    print(f"clockstop_dc: {held['inflow_at_half']:.4g} A into HVDD, keeper {conductance:.4g} S, "
          f"offset {offset:.3g} VDD against {found[0].rail - 0.5:.3g} VDD")
    assert conductance > 0
    for state in found:
        assert state.rail - 0.5 == pytest.approx(offset, rel=0.1)


def test_dc_part_catches_a_driver_without_its_keeper(tmp_path):
    """Without the keeper HVDD sits where leakages balance: high at ff, low at fs"""
    netlist = cells(tmp_path, keeper=False)
    rails = {process: [state.rail for state in run_process(tmp_path, netlist, process)] for process in ("ff", "fs")}
    assert min(rails["ff"]) > spec("clockstop_dc_high")["max"]
    assert max(rails["fs"]) < spec("clockstop_dc_low")["min"]
