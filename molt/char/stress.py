"""Device-stress bench, which compares the peak of every terminal pair of every MOS device with the kit's ratings."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from molt.topology import MODELS

OXIDES = {model: oxide for (kind, oxide), model in MODELS.items()}

LIMITS = {
    ("lv", "ds"): 1.50,
    ("lv", "gate"): 1.65,
    ("hv", "ds"): 3.30,
    ("hv", "gate"): 3.30,
}

# The thick-oxide gate rating holds only from these lengths up, so a shorter device has no rating here.
RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}

PAIRS = {
    "ds": ("drain", "source"),
    "gs": ("gate", "source"),
    "gd": ("gate", "drain"),
    "gb": ("gate", "bulk"),
}
CLASSES = {"ds": "ds", "gs": "gate", "gd": "gate", "gb": "gate"}

GROUND_NETS = {"0", "gnd"}

# wiring and junction elements of an extraction, which carry no rating of their own
PASSIVE_LETTERS = "rcd"

# kit subcircuits without a MOS gate, which a run carries and the bench does not judge
KIT_PASSIVES = {
    "cap_cmim", "cap_rfcmim", "cparasitic", "rsil", "rppd", "rhigh", "rparasitic", "ntap1", "ptap1",
    "dantenna", "dpantenna", "dpwdnw", "ddnwpsub", "isolbox", "schottky_nbl1",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
}

# relative difference below which two drawn sizes are the same
SIZE_TOLERANCE = 1e-3

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Scenario:
    kind: str
    frequency: float = 500e6
    load: float = 10e-15
    cycles: int = 4
    edge: float = 20e-12
    ramp: float = 1e-6
    settle: float = 20e-9
    # input level during a ramp or a static run, where high follows the input's supply
    held: str = "low"
    # upper minus lower supply of the cell's window pair, for static runs
    window: float = None
    max_step: float = 5e-12
    # in a power-up, how far the window's upper supply runs ahead of the lower one
    lead: float = None
    # widths of the pulses that a pulse run puts on the input, each followed by a rest of settle
    pulses: tuple = ()


@dataclass(frozen=True)
class Cell:
    supplies: tuple
    scenarios: dict
    # a cell without an input, such as a tap, is driven by its supplies alone
    input: str = "A"
    output: str = "Y"
    ground: str = "VSS"
    input_levels: tuple = ("VSS", "VDD")
    window: tuple = ()
    # inner nets and the supply each rests at after the input has fallen, as (net, supply) pairs
    rest: tuple = ()
    # supplies that no MOS terminal of the cell may reach
    untouched: tuple = ()


# the smallest and largest load and the largest input slew of the kit's Liberty index, which the library shares;
# a slew runs from 10% to 90% of the swing, so the whole edge is 1.25 times longer
SMALLEST_LOAD = 1e-15
LARGEST_LOAD = 0.3e-12
SLOWEST_EDGE = 2.5e-9 * 1.25

RAMP_STEP = 100e-12

# pulses on the input shorter than the input chain's delay, which end before the ladders have settled
PULSES = (70e-12, 85e-12, 105e-12, 140e-12, 200e-12)

# Corners through each input edge and for a while after it force time points there, so that the coarse step of
# the ramp runs still resolves the overshoot that follows an edge.
EDGE_FOLLOW = 200e-12

CELLS = {
    "MOLT_LSHV_X1": Cell(
        supplies=("VDD", "VDDIO"),
        scenarios={
            "toggle_500m": Scenario("toggle", frequency=500e6),
            "toggle_1g": Scenario("toggle", frequency=1e9),
            "toggle_500m_largest_load": Scenario("toggle", frequency=500e6, load=LARGEST_LOAD),
            "toggle_1g_largest_load": Scenario("toggle", frequency=1e9, load=LARGEST_LOAD),
            "toggle_500m_smallest_load": Scenario("toggle", frequency=500e6, load=SMALLEST_LOAD),
            "toggle_slow": Scenario("toggle", frequency=20e6, cycles=2, edge=SLOWEST_EDGE, max_step=50e-12),
            "power_up": Scenario("power_up", max_step=RAMP_STEP),
            "power_down": Scenario("power_down", held="high", max_step=RAMP_STEP),
            "pulses": Scenario("pulses", pulses=PULSES, settle=5e-9, held="low"),
            "pulses_input_high": Scenario("pulses", pulses=PULSES, settle=5e-9, held="high"),
        },
    ),
    # VDDIO has no window against VDD and VDDH, so no ramp here can bound a device that reaches it.
    "MOLT_TAPH": Cell(
        supplies=("VDD", "VDDH", "VDDIO"),
        input=None,
        output=None,
        window=("VDDH", "VDD"),
        untouched=("VDDIO",),
        scenarios={
            "power_up": Scenario("power_up", cycles=0, max_step=RAMP_STEP),
            "power_down": Scenario("power_down", cycles=0, max_step=RAMP_STEP),
            "window_low": Scenario("static", window=-0.3, max_step=RAMP_STEP),
            "window_high": Scenario("static", window=1.32, max_step=RAMP_STEP),
        },
    ),
    "MOLT_LSCI_X1": Cell(
        supplies=("VDD", "VDDH"),
        window=("VDDH", "VDD"),
        rest=(("in_b", "VDD"), ("d1", "VSS"), ("d2", "VDD"), ("d3", "VSS"), ("nr0", "VSS"),
              ("nl1", "VDD"), ("nl2", "VDDH"), ("nl3", "VDDH"), ("nr1", "VSS"), ("nr2", "VSS"), ("nr3", "VDD"),
              ("Y", "VDD")),
        scenarios={
            "toggle_500m": Scenario("toggle", frequency=500e6),
            "toggle_1g": Scenario("toggle", frequency=1e9),
            "toggle_500m_largest_load": Scenario("toggle", frequency=500e6, load=LARGEST_LOAD),
            "toggle_1g_largest_load": Scenario("toggle", frequency=1e9, load=LARGEST_LOAD),
            "toggle_500m_smallest_load": Scenario("toggle", frequency=500e6, load=SMALLEST_LOAD),
            "toggle_slow": Scenario("toggle", frequency=20e6, cycles=2, edge=SLOWEST_EDGE, max_step=50e-12),
            "toggle_500m_window_high": Scenario("toggle", frequency=500e6, window=1.32),
            "toggle_1g_window_high": Scenario("toggle", frequency=1e9, window=1.32),
            "power_up": Scenario("power_up", max_step=RAMP_STEP),
            "power_down": Scenario("power_down", held="high", max_step=RAMP_STEP),
            "window_low_input_low": Scenario("static", window=-0.3, held="low", max_step=RAMP_STEP),
            "window_low_input_high": Scenario("static", window=-0.3, held="high", max_step=RAMP_STEP),
            "window_high_input_low": Scenario("static", window=1.32, held="low", max_step=RAMP_STEP),
            "window_high_input_high": Scenario("static", window=1.32, held="high", max_step=RAMP_STEP),
            "power_up_vddh_leading": Scenario("power_up", lead=1.32, held="low", max_step=RAMP_STEP),
            "power_up_vddh_leading_input_high": Scenario("power_up", lead=1.32, held="high", max_step=RAMP_STEP),
            "pulses": Scenario("pulses", pulses=PULSES, settle=5e-9, held="low"),
            "pulses_input_high": Scenario("pulses", pulses=PULSES, settle=5e-9, held="high"),
            "pulses_window_high": Scenario("pulses", pulses=PULSES, settle=5e-9, held="low", window=1.32),
            "pulses_window_high_input_high": Scenario("pulses", pulses=PULSES, settle=5e-9, held="high",
                                                      window=1.32),
        },
    ),
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    length: float = None
    width: float = None
    fingers: int = 1
    multiplier: float = 1
    # the schematic device that this one is drawn from, or a note on why none is named
    schematic: str = ""
    note: str = ""

    @property
    def oxide(self):
        return OXIDES[self.model]

    @property
    def shown(self):
        return self.schematic or self.name


@dataclass
class Waveform:
    time: list
    voltages: dict

    def voltage(self, net):
        key = net.lower()
        if key in GROUND_NETS:
            return [0.0] * len(self.time)
        if key not in self.voltages:
            raise StressError(f"net {net} is not in the waveform")
        return self.voltages[key]


@dataclass(frozen=True)
class Peak:
    device: str
    model: str
    pair: str
    high: float
    high_time: float
    low: float
    low_time: float
    scenario: str = ""
    extracted: str = ""
    note: str = ""

    @property
    def oxide(self):
        return OXIDES[self.model]

    @property
    def pair_class(self):
        return CLASSES[self.pair]

    @property
    def limit(self):
        return LIMITS[(self.oxide, self.pair_class)]

    @property
    def magnitude(self):
        return max(abs(self.high), abs(self.low))

    @property
    def value(self):
        return self.high if abs(self.high) >= abs(self.low) else self.low

    @property
    def time(self):
        return self.high_time if abs(self.high) >= abs(self.low) else self.low_time

    @property
    def margin(self):
        return self.limit - self.magnitude

    @property
    def aside(self):
        if self.note:
            return self.note
        if self.extracted and self.extracted != self.device:
            return f"extracted {self.extracted}"
        return ""


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise StressError(f"'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_element(line):
    """(name, nodes, model or subcircuit, parameters) of an M or X line."""
    tokens = line.split()
    positional = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        positional.append(token)
    parameters = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if value:
            parameters[key.lower()] = value

    if tokens[0][0] in "mM":
        if len(positional) < 6:
            raise StressError("not a MOS line of the form 'M d g s b model'")
        return positional[0], positional[1:5], positional[5], parameters

    # CDL may set the subcircuit apart with a slash
    positional = [token for token in positional if token != "/"]
    if len(positional) < 2:
        raise StressError("not an instance line of the form 'X nodes subcircuit'")
    return positional[0], positional[1:-1], positional[-1], parameters


def mos_device(name, nodes, model, parameters):
    if len(nodes) != 4:
        raise StressError(f"{model} needs four nodes (d g s b), the line gives {len(nodes)}")
    sizes = {key: spice_number(parameters[key]) if key in parameters else None for key in ("l", "w")}
    fingers = spice_number(parameters.get("ng", "1"))
    multiplier = spice_number(parameters.get("m", "1"))
    if fingers < 1 or fingers != round(fingers):
        raise StressError(f"ng = {parameters['ng']} is not a whole number of fingers")
    return Device(name, model, *nodes, length=sizes["l"], width=sizes["w"], fingers=round(fingers),
                  multiplier=multiplier)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def subcircuits(path):
    found = {}
    current = None
    for number, line in logical_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current:
                raise StressError(f"{path}, line {number}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise StressError(f"{path}, line {number}: .subckt without a name")
            if tokens[1].lower() in found:
                raise StressError(f"{path}, line {number}: .subckt {tokens[1]} is defined twice")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1], ports, [])
        elif keyword == ".ends":
            if not current:
                raise StressError(f"{path}, line {number}: .ends with no .subckt open")
            found[current.name.lower()] = current
            current = None
        elif current:
            current.lines.append((number, line))
    if current:
        raise StressError(f"{path}: .subckt {current.name} has no .ends")
    return found


def expand(subcircuit, connections, prefix, library, path, callers, letters=True):
    """MOS devices of a subcircuit and of every subcircuit it calls, named and connected from the cell's top.

    An inner net of instance X1 is named X1.n, which the deck saves as v(xdut.x1.n). Without letters, a device
    is named without its element letter, as the CDL writer adds one to each topology name."""
    devices = []
    for number, line in subcircuit.lines:
        letter = line[0].lower()
        if letter in PASSIVE_LETTERS:
            continue
        if letter not in "mx":
            raise StressError(f"{path}, line {number}: element {line.split()[0]} is of a kind that the stress "
                              f"bench neither rates nor carries: {line}")
        try:
            name, nodes, target, parameters = parse_element(line)
            nets = [connections.get(node.lower(), node if node.lower() in GROUND_NETS else prefix + node)
                    for node in nodes]
            key = target.lower()
            inner = library.get(key)

            # CDL gives the kit's devices as M lines, and extraction as X lines of the kit's subcircuits.
            if letter == "m" or key in OXIDES:
                if key not in OXIDES:
                    raise StressError(f"MOS model {target} has no rating in the stress bench")
                devices.append(mos_device(prefix + (name if letters else name[1:]), nets, key, parameters))
                continue
            if inner is None:
                if key in KIT_PASSIVES:
                    continue
                raise StressError(f"{name} calls {target}, which is neither a subcircuit of the netlist nor a kit "
                                  f"device that the stress bench can rate")
            if key in callers:
                raise StressError(f"{name} calls {target} inside {target}")
            if len(nets) != len(inner.ports):
                raise StressError(f"{name} gives {len(nets)} nodes to {target}, which has {len(inner.ports)} ports")
        except StressError as error:
            raise StressError(f"{path}, line {number}: {error}: {line}") from None

        mapping = {port.lower(): net for port, net in zip(inner.ports, nets)}
        devices += expand(inner, mapping, f"{prefix}{name}.", library, path, callers | {key}, letters)
    return devices


def read_devices(path, cell, letters=True):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"netlist {path} does not exist")
    library = subcircuits(path)
    top = library.get(cell.lower())
    if top is None:
        raise StressError(f"{path} has no .subckt {cell}")
    devices = expand(top, {port.lower(): port for port in top.ports}, "", library, path, {cell.lower()}, letters)

    names = [device.name.lower() for device in devices]
    for name in names:
        if names.count(name) > 1:
            raise StressError(f"{path}: device name {name} appears twice")
    return top.ports, devices


def parse_netlist(path, cell):
    ports, devices = read_devices(path, cell)
    if not devices:
        raise StressError(f"{cell} in {path} has no MOS device")

    # a rated length for every thick-oxide device
    for device in devices:
        rated = RATED_LENGTH.get(device.model)
        if rated is None:
            continue
        if device.length is None:
            raise StressError(f"{path}: {device.name} ({device.model}) gives no length, so its gate rating is unknown")
        if device.length < rated * (1 - 1e-6):
            raise StressError(f"{path}: {device.name} ({device.model}) has L = {device.length * 1e6:.3f} um, "
                              f"below the {rated * 1e6:.2f} um for which the gate rating holds")
    return ports, devices


def same_size(first, second):
    if first is None or second is None:
        return first is None and second is None
    return abs(first - second) <= SIZE_TOLERANCE * max(abs(first), abs(second))


def drawn_from(device, drawn):
    """Whether an extracted device can be the whole of a schematic device or one of its fingers."""
    if device.model != drawn.model:
        return False
    if (device.gate.lower(), device.bulk.lower()) != (drawn.gate.lower(), drawn.bulk.lower()):
        return False
    if {device.drain.lower(), device.source.lower()} != {drawn.drain.lower(), drawn.source.lower()}:
        return False
    if not same_size(device.length, drawn.length):
        return False
    if device.width is None or drawn.width is None:
        return device.width is None and drawn.width is None
    return same_size(device.width, drawn.width) or same_size(device.width, drawn.width / drawn.fingers)


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def name_devices(devices, schematic):
    """The devices with the schematic device each one is drawn from, or a note where that is not certain."""
    named = []
    for device in devices:
        candidates = [drawn.name for drawn in schematic if drawn_from(device, drawn)]
        if len(candidates) == 1:
            named.append(replace(device, schematic=candidates[0]))
        elif candidates:
            named.append(replace(device, note=f"one of {listed(candidates)}"))
        else:
            named.append(replace(device, note="no schematic device matches"))

    # Fingers of one schematic device must not add up to more than its width, else some carry a wrong name.
    for drawn in schematic:
        parts = [device for device in named if device.schematic == drawn.name]
        if drawn.width is None or not parts:
            continue
        total = sum(device.width * device.multiplier for device in parts)
        if total > drawn.width * drawn.multiplier * (1 + SIZE_TOLERANCE):
            note = f"more extracted width than {drawn.name} has"
            shared = {device.name for device in parts}
            named = [replace(device, schematic="", note=note) if device.name in shared else device
                     for device in named]
    return named


def read_waveform(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"waveform {path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise StressError(f"waveform {path} is empty")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise StressError(f"waveform {path} does not start with a header of vector names")
    columns = {}
    for vector, net in vectors.items():
        if vector.lower() not in header:
            raise StressError(f"{vector} was asked for and is not in {path}")
        columns[net.lower()] = header.index(vector.lower())

    time = []
    values = {net: [] for net in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise StressError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)} "
                              f"(truncated or garbled)")
        try:
            row = [float(text) for text in fields]
        except ValueError:
            raise StressError(f"{path}, line {number}: not a row of numbers: {line.strip()}") from None
        for index, value in enumerate(row):
            if not math.isfinite(value):
                raise StressError(f"{path}, line {number}: {header[index]} is {fields[index]} at {row[0]:.4g} s")
        if time and row[0] < time[-1]:
            raise StressError(f"{path}, line {number}: time runs backwards")
        time.append(row[0])
        for net, index in columns.items():
            values[net].append(row[index])

    if len(time) < 2:
        raise StressError(f"waveform {path} holds fewer than two time points")
    return Waveform(time, values)


def check_finished(waveform, stop):
    if waveform.time[-1] < stop * (1 - 1e-6):
        raise StressError(f"the run ended at {waveform.time[-1] * 1e9:.4f} ns of {stop * 1e9:.4f} ns")


def device_peaks(device, waveform, scenario=""):
    peaks = []
    for pair, (first, second) in PAIRS.items():
        plus = waveform.voltage(getattr(device, first))
        minus = waveform.voltage(getattr(device, second))
        difference = [a - b for a, b in zip(plus, minus)]
        if any(math.isnan(value) for value in difference):
            raise StressError(f"{device.name}: {pair} is NaN")
        high = max(range(len(difference)), key=difference.__getitem__)
        low = min(range(len(difference)), key=difference.__getitem__)
        peaks.append(Peak(device.shown, device.model, pair, difference[high], waveform.time[high],
                          difference[low], waveform.time[low], scenario, device.name, device.note))
    return peaks


def worst(peaks):
    chosen = {}
    for peak in peaks:
        key = (peak.oxide, peak.pair_class)
        if key not in chosen or peak.margin < chosen[key].margin:
            chosen[key] = peak
    return {key: chosen[key] for key in LIMITS if key in chosen}


def figures(chosen):
    lines = []
    for (oxide, pair_class), peak in chosen.items():
        lines.append((f"{oxide}_{pair_class}_margin", peak.margin))
        lines.append((f"{oxide}_{pair_class}_peak", peak.magnitude))
    return lines


def devices_over(peaks):
    return sorted({peak.device for peak in peaks if peak.margin < 0})


def supply_levels(cell, scenario, environment, overrides, offsets=None):
    levels = {}
    for supply in cell.supplies:
        text = environment.get(f"SIGNOFF_{supply}")
        if not text:
            raise StressError(f"SIGNOFF_{supply} is not set")
        levels[supply] = spice_number(text)

    for supply, value in overrides.items():
        if supply not in levels:
            raise StressError(f"{supply} is not a supply of this cell ({', '.join(cell.supplies)})")
        levels[supply] = value
    for supply, shift in (offsets or {}).items():
        if supply not in levels:
            raise StressError(f"{supply} is not a supply of this cell ({', '.join(cell.supplies)})")
        levels[supply] += shift
    return levels


def window_target(cell, scenario, levels):
    """(supply, level) at the edge of the supply window that a static run moves to, or None."""
    if scenario.window is None:
        return None
    if not cell.window:
        raise StressError("a static window run needs the cell's supply pair in the bench table")
    upper, lower = cell.window
    return upper, levels[lower] + scenario.window


def toggles(start, state, scenario):
    half = 0.5 / scenario.frequency
    if scenario.edge >= half:
        raise StressError(f"{scenario.frequency:.4g} Hz leaves no flat top between {scenario.edge:.4g} s edges")
    points = []
    time = start
    for _ in range(2 * scenario.cycles):
        points += [(time, state), (time + scenario.edge, 1 - state)]
        state = 1 - state
        time += half
    return points, time, state


def leading(scenario, levels, pair):
    """Supply ramps in which the window's upper supply rises first by the lead, then both rise together."""
    if not pair:
        raise StressError("a power-up with a leading supply needs the cell's supply pair in the bench table")
    upper, lower = pair
    lead = min(scenario.lead, levels[upper])
    if lead < 0 or levels[upper] - levels[lower] > scenario.lead + 1e-9:
        raise StressError(f"a lead of {scenario.lead:.3f} V does not bring {upper} to {levels[upper]:.3f} V "
                          f"from {lower} at {levels[lower]:.3f} V")
    rate = levels[lower] / scenario.ramp
    start = scenario.settle
    ahead = start + lead / rate
    on = ahead + scenario.ramp
    supplies = {supply: [(0.0, 0.0), (start, 0.0), (on, level)]
                for supply, level in levels.items()}
    supplies[lower] = [(0.0, 0.0), (ahead, 0.0), (on, levels[lower])]
    upper_top = ahead + (levels[upper] - lead) / rate
    supplies[upper] = [(0.0, 0.0), (start, 0.0), (ahead, lead)]
    if upper_top > ahead:
        supplies[upper].append((upper_top, levels[upper]))
    if max(upper_top, ahead) < on:
        supplies[upper].append((on, levels[upper]))
    return supplies, on


def stimulus(scenario, levels, window=None, pair=()):
    held = {"low": 0, "high": 1}.get(scenario.held)
    if held is None:
        raise StressError(f"held must be low or high, not {scenario.held}")
    period = 1 / scenario.frequency
    flat = {supply: [(0.0, level)] for supply, level in levels.items()}

    if scenario.kind == "toggle":
        if window:
            supply, target = window
            flat[supply] = [(0.0, target)]
        points, end, _ = toggles(period, 0, scenario)
        return flat, [(0.0, 0)] + points, end + period

    # A static run powers up and settles at the corner's supplies, then moves one supply to the window's edge,
    # so that the latch reaches the edge from a state it was driven into and every peak on the way counts.
    if scenario.kind == "static":
        on = scenario.settle + scenario.ramp
        supplies = {supply: [(0.0, 0.0), (scenario.settle, 0.0), (on, level)] for supply, level in levels.items()}
        stop = on + scenario.settle
        if window:
            supply, target = window
            supplies[supply] += [(stop, levels[supply]), (stop + scenario.ramp, target)]
            stop += scenario.ramp + scenario.settle
        return supplies, [(0.0, held)], stop

    if scenario.kind == "power_up":
        on = scenario.settle + scenario.ramp
        supplies = {supply: [(0.0, 0.0), (scenario.settle, 0.0), (on, level)] for supply, level in levels.items()}
        if scenario.lead is not None:
            supplies, on = leading(scenario, levels, pair)
        points, end, _ = toggles(on + scenario.settle, held, scenario)
        return supplies, [(0.0, held)] + points, end + period

    if scenario.kind == "pulses":
        if not scenario.pulses:
            raise StressError("a pulse run needs at least one pulse width")
        if window:
            supply, target = window
            flat[supply] = [(0.0, target)]
        logic, time = [(0.0, held)], scenario.settle
        for width in scenario.pulses:
            if width <= scenario.edge:
                raise StressError(f"a {width:.4g} s pulse is no longer than its {scenario.edge:.4g} s edges")
            logic += [(time, held), (time + scenario.edge, 1 - held), (time + width, 1 - held),
                      (time + width + scenario.edge, held)]
            time += width + scenario.settle
        return flat, logic, time

    if scenario.kind == "power_down":
        points, end, state = toggles(period, 0, scenario)
        logic = [(0.0, 0)] + points
        if state != held:
            logic += [(end, state), (end + scenario.edge, held)]
        off = end + scenario.settle
        supplies = {supply: [(0.0, level), (off, level), (off + scenario.ramp, 0.0)]
                    for supply, level in levels.items()}
        return supplies, logic, off + scenario.ramp + scenario.settle

    raise StressError(f"unknown scenario kind {scenario.kind}")


def refined(points, step, follow=EDGE_FOLLOW):
    result = [points[0]]
    for (start, before), (end, after) in zip(points, points[1:]):
        if before != after:
            count = math.ceil((end - start) / step - 1e-9)
            result += [(start + (end - start) * k / count, before + (after - before) * k / count)
                       for k in range(1, count)]
        elif result[-2:-1] and result[-2][1] != before:
            time = start + step
            while time < min(end, start + follow) - step / 2:
                result.append((time, before))
                time += step
        result.append((end, after))
    return result


def source(name, node, points):
    if len(points) == 1:
        return [f"{name} {node} 0 DC {points[0][1]:.12g}"]
    pairs = [f"{time:.12g} {value:.12g}" for time, value in points]
    return wrapped(f"{name} {node} 0 PWL(", pairs) + ["+ )"]


def vector(net, ports):
    if net.lower() in ports:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def wrapped(prefix, words):
    lines = [prefix]
    for word in words:
        if len(lines[-1]) + len(word) > 100:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def rest_state(cell, scenario, supplies, nets, top):
    """A .nodeset line that starts a run at full supplies from the state that a falling input leaves.

    The operating point of a latch can land in the state opposite to its input, which the first edge then
    corrects with a peak of its own that is not part of the scenario. The ramp scenarios start from 0 V and find
    their own state."""
    if not cell.rest or scenario.kind not in ("toggle", "power_down", "pulses"):
        return []
    if scenario.kind == "pulses" and scenario.held != "low":
        return []
    known = {net.lower() for net in nets} | top
    starting = {supply: points[0][1] for supply, points in supplies.items()}
    starting[cell.ground] = 0.0
    values = []
    for net, supply in cell.rest:
        if net.lower() not in known:
            raise StressError(f"net {net} of the rest state is not in the netlist")
        if supply not in starting:
            raise StressError(f"the rest state puts {net} at {supply}, which the bench does not drive")
        values.append(f"{vector(net, top)}={starting[supply]:.12g}")
    return wrapped(".nodeset", values)


