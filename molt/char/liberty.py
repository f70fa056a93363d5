"""Liberty characterisation of the library's cells from the netlists that signoff extracts, one library a corner."""

import argparse
import itertools
import os
import queue
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from molt.char.spice import SpiceError, kit_environment, read_waveform, simulate, source, subcircuits
from molt.topology import LIBRARY, TopologyError, library_cell

WRITER = "molt/char/liberty.py"
COMMAND = ".venv/bin/python -m molt.char.liberty"
CONFIG = Path("signoff/molt.toml")
LIMITS = Path("signoff/molt.limits.toml")
EXTRACTED = Path("build/extracted")
OUT = Path("build/lib")
WORK = Path("build/liberty")
LEF = Path("lef")
CORNERS = ("typ", "slow")
LIBRARY_NAME = "molt"

# the kit's 7 x 7 grid: input transition in ns (10% to 90%) and output load in pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
MIDDLE = 3

# share of the input edge between the slew thresholds, so that a straight ramp lasts slew / 0.8
LOWER_PCT, UPPER_PCT = 10, 90
SLEW_SHARE = (UPPER_PCT - LOWER_PCT) / 100

WORKERS = 3
SEED = 1

# supplies that an up-shifter accepts, from the slow to the fast corner of the library's corner table
RANGES = {"VDD": (1.08, 1.32), "VDDH": (2.16, 2.64), "VDDIO": (3.0, 3.6)}

NANO, PICO, FEMTO = 1e-9, 1e-12, 1e-15

# Each edge gets this long after its ramp, and twice as long again while the output or a supply current still
# moves at the end, at most ATTEMPTS times in all.
SETTLE_BASE = 2e-9
SETTLE_PER_FARAD = 40e-9 / PICO
ATTEMPTS = 4
# the output has settled when it moves by less than this share of its swing over the last tenth of a window
SETTLED_SHARE = 0.002
# A supply has settled when its current over the last tenth of a window, taken as lasting the whole window, lies
# within this share of the window's energy (plus RESIDUAL_FLOOR) of its current at the DC operating point.
RESIDUAL_SHARE = 0.005
RESIDUAL_FLOOR = 0.01 * FEMTO

LEAD = 0.2e-9

# A delay or slew may fall by this much as the load grows before the table counts as not monotonic.
MONOTONIC_SLACK = 0.1e-12


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    params: tuple = ()
    res: str = "typ"
    cap: str = "typ"

    def parameter(self, name):
        values = dict(self.params)
        if name not in values:
            raise LibertyError(f"corner {self.name} has no parameter {name}")
        return values[name]


def read_corners(path=LIMITS, names=CORNERS):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} does not exist, so the corners are unknown")
    try:
        content = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path} is not TOML: {error}") from None
    found = {}
    for entry in content.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]),
                                          tuple(sorted((key, float(value))
                                                       for key, value in entry.get("params", {}).items())),
                                          entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise LibertyError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise LibertyError(f"{path} has no corner {', '.join(missing)}")
    return [found[name] for name in names]


def header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    models = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not models.is_dir():
        raise LibertyError(f"{models} does not exist")
    diode = corner.process if corner.process in ("tt", "ss", "ff") else "tt"
    return "\n".join([
        f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temperature:g} C",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerDIO.lib'} dio_{diode}",
        f".option seed={SEED}",
        f".temp {corner.temperature:g}",
        "",
    ])


def supplies(cell, corner):
    """Each supply port's voltage at the corner: grounds at 0, VDD at the corner's vdd, others by their name."""
    levels = {}
    for port in cell.ports:
        if port.use == "GROUND":
            levels[port.name] = 0.0
        elif port.use == "POWER":
            levels[port.name] = corner.vdd if port.name == "VDD" else corner.parameter(port.name.lower())
    return levels


def signal_levels(cell, volts):
    """Low and high level of each signal port in volts, from the topology's levels."""
    result = {}
    for port in cell.ports:
        if port.use != "SIGNAL":
            continue
        if port.name not in cell.levels:
            raise LibertyError(f"{cell.name} states no levels for {port.name}")
        low, high = cell.levels[port.name]
        for supply in (low, high):
            if supply not in volts:
                raise LibertyError(f"{cell.name}: level {supply} of {port.name} is not a supply port of the cell")
        if not volts[high] > volts[low]:
            raise LibertyError(f"{cell.name}: {port.name} swings from {low} to {high}, which is no rise")
        result[port.name] = (volts[low], volts[high])
    return result


