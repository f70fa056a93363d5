import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
PDK = "ihp-sg13g2"

# limits of the rows
DRAIN_SOURCE_LIMIT = 1.50
GATE_LIMIT = 1.65
HIGH_FRACTION = 0.10
HELD_CURRENT_LIMIT = 1e-9
HELD_POWER_LIMIT = 1e-9
DELAY_LIMIT = 400e-12
EDGE_LIMIT = 300e-12
SLOW_FACTOR = 2
AREA_GOAL = 150.0
CELL_HEIGHT = 7.56

# lumped wiring capacitance on every internal net, in fF
WIRE = 2.0

# Metal1/Metal2 fingers at minimum pitch: the project's first guess and the density of today's extracted LSCI layout
FINGER_DENSITY = {"first guess": 0.86, "extracted": 1.30}
COLUMN = 1.0

# the whole ramp of a 10-90% edge is 1.25 times longer
RAMP = 1.25
SLOW_EDGE = 2.5e-9 * RAMP
FAST_EDGE = 20e-12
DELAY_EDGE = 50e-12 * RAMP

SUPPLIES = {"typ": (1.20, 2.40), "slow": (1.08, 2.16), "fast": (1.32, 2.64)}
TEMPERATURES = (-40, 27, 125)
WORKERS = 3

PULSES = (70e-12, 85e-12, 105e-12, 140e-12, 200e-12)
PULSE_REST = 5e-9


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float = 0.13
    fingers: int = 1

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    def line(self):
        nodes = " ".join((self.drain, self.gate, self.source, self.bulk))
        return f"X{self.name} {nodes} {self.model} w={self.width:g}u l={self.length:g}u ng={self.fingers}"


@dataclass(frozen=True)
class Coupler:
    name: str
    driver: str
    node: str
    value: float

    def line(self, driver=None):
        return f"C{self.name} {driver or self.driver} {self.node} {self.value:g}f"


@dataclass(frozen=True)
class Candidate:
    name: str
    about: str
    devices: tuple
    couplers: tuple
    rest: dict

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in found:
                    found.append(net)
        for coupler in self.couplers:
            for net in (coupler.driver, coupler.node):
                if net not in found:
                    found.append(net)
        return found

    def internal(self):
        return [net for net in self.nets() if net not in ("a", "vdd", "vddh", "vss")]

    def wells(self):
        found = {}
        for device in self.devices:
            if device.kind == "pmos" and device.bulk not in ("vdd", "vddh"):
                found.setdefault(device.bulk, []).append(device)
        return {net: well_size(members) for net, members in found.items()}

    def body(self, wire=WIRE, couplers=True, kick=None):
        lines = [device.line() for device in self.devices]
        if couplers:
            lines += [coupler.line("kick" if coupler.name == kick else None) for coupler in self.couplers]
        lines += [f"CW_{net} {net} vss {wire:g}f" for net in self.internal()]

        # the wells scale with the wiring, so that a doubled run doubles them too
        for net, (width, length) in self.wells().items():
            lines.append(f"XW_{net} {net} vss ddnwpsub w={width:.3f}u l={length:.3f}u mf={wire / WIRE:g}")
        return lines

    def subckt(self):
        lines = [f".subckt LSC_{self.name.upper()} A Y VDD VDDH VSS"]
        for device in self.devices:
            lines.append(replace(device, **{key: upper_port(getattr(device, key))
                                            for key in ("drain", "gate", "source", "bulk")}).line())
        lines += [replace(coupler, driver=upper_port(coupler.driver), node=upper_port(coupler.node)).line()
                  for coupler in self.couplers]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def coupler(self, name):
        return next(coupler for coupler in self.couplers if coupler.name == name)


# NWell around a row of pMOS that share their source diffusion, with a butted tie
WELL_ENCLOSURE = 0.31
DIFFUSION = 0.34
TIE = 0.5


def well_size(devices):
    width = max(device.width / device.fingers for device in devices) + 2 * WELL_ENCLOSURE
    gates = sum(device.fingers for device in devices)
    length = gates * 0.13 + (gates + 1) * DIFFUSION + TIE + 2 * WELL_ENCLOSURE
    return width, length


def upper_port(net):
    return net.upper() if net in ("a", "y", "vdd", "vddh", "vss") else net


# widths in um (I1 as nMOS, pMOS), couplers in fF
LSC = {
    "I1": (0.60, 0.96),
    "foot": 0.40,
    "precharge": 0.50,
    "cascode_n": 1.00,
    "diode": 0.50,
    "diode_length": 0.13,
    "cascode_p": 1.00,
    "MLK": 0.30,
    "MRK": 0.30,
    "clamp_length": 0.13,
    "ML4": 0.15,
    "MR4": 0.30,
    "Cup1": 1.0,
    "Cup2": 2.0,
}

# Both cascode pMOS sit in a well of their own at their source, or in the VDDH island.
BODIES = {"own": lambda source: source, "island": lambda source: "vddh"}


