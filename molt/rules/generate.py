"""Write molt/rules/sg13g2.toml from the kit: the DRC deck's rule values, the layer map and the row frame."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

KITS = {"ihp-sg13g2"}
DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TABLE = Path(__file__).with_name("sg13g2.toml")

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


def render(kit, rules, layers, lef, reach):
    lines = [
        f"# Generated by molt/rules/generate.py from the {kit} kit; do not edit.",
        f"# rules: {DECK_JSON}",
        f"# layers: {LAYER_PROPERTIES}",
        f"# frame: {STDCELL_LEF} and {STDCELL_GDS}",
        "",
        f'kit = "{kit}"',
        "",
        "[rules]",
    ]
    lines += [f"{name} = {value_text(value)}" for name, value in rules.items()]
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
    layers = read_layers(source(root, LAYER_PROPERTIES))
    lef = read_lef(source(root, STDCELL_LEF))
    reach = read_reach(source(root, STDCELL_GDS), layers)
    return render(kit, rules, layers, lef, reach)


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
