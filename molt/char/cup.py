"""Sizing of the metal couplers of MOLT_LSCI_X1 from its extraction, and the check of the regenerated cell."""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from molt.char.lsci import COUPLERS, CUP, DIRECTIONS, Bench, coupling, divider_capacitance, read_extraction
from molt.char.spice import SpiceError
from molt.rules import load
from molt.topology import library_cell
from molt.topology import lsci as generator

CELL = "MOLT_LSCI_X1"
CONFIG = Path("signoff/molt.toml")
EXTRACTED = Path("build/extracted") / f"{CELL}.spice"
DIRECTORY = Path("build/cup")
COMMAND = ".venv/bin/python -m molt.char.cup"
KIT = "ihp-sg13g2"
MODELS = Path(KIT, "libs.tech/ngspice/models/cornerMOSlv.lib")
SPICEINIT = Path(KIT, "libs.tech/ngspice/.spiceinit")

FEMTO = 1e-15

# Each coupler goes by its schematic name in lower case in the generator, its drive table and the sizing file.
# The generator must give a target in fF for each of them under DRIVES[drive]["couplers"], where CL3's is only a
# first guess, coupler_lengths(cell, rules) with the finger length in nm that it draws now for each, and SIZING,
# the path of the committed sizing file.
PAIRS = {name.lower(): pair for name, pair in COUPLERS.items()}
SIZED_BY_DV = CUP.lower()
SIZING = generator.SIZING

# The agreement row lets the formula read up to 10% above the 0.1 ps step, about 70 mV at the 0.7 V that dV
# needs here, and the chain's own edge gives a smaller step than the forced one, since nl3 loses charge through
# its devices while D2 slews into Cup. dV must therefore clear the distance to I2's threshold by 0.1 V.
DV_MARGIN = 0.1

# A regenerated coupler may differ from its target by this much, in percent.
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


def first_targets(cell):
    """Target of each coupler from the generator's drive table, in F."""
    table = getattr(generator, "DRIVES", {}).get(cell.drive, {}).get("couplers")
    if not isinstance(table, dict):
        raise CupError(f"the drive table of {cell.name} has no couplers entry with a target for each of "
                       f"{', '.join(PAIRS)}")
    targets = {}
    for key in PAIRS:
        value = table.get(key)
        if not isinstance(value, (int, float)) or not value > 0:
            raise CupError(f"the drive table of {cell.name} gives no target above 0 fF for {key}")
        targets[key] = value * FEMTO
    return targets


def drawn_lengths(cell, rules):
    """Finger length of each coupler that the generator draws now, in nm."""
    lengths = getattr(generator, "coupler_lengths", None)
    if lengths is None:
        raise CupError("the generator of the LSCI family has no coupler_lengths(cell, rules)")
    found = lengths(cell, rules)
    missing = [key for key in PAIRS if not isinstance(found.get(key), int) or not found[key] > 0]
    if missing:
        raise CupError(f"the generator draws no length above 0 nm for {', '.join(missing)}")
    return {key: found[key] for key in PAIRS}


def cup_needed(cpar, dv, vdd):
    """Cup that gives dV = VDD x Cup / (Cup + Cpar)."""
    if cpar < 0:
        raise CupError(f"negative Cpar {cpar:.4g} F")
    if not 0 < dv < vdd:
        raise CupError(f"a step of {dv:.4f} V cannot come from a swing of {vdd:.4f} V on d2")
    return cpar * dv / (vdd - dv)


@dataclass(frozen=True)
class Requirement:
    corner: Corner
    threshold: float
    direction: str
    cpar: float
    through: float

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

    @property
    def direct(self):
        """CL3, the part of Cup that d2's share through the ladder leaves to the coupler onto nl3."""
        return self.cup - self.through