def ladder_cell(name, about, size, headroom, body):
    devices = [Mos("MN_I1", "nmos", "in_b", "a", "vss", "vss", size["I1"][0]),
               Mos("MP_I1", "pmos", "in_b", "a", "vdd", "vdd", size["I1"][1])]
    rest = {"in_b": (("vdd", 0), ("vss", 0))}

    for side, gate, top, opposite in (("L", "a", "nl3", "y"), ("R", "in_b", "y", "nl3")):
        n = side.lower()
        diode = headroom and size["diode"] > 0
        foot, middle, upper = f"n{n}1", f"n{n}2", f"n{n}d" if diode else f"n{n}2"
        devices += [
            Mos(f"M{side}1", "nmos", foot, gate, "vss", "vss", size["foot"]),
            Mos(f"M{side}2", "nmos", middle, "vdd", foot, "vss", size["cascode_n"]),
            Mos(f"M{side}3", "pmos", upper, "vdd", top, BODIES[body](top), size["cascode_p"]),
            Mos(f"M{side}4", "pmos", top, opposite, "vddh", "vddh", size[f"M{side}4"]),
        ]

        # The precharge pMOS holds the foot node at VDD while the ladder is off, and through the nMOS cascode
        # lifts the clamp's gate so that the clamp lets go. The diode-connected pMOS keeps the pMOS cascode's
        # drain above the nMOS cascode's by its own gate voltage; its body sits on its own source, because a
        # body on VDDH or on the top node puts more than 1.65 V across its gate. The clamp holds the top node
        # at VDD while its ladder is on, which also sets that node during a power-up.
        clamped = headroom and size[f"M{side}K"] > 0
        if headroom:
            devices += [
                Mos(f"M{side}P", "pmos", foot, gate, "vdd", "vdd", size["precharge"]),
            ]
        if diode:
            devices.append(Mos(f"M{side}D", "pmos", middle, middle, upper, upper, size["diode"], size["diode_length"]))
        if clamped:
            devices.append(Mos(f"M{side}K", "pmos", "vdd", middle, top, top,
                               size[f"M{side}K"], size["clamp_length"]))
        on = 1 if side == "L" else 0
        low = ("vdd", 0.0 if clamped else 0.1)
        rest[top] = tuple(low if state == on else ("vddh", 0) for state in (0, 1))
        rest[foot] = tuple(("vss", 0) if state == on else ("vdd", 0 if headroom else -0.4) for state in (0, 1))
        rest[middle] = tuple(("vss", 0) if state == on else ("vddh", -0.1) for state in (0, 1))
        if diode:
            rest[upper] = tuple(("vss", 0.3) if state == on else ("vddh", 0) for state in (0, 1))

    couplers = tuple(coupler for coupler in (Coupler("Cup1", "a", "y", size["Cup1"]),
                                             Coupler("Cup2", "in_b", "nl3", size["Cup2"])) if coupler.value > 0)
    return Candidate(name, about, tuple(devices), couplers, rest)


def candidates(changes=None):
    size = dict(LSC, **(changes or {}))
    return {
        "fig2": ladder_cell("fig2", "the reference paper's Fig. 2 without headroom devices, cascode pMOS on their "
                                    "source", size, False, "own"),
        "lsc": ladder_cell("lsc", "headroom devices, cascode pMOS on their source", size, True, "own"),
        "lsc_island": ladder_cell("lsc_island", "headroom devices, cascode pMOS in the VDDH island", size, True,
                                  "island"),
    }


@dataclass(frozen=True)
class Corner:
    process: str
    supplies: str
    temperature: float

    @property
    def vdd(self):
        return SUPPLIES[self.supplies][0]

    @property
    def vddh(self):
        return SUPPLIES[self.supplies][1]

    def level(self, supply, offset=0.0):
        return {"vss": 0.0, "vdd": self.vdd, "vddh": self.vddh}[supply] + offset

    def label(self):
        return f"{self.process} {self.vdd:.2f}/{self.vddh:.2f} V {self.temperature:g} C"

    def key(self):
        return f"{self.process}_{self.supplies}_{self.temperature:g}".replace("-", "m")


@dataclass(frozen=True)
class Scenario:
    kind: str
    frequency: float = 500e6
    edge: float = FAST_EDGE
    load: float = 10e-15
    cycles: int = 4
    held: int = 0
    window: float = None
    lead: float = None
    about: str = ""


STRESS = {
    "toggle_500m_10f": Scenario("toggle", about="500 MHz, 10 fF"),
    "toggle_1g_10f": Scenario("toggle", frequency=1e9, about="1 GHz, 10 fF"),
    "toggle_500m_1f": Scenario("toggle", load=1e-15, about="500 MHz, 1 fF"),
    "toggle_1g_1f": Scenario("toggle", frequency=1e9, load=1e-15, about="1 GHz, 1 fF"),
    "toggle_500m_300f": Scenario("toggle", load=0.3e-12, about="500 MHz, 0.3 pF"),
    "toggle_1g_300f": Scenario("toggle", frequency=1e9, load=0.3e-12, about="1 GHz, 0.3 pF"),
    "toggle_20m_slow": Scenario("toggle", frequency=20e6, edge=SLOW_EDGE, cycles=2, about="20 MHz, 2.5 ns edges"),
    "window_500m": Scenario("toggle", window=1.32, about="VDDH - VDD = 1.32 V, 500 MHz"),
    "window_1g": Scenario("toggle", frequency=1e9, window=1.32, about="VDDH - VDD = 1.32 V, 1 GHz"),
    "window_20m_slow": Scenario("toggle", frequency=20e6, edge=SLOW_EDGE, cycles=2, window=1.32,
                                about="VDDH - VDD = 1.32 V, 20 MHz, 2.5 ns edges"),
    "power_up_low": Scenario("power_up", held=0, about="power-up with A low, then 500 MHz"),
    "power_up_high": Scenario("power_up", held=1, about="power-up with A high, then 500 MHz"),
    "power_down_low": Scenario("power_down", held=0, about="500 MHz, then power-down with A low"),
    "power_down_high": Scenario("power_down", held=1, about="500 MHz, then power-down with A high"),
    "held_window_low_a_low": Scenario("static", window=-0.3, held=0, about="held at VDDH - VDD = -0.3 V, A low"),
    "held_window_low_a_high": Scenario("static", window=-0.3, held=1, about="held at VDDH - VDD = -0.3 V, A high"),
    "held_window_high_a_low": Scenario("static", window=1.32, held=0, about="held at VDDH - VDD = 1.32 V, A low"),
    "held_window_high_a_high": Scenario("static", window=1.32, held=1, about="held at VDDH - VDD = 1.32 V, A high"),
    "leading_a_low": Scenario("power_up", held=0, lead=1.32, about="VDDH leading by 1.32 V, A low"),
    "leading_a_high": Scenario("power_up", held=1, lead=1.32, about="VDDH leading by 1.32 V, A high"),
    "pulses_a_low": Scenario("pulses", held=0, about="pulses of 70 to 200 ps, A low"),
    "pulses_a_high": Scenario("pulses", held=1, about="pulses of 70 to 200 ps, A high"),
    "pulses_window_a_low": Scenario("pulses", held=0, window=1.32, about="pulses at VDDH - VDD = 1.32 V, A low"),
    "pulses_window_a_high": Scenario("pulses", held=1, window=1.32, about="pulses at VDDH - VDD = 1.32 V, A high"),
}
FAST_STRESS = [key for key, scenario in STRESS.items()
               if scenario.kind in ("toggle", "pulses") and scenario.window is None]
POWER_UP = [key for key, scenario in STRESS.items() if scenario.kind == "power_up"]

SETTLE = 20e-9
SUPPLY_RAMP = 1e-6
# Largest steps are kept off round fractions of the edge times: where the accumulated time lands within
# rounding of a breakpoint, ngspice cuts the step to 1e-23 s and stops with "timestep too small".
RAMP_STEP = 97e-12
EDGE_STEP = 4.9e-12
TOGGLE_STEP = 4.9e-12
SLOW_STEP = 9.7e-12
LOGIC_STEP = 19.7e-12
DELAY_STEP = 1.9e-12
EDGE_FOLLOW = 300e-12
HOLD = 45e-9


@dataclass
class Run:
    key: str
    candidate: Candidate
    row: str
    scenario: str
    corner: Corner
    wire: float = WIRE
    couplers: bool = True
    load: float = 10e-15
    result: dict = field(default_factory=dict)


def number(value):
    return f"{value:.12g}"


def pwl(name, node, points):
    if len(points) == 1:
        return [f"{name} {node} 0 DC {number(points[0][1])}"]
    lines = [f"{name} {node} 0 PWL("]
    for moment, level in points:
        if len(lines[-1]) > 90:
            lines.append("+")
        lines[-1] += f" {number(moment)} {number(level)}"
    return lines + ["+ )"]


def logic_points(initial, edges, follow_step=None):
    """A's logic level from (start, target, ramp) edges, with time points after each edge if asked."""
    points = [(0.0, initial)]
    level = initial
    for moment, target, ramp in edges:
        points += [(moment, level), (moment + ramp, target)]
        level = target
        if follow_step:
            points += [(moment + ramp + k * follow_step, target) for k in range(1, int(EDGE_FOLLOW / follow_step))]
    return points


def toggles(start, state, frequency, cycles, ramp):
    half = 0.5 / frequency
    edges = []
    for index in range(2 * cycles):
        state = 1 - state
        edges.append((start + index * half, state, ramp))
    return edges, start + 2 * cycles * half


def leading(corner, lead):
    """VDDH rises alone by the lead at the rate of VDD's ramp, then both rise together."""
    rate = corner.vdd / SUPPLY_RAMP
    ahead = SETTLE + lead / rate
    on = ahead + SUPPLY_RAMP
    top = ahead + (corner.vddh - lead) / rate
    vddh = [(0, 0.0), (SETTLE, 0.0), (ahead, lead), (top, corner.vddh)]
    if top < on:
        vddh.append((on, corner.vddh))
    return {"vdd": [(0, 0.0), (ahead, 0.0), (on, corner.vdd)], "vddh": vddh}, on


def stimulus(scenario, corner):
    """Supplies, A's initial level and edges, stop, largest step, follow step and the moment of the power-up check."""
    vdd, vddh = corner.vdd, corner.vddh
    if scenario.window is not None:
        vddh_window = vdd + scenario.window
    flat = {"vdd": [(0, vdd)], "vddh": [(0, vddh_window if scenario.window is not None else vddh)]}

    if scenario.kind == "toggle":
        start = 1e-9 if scenario.frequency > 100e6 else 5e-9
        edges, end = toggles(start, 0, scenario.frequency, scenario.cycles, scenario.edge)
        step = TOGGLE_STEP if scenario.frequency > 100e6 else SLOW_STEP
        return flat, 0, edges, end + 1e-9, step, None, None

    if scenario.kind == "pulses":
        edges, moment = [], PULSE_REST / 5
        for width in PULSES:
            edges += [(moment, 1 - scenario.held, scenario.edge), (moment + width, scenario.held, scenario.edge)]
            moment += width + PULSE_REST
        return flat, scenario.held, edges, moment, EDGE_STEP, None, None

    on = SETTLE + SUPPLY_RAMP
    ramp_up = {"vdd": [(0, 0.0), (SETTLE, 0.0), (on, vdd)], "vddh": [(0, 0.0), (SETTLE, 0.0), (on, vddh)]}
    if scenario.kind == "power_up":
        if scenario.lead is not None:
            ramp_up, on = leading(corner, scenario.lead)
        edges, end = toggles(on + SETTLE, scenario.held, 500e6, scenario.cycles, scenario.edge)
        return ramp_up, scenario.held, edges, end + 1e-9, RAMP_STEP, EDGE_STEP, on + SETTLE

    if scenario.kind == "power_down":
        edges, end = toggles(1e-9, 0, 500e6, scenario.cycles, scenario.edge)
        if edges[-1][1] != scenario.held:
            edges.append((end, scenario.held, scenario.edge))
        off = end + SETTLE
        supplies = {"vdd": [(0, vdd), (off, vdd), (off + SUPPLY_RAMP, 0.0)],
                    "vddh": [(0, vddh), (off, vddh), (off + SUPPLY_RAMP, 0.0)]}
        return supplies, 0, edges, off + SUPPLY_RAMP + SETTLE, RAMP_STEP, EDGE_STEP, None

    if scenario.kind == "static":
        moved = on + SETTLE
        ramp_up["vddh"] += [(moved, vddh), (moved + SUPPLY_RAMP, vddh_window)]
        return ramp_up, scenario.held, [], moved + SUPPLY_RAMP + SETTLE, RAMP_STEP, None, None

    raise ValueError(scenario.kind)


