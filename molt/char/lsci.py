"""Sign-off benches of the LSCI family: inverter thresholds, static switching without couplers, and dV."""

import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from molt.char.spice import (SpiceError, check_finished, logical_lines, read_devices, read_waveform, refined, simulate,
                             source, spice_number, wrapped)
from molt.topology import lsci as topology

CELL = "MOLT_LSCI_X1"
PORTS = ("A", "Y", "VDD", "VDDH", "VSS")

KICK_NET = "d2"
LATCH_NET = "nl3"

# metal couplers by their schematic names, each from a stage of the input chain onto a ladder node
COUPLERS = {name.upper(): pair for name, pair in topology.COUPLERS.items()}
CUP = "CL3"
DRIVERS = tuple(sorted({driver for driver, _ in COUPLERS.values()}))
LADDER_NETS = tuple(sorted({net for _, net in COUPLERS.values()}))

# I2 closes the latch, since its output nr3 is ML4's gate, and I3 drives Y.
INVERTERS = {"I2": "nr3", "I3": "Y"}

# No device moves charge during a 0.1 ps step, so every inner node keeps its charge and loads nl3 only through
# its own capacitance. The ladder nodes are coupled to nl3 and to each other by their wiring and are reduced
# together. An extraction without one of them is refused, since a ladder net under another name would count as
# held wiring on nl3.
FLOATING_NETS = ("nl1", "nl2", "nr1", "nr2", "nr3")

LOAD = 10e-15

# edges from 10% to 90%
SLOW_EDGE = 2.5e-9
OWN_EDGE = 20e-12
RAMP = 1 / 0.8

# The kit's devices charge their gates and junctions through internal resistances in about 0.2 ps, so nl3 is
# read 1 and 3 ps after the 0.1 ps step, when that charge has been shared, and the line through the two reads is
# taken back to the end of the step, which removes the latch's slow drift.
READS = (1e-12, 3e-12)

HOLD = 50e-9

# Each rest before a step starts at REST and doubles while nl3 has not settled, for at most RESTS runs. The latch
# settles through its weak keepers, which can take longer than 50 ns at the cold and the slow corners.
REST = 50e-9
RESTS = 5
START = 5e-9
STEP = 0.1e-12
SWEEP_STEP = 1e-3

SETTLE_WINDOW = 2e-9
SETTLE_TOLERANCE = 1e-3

# PSP op-point quantities per terminal, with the bulk's cross terms for a source or drain tied to the bulk
QUANTITIES = ("cgg", "cgsol", "cgdol", "cdd", "css", "cjd", "cjs", "cbb", "csb", "cbs", "cdb", "cbd", "sdint")

DIRECTIONS = ("fall", "rise")


class BenchError(SpiceError):
    pass


class Unsettled(BenchError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float
    line: int

    def joins(self, net, other):
        return {self.first.lower(), self.second.lower()} == {net.lower(), other.lower()}

    def touches(self, net):
        return net.lower() in (self.first.lower(), self.second.lower())


@dataclass
class Extraction:
    path: Path
    cell: str
    ports: list
    devices: list
    capacitors: list
    lines: list

    @property
    def nets(self):
        nets = {port.lower() for port in self.ports}
        for device in self.devices:
            nets |= {net.lower() for net in (device.drain, device.gate, device.source, device.bulk)}
        for capacitor in self.capacitors:
            nets |= {capacitor.first.lower(), capacitor.second.lower()}
        return nets

    def require(self, *nets):
        for net in nets:
            if net.lower() not in self.nets:
                raise BenchError(f"{self.path} has no net {net} in {self.cell}")
            pieces = sorted(name for name in self.nets if name.startswith(net.lower() + "__"))
            if pieces:
                raise BenchError(f"{self.path} splits {net} into {', '.join(pieces)}. The benches read an "
                                 f"extraction of capacitance only.")


def parse_capacitor(line, number):
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 3:
        raise BenchError("not a capacitor line of the form 'C n1 n2 value'")
    parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    if len(positional) >= 4:
        text = positional[3]
    elif "c" in parameters:
        text = parameters["c"]
    else:
        raise BenchError("capacitor without a value")
    value = spice_number(text)
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"capacitance {text} is not a finite value of at least 0")
    return Capacitor(tokens[0], positional[1], positional[2], value, number)


