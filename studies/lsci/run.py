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
SETTLE_FRACTION = 0.10
REST_TOLERANCE = 0.050
HELD_CURRENT_LIMIT = 1e-9
HELD_POWER_LIMIT = 1e-9
DELAY_LIMIT = 400e-12
EDGE_LIMIT = 300e-12
SLOW_FACTOR = 2
AREA_GOAL = 150.0
AREA_AIM = 100.0
CELL_HEIGHT = 7.56

# lumped wiring capacitance on every internal net, in fF
WIRE = 2.0

# Metal1/Metal2 interdigitated fingers at minimum pitch: the project's first guess, and the density that the
# extraction of today's layout gave its capacitors across the nMOS cascodes (40 fF in 10.63 um x 2.90 um)
FINGER_DENSITY = {"first guess": 0.86, "extracted": 1.30}

# A device's footprint is its width times one contacted gate column (source/drain contact, gate, spacing).
COLUMN = 1.0

# the whole ramp of a 10-90% edge is 1.25 times longer
RAMP = 1.25
SLOW_EDGE = 2.5e-9 * RAMP
FAST_EDGE = 20e-12
DELAY_EDGE = 50e-12 * RAMP

SUPPLIES = {"typ": (1.20, 2.40), "slow": (1.08, 2.16), "fast": (1.32, 2.64),
            "typ_window": (1.20, 2.52), "slow_window": (1.08, 2.40)}
TEMPERATURES = (-40, 27, 125)
WORKERS = 4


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

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in found:
                    found.append(net)
        return found

    def internal(self):
        return [net for net in self.nets() if net not in ("a", "vdd", "vddh", "vss")]

    def wells(self):
        """NWells of their own (not on a supply) and their estimated width and length in um."""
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
        ports = "A Y VDD VDDH VSS"
        lines = [f".subckt LSCI_{self.name.upper()} {ports}"]
        for device in self.devices:
            lines.append(replace(device, **{key: upper_port(getattr(device, key))
                                            for key in ("drain", "gate", "source", "bulk")}).line())
        lines += [replace(coupler, driver=upper_port(coupler.driver)).line() for coupler in self.couplers]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def device(self, name):
        return next(device for device in self.devices if device.name == name)


# NWell around a row of pMOS that share their source diffusion, with a butted tie: enclosure NW.c on each side,
# 0.34 um per contacted diffusion, 0.5 um for the tie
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


# widths in um (inverters as nMOS, pMOS), couplers in fF, both from search.py
SHARED = {
    "I1": (1.46, 2.34),
    "D1": (1.48, 2.37),
    "D2": (2.50, 4.00),
    "D3": (0.81, 1.28),
    "foot": 0.60,
    "precharge": 1.10,
    "cascode_n": 0.44,
    "cascode_p": 0.16,
    "left_clamp": 0.24,
    "right_clamp": 0.30,
    "feedback": 0.24,
    "I2": (0.15, 0.59),
    "I3": (0.99, 1.97),
    "CL1": 0.8,
    "CL2": 29.5,
    "CL3": 40.0,
    "CR1": 1.5,
    "CR2": 16.2,
    "CR3": 29.6,
}

ISLAND = {
    "I1": (1.97, 3.15),
    "D1": (2.00, 3.20),
    "D2": (2.00, 3.20),
    "D3": (0.59, 0.94),
    "foot": 0.44,
    "precharge": 2.00,
    "cascode_n": 0.60,
    "cascode_p": 0.15,
    "left_clamp": 0.24,
    "right_clamp": 0.50,
    "feedback": 0.24,
    "I2": (0.15, 0.80),
    "I3": (0.99, 1.97),
    "CL1": 0.2,
    "CL2": 21.9,
    "CL3": 40.0,
    "CR1": 0.6,
    "CR2": 16.2,
    "CR3": 29.6,
}

# the third candidate: shared with an nMOS MN_I4 that pulls nl3 to VDD while nr3 is high, so that I2 and
# ML4 + MN_I4 form a full cross-coupled pair between VDD and VDDH, and every coupler but CL3 at 0.7 times
# shared's value (hand-picked from a few --quick runs, not from search.py)
THIRD = dict(SHARED, **{
    "latch_n": 0.15,
    "CL1": 0.6,
    "CL2": 20.6,
    "CR1": 1.1,
    "CR2": 11.3,
    "CR3": 20.7,
})

COUPLERS = ("CL1", "CL2", "CL3", "CR1", "CR2", "CR3")


def inverter(name, output, input, widths):
    nmos, pmos = widths
    return [Mos(f"MN_{name}", "nmos", output, input, "vss", "vss", nmos),
            Mos(f"MP_{name}", "pmos", output, input, "vdd", "vdd", pmos)]


def ladder_cell(name, about, cascode_body, size):
    # input chain
    devices = [*inverter("I1", "in_b", "a", size["I1"]), *inverter("D1", "d1", "in_b", size["D1"]),
               *inverter("D2", "d2", "d1", size["D2"]), *inverter("D3", "d3", "d2", size["D3"])]

    # Each foot is a NAND of an early and a late stage of the chain, so that it turns on after the kick from its
    # couplers and off before the kick the other way, which a foot on one stage cannot do. Only the early stage
    # precharges; between the two stages nl1 or nr1 floats at VDD.
    for side, early, late in (("L", "d1", "d3"), ("R", "in_b", "d2")):
        n = side.lower()
        top = f"n{n}3"
        devices += [
            Mos(f"M{side}1", "nmos", f"n{n}1", late, f"n{n}0", "vss", size["foot"]),
            Mos(f"M{side}0", "nmos", f"n{n}0", early, "vss", "vss", size["foot"]),
            Mos(f"M{side}P", "pmos", f"n{n}1", early, "vdd", "vdd", size["precharge"]),
            Mos(f"M{side}2", "nmos", f"n{n}2", "vdd", f"n{n}1", "vss", size["cascode_n"]),
            Mos(f"M{side}3", "pmos", f"n{n}2", "vdd", top, top if cascode_body == "own" else "vddh", size["cascode_p"]),
            Mos(f"M{side}K", "pmos", "vdd", f"n{n}2", top, top, size["left_clamp" if side == "L" else "right_clamp"]),
        ]

    # I2 drives the right ladder's top; its pMOS stands where Fig. 4 has MR4
    nmos, pmos = size["I2"]
    out_n, out_p = size["I3"]
    devices += [
        Mos("ML4", "pmos", "nl3", "nr3", "vddh", "vddh", size["feedback"]),
        Mos("MN_I2", "nmos", "nr3", "nl3", "vdd", "vdd", nmos),
        Mos("MP_I2", "pmos", "nr3", "nl3", "vddh", "vddh", pmos),
        Mos("MN_I3", "nmos", "y", "nl3", "vdd", "vdd", out_n),
        Mos("MP_I3", "pmos", "y", "nl3", "vddh", "vddh", out_p),
    ]
    if size.get("latch_n", 0) > 0:
        # the nMOS of the inverter that ML4 belongs to: it holds nl3 at VDD while nr3 is high, in the isolated
        # PWell at VDD with MN_I2 and MN_I3
        devices.append(Mos("MN_I4", "nmos", "nl3", "nr3", "vdd", "vdd", size["latch_n"]))

    # the left ladder is kicked from d2, the right one from d1
    couplers = tuple(Coupler(key, "d2" if key[1] == "L" else "d1", f"n{key[1].lower()}{key[2]}", size[key])
                     for key in COUPLERS if size[key] > 0)
    return Candidate(name, about, tuple(devices), couplers)


def candidates(changes=None):
    changes = changes or {}
    return {
        "shared": ladder_cell("shared", "ML3 and MR3 share the NWell of their clamp, body on nl3 and nr3", "own",
                              dict(SHARED, **changes)),
        "island": ladder_cell("island", "ML3 and MR3 in the VDDH island, body on VDDH", "vddh",
                              dict(ISLAND, **changes)),
        "third": ladder_cell("third", "shared with a full cross-coupled pair at the top, smaller couplers", "own",
                             dict(THIRD, **changes)),
    }


# rest levels after A has fallen (low) and risen (high), as supplies
REST = {
    "in_b": ("vdd", "vss"), "d1": ("vss", "vdd"), "d2": ("vdd", "vss"), "d3": ("vss", "vdd"),
    "nl0": ("vss", "vss"), "nl1": ("vdd", "vss"), "nr0": ("vss", "vss"), "nl2": ("vddh", "vss"), "nl3": ("vddh", "vdd"),
    "nr1": ("vss", "vdd"), "nr2": ("vss", "vddh"), "nr3": ("vdd", "vddh"), "y": ("vdd", "vddh"),
}
HELD_NETS = ("nl2", "nl3", "nr2", "nr3")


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

    def level(self, supply):
        return {"vss": 0.0, "vdd": self.vdd, "vddh": self.vddh}[supply]

    def label(self):
        return f"{self.process} {self.vdd:.2f}/{self.vddh:.2f} V {self.temperature:g} C"

    def key(self):
        return f"{self.process}_{self.supplies}_{self.temperature:g}".replace("-", "m")


# pulses on A shorter than the input chain's delay, each followed by a rest, as molt.char.stress.PULSES
PULSES = (70e-12, 85e-12, 105e-12, 140e-12, 200e-12)
PULSE_REST = 5e-9