def nodeset(candidate, corner, state):
    values = [f"v({net})={number(corner.level(*candidate.rest[net][state]))}"
              for net in candidate.internal() if net in candidate.rest]
    return [".nodeset " + " ".join(values)]


DIODES = {"tt": "tt", "ss": "ss", "sf": "tt", "fs": "tt"}


# Y's low level is held by leakage alone. The default gmin of 1 pS across the NWell junction at Y pulled it 0.5 V
# below VDD at ss, -40 C in a first operating point, so the decks lower gmin to 1 fS.
def header(title, corner):
    models = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    diodes = models.with_name("cornerDIO.lib")
    return [f"* {title}", f".lib {models} mos_{corner.process}", f".lib {diodes} dio_{DIODES[corner.process]}",
            f".temp {corner.temperature:g}", ".option gmin=1e-15"]


def control(analysis, waveform, vectors):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
            analysis, f"wrdata {waveform} {' '.join(vectors)}", ".endc", ".end"]


def transient_deck(run, supplies, initial, edges, stop, step, follow, load):
    candidate = run.candidate
    vectors = [f"v({net})" for net in ["a", "vdd", "vddh"] + candidate.internal()] + ["i(vvdd)", "i(vvddh)"]
    lines = header(f"{candidate.name} {run.row} {run.scenario} {run.corner.label()}", run.corner)
    lines += candidate.body(run.wire, run.couplers)
    lines += ["VVSS vss 0 DC 0", *pwl("VVDD", "vdd", supplies["vdd"]), *pwl("VVDDH", "vddh", supplies["vddh"])]
    lines += pwl("VLOGIC", "logic", logic_points(initial, edges, follow))
    lines += ["BA a 0 V = v(logic) * v(vdd)", f"CLOAD y 0 {load:g}"]
    if supplies["vdd"][0][1] > 0:
        lines += nodeset(candidate, run.corner, initial)
    lines += [f".tran {step:g} {number(stop)} 0 {step:g}"]
    lines += control("run", f"{run.key}.txt", vectors)
    return lines


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    table = {}
    for index, name in enumerate(name.lower() for name in names):
        # a complex vector comes as two columns of one name, real then imaginary
        table[name + "#imaginary" if name in table else name] = data[:, index]
    return table


class Waveform:
    def __init__(self, table):
        self.table = table
        self.time = next(iter(table.values()))

    def v(self, net):
        if net == "vss":
            return numpy.zeros_like(self.time)
        return self.table[f"v({net})"]

    def at(self, net, moment):
        return float(numpy.interp(moment, self.time, self.v(net)))

    def mean(self, vector, start, end):
        inside = (self.time >= start) & (self.time <= end)
        values, moments = self.table[vector][inside], self.time[inside]
        return float(numpy.trapezoid(values, moments) / (moments[-1] - moments[0]))

    def crossing(self, net, level, after, direction):
        values = self.v(net)
        start = numpy.searchsorted(self.time, after)
        for index in range(max(start, 1), len(values)):
            before, now = values[index - 1] - level, values[index] - level
            if (direction > 0 and before < 0 <= now) or (direction < 0 and before > 0 >= now):
                fraction = before / (before - now)
                return float(self.time[index - 1] + fraction * (self.time[index] - self.time[index - 1]))
        return None


PAIRS = {"ds": ("drain", "source"), "gs": ("gate", "source"), "gd": ("gate", "drain"), "gb": ("gate", "bulk")}


def stress_peaks(candidate, waveform):
    peaks = {"ds": (0.0, ""), "gate": (0.0, "")}
    devices = {}
    for device in candidate.devices:
        worst = {"ds": 0.0, "gate": 0.0}
        for pair, (first, second) in PAIRS.items():
            difference = waveform.v(getattr(device, first)) - waveform.v(getattr(device, second))
            index = int(numpy.argmax(numpy.abs(difference)))
            value = abs(float(difference[index]))
            group = "ds" if pair == "ds" else "gate"
            worst[group] = max(worst[group], value)
            if value > peaks[group][0]:
                peaks[group] = (value, f"{device.name} {pair} at {waveform.time[index] * 1e9:.2f} ns")
        devices[device.name] = worst
    return peaks, devices


def evaluate_stress(run, waveform, scenario, check):
    peaks, devices = stress_peaks(run.candidate, waveform)
    result = {"ds": peaks["ds"][0], "ds_where": peaks["ds"][1], "gate": peaks["gate"][0],
              "gate_where": peaks["gate"][1], "devices": devices}
    if check is not None:
        corner = run.corner
        level = waveform.at("y", check)
        middle = 1.5 * corner.vdd
        result["power_up_y"] = level
        result["power_up_right"] = level > middle if scenario.held else level < middle
    return result


def stress_run(run, scenario):
    supplies, initial, edges, stop, step, follow, check = stimulus(scenario, run.corner)
    lines = transient_deck(run, supplies, initial, edges, stop, step, follow, scenario.load)
    return lines, stop, lambda waveform: evaluate_stress(run, waveform, scenario, check)


# Y is high when it is within 10% of VDD from VDDH, and low when it is below the middle of the paper's swing,
# VDD / 2 + VDD, because Y's low level carries a threshold loss.
def y_right(corner, level, state):
    if state:
        return level >= corner.vddh - HIGH_FRACTION * corner.vdd
    return level <= 1.5 * corner.vdd


LOGIC_RISE = 5e-9