def write_deck(path, name, ports, devices, cell, scenario, levels, header, netlist, waveform, window=None):
    roles = {cell.input, cell.output, cell.ground, *cell.supplies} - {None}
    for port in ports:
        if port not in roles:
            raise StressError(f"port {port} of {name} has no role in the bench table")
    for role in roles:
        if role not in ports:
            raise StressError(f"{name} has no port {role}, which the bench table drives")
    supplies, logic, stop = stimulus(scenario, levels, window, cell.window)
    if not cell.input and len({state for _, state in logic}) > 1:
        raise StressError(f"{name} has no input for the {scenario.kind} scenario to toggle")

    # nodes to save
    top = {port.lower() for port in ports}
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    vectors = {vector(net, top): net for net in sorted(nets, key=str.lower) if net.lower() not in GROUND_NETS}

    lines = [
        f"* stress {name} {scenario.kind}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"XDUT {' '.join(port.lower() for port in ports)} {name}",
        f"V{cell.ground} {cell.ground.lower()} 0 DC 0",
    ]
    for supply in cell.supplies:
        lines += source(f"V{supply}", supply.lower(), supplies[supply])
    if cell.input:
        low, high = (level.lower() for level in cell.input_levels)
        lines += source("VLOGIC", "logic", refined(logic, scenario.edge / 4))
        lines.append(f"B{cell.input} {cell.input.lower()} 0 V = v({low}) + v(logic) * (v({high}) - v({low}))")
    if cell.output:
        lines.append(f"CLOAD {cell.output.lower()} 0 {scenario.load:.6g}")
    lines += [
        *rest_state(cell, scenario, supplies, nets, top),
        *wrapped(".save", vectors),
        f".tran {scenario.max_step:.6g} {stop:.12g} 0 {scenario.max_step:.6g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        *wrapped(f"wrdata {Path(waveform).name}", vectors),
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return vectors, stop


FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|simulation interrupted",
                      re.IGNORECASE | re.MULTILINE)


