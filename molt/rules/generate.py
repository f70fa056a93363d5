"""Write molt/rules/sg13g2.toml from the kit: the DRC deck's rule values, the rules that the main and maximal decks report, the layer map and the row frame."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KITS = {"ihp-sg13g2"}
DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MAXIMAL_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
MAIN_DECK = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TABLE = Path(__file__).with_name("sg13g2.toml")

KLAYOUT = "klayout"
DRC_TIMEOUT = 300  # seconds for one deck on the probe layout

# switches of a full main-deck run, as run_drc.py sets them by default
MAIN_SWITCHES = {
    "tables": "main",
    "run_mode": "deep",
    "precheck_drc": "false",
    "no_feol": "false",
    "no_beol": "false",
    "no_offgrid": "false",
    "no_angle": "false",
    "no_pin": "false",
    "no_forbidden": "false",
    "no_recommended": "false",
}
MAXIMAL_SWITCHES = {"run_mode": "deep", "no_recommended": "false"}

# layers whose reach past the cell boundary the frame must know
FRAME_LAYERS = ["NWell.drawing", "Activ.drawing", "pSD.drawing", "Metal1.drawing", "GatPoly.drawing"]


class KitError(Exception):
    pass


def kit_root(kit, pdk_root):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': the rule table is made for {', '.join(sorted(KITS))} only")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit '{kit}' is not installed under {pdk_root}")
    return root


def source(root, relative):
    path = root / relative
    if not path.is_file():
        raise KitError(f"missing kit file {relative}")
    return path


def read_rules(path):
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path.name} is not a rule file with a drc_rules table: {error}") from None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path.name} holds no rules")
    for name, value in rules.items():
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
            raise KitError(f"{path.name}: rule name '{name}' cannot be a table key")
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise KitError(f"{path.name}: rule {name} has no value ({value!r})")
        if isinstance(value, float) and not math.isfinite(value):
            raise KitError(f"{path.name}: rule {name} is {value}")
    return rules


OUTPUT = re.compile(r'\.output\(\s*"([^"\\]*)"\s*,\s*"([^"\\]*)"\s*\)')
STATEMENT_START = re.compile(r"^[ \t]*->.*\bdo[ \t]*$")
STATEMENT_END = re.compile(r"^[ \t]*end\.\(\)")
DEFINITION = re.compile(r"^([A-Za-z_]\w*) = (.*)$", re.M)
LENGTH = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)\.um2?\b")
STATED = re.compile(r"=\s*(\d+(?:\.\d+)?)$")


@dataclass
class DeckRule:
    name: str
    text: str
    value: float | None
    used: list
    stated: list


def statements(path, text):
    """The deck's rule statements, each from its '-> do' line to its 'end.()' line, as (start, end) offsets."""
    found, start, offset = [], None, 0
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        if STATEMENT_START.match(line):
            if start is not None:
                raise KitError(f"{path.name}: line {number} opens a rule statement inside another")
            start = offset
        elif STATEMENT_END.match(line):
            if start is None:
                raise KitError(f"{path.name}: line {number} closes a rule statement that was not opened")
            found.append((start, offset + len(line)))
            start = None
        offset += len(line)
    if start is not None:
        raise KitError(f"{path.name} ends inside a rule statement")
    return found


def lengths_used(text, definitions, seen=None):
    """The lengths and areas typed in text and in the layers that it derives from."""
    seen = set() if seen is None else seen
    used = {float(number) for number in LENGTH.findall(text)}
    for word in set(re.findall(r"\b[A-Za-z_]\w*\b", text)) - seen:
        if word in definitions:
            seen.add(word)
            used |= lengths_used(definitions[word], definitions, seen)
    return used


