"""Characteriser decks, runs and readers"""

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

# Thresholds as shares of the swing, as in the kit's Liberty
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Window after each input ramp, in ns and ns per pF of load
SETTLE_BASE = 1.5
SETTLE_PER_PF = 40.0
SETTLED_SHARE = 0.02

# Time before the first input edge, in ns
START = 0.1

PROCESSES = ("tt", "ss", "ff")

# Leakage within this many pW of zero is below what an operating point
# resolves: the tie cells gave -1e-5 and +1e-5 pW, so it is written as zero
LEAKAGE_RESOLUTION = 0.001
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


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def read_corners(path):
    """The [[corner]] tables of the specification"""
    data = read_toml(path, "specification")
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
    drive: int = 1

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


def _cell_tables(path, seen):
    """The [[cell]] tables of a configuration and of every file it includes, included files first"""
    path = Path(path)
    if path.resolve() in seen:
        raise CharacteriseError(f"{path}: included twice")
    seen.add(path.resolve())
    data = read_toml(path, "configuration")
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise CharacteriseError(f"{path}: include must name a file or a list of files")
    tables = []
    for name in included:
        # Paths in a configuration are relative to the project's root, where the characteriser runs
        tables += _cell_tables(name, seen)
    return tables + data.get("cell", [])


def read_settings(path):
    """Levels and bias of each cell from the [[cell]] tables of the sign-off configuration and its includes"""
    settings = {}
    for table in _cell_tables(path, set()):
        levels = {pin: tuple(pair) for pin, pair in table.get("levels", {}).items()}
        if any(len(pair) != 2 for pair in levels.values()):
            raise CharacteriseError(f"{path}: each level of {table.get('name')} needs a low and a high")
        # An open bias pin is a signal that the sign-off's fixture drives from the cell's other pins, and
        # the characteriser drives it itself from the recipe's swing
        bias = {pin: value for pin, value in table.get("bias", {}).items() if value != "open"}
        driven = sorted(pin for pin, value in table.get("bias", {}).items() if value == "open")
        if table["name"] in settings:
            raise CharacteriseError(f"{path}: cell {table['name']} has two [[cell]] tables")
        settings[table["name"]] = {"levels": levels, "bias": bias, "driven": driven}
    return settings


def read_cell(name, netlist, functions, levels=None, bias=None, swings=None, latch=None, driven=None, drive=1):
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
                list(driven or []), drive)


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


def window(slew, load):
    """Input ramp and the time allowed for each edge, in ns"""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    return ramp, ramp + SETTLE_BASE + SETTLE_PER_PF * load


def sources(cell, corner, lines):
    """Supply and bias sources, and the sum of their power as an ngspice expression"""
    vdd = corner.vdd
    power = []
    for name, level in cell.supplies(vdd):
        lines.append(f"v{name} {name} 0 {level:.6g}")
        power.append((name, level))
    lines.append("vvss vss 0 0")
    return power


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


def refuse_errors(text, source):
    """Fail on any error line, even where the run printed its figures"""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise CharacteriseError(f"{source}: ngspice reported {line.strip()!r}")


def parse_points(text, points, source):
    """Read the POINT lines of a run's log, refusing any error or gap"""
    refuse_errors(text, source)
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


def run_folder(deck, folder, pdk_root):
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
    folder, environment = run_folder(deck, folder, pdk_root)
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
        self.folder, environment = run_folder(deck, folder, pdk_root)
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
        refuse_errors(output, self.source)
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


def parse_leakage(text, count, source, extra=0):
    """Leakage power in pW of each state in counting order, each with the extra values its LEAK line gives"""
    refuse_errors(text, source)
    found = {}
    for line in text.splitlines():
        if not line.startswith("LEAK"):
            continue
        fields = line.split()
        try:
            number, values = int(fields[1]), [float(value) for value in fields[2:]]
        except (IndexError, ValueError):
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}") from None
        if len(values) != 1 + extra or number in found or not 0 <= number < count:
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        power = values[0] * 1e12
        if power < -LEAKAGE_RESOLUTION:
            raise CharacteriseError(f"{source}: state {number} draws {power:.3g} pW, less than nothing")
        found[number] = (0.0 if power < LEAKAGE_RESOLUTION else power, *values[1:])
    missing = [number for number in range(count) if number not in found]
    if missing:
        raise CharacteriseError(f"{source}: no leakage for states {missing}")
    return [found[number] for number in range(count)]


class RunPool:
    """Runs on as many threads as there are jobs, each reporting its time when it ends"""

    def __init__(self, jobs, report):
        self.executor = ThreadPoolExecutor(max_workers=max(1, jobs))
        self.report = report

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.executor.shutdown()

    def submit(self, label, work, describe=None):
        """Queue work; when it ends, report its label, what describe says of its result, and its time"""
        def job():
            started = time.monotonic()
            result = work()
            said = f"{describe(result)}, " if describe else ""
            self.report(f"damask: {label}: {said}{time.monotonic() - started:.1f} s")
            return result
        return self.executor.submit(job)
