"""Decks set by hand"""

import os
import re
import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def measures(tmp_path, case, netlist, more=None):
    """Every figure that a hand-set deck of tests/cases measures on an extracted cell, by name

    more maps further words of the deck to the text that replaces them.
    """
    assert netlist.is_file(), "run make extract first"
    deck = (CASES / case).read_text()
    deck = deck.replace("PDK_ROOT", os.environ["PDK_ROOT"]).replace("NETLIST", str(netlist))
    for word, text in (more or {}).items():
        deck = deck.replace(word, text)
    (tmp_path / "deck.sp").write_text(deck)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M)}


def delays(tmp_path, case, netlist):
    """Rise and fall delays in ns that a hand-set deck of tests/cases measures on an extracted cell"""
    found = measures(tmp_path, case, netlist)
    assert {"rise", "fall"} <= set(found), found
    return {edge: found[edge] * 1e9 for edge in ("rise", "fall")}


def ideal_run(tmp_path, title, *parts, vdd=3.3, timeout=600):
    """What ngspice prints for a deck of ideal cells and a bench body, run at the given supply"""
    (tmp_path / "deck.sp").write_text("\n".join([f"* {title}", f".param vdd={vdd}", *parts]))
    print(f"{title}: running")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout
