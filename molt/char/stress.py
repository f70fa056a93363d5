"""Device-stress bench, which compares the peak of every terminal pair of every MOS device with the kit's ratings."""

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from molt.char.spice import (GROUND_NETS, OXIDES, SpiceError, check_finished, read_devices, read_waveform,
                              refined, simulate, source, spice_number, wrapped)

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

# relative difference below which two drawn sizes are the same
SIZE_TOLERANCE = 1e-3


class StressError(SpiceError):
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


# toggles, ramps and pulses that every shifter runs
SHIFTER_SCENARIOS = {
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
}

# the stress runs of the thin-oxide ladders, the same for the improved and the plain shifter
LADDER_SCENARIOS = {
    **SHIFTER_SCENARIOS,
    "toggle_500m_window_high": Scenario("toggle", frequency=500e6, window=1.32),
    "toggle_1g_window_high": Scenario("toggle", frequency=1e9, window=1.32),
    "window_low_input_low": Scenario("static", window=-0.3, held="low", max_step=RAMP_STEP),
    "window_low_input_high": Scenario("static", window=-0.3, held="high", max_step=RAMP_STEP),
    "window_high_input_low": Scenario("static", window=1.32, held="low", max_step=RAMP_STEP),
    "window_high_input_high": Scenario("static", window=1.32, held="high", max_step=RAMP_STEP),
    "power_up_vddh_leading": Scenario("power_up", lead=1.32, held="low", max_step=RAMP_STEP),
    "power_up_vddh_leading_input_high": Scenario("power_up", lead=1.32, held="high", max_step=RAMP_STEP),
    "pulses_window_high": Scenario("pulses", pulses=PULSES, settle=5e-9, held="low", window=1.32),
    "pulses_window_high_input_high": Scenario("pulses", pulses=PULSES, settle=5e-9, held="high", window=1.32),
}

CELLS = {
    "MOLT_LSHV_X1": Cell(
        supplies=("VDD", "VDDIO"),
        scenarios=SHIFTER_SCENARIOS,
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
        scenarios=LADDER_SCENARIOS,
    ),
    # The plain shifter's output is its right ladder's top node, so the load of every toggle sits on the ladder.
    "MOLT_LSC_X1": Cell(
        supplies=("VDD", "VDDH"),
        window=("VDDH", "VDD"),
        rest=(("in_b", "VDD"), ("nl1", "VDD"), ("nl2", "VDDH"), ("nl3", "VDDH"), ("nr1", "VSS"), ("nr2", "VSS"),
              ("Y", "VDD")),
        scenarios=LADDER_SCENARIOS,
    ),
}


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


def parse_netlist(path, cell):
    ports, devices = read_devices(path, cell)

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


def vector(net, ports):
    if net.lower() in ports:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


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
    except SpiceError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def quantity(text):
    try:
        return spice_number(text)
    except SpiceError as error:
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
    except SpiceError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for figure, value in figures(chosen):
        print(f"{figure} = {value:.4f}")
    print(f"devices_over = {len(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
