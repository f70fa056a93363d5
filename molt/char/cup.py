"""Sizing of the metal capacitors of MOLT_LSCI_X1 from its extraction, and the check of the regenerated cell."""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from molt.char.lsci import DIRECTIONS, Bench, coupling, latch_load, read_extraction
from molt.char.stress import StressError
from molt.layout.frame import frame
from molt.rules import load
from molt.topology import library_cell
from molt.topology.lsci import DRIVES, SIZING, capacitor_lengths

CELL = "MOLT_LSCI_X1"
CONFIG = Path("signoff/molt.toml")
EXTRACTED = Path("build/extracted") / f"{CELL}.spice"
DIRECTORY = Path("build/cup")
COMMAND = ".venv/bin/python -m molt.char.cup"
KIT = "ihp-sg13g2"
MODELS = Path(KIT, "libs.tech/ngspice/models/cornerMOSlv.lib")
SPICEINIT = Path(KIT, "libs.tech/ngspice/.spiceinit")

FEMTO = 1e-15

# net pairs of each drawn capacitor, by the key of its length; both halves of Cup join the same pair
PAIRS = {
    "cup_half": (("in_b", "nl3"),),
    "across_n": (("nl1", "nl2"), ("nr1", "nr2")),
    "across_p": (("nl2", "nl3"), ("nr2", "nr3")),
}

# The agreement row lets the formula read up to 10% above the 0.1 ps step, about 70 mV at the 0.7 V that dV
# needs here, and I1's own edge gives a smaller step than the forced one, since nl3 loses charge through its
# devices while I1 slews into Cup. dV must therefore clear the distance to I2's threshold by 0.1 V.
DV_MARGIN = 0.1

# A regenerated capacitor may differ from its target by this much, in percent.
TOLERANCE = 10.0


class CupError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temperature: float


CORNERS = (
    Corner("typical", "tt", 1.2, 2.4, 25),
    Corner("slow", "ss", 1.08, 2.16, 125),
)


def cup_needed(cpar, dv, vdd):
    """Cup that gives dV = VDD x Cup / (Cup + Cpar)."""
    if cpar < 0:
        raise CupError(f"negative Cpar {cpar:.4g} F")
    if not 0 < dv < vdd:
        raise CupError(f"a step of {dv:.4f} V cannot come from a swing of {vdd:.4f} V on in_b")
    return cpar * dv / (vdd - dv)


@dataclass(frozen=True)
class Requirement:
    corner: Corner
    threshold: float
    cpar: float

    @property
    def distance(self):
        """The larger distance from a resting level of nl3 to I2's threshold."""
        return max(self.corner.vddh - self.threshold, self.threshold - self.corner.vdd)

    @property
    def dv(self):
        return self.distance + DV_MARGIN

    @property
    def cup(self):
        return cup_needed(self.cpar, self.dv, self.corner.vdd)


def requirement(corner, threshold, cpars):
    """Requirement at a corner from I2's threshold and Cpar before each direction's step, the larger Cpar taken."""
    if not corner.vdd < threshold < corner.vddh:
        raise CupError(f"{corner.name}: I2's threshold {threshold:.4f} V lies outside {corner.vdd:.3f} to "
                       f"{corner.vddh:.3f} V")
    return Requirement(corner, threshold, max(cpars.values()))


def worse(requirements):
    """The requirement that needs the larger Cup."""
    return max(requirements, key=lambda requirement: requirement.cup)


def scaled(length, target, extracted, grid):
    """Length that gives the target where the drawn length gave the extracted capacitance, on the grid."""
    if not extracted > 0:
        raise CupError("an extracted capacitance must be above 0 to scale from")
    if not target > 0:
        raise CupError("a target capacitance must be above 0")
    result = round(length * target / extracted / grid) * grid
    if result < grid:
        raise CupError(f"{length} nm scaled by {target / extracted:.4g} leaves no finger length on the {grid} nm grid")
    return result