def python_expression(function):
    text = function.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    text = text.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    if not re.fullmatch(r"[\sA-Za-z0-9_()!=]*", text):
        raise LibertyError(f"function '{function}' has a symbol that the characteriser does not read")
    return text


def evaluate(function, values):
    try:
        return bool(eval(python_expression(function), {"__builtins__": {}}, dict(values)))
    except (NameError, SyntaxError) as error:
        raise LibertyError(f"function '{function}' cannot be evaluated: {error}") from None


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    # inputs other than pin, held at levels under which the output follows pin
    sides: tuple


def arcs(cell):
    inputs = [port.name for port in cell.ports if port.use == "SIGNAL" and port.direction == "INPUT"]
    outputs = [port.name for port in cell.ports if port.use == "SIGNAL" and port.direction == "OUTPUT"]
    if outputs and not cell.function:
        raise LibertyError(f"{cell.name} has outputs and no function")
    found = []
    for output, pin in itertools.product(outputs, inputs):
        others = [name for name in inputs if name != pin]
        sides, senses = [], set()
        for values in itertools.product((False, True), repeat=len(others)):
            side = dict(zip(others, values))
            low, high = (evaluate(cell.function, {**side, pin: level}) for level in (False, True))
            if low != high:
                sides.append(tuple(sorted(side.items())))
                senses.add("positive_unate" if high else "negative_unate")
        if sides:
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(pin, output, sense, tuple(sides)))
    if outputs and not found:
        raise LibertyError(f"no input of {cell.name} moves its output through '{cell.function}'")
    return found


# measurements

def crossing(times, values, level, rising, start, stop, what):
    """The last time in start..stop at which values pass level in the given direction, linearly interpolated."""
    found = None
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found = times[index - 1] + share * (times[index] - times[index - 1])
    if found is None:
        way = "rising" if rising else "falling"
        raise LibertyError(f"{what} never crosses {level:.4f} V {way} between {start / NANO:.4f} and "
                           f"{stop / NANO:.4f} ns")
    return found


def integral(times, values, start, stop):
    """Trapezoidal integral of values over start..stop, with the ends interpolated."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(moment):
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - times[index - 1]) / span

        total += (at(left) + at(right)) / 2 * (right - left)
    return total


def mean_over(times, values, start, stop):
    if not stop > start:
        raise LibertyError("an averaging window must have a length")
    return integral(times, values, start, stop) / (stop - start)


def settled(times, values, stop, length, swing):
    """Whether values move by less than SETTLED_SHARE of swing over the last tenth of a window of length."""
    tail = [value for moment, value in zip(times, values) if stop - length / 10 <= moment <= stop]
    return bool(tail) and max(tail) - min(tail) < SETTLED_SHARE * swing


def check_monotonic(table, what):
    """A delay or slew table must not fall as the load grows, along every row of input transition."""
    for row, slew in zip(table, SLEWS):
        for column in range(1, len(row)):
            if row[column] < row[column - 1] - MONOTONIC_SLACK:
                raise LibertyError(f"{what} is not monotonic in load: at {slew} ns it falls from "
                                   f"{row[column - 1] / NANO:.5f} ns at {LOADS[column - 1]} pF to "
                                   f"{row[column] / NANO:.5f} ns at {LOADS[column]} pF")


def larger(first, second):
    return first if first >= second else second


def leakiest(states):
    """The state with the largest leakage, as (when, watts)."""
    if not states:
        raise LibertyError("no leakage state to choose from")
    return max(states.items(), key=lambda item: item[1])


def elementwise_worst(tables):
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


# simulation

@dataclass
class Setup:
    cell: object
    corner: Corner
    netlist: Path
    ports: list
    volts: dict
    levels: dict
    header: Path
    environment: dict
    # delivered current of each source at the DC operating point of each input state
    rest: dict = field(default_factory=dict)

    @property
    def powers(self):
        return [port.name for port in self.cell.ports if port.use == "POWER"]

    @property
    def supply_names(self):
        return [port.name for port in self.cell.ports if port.use in ("POWER", "GROUND")]


class Folders:
    """One run folder for each worker, handed out while a run lasts."""

    def __init__(self, root, count):
        self.free = queue.Queue()
        for index in range(count):
            folder = Path(root, f"worker{index}")
            folder.mkdir(parents=True, exist_ok=True)
            self.free.put(folder)

    def run(self, task, *arguments):
        folder = self.free.get()
        try:
            return task(folder, *arguments)
        finally:
            self.free.put(folder)


def instance(setup):
    return f"XDUT {' '.join(port.lower() for port in setup.ports)} {setup.cell.name}"


def supply_sources(setup):
    return [f"V{name} {name.lower()} 0 DC {setup.volts[name]:.12g}" for name in setup.supply_names]


def input_source(setup, pin, points):
    low, high = setup.levels[pin]
    return source(f"V{pin}", pin.lower(), [(moment, low + share * (high - low)) for moment, share in points])


def run_deck(folder, name, lines, setup):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    simulate(deck, log, setup.environment)
    return deck, log


@dataclass
class Edge:
    delay: float
    slew: float
    # energy from each power supply less its leakage, in J, and the same less the load's share
    supplied: dict
    energy: dict
    # charge into the switching input over its swing, in F
    capacitance: float


@dataclass
class Point:
    rise: Edge
    fall: Edge
    attempts: int


def measure_point(folder, setup, arc, side, slew, load):
    ramp = slew * NANO / SLEW_SHARE
    settle = SETTLE_BASE + SETTLE_PER_FARAD * load * PICO
    for attempt in range(1, ATTEMPTS + 1):
        try:
            return transient(folder, setup, arc, side, ramp, load * PICO, settle, attempt)
        except Unsettled:
            settle *= 2
    raise LibertyError(f"{setup.cell.name} at {setup.corner.name}: {arc.output} or a supply current still moves "
                       f"at the end of a {settle / 2 / NANO:.1f} ns window after {ATTEMPTS} attempts ({slew} ns, "
                       f"{load} pF)")


class Unsettled(Exception):
    pass


def transient(folder, setup, arc, side, ramp, load, settle, attempt):
    window = ramp + settle
    first = LEAD
    second = first + window
    stop = second + window
    step = max(min(ramp / 40, 5 * PICO), 0.2 * PICO)
    sense = arc.sense
    if sense == "non_unate":
        raise LibertyError(f"{setup.cell.name}: non-unate arc {arc.pin} to {arc.output} is not characterised")

    lines = [f"* liberty {setup.cell.name} {setup.corner.name} {arc.pin} to {arc.output}",
             f".include {setup.header.resolve()}", f".include {setup.netlist.resolve()}", instance(setup),
             *supply_sources(setup)]
    for name, value in side:
        lines += input_source(setup, name, [(0, 1.0 if value else 0.0)])
    lines += input_source(setup, arc.pin, [(0, 0), (first, 0), (first + ramp, 1), (second, 1), (second + ramp, 0)])
    lines.append(f"CLOAD {arc.output.lower()} 0 {load:.6g}")
    vectors = {f"v({arc.pin.lower()})": "in", f"v({arc.output.lower()})": "out", f"i(v{arc.pin.lower()})": "charge"}
    vectors.update({f"i(v{name.lower()})": name for name in setup.powers})
    waveform_path = folder / "point.txt"
    waveform_path.unlink(missing_ok=True)
    lines += [f".tran {step:.6g} {stop:.12g} 0 {step:.6g}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "set numdgt=12", "run", f"wrdata {waveform_path.name} {' '.join(vectors)}",
              ".endc", ".end"]
    run_deck(folder, "point", lines, setup)
    waveform = read_waveform(waveform_path, vectors)
    if waveform.time[-1] < stop * (1 - 1e-6):
        raise LibertyError(f"{setup.cell.name}: the run ended at {waveform.time[-1] / NANO:.4f} of "
                           f"{stop / NANO:.4f} ns")

    low, high = setup.levels[arc.output]
    swing = high - low
    out = waveform.voltage("out")
    edges = {}
    for start, end, input_rises in ((first, second, True), (second, stop, False)):
        rest = rest_currents(folder, setup, tuple(sorted((*side, (arc.pin, input_rises)))))
        if not settled(waveform.time, out, end, window, swing) or residual(waveform, setup, rest, start, end):
            raise Unsettled()
        output_rises = input_rises == (sense == "positive_unate")
        edges["rise" if output_rises else "fall"] = measure_edge(waveform, setup, arc, start, end, ramp,
                                                                 input_rises, output_rises, load, rest)
    return Point(edges["rise"], edges["fall"], attempt)


def rest_currents(folder, setup, state):
    if state not in setup.rest:
        setup.rest[state] = operating_point(folder, setup, state)[1]
    return setup.rest[state]


def residual(waveform, setup, rest, start, stop):
    """The supply whose current at the end of the window still lies away from its DC value, or None."""
    times, tail = waveform.time, stop - (stop - start) / 10
    energies = {}
    for supply in setup.powers:
        delivered = [-value for value in waveform.voltage(supply)]
        energies[supply] = (setup.volts[supply] * abs(mean_over(times, delivered, tail, stop) - rest[supply])
                            * (stop - start), setup.volts[supply] * abs(integral(times, delivered, start, stop)))
    total = sum(whole for _, whole in energies.values())
    for supply, (left, _) in energies.items():
        if left > RESIDUAL_SHARE * total + RESIDUAL_FLOOR:
            return supply
    return None


def measure_edge(waveform, setup, arc, start, stop, ramp, input_rises, output_rises, load, rest):
    low, high = setup.levels[arc.output]
    swing = high - low
    in_low, in_high = setup.levels[arc.pin]
    name = f"{setup.cell.name} {arc.output} at {setup.corner.name}"
    times, out = waveform.time, waveform.voltage("out")

    middle_in = crossing(times, waveform.voltage("in"), (in_low + in_high) / 2, input_rises, start, start + ramp,
                         f"{setup.cell.name} {arc.pin}")
    middle_out = crossing(times, out, low + swing / 2, output_rises, start, stop, name)
    upper = crossing(times, out, low + swing * (UPPER_PCT if output_rises else LOWER_PCT) / 100, output_rises,
                     start, stop, name)
    lower = crossing(times, out, low + swing * (LOWER_PCT if output_rises else UPPER_PCT) / 100, output_rises,
                     start, upper, name)

    supplied, energy = {}, {}
    for supply in setup.powers:
        volts = setup.volts[supply]
        delivered = [-value for value in waveform.voltage(supply)]
        total = volts * integral(times, delivered, start, stop)
        leakage = volts * rest[supply] * (stop - start)
        high_supply, low_supply = setup.cell.levels[arc.output][1], setup.cell.levels[arc.output][0]
        load_share = 0.0
        if output_rises and supply == high_supply:
            load_share = load * swing * volts
        if not output_rises and supply == low_supply:
            load_share = -load * swing * volts
        supplied[supply] = total - leakage
        energy[supply] = total - leakage - load_share

    charge = [-value for value in waveform.voltage("charge")]
    moved = integral(times, charge, start, stop) - rest[arc.pin] * (stop - start)
    capacitance = abs(moved) / (in_high - in_low)
    return Edge(middle_out - middle_in, upper - lower, supplied, energy, capacitance)


def measure_leakage(folder, setup, state):
    return operating_point(folder, setup, state)[0]


def operating_point(folder, setup, state):
    """Power from the supplies and from the sources that hold the inputs at state, at a DC operating point, in W,
    with each source's delivered current, and the check that each output rests at the level that the function
    gives. The inputs count because the gate leakage of a thick-oxide input stage is drawn through them."""
    lines = [f"* leakage {setup.cell.name} {setup.corner.name}", f".include {setup.header.resolve()}",
             f".include {setup.netlist.resolve()}", instance(setup), *supply_sources(setup)]
    for name, value in state:
        lines += input_source(setup, name, [(0, 1.0 if value else 0.0)])
    outputs = [port.name for port in setup.cell.ports if port.use == "SIGNAL" and port.direction == "OUTPUT"]
    held = {name: setup.levels[name][1] if value else setup.levels[name][0] for name, value in state}
    sources = {**{name: setup.volts[name] for name in setup.powers}, **held}
    probes = [f"i(v{name.lower()})" for name in sources] + [f"v({name.lower()})" for name in outputs]
    lines += [".control", "set num_threads=1", "op", *[f"print {probe}" for probe in probes], ".endc", ".end"]
    _, log = run_deck(folder, "leakage", lines, setup)
    values = printed(log, probes)

    for name in outputs:
        low, high = setup.levels[name]
        expected = high if evaluate(setup.cell.function, dict(state)) else low
        if abs(values[f"v({name.lower()})"] - expected) > 0.1 * (high - low):
            raise LibertyError(f"{setup.cell.name} at {setup.corner.name}: {name} rests at "
                               f"{values[f'v({name.lower()})']:.4f} V with {when(state) or 'no input'}, not at "
                               f"{expected:.4f} V")
    currents = {name: -values[f"i(v{name.lower()})"] for name in sources}
    return sum(volts * currents[name] for name, volts in sources.items()), currents


def printed(log, probes):
    text = Path(log).read_text(errors="replace")
    values = {}
    for probe in probes:
        pattern = re.escape(probe).replace(r"i\(", r"(?:i\(|)").replace(r"\)", r"(?:\)|#branch)")
        match = re.search(rf"^\s*{pattern}\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise LibertyError(f"{log} prints no value of {probe}")
        try:
            values[probe] = float(match.group(1))
        except ValueError:
            raise LibertyError(f"{log}: {probe} = {match.group(1)} is not a number") from None
    return values


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state)


# a cell's figures

@dataclass
class Figures:
    cell: object
    corner: Corner
    volts: dict
    arcs: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    area: float = 0.0
    runs: int = 0


def lef_area(cell_name, directory=LEF):
    path = Path(directory) / f"{cell_name}.lef"
    if not path.is_file():
        raise LibertyError(f"{path} does not exist, so {cell_name} has no area")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell_name)}\s*$(.*?)^\s*END\s+{re.escape(cell_name)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not macro:
        raise LibertyError(f"{path} has no MACRO {cell_name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise LibertyError(f"{path}: MACRO {cell_name} has no SIZE line")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LibertyError(f"{path}: SIZE {size.group(1)} BY {size.group(2)} is not two numbers") from None
    if not (width > 0 and height > 0):
        raise LibertyError(f"{path}: SIZE {width} BY {height} is not an area")
    return width * height


def prepared(cell, corner, netlist, work):
    """The run set-up of one cell at one corner, with the netlist copied into the work folder."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LibertyError(f"netlist {netlist} does not exist; run signoff extract {CONFIG} {cell.name} first")
    folder = Path(work) / corner.name / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / netlist.name
    shutil.copyfile(netlist, copy)
    try:
        found = subcircuits(copy).get(cell.name.lower())
    except SpiceError as error:
        raise LibertyError(str(error)) from None
    if found is None:
        raise LibertyError(f"{netlist} has no .subckt {cell.name}")
    if sorted(found.ports) != sorted(cell.port_names):
        raise LibertyError(f"{netlist}: {cell.name} has ports {' '.join(found.ports)}, the topology "
                           f"{' '.join(cell.port_names)}")
    head = folder / "header.spice"
    head.write_text(header(corner))
    volts = supplies(cell, corner)
    return Setup(cell, corner, copy, found.ports, volts, signal_levels(cell, volts), head,
                 kit_environment(folder / "init"))


def characterise(cell, corner, netlist, work, folders, area_directory=LEF):
    setup = prepared(cell, corner, netlist, work)
    figures = Figures(cell, corner, setup.volts, area=lef_area(cell.name, area_directory))
    inputs = [port.name for port in cell.ports if port.use == "SIGNAL" and port.direction == "INPUT"]

    states = [tuple(zip(inputs, values)) for values in itertools.product((False, True), repeat=len(inputs))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points = list(pool.map(lambda state: folders.run(operating_point, setup, state), states))
        figures.leakage = {when(state): watts for state, (watts, _) in zip(states, points)}
        setup.rest.update({tuple(sorted(state)): currents for state, (_, currents) in zip(states, points)})
        figures.runs += len(states)

        for arc in arcs(cell):
            jobs = [(side, i, j) for side in arc.sides for i in range(len(SLEWS)) for j in range(len(LOADS))]
            points = list(pool.map(
                lambda job: folders.run(measure_point, setup, arc, job[0], SLEWS[job[1]], LOADS[job[2]]), jobs))
            figures.runs += sum(point.attempts for point in points)
            figures.arcs[(arc.pin, arc.output)] = (arc, tabulated(points, arc, setup))
            middle = [point for job, point in zip(jobs, points) if job[1] == MIDDLE and job[2] == MIDDLE]
            rise = max(point.rise.capacitance if arc.sense == "positive_unate" else point.fall.capacitance
                       for point in middle)
            fall = max(point.fall.capacitance if arc.sense == "positive_unate" else point.rise.capacitance
                       for point in middle)
            earlier = figures.capacitance.get(arc.pin, (0.0, 0.0))
            figures.capacitance[arc.pin] = (max(earlier[0], rise), max(earlier[1], fall))
    return figures


def tabulated(points, arc, setup):
    """The arc's tables, each side state's worst taken, and the monotonic check of each timing table."""
    per_side = len(SLEWS) * len(LOADS)
    sides = [points[index:index + per_side] for index in range(0, len(points), per_side)]
    tables = {}
    for edge in ("rise", "fall"):
        for quantity in ("delay", "slew"):
            tables[(edge, quantity)] = elementwise_worst([grid(side, lambda p: getattr(getattr(p, edge), quantity))
                                                          for side in sides])
        for supply in setup.powers:
            tables[(edge, supply)] = elementwise_worst([grid(side, lambda p: getattr(p, edge).energy[supply])
                                                        for side in sides])
    for edge in ("rise", "fall"):
        check_monotonic(tables[(edge, "delay")], f"cell_{edge} of {setup.cell.name} at {setup.corner.name}")
        check_monotonic(tables[(edge, "slew")], f"{edge}_transition of {setup.cell.name} at {setup.corner.name}")
    return tables


def grid(points, pick):
    return [[pick(points[i * len(LOADS) + j]) for j in range(len(LOADS))] for i in range(len(SLEWS))]


# the library text

def number(value):
    return f"{value:.6g}"


def table_text(name, template, values, scale, indent):
    pad = " " * indent
    rows = [", ".join(number(value / scale) for value in row) for row in values]
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{", ".join(number(value) for value in SLEWS)}");',
             f'{pad}  index_2 ("{", ".join(number(value) for value in LOADS)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row}"' + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def shifter_type(cell, volts):
    """LH or HL where the output's high level differs from the inputs' high level, else None."""
    outputs = [port.name for port in cell.ports if port.use == "SIGNAL" and port.direction == "OUTPUT"]
    inputs = [port.name for port in cell.ports if port.use == "SIGNAL" and port.direction == "INPUT"]
    if not outputs or not inputs:
        return None
    into = max(volts[cell.levels[name][1]] for name in inputs)
    out = max(volts[cell.levels[name][1]] for name in outputs)
    if out > into:
        return "LH"
    if out < into:
        return "HL"
    return None


def cell_text(figures):
    cell, volts = figures.cell, figures.volts
    kind = shifter_type(cell, volts)
    signals = [port for port in cell.ports if port.use == "SIGNAL"]
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(figures.area)};"]
    if not signals:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if kind:
        inputs = [port.name for port in signals if port.direction == "INPUT"]
        outputs = [port.name for port in signals if port.direction == "OUTPUT"]
        lines += ["    is_level_shifter : true;", f"    level_shifter_type : {kind};",
                  "    input_voltage_range ({}, {});".format(*RANGES[cell.levels[inputs[0]][1]]),
                  "    output_voltage_range ({}, {});".format(*RANGES[cell.levels[outputs[0]][1]])]
    state, worst = leakiest(figures.leakage)
    lines.append(f"    cell_leakage_power : {number(worst / PICO)};")
    if signals:
        for condition, watts in figures.leakage.items():
            lines += ["    leakage_power () {", f'      when : "{condition}";', f"      value : {number(watts / PICO)};",
                      "    }"]
    for port in cell.ports:
        if port.use == "SIGNAL":
            continue
        kind_name = "primary_ground" if port.use == "GROUND" else "primary_power"
        lines += [f"    pg_pin ({port.name}) {{", f"      voltage_name : {port.name};", f"      pg_type : {kind_name};"]
        if kind and port.name == "VDD":
            lines.append("      std_cell_main_rail : true;")
        lines.append("    }")
    for port in signals:
        low, high = cell.levels[port.name]
        lines += [f"    pin ({port.name}) {{", f"      direction : {port.direction.lower()};",
                  f"      related_power_pin : {high};", f"      related_ground_pin : {low};"]
        if port.direction == "INPUT":
            rise, fall = figures.capacitance.get(port.name, (None, None))
            if rise is None:
                raise LibertyError(f"{cell.name}: input {port.name} drives no arc, so it has no capacitance")
            lines += [f"      capacitance : {number(larger(rise, fall) / PICO)};",
                      f"      rise_capacitance : {number(rise / PICO)};",
                      f"      fall_capacitance : {number(fall / PICO)};",
                      f"      max_transition : {number(SLEWS[-1])};"]
            if kind:
                lines.append("      level_shifter_data_pin : true;")
        else:
            lines += [f'      function : "{cell.function}";', f"      max_capacitance : {number(LOADS[-1])};",
                      f"      min_capacitance : {number(LOADS[0])};"]
            for (pin, output), (arc, tables) in figures.arcs.items():
                if output != port.name:
                    continue
                lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {arc.sense};",
                          "        timing_type : combinational;"]
                for name, key in (("cell_rise", ("rise", "delay")), ("rise_transition", ("rise", "slew")),
                                  ("cell_fall", ("fall", "delay")), ("fall_transition", ("fall", "slew"))):
                    lines += table_text(name, "delay_7x7", tables[key], NANO, 8)
                lines.append("      }")
            for (pin, output), (arc, tables) in figures.arcs.items():
                if output != port.name:
                    continue
                for supply in [port.name for port in cell.ports if port.use == "POWER"]:
                    lines += ["      internal_power () {", f'        related_pin : "{pin}";',
                              f"        related_pg_pin : {supply};"]
                    lines += table_text("rise_power", "energy_7x7", tables[("rise", supply)], PICO, 8)
                    lines += table_text("fall_power", "energy_7x7", tables[("fall", supply)], PICO, 8)
                    lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(corner, all_figures, volts):
    name = f"{LIBRARY_NAME}_{corner.name}"
    indices = [f'    index_1 ("{", ".join(number(value) for value in SLEWS)}");',
               f'    index_2 ("{", ".join(number(value) for value in LOADS)}");']
    lines = [
        f"/* {name}: written by {WRITER} ({COMMAND}) from ngspice runs on the netlists of signoff extract, */",
        f"/* {corner.process}, VDD {corner.vdd} V, {corner.temperature:g} C */",
        f"library ({name}) {{",
        f'  comment : "written by {WRITER}";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(SLEWS[-1])};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        f"  slew_lower_threshold_pct_fall : {LOWER_PCT};",
        f"  slew_lower_threshold_pct_rise : {LOWER_PCT};",
        f"  slew_upper_threshold_pct_fall : {UPPER_PCT};",
        f"  slew_upper_threshold_pct_rise : {UPPER_PCT};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temperature:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temperature:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        *[f"  voltage_map ({supply}, {volts[supply]:g});" for supply in volts],
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        *indices,
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        *indices,
        "  }",
    ]
    for figures in all_figures:
        lines += cell_text(figures)
    lines += ["}", ""]
    return "\n".join(lines)