def logic_run(run):
    corner = run.corner
    fall = LOGIC_RISE + SLOW_EDGE + HOLD
    stop = fall + SLOW_EDGE + HOLD
    edges = [(LOGIC_RISE, 1, SLOW_EDGE), (fall, 0, SLOW_EDGE)]
    supplies = {"vdd": [(0, corner.vdd)], "vddh": [(0, corner.vddh)]}
    lines = transient_deck(run, supplies, 0, edges, stop, LOGIC_STEP, None, 10e-15)

    def evaluate(waveform):
        result = {"settle": 0.0, "right": True}
        y = waveform.v("y")
        for name, (edge, end, state) in {"rise": (LOGIC_RISE, fall, 1), "fall": (fall, stop, 0)}.items():
            middle = edge + SLOW_EDGE / 2
            window = (waveform.time >= middle) & (waveform.time <= end)
            wrong = numpy.array([not y_right(corner, level, state) for level in y])
            late = waveform.time[window & wrong]
            settle = float(late[-1] - middle) if late.size else 0.0
            level = waveform.at("y", end - 0.5e-9)
            result[f"settle_{name}"] = settle
            result[f"y_{name}"] = level
            result["settle"] = max(result["settle"], settle)
            result["right"] = result["right"] and y_right(corner, level, state) and settle < end - middle - 1e-9
            vddh_current = -waveform.mean("i(vvddh)", end - 5e-9, end - 0.5e-9)
            vdd_current = -waveform.mean("i(vvdd)", end - 5e-9, end - 0.5e-9)
            result[f"iddh_{name}"] = vddh_current
            result[f"power_{name}"] = vddh_current * corner.vddh + vdd_current * corner.vdd
        result["y_low"] = result["y_fall"]
        return result

    return lines, stop, evaluate


def delay_run(run):
    corner = run.corner
    fall, rise, stop = 1e-9, 6e-9, 11e-9
    supplies = {"vdd": [(0, corner.vdd)], "vddh": [(0, corner.vddh)]}
    lines = transient_deck(run, supplies, 1, [(fall, 0, DELAY_EDGE), (rise, 1, DELAY_EDGE)], stop, DELAY_STEP,
                           None, run.load)

    # the reference paper's points: delay to VDD / 2 + Voff, edges from 10% to 90% of VDD above Voff, or from
    # 10% of VDD above Vlow where Y does not fall to 10% above Voff
    def evaluate(waveform):
        vdd = corner.vdd
        low = waveform.at("y", rise - 0.05e-9)
        middle = vdd / 2 + vdd
        bottom = vdd + 0.1 * vdd if low < vdd + 0.1 * vdd else low + 0.1 * vdd
        top = vdd + 0.9 * vdd
        result = {"y_low": low, "bottom": bottom}
        for name, edge, direction in (("fall", fall, -1), ("rise", rise, 1)):
            start = waveform.crossing("a", vdd / 2, edge, direction)
            end = waveform.crossing("y", middle, edge, direction)
            first = waveform.crossing("y", bottom if direction > 0 else top, edge, direction)
            last = waveform.crossing("y", top if direction > 0 else bottom, edge, direction)
            result[f"delay_{name}"] = end - start if end is not None else math.inf
            result[f"edge_{name}"] = last - first if None not in (first, last) else math.inf
        return result

    return lines, stop, evaluate


# one coupler driven by an ideal source at the rest level of its driver
def kick_lines(run, name, state):
    candidate, corner = run.candidate, run.corner
    coupler = candidate.coupler(name)
    rest = corner.vdd if (coupler.driver == "a") == bool(state) else 0.0
    lines = header(f"{candidate.name} {run.row} {run.scenario} {corner.label()}", corner)
    lines += candidate.body(run.wire, True, kick=coupler.name)
    lines += ["VVSS vss 0 DC 0", f"VVDD vdd 0 DC {corner.vdd}", f"VVDDH vddh 0 DC {corner.vddh}",
              f"VA a 0 DC {corner.vdd if state else 0}", f"CLOAD y 0 {run.load:g}"]
    lines += nodeset(candidate, corner, state)
    return lines, coupler, rest


# At 100 GHz the on-resistances of the ladder no longer join the kicked node to its neighbours, as in a 0.1 ps step.
CPAR_FREQUENCY = 100e9


def cpar_run(run, name, state):
    lines, coupler, rest = kick_lines(run, name, state)
    node = coupler.node
    lines += [f"VKICK kick 0 DC {number(rest)}", f"IPROBE 0 {node} DC 0 AC 1"]
    lines += control(f"ac lin 1 {CPAR_FREQUENCY:g} {CPAR_FREQUENCY:g}", f"{run.key}.txt", [f"v({node})"])

    def evaluate(waveform):
        real, imaginary = waveform.table[f"v({node})"][0], waveform.table[f"v({node})#imaginary"][0]
        admittance = 1 / complex(real, imaginary)
        total = admittance.imag / (2 * math.pi * CPAR_FREQUENCY)
        return {"ctotal": total * 1e15, "coupler": coupler.value, "cpar": total * 1e15 - coupler.value}

    return lines, None, evaluate


STEP_AT = 10e-12
STEP_TIME = 0.1e-12
STEP_READS = (1e-12, 3e-12)


def step_run(run, name, state):
    lines, coupler, rest = kick_lines(run, name, state)
    corner, node = run.corner, coupler.node
    target = 0.0 if rest > 0 else corner.vdd
    lines += [f"VKICK kick 0 PWL(0 {number(rest)} {number(STEP_AT)} {number(rest)} "
              f"{number(STEP_AT + STEP_TIME)} {number(target)})"]
    stop = STEP_AT + 10e-12
    lines += control(f"tran 0.01p {number(stop)} 0 0.01p", f"{run.key}.txt", [f"v({node})"])

    def evaluate(waveform):
        before = waveform.at(node, STEP_AT)
        first, second = (waveform.at(node, STEP_AT + STEP_TIME + read) for read in STEP_READS)
        slope = (second - first) / (STEP_READS[1] - STEP_READS[0])
        after = first - slope * STEP_READS[0]
        return {"step": abs(after - before), "rest": before}

    return lines, stop, evaluate


