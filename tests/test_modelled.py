"""Modelled flip-flop load tests"""

import random
from pathlib import Path

import pytest

import handdeck
from damask import modelled, network, spef
from damask.network import NetworkError

ROOT = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "damask_c2dff_1.spice"
KOJIMA16 = ROOT / "build" / "block" / "kojima16"
PORTS = ["D", "CKN", "CKNB", "CKP", "CKPB", "Q", "VDD", "VSS"]

# A clocked device and a data device of the flip-flop, with a wire on each kind of node
CELL = """* made-up flip-flop
.subckt damask_c2dff_1 D CKN CKNB CKP CKPB Q VDD VSS
X0 a CKNB VSS VSS sg13_hv_nmos w=0.98u l=0.45u
X1 m D a VSS sg13_hv_nmos w=1.3u l=0.45u
X2 VSS CKN c VSS sg13_hv_nmos w=1.05u l=0.45u
X3 b CKP VDD VDD sg13_hv_pmos w=1.7u l=0.45u
X4 VDD CKPB e VDD sg13_hv_pmos w=1.7u l=0.45u
Cw0 CKN CKNB 1e-16
Cw1 CKN m 2e-16
Cw2 CKNB a 3e-17
Cw3 D m 4e-16
Rfloat0 untied_substrate 0 1e15
.ends
"""


def cell(tmp_path, text=CELL):
    path = tmp_path / "damask_c2dff_1.spice"
    path.write_text(text)
    return path


def test_model_keeps_the_clocked_devices_and_their_pin_capacitance(tmp_path):
    lines = modelled.clock_load(cell(tmp_path))
    print("\n".join(lines))
    assert lines[0] == ".subckt damask_c2dff_1_clock_load CKN CKNB CKP CKPB VDD VSS"
    assert [line.split()[0] for line in lines[1:-1]] == ["X0", "X2", "X3", "X4", "Cw0", "Cw1", "Cw2"]
    assert "Cw1 CKN VSS 2e-16" in lines
    assert "Cw2 CKNB VSS 3e-17" in lines
    assert "X0 VSS CKNB VSS VSS sg13_hv_nmos w=0.98u l=0.45u ng=1" in lines


def test_parallel_devices_join_and_capacitors_add(tmp_path):
    text = CELL.replace("Cw2 CKNB a 3e-17", "Cw2 CKNB a 3e-17\nCw4 CKN m 5e-17\nX5 c CKN VSS VSS sg13_hv_nmos "
                        "ad=0.2p as=0.3p w=1.05u l=0.45u")
    lines = modelled.clock_load(cell(tmp_path, text))
    print("\n".join(lines))
    assert "X2 VSS CKN VSS VSS sg13_hv_nmos w=2.1u l=0.45u ng=2" in lines
    assert "Cw1 CKN VSS 2.5e-16" in lines
    assert not any(line.startswith(("X5", "Cw4")) for line in lines)


def test_model_of_the_extracted_flip_flop_keeps_eight_clocked_devices():
    lines = modelled.clock_load(EXTRACTED)
    devices = [line.split() for line in lines if line.startswith("X")]
    print(f"{len(devices)} devices, {sum(line.startswith('C') for line in lines)} capacitors")
    assert sorted((words[2], words[-1]) for words in devices) == [("CKN", "ng=2"), ("CKNB", "ng=2"),
                                                                 ("CKP", "ng=2"), ("CKPB", "ng=2")]


@pytest.mark.parametrize("old, new, words", [
    ("X4 VDD CKPB e VDD", "X4 VDD D e VDD", "no device takes CKPB"),
    ("X3 b CKP VDD VDD", "X3 b CKP f VDD", "neither end on a rail"),
    ("X3 b CKP VDD VDD", "X3 a CKP VDD VDD", "clocked devices on both rails"),
    ("Cw3 D m 4e-16", "Cw3 D m", "cannot read"),
    ("Cw1 CKN m 2e-16", "Cw1 CKN m 2f", "no value in farad"),
    ("X3 b CKP VDD VDD sg13_hv_pmos w=1.7u", "X3 b CKP VDD VDD sg13_hv_pmos m=2 w=1.7u", "fingers or a multiplier"),
    ("X3 b CKP VDD VDD sg13_hv_pmos w=1.7u", "X3 b CKP VDD VDD sg13_hv_pmos w=1700n", "no width in um"),
    ("D CKN CKNB CKP CKPB Q VDD VSS", "D CKN CKNB CKP Q VDD VSS", "no port list"),
    (".subckt damask_c2dff_1", ".subckt damask_c2latch_1", "expected one .subckt damask_c2dff_1"),
])
def test_garbled_flip_flop_is_refused(tmp_path, old, new, words):
    with pytest.raises(NetworkError, match=words):
        modelled.clock_load(cell(tmp_path, CELL.replace(old, new)))


