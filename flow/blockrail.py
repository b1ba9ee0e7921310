"""Mid rail of a routed block"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from damask import decks  # noqa: E402

TEMPERATURES = (-40, 27, 125)
CYCLES_SETTLED = 100
FIGURE = re.compile(r"^(vh_min|vh_max|vh_settled_min|vh_settled_max|q_ratio)\s*=\s*(\S+)", re.M)

# The block's data path shifts D to Q in four rising edges, so with D held Q
# must end on D's level
DECK = """* {block} mid rail from power-up, the routed block extracted by Magic
{header}
.include {netlist}
.param data=0
xblock clk d en q vdd 0 {block}_flat
vvdd vdd 0 pwl(0 0 20n {{vdd}})
vunit unit 0 pulse(0 1 10n 0.2n 0.2n 9.8n 20n)
bclk clk 0 v = v(vdd) * v(unit)
ben en 0 v = v(vdd)
bd d 0 v = v(vdd) * data
* Gear's method, a 1 Tohm shunt on every node and the characteriser's reltol
* carry the supply ramp through; without reltol the ramp stopped with
* "timestep too small" at tt and 125 C
.option method=gear rshunt=1e12 reltol=1e-4
.control
tran 1n 2.62u
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let ratio = v(xblock.{hvdd}) / vdd_end
meas tran vh_min min ratio from=20n to=2.62u
meas tran vh_max max ratio from=20n to=2.62u
meas tran vh_settled_min min ratio from=0.62u to=2.62u
meas tran vh_settled_max max ratio from=0.62u to=2.62u
let q_end = v(q)[length(v(q)) - 1] / vdd_end
echo "q_ratio = $&q_end"
quit
.endc
.end
"""


class BlockRailError(RuntimeError):
    pass


def extract(gds, block, folder, pdk_root):
    """Flat netlist of the block with Magic, devices and wire capacitance"""
    folder.mkdir(parents=True, exist_ok=True)
    script = (f"gds read {gds.resolve()}\nload {block}\nselect top cell\nflatten {block}_flat\n"
              f"load {block}_flat\nextract do local\nextract all\next2spice lvs\next2spice cthresh 0\n"
              f"ext2spice -o {block}_flat.spice\nquit -noprompt\n")
    (folder / "extract.tcl").write_text(script)
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    with open(folder / "magic.log", "w") as log:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    netlist = folder / f"{block}_flat.spice"
    if run.returncode != 0 or not netlist.is_file():
        raise BlockRailError(f"Magic did not extract {gds}; see {folder / 'magic.log'}")

    # Magic puts the wires' capacitance to substrate on a node sub of its own. The
    # block's taps tie the substrate to VSS, so the node joins VSS.
    text = netlist.read_text()
    joined = re.sub(r"(?<=\s)sub(?=\s|$)", "VSS", text, flags=re.M)
    netlist.write_text(joined)
    return netlist


def mid_rail_net(netlist):
    """The one net that Magic names after the cells' HVDD pins"""
    nets = set(re.findall(r"\S+\.HVDD\b", netlist.read_text()))
    if len(nets) != 1:
        raise BlockRailError(f"{netlist}: {len(nets)} nets named after HVDD, one expected")
    return nets.pop().lower()


def run_point(block, netlist, hvdd, corner, data, folder, pdk_root):
    """One corner, temperature and data level; the figures as shares of VDD"""
    deck = DECK.format(block=block, header=corner.header(pdk_root), netlist=netlist.resolve(), hvdd=hvdd)
    deck = deck.replace(".param data=0", f".param data={data}")
    where = folder / f"{corner.name}_{corner.temp:g}C_data{data}"
    text = decks.run_deck(deck, where, pdk_root)
    decks.refuse_errors(text, where / "deck.sp")
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if len(found) != 5:
        raise BlockRailError(f"{where / 'deck.sp'}: printed {sorted(found)}, not all five figures")
    return found


def arguments(argv):
    parser = argparse.ArgumentParser(description="Simulate a routed block's mid rail from power-up")
    parser.add_argument("--block", default="hsreg8")
    parser.add_argument("--gds", type=Path, default=Path("build/block/hsreg8/hsreg8.gds"))
    parser.add_argument("--spec", type=Path, default=Path("signoff/damask.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/blockrail"))
    parser.add_argument("--jobs", type=int, default=1)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "ihp-sg13g2").is_dir():
        print("blockrail: PDK_ROOT holds no ihp-sg13g2", file=sys.stderr)
        return 1
    try:
        if not args.gds.is_file():
            raise BlockRailError(f"{args.gds}: no block GDS; run make block")
        netlist = extract(args.gds, args.block, args.out, pdk_root)
        hvdd = mid_rail_net(netlist)
        print(f"blockrail: extracted {netlist}, mid rail {hvdd}", flush=True)
        points = [(replace(corner, temp=float(temp)), data) for corner in decks.read_corners(args.spec)
                  for temp in TEMPERATURES for data in (0, 1)]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(run_point, args.block, netlist, hvdd, corner, data, args.out, pdk_root)
                       for corner, data in points]
            results = [future.result() for future in futures]
    except (BlockRailError, decks.CharacteriseError) as error:
        print(f"blockrail: {error}", file=sys.stderr)
        return 1
    failed = False
    for (corner, data), found in zip(points, results):
        q_right = (found["q_ratio"] > 0.9) if data else (found["q_ratio"] < 0.1)
        failed |= not q_right
        print(f"blockrail: {corner.name} {corner.temp:g} C, D held at {data}: from power-up "
              f"{found['vh_min']:.3f} to {found['vh_max']:.3f} VDD, settled {found['vh_settled_min']:.3f} to "
              f"{found['vh_settled_max']:.3f} VDD, Q at {found['q_ratio']:.3f} VDD"
              + ("" if q_right else f", not the {data} that D holds"), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
