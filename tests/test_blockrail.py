"""Block mid-rail run tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import blockrail  # noqa: E402
from blockrail import BlockRailError  # noqa: E402


def netlist(tmp_path, text):
    path = tmp_path / "block_flat.spice"
    path.write_text(text)
    return path


def test_mid_rail_is_the_one_net_named_after_hvdd(tmp_path):
    path = netlist(tmp_path, "X1 damask_hscap_1_1.HVDD a VDD VDD sg13_hv_pmos w=1u l=7u\n"
                             "C1 damask_hscap_1_1.HVDD VSS 1f\n")
    assert blockrail.mid_rail_net(path) == "damask_hscap_1_1.hvdd"


@pytest.mark.parametrize("text", ["X1 a b VDD VDD sg13_hv_pmos w=1u l=1u\n",
                                  "C1 damask_hscap_1_1.HVDD damask_hsdrv_1_0.HVDD 1f\n"])
def test_no_or_two_mid_rail_nets_fail(tmp_path, text):
    with pytest.raises(BlockRailError, match="nets named after HVDD"):
        blockrail.mid_rail_net(netlist(tmp_path, text))


def test_missing_gds_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(Path(__import__("os").environ["PDK_ROOT"])))
    assert blockrail.main(["--gds", str(tmp_path / "absent.gds"), "--out", str(tmp_path)]) == 1
    assert "no block GDS" in capsys.readouterr().err


@pytest.mark.parametrize("text, found", [
    ("vh_min              =  4.759751e-01 at=  2.038888e-08\nq_ratio = 1.0\n", {"vh_min": 0.4759751, "q_ratio": 1.0}),
    ("vh_max = 0.55\nvh_maximum = 3\n", {"vh_max": 0.55}),
])
def test_figures_are_read_with_or_without_their_time(text, found):
    assert {name: float(value) for name, value in blockrail.FIGURE.findall(text)} == pytest.approx(found)