def build(run):
    if run.row in ("stress", "stress_doubled", "power_up"):
        return stress_run(run, STRESS[run.scenario])
    if run.row in ("logic", "bare", "held"):
        return logic_run(run)
    if run.row == "delay":
        return delay_run(run)
    name, state = run.scenario.split("_state")
    if run.row == "cpar":
        return cpar_run(run, name, int(state))
    if run.row == "step":
        return step_run(run, name, int(state))
    raise ValueError(run.row)


class Workers:
    def __init__(self, directory):
        self.directory = directory
        self.local = threading.local()
        self.count = 0
        self.lock = threading.Lock()
        self.spiceinit = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / ".spiceinit"

    def folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.local.folder = self.directory / f"worker{self.count}"
                self.count += 1
            self.local.folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(self.spiceinit, self.local.folder / ".spiceinit")
        return self.local.folder


def simulate(run, workers, keep):
    folder = workers.folder()
    lines, stop, evaluate = build(run)
    deck = folder / f"{run.key}.sp"
    waveform_path = folder / f"{run.key}.txt"
    log = folder / f"{run.key}.log"
    deck.write_text("\n".join(lines) + "\n")
    if waveform_path.exists():
        waveform_path.unlink()
    environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment).returncode
    run.result["seconds"] = time.monotonic() - started
    text = log.read_text(errors="replace").lower()
    if status != 0 or "timestep too small" in text or "aborted" in text or not waveform_path.exists():
        run.result["error"] = f"ngspice failed, see {log}"
        return run
    waveform = Waveform(read_table(waveform_path))
    if stop is not None and waveform.time[-1] < stop * (1 - 1e-6):
        run.result["error"] = f"run ended at {waveform.time[-1] * 1e9:.3f} ns, see {log}"
        return run
    run.result.update(evaluate(waveform))
    if not keep:
        waveform_path.unlink()
    return run


def plan(candidate, quick):
    runs = []
    typ = [Corner("tt", "typ", t) for t in TEMPERATURES]
    slow = [Corner("ss", "slow", t) for t in TEMPERATURES]
    fast = [Corner("tt", "fast", t) for t in TEMPERATURES]
    skewed = [Corner(p, "slow", t) for p in ("sf", "fs") for t in TEMPERATURES]
    if quick:
        typ, slow, fast = [Corner("tt", "typ", -40)], [Corner("ss", "slow", -40)], [Corner("tt", "fast", -40)]
        skewed = [Corner("sf", "slow", 125), Corner("fs", "slow", -40)]

    def add(row, scenario, corner, **options):
        key = f"{candidate.name}_{row}_{scenario}_{corner.key()}"
        if "wire" in options:
            key += "_doubled"
        if "load" in options:
            key += f"_{options['load'] * 1e15:g}f"
        runs.append(Run(key, candidate, row, scenario, corner, **options))

    for corner in typ + slow:
        for scenario in STRESS:
            add("stress", scenario, corner)
            if not quick:
                add("stress_doubled", scenario, corner, wire=2 * WIRE)
    for corner in fast:
        for scenario in FAST_STRESS:
            add("stress", scenario, corner)
            if not quick:
                add("stress_doubled", scenario, corner, wire=2 * WIRE)
    for corner in skewed:
        for scenario in POWER_UP:
            add("power_up", scenario, corner)
    for corner in typ + slow + skewed:
        add("logic", "slow_edges", corner)
        if not quick:
            add("bare", "slow_edges", corner, couplers=False)
    add("held", "slow_edges", Corner("tt", "typ", 25))
    if not quick:
        add("held", "slow_edges", Corner("tt", "typ", 125))
    delay_corners = typ + slow if not quick else [Corner("tt", "typ", 27), Corner("ss", "slow", -40)]
    for corner in delay_corners:
        add("delay", "fast_edges", corner)
        add("delay", "fast_edges", corner, load=0.3e-12)
        for state in (0, 1):
            for name in ("Cup2", "Cup1"):
                if not any(coupler.name == name for coupler in candidate.couplers):
                    continue
                loads = (10e-15, 0.3e-12) if name == "Cup1" else (10e-15,)
                for load in loads:
                    add("cpar", f"{name}_state{state}", corner, load=load)
                    add("step", f"{name}_state{state}", corner, load=load)
    return runs


def area(candidate):
    devices = sum(device.width for device in candidate.devices) * COLUMN
    coupling = sum(coupler.value for coupler in candidate.couplers)
    return devices, coupling, {name: coupling / density for name, density in FINGER_DENSITY.items()}


def dv_figures(runs):
    found = []
    keyed = {(run.row, run.scenario, run.corner, run.load): run for run in runs
             if run.result and "error" not in run.result}
    for (row, scenario, corner, load), run in keyed.items():
        if row != "cpar":
            continue
        name, state = scenario.split("_state")
        step = keyed.get(("step", scenario, corner, load))
        if not step:
            continue
        coupler, cpar = run.result["coupler"], run.result["cpar"]
        dv = corner.vdd * coupler / (coupler + cpar)
        found.append({"coupler": name, "state": "high" if int(state) else "low", "load": load, "dv": dv,
                      "cpar": cpar, "corner": corner.label(), "step": step.result["step"],
                      "agreement": dv / step.result["step"] - 1})
    return found