@dataclass(frozen=True)
class Scenario:
    kind: str
    frequency: float = 500e6
    edge: float = FAST_EDGE
    load: float = 10e-15
    cycles: int = 4
    held: int = 0
    window: float = None
    about: str = ""
    # in a power-up, how far VDDH runs ahead of VDD (as molt.char.stress's power_up_vddh_leading)
    lead: float = None
    # widths of the pulses on A, each followed by a rest of PULSE_REST (as molt.char.stress's pulses)
    pulses: tuple = ()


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
    "power_up_lead_low": Scenario("power_up", held=0, lead=1.32,
                                  about="power-up, VDDH 1.32 V ahead, A low, then 500 MHz"),
    "power_up_lead_high": Scenario("power_up", held=1, lead=1.32,
                                   about="power-up, VDDH 1.32 V ahead, A high, then 500 MHz"),
    "pulses_window_high_low": Scenario("pulses", held=0, window=1.32, pulses=PULSES,
                                       about="pulses of 70-200 ps from A low, VDDH - VDD = 1.32 V"),
    "pulses_window_high_high": Scenario("pulses", held=1, window=1.32, pulses=PULSES,
                                        about="pulses of 70-200 ps from A high, VDDH - VDD = 1.32 V"),
}
FAST_STRESS = [key for key, scenario in STRESS.items() if scenario.kind == "toggle" and scenario.window is None]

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


def logic_points(initial, edges, ramp, follow_step=None):
    points = [(0.0, initial)]
    level = initial
    for moment, target in edges:
        points += [(moment, level), (moment + ramp, target)]
        level = target
        if follow_step:
            points += [(moment + ramp + k * follow_step, target) for k in range(1, int(EDGE_FOLLOW / follow_step))]
    return points


def toggles(start, state, frequency, cycles):
    half = 0.5 / frequency
    edges = []
    for index in range(2 * cycles):
        state = 1 - state
        edges.append((start + index * half, state))
    return edges, start + 2 * cycles * half


def leading(lead, vdd, vddh):
    """Supply ramps of molt.char.stress.leading: VDDH rises by the lead first, then both rise at VDD's rate
    until each reaches its level. Returns the ramps and the moment at which VDD is on."""
    lead = min(lead, vddh)
    rate = vdd / SUPPLY_RAMP
    ahead = SETTLE + lead / rate
    on = ahead + SUPPLY_RAMP
    top = ahead + (vddh - lead) / rate
    upper = [(0, 0.0), (SETTLE, 0.0), (ahead, lead)]
    if top > ahead:
        upper.append((top, vddh))
    if max(top, ahead) < on:
        upper.append((on, vddh))
    return {"vdd": [(0, 0.0), (ahead, 0.0), (on, vdd)], "vddh": upper}, on


def stimulus(scenario, corner):
    """Supply waveforms, A's edges (0 or 1, scaled to VDD), the ramp of A, stop, largest step and marks."""
    vdd, vddh = corner.vdd, corner.vddh
    if scenario.window is not None:
        window_vddh = vdd + scenario.window
    marks = {}
    if scenario.kind == "toggle":
        start = 1e-9 if scenario.frequency > 100e6 else 5e-9
        edges, end = toggles(start, 0, scenario.frequency, scenario.cycles)
        level = window_vddh if scenario.window is not None else vddh
        step = TOGGLE_STEP if scenario.frequency > 100e6 else SLOW_STEP
        return {"vdd": [(0, vdd)], "vddh": [(0, level)]}, 0, edges, scenario.edge, end + 1e-9, step, None, marks

    if scenario.kind == "pulses":
        # flat supplies (VDDH at the window's edge if asked), then each pulse from the held level and a rest
        level = window_vddh if scenario.window is not None else vddh
        edges, moment = [], PULSE_REST
        for width in scenario.pulses:
            edges += [(moment, 1 - scenario.held), (moment + width, scenario.held)]
            moment += width + PULSE_REST
        return {"vdd": [(0, vdd)], "vddh": [(0, level)]}, scenario.held, edges, scenario.edge, moment, \
            TOGGLE_STEP, None, marks

    on = SETTLE + SUPPLY_RAMP
    ramp_up = {"vdd": [(0, 0.0), (SETTLE, 0.0), (on, vdd)], "vddh": [(0, 0.0), (SETTLE, 0.0), (on, vddh)]}
    if scenario.kind == "power_up" and scenario.lead is not None:
        ramp_up, on = leading(scenario.lead, vdd, vddh)
    if scenario.kind == "power_up":
        marks["check"] = on + SETTLE
        edges, end = toggles(on + SETTLE, scenario.held, 500e6, scenario.cycles)
        return ramp_up, scenario.held, edges, scenario.edge, end + 1e-9, RAMP_STEP, EDGE_STEP, marks

    if scenario.kind == "power_down":
        edges, end = toggles(1e-9, 0, 500e6, scenario.cycles)
        if edges[-1][1] != scenario.held:
            edges.append((end, scenario.held))
        off = end + SETTLE
        supplies = {"vdd": [(0, vdd), (off, vdd), (off + SUPPLY_RAMP, 0.0)],
                    "vddh": [(0, vddh), (off, vddh), (off + SUPPLY_RAMP, 0.0)]}
        return supplies, 0, edges, scenario.edge, off + SUPPLY_RAMP + SETTLE, RAMP_STEP, EDGE_STEP, marks

    if scenario.kind == "static":
        moved = on + SETTLE
        ramp_up["vddh"] += [(moved, vddh), (moved + SUPPLY_RAMP, window_vddh)]
        return ramp_up, scenario.held, [], scenario.edge, moved + SUPPLY_RAMP + SETTLE, RAMP_STEP, None, marks

    raise ValueError(scenario.kind)


def nodeset(candidate, corner, state):
    values = [f"v({net})={number(corner.level(REST[net][state]))}" for net in candidate.internal() if net in REST]
    return [".nodeset " + " ".join(values)]


DIODES = {"tt": "tt", "ss": "ss", "sf": "tt", "fs": "tt"}


def header(title, corner):
    models = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    diodes = models.with_name("cornerDIO.lib")
    return [f"* {title}", f".lib {models} mos_{corner.process}", f".lib {diodes} dio_{DIODES[corner.process]}",
            f".temp {corner.temperature:g}"]


def control(analysis, waveform, vectors):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
            analysis, f"wrdata {waveform} {' '.join(vectors)}", ".endc", ".end"]


def transient_deck(run, supplies, initial, edges, ramp, stop, step, follow, load, rest=True):
    candidate = run.candidate
    vectors = [f"v({net})" for net in ["a", "vdd", "vddh"] + candidate.internal()] + ["i(vvdd)", "i(vvddh)"]
    lines = header(f"{candidate.name} {run.row} {run.scenario} {run.corner.label()}", run.corner)
    lines += candidate.body(run.wire, run.couplers)
    lines += ["VVSS vss 0 DC 0", *pwl("VVDD", "vdd", supplies["vdd"]), *pwl("VVDDH", "vddh", supplies["vddh"])]
    lines += pwl("VLOGIC", "logic", logic_points(initial, edges, ramp, follow))
    lines += ["BA a 0 V = v(logic) * v(vdd)", f"CLOAD y 0 {load:g}"]
    if supplies["vdd"][0][1] > 0 and rest:
        lines += nodeset(candidate, run.corner, initial)
    lines += [f".tran {step:g} {number(stop)} 0 {step:g}"]
    lines += control("run", f"{run.key}.txt", vectors)
    return lines, vectors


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
    for device in candidate.devices:
        for pair, (first, second) in PAIRS.items():
            difference = waveform.v(getattr(device, first)) - waveform.v(getattr(device, second))
            index = int(numpy.argmax(numpy.abs(difference)))
            value = abs(float(difference[index]))
            group = "ds" if pair == "ds" else "gate"
            if value > peaks[group][0]:
                peaks[group] = (value, f"{device.name} {pair} at {waveform.time[index] * 1e9:.2f} ns")
    return peaks


def evaluate_stress(run, waveform, scenario, marks):
    peaks = stress_peaks(run.candidate, waveform)
    result = {"ds": peaks["ds"][0], "ds_where": peaks["ds"][1], "gate": peaks["gate"][0],
              "gate_where": peaks["gate"][1]}
    if "check" in marks:
        moment = marks["check"]
        corner = run.corner
        target = corner.vddh if scenario.held else corner.vdd
        result["power_up_error"] = abs(waveform.at("y", moment) - target)
        result["power_up_fraction"] = result["power_up_error"] / (corner.vddh - corner.vdd)
    return result


def stress_run(run, scenario):
    supplies, initial, edges, ramp, stop, step, follow, marks = stimulus(scenario, run.corner)
    # as molt.char.stress.rest_state: a pulse run from A high starts from the operating point it finds
    rest = not (scenario.kind == "pulses" and scenario.held)
    lines, _ = transient_deck(run, supplies, initial, edges, ramp, stop, step, follow, scenario.load, rest)
    return lines, stop, lambda waveform: evaluate_stress(run, waveform, scenario, marks)


# logic, held state and the run without couplers share one deck: A rises, holds, falls, holds
LOGIC_RISE = 5e-9


def logic_run(run):
    corner = run.corner
    fall = LOGIC_RISE + SLOW_EDGE + HOLD
    stop = fall + SLOW_EDGE + HOLD
    edges = [(LOGIC_RISE, 1), (fall, 0)]
    supplies = {"vdd": [(0, corner.vdd)], "vddh": [(0, corner.vddh)]}
    lines, _ = transient_deck(run, supplies, 0, edges, SLOW_EDGE, stop, LOGIC_STEP, None, 10e-15)

    def evaluate(waveform):
        swing = corner.vddh - corner.vdd
        result = {"settle": 0.0, "y_error": 0.0, "rest_error": 0.0, "rest_where": ""}
        for name, (edge, end, state) in {"rise": (LOGIC_RISE, fall, 1), "fall": (fall, stop, 0)}.items():
            target = corner.level(REST["y"][state])
            middle = edge + SLOW_EDGE / 2
            outside = numpy.abs(waveform.v("y") - target) > SETTLE_FRACTION * swing
            window = (waveform.time >= middle) & (waveform.time <= end)
            late = waveform.time[window & outside]
            settle = float(late[-1] - middle) if late.size else 0.0
            level = waveform.at("y", end - 0.5e-9)
            result[f"settle_{name}"] = settle
            result[f"y_{name}"] = level
            result["settle"] = max(result["settle"], settle)
            result["y_error"] = max(result["y_error"], abs(level - target) / swing)
            for net in HELD_NETS:
                error = abs(waveform.at(net, end - 0.5e-9) - corner.level(REST[net][state]))
                if error > result["rest_error"]:
                    result["rest_error"] = error
                    result["rest_where"] = f"{net} after A {name}s"
            vddh_current = -waveform.mean("i(vvddh)", end - 5e-9, end - 0.5e-9)
            vdd_current = -waveform.mean("i(vvdd)", end - 5e-9, end - 0.5e-9)
            result[f"iddh_{name}"] = vddh_current
            result[f"power_{name}"] = vddh_current * corner.vddh + vdd_current * corner.vdd
        return result

    return lines, stop, evaluate


