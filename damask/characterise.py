"""Cell characteriser"""

import ast
import math
import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import function as logic
from . import sequential

# Table indices in ns and pF, chosen for thick-oxide cells at 3 to 3.3 V
SLEWS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2)
LOADS = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)

# Limits of any index, in ns and pF
SLEW_LIMITS = (0.01, 5.0)
LOAD_LIMITS = (0.0005, 1.0)
MOST_POINTS = 13

# Thresholds as shares of the swing, as in the kit's Liberty
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Add a point midway where a cubic through the neighbours leaves the straight
# line by more than both of these, the share and floor that sign-off allows
BEND_SHARE = 0.05
BEND_FLOOR = 0.002

# Window after each input ramp, in ns and ns per pF of load
SETTLE_BASE = 1.5
SETTLE_PER_PF = 40.0
SETTLED_SHARE = 0.02

# Time before the first input edge, in ns
START = 0.1

PROCESSES = ("tt", "ss", "ff")
ERROR_LINE = re.compile(r"(?i)\berror\b|timestep too small|singular matrix|aborted|no such vector|out of interval")
POINT_LINE = re.compile(r"^POINT\s")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def header(self, pdk_root):
        """Model sections of the kit at this corner"""
        if self.process not in PROCESSES:
            raise CharacteriseError(f"corner {self.name}: process {self.process} has no diode section in the kit")
        models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        sections = [
            ("cornerMOSlv.lib", f"mos_{self.process}"),
            ("cornerMOShv.lib", f"mos_{self.process}"),
            ("cornerRES.lib", f"res_{self.res}"),
            ("cornerCAP.lib", f"cap_{self.cap}"),
            ("cornerHBT.lib", f"hbt_{self.hbt}"),
            ("cornerDIO.lib", f"dio_{self.process}"),
        ]
        lines = [f".lib {models / name} {section}" for name, section in sections]
        lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
        lines.append(f".temp {self.temp:g}")
        lines.append(f".param vdd={self.vdd:g}")
        return "\n".join(lines)


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def read_corners(path):
    """The [[corner]] tables of the specification"""
    data = _read_toml(path, "specification")
    corners = []
    for table in data.get("corner", []):
        try:
            corners.append(Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]),
                                  table.get("res", "typ"), table.get("cap", "typ"), table.get("hbt", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: a corner lacks or garbles {error}") from None
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return corners


def check_index(values, limits, unit, what):
    """Refuse an index outside its limits, unordered or too long"""
    low, high = limits
    if not 2 <= len(values) <= MOST_POINTS:
        raise CharacteriseError(f"{what} index has {len(values)} points; 2 to {MOST_POINTS} are allowed")
    for value in values:
        if not low <= value <= high:
            raise CharacteriseError(f"{what} index {value:g} {unit} lies outside {low:g} to {high:g} {unit}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CharacteriseError(f"{what} index must rise strictly: {', '.join(f'{v:g}' for v in values)}")
    return tuple(values)


@dataclass(eq=False)
class Cell:
    name: str
    ports: list
    functions: dict
    netlist: Path
    levels: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    swings: dict = field(default_factory=dict)
    latch: object = None
    driven: list = field(default_factory=list)

    @property
    def inputs(self):
        return sorted({pin for f in self.functions.values() for pin in f.inputs})

    @property
    def held(self):
        """Pins outside the functions and their logic level during a combinational arc: a latch's open clock"""
        return dict(self.latch.open) if self.latch else {}

    def swing(self, pin, vdd):
        """Low and high level of a pin, in V: the recipe's swing, else an input's drive levels, else the rails"""
        driven = pin in self.inputs or pin in self.held
        low, high = self.swings.get(pin) or (self.levels.get(pin) if driven else None) or (0, "vdd")
        return voltage(low, vdd), voltage(high, vdd)

    def stated(self):
        """Pins whose swing is not the rails"""
        return sorted(set(self.swings) | {pin for pin in self.levels if pin in self.inputs or pin in self.held})

    def supplies(self, vdd):
        """Each source that feeds the cell, with its voltage"""
        return [("vdd", vdd)] + [(port.lower(), voltage(value, vdd)) for port, value in sorted(self.bias.items())]


def voltage(text, vdd):
    """A level such as 0, 1.5 or "vdd/2", in V"""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    try:
        tree = ast.parse(str(text), mode="eval")
    except SyntaxError:
        raise CharacteriseError(f"cannot read the level {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.inf}[type(node.op)]
        raise CharacteriseError(f"cannot read the level {text!r}")
    result = value(tree)
    if not math.isfinite(result):
        raise CharacteriseError(f"the level {text!r} is not finite")
    return result


def read_settings(path):
    """Levels and bias of each cell from the [[cell]] tables of the sign-off configuration"""
    data = _read_toml(path, "configuration")
    settings = {}
    for table in data.get("cell", []):
        levels = {pin: tuple(pair) for pin, pair in table.get("levels", {}).items()}
        if any(len(pair) != 2 for pair in levels.values()):
            raise CharacteriseError(f"{path}: each level of {table.get('name')} needs a low and a high")
        # An open bias pin is a signal that the sign-off's fixture drives from the cell's other pins, and
        # the characteriser drives it itself from the recipe's swing
        bias = {pin: value for pin, value in table.get("bias", {}).items() if value != "open"}
        driven = sorted(pin for pin, value in table.get("bias", {}).items() if value == "open")
        settings[table["name"]] = {"levels": levels, "bias": bias, "driven": driven}
    return settings


def read_cell(name, netlist, functions, levels=None, bias=None, swings=None, latch=None, driven=None):
    """A cell's ports from its extracted netlist and its functions"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{name}: no extracted netlist {netlist}; run make extract")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {name}")
    ports = match.group(1).split()
    for output, function in functions.items():
        for pin in [output, *function.inputs]:
            if pin not in ports:
                raise CharacteriseError(f"{name}: pin {pin} of its function is not a port of {netlist}")
    for supply in ("VDD", "VSS", *(bias or {})):
        if supply not in ports:
            raise CharacteriseError(f"{name}: {netlist} has no port {supply}")
    for pin in (latch.open if latch else {}):
        if pin not in ports:
            raise CharacteriseError(f"{name}: clock pin {pin} of its latch is not a port of {netlist}")
    return Cell(name, ports, functions, netlist, dict(levels or {}), dict(bias or {}), dict(swings or {}), latch,
                list(driven or []))


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    sense: str
    kind: str = "combinational"

    @property
    def name(self):
        side = "".join(f"_{pin}{value}" for pin, value in self.side)
        return f"{self.pin}_to_{self.output}{side}"


def cell_arcs(cell):
    """Every arc of a cell, one for each side state that lets its pin through"""
    arcs = []
    for output in sorted(cell.functions):
        function = cell.functions[output]
        for pin in function.inputs:
            sides, _ = logic.arcs(function, pin)
            for side in sides:
                sense = "positive_unate" if function({**side, pin: 1}) else "negative_unate"
                arcs.append(Arc(cell.name, pin, output, tuple(sorted(side.items())), sense))
    if cell.latch:
        arcs.append(Arc(cell.name, cell.latch.enable, cell.latch.output, (), "non_unate", "rising_edge"))
    return arcs


def window(slew, load):
    """Input ramp and the time allowed for each edge, in ns"""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    return ramp, ramp + SETTLE_BASE + SETTLE_PER_PF * load


def _sources(cell, corner, lines):
    """Supply and bias sources, and the sum of their power as an ngspice expression"""
    vdd = corner.vdd
    power = []
    for name, level in cell.supplies(vdd):
        lines.append(f"v{name} {name} 0 {level:.6g}")
        power.append((name, level))
    lines.append("vvss vss 0 0")
    return power


def arc_deck(cell, arc, corner, points, slews, loads, pdk_root):
    """One ngspice deck that runs every point of an arc's table"""
    vdd = corner.vdd
    lines = [f"* {cell.name} {arc.pin} to {arc.output}"
             + "".join(f", {pin}={value}" for pin, value in arc.side) + f", at {corner.name}",
             corner.header(pdk_root),
             ".param ramp=0.1n load=1f width=10n",
             f".include {Path(cell.netlist).resolve()}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    supplies = _sources(cell, corner, lines)
    side = {**cell.held, **dict(arc.side)}
    for pin in sorted(set(cell.inputs) | set(cell.held)):
        if pin == arc.pin:
            continue
        low, high = cell.swing(pin, vdd)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {high if side[pin] else low:.6g}")
    pin, output = arc.pin.lower(), arc.output.lower()
    in_low, in_high = cell.swing(arc.pin, vdd)
    out_low, out_high = cell.swing(arc.output, vdd)
    lines.append(f"v{pin} {pin} 0 pulse({in_low:.6g} {in_high:.6g} {START}n {{ramp}} {{ramp}} {{width}} 1)")
    lines.append(f"cload {output} 0 {{load}}")
    lines.append(".option klu method=gear reltol=1e-4")
    lines.append(".control")
    first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    in_threshold = in_low + (in_high - in_low) * DELAY_THRESHOLD
    out_level = lambda share: out_low + (out_high - out_low) * share
    for i, j in points:
        ramp, span = window(slews[i], loads[j])
        t1 = START + span
        t2 = t1 + span
        stop = f"{t2 + 0.01:.6g}n"
        step = max(0.001, min(ramp / 25, span / 400))
        lines += [f"alterparam ramp={ramp:.6g}n",
                  f"alterparam load={loads[j]:.6g}p",
                  f"alterparam width={span - ramp:.6g}n",
                  "reset",
                  f"tran {step / 10:.6g}n {stop} 0 {step:.6g}n"]
        edges = (("rise", first, START, t1), ("fall", second, t1, t2))
        lines += point_measures(i, j, pin, in_threshold, output, out_level, edges, t2, supplies)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def point_measures(i, j, pin, in_threshold, output, out_level, edges, stop, supplies):
    """Measures of two output edges at one table point, and the POINT line that reports them.
    edges are (input edge, output edge, window start, window end) in ns."""
    energy = lambda edge: " + ".join(f"{level:.6g} * energy_{name}{edge}" for name, level in supplies)
    power = lambda edge: " + ".join(f"{level:.6g} * power_{name}{edge}" for name, level in supplies)
    lines = []
    for edge, (in_edge, out_edge, begin, end) in enumerate(edges, 1):
        high, low = (SLEW_HIGH, SLEW_LOW) if out_edge == "fall" else (SLEW_LOW, SLEW_HIGH)
        lines += [
            f"meas tran delay{edge} trig v({pin}) val={in_threshold:.6g} td={begin:.6g}n {in_edge}=1"
            f" targ v({output}) val={out_level(DELAY_THRESHOLD):.6g} td={begin:.6g}n {out_edge}=1",
            f"meas tran slew{edge} trig v({output}) val={out_level(high):.6g} td={begin:.6g}n {out_edge}=1"
            f" targ v({output}) val={out_level(low):.6g} td={begin:.6g}n {out_edge}=1",
            f"meas tran charge{edge} integ i(v{pin}) from={begin:.6g}n to={end:.6g}n",
            f"meas tran settled{edge} find v({output}) at={end:.6g}n",
        ]
        for name, _ in supplies:
            lines += [f"meas tran energy_{name}{edge} integ i(v{name}) from={begin:.6g}n to={end:.6g}n",
                      f"meas tran power_{name}{edge} find i(v{name}) at={begin:.6g}n"]
        # Sources take current into their positive node, so what they give is negative
        lines += [f"let supply{edge} = -({energy(edge)})", f"let leak{edge} = -({power(edge)})"]
    for name, _ in supplies:
        lines.append(f"meas tran power_{name}3 find i(v{name}) at={stop:.6g}n")
    lines.append(f"let leak3 = -({power(3)})")
    values = " ".join(f"$&{name}{edge}" for edge in (1, 2)
                      for name in ("delay", "slew", "supply", "charge", "settled", "leak"))
    return lines + [f"echo POINT {i} {j} {values} $&leak3", "destroy all"]


def _refuse_errors(text, source):
    """Fail on any error line, even where the run printed its figures"""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise CharacteriseError(f"{source}: ngspice reported {line.strip()!r}")


def parse_points(text, points, source):
    """Read the POINT lines of a run's log, refusing any error or gap"""
    _refuse_errors(text, source)
    found = {}
    for line in text.splitlines():
        if not POINT_LINE.match(line):
            continue
        fields = line.split()
        if len(fields) != 16:
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        try:
            key = (int(fields[1]), int(fields[2]))
            numbers = [float(value) for value in fields[3:]]
        except ValueError:
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if key in found:
            raise CharacteriseError(f"{source}: point {key} printed twice")
        found[key] = numbers
    missing = [key for key in points if key not in found]
    if missing:
        raise CharacteriseError(f"{source}: no measurement at points {missing}")
    extra = [key for key in found if key not in points]
    if extra:
        raise CharacteriseError(f"{source}: measurements at points it did not run {extra}")
    return found


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    lines += [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def _run_folder(deck, folder, pdk_root):
    """An emptied run folder holding the deck and a .spiceinit of one thread, and ngspice's environment"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "deck.sp").write_text(deck)
    return folder, {**os.environ, "OMP_NUM_THREADS": "1"}


def run_deck(deck, folder, pdk_root):
    """Run one deck in its own folder with one thread; return its log"""
    folder, environment = _run_folder(deck, folder, pdk_root)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise CharacteriseError(f"{folder / 'deck.sp'}: ngspice exited with {result.returncode}")
    return text


class Session:
    """One ngspice process in pipe mode, for searches that choose each run from the ones before. It keeps
    everything ngspice printed in run.log and refuses any error line, as run_deck does."""

    DONE = "@@done"

    def __init__(self, deck, folder, pdk_root):
        self.folder, environment = _run_folder(deck, folder, pdk_root)
        self.source = self.folder / "deck.sp"
        self.log = open(self.folder / "run.log", "w")
        self.transients = 0
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
        self.command("set wr_singlescale")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()

    def command(self, text):
        """Send one command and return what ngspice printed for it"""
        self.process.stdin.write(f"{text}\necho {self.DONE}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.DONE:
                break
            lines.append(line)
        else:
            raise CharacteriseError(f"{self.source}: ngspice stopped during {text!r}")
        output = "".join(lines)
        _refuse_errors(output, self.source)
        for line in lines:
            if "no such command" in line:
                raise CharacteriseError(f"{self.source}: ngspice reported {line.strip()!r}")
        return output

    def transient(self, parameters, stop, step, vectors):
        """Set the parameters, run a transient to stop ns with steps of at most step ns, and return the time in
        ns and each vector's values"""
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.9g}")
        self.command("reset")
        self.command(f"tran {step / 10:.6g}n {stop:.6g}n 0 {step:.6g}n")
        self.transients += 1
        waves = self.folder / "waves.txt"
        waves.unlink(missing_ok=True)
        self.command(f"wrdata {waves.name} " + " ".join(vectors))
        times, columns = [], [[] for _ in vectors]
        if not waves.is_file():
            raise CharacteriseError(f"{self.source}: ngspice wrote no waveforms")
        for line in waves.read_text().splitlines():
            fields = line.split()
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise CharacteriseError(f"{self.source}: cannot read the waveform line {line.strip()!r}") from None
            if len(numbers) != len(vectors) + 1:
                raise CharacteriseError(f"{self.source}: cannot read the waveform line {line.strip()!r}")
            times.append(numbers[0] * 1e9)
            for column, value in zip(columns, numbers[1:]):
                column.append(value)
        self.command("destroy all")
        return times, dict(zip(vectors, columns))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        if self.process.wait() != 0:
            raise CharacteriseError(f"{self.source}: ngspice exited with {self.process.returncode}")


def measure_arc(cell, arc, corner, slews, loads, folder, pdk_root, points=None):
    """Run an arc's deck and convert its log into figures per point"""
    points = points or [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    if arc.kind == "rising_edge":
        deck = sequential.clock_deck(cell, arc, corner, points, slews, loads, pdk_root)
    else:
        deck = arc_deck(cell, arc, corner, points, slews, loads, pdk_root)
    text = run_deck(deck, folder, pdk_root)
    source = Path(folder) / "deck.sp"
    found = parse_points(text, points, source)
    swings = cell.swing(arc.output, corner.vdd), cell.swing(arc.pin, corner.vdd)
    return {(slews[i], loads[j]): figures(found[(i, j)], arc, corner, slews[i], loads[j], source, *swings)
            for i, j in points}


def figures(numbers, arc, corner, slew, load, source, output_swing=None, input_swing=None):
    """Delay, slew, energy and input charge of both output edges at one point"""
    low, high = output_swing or (0.0, corner.vdd)
    in_low, in_high = input_swing or (0.0, corner.vdd)
    first, second = ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")
    _, span = window(slew, load)
    leaks = (numbers[5], numbers[11], numbers[12])
    result = {}
    for edge, out_edge in enumerate((first, second)):
        delay, output_slew, supply, charge, settled, _ = numbers[edge * 6:edge * 6 + 6]
        end_level = high if out_edge == "rise" else low
        if abs(settled - end_level) > SETTLED_SHARE * (high - low):
            raise CharacteriseError(f"{source}: {arc.output} stood at {settled:.4g} V at the end of its "
                                    f"{out_edge} window, not within {SETTLED_SHARE:.0%} of {end_level:g} V")
        if output_slew <= 0:
            raise CharacteriseError(f"{source}: {arc.output} {out_edge} gave a slew of {output_slew:g} s")

        # Take leakage and, on a rising output, the load's charge off the supplies' energy
        energy = supply - (leaks[edge] + leaks[edge + 1]) / 2 * span * 1e-9
        if out_edge == "rise":
            energy -= load * 1e-12 * (high - low) * high

        result[out_edge] = {"delay": delay * 1e9, "slew": output_slew * 1e9, "energy": energy * 1e12}

        # An edge arc opens the latch on both edges, and its pins' charge comes from their own deck
        if arc.kind != "combinational":
            continue
        in_edge = "rise" if edge == 0 else "fall"
        capacitance = (-charge if in_edge == "rise" else charge) / (in_high - in_low)
        if capacitance <= 0:
            raise CharacteriseError(f"{source}: {arc.pin} took {charge:g} C on its {in_edge}")
        result[f"capacitance_{in_edge}"] = capacitance * 1e12
    return result


def leakage_deck(cell, corner, pdk_root):
    """One deck that solves the operating point of every input state"""
    vdd = corner.vdd
    lines = [f"* {cell.name} leakage at {corner.name}",
             corner.header(pdk_root),
             f".include {Path(cell.netlist).resolve()}",
             "x1 " + " ".join(port.lower() for port in cell.ports) + f" {cell.name}"]
    supplies = _sources(cell, corner, lines)
    lines += [f"v{pin.lower()} {pin.lower()} 0 {cell.swing(pin, vdd)[0]:.6g}" for pin in cell.inputs]
    lines.append(".control")
    power = " + ".join(f"{level:.6g} * i(v{name})" for name, level in supplies)
    for number, state in enumerate(logic.states(cell.inputs)):
        lines += [f"alter v{pin.lower()} dc={cell.swing(pin, vdd)[value]:.6g}" for pin, value in state.items()]
        lines += ["op", f"let leak = -({power})", f"echo LEAK {number} $&leak", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_leakage(text, count, source):
    """Leakage power in pW of each input state, in counting order"""
    _refuse_errors(text, source)
    found = {}
    for line in text.splitlines():
        if not line.startswith("LEAK"):
            continue
        fields = line.split()
        try:
            number, power = int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if len(fields) != 3 or number in found:
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        found[number] = power * 1e12
    missing = [number for number in range(count) if number not in found]
    if missing:
        raise CharacteriseError(f"{source}: no leakage for states {missing}")
    return [found[number] for number in range(count)]


def bent_intervals(xs, ys):
    """Intervals whose midpoint leaves the straight line by more than the bend limits"""
    bent = []
    for k in range(len(xs) - 1):
        lower = max(0, min(k - 1, len(xs) - 4))
        near = list(range(lower, min(len(xs), lower + 4)))
        middle = (xs[k] + xs[k + 1]) / 2
        curve = 0.0
        for a in near:
            weight = 1.0
            for b in near:
                if b != a:
                    weight *= (middle - xs[b]) / (xs[a] - xs[b])
            curve += weight * ys[a]
        straight = (ys[k] + ys[k + 1]) / 2
        if abs(curve - straight) > max(BEND_SHARE * abs(curve), BEND_FLOOR):
            bent.append(k)
    return bent


def added_points(slews, loads, tables):
    """Midpoints to add on each axis where any delay or slew table bends sharply"""
    slew_middles, load_middles = set(), set()
    for table in tables:
        for j in range(len(loads)):
            column = [table[(s, loads[j])] for s in slews]
            slew_middles.update(bent_intervals(slews, column))
        for i in range(len(slews)):
            row = [table[(slews[i], c)] for c in loads]
            load_middles.update(bent_intervals(loads, row))
    new_slews = sorted(set(slews) | {round((slews[k] + slews[k + 1]) / 2, 6) for k in slew_middles})
    new_loads = sorted(set(loads) | {round((loads[k] + loads[k + 1]) / 2, 6) for k in load_middles})
    return tuple(new_slews), tuple(new_loads)


def slowest(results):
    """At each point and output edge, the side state with the longest delay"""
    merged = {}
    for point in results[0]:
        merged[point] = {}
        for edge in ("rise", "fall"):
            merged[point][edge] = max((result[point][edge] for result in results), key=lambda f: f["delay"])
        for edge in ("rise", "fall"):
            key = f"capacitance_{edge}"
            if key in results[0][point]:
                merged[point][key] = max(result[point][key] for result in results)
    return merged


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    slews: tuple
    loads: tuple
    points: dict
    kind: str = "combinational"


@dataclass
class CellFigures:
    name: str
    inputs: list
    functions: dict
    leakage: list
    arcs: list
    swings: dict = field(default_factory=dict)
    others: list = field(default_factory=list)
    latch: object = None


def characterise(cells, corners, out, pdk_root, jobs=1, report=print):
    """Every cell at every corner; figures by corner name"""
    check_index(SLEWS, SLEW_LIMITS, "ns", "slew")
    check_index(LOADS, LOAD_LIMITS, "pF", "load")
    tasks = [(corner, cell, arc) for corner in corners for cell in cells for arc in cell_arcs(cell)]
    folder = lambda corner, cell, name: Path(out) / corner.name / cell.name / name

    def run_arc(corner, cell, arc, slews, loads, points, label):
        started = time.monotonic()
        result = measure_arc(cell, arc, corner, slews, loads, folder(corner, cell, f"{arc.name}.{label}"),
                             pdk_root, points)
        report(f"damask: {corner.name} {cell.name} {arc.name} {label}: {len(result)} points, "
               f"{time.monotonic() - started:.1f} s")
        return result

    def run_leakage(corner, cell):
        started = time.monotonic()
        where = folder(corner, cell, "leakage")
        if cell.latch:
            storage = sequential.storage_net(cell.netlist, cell.name, cell.latch.storage)
            text = run_deck(sequential.leakage_deck(cell, corner, pdk_root, storage), where, pdk_root)
            result = sequential.parse_leakage(text, corner.vdd, where / "deck.sp")
        else:
            text = run_deck(leakage_deck(cell, corner, pdk_root), where, pdk_root)
            result = parse_leakage(text, 2 ** len(cell.inputs), where / "deck.sp")
        report(f"damask: {corner.name} {cell.name} leakage: {len(result)} states, "
               f"{time.monotonic() - started:.1f} s")
        return result

    latches = [(corner, cell) for corner in corners for cell in cells if cell.latch]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        first = {task: pool.submit(run_arc, *task, SLEWS, LOADS, None, "table") for task in tasks}
        leakage = {(corner, cell.name): pool.submit(run_leakage, corner, cell) for corner in corners for cell in cells}
        timing = {(corner, cell.name): sequential.submit(pool, cell, corner, folder, pdk_root, report)
                  for corner, cell in latches}
        first = {task: future.result() for task, future in first.items()}

        # Add midpoints where the slowest side state's tables bend
        grids, second = {}, {}
        for corner in corners:
            for cell in cells:
                for pin, output, arcs in _groups(cell):
                    merged = slowest([first[(corner, cell, arc)] for arc in arcs])
                    tables = [{p: merged[p][edge][kind] for p in merged}
                              for edge in ("rise", "fall") for kind in ("delay", "slew")]
                    slews, loads = added_points(SLEWS, LOADS, tables)
                    check_index(slews, SLEW_LIMITS, "ns", "slew")
                    check_index(loads, LOAD_LIMITS, "pF", "load")
                    grids[(corner, cell.name, pin, output)] = (slews, loads)
                    points = [(i, j) for i, s in enumerate(slews) for j, c in enumerate(loads)
                              if s not in SLEWS or c not in LOADS]
                    for arc in arcs:
                        if points:
                            second[(corner, cell, arc)] = pool.submit(run_arc, corner, cell, arc, slews, loads,
                                                                      points, "added")
        second = {task: future.result() for task, future in second.items()}
        leakage = {key: future.result() for key, future in leakage.items()}
        named = {cell.name: cell for cell in cells}
        timing = {key: sequential.collect(futures, named[key[1]]) for key, futures in timing.items()}

    figures = {}
    for corner in corners:
        figures[corner.name] = []
        for cell in cells:
            arc_tables = []
            for pin, output, arcs in _groups(cell):
                slews, loads = grids[(corner, cell.name, pin, output)]
                results = [{**first[(corner, cell, arc)], **second.get((corner, cell, arc), {})} for arc in arcs]
                senses = {arc.sense for arc in arcs}
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                arc_tables.append(ArcTables(pin, output, sense, slews, loads, slowest(results), arcs[0].kind))
            swings = {pin: cell.swing(pin, corner.vdd) for pin in cell.stated()}
            inputs = sorted(set(cell.inputs) | set(cell.held))
            others = [port for port in cell.ports if port not in ("VDD", "VSS", *inputs, *cell.functions)]
            figures[corner.name].append(CellFigures(cell.name, inputs, cell.functions, leakage[(corner, cell.name)],
                                                    arc_tables, swings, others, timing.get((corner, cell.name))))
    return figures


def _groups(cell):
    """Arcs of a cell grouped by pin and output, in a fixed order"""
    groups = {}
    for arc in cell_arcs(cell):
        groups.setdefault((arc.pin, arc.output), []).append(arc)
    return [(pin, output, arcs) for (pin, output), arcs in sorted(groups.items())]