def test_missing_flip_flop_is_refused(tmp_path):
    with pytest.raises(NetworkError, match="run make extract"):
        modelled.clock_load(tmp_path / "absent.spice")


def flip_flop(name, data, output):
    return (name, [data, f"{name}_ckn", f"{name}_cknb", f"{name}_ckp", f"{name}_ckpb", output, "vdd", "vss"],
            "damask_c2dff_1")


@pytest.mark.parametrize("seed", [1, 2])
def test_chain_keeps_its_ends_real_in_any_order(seed):
    instances = [flip_flop(f"stage_{k}", f"bit_{k}", f"bit_{k + 1}") for k in range(4)]
    instances.append(("latch", ["bit_4", "x", "x", "x", "x", "q", "vdd", "vss"], "damask_c2latch_1"))
    random.Random(seed).shuffle(instances)
    ends, between = modelled.chains(instances, PORTS)
    assert ends == {"stage_0", "stage_3"}
    assert between == {"stage_1", "stage_2"}


def test_lone_flip_flops_are_all_real():
    instances = [flip_flop("first", "a", "b"), flip_flop("second", "c", "d")]
    assert modelled.chains(instances, PORTS) == ({"first", "second"}, set())


def test_kojima16_keeps_the_register_ends_and_every_capacitance():
    parasitics = spef.read(KOJIMA16 / "kojima16.spef")
    ports, resistors, grounded, coupled, instances = network.build(parasitics, ROOT / "cells")
    new_ports, new_resistors, new_grounded, new_coupled, new_instances, real = modelled.build(parasitics, ROOT / "cells")
    models = [name for name, _, cell in new_instances if cell == modelled.MODEL]
    print(f"kojima16: real {real}, {len(models)} modelled, new ports {new_ports[len(ports):]}")
    assert real == ["half_flop_0", "half_flop_15"]
    assert len(models) == 14
    assert new_ports == ports + ["half_15"]
    assert new_resistors == resistors

    # Each capacitance stays, to ground where its other net left
    before = sum(value for _, value in grounded) + sum(value for _, _, value in coupled)
    after = sum(value for _, value in new_grounded) + sum(value for _, _, value in new_coupled)
    print(f"kojima16: {before * 1e15:.3f} fF before, {after * 1e15:.3f} fF after")
    assert after == pytest.approx(before, rel=1e-9)
    nodes = {node for _, nodes, _ in new_instances for node in nodes}
    nodes |= {node for a, b, _ in new_coupled for node in (a, b)}
    assert not nodes & {f"half_{k}" for k in range(2, 15)}


def test_block_without_a_chain_is_refused():
    parasitics = spef.read(ROOT / "build" / "block" / "hsreg8" / "hsreg8.spef")
    with pytest.raises(NetworkError, match="no chain of flip-flops"):
        modelled.build(parasitics, ROOT / "cells")


def test_model_switches_the_charge_of_the_real_flip_flops(tmp_path):
    model = tmp_path / "model.sp"
    model.write_text("\n".join(modelled.clock_load(EXTRACTED)) + "\n")
    found = handdeck.measures(tmp_path, "flipflop_clock_load.sp", EXTRACTED, {"MODEL": str(model)})
    assert found["qzero_end"] < 0.1 and found["qone_end"] > 3.2
    for line in ("ckn", "cknb", "ckp", "ckpb"):
        for edge in ("fall", "rise"):
            real, model_charge = found[f"{line}_{edge}"], found[f"model_{line}_{edge}"]
            print(f"{line} on CLK {edge}: real {real * 1e15:.2f} fC, modelled {model_charge * 1e15:.2f} fC")

            # The model moves within 1% of the real cells' charge here, and a
            # model counted twice falls far outside
            assert model_charge == pytest.approx(real, rel=0.03, abs=0)
            assert model_charge * 2 != pytest.approx(real, rel=0.03, abs=0)


def test_command_line(tmp_path, capsys):
    out = tmp_path / "modelled.sp"
    assert modelled.main(["--spef", str(KOJIMA16 / "kojima16.spef"), "--extracted", str(EXTRACTED),
                          "--out", str(out), "--cells", str(ROOT / "cells")]) == 0
    assert "real flip-flops half_flop_0 half_flop_15" in capsys.readouterr().out
    assert ".subckt kojima16_clocknet_modelled " in out.read_text()
    assert modelled.main(["--spef", str(tmp_path / "absent.spef"), "--extracted", str(EXTRACTED),
                          "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("modelled: ")