def simulate(deck, log):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=Path(deck).parent,
                                    stdout=output, stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise StressError("ngspice is not on the PATH") from None
    text = Path(log).read_text(errors="replace")
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = f"exit status {result.returncode}"
        if failure:
            start = text.rfind("\n", 0, failure.start()) + 1
            end = text.find("\n", failure.end())
            reason = text[start:end if end >= 0 else None].strip()
        raise StressError(f"ngspice failed on {deck} ({reason}), see {log}")


def run_scenario(name, title, ports, devices, cell, scenario, levels, header, netlist, directory):
    directory = Path(directory)
    deck = directory / f"stress_{title}.sp"
    log = directory / f"stress_{title}.log"
    waveform_path = directory / f"stress_{title}.txt"
    if waveform_path.exists():
        waveform_path.unlink()

    window = window_target(cell, scenario, levels)
    vectors, stop = write_deck(deck, name, ports, devices, cell, scenario, levels, header, netlist, waveform_path, window)
    simulate(deck, log)
    waveform = read_waveform(waveform_path, vectors)
    check_finished(waveform, stop)
    peaks = [peak for device in devices for peak in device_peaks(device, waveform, title)]
    return waveform, peaks


def describe(peak):
    name = f"{peak.device} ({peak.aside})" if peak.aside else peak.device
    return (f"{name}, {peak.model}, {peak.pair[0]}-{peak.pair[1]} peak {peak.value:+.4f} V "
            f"at {peak.time * 1e9:.4f} ns in {peak.scenario}, limit {peak.limit:.2f} V")