def delay_run(run):
    corner = run.corner
    rise, fall, stop = 1e-9, 6e-9, 11e-9
    supplies = {"vdd": [(0, corner.vdd)], "vddh": [(0, corner.vddh)]}
    lines, _ = transient_deck(run, supplies, 0, [(rise, 1), (fall, 0)], DELAY_EDGE, stop, DELAY_STEP, None, 10e-15)

    def evaluate(waveform):
        low, high = corner.vdd, corner.vddh
        middle, swing = (low + high) / 2, high - low
        result = {}
        for name, edge, direction in (("rise", rise, 1), ("fall", fall, -1)):
            start = waveform.crossing("a", corner.vdd / 2, edge, direction)
            end = waveform.crossing("y", middle, edge, direction)
            first = waveform.crossing("y", low + (0.1 if direction > 0 else 0.9) * swing, edge, direction)
            last = waveform.crossing("y", low + (0.9 if direction > 0 else 0.1) * swing, edge, direction)
            result[f"delay_{name}"] = end - start if end is not None else math.inf
            result[f"edge_{name}"] = last - first if None not in (first, last) else math.inf
        return result

    return lines, stop, evaluate


def threshold_run(run):
    corner = run.corner
    nmos, pmos = run.candidate.device("MN_I2"), run.candidate.device("MP_I2")
    lines = header(f"{run.candidate.name} threshold of I2 {corner.label()}", corner)
    lines += [replace(nmos, drain="out", gate="in").line(), replace(pmos, drain="out", gate="in").line()]
    lines += [f"VVDD vdd 0 DC {corner.vdd}", f"VVDDH vddh 0 DC {corner.vddh}", "VVSS vss 0 DC 0",
              f"VIN in 0 DC {corner.vdd}"]
    lines += control(f"dc VIN {corner.vdd} {corner.vddh} 0.0005", f"{run.key}.txt", ["v(out)"])

    def evaluate(waveform):
        middle = (corner.vdd + corner.vddh) / 2
        sweep, out = waveform.time, waveform.table["v(out)"]
        index = int(numpy.argmax(out < middle))
        fraction = (out[index - 1] - middle) / (out[index - 1] - out[index])
        return {"threshold": float(sweep[index - 1] + fraction * (sweep[index] - sweep[index - 1]))}

    return lines, None, evaluate


# nl3's coupler driven by an ideal source at the rest level of its driver
def kick_lines(run, state):
    candidate, corner = run.candidate, run.corner
    coupler = next(coupler for coupler in candidate.couplers if coupler.node == "nl3")
    rest = corner.level(REST[coupler.driver][state])
    lines = header(f"{candidate.name} {run.scenario} {corner.label()}", corner)
    lines += candidate.body(run.wire, True, kick=coupler.name)
    lines += ["VVSS vss 0 DC 0", f"VVDD vdd 0 DC {corner.vdd}", f"VVDDH vddh 0 DC {corner.vddh}",
              f"VA a 0 DC {corner.vdd if state else 0}", "CLOAD y 0 10f"]
    lines += nodeset(candidate, corner, state)
    return lines, coupler, rest


# At 100 GHz the on-resistances of the ladder no longer join nl2 to nl3, as in a 0.1 ps step.
CPAR_FREQUENCY = 100e9


def cpar_run(run, state):
    lines, coupler, rest = kick_lines(run, state)
    lines += [f"VKICK kick 0 DC {number(rest)}", "IPROBE 0 nl3 DC 0 AC 1"]
    lines += control(f"ac lin 1 {CPAR_FREQUENCY:g} {CPAR_FREQUENCY:g}", f"{run.key}.txt",
                     ["v(nl3)"])

    def evaluate(waveform):
        real, imaginary = waveform.table["v(nl3)"][0], waveform.table["v(nl3)#imaginary"][0]
        admittance = 1 / complex(real, imaginary)
        total = admittance.imag / (2 * math.pi * CPAR_FREQUENCY)
        return {"ctotal": total * 1e15, "coupler": coupler.value, "cpar": total * 1e15 - coupler.value}

    return lines, None, evaluate


