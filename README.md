# damask-rows

damask-rows is a 3.3 V standard-cell library for IHP SG13G2, built only from the thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos` on its own row template. It is designed around half-swing clocking after Kojima, Tanaka and Sasaki (Half-Swing Clocking Scheme for 75% Power Saving in Clocking Circuitry). Every layout is generated: a Python generator reads each cell's hand-written SPICE schematic and a short recipe, writes Magic Tcl, and runs Magic 8.3 in batch. The project's own characteriser writes the Liberty from ngspice runs on the extracted cells.

## Cells

| cell | function | size (um) |
|---|---|---|
| `damask_inv_1` | Y = !A | 1.44 x 5.04 |
| `damask_inv_2`, `damask_inv_4` | Y = !A, drive 2 and 4 | 2.40 and 4.32 x 5.04 |
| `damask_buf_1` | X = A | 2.40 x 5.04 |
| `damask_nand2_1` | Y = !(A & B) | 2.40 x 5.04 |
| `damask_nor2_1` | Y = !(A \| B) | 2.40 x 5.04 |
| `damask_tiehi`, `damask_tielo` | HI = 1, LO = 0, each held through a device | 1.44 x 5.04 |
| `damask_tap_1` | NWell tie to VDD, substrate tie to VSS | 0.96 x 5.04 |
| `damask_fill_1`, `damask_fill_2`, `damask_fill_4` | row fill of 1, 2 and 4 sites | 0.48, 0.96 and 1.92 x 5.04 |
| `damask_hsdrv_1` | half-swing clock driver: CKN, CKNB, CKP, CKPB and the mid rail HVDD from CLK | 36.00 x 5.04 |
| `damask_hscap_1` | mid-rail capacitor slice on HVDD | 15.84 x 5.04 |
| `damask_c2latch_1` | C2MOS latch on the driver's split clocks, open while CLK = 1 | 6.24 x 5.04 |
| `damask_c2dff_1` | master-slave flip-flop of two C2MOS latches on the split clocks, captures on CLK rising | 12.00 x 5.04 |

Two routed blocks use the cells. `hsreg8` is a 4-bit register of latches on the half-swing driver, and `kojima16` repeats the paper's test chip with every row cell: two 16-stage flip-flop registers, one on half-swing and one on full-swing clocks, whose clock power `doc/blocks.rst` compares. The double-edge flip-flop and characterisation from -55 to 150 C come in the next release, and `signoff/pending` lists them. The row template is described in `doc/template.rst`, the cells in `doc/cells.rst`.

## Tools you need

| tool | used for |
|---|---|
| IHP SG13G2 process kit under `PDK_ROOT` | Magic set-up, device models, DRC and LVS decks |
| Magic 8.3 | painting the cells, writing GDS and LEF |
| KLayout with its Python module | adding DigiBnd to the GDS, merging the block's GDS |
| ngspice | the characteriser, and simulation inside `signoff` |
| netgen | LVS inside `signoff` |
| OpenROAD, with OpenROAD-flow-scripts' IHP SG13G2 platform under `FLOW_HOME` | placing and routing blocks |
| `signoff` | the project's sign-off |
| Python 3.11, GNU make | the generator and its tests |

`signoff` is the project's sign-off command. A run is signed off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which is not a sign-off.

## Set-up

Two commands set up the project and test it. Run them in the top folder of a clone.

    make cells
    make check

`make cells` builds the library: `.mag`, GDS and LEF of every cell under `build/`, with Magic's log of each cell in `build/log/`. On first use it also makes the project's Python environment `.venv` and installs the generator with its test tools there. It makes `.venv` again from nothing when `pyproject.toml` changes, and otherwise leaves it alone. Nothing is installed into your own Python or HOME. `.venv` is made with `python3` from your PATH, which must be Python 3.11 or later with the `venv` module. Set `BASE_PYTHON` to use another one.

`make check` builds everything once: it extracts the cells, characterises them at both corners (`build/lib/`), writes the Verilog models (`build/verilog/`) and routes the blocks `hsreg8` and `kojima16` (`build/block/NAME/`). It then runs pytest, `signoff run signoff/central.toml --only drawn,models` on the central cells and `hsreg8` as a first stage, on their part of the committed Liberty, which `damask.cli subset` cuts out into `build/lib/central/` because a configuration judges every cell of its Liberty, `signoff run signoff/sequential.toml --only models` on the latch and the flip-flop as a second stage, on their part cut out into `build/lib/sequential/`, and the whole `signoff run signoff/damask.toml` on every cell, which decides and writes its reports under `build/signoff/`. It prints the time of each step, and stops at the first that fails. `.ci/run` installs what it uses and runs these two commands with an empty HOME.

## Other targets

| target | what it does |
|---|---|
| `make extract` | writes `build/extracted/CELL.spice` with `signoff extract` |
| `make lib` | characterises the cells and writes `build/lib/damask_typ_3p30V_27C.lib` and `build/lib/damask_slow_3p00V_125C.lib` |
| `make verilog` | writes `build/verilog/damask.v` with delays from the typical Liberty |
| `make block` | places and routes the blocks `hsreg8` and `kojima16` with OpenROAD and writes each one's GDS, parasitics and clock networks for the benches under `build/block/NAME/`; set `BLOCKS` to route fewer |
| `make blockrail` | runs the `blockrail` and `blockrail_kojima16` benches with `signoff sim`: the mid rail of the routed `hsreg8` and `kojima16` from power-up on their extracted clock networks, at both corners and -40, 27 and 125 C |
| `make views` | copies the rebuilt LEF, Liberty and Verilog over the committed `lef/`, `lib/` and `verilog/` files |
| `make plot` | runs the ratio bench at both corners with `signoff sim` and draws `doc/midrail_ratio.png`; installs matplotlib into `.venv` first |
| `make clean` | removes `build/` |
| `make distclean` | removes `build/` and `.venv` |

The committed `lef/damask.lef`, `lib/*.lib` and `verilog/damask.v` are generated. `[[rebuilt]]` in `signoff/damask.toml` compares each with its rebuilt copy, so run `make views` and commit the result whenever a schematic, a recipe, the template or the characteriser changes. `make lib` uses one worker per core; set `JOBS` to use fewer.

## Folders

| folder | contents |
|---|---|
| `damask/` | the Python package: template, schematic and recipe readers, cell geometry under the layout of column and track cells, Magic writer and runner, outline step, LEF writer, characteriser with its decks and runs under its combinational and sequential parts, constraint search, Liberty and Verilog writers, half-swing clock sizing, the mid-rail equations, the SPEF reader, the writers of a block's clock networks for the benches, with real or modelled flip-flops, the clock-net check, and the figures of the charge and skew benches and the post step that runs them and the ratio bench, the command of the clock stop at DC, which writes and runs its own decks at five process corners, and the command of the sequential-timing bench, which searches setup and hold on the driver's own lines |
| `cells/` | schematic (`.spice`), recipe with layout and function (`.toml`) and Verilog model (`.v`) of each cell |
| `signoff/` | the three sign-off configurations (`central.toml` for the central cells and `hsreg8`, `sequential.toml` for the latch and the flip-flop, `damask.toml` for every cell, `kojima16`, the benches and the planted faults), the settings of the driver and slice (`cells.toml`), the latch (`latch.toml`) and the flip-flop (`flipflop.toml`) and the clock-power bench (`clockpower.toml`) that they include, the locked limits and the pending list |
| `benches/` | ngspice benches that `signoff` runs at the corners, and the body of the clock-stop decks at DC |
| `tests/faults/` | planted faults that the whole run must catch |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes |
| `doc/` | the row template, the cell datasheet, characterisation, blocks, the mid-rail band and the design review record, with the script of the mid-rail plot |
| `lef/` | the committed library LEF |
| `lib/` | the committed Liberty of each corner |
| `block/` | the netlist and settings of each routed block |
| `flow/` | the OpenROAD block flow and the KLayout merge and picture scripts |
| `verilog/` | the committed Verilog models with delays |