def read_deck(path):
    """Every rule that the deck reports, in its order, with the value that its message states
    and the lengths that its check uses."""
    text = path.read_text()
    calls = list(OUTPUT.finditer(text))
    if text.count(".output(") != len(calls):
        parsed = {call.start() for call in calls}
        at = next(match.start() for match in re.finditer(r"\.output\(", text) if match.start() not in parsed)
        raise KitError(f"{path.name}: line {text.count(chr(10), 0, at) + 1} reports a rule in a form that cannot be read")
    if not calls:
        raise KitError(f"{path.name} reports no rules")
    definitions = dict(DEFINITION.findall(text))
    spans = statements(path, text)
    rules = {}
    for call in calls:
        name, message = call.groups()
        line = text.count("\n", 0, call.start()) + 1
        span = next(((start, end) for start, end in spans if start <= call.start() < end), None)
        if span is None:
            raise KitError(f"{path.name}: line {line} reports {name} outside a rule statement")
        if name in rules:
            raise KitError(f"{path.name}: line {line} reports {name} a second time")
        message = " ".join(message.split())
        stated = STATED.search(message)
        if stated is None and ("=" in message or re.match(r"(Min|Max)\.", message)):
            raise KitError(f"{path.name}: line {line}: the value of {name} cannot be read from '{message}'")
        value = float(stated.group(1)) if stated else None
        used = sorted(lengths_used(text[span[0]:span[1]], definitions))
        rules[name] = DeckRule(name, message, value, used, [] if value is None else [value])
    return rules


def same(value, stated):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isclose(value, stated, rel_tol=0, abs_tol=1e-9)


def agrees(rule, value):
    return any(same(value, stated) for stated in rule.stated)


def own_key(name, values):
    key = name.replace(".", "_")
    if key in values:
        return key
    folded = [other for other in values if other.lower() == key.lower()]
    return folded[0] if len(folded) == 1 else None


def generic_keys(name):
    """Keys of the kit's rule values that can stand for name: with its layer number as n or left out
    (M2.c as Mn_c, M2Fil.b as MFil_b), without a trailing layer qualifier (Seal.a_Metal1 as Seal_a),
    and the drawing grid for the offgrid check of a layer (metal1_drw_Offgrid as grid)."""
    if name.endswith("_Offgrid"):
        return ["grid"]
    prefix, _, rest = name.partition(".")
    prefixes = [prefix]
    if re.search(r"\d", prefix):
        prefixes += [re.sub(r"\d+", "n", prefix, count=1), re.sub(r"\d+", "", prefix, count=1)]
    rests = [rest]
    short = re.fullmatch(r"([^._]+)[._].+", rest)
    if short:
        rests.append(short.group(1))
    keys = [f"{start}_{end.replace('.', '_')}" for end in rests for start in prefixes]
    return [key for key in dict.fromkeys(keys) if key != name.replace(".", "_")]


def map_deck(deck, values):
    """One table entry for each rule that the deck reports: its own key or a generic key of the
    kit's rule values whose number its message states, else the value that the deck states, else its text."""
    entries = {}
    for name, rule in deck.items():
        own = own_key(name, values)
        if own is not None and (rule.value is None or agrees(rule, values[own])):
            entries[name] = {"rule": own}
            continue
        if rule.value is None:
            entries[name] = {"text": rule.text}
            continue
        generic = None if own is not None else next((key for key in generic_keys(name) if key in values and agrees(rule, values[key])), None)
        if generic is not None:
            entries[name] = {"generic": generic}
            continue
        entry = {"value": rule.value}
        if own is not None:
            entry["differs"] = own
        if not any(same(used, rule.value) for used in rule.used):
            entry["check"] = rule.used
        entries[name] = entry
    return entries


INCLUDE = re.compile(r"^#[ \t]*%include[ \t]+(\S+)[ \t]*$", re.M)
OUTPUT_NAME = re.compile(r"""\.output\(\s*(?:'([^'\\]*)'|"([^"\\]*)")""")
INTERPOLATION = re.compile(r"#\{[^}]*\}")
QUANTITY = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)(?![\d.])\s*(nm|\.?um|[µμ]m²?|degrees?)?(?![\w²])")


@dataclass
class OutputCall:
    where: str
    line: int
    name: str
    pattern: re.Pattern
    fixed: int