def library_volts(cells, corner):
    volts = {}
    for cell in cells:
        volts.update(supplies(cell, corner))
    order = sorted(volts, key=lambda name: (volts[name] == 0, name))
    return {name: volts[name] for name in order}


# reading a library back, for the Verilog view and the tests

@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.arguments and group.arguments[0] == name))]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.arguments)} has {len(found)} {kind} "
                               f"{name or ''} groups, not one")
        return found[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.DOTALL)


def tokens(text, path):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{path}, line {line}: cannot read '{text[position:position + 20]}'")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        found.append((token, text.count("\n", 0, match.start()) + 1))
    return found


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    items = tokens(path.read_text(), path)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise LibertyError(f"{path}: the file ends inside a group")
        token, line = items[position]
        if expected and token != expected:
            raise LibertyError(f"{path}, line {line}: '{expected}' expected, '{token}' found")
        position += 1
        return token

    def strip(token):
        return token[1:-1] if token.startswith('"') else token

    def group_body(group):
        while True:
            token = take()
            if token == "}":
                return group
            name = token
            following = take()
            if following == ":":
                value = take()
                take(";")
                group.attributes[name] = strip(value)
            elif following == "(":
                arguments = []
                while True:
                    token = take()
                    if token == ")":
                        break
                    if token != ",":
                        arguments.append(strip(token))
                after = take()
                if after == "{":
                    group.groups.append(group_body(Group(name, arguments)))
                elif after == ";":
                    group.attributes[name] = arguments
                else:
                    raise LibertyError(f"{path}, line {items[position - 1][1]}: '{after}' after {name} (...)")
            else:
                raise LibertyError(f"{path}, line {items[position - 1][1]}: '{following}' after {name}")

    if take() != "library":
        raise LibertyError(f"{path} does not start with a library group")
    take("(")
    name = strip(take())
    take(")")
    take("{")
    library = group_body(Group("library", [name]))
    if position != len(items):
        raise LibertyError(f"{path}, line {items[position][1]}: text after the library group")
    return library