def write_table(path, peaks):
    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["scenario", "device", "extracted", "note", "model", "pair", "high_v", "high_ns", "low_v",
                        "low_ns", "limit_v", "margin_v"])
        for peak in peaks:
            table.writerow([peak.scenario, peak.device, peak.extracted, peak.note, peak.model, peak.pair,
                            f"{peak.high:.6f}", f"{peak.high_time * 1e9:.6f}", f"{peak.low:.6f}",
                            f"{peak.low_time * 1e9:.6f}", f"{peak.limit:.2f}", f"{peak.margin:.6f}"])


def check_untouched(name, cell, devices):
    for device in devices:
        for terminal in ("drain", "gate", "source", "bulk"):
            net = getattr(device, terminal)
            if net.lower() in {supply.lower() for supply in cell.untouched}:
                raise StressError(f"{device.name} of {name} has its {terminal} on {net}, "
                                  f"which no device of this cell may reach")


def report_names(name, schematic_path, devices, schematic):
    pairs = [f"{device.name} is {device.schematic}" for device in devices if device.schematic]
    print(f"{name} names from {schematic_path}: {', '.join(pairs) if pairs else 'none'}")
    for device in devices:
        if not device.schematic:
            print(f"{name} {device.name} keeps its extracted name, {device.note}")
    missing = [drawn.name for drawn in schematic if not any(drawn_from(device, drawn) for device in devices)]
    if missing:
        print(f"{name} schematic devices that no extracted device matches: {', '.join(missing)}")