def summarise(candidate, runs):
    lines = []

    def line(row, value, limit, where, passed):
        state = {True: "met", False: "MISSED", None: ""}[passed]
        lines.append(f"  {row:<46} {value:>22}  {limit:<14} {state:<6} {where}")

    for run in runs:
        if "error" in run.result:
            lines.append(f"  run {run.key}: {run.result['error']}")

    for row, title in (("stress", "stress"), ("stress_doubled", "stress, wiring doubled")):
        members = [run for run in runs if run.row == row and "ds" in run.result]
        if not members:
            continue
        for group, limit in (("ds", DRAIN_SOURCE_LIMIT), ("gate", GATE_LIMIT)):
            top = max(members, key=lambda run: run.result[group])
            value = top.result[group]
            line(f"{title}, {'drain-source' if group == 'ds' else 'gate pairs'}", f"{value:.3f} V",
                 f"<= {limit:.2f} V", f"{top.result[group + '_where']}, {STRESS[top.scenario].about}, "
                 f"{top.corner.label()}", value <= limit)

    ups = [run for run in runs if "power_up_right" in run.result]
    if ups:
        wrong = [run for run in ups if not run.result["power_up_right"]]
        shown = wrong[0] if wrong else ups[0]
        line("power-up, Y = A", f"{len(ups) - len(wrong)} of {len(ups)}", "all",
             f"first wrong: {STRESS[shown.scenario].about}, {shown.corner.label()}, Y {shown.result['power_up_y']:.3f} V"
             if wrong else "", not wrong)

    for row, title in (("logic", "logic"), ("bare", "no couplers")):
        members = [run for run in runs if run.row in ((row, "held") if row == "logic" else (row,))
                   and "settle" in run.result]
        if not members:
            continue
        wrong = [run for run in members if not run.result["right"]]
        line(f"{title}, Y right at the end of each hold", f"{len(members) - len(wrong)} of {len(members)}", "all",
             ", ".join(run.corner.label() for run in wrong[:3]), not wrong)
        top = max(members, key=lambda run: run.result["settle"])
        line(f"{title}, settling with 2.5 ns edges", f"{top.result['settle'] * 1e9:.2f} ns", "within hold",
             top.corner.label(), top.result["settle"] < HOLD)

    for supplies in ("typ", "slow"):
        members = [run for run in runs if run.row in ("logic", "held") and run.corner.supplies == supplies
                   and run.corner.process in ("tt", "ss") and "y_low" in run.result]
        if members:
            top = max(members, key=lambda run: run.result["y_low"])
            bottom = min(members, key=lambda run: run.result["y_low"])
            line(f"Y's settled low level, {supplies}", f"{bottom.result['y_low']:.3f} to {top.result['y_low']:.3f} V",
                 "reported", f"VDD {top.result['y_low'] - top.corner.vdd:+.3f} V at {top.corner.label()}", None)

    for run in runs:
        if run.row == "held" and "iddh_rise" in run.result:
            current = max(run.result["iddh_rise"], run.result["iddh_fall"])
            power = max(run.result["power_rise"], run.result["power_fall"])
            typical = run.corner.temperature == 25
            line(f"held state, VDDH current, {run.corner.temperature:g} C", f"{current * 1e9:.3f} nA",
                 "<= 1 nA" if typical else "reported", run.corner.label(),
                 current <= HELD_CURRENT_LIMIT if typical else None)
            line(f"held state, power, {run.corner.temperature:g} C", f"{power * 1e9:.3f} nW",
                 "<= 1 nW" if typical else "reported", run.corner.label(),
                 power <= HELD_POWER_LIMIT if typical else None)

    for supplies, factor in (("typ", 1), ("slow", SLOW_FACTOR)):
        for load in (10e-15, 0.3e-12):
            members = [run for run in runs if run.row == "delay" and run.corner.supplies == supplies
                       and run.load == load and "delay_rise" in run.result]
            for figure, limit in (("delay_rise", DELAY_LIMIT), ("delay_fall", DELAY_LIMIT),
                                  ("edge_rise", EDGE_LIMIT), ("edge_fall", EDGE_LIMIT)):
                if not members:
                    continue
                top = max(members, key=lambda run: run.result[figure])
                value = top.result[figure]
                what = figure.replace("_", " ").replace("edge", "Y edge").replace("delay", "delay A to Y")
                shown = "not reached" if math.isinf(value) else f"{value * 1e12:.0f} ps"
                bound = load == 10e-15
                line(f"{what}, {supplies}, {load * 1e15:g} fF", shown,
                     f"<= {limit * factor * 1e12:.0f} ps" if bound else "reported",
                     f"{top.corner.label()}, from {top.result['bottom']:.3f} V" if "edge" in figure
                     else top.corner.label(), value <= limit * factor if bound else None)

    figures = dv_figures(runs)
    for name, load in (("Cup2", 10e-15), ("Cup1", 10e-15), ("Cup1", 0.3e-12)):
        members = [item for item in figures if item["coupler"] == name and item["load"] == load]
        if not members:
            continue
        low = min(members, key=lambda item: item["dv"])
        high = max(members, key=lambda item: item["dv"])
        line(f"dV of {name}, load {load * 1e15:g} fF", f"{low['dv']:.3f} to {high['dv']:.3f} V", "reported",
             f"Cpar {low['cpar']:.1f} to {high['cpar']:.1f} fF", None)
        top = max(members, key=lambda item: abs(item["agreement"]))
        line(f"dV of {name} against a 0.1 ps step", f"{top['agreement'] * 100:+.1f} %", "reported",
             f"A {top['state']}, {top['corner']}", None)

    devices, coupling, metal = area(candidate)
    for name, value in metal.items():
        total = devices + value
        line(f"area, devices + couplers ({name} density)", f"{total:.1f} um2", f"<= {AREA_GOAL:.0f} um2",
             f"devices {devices:.1f}, {coupling:.1f} fF in {value:.1f} um2, wells {len(candidate.wells())} "
             f"besides VDD and VDDH", total <= AREA_GOAL)
    return lines