STEP_AT = 10e-12
STEP_TIME = 0.1e-12
STEP_READS = (1e-12, 3e-12)


def step_run(run, state):
    lines, coupler, rest = kick_lines(run, state)
    corner = run.corner
    target = 0.0 if rest > 0 else corner.vdd
    lines += [f"VKICK kick 0 PWL(0 {number(rest)} {number(STEP_AT)} {number(rest)} "
              f"{number(STEP_AT + STEP_TIME)} {number(target)})"]
    stop = STEP_AT + 10e-12
    lines += control(f"tran 0.01p {number(stop)} 0 0.01p", f"{run.key}.txt", ["v(nl3)"])

    def evaluate(waveform):
        before = waveform.at("nl3", STEP_AT)
        first, second = (waveform.at("nl3", STEP_AT + STEP_TIME + read) for read in STEP_READS)
        slope = (second - first) / (STEP_READS[1] - STEP_READS[0])
        after = first - slope * STEP_READS[0]
        return {"step": abs(after - before), "rest": before}

    return lines, stop, evaluate


def build(run):
    if run.row in ("stress", "stress_doubled", "power_up"):
        return stress_run(run, STRESS[run.scenario])
    if run.row in ("logic", "bare", "bare_window", "held"):
        return logic_run(run)
    if run.row == "delay":
        return delay_run(run)
    if run.row == "threshold":
        return threshold_run(run)
    if run.row == "cpar":
        return cpar_run(run, int(run.scenario[-1]))
    if run.row == "step":
        return step_run(run, int(run.scenario[-1]))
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
    table = read_table(waveform_path)
    waveform = Waveform(table)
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
        typ, slow, fast = [Corner("tt", "typ", -40)], [Corner("ss", "slow", -40)], []
        skewed = [Corner("sf", "slow", 125), Corner("fs", "slow", -40)]

    def add(row, scenario, corner, **options):
        key = f"{candidate.name}_{row}_{scenario}_{corner.key()}"
        runs.append(Run(key, candidate, row, scenario, corner, **options))

    for corner in typ + slow:
        for scenario in STRESS:
            add("stress", scenario, corner)
            if not quick:
                add("stress_doubled", scenario, corner, wire=2 * WIRE)
    for corner in fast:
        for scenario in FAST_STRESS:
            add("stress", scenario, corner)
            add("stress_doubled", scenario, corner, wire=2 * WIRE)
    for corner in skewed:
        for scenario in ("power_up_low", "power_up_high"):
            add("power_up", scenario, corner)
    for corner in typ + slow + skewed:
        add("logic", "slow_edges", corner)
        add("bare", "slow_edges", corner, couplers=False)
    for corner in typ + slow:
        supplies = corner.supplies + "_window"
        add("bare_window", "slow_edges", replace(corner, supplies=supplies), couplers=False)
    for corner in (Corner("tt", "typ", 25), Corner("tt", "typ", 125)):
        add("held", "slow_edges", corner)
    for corner in (typ + slow if not quick else [Corner("tt", "typ", 27), Corner("ss", "slow", 125)]):
        add("delay", "fast_edges", corner)
        add("threshold", "dc", corner)
        for state in (0, 1):
            add("cpar", f"state{state}", corner)
            add("step", f"state{state}", corner)
    return runs


def area(candidate):
    devices = sum(device.width for device in candidate.devices) * COLUMN
    coupling = sum(coupler.value for coupler in candidate.couplers)
    return devices, coupling, {name: coupling / density for name, density in FINGER_DENSITY.items()}