def solved(earlier_length, earlier_value, length, value, target, grid):
    """Length on the straight line through two extractions that gives the target, on the grid.

    The line's offset is the coupling between the capacitor's nets that lies outside the capacitor."""
    if length == earlier_length:
        raise CupError("two extractions at one length give no slope")
    slope = (value - earlier_value) / (length - earlier_length)
    if not slope > 0:
        raise CupError(f"the capacitance fell from {earlier_value / FEMTO:.3f} to {value / FEMTO:.3f} fF as the "
                       f"fingers went from {earlier_length} to {length} nm")
    result = round((target - (value - slope * length)) / slope / grid) * grid
    if result < grid:
        raise CupError(f"the wiring outside the capacitor alone exceeds the target of {target / FEMTO:.3f} fF")
    return result


def deviation(value, target):
    return 100 * (value - target) / target


def farthest(rows):
    """The row whose capacitor lies farthest from its target."""
    return max(rows, key=lambda row: abs(row["deviation"]))


def compared(found, targets):
    rows = []
    for key, pairs in PAIRS.items():
        for pair, value in zip(pairs, found[key]):
            rows.append({"key": key, "pair": pair, "value": value, "target": targets[key],
                         "deviation": deviation(value, targets[key])})
    return rows


def within(rows):
    return abs(farthest(rows)["deviation"]) <= TOLERANCE


def capacitances(extraction):
    """Extracted capacitance of each drawn capacitor, by the key of its length, in the order of PAIRS."""
    extraction.require(*sorted({net for pairs in PAIRS.values() for pair in pairs for net in pair}))
    found = {}
    for key, pairs in PAIRS.items():
        found[key] = [coupling(extraction.capacitors, *pair) for pair in pairs]
        for pair, value in zip(pairs, found[key]):
            if value <= 0:
                raise CupError(f"{extraction.path} has no capacitor between {pair[0]} and {pair[1]}")
    return found


def mean(values):
    return sum(values) / len(values)


def drawn_lengths(cell, rules):
    """Finger lengths that the generator draws now, as its capacitor chains below the VDD rail would get them."""
    fr = frame(rules)
    rail_half = fr.rail_width // 2
    height = fr.middle - 2 * rail_half - 2 * rules.nm("M1.e")
    return {key: rules.snap_up(value) for key, value in capacitor_lengths(cell, rules, height).items()}


def targets(cell, cup):
    _, across_n, across_p = DRIVES[cell.drive]["capacitors"]
    return {"cup_half": cup, "across_n": across_n * FEMTO, "across_p": across_p * FEMTO}


def sized(lengths, found, goals, grid, earlier=None):
    """New lengths from the mean of each capacitor's extracted instances: scaled by target over extracted, or
    solved on the line through an earlier extraction at another length."""
    result = {}
    for key in PAIRS:
        value = mean(found[key])
        if earlier and earlier["lengths"][key] != lengths[key]:
            result[key] = solved(earlier["lengths"][key], earlier["values"][key], lengths[key], value, goals[key], grid)
        else:
            result[key] = scaled(lengths[key], goals[key], value, grid)
    return result


def femto(value):
    return f"{value / FEMTO:.4f}"


def table(values):
    return "{" + ", ".join(f"{key} = {value}" for key, value in values.items()) + "}"