def requirement(corner, threshold, loads):
    """Requirement at a corner from I2's threshold and nl3's divider before each direction's step, the direction
    that needs the larger CL3 taken."""
    if not corner.vdd < threshold < corner.vddh:
        raise CupError(f"{corner.name}: I2's threshold {threshold:.4f} V lies outside {corner.vdd:.3f} to "
                       f"{corner.vddh:.3f} V")
    needs = [Requirement(corner, threshold, direction, load.cpar, load.through) for direction, load in loads.items()]
    need = max(needs, key=lambda need: need.direct)
    if not need.direct > 0:
        raise CupError(f"{corner.name}: d2's share through the ladder, {need.through / FEMTO:.3f} fF, already "
                       f"gives the {need.cup / FEMTO:.3f} fF of Cup that a step of {need.dv:.4f} V needs, which "
                       f"leaves no size for CL3")
    return need


def worse(requirements):
    """The requirement that needs the larger CL3."""
    return max(requirements, key=lambda requirement: requirement.direct)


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

    The line's offset is the coupling between the coupler's nets that lies outside the coupler."""
    if length == earlier_length:
        raise CupError("two extractions at one length give no slope")
    slope = (value - earlier_value) / (length - earlier_length)
    if not slope > 0:
        raise CupError(f"the capacitance fell from {earlier_value / FEMTO:.3f} to {value / FEMTO:.3f} fF as the "
                       f"fingers went from {earlier_length} to {length} nm")
    result = round((target - (value - slope * length)) / slope / grid) * grid
    if result < grid:
        raise CupError(f"the wiring outside the coupler alone exceeds the target of {target / FEMTO:.3f} fF")
    return result


def deviation(value, target):
    return 100 * (value - target) / target


def farthest(rows):
    """The row whose coupler lies farthest from its target."""
    return max(rows, key=lambda row: abs(row["deviation"]))


def compared(found, targets):
    return [{"key": key, "pair": pair, "value": found[key], "target": targets[key],
             "deviation": deviation(found[key], targets[key])} for key, pair in PAIRS.items()]


def within(rows):
    return abs(farthest(rows)["deviation"]) <= TOLERANCE


def capacitances(extraction):
    """Extracted capacitance between the nets of each coupler, by its key."""
    extraction.require(*sorted({net for pair in PAIRS.values() for net in pair}))
    found = {}
    for key, pair in PAIRS.items():
        found[key] = coupling(extraction.capacitors, *pair)
        if found[key] <= 0:
            raise CupError(f"{extraction.path} has no capacitor between {pair[0]} and {pair[1]} ({key})")
    return found


def targets(cell, direct):
    """Each coupler's target. CL3 also kicks the cascodes away from their peaks, which the stress rows judge, so
    it is sized to the larger of the dV need and the drive table's value."""
    first = first_targets(cell)
    return {**first, SIZED_BY_DV: max(direct, first[SIZED_BY_DV])}


def sized(lengths, found, goals, grid, earlier=None):
    """New lengths: scaled by target over extracted, or solved on the line through an earlier extraction at
    another length."""
    result = {}
    for key in PAIRS:
        if earlier and earlier["lengths"][key] != lengths[key]:
            result[key] = solved(earlier["lengths"][key], earlier["values"][key], lengths[key], found[key],
                                 goals[key], grid)
        else:
            result[key] = scaled(lengths[key], goals[key], found[key], grid)
    return {key: result[key] for key in PAIRS}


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
        f"extracted_ff = {table({key: femto(found[key]) for key in PAIRS})}",
    ]
    if earlier:
        lines += [f"earlier_lengths = {table(earlier['lengths'])}",
                  f"earlier_ff = {table({key: femto(value) for key, value in earlier['values'].items()})}"]
    lines += [
        f"dv_margin_v = {DV_MARGIN}",
        f"target_ff = {table({key: femto(goals[key]) for key in PAIRS})}",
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
            f'direction = "{need.direction}"',
            f"dv_needed_v = {need.dv:.4f}",
            f"cpar_ff = {femto(need.cpar)}",
            f"cup_ladder_ff = {femto(need.through)}",
            f"cup_needed_ff = {femto(need.cup)}",
            f"{SIZED_BY_DV}_needed_ff = {femto(need.direct)}",
        ]
    return "\n".join(lines) + "\n"