def stress(name, cell, titles, header, netlist, schematic, directory, environment, overrides=None, changes=None,
           offsets=None):
    ports, devices = parse_netlist(netlist, name)
    check_untouched(name, cell, devices)
    if not Path(schematic).is_file():
        raise StressError(f"schematic {schematic} does not exist")
    _, drawn = read_devices(schematic, name, letters=False)
    devices = name_devices(devices, drawn)
    report_names(name, schematic, devices, drawn)
    if not Path(header).is_file():
        raise StressError(f"header {header} does not exist")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)

    peaks = []
    for title in titles:
        if title not in cell.scenarios:
            raise StressError(f"{name} has no scenario {title} (known: {', '.join(cell.scenarios)})")
        scenario = replace(cell.scenarios[title], **(changes or {}))
        levels = supply_levels(cell, scenario, environment, overrides or {}, offsets)
        waveform, found = run_scenario(name, title, ports, devices, cell, scenario, levels, header, netlist, directory)
        supplies = ", ".join(f"{supply} {level:.3f} V" for supply, level in levels.items())
        if (window := window_target(cell, scenario, levels)):
            supplies += f", then {window[0]} {window[1]:.3f} V"
        if cell.output:
            supplies += f", load {scenario.load * 1e15:.1f} fF"
        print(f"{name} {title}: {len(devices)} MOS devices, {supplies}, "
              f"{len(waveform.time)} time points to {waveform.time[-1] * 1e9:.3f} ns")
        peaks += found

    # worst of each class
    write_table(directory / "stress_peaks.csv", peaks)
    chosen = worst(peaks)
    for oxide in ("lv", "hv"):
        if not any(device.oxide == oxide for device in devices):
            print(f"{name} has no {oxide} device")
    for (oxide, pair_class), peak in chosen.items():
        print(f"worst {oxide} {pair_class}: {describe(peak)}")
    over = devices_over(peaks)
    print(f"devices past a limit: {', '.join(over) if over else 'none'}")
    return chosen, over