def read_extraction(path, cell=CELL):
    ports, devices = read_devices(path, cell)
    lines = logical_lines(Path(path).read_text())

    # capacitors of the cell only
    capacitors = []
    inside = False
    for number, line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[0] == "c":
            try:
                capacitors.append(parse_capacitor(line, number))
            except SpiceError as error:
                raise BenchError(f"{path}, line {number}: {error}: {line}") from None

    extraction = Extraction(Path(path), cell, ports, devices, capacitors, lines)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BenchError(f"{cell} in {path} has ports {' '.join(ports)}, the benches drive {' '.join(PORTS)}")
    return extraction


def coupling(capacitors, net, other):
    return sum(capacitor.value for capacitor in capacitors if capacitor.joins(net, other))


def wiring(capacitors, net, excluded=()):
    """Capacitance from net to every other net except the excluded ones."""
    skipped = {name.lower() for name in excluded} | {net.lower()}
    total = 0.0
    for capacitor in capacitors:
        if not capacitor.touches(net):
            continue
        other = capacitor.second if capacitor.first.lower() == net.lower() else capacitor.first
        if other.lower() not in skipped:
            total += capacitor.value
    return total


@dataclass(frozen=True)
class Divider:
    """nl3's capacitance with the floating ladder nets reduced, in the two capacitors of equation 1.

    Cup is the extracted d2-nl3 capacitance plus the part of d2's couplings onto the floating nets that reaches
    nl3 through them, since those couplings step with d2. Cpar is the rest of nl3's reduced capacitance, to nets
    that hold still: wiring, device terminals and the floating nets' share."""
    direct: float
    through: float
    wiring: float
    device: float
    floating: float

    @property
    def cup(self):
        return self.direct + self.through

    @property
    def cpar(self):
        return self.wiring + self.device + self.floating


def reduced(capacitors, device, net, driven, floating):
    """Capacitance that the floating nets add to net, and the part of it that ends on the driven net.

    The floating nets are eliminated from the capacitance matrix (a Schur complement), every net but net and
    driven held. For one floating net the first is its coupling to net in series with its capacitance to
    everything else, and the second is its coupling to net times its coupling to driven over its own
    capacitance."""
    # only the floating nets that reach net through other floating nets take part
    present = [other for other in floating if coupling(capacitors, net, other) > 0]
    for other in present:
        present += [third for third in floating
                    if third not in present and coupling(capacitors, other, third) > 0]
    if not present:
        return 0.0, 0.0
    size = len(present)
    matrix = numpy.zeros((size, size))
    linked = numpy.zeros(size)
    kicked = numpy.zeros(size)
    for row, other in enumerate(present):
        own = wiring(capacitors, other) + device[other]
        if own < 0:
            raise BenchError(f"negative capacitance on {other} ({own:.4g} F)")
        matrix[row, row] = own
        linked[row] = coupling(capacitors, net, other)
        kicked[row] = coupling(capacitors, driven, other)
        for column, third in enumerate(present):
            if column != row:
                matrix[row, column] = -coupling(capacitors, other, third)
    share = numpy.linalg.solve(matrix, linked)
    return float(linked.sum() - linked @ share), float(kicked @ share)


def divider_capacitance(capacitors, device, net=LATCH_NET, driven=KICK_NET, floating=FLOATING_NETS):
    """Cup and Cpar on net, given the op-point capacitance of the device terminals on net and on each floating net.

    A floating net's own capacitance is its wiring to every net plus its device terminals."""
    for other in floating:
        if not any(capacitor.touches(other) for capacitor in capacitors):
            raise BenchError(f"no capacitor touches {other}. Cpar needs every net of the ladder, since the "
                             f"capacitance of a missing one to {net} would count as held wiring.")
    missing = [name for name in (net, *floating) if name not in device]
    if missing:
        raise BenchError(f"no op-point capacitance of the devices on {', '.join(missing)}")
    held = wiring(capacitors, net, excluded=[driven, *floating])
    share, through = reduced(capacitors, device, net, driven, floating)
    return Divider(coupling(capacitors, driven, net), through, held, device[net], share - through)


