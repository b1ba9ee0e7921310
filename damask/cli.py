"""damask command"""

import argparse
import os
import shutil
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import layout as cell_layout
from . import characterise, decks, lef, liberty, magic, netlist, outline, recipe, sequential, verilog
from .function import Function
from .template import TEMPLATE, TemplateError

VIEWS = {"mag": ".mag", "gds": ".gds", "lef": ".lef"}


class BuildError(RuntimeError):
    pass


def directions(schematic):
    """Input for a port on gates only, output for one on diffusion"""
    found = {}
    for port in schematic.ports:
        on_gate = any(d.gate == port for d in schematic.devices.values())
        on_diffusion = any(port in (d.drain, d.source) for d in schematic.devices.values())
        found[port] = "output" if on_diffusion else "input" if on_gate else "inout"
    return found


def build_cell(name, cells, out, template):
    """Generate one cell's views, all or none"""
    views = {view: Path(out) / view / f"{name}{suffix}" for view, suffix in VIEWS.items()}
    try:
        schematic = netlist.read(Path(cells) / f"{name}.spice")
        if schematic.name != name:
            raise BuildError(f"{name}.spice defines {schematic.name}")
        plan = recipe.read(Path(cells) / f"{name}.toml")
        drawn = cell_layout.build(schematic, plan, template)
        tcl = magic.script(drawn, template, directions(schematic))
        (Path(out) / "tmp").mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix=f"{name}.", dir=Path(out) / "tmp") as work:
            work = Path(work)
            kept = Path(out) / "log" / f"{name}.magic.log"
            try:
                magic.run(tcl, work, template.kit)
            except magic.MagicError as error:
                raise magic.MagicError(f"{error}; Magic's log is {kept}") from None
            finally:
                _keep_log(work / "magic.log", kept)
            outline.finish(work / f"{name}.gds", work / f"{name}.final.gds", name, drawn.width, drawn.height)
            made = {"mag": work / f"{name}.mag", "gds": work / f"{name}.final.gds", "lef": work / f"{name}.lef"}
            for view, path in made.items():
                if not path.is_file():
                    raise BuildError(f"{name}: Magic wrote no {view} view")
            for view, path in made.items():
                views[view].parent.mkdir(parents=True, exist_ok=True)
                shutil.move(str(path), views[view])
    except (netlist.NetlistError, recipe.RecipeError, cell_layout.LayoutError, magic.MagicError,
            outline.OutlineError, TemplateError, BuildError) as error:
        for path in views.values():
            path.unlink(missing_ok=True)
        raise BuildError(f"{name}: {error}") from None
    return name


def _keep_log(log, kept):
    """Keep Magic's log beside the views, since the work folder goes"""
    if log.is_file():
        kept.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(log, kept)