def assignment(text):
    supply, _, value = text.partition("=")
    if not supply or not value:
        raise argparse.ArgumentTypeError(f"'{text}' is not SUPPLY=VOLTS")
    try:
        return supply.upper(), spice_number(value)
    except StressError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def quantity(text):
    try:
        return spice_number(text)
    except StressError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m molt.char.stress",
                                     description="Peak terminal voltages of every MOS device of a cell, "
                                                 "against the device ratings.")
    parser.add_argument("cell", help="cell name, a key of the bench table")
    parser.add_argument("scenarios", nargs="+", metavar="scenario", help="scenario names of the cell, or all")
    parser.add_argument("--load", type=quantity, help="load on the output in farads (10f, 0.3p)")
    parser.add_argument("--frequency", type=quantity, help="input toggle frequency in hertz (500meg, 1g)")
    parser.add_argument("--supply", type=assignment, action="append", default=[], metavar="SUPPLY=VOLTS",
                        help="hold a supply at a fixed level in place of its corner value")
    parser.add_argument("--offset", type=assignment, action="append", default=[], metavar="SUPPLY=VOLTS",
                        help="move a supply from its corner value by this much")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--schematic", help="CDL that names the devices, default cdl/CELL.cdl from the project root")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        for value, what in ((options.netlist, "netlist"), (options.header, "header"), (options.directory, "directory")):
            if not value:
                raise StressError(f"no {what}: give --{what} or run under signoff")
        if options.cell not in CELLS:
            raise StressError(f"{options.cell} is not in the bench table (known: {', '.join(CELLS)})")
        cell = CELLS[options.cell]
        titles = list(cell.scenarios) if options.scenarios == ["all"] else options.scenarios
        changes = {key: value for key, value in (("load", options.load), ("frequency", options.frequency))
                   if value is not None}
        schematic = options.schematic or Path("cdl") / f"{options.cell}.cdl"
        chosen, over = stress(options.cell, cell, titles, options.header, options.netlist, schematic,
                              options.directory, os.environ, dict(options.supply), changes, dict(options.offset))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for figure, value in figures(chosen):
        print(f"{figure} = {value:.4f}")
    print(f"devices_over = {len(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