def deck_files(root, path, seen=None):
    """The deck and the files that it includes, each once."""
    seen = [] if seen is None else seen
    seen.append(path)
    for match in INCLUDE.finditer(path.read_text()):
        included = path.parent / match.group(1)
        if not included.is_file():
            raise KitError(f"missing kit file {included.relative_to(root).as_posix()}, which {path.name} includes")
        if included not in seen:
            deck_files(root, included, seen)
    return seen


def output_calls(root, path):
    """Every output call of the deck and its included files, with the rule name that it writes as a
    pattern in which each interpolation stands for any text."""
    calls = []
    for file in deck_files(root, path):
        where = file.relative_to(root).as_posix()
        text = file.read_text()
        for match in re.finditer(r"\.output\(", text):
            start = text.rfind("\n", 0, match.start()) + 1
            if text[start:match.start()].lstrip().startswith("#"):
                continue
            line = text.count("\n", 0, match.start()) + 1
            name = OUTPUT_NAME.match(text, match.start())
            if name is None:
                raise KitError(f"{where}: line {line} reports a rule in a form that cannot be read")
            parts = [name.group(1)] if name.group(1) is not None else INTERPOLATION.split(name.group(2))
            pattern = re.compile(".+".join(re.escape(part) for part in parts))
            calls.append(OutputCall(where, line, "".join(name.groups(default="")), pattern, sum(map(len, parts))))
    if not calls:
        raise KitError(f"{path.name} and its included files report no rules")
    return calls


def check_reported(deck, calls, reported):
    """Hold the run's report to the deck's text: each name that it lists comes from an output call,
    and each output call wrote at least one name. A name that several calls can write counts for the
    calls with the most literal text, so that the name of a literal call (M1.a) does not stand in for
    a loop's call (M#{met_no}.a) that never ran."""
    reached = set()
    for name in reported:
        writers = [index for index, call in enumerate(calls) if call.pattern.fullmatch(name)]
        if not writers:
            raise KitError(f"the run of {deck} reported {name}, which none of its output calls writes")
        most = max(calls[index].fixed for index in writers)
        reached |= {index for index in writers if calls[index].fixed == most}
    for index, call in enumerate(calls):
        if index not in reached:
            raise KitError(f"{call.where}: line {call.line} reports {call.name}, which the run of {deck} on the probe layout did not reach")


def write_probe(path, layers, rules):
    """A layout on which every output call of the decks runs. The main deck reports Seal.l only for a
    layout with an EdgeSeal boundary, and MIM.gR only where MIM covers more than Mim_gR."""
    import klayout.db as db

    for name in ("EdgeSeal.boundary", "MIM.drawing"):
        if name not in layers:
            raise KitError(f"the layer map has no {name}, which the probe layout needs")
    area = rules.get("Mim_gR")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or area <= 0:
        raise KitError(f"the rule values have no positive number Mim_gR ({area!r}), which sizes the probe layout's MIM plate")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    side = math.ceil(math.sqrt(area)) + 1
    cell.shapes(layout.layer(*layers["MIM.drawing"])).insert(db.DBox(0, 0, side, side))
    cell.shapes(layout.layer(*layers["EdgeSeal.boundary"])).insert(db.DBox(-2, -2, -1, -1))
    layout.write(str(path))


def read_report(path, deck):
    """The categories of a KLayout report database, as (name, description) in its order."""
    if not path.is_file():
        raise KitError(f"the run of {deck} wrote no report")
    try:
        top = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"the report of {deck} cannot be read: {error}") from None
    section = top.find("categories")
    if top.tag != "report-database" or section is None:
        raise KitError(f"the report of {deck} has no categories section")
    categories = []
    for category in section:
        name = (category.findtext("name") or "").strip()
        if category.tag != "category" or not name:
            raise KitError(f"the report of {deck} holds a category without a name")
        nested = category.find("categories")
        if nested is not None and len(nested):
            raise KitError(f"the report of {deck} nests categories under {name}")
        if any(name == other for other, _ in categories):
            raise KitError(f"the report of {deck} lists {name} twice")
        categories.append((name, category.findtext("description") or ""))
    if not categories:
        raise KitError(f"the report of {deck} lists no rules")
    return categories