def summarise(candidate, runs):
    lines = []

    def line(row, value, limit, where, passed):
        state = "met" if passed else "FAILS"
        lines.append(f"  {row:<44} {value:>24}  {limit:<14} {state:<6} {where}")

    failed = [run for run in runs if "error" in run.result]
    for run in failed:
        lines.append(f"  run {run.key}: {run.result['error']}")

    for row, title in (("stress", "stress"), ("stress_doubled", "stress, wiring doubled")):
        members = [run for run in runs if run.row in ((row, "power_up") if row == "stress" else (row,))
                   and run.corner.process in ("tt", "ss") and "ds" in run.result]
        if not members:
            continue
        for group, limit in (("ds", DRAIN_SOURCE_LIMIT), ("gate", GATE_LIMIT)):
            top = max(members, key=lambda run: run.result[group])
            value = top.result[group]
            line(f"{title}, {'drain-source' if group == 'ds' else 'gate pairs'}", f"{value:.3f} V",
                 f"<= {limit:.2f} V", f"{top.result[group + '_where']}, {STRESS[top.scenario].about}, "
                 f"{top.corner.label()}",
                 value <= limit)

    ups = [run for run in runs if "power_up_error" in run.result]
    if ups:
        top = max(ups, key=lambda run: run.result["power_up_error"])
        line("power-up, Y from A's level", f"{top.result['power_up_error'] * 1e3:.1f} mV",
             "< 10% swing", f"{STRESS[top.scenario].about}, {top.corner.label()}", all(
                 run.result["power_up_fraction"] < SETTLE_FRACTION for run in ups))

    logic = [run for run in runs if run.row in ("logic", "held") and "settle" in run.result]
    if logic:
        top = max(logic, key=lambda run: run.result["y_error"])
        line("logic, Y settled, error of swing", f"{top.result['y_error'] * 100:.2f} %", "< 10%",
             top.corner.label(), top.result["y_error"] < SETTLE_FRACTION)
        top = max(logic, key=lambda run: run.result["settle"])
        line("logic, settling to 10%, 2.5 ns edges", f"{top.result['settle'] * 1e9:.2f} ns", "within hold",
             top.corner.label(), top.result["settle"] < HOLD)
        top = max(logic, key=lambda run: run.result["rest_error"])
        line("held state, nl2 nl3 nr2 nr3 from rails", f"{top.result['rest_error'] * 1e3:.1f} mV",
             f"<= {REST_TOLERANCE * 1e3:.0f} mV", f"{top.result['rest_where']}, {top.corner.label()}",
             top.result["rest_error"] <= REST_TOLERANCE)
    for run in runs:
        if run.row == "held" and "iddh_rise" in run.result:
            current = max(run.result["iddh_rise"], run.result["iddh_fall"])
            power = max(run.result["power_rise"], run.result["power_fall"])
            typical = run.corner.temperature == 25
            line(f"held state, VDDH current, {run.corner.temperature:g} C", f"{current * 1e9:.3f} nA",
                 "<= 1 nA" if typical else "reported", run.corner.label(), current <= HELD_CURRENT_LIMIT or not typical)
            line(f"held state, power, {run.corner.temperature:g} C", f"{power * 1e9:.3f} nW",
                 "<= 1 nW" if typical else "reported", run.corner.label(), power <= HELD_POWER_LIMIT or not typical)

    for row, title in (("bare", "no couplers"), ("bare_window", "no couplers, VDDH - VDD = 1.32 V")):
        bare = [run for run in runs if run.row == row and "settle" in run.result]
        if not bare:
            continue
        top = max(bare, key=lambda run: run.result["y_error"])
        line(f"{title}, Y settled", f"{top.result['y_error'] * 100:.2f} %", "< 10%",
             top.corner.label(), top.result["y_error"] < SETTLE_FRACTION)
        top = max(bare, key=lambda run: run.result["settle"])
        line(f"{title}, settling", f"{top.result['settle'] * 1e9:.2f} ns", "within hold",
             top.corner.label(), top.result["settle"] < HOLD)

    for supplies, factor in (("typ", 1), ("slow", SLOW_FACTOR)):
        members = [run for run in runs if run.row == "delay" and run.corner.supplies == supplies
                   and "delay_rise" in run.result]
        for figure, limit in (("delay_rise", DELAY_LIMIT), ("delay_fall", DELAY_LIMIT),
                              ("edge_rise", EDGE_LIMIT), ("edge_fall", EDGE_LIMIT)):
            if not members:
                continue
            top = max(members, key=lambda run: run.result[figure])
            value = top.result[figure]
            what = figure.replace("_", " ").replace("edge", "Y edge").replace("delay", "delay A to Y")
            line(f"{what}, {supplies}", f"{value * 1e12:.0f} ps", f"<= {limit * factor * 1e12:.0f} ps",
                 top.corner.label(), value <= limit * factor)

    margins = dv_margins(runs)
    if margins:
        top = min(margins, key=lambda item: item["margin"])
        line("dV less distance to I2's threshold", f"{top['margin']:.3f} V", ">= 0 V",
             f"A {top['state']}, dV {top['dv']:.3f} V, Cpar {top['cpar']:.1f} fF, {top['corner']}",
             top["margin"] >= 0)
        top = max(margins, key=lambda item: abs(item["agreement"]))
        line("dV formula against a 0.1 ps step", f"{top['agreement'] * 100:+.1f} %", "reported",
             f"A {top['state']}, {top['corner']}", True)

    devices, coupling, metal = area(candidate)
    for name, value in metal.items():
        total = devices + value
        line(f"area, devices + couplers ({name} density)", f"{total:.1f} um2",
             f"<= {AREA_GOAL:.0f} um2", f"devices {devices:.1f}, {coupling:.1f} fF in {value:.1f} um2, "
             f"{total / CELL_HEIGHT:.1f} um wide, aim {AREA_AIM:.0f} um2", total <= AREA_GOAL)
    return lines