def record_of(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CupError(f"{path} does not exist, so the couplers of {cell} have not been sized")
    try:
        with open(path, "rb") as handle:
            content = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CupError(f"{path} is not TOML: {error}") from None
    record = content.get(cell, {}).get("record")
    if not isinstance(record, dict):
        raise CupError(f"{path} has no [{cell}.record] table")
    return record


def recorded_table(path, record, name, kind):
    """A table of the record with a positive entry of the given kind for each coupler."""
    entries = record.get(name)
    values = {key: entries.get(key) if isinstance(entries, dict) else None for key in PAIRS}
    missing = [key for key, value in values.items() if not isinstance(value, kind) or not value > 0]
    if missing:
        raise CupError(f"{path} records no {name} above 0 for {', '.join(missing)}, so it is not a sizing of "
                       f"the couplers {', '.join(PAIRS)}")
    return values


def earlier_extraction(path, cell):
    """Lengths and capacitances of the extraction that the committed sizing records, or None where the file holds
    no sizing of the cell."""
    if not Path(path).is_file():
        return None
    try:
        with open(path, "rb") as handle:
            sized = cell in tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CupError(f"{path} is not TOML: {error}") from None
    if not sized:
        return None
    record = record_of(path, cell)
    values = recorded_table(path, record, "extracted_ff", (int, float))
    lengths = recorded_table(path, record, "built_lengths", int)
    return {"lengths": lengths, "values": {key: value * FEMTO for key, value in values.items()}}


def recorded(path, cell):
    """Each coupler's target from the committed sizing's record."""
    record = record_of(path, cell)
    return {key: value * FEMTO for key, value in recorded_table(path, record, "target_ff", (int, float)).items()}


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
    """I2's threshold and nl3's divider at a corner, from the benches on the extracted netlist."""
    folder = directory / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {models} mos_{corner.process}\n.temp {corner.temperature}\n")
    bench = Bench(extraction, header, folder, corner.vdd, corner.vddh)
    threshold = bench.thresholds()["I2"]
    steps, _ = bench.agreement()
    loads = {direction: divider_capacitance(extraction.capacitors, steps[direction]["device"])
             for direction in DIRECTIONS}
    return requirement(corner, threshold, loads)


def print_rows(rows):
    print(f"{'coupler':10} {'nets':10} {'extracted_ff':>12} {'target_ff':>10} {'deviation_pct':>13}")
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
        print(f"{need.corner.name}: threshold {need.threshold:.4f} V, dV needed {need.dv:.4f} V as nl3 steps to "
              f"{need.direction}, Cpar {need.cpar / FEMTO:.3f} fF, Cup needed {need.cup / FEMTO:.3f} fF, of which "
              f"{need.through / FEMTO:.3f} fF come through the ladder and {need.direct / FEMTO:.3f} fF from "
              f"{SIZED_BY_DV}")
    binding = worse(requirements)
    print(f"{SIZED_BY_DV} is sized for the {binding.corner.name} corner.")

    goals = targets(cell, binding.direct)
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
    goals = recorded(SIZING, CELL)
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
                                     description=f"Sizes the metal couplers of {CELL} from its extraction and "
                                                 f"writes {SIZING.name}, or with --check compares the built cell's "
                                                 f"couplers with their targets.")
    parser.add_argument("--check", action="store_true", help="extract the current build and compare, no sizing")
    parser.add_argument("--directory", type=Path, default=DIRECTORY, help=f"work folder, default {DIRECTORY}")
    options = parser.parse_args(argv)
    options.directory.mkdir(parents=True, exist_ok=True)
    try:
        return check(options.directory) if options.check else size(options.directory)
    except (CupError, SpiceError) as error:
        print(f"cup: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