def run_decks(runs, layout, folder, timeout=None):
    """Run each deck on the layout with its switches, all at once, and read their reports."""
    program = shutil.which(KLAYOUT)
    if program is None:
        raise KitError(f"{KLAYOUT} is not installed, and the rule names of the decks are read from its DRC run")
    timeout = DRC_TIMEOUT if timeout is None else timeout
    started = []
    try:
        for deck, switches in runs:
            report, log = folder / f"{deck.stem}.lyrdb", folder / f"{deck.stem}.log"
            command = [program, "-b", "-r", str(deck), "-rd", f"input={layout}", "-rd", f"report={report}", "-rd", f"log={log}"]
            for name, value in switches.items():
                command += ["-rd", f"{name}={value}"]
            process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            started.append((deck, report, process))
        reports = {}
        for deck, report, process in started:
            try:
                output, _ = process.communicate(timeout=timeout)
            except subprocess.TimeoutExpired:
                raise KitError(f"the run of {deck.name} did not finish in {timeout} s") from None
            if process.returncode != 0:
                last = [line for line in output.splitlines() if line.strip()][-3:]
                raise KitError(f"the run of {deck.name} failed with exit status {process.returncode}: {' / '.join(last)}")
            reports[deck] = read_report(report, deck.name)
        return reports
    finally:
        for _, _, process in started:
            if process.poll() is None:
                process.kill()
                process.wait()


def read_main_rule(deck, name, description):
    """A rule of the main deck from its report. The main deck prints into each description the
    numbers that its check reads, so every number in the wording after the rule's name counts as stated,
    and the one that ends it is the rule's value."""
    description = " ".join(description.split())
    named = list(re.finditer(re.escape(name), description, re.I))
    if not named:
        raise KitError(f"the report of {deck} describes {name} without naming it: '{description}'")
    wording = re.sub(r"^[\s:]*(\d+(\.\d+)*\.\s+)?", "", description[named[-1].end():])
    stated, value = [], None
    for match in QUANTITY.finditer(wording):
        number, unit = float(match.group(1)), match.group(2) or ""
        if unit.startswith("degree"):
            continue
        number = number / 1000 if unit == "nm" else number
        stated.append(number)
        if wording[match.end():].strip(" .)") == "":
            value = number
    if value is None and ("=" in wording or re.search(r"\b(Min|Max)\.", wording)):
        raise KitError(f"the report of {deck}: the value of {name} cannot be read from '{description}'")
    return DeckRule(name, wording, value, list(stated), stated)


def probe_decks(root, layers, rules, timeout=None):
    """The reports of the main and maximal decks, run by KLayout on a probe layout, by deck."""
    main, maximal = source(root, MAIN_DECK), source(root, MAXIMAL_DECK)
    kit_rules = source(root, DECK_JSON)

    # point both rule files at the kit's so that the descriptions print the numbers of the [rules] table
    switches = dict(MAIN_SWITCHES, drc_json=kit_rules, drc_json_default=kit_rules)

    with tempfile.TemporaryDirectory(prefix="molt-rules-") as folder:
        folder = Path(folder)
        write_probe(folder / "probe.gds", layers, rules)
        reports = run_decks([(main, switches), (maximal, MAXIMAL_SWITCHES)], folder / "probe.gds", folder, timeout)
    return {"main": reports[main], "maximal": reports[maximal]}


def reported_rules(reports, calls, maximal):
    """The main deck's rules from its report, once both reports agree with the decks' text."""
    main_names = [name for name, _ in reports["main"]]
    check_reported(Path(MAIN_DECK).name, calls, main_names)
    maximal_names = [name for name, _ in reports["maximal"]]
    if maximal_names != list(maximal):
        missing = [name for name in maximal if name not in maximal_names]
        extra = [name for name in maximal_names if name not in maximal]
        raise KitError(f"the run of {Path(MAXIMAL_DECK).name} reported other rules than its text: missing {missing}, extra {extra}, or in another order")
    both = sorted(set(main_names) & set(maximal_names))
    if both:
        raise KitError(f"the main and maximal decks both report {', '.join(both)}")
    return {name: read_main_rule(Path(MAIN_DECK).name, name, description) for name, description in reports["main"]}