def sizing_text(cell, lengths, built, found, goals, requirements, earlier=None):
    lines = [
        f"# Written by molt/char/cup.py from an extraction of {cell.name}, and committed with its generator.",
        "",
        f"[{cell.name}]",
        *[f"{key} = {lengths[key]}" for key in PAIRS],
        "",
        f"[{cell.name}.record]",
        f'command = "{COMMAND}"',
        f"built_lengths = {table(built)}",
    ]
    for key, pairs in PAIRS.items():
        name = "cup" if key == "cup_half" else key
        lines.append(f"{name}_ff = {table({'_'.join(pair): femto(value) for pair, value in zip(pairs, found[key])})}")
    if earlier:
        lines += [f"earlier_lengths = {table(earlier['lengths'])}",
                  f"earlier_ff = {table({key: femto(value) for key, value in earlier['values'].items()})}"]
    lines += [
        f"dv_margin_v = {DV_MARGIN}",
        f"cup_target_ff = {femto(goals['cup_half'])}",
        f"across_n_target_ff = {femto(goals['across_n'])}",
        f"across_p_target_ff = {femto(goals['across_p'])}",
    ]
    for need in requirements:
        corner = need.corner
        lines += [
            "",
            f"[{cell.name}.record.{corner.name}]",
            f'process = "{corner.process}"',
            f"vdd_v = {corner.vdd}",
            f"vddh_v = {corner.vddh}",
            f"temperature_c = {corner.temperature}",
            f"threshold_v = {need.threshold:.4f}",
            f"dv_needed_v = {need.dv:.4f}",
            f"cpar_ff = {femto(need.cpar)}",
            f"cup_needed_ff = {femto(need.cup)}",
        ]
    return "\n".join(lines) + "\n"