def write_copy(extraction, path, ports=(), dropped=()):
    """Writes the netlist again with extra ports on the cell and without the dropped capacitors."""
    removed = {capacitor.line for capacitor in dropped}
    lines = [f"* {extraction.cell} from {extraction.path.resolve()}, written by the LSCI benches"]
    inside = False
    for number, line in extraction.lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == extraction.cell.lower():
            inside = True
            split = next((index for index, token in enumerate(tokens)
                          if "=" in token or token.lower() == "params:"), len(tokens))
            line = " ".join(tokens[:split] + list(ports) + tokens[split:])
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and number in removed:
            continue
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


def without_couplers(extraction, path):
    """Writes the netlist without any capacitance between d1 or d2 and a ladder net, and returns what it dropped
    by net pair. An extraction that lacks one of the drawn couplers is refused."""
    extraction.require(*DRIVERS, *LADDER_NETS)
    dropped = {}
    for driver in DRIVERS:
        for net in LADDER_NETS:
            found = [capacitor for capacitor in extraction.capacitors if capacitor.joins(driver, net)]
            if found:
                dropped[(driver, net)] = found
    missing = [f"{name} ({driver}-{net})" for name, (driver, net) in COUPLERS.items() if (driver, net) not in dropped]
    if missing:
        raise BenchError(f"{extraction.path} has no capacitor for {', '.join(missing)}, so it is not an extraction "
                         f"of {extraction.cell} with its couplers")
    write_copy(extraction, path, dropped=[capacitor for found in dropped.values() for capacitor in found])
    return dropped


def divider(vdd, cup, cpar):
    """dV of the reference paper's equation 1, written as VDD x Cup / (Cup + Cpar)."""
    if cup < 0 or cpar < 0:
        raise BenchError(f"negative capacitance (Cup {cup:.4g} F, Cpar {cpar:.4g} F)")
    if cup == 0:
        raise BenchError(f"Cup is 0 F, so {KICK_NET} does not couple onto {LATCH_NET}")
    return vdd * cup / (cup + cpar)


def relative_error(formula, simulated):
    """Formula against the simulated step, in percent. A step of 0 V or away from switching is refused."""
    if not simulated > 0:
        raise BenchError(f"the forced step of {KICK_NET} moved {LATCH_NET} by {simulated * 1e3:.4f} mV toward "
                         f"switching, which leaves the formula nothing to agree with")
    return 100 * abs(formula - simulated) / simulated


def cup_capacitance(extraction, net=KICK_NET, other=LATCH_NET):
    """The extracted capacitance of Cup, refused at 0 F, where the cell would depend on the ladder's share alone."""
    extraction.require(net, other)
    cup = coupling(extraction.capacitors, net, other)
    if not cup > 0:
        raise BenchError(f"{extraction.path} has {cup * 1e15:.4f} fF between {net} and {other}, and the dV "
                         f"bench needs a Cup above 0 fF")
    return cup


def terminal_capacitance(device, net, values):
    """Own capacitance of the device's terminals on net, from the PSP op-point quantities.

    A source or drain tied to the bulk moves with it, so their cross terms and the junction between them drop
    out. Any other pair of terminals on one net is refused."""
    roles = [role for role in ("drain", "gate", "source", "bulk") if getattr(device, role).lower() == net.lower()]
    if not roles:
        return 0.0
    if len(roles) > 1 and roles not in (["drain", "bulk"], ["source", "bulk"]):
        raise BenchError(f"{device.name} has {' and '.join(roles)} on {net}. A device with those terminals on one "
                         f"node needs cross capacitances that the bench does not read.")
    missing = [quantity for quantity in QUANTITIES if quantity not in values]
    if missing:
        raise BenchError(f"{device.name}: no op-point {', '.join(missing)}")
    if roles == ["gate"]:
        return values["cgg"] + values["cgsol"] + values["cgdol"]
    if roles == ["bulk"]:
        return values["cbb"] + values["cjd"] + values["cjs"]

    # PSP swaps its drain and source quantities where the external source is the end at the higher potential
    # (lower for a pMOS), and then reports sdint as -1.
    forward = values["sdint"] >= 0
    own = "d" if (roles[0] == "drain") == forward else "s"
    other = "s" if own == "d" else "d"
    alone = values[f"c{own}{own}"] + values[f"cg{own}ol"]
    if len(roles) == 1:
        return alone + values[f"cj{own}"]
    return alone + values["cbb"] - values[f"c{own}b"] - values[f"cb{own}"] + values[f"cj{other}"]


