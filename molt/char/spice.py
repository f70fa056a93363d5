"""ngspice runs and the files they read and write: netlists, decks and waveforms, shared by every bench."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from molt.topology import MODELS


class SpiceError(Exception):
    pass


OXIDES = {model: oxide for (kind, oxide), model in MODELS.items()}


GROUND_NETS = {"0", "gnd"}


# wiring and junction elements of an extraction, which carry no rating of their own
PASSIVE_LETTERS = "rcd"


# kit subcircuits without a MOS gate, which a run carries and the bench does not judge
KIT_PASSIVES = {
    "cap_cmim", "cap_rfcmim", "cparasitic", "rsil", "rppd", "rhigh", "rparasitic", "ntap1", "ptap1",
    "dantenna", "dpantenna", "dpwdnw", "ddnwpsub", "isolbox", "schottky_nbl1",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
}


SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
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
            raise SpiceError(f"net {net} is not in the waveform")
        return self.voltages[key]


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise SpiceError(f"'{text}' is not a number")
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
                raise SpiceError(f"line {number}: continuation with no line before it")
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
            raise SpiceError("not a MOS line of the form 'M d g s b model'")
        return positional[0], positional[1:5], positional[5], parameters

    # CDL may set the subcircuit apart with a slash
    positional = [token for token in positional if token != "/"]
    if len(positional) < 2:
        raise SpiceError("not an instance line of the form 'X nodes subcircuit'")
    return positional[0], positional[1:-1], positional[-1], parameters


def mos_device(name, nodes, model, parameters):
    if len(nodes) != 4:
        raise SpiceError(f"{model} needs four nodes (d g s b), the line gives {len(nodes)}")
    sizes = {key: spice_number(parameters[key]) if key in parameters else None for key in ("l", "w")}
    fingers = spice_number(parameters.get("ng", "1"))
    multiplier = spice_number(parameters.get("m", "1"))
    if fingers < 1 or fingers != round(fingers):
        raise SpiceError(f"ng = {parameters['ng']} is not a whole number of fingers")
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
                raise SpiceError(f"{path}, line {number}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise SpiceError(f"{path}, line {number}: .subckt without a name")
            if tokens[1].lower() in found:
                raise SpiceError(f"{path}, line {number}: .subckt {tokens[1]} is defined twice")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1], ports, [])
        elif keyword == ".ends":
            if not current:
                raise SpiceError(f"{path}, line {number}: .ends with no .subckt open")
            found[current.name.lower()] = current
            current = None
        elif current:
            current.lines.append((number, line))
    if current:
        raise SpiceError(f"{path}: .subckt {current.name} has no .ends")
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
            raise SpiceError(f"{path}, line {number}: element {line.split()[0]} is of a kind that the stress "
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
                    raise SpiceError(f"MOS model {target} has no rating in the stress bench")
                devices.append(mos_device(prefix + (name if letters else name[1:]), nets, key, parameters))
                continue
            if inner is None:
                if key in KIT_PASSIVES:
                    continue
                raise SpiceError(f"{name} calls {target}, which is neither a subcircuit of the netlist nor a kit "
                                  f"device that the stress bench can rate")
            if key in callers:
                raise SpiceError(f"{name} calls {target} inside {target}")
            if len(nets) != len(inner.ports):
                raise SpiceError(f"{name} gives {len(nets)} nodes to {target}, which has {len(inner.ports)} ports")
        except SpiceError as error:
            raise SpiceError(f"{path}, line {number}: {error}: {line}") from None

        mapping = {port.lower(): net for port, net in zip(inner.ports, nets)}
        devices += expand(inner, mapping, f"{prefix}{name}.", library, path, callers | {key}, letters)
    return devices


def read_devices(path, cell, letters=True):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"netlist {path} does not exist")
    library = subcircuits(path)
    top = library.get(cell.lower())
    if top is None:
        raise SpiceError(f"{path} has no .subckt {cell}")
    devices = expand(top, {port.lower(): port for port in top.ports}, "", library, path, {cell.lower()}, letters)
    if not devices:
        raise SpiceError(f"{cell} in {path} has no MOS device")

    names = [device.name.lower() for device in devices]
    for name in names:
        if names.count(name) > 1:
            raise SpiceError(f"{path}: device name {name} appears twice")
    return top.ports, devices


def read_waveform(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"waveform {path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"waveform {path} is empty")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise SpiceError(f"waveform {path} does not start with a header of vector names")
    columns = {}
    for vector, net in vectors.items():
        if vector.lower() not in header:
            raise SpiceError(f"{vector} was asked for and is not in {path}")
        columns[net.lower()] = header.index(vector.lower())

    time = []
    values = {net: [] for net in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)} "
                              f"(truncated or garbled)")
        try:
            row = [float(text) for text in fields]
        except ValueError:
            raise SpiceError(f"{path}, line {number}: not a row of numbers: {line.strip()}") from None
        for index, value in enumerate(row):
            if not math.isfinite(value):
                raise SpiceError(f"{path}, line {number}: {header[index]} is {fields[index]} at {row[0]:.4g} s")
        if time and row[0] < time[-1]:
            raise SpiceError(f"{path}, line {number}: time runs backwards")
        time.append(row[0])
        for net, index in columns.items():
            values[net].append(row[index])

    if len(time) < 2:
        raise SpiceError(f"waveform {path} holds fewer than two time points")
    return Waveform(time, values)


def check_finished(waveform, stop):
    if waveform.time[-1] < stop * (1 - 1e-6):
        raise SpiceError(f"the run ended at {waveform.time[-1] * 1e9:.4f} ns of {stop * 1e9:.4f} ns")


FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|simulation interrupted",
                      re.IGNORECASE | re.MULTILINE)


def simulate(deck, log, extra=None):
    environment = {**os.environ, **(extra or {}), "OMP_NUM_THREADS": "1"}
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=Path(deck).parent,
                                    stdout=output, stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    text = Path(log).read_text(errors="replace")
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = f"exit status {result.returncode}"
        if failure:
            start = text.rfind("\n", 0, failure.start()) + 1
            end = text.find("\n", failure.end())
            reason = text[start:end if end >= 0 else None].strip()
        raise SpiceError(f"ngspice failed on {deck} ({reason}), see {log}")


KIT = "ihp-sg13g2"


def kit_environment(directory):
    """Variables that make ngspice read the kit's start-up file, which loads the PSP models, from directory."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    source = Path(root, KIT, "libs.tech/ngspice/.spiceinit")
    if not source.is_file():
        raise SpiceError(f"{source} does not exist")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(source.read_text())
    return {"SPICE_USERINIT_DIR": str(directory.resolve()), "PDK": KIT, "OMP_NUM_THREADS": "1"}


# Corners through each input edge and for a while after it force time points there, so that the coarse step of
# the ramp runs still resolves the overshoot that follows an edge.
EDGE_FOLLOW = 200e-12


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


def wrapped(prefix, words):
    lines = [prefix]
    for word in words:
        if len(lines[-1]) + len(word) > 100:
            lines.append("+")
        lines[-1] += " " + word
    return lines
