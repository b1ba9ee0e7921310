"""Clock stop at DC at every process corner"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from damask import decks

# The release corners are tt and ss only, and rule 4 asks the keeper to hold
# at all five process corners at the top of the temperature range
PROCESSES = ("ff", "sf", "fs", "tt", "ss")
TEMPERATURE = 150
BODY = Path(__file__).resolve().parents[1] / "benches" / "clockstop_dc.inc"

LEVELS = (0, 1)
BITS = (0, 1)
EDGES = (1, 2)
STOP_KEYS = ("level", "bit", "vdd", "hvdd", "mf0", "q0", "mf1", "q1", "mfg", "qg")
RESTART_KEYS = ("level", "bit", "edge", "q0", "q1", "qg")

# An output holds a bit only within a quarter of the supply of its rail
MARGIN = 0.25

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MOS_LINE = re.compile(r"^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+)mos_\w+\s*$", re.I | re.M)
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.I | re.M)
VDD_LINE = re.compile(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", re.I | re.M)


class ClockstopError(Exception):
    pass


@dataclass(frozen=True)
class State:
    """One stop, clock level and stored bit: the operating point and the outputs after the first edges, in V"""
    level: int
    bit: int
    vdd: float
    hvdd: float
    stopped: dict
    restarted: dict

    @property
    def rail(self):
        return self.hvdd / self.vdd

    def expected(self, edge):
        """The bit each output must show after a rising edge; the data turned over before the first"""
        new = 1 - self.bit
        if edge == 0:
            return {name: self.bit for name in self.stopped}
        return {"q0": new, "q1": new if edge >= 2 else self.bit, "qg": new}

    def lost(self):
        """Outputs that do not hold their bit at the operating point or after each of the first edges"""
        count = 0
        for edge, outputs in [(0, self.stopped), *sorted(self.restarted.items())]:
            for name, bit in self.expected(edge).items():
                value = outputs[name] / self.vdd
                count += not (value >= 1 - MARGIN if bit else value <= MARGIN)
        return count


def header(text, process):
    """The release corner's header with the given MOS process at the bench's temperature, and its supply"""
    if len(MOS_LINE.findall(text)) != 2:
        raise ClockstopError("the header does not hold one cornerMOSlv and one cornerMOShv section")
    if len(TEMP_LINE.findall(text)) != 1:
        raise ClockstopError("the header does not hold one .temp line")
    supplies = VDD_LINE.findall(text)
    if len(supplies) != 1 or float(supplies[0]) <= 0:
        raise ClockstopError("the header does not set one positive vdd")
    text = MOS_LINE.sub(lambda match: f"{match[1]}mos_{process}", text)
    text = TEMP_LINE.sub(f".temp {TEMPERATURE}", text)
    return text, float(supplies[0])


def deck(header_text, netlist, process, vdd):
    return "\n".join([
        f"* Clock stop at DC, {process} at {TEMPERATURE} C and {vdd:g} V",
        header_text.strip(),
        f".include {Path(netlist).resolve()}",
        f".include {BODY}",
        ".end",
        "",
    ])


def _fields(line, keys):
    pairs = re.findall(r"(\w+)=(\S+)", line)
    found = dict(pairs)
    if len(pairs) != len(found) or set(found) != set(keys):
        raise ClockstopError(f"line has {sorted(found)}, not {sorted(keys)}: {line.strip()}")
    for key, value in found.items():
        if not re.fullmatch(NUMBER, value):
            raise ClockstopError(f"{key}={value} is not a number: {line.strip()}")
    return {key: float(value) for key, value in found.items()}


def read_log(text):
    """The four states of one process from the lines its deck echoed"""
    for line in text.splitlines():
        if decks.ERROR_LINE.search(line) or re.search(r"(?i)no convergence|failed", line):
            raise ClockstopError(f"ngspice reports: {line.strip()}")
    stops, restarts = {}, {}
    for line in text.splitlines():
        if line.startswith("stop "):
            values = _fields(line, STOP_KEYS)
            key = (int(values["level"]), int(values["bit"]))
            if key in stops:
                raise ClockstopError(f"clock level {key[0]}, bit {key[1]} stops twice")
            if values["vdd"] <= 0:
                raise ClockstopError(f"vdd={values['vdd']} is no supply: {line.strip()}")
            stops[key] = values
        elif line.startswith("restart "):
            values = _fields(line, RESTART_KEYS)
            key = (int(values["level"]), int(values["bit"]), int(values["edge"]))
            if key in restarts:
                raise ClockstopError(f"clock level {key[0]}, bit {key[1]}, edge {key[2]} appears twice")
            restarts[key] = values

    states = []
    for level in LEVELS:
        for bit in BITS:
            if (level, bit) not in stops:
                raise ClockstopError(f"no operating point for clock level {level} holding {bit}")
            stop = stops[level, bit]
            restarted = {}
            for edge in EDGES:
                if (level, bit, edge) not in restarts:
                    raise ClockstopError(f"no restart edge {edge} for clock level {level} holding {bit}")
                restarted[edge] = {name: restarts[level, bit, edge][name] for name in RESTART_KEYS[3:]}
            states.append(State(level, bit, stop["vdd"], stop["hvdd"],
                                {name: stop[name] for name in STOP_KEYS[4:]}, restarted))
    return states


def report(results):
    """Figure lines from the states of every process"""
    missing = [process for process in PROCESSES if process not in results]
    if missing:
        raise ClockstopError(f"no run at the process corners {', '.join(missing)}")
    lines = []
    for process in PROCESSES:
        states = results[process]
        lines += [f"{process}_rail_low_ratio = {min(state.rail for state in states):.6f}",
                  f"{process}_rail_high_ratio = {max(state.rail for state in states):.6f}",
                  f"{process}_lost_bits = {sum(state.lost() for state in states)}"]
    every = [state for process in PROCESSES for state in results[process]]
    lines += [f"rail_low_ratio = {min(state.rail for state in every):.6f}",
              f"rail_high_ratio = {max(state.rail for state in every):.6f}",
              f"lost_bits = {sum(state.lost() for state in every)}"]
    return lines


def describe(process, state):
    held = "low" if state.level == 0 else "high"
    return (f"clockstop_dc: {process}, clock stopped {held}, holding {state.bit}: rail {state.rail:.6f} VDD, "
            f"{state.lost()} lost")


def main(argv=None):
    """Write and run one deck for each process corner in the run folder that signoff gives"""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        print(f"clockstop_dc: run under signoff; {', '.join(unset)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    pdk_root = os.environ["PDK_ROOT"]
    try:
        release = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if not netlist.is_file():
            raise ClockstopError(f"{netlist}: no such netlist")
        results = {}
        for process in PROCESSES:
            text, vdd = header(release, process)
            print(f"clockstop_dc: {process} at {TEMPERATURE} C and {vdd:g} V, running", flush=True)
            log = decks.run_deck(deck(text, netlist, process, vdd), folder / process, pdk_root)
            results[process] = read_log(log)
            for state in results[process]:
                print(describe(process, state), flush=True)
        lines = report(results)
    except (OSError, UnicodeDecodeError, decks.CharacteriseError, ClockstopError) as error:
        print(f"clockstop_dc: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