def latch_devices(extraction, net=LATCH_NET):
    devices = [device for device in extraction.devices
               if net.lower() in {terminal.lower() for terminal in (device.drain, device.gate, device.source,
                                                                    device.bulk)}]
    for device in devices:
        if not device.name.lower().startswith("x"):
            raise BenchError(f"{device.name} on {net} is not a subcircuit instance of the kit's models, so its "
                             f"op-point capacitances cannot be read")
    return devices


def quantity_vector(device, quantity):
    return f"@n.xdut.{device.name.lower()}.n{device.model}[{quantity}]"


def net_vector(net, forced=()):
    if net.upper() in PORTS or net.lower() in {name.lower() for name in forced}:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def value_at(waveform, key, time):
    times = waveform.time
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{time * 1e9:.4f} ns is outside the run ({times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns)")
    values = waveform.voltage(key)
    index = max(bisect.bisect_left(times, time), 1)
    start, end = times[index - 1], times[index]
    if end == start:
        return values[index]
    return values[index - 1] + (time - start) / (end - start) * (values[index] - values[index - 1])


def settled(waveform, net, time, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    level = value_at(waveform, net, time)
    earlier = value_at(waveform, net, time - window)
    if abs(level - earlier) > tolerance:
        raise Unsettled(f"{net} moved {abs(level - earlier) * 1e3:.2f} mV in the {window * 1e9:.1f} ns before "
                         f"{time * 1e9:.3f} ns, so its level is not settled")
    return level


def collect(path, vectors, stop):
    waveform = read_waveform(path, vectors)
    check_finished(waveform, stop)
    return waveform


def step_end(waveform, net, end, reads=READS):
    first, second = (value_at(waveform, net, end + read) for read in reads)
    slope = (second - first) / (reads[1] - reads[0])
    return first - slope * reads[0]


def crossing(levels, values, target, output="the output"):
    """Level at which values cross target, by linear interpolation; exactly one crossing is accepted."""
    found = []
    for index in range(1, len(levels)):
        before, after = values[index - 1] - target, values[index] - target
        if before == 0:
            found.append(levels[index - 1])
        elif before * after < 0:
            share = before / (before - after)
            found.append(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    if values and values[-1] == target:
        found.append(levels[-1])
    if not found:
        raise BenchError(f"{output} never crosses {target:.4f} V in the sweep")
    if len(found) > 1:
        raise BenchError(f"{output} crosses {target:.4f} V {len(found)} times in the sweep "
                         f"({', '.join(f'{level:.4f}' for level in found)} V)")
    return found[0]


def first_time(waveform, net, target, start, falling):
    values = waveform.voltage(net)
    for index in range(1, len(waveform.time)):
        if waveform.time[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (falling and before > target >= after) or (not falling and before < target <= after):
            share = (before - target) / (before - after)
            return waveform.time[index - 1] + share * (waveform.time[index] - waveform.time[index - 1])
    sense = "fall" if falling else "rise"
    raise BenchError(f"{net} does not {sense} through {target:.4f} V after {start * 1e9:.3f} ns")


def extreme(waveform, net, start, end, lowest):
    values = [value for time, value in zip(waveform.time, waveform.voltage(net)) if start <= time <= end]
    values += [value_at(waveform, net, start), value_at(waveform, net, end)]
    return min(values) if lowest else max(values)


def lengthened(attempt, rest=REST, count=RESTS):
    """attempt(rest) with the rest doubled after each unsettled run, and the rest that settled."""
    for index in range(count):
        try:
            return attempt(rest * 2 ** index), rest * 2 ** index
        except Unsettled as error:
            failure = error
    raise Unsettled(f"{failure} after {count} runs with rests up to {rest * 2 ** (count - 1) * 1e9:.0f} ns")


def forced_steps(waveform, devices, times):
    """nl3's step toward switching at each forced step of d2, and the op-point capacitance just before it of the
    device terminals on each net that devices lists."""
    results = {}
    for direction, time in times.items():
        before = settled(waveform, LATCH_NET, time)
        after = step_end(waveform, LATCH_NET, time + STEP)
        capacitance = {}
        for net, on_net in devices.items():
            capacitance[net] = 0.0
            for device in on_net:
                values = {quantity: value_at(waveform, f"{device.name}.{quantity}", time) for quantity in QUANTITIES}
                capacitance[net] += terminal_capacitance(device, net, values)
        results[direction] = {"step": before - after if direction == "fall" else after - before,
                              "device": capacitance, "rest": before}
    return results


def own_steps(waveform, vdd, rise, fall):
    """Rest levels of nl3 before A rises and falls, and nl3's largest move toward switching during d2's edge."""
    rest = {"high": settled(waveform, LATCH_NET, rise), "low": settled(waveform, LATCH_NET, fall)}
    settled(waveform, KICK_NET, rise)
    settled(waveform, KICK_NET, fall)

    # the step ends where d2 has made 90% of its swing
    low_end = first_time(waveform, KICK_NET, 0.1 * vdd, rise, falling=True)
    high_end = first_time(waveform, KICK_NET, 0.9 * vdd, fall, falling=False)
    steps = {
        "fall": rest["high"] - extreme(waveform, LATCH_NET, rise, low_end, lowest=True),
        "rise": extreme(waveform, LATCH_NET, fall, high_end, lowest=False) - rest["low"],
    }
    return rest, steps


def worse_error(errors):
    """Direction whose formula and simulation disagree most."""
    return max(errors, key=lambda direction: errors[direction])


def least_margin(margins):
    return min(margins, key=lambda direction: margins[direction])


def static_margins(thresholds, levels):
    """Settled levels against the inverter that reads them: nl3 against I2, which closes the latch, and Y against
    I3, the stage that drives it."""
    return {
        "nl3_low_margin": thresholds["I2"] - levels["nl3_low"],
        "nl3_high_margin": levels["nl3_high"] - thresholds["I2"],
        "y_low_margin": thresholds["I3"] - levels["y_low"],
        "y_high_margin": levels["y_high"] - thresholds["I3"],
    }


def own_margins(threshold, rest, steps):
    return {
        "fall": steps["fall"] - (rest["high"] - threshold),
        "rise": steps["rise"] - (threshold - rest["low"]),
    }


@dataclass(frozen=True)
class Bench:
    extraction: Extraction
    header: Path
    directory: Path
    vdd: float
    vddh: float
    # the net that the agreement run forces, the ladder nets it reduces and other nets whose devices it reads
    kick: str = KICK_NET
    floating: tuple = FLOATING_NETS
    measured: tuple = ()

    @property
    def middle(self):
        return (self.vdd + self.vddh) / 2

    def preamble(self, title, netlist, extra=()):
        nodes = {port.upper(): port.lower() for port in PORTS}
        instance = [nodes[port.upper()] for port in self.extraction.ports] + [net.lower() for net in extra]
        return [
            f"* {self.extraction.cell} {title}",
            f".include {self.header.resolve()}",
            f".include {Path(netlist).resolve()}",
            f"XDUT {' '.join(instance)} {self.extraction.cell}",
            "VVSS vss 0 DC 0",
            f"VVDD vdd 0 DC {self.vdd:.12g}",
            f"VVDDH vddh 0 DC {self.vddh:.12g}",
        ]

    def run(self, title, lines, vectors, analysis, stop, scale=None):
        """Writes and simulates one deck, returns its waveform with every vector present and the run complete."""
        deck = self.directory / f"lsci_{title}.sp"
        log = self.directory / f"lsci_{title}.log"
        waveform_path = self.directory / f"lsci_{title}.txt"
        if waveform_path.exists():
            waveform_path.unlink()

        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                   analysis]
        # A DC sweep writes its level as the scale named time, which the stress bench's waveform reader expects.
        if scale:
            control += [f"let time = {scale}", "setscale time"]
        lines = lines + control + [*wrapped(f"wrdata {waveform_path.name}", vectors), ".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        simulate(deck, log)
        return collect(waveform_path, vectors, stop)

    def thresholds(self):
        """Level of nl3 at which the output of I2 (nr3) and that of I3 (Y) pass the middle of VDD and VDDH.

        nl3 is forced as a port and swept from VDD to VDDH with A held high, where the right ladder's foot (MR0
        and MR1) is off and nothing but I2 drives nr3; with A low the right ladder would pull nr3 against I2."""
        self.extraction.require(LATCH_NET, *[output for output in INVERTERS.values() if output.upper() not in PORTS])
        copy = self.directory / "lsci_threshold.spice"
        write_copy(self.extraction, copy, ports=[LATCH_NET])

        # nl3 swept, A high
        lines = self.preamble("thresholds of I2 and I3, nl3 forced", copy, extra=[LATCH_NET]) + [
            f"VA a 0 DC {self.vdd:.12g}",
            f"V{LATCH_NET.upper()} {LATCH_NET} 0 DC {self.vdd:.12g}",
        ]
        vectors = {net_vector(output): output for output in INVERTERS.values()}
        sweep = f"dc V{LATCH_NET.upper()} {self.vdd:.12g} {self.vddh:.12g} {SWEEP_STEP:.6g}"
        waveform = self.run("threshold", lines, vectors, sweep, self.vddh, scale=f"v({LATCH_NET})")
        return {inverter: crossing(waveform.time, waveform.voltage(output), self.middle, output)
                for inverter, output in INVERTERS.items()}

    def static(self):
        copy = self.directory / "lsci_static.spice"
        dropped = without_couplers(self.extraction, copy)
        ramp = SLOW_EDGE * RAMP
        rise = START
        fall = rise + ramp + HOLD
        stop = fall + ramp + HOLD
        logic = [(0.0, 0.0), (rise, 0.0), (rise + ramp, self.vdd), (fall, self.vdd), (fall + ramp, 0.0)]
        lines = self.preamble("static switching without couplers", copy) + [
            *source("VA", "a", logic),
            f"CLOAD y 0 {LOAD:.6g}",
        ]
        vectors = {net_vector(net): net for net in ("A", "Y", LATCH_NET)}
        lines += wrapped(".save", vectors)
        waveform = self.run("static", lines, vectors, f"tran 10p {stop:.12g} 0 50p", stop)

        # levels at the end of each hold
        levels = {
            "nl3_low": settled(waveform, LATCH_NET, fall),
            "y_high": settled(waveform, "Y", fall),
            "nl3_high": settled(waveform, LATCH_NET, stop),
            "y_low": settled(waveform, "Y", stop),
        }
        return levels, dropped

    def agreement(self):
        """nl3's step when d2 is forced through VDD in 0.1 ps, the op-point capacitances just before it, and the
        rest that let nl3 settle."""
        self.extraction.require(self.kick, LATCH_NET, *self.floating, *self.measured)
        devices = {net: latch_devices(self.extraction, net) for net in (LATCH_NET, *self.floating, *self.measured)}
        copy = self.directory / "lsci_agreement.spice"
        write_copy(self.extraction, copy, ports=[self.kick])
        return lengthened(lambda rest: self.forced_run(copy, devices, rest))

    def forced_run(self, copy, devices, rest):
        # the forced net is the inverse of A, as the cell drives it: rest high, step down, rest low, step up
        edge = OWN_EDGE * RAMP
        fall_step = START + edge + rest
        rise_edge = fall_step + STEP + START
        rise_step = rise_edge + edge + rest
        stop = rise_step + STEP + START
        logic = [(0.0, self.vdd), (START, self.vdd), (START + edge, 0.0), (rise_edge, 0.0),
                 (rise_edge + edge, self.vdd)]
        forced = [(0.0, 0.0), (START, 0.0), (START + edge, self.vdd), (fall_step, self.vdd), (fall_step + STEP, 0.0),
                  *[(fall_step + STEP + read, 0.0) for read in READS], (rise_step, 0.0),
                  (rise_step + STEP, self.vdd), *[(rise_step + STEP + read, self.vdd) for read in READS]]
        lines = self.preamble(f"dV agreement, {self.kick} forced", copy, extra=[self.kick]) + [
            *source("VA", "a", logic),
            *source(f"V{self.kick.upper()}", self.kick, forced),
            f"CLOAD y 0 {LOAD:.6g}",
        ]

        # nets and op-point quantities to save
        vectors = {net_vector(net, forced=[self.kick]): net for net in (self.kick, LATCH_NET)}
        for device in {device.name: device for on_net in devices.values() for device in on_net}.values():
            vectors.update({quantity_vector(device, quantity): f"{device.name}.{quantity}" for quantity in QUANTITIES})
        lines += wrapped(".save", vectors)
        waveform = self.run("agreement", lines, vectors, f"tran 1p {stop:.12g} 0 100p", stop)
        return forced_steps(waveform, devices, {"fall": fall_step, "rise": rise_step})

    def own_edge(self):
        """nl3's rest levels and its step when A switches with a fast edge and the input chain drives d2, nothing
        forced, and the rest that let nl3 settle."""
        self.extraction.require(KICK_NET, LATCH_NET)
        return lengthened(self.own_run)

    def own_run(self, rest):
        edge = OWN_EDGE * RAMP
        rise = START + edge + rest
        fall = rise + edge + rest
        stop = fall + edge + rest

        # A falls, rises and falls again
        logic = [(0.0, self.vdd), (START, self.vdd), (START + edge, 0.0), (rise, 0.0), (rise + edge, self.vdd),
                 (fall, self.vdd), (fall + edge, 0.0)]
        lines = self.preamble("dV margin, own edge", self.extraction.path) + [
            *source("VA", "a", refined(logic, edge / 10, follow=1e-9)),
            f"CLOAD y 0 {LOAD:.6g}",
        ]
        vectors = {net_vector(net): net for net in ("A", KICK_NET, LATCH_NET, "Y")}
        lines += wrapped(".save", vectors)
        waveform = self.run("own_edge", lines, vectors, f"tran 1p {stop:.12g} 0 100p", stop)
        return own_steps(waveform, self.vdd, rise, fall)


def supply(environment, name):
    text = environment.get(f"SIGNOFF_{name}")
    if not text:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return spice_number(text)


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}f}")


def run_threshold(bench):
    thresholds = bench.thresholds()
    figure("threshold_v", thresholds["I2"])
    figure("output_threshold_v", thresholds["I3"])


def removal_report(dropped):
    total = sum(capacitor.value for found in dropped.values() for capacitor in found)
    lines = [f"removed {total * 1e15:.3f} fF between {' and '.join(DRIVERS)} and the ladder nets:"]
    for (driver, net), found in dropped.items():
        name = next((name for name, pair in COUPLERS.items() if pair == (driver, net)), "wiring")
        lines.append(f"  {driver}-{net} {name}: {sum(capacitor.value for capacitor in found) * 1e15:.3f} fF in "
                     f"{', '.join(capacitor.name for capacitor in found)}")
    return lines


def run_static(bench):
    levels, dropped = bench.static()
    thresholds = bench.thresholds()
    print("\n".join(removal_report(dropped)))
    print("nl3 is judged against the threshold of I2, Y against that of I3.")
    figure("threshold_v", thresholds["I2"])
    figure("output_threshold_v", thresholds["I3"])
    for name, value in levels.items():
        figure(f"{name}_v", value)
    for name, value in static_margins(thresholds, levels).items():
        figure(name, value)


def run_dv(bench):
    capacitors = bench.extraction.capacitors
    cup = cup_capacitance(bench.extraction)
    bench.extraction.require(*FLOATING_NETS)

    threshold = bench.thresholds()["I2"]
    agreement, forced_rest = bench.agreement()
    (rest, steps), own_rest = bench.own_edge()

    # formula against simulation in each direction
    formula, errors, loads = {}, {}, {}
    for direction in DIRECTIONS:
        loads[direction] = divider_capacitance(capacitors, agreement[direction]["device"])
        formula[direction] = divider(bench.vdd, loads[direction].cup, loads[direction].cpar)
        errors[direction] = relative_error(formula[direction], agreement[direction]["step"])
    worse = worse_error(errors)
    margins = own_margins(threshold, rest, steps)
    print(f"Cup is the extracted {KICK_NET}-{LATCH_NET} capacitance (cup_ff) and the share of {KICK_NET}'s "
          f"couplings onto {', '.join(FLOATING_NETS)} that reaches {LATCH_NET} through those nets (cup_ladder).")
    print(f"Cpar takes the op-point capacitances of {len(latch_devices(bench.extraction))} devices on {LATCH_NET}, "
          f"its wiring to held nets, and its capacitors to {', '.join(FLOATING_NETS)} reduced with those nets' own "
          f"capacitance.")
    print(f"The rests before the forced steps lasted {forced_rest * 1e9:.0f} ns, those before A's own edges "
          f"{own_rest * 1e9:.0f} ns.")
    print(f"The agreement figures without a direction are those of the {worse} direction.")

    figure("threshold_v", threshold)
    figure("cup_ff", cup * 1e15, 4)
    figure("cpar_wiring_ff", loads[worse].wiring * 1e15, 4)
    for direction in DIRECTIONS:
        figure(f"cup_ladder_{direction}_ff", loads[direction].through * 1e15, 4)
        figure(f"cup_total_{direction}_ff", loads[direction].cup * 1e15, 4)
        figure(f"cpar_device_{direction}_ff", loads[direction].device * 1e15, 4)
        figure(f"cpar_floating_{direction}_ff", loads[direction].floating * 1e15, 4)
        figure(f"cpar_{direction}_ff", loads[direction].cpar * 1e15, 4)
        figure(f"dv_formula_{direction}_v", formula[direction])
        figure(f"dv_simulated_{direction}_v", agreement[direction]["step"])
        figure(f"dv_error_{direction}_pct", errors[direction], 3)
    figure("dv_formula_v", formula[worse])
    figure("dv_simulated_v", agreement[worse]["step"])
    figure("dv_error_pct", errors[worse], 3)
    figure("nl3_high_rest_v", rest["high"])
    figure("nl3_low_rest_v", rest["low"])
    for direction in DIRECTIONS:
        figure(f"dv_own_{direction}_v", steps[direction])
    for direction in DIRECTIONS:
        figure(f"dv_margin_{direction}_v", margins[direction])
    figure("dv_margin_v", margins[least_margin(margins)])


COMMANDS = {"threshold": run_threshold, "static": run_static, "dv": run_dv}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m molt.char.lsci",
                                     description="Threshold, static switching and dV benches of the LSCI family "
                                                 "on an extracted netlist.")
    parser.add_argument("command", choices=list(COMMANDS))
    parser.add_argument("--cell", default=CELL, help=f"subcircuit name, default {CELL}")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    return parser.parse_args(argv)


def bench_from(options, environment, **fields):
    """The bench of a command line run under signoff: its netlist, header, folder and the corner's supplies."""
    for value, what in ((options.netlist, "netlist"), (options.header, "header"), (options.directory, "directory")):
        if not value:
            raise BenchError(f"no {what}: give --{what} or run under signoff")
    if not Path(options.header).is_file():
        raise BenchError(f"header {options.header} does not exist")
    vdd, vddh = supply(environment, "VDD"), supply(environment, "VDDH")
    if not 0 < vdd < vddh:
        raise BenchError(f"VDD {vdd:.4g} V and VDDH {vddh:.4g} V are not an up-shift")
    extraction = read_extraction(options.netlist, options.cell)
    directory = Path(options.directory)
    directory.mkdir(parents=True, exist_ok=True)
    print(f"{options.cell} {options.command}: VDD {vdd:.3f} V, VDDH {vddh:.3f} V, "
          f"temperature {environment.get('SIGNOFF_TEMP', 'from the header')}")
    return Bench(extraction, Path(options.header), directory, vdd, vddh, **fields)


def main(argv=None, environment=None):
    options = arguments(argv)
    environment = os.environ if environment is None else environment
    try:
        COMMANDS[options.command](bench_from(options, environment))
    except SpiceError as error:
        print(f"lsci: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