def details(candidate, runs):
    lines = []
    for row in ("stress", "stress_doubled"):
        for scenario, setting in STRESS.items():
            members = [run for run in runs if run.row == row and run.scenario == scenario and "ds" in run.result]
            if not members:
                continue
            ds = max(members, key=lambda run: run.result["ds"])
            gate = max(members, key=lambda run: run.result["gate"])
            lines.append(f"  {row:<15} {setting.about:<44} ds {ds.result['ds']:.3f} V "
                         f"{ds.result['ds_where'].split()[0]:<6} {ds.corner.label():<22} gate "
                         f"{gate.result['gate']:.3f} V {gate.result['gate_where'].split()[0]:<6} {gate.corner.label()}")
    stressed = [run for run in runs if run.row in ("stress", "stress_doubled", "power_up") and "devices" in run.result]
    if stressed:
        lines.append("  worst pairs by device over every stress run:")
        for device in candidate.devices:
            ds = max(stressed, key=lambda run: run.result["devices"][device.name]["ds"])
            gate = max(stressed, key=lambda run: run.result["devices"][device.name]["gate"])
            lines.append(f"    {device.name:<6} ds {ds.result['devices'][device.name]['ds']:.3f} V "
                         f"({STRESS[ds.scenario].about}, {ds.corner.label()})  gate "
                         f"{gate.result['devices'][device.name]['gate']:.3f} V "
                         f"({STRESS[gate.scenario].about}, {gate.corner.label()})")
    for run in sorted((run for run in runs if run.row == "delay" and "delay_rise" in run.result),
                      key=lambda run: (run.load, run.corner.label())):
        result = run.result
        lines.append(f"  delay {run.corner.label():<22} {run.load * 1e15:>4g} fF  rise {result['delay_rise'] * 1e12:.0f} "
                     f"fall {result['delay_fall'] * 1e12:.0f} ps  edges rise {result['edge_rise'] * 1e12:.0f} "
                     f"fall {result['edge_fall'] * 1e12:.0f} ps  Vlow {result['y_low']:.3f} V")
    for run in runs:
        if run.row in ("logic", "held", "bare") and "y_low" in run.result:
            lines.append(f"  {run.row:<6} {run.corner.label():<22} Y low {run.result['y_low']:.3f} V  high "
                         f"{run.result['y_rise']:.3f} V  settle {run.result['settle_rise'] * 1e9:.2f} / "
                         f"{run.result['settle_fall'] * 1e9:.2f} ns")
    for item in sorted(dv_figures(runs), key=lambda item: (item["coupler"], item["load"], item["corner"])):
        lines.append(f"  dV {item['coupler']} {item['load'] * 1e15:>4g} fF {item['corner']:<22} A {item['state']:<4} "
                     f"dV {item['dv']:.3f} V  Cpar {item['cpar']:.1f} fF  step {item['step']:.3f} V")
    return lines


def netlist_text(candidate):
    return (f"* MOLT_LSC_X1 candidate {candidate.name}: {candidate.about}\n"
            f"* written by .venv/bin/python studies/lsc/run.py --netlists studies/lsc/netlists\n"
            f"* the benches add {WIRE:g} fF of wiring on every internal net and the NWell junctions of the own wells\n"
            + candidate.subckt())


def arguments(argv):
    parser = argparse.ArgumentParser(description="Schematic study of MOLT_LSC_X1 candidates.")
    parser.add_argument("--candidate", action="append", help="run only this candidate (repeatable); "
                                                             "fig2, lsc or lsc_island")
    parser.add_argument("--quick", action="store_true", help="one corner per row, wiring not doubled")
    parser.add_argument("--rows", help="comma-separated rows: stress, stress_doubled, power_up, logic, bare, held, "
                                       "delay, cpar, step")
    parser.add_argument("--scenario", action="append", help="only these stress scenarios")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="change a width (um, 'nmos,pmos' for I1) or a coupler (fF) of every candidate")
    parser.add_argument("--directory", default=str(ROOT / "build" / "studies" / "lsc"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--keep", action="store_true", help="keep the waveforms")
    parser.add_argument("--detail", action="store_true", help="also print stress by scenario and device, delays and dV")
    parser.add_argument("--netlists", help="write each candidate's .subckt into this folder and stop")
    return parser.parse_args(argv)


def parse_changes(items):
    changes = {}
    for item in items:
        key, _, value = item.partition("=")
        if key not in LSC:
            raise SystemExit(f"unknown size {key} (known: {', '.join(LSC)})")
        parts = [float(part) for part in value.split(",")]
        changes[key] = tuple(parts) if len(parts) > 1 else parts[0]
    return changes


def main(argv=None):
    options = arguments(argv)
    if "PDK_ROOT" not in os.environ:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    chosen = candidates(parse_changes(options.set))
    chosen = {name: chosen[name] for name in (options.candidate or ("fig2", "lsc"))}

    if options.netlists:
        folder = Path(options.netlists)
        folder.mkdir(parents=True, exist_ok=True)
        for candidate in chosen.values():
            (folder / f"{candidate.name}.sp").write_text(netlist_text(candidate))
        return 0

    directory = Path(options.directory)
    directory.mkdir(parents=True, exist_ok=True)
    for candidate in chosen.values():
        (directory / f"{candidate.name}.sp").write_text(netlist_text(candidate))

    runs = [run for candidate in chosen.values() for run in plan(candidate, options.quick)]
    if options.rows:
        rows = options.rows.split(",")
        runs = [run for run in runs if run.row in rows]
    if options.scenario:
        runs = [run for run in runs if run.row not in ("stress", "stress_doubled", "power_up")
                or run.scenario in options.scenario]

    workers = min(options.workers, WORKERS)
    started = time.monotonic()
    pool_workers = Workers(directory)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        finished = list(pool.map(lambda run: simulate(run, pool_workers, options.keep), runs))
    elapsed = time.monotonic() - started

    records = [{"key": run.key, "candidate": run.candidate.name, "row": run.row, "scenario": run.scenario,
                "corner": run.corner.label(), "wire_ff": run.wire, "couplers": run.couplers, "load": run.load,
                **run.result} for run in finished]
    (directory / "results.json").write_text(json.dumps(records, indent=1, default=str))

    for candidate in chosen.values():
        print(f"{candidate.name}: {candidate.about}")
        own = [run for run in finished if run.candidate is candidate]
        print("\n".join(summarise(candidate, own)))
        if options.detail:
            print("\n".join(details(candidate, own)))
    print(f"{len(finished)} ngspice runs in {elapsed:.0f} s on {workers} workers, "
          f"wiring {WIRE:g} fF per internal net (doubled rows {2 * WIRE:g} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