def read_layers(path):
    text = path.read_text()
    entries = re.findall(r"<properties>(.*?)</properties>", text, re.S)
    layers = {}
    for entry in entries:
        name = re.search(r"<name>([^<]*)</name>", entry)
        where = re.search(r"<source>\s*(\d+)/(\d+)(?:@\d+)?\s*</source>", entry)
        if not name or not where:
            continue
        label = name.group(1).strip()
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*\.[A-Za-z][A-Za-z0-9_]*", label):
            continue
        layers[label] = (int(where.group(1)), int(where.group(2)))
    for needed in ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "NWell.drawing", "prBoundary.boundary"]:
        if needed not in layers:
            raise KitError(f"{path.name} has no layer {needed}")
    return layers


def read_lef(path):
    text = path.read_text()
    site = re.search(r"SITE\s+CoreSite\s+(.*?)END\s+CoreSite", text, re.S)
    if not site:
        raise KitError(f"{path.name} has no SITE CoreSite")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", site.group(1))
    if not size:
        raise KitError(f"{path.name}: CoreSite has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    rails = set()
    for pin in re.finditer(r"PIN\s+(VDD|VSS)\s+(.*?)END\s+\1", text, re.S):
        for rect in re.finditer(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", pin.group(2)):
            x1, y1, x2, y2 = map(float, rect.groups())
            if x1 == 0 and y2 - y1 > 0 and (abs(y1 + y2) < 1e-6 or abs((y1 + y2) / 2 - height) < 1e-6):
                rails.add(round(y2 - y1, 4))
    if len(rails) != 1:
        raise KitError(f"{path.name}: the cells' rails do not share one width ({sorted(rails)})")
    return {"site_width": width, "site_height": height, "rail_width": rails.pop()}


def read_reach(path, layers):
    """How the kit's cells meet their boundary: the farthest reach of each layer past it, the NWell's
    bottom edge, and the pMOS implant band that every cell runs across its side edges."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"{path.name} cannot be read: {error}") from None
    boundary = layout.find_layer(*layers["prBoundary.boundary"])
    if boundary is None:
        raise KitError(f"{path.name} has no cell boundaries")
    index = {name: layout.find_layer(*layers[name]) for name in FRAME_LAYERS}
    reach, wells, bands, counted = {}, [], [], 0
    for cell in layout.each_cell():
        if not cell.name.startswith("sg13g2_"):
            continue
        edge = cell.bbox_per_layer(boundary)
        if edge.empty():
            continue
        counted += 1
        for name in FRAME_LAYERS:
            if index[name] is None:
                continue
            box = cell.bbox_per_layer(index[name])
            if box.empty():
                continue
            sides = [edge.left - box.left, box.right - edge.right, edge.bottom - box.bottom, box.top - edge.top]
            old = reach.get(name, [0, 0, 0, 0])
            reach[name] = [max(a, b) for a, b in zip(old, sides)]
            if name == "NWell.drawing":
                wells.append((box.bottom - edge.bottom, min(edge.left - box.left, box.right - edge.right)))
        implant = db.Region(cell.begin_shapes_rec(index["pSD.drawing"])).merged() if index["pSD.drawing"] is not None else db.Region()
        for piece in implant.each():
            box = piece.bbox()
            if box.bottom > edge.bottom + edge.height() // 4:
                bands.append((box.bottom - edge.bottom, box.top - edge.bottom, min(edge.left - box.left, box.right - edge.right)))
    if not counted or not wells or not bands:
        raise KitError(f"{path.name} holds no standard cell with a boundary, an NWell and a pMOS implant band")
    dbu = layout.dbu

    def um(value):
        return round(value * dbu, 4)

    return {
        "cells": counted,
        "reach": {name: [um(value) for value in sides] for name, sides in reach.items()},
        "nwell_bottom": um(min(bottom for bottom, _ in wells)),
        "nwell_bottom_highest": um(max(bottom for bottom, _ in wells)),
        "nwell_reach_least": um(min(side for _, side in wells)),
        "implant_band": [um(max(bottom for bottom, _, _ in bands)), um(min(top for _, top, _ in bands))],
        "implant_reach_least": um(min(side for _, _, side in bands)),
    }


def value_text(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def entry_text(entry):
    parts = []
    for field, value in entry.items():
        if isinstance(value, list):
            parts.append(f"{field} = [{', '.join(value_text(item) for item in value)}]")
        else:
            parts.append(f"{field} = {value_text(value)}")
    return "{" + ", ".join(parts) + "}"


def render(kit, rules, decks, layers, lef, reach):
    lines = [
        f"# Generated by molt/rules/generate.py from the {kit} kit; do not edit.",
        f"# rules: {DECK_JSON}",
        f"# main deck rules: {MAIN_DECK} and its included files, as KLayout reports them for a probe layout",
        f"# maximal deck rules: {MAXIMAL_DECK}",
        f"# layers: {LAYER_PROPERTIES}",
        f"# frame: {STDCELL_LEF} and {STDCELL_GDS}",
        "",
        f'kit = "{kit}"',
        "",
        "[rules]",
    ]
    lines += [f"{name} = {value_text(value)}" for name, value in rules.items()]
    lines += [
        "",
        "# the rules that the main and the maximal deck report, by the names in their reports. rule and generic",
        "# name the entry of [rules] that holds the rule's number, value is a number that only the deck states,",
        "# and text is the wording of a rule that has no number. differs names an entry of [rules] whose number",
        "# the deck does not check, and check lists the numbers that the deck's check uses in place of value.",
    ]
    for deck, entries in decks.items():
        lines += ["", f"[deck.{deck}]"]
        lines += [f"{json.dumps(name)} = {entry_text(entry)}" for name, entry in entries.items()]
    lines += ["", "[layers]"]
    lines += [f'"{name}" = [{number}, {kind}]' for name, (number, kind) in sorted(layers.items())]
    lines += [
        "",
        "[frame]",
        f"site_width = {value_text(lef['site_width'])}",
        f"site_height = {value_text(lef['site_height'])}",
        f"rail_width = {value_text(lef['rail_width'])}",
        f"kit_cells = {reach['cells']}",
        f"nwell_bottom = {value_text(reach['nwell_bottom'])}",
        f"nwell_bottom_highest = {value_text(reach['nwell_bottom_highest'])}",
        f"nwell_reach_least = {value_text(reach['nwell_reach_least'])}",
        f"implant_band = [{value_text(reach['implant_band'][0])}, {value_text(reach['implant_band'][1])}]",
        f"implant_reach_least = {value_text(reach['implant_reach_least'])}",
        "",
        "# farthest reach past the kit cells' boundary: left, right, bottom, top",
        "[frame.reach]",
    ]
    lines += [f'"{name}" = [{", ".join(value_text(v) for v in sides)}]' for name, sides in sorted(reach["reach"].items())]
    return "\n".join(lines) + "\n"


def build(kit="ihp-sg13g2", pdk_root=None):
    root = kit_root(kit, pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT"))
    rules = read_rules(source(root, DECK_JSON))
    maximal = read_deck(source(root, MAXIMAL_DECK))
    calls = output_calls(root, source(root, MAIN_DECK))
    layers = read_layers(source(root, LAYER_PROPERTIES))
    lef = read_lef(source(root, STDCELL_LEF))
    reach = read_reach(source(root, STDCELL_GDS), layers)
    main_rules = reported_rules(probe_decks(root, layers, rules), calls, maximal)
    decks = {"main": map_deck(main_rules, rules), "maximal": map_deck(maximal, rules)}
    return render(kit, rules, decks, layers, lef, reach)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--output", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    try:
        text = build(args.kit, args.pdk_root)
    except KitError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