def record_of(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CupError(f"{path} does not exist, so the capacitors of {cell} have not been sized")
    try:
        with open(path, "rb") as handle:
            content = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CupError(f"{path} is not TOML: {error}") from None
    record = content.get(cell, {}).get("record")
    if not isinstance(record, dict):
        raise CupError(f"{path} has no [{cell}.record] table")
    return record


def earlier_extraction(path, cell):
    """Lengths and mean capacitances of the extraction that the committed sizing records, or None without a sizing."""
    if not Path(path).is_file():
        return None
    record = record_of(path, cell)
    lengths, values = record.get("built_lengths"), {}
    for key, pairs in PAIRS.items():
        name = "cup" if key == "cup_half" else key
        entries = record.get(f"{name}_ff", {})
        found = [entries.get("_".join(pair)) if isinstance(entries, dict) else None for pair in pairs]
        if not all(isinstance(value, (int, float)) and value > 0 for value in found):
            raise CupError(f"{path} records no capacitance above 0 for each of {key}'s pairs")
        values[key] = mean(found) * FEMTO
    if not isinstance(lengths, dict) or not all(isinstance(lengths.get(key), int) and lengths[key] > 0
                                                 for key in PAIRS):
        raise CupError(f"{path} records no built length above 0 for each capacitor")
    return {"lengths": {key: lengths[key] for key in PAIRS}, "values": values}


def recorded(path, cell):
    """Cup's target from the committed sizing's record."""
    record = record_of(path, cell)
    value = record.get("cup_target_ff")
    if not isinstance(value, (int, float)) or not value > 0:
        raise CupError(f"{path} gives no Cup target above 0 in [{cell}.record]")
    return value * FEMTO


def run(command, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CupError(f"{command[0]} is not on the PATH") from None
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise CupError(f"{what} failed with exit status {done.returncode}: {' / '.join(tail)}")


def extracted(directory, build):
    """The cell extracted by signoff, copied into directory so that a later build cannot change it under the run."""
    if not CONFIG.is_file():
        raise CupError(f"{CONFIG} does not exist; run from the project's root")
    if build:
        run([sys.executable, "-m", "molt", "build", CELL, "--out", "build"], f"building {CELL}")

    # a netlist left by an earlier extraction must not stand in for this one
    EXTRACTED.unlink(missing_ok=True)
    run(["signoff", "extract", str(CONFIG), CELL], f"extracting {CELL}")
    if not EXTRACTED.is_file():
        raise CupError(f"signoff extract wrote no {EXTRACTED}")
    copy = directory / EXTRACTED.name
    shutil.copyfile(EXTRACTED, copy)
    return read_extraction(copy, CELL)


def prepared(directory):
    """Sets up ngspice's start-up file and the kit's variables for the benches' runs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CupError("PDK_ROOT is not set")
    init = directory / "init"
    init.mkdir(parents=True, exist_ok=True)
    source = Path(root, SPICEINIT)
    if not source.is_file():
        raise CupError(f"{source} does not exist")
    shutil.copyfile(source, init / ".spiceinit")
    os.environ.update({"SPICE_USERINIT_DIR": str(init.resolve()), "PDK": KIT, "OMP_NUM_THREADS": "1"})
    models = Path(root, MODELS)
    if not models.is_file():
        raise CupError(f"{models} does not exist")
    return models


def simulated(extraction, corner, directory, models):
    """I2's threshold and Cpar on nl3 at a corner, from the benches on the extracted netlist."""
    folder = directory / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {models} mos_{corner.process}\n.temp {corner.temperature}\n")
    bench = Bench(extraction, header, folder, corner.vdd, corner.vddh)
    threshold = bench.threshold()
    steps, _ = bench.agreement()
    cpars = {direction: latch_load(extraction.capacitors, steps[direction]["device"]).total
             for direction in DIRECTIONS}
    return requirement(corner, threshold, cpars)


def print_rows(rows):
    print(f"{'capacitor':10} {'nets':10} {'extracted_ff':>12} {'target_ff':>10} {'deviation_pct':>13}")
    for row in rows:
        print(f"{row['key']:10} {'-'.join(row['pair']):10} {row['value'] / FEMTO:12.3f} {row['target'] / FEMTO:10.3f} "
              f"{row['deviation']:13.2f}")


def size(directory):
    cell, rules = library_cell(CELL), load()
    models = prepared(directory)
    built = drawn_lengths(cell, rules)
    earlier = earlier_extraction(SIZING, CELL)
    extraction = extracted(directory, build=True)
    found = capacitances(extraction)

    # both corners at once, each bench in its own folder
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        requirements = list(pool.map(lambda corner: simulated(extraction, corner, directory, models), CORNERS))
    for need in requirements:
        print(f"{need.corner.name}: threshold {need.threshold:.4f} V, dV needed {need.dv:.4f} V, "
              f"Cpar {need.cpar / FEMTO:.3f} fF, Cup needed {need.cup / FEMTO:.3f} fF")
    binding = worse(requirements)
    print(f"Cup is sized for the {binding.corner.name} corner.")

    goals = targets(cell, binding.cup)
    lengths = sized(built, found, goals, rules.grid, earlier)
    print_rows(compared(found, goals))
    for key in PAIRS:
        way = "on the line through the recorded extraction" if earlier and earlier["lengths"][key] != built[key] \
            else "in proportion"
        print(f"{key}: {built[key]} nm drawn, {lengths[key]} nm sized {way}")
    SIZING.write_text(sizing_text(cell, lengths, built, found, goals, requirements, earlier))
    print(f"wrote {SIZING}")
    return 0


def check(directory):
    cell, rules = library_cell(CELL), load()
    goals = targets(cell, recorded(SIZING, CELL))
    built = drawn_lengths(cell, rules)
    found = capacitances(extracted(directory, build=False))
    rows = compared(found, goals)
    print(f"lengths in the sizing: {', '.join(f'{key} {value} nm' for key, value in built.items())}")
    print_rows(rows)
    row = farthest(rows)
    verdict = "within" if within(rows) else "outside"
    print(f"{row['key']} {'-'.join(row['pair'])} is {row['deviation']:+.2f}% from its target, {verdict} the "
          f"{TOLERANCE:.0f}% allowed")
    return 0 if within(rows) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m molt.char.cup",
                                     description=f"Sizes the metal capacitors of {CELL} from its extraction and "
                                                 f"writes {SIZING.name}, or with --check compares the built cell's "
                                                 f"capacitors with their targets.")
    parser.add_argument("--check", action="store_true", help="extract the current build and compare, no sizing")
    parser.add_argument("--directory", type=Path, default=DIRECTORY, help=f"work folder, default {DIRECTORY}")
    options = parser.parse_args(argv)
    options.directory.mkdir(parents=True, exist_ok=True)
    try:
        return check(options.directory) if options.check else size(options.directory)
    except (CupError, StressError) as error:
        print(f"cup: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