def cell_names(cells):
    return sorted(p.stem for p in Path(cells).glob("*.spice"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="damask", description="damask-rows cell generator and characteriser")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("cells", help="generate .mag, GDS and LEF of the cells")
    make.add_argument("names", nargs="*", help="cells to build (default: every schematic in --cells)")
    make.add_argument("--cells", default="cells")
    make.add_argument("--out", default="build")
    make.add_argument("--kit", default=TEMPLATE.kit)
    make.add_argument("--jobs", type=int, default=1)
    lib = sub.add_parser("lib", help="characterise the cells and write Liberty at each corner")
    lib.add_argument("names", nargs="*", help="cells to characterise (default: every recipe in --cells)")
    lib.add_argument("--cells", default="cells")
    lib.add_argument("--spec", default="signoff/damask.limits.toml")
    lib.add_argument("--config", default="signoff/damask.toml", help="sign-off configuration with levels and bias")
    lib.add_argument("--out", default="build")
    lib.add_argument("--jobs", type=int, default=1)
    models = sub.add_parser("verilog", help="write Verilog models with delays from the typical Liberty")
    models.add_argument("--cells", default="cells")
    models.add_argument("--typical", default="build/lib/damask_typ_3p30V_27C.lib")
    models.add_argument("--out", default="build/verilog/damask.v")
    part = sub.add_parser("subset", help="write each corner's Liberty with the cells of one configuration only")
    part.add_argument("--config", required=True, help="sign-off configuration whose library.cells to keep")
    part.add_argument("--lib", default="build/lib", help="folder of the whole library's Liberty")
    part.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.command == "lib":
        return write_liberty(args)
    if args.command == "subset":
        return write_subset(args)
    if args.command == "verilog":
        return write_verilog(args)

    template = replace(TEMPLATE, kit=args.kit)
    names = args.names or cell_names(args.cells)
    if not names:
        print(f"damask: no schematics in {args.cells}", file=sys.stderr)
        return 1
    failures = []
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {name: pool.submit(build_cell, name, args.cells, args.out, template) for name in names}
        for name, future in futures.items():
            try:
                future.result()
                print(f"damask: built {name}", flush=True)
            except BuildError as error:
                failures.append(str(error))
                print(f"damask: FAILED {error}", file=sys.stderr, flush=True)
    if failures:
        Path(args.out, "lef", "damask.lef").unlink(missing_ok=True)
        return 1
    library = lef.library(cell_names(args.cells), Path(args.out) / "lef", template)
    Path(args.out, "lef", "damask.lef").write_text(library)
    print(f"damask: wrote {Path(args.out, 'lef', 'damask.lef')}", flush=True)
    return 0


def _logic(plan):
    """Functions of a cell for the characteriser, and its latch or flip-flop if it is one"""
    if plan.flipflop:
        latch = sequential.from_flipflop(plan.flipflop)
    elif plan.latch:
        latch = sequential.from_recipe(plan.latch)
    else:
        return plan.function, None
    return {latch.output: Function(latch.data)}, latch


def write_liberty(args):
    """Characterise and write one Liberty file per corner"""
    started = time.monotonic()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "ihp-sg13g2").is_dir():
        print("damask: PDK_ROOT holds no ihp-sg13g2", file=sys.stderr)
        return 1
    try:
        names = args.names or cell_names(args.cells)
        plans = {name: recipe.read(Path(args.cells) / f"{name}.toml") for name in names}
        settings = decks.read_settings(args.config)
        logical = [name for name in names if plans[name].function or plans[name].latch or plans[name].flipflop]
        cells = []
        for name in logical:
            functions, latch = _logic(plans[name])
            cells.append(decks.read_cell(name, Path(args.out) / "extracted" / f"{name}.spice", functions,
                                         swings=plans[name].swing, latch=latch, drive=plans[name].drive,
                                         **settings.get(name, {})))
        physical = {name: [port for port in netlist.read(Path(args.cells) / f"{name}.spice").ports
                           if port not in ("VDD", "VSS")]
                    for name in names if name not in logical}
        corners = decks.read_corners(args.spec)
        areas = liberty.lef_areas(Path(args.out) / "lef" / "damask.lef")
        missing = [name for name in names if name not in areas]
        if missing:
            raise liberty.LibertyError(f"build/lef/damask.lef has no MACRO {', '.join(missing)}")
        figures = characterise.characterise(cells, corners, Path(args.out) / "characterise", pdk_root,
                                            jobs=args.jobs, report=lambda line: print(line, flush=True))
    except (recipe.RecipeError, netlist.NetlistError, decks.CharacteriseError, liberty.LibertyError) as error:
        print(f"damask: FAILED {error}", file=sys.stderr)
        return 1
    slow = [corner for corner in corners if corner.process == "ss"]
    try:
        if len(slow) != 1:
            raise liberty.LibertyError(f"{args.spec}: {len(slow)} corners at process ss; max_capacitance needs one")
        limits = liberty.max_capacitances(figures[slow[0].name])
    except liberty.LibertyError as error:
        print(f"damask: FAILED {error}", file=sys.stderr)
        return 1
    folder = Path(args.out) / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = folder / f"damask_{corner.name}.lib"
        path.write_text(liberty.library(corner, figures[corner.name], physical, areas, limits))
        print(f"damask: wrote {path}", flush=True)
    print(f"damask: characterised {len(cells)} cells at {len(corners)} corners with {args.jobs} workers "
          f"in {time.monotonic() - started:.0f} s", flush=True)
    return 0


def write_subset(args):
    """Liberty of part of the library, for a configuration that judges those cells alone"""
    try:
        names = decks.read_toml(args.config, "configuration").get("library", {}).get("cells")
        if not names:
            raise liberty.LibertyError(f"{args.config}: no library.cells")
        sources = sorted(Path(args.lib).glob("damask_*.lib"))
        if not sources:
            raise liberty.LibertyError(f"{args.lib}: no Liberty; run make lib")
        Path(args.out).mkdir(parents=True, exist_ok=True)
        for source in sources:
            text = liberty.subset(source.read_text(), names, source)
            (Path(args.out) / source.name).write_text(text)
            liberty.read(Path(args.out) / source.name)
            print(f"damask: wrote {Path(args.out) / source.name} with {len(names)} cells", flush=True)
    except (OSError, decks.CharacteriseError, liberty.LibertyError) as error:
        print(f"damask: FAILED {error}", file=sys.stderr)
        return 1
    return 0


def write_verilog(args):
    """Verilog models of every cell with delays from the typical Liberty"""
    try:
        text = verilog.models(cell_names(args.cells), args.cells, args.typical)
    except (verilog.VerilogError, liberty.LibertyError) as error:
        print(f"damask: FAILED {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"damask: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