def table_values(group):
    """The values of a table group as rows of numbers, checked against its indices."""
    try:
        rows = [[float(value) for value in row.split(",")] for row in group.attributes["values"]]
        first = [float(value) for value in group.attributes["index_1"][0].split(",")]
        second = [float(value) for value in group.attributes["index_2"][0].split(",")]
    except KeyError as error:
        raise LibertyError(f"table {group.kind} has no {error}") from None
    except ValueError:
        raise LibertyError(f"table {group.kind} holds a value that is not a number") from None
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"table {group.kind} is not {len(first)} x {len(second)}")
    return first, second, rows


# the command

def extract(cells):
    for cell in cells:
        target = EXTRACTED / f"{cell}.spice"
        target.unlink(missing_ok=True)
        try:
            done = subprocess.run(["signoff", "extract", str(CONFIG), cell], capture_output=True, text=True)
        except FileNotFoundError:
            raise LibertyError("signoff is not on the PATH") from None
        if done.returncode != 0 or not target.is_file():
            tail = " / ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
            raise LibertyError(f"signoff extract {CONFIG} {cell} wrote no {target}: {tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m molt.char.liberty",
                                     description="Characterises the library's cells from their extracted "
                                                 "netlists and writes one Liberty library a corner.")
    parser.add_argument("cells", nargs="*", help="library cells (default: all)")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--extract", action="store_true", help="run signoff extract on each cell first")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs, at most {WORKERS}")
    options = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if not 1 <= options.workers <= WORKERS:
            raise LibertyError(f"--workers must lie between 1 and {WORKERS}")
        names = options.cells or list(LIBRARY)
        cells = [library_cell(name) for name in names]
        if options.extract:
            extract(names)
        corners = read_corners(LIMITS, options.corners)
        folders = Folders(options.work, options.workers)
        options.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            begun = time.monotonic()
            all_figures = []
            for cell in cells:
                figures = characterise(cell, corner, EXTRACTED / f"{cell.name}.spice", options.work, folders)
                all_figures.append(figures)
                print(f"liberty: {cell.name} at {corner.name}, {figures.runs} runs")
            path = options.out / f"{LIBRARY_NAME}_{corner.name}.lib"
            path.write_text(library_text(corner, all_figures, library_volts(cells, corner)))
            print(f"liberty: wrote {path} in {time.monotonic() - begun:.0f} s")
    except (LibertyError, SpiceError, TopologyError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(f"liberty: {len(cells)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s with "
          f"{options.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