def details(runs):
    lines = []
    for row in ("stress", "stress_doubled"):
        for scenario, setting in STRESS.items():
            members = [run for run in runs if run.row in (row, "power_up") and run.scenario == scenario
                       and run.corner.process in ("tt", "ss") and "ds" in run.result
                       and (run.wire > WIRE) == (row == "stress_doubled")]
            if not members:
                continue
            ds = max(members, key=lambda run: run.result["ds"])
            gate = max(members, key=lambda run: run.result["gate"])
            lines.append(f"  {row:<15} {setting.about:<46} ds {ds.result['ds']:.3f} V {ds.result['ds_where'].split()[0]:<6} "
                         f"{ds.corner.label():<22} gate {gate.result['gate']:.3f} V "
                         f"{gate.result['gate_where'].split()[0]:<6} {gate.corner.label()}")
    margins = dv_margins(runs)
    for item in sorted(margins, key=lambda item: (item["corner"], item["state"])):
        lines.append(f"  dV {item['corner']:<22} A {item['state']:<4} dV {item['dv']:.3f} V  Cpar {item['cpar']:.1f} fF  "
                     f"threshold {item['threshold']:.3f} V  margin {item['margin']:.3f} V  "
                     f"step {item['dv'] / (1 + item['agreement']):.3f} V")
    return lines


def dv_margins(runs):
    found = []
    keyed = {(run.row, run.scenario, run.corner): run for run in runs if run.result and "error" not in run.result}
    for (row, scenario, corner), run in keyed.items():
        if row != "cpar":
            continue
        state = int(scenario[-1])
        threshold = keyed.get(("threshold", "dc", corner))
        step = keyed.get(("step", scenario, corner))
        if not threshold or not step:
            continue
        coupler, cpar = run.result["coupler"], run.result["cpar"]
        dv = corner.vdd * coupler / (coupler + cpar)
        rest = step.result["rest"]
        distance = (rest - threshold.result["threshold"]) if state == 0 else (threshold.result["threshold"] - rest)
        found.append({"state": "high" if state else "low", "dv": dv, "cpar": cpar, "corner": corner.label(),
                      "threshold": threshold.result["threshold"],
                      "margin": dv - distance, "agreement": dv / step.result["step"] - 1})
    return found


def netlist_text(candidate):
    return (f"* MOLT_LSCI_X1 candidate {candidate.name}: {candidate.about}\n"
            f"* written by .venv/bin/python studies/lsci/run.py --netlists studies/lsci/netlists\n"
            f"* the benches add {WIRE:g} fF of wiring on every internal net and the NWell junctions of nl3 and nr3\n"
            + candidate.subckt())


def arguments(argv):
    parser = argparse.ArgumentParser(description="Schematic study of MOLT_LSCI_X1 candidates.")
    parser.add_argument("--candidate", action="append", help="run only this candidate (repeatable)")
    parser.add_argument("--quick", action="store_true", help="one or two corners per row, wiring not doubled")
    parser.add_argument("--rows", help="comma-separated rows: stress, stress_doubled, power_up, logic, bare, "
                                       "bare_window, held, delay, threshold, cpar, step")
    parser.add_argument("--scenario", action="append", help="only these stress scenarios")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="change a size (um, 'nmos,pmos' for an inverter) or a coupler (fF) of both candidates")
    parser.add_argument("--directory", default=str(ROOT / "build" / "studies" / "lsci"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--keep", action="store_true", help="keep the waveforms")
    parser.add_argument("--detail", action="store_true", help="also print stress by scenario and dV by corner")
    parser.add_argument("--netlists", help="write each candidate's .subckt into this folder and stop")
    return parser.parse_args(argv)


def parse_changes(items):
    changes = {}
    for item in items:
        key, _, value = item.partition("=")
        parts = [float(part) for part in value.split(",")]
        changes[key] = tuple(parts) if len(parts) > 1 else parts[0]
    return changes


def main(argv=None):
    options = arguments(argv)
    if "PDK_ROOT" not in os.environ:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    chosen = candidates(parse_changes(options.set))
    if options.candidate:
        chosen = {name: chosen[name] for name in options.candidate}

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

    started = time.monotonic()
    workers = Workers(directory)
    with ThreadPoolExecutor(max_workers=min(options.workers, WORKERS)) as pool:
        finished = list(pool.map(lambda run: simulate(run, workers, options.keep), runs))
    elapsed = time.monotonic() - started

    records = [{"key": run.key, "candidate": run.candidate.name, "row": run.row, "scenario": run.scenario,
                "corner": run.corner.label(), "wire_ff": run.wire, "couplers": run.couplers, **run.result}
               for run in finished]
    (directory / "results.json").write_text(json.dumps(records, indent=1, default=str))

    for candidate in chosen.values():
        print(f"{candidate.name}: {candidate.about}")
        own = [run for run in finished if run.candidate is candidate]
        print("\n".join(summarise(candidate, own)))
        if options.detail:
            print("\n".join(details(own)))
    print(f"{len(finished)} ngspice runs in {elapsed:.0f} s on {min(options.workers, WORKERS)} workers, "
          f"wiring {WIRE:g} fF per internal net (doubled rows {2 * WIRE:g} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
