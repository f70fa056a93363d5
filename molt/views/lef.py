"""LEF abstracts written from a drawn cell: pins are the metal joined to each label, the rest is obstruction."""

from ..layout.canvas import Groups, touching

METALS = ["Metal1", "Metal2", "Metal3"]
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
OBS_LAYERS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
MACRO_CLASSES = ["CORE"] + [f"CORE {kind}" for kind in ("FEEDTHRU", "TIEHIGH", "TIELOW", "SPACER", "ANTENNACELL", "WELLTAP")]


def microns(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def metal_nets(canvas):
    """{(layer, index): net} for every metal box joined to a pin, through touching metal and vias."""
    boxes = [(layer, index, box) for layer in METALS for index, box in enumerate(canvas.boxes(layer))]
    groups = Groups(len(boxes))
    find, join = groups.find, groups.join

    by_layer = {layer: [(i, box) for i, (name, _, box) in enumerate(boxes) if name == layer] for layer in METALS}
    for layer in METALS:
        shapes = by_layer[layer]
        for a in range(len(shapes)):
            for b in range(a + 1, len(shapes)):
                if touching(shapes[a][1], shapes[b][1]):
                    join(shapes[a][0], shapes[b][0])
    for cut, (below, above) in CUTS.items():
        for box in canvas.boxes(cut):
            lower = [i for i, shape in by_layer[below] if touching(shape, box)]
            upper = [i for i, shape in by_layer[above] if touching(shape, box)]
            for i in lower + upper:
                join(i, (lower + upper)[0])

    nets = {}
    for pin in canvas.pins:
        for i, (layer, _, box) in enumerate(boxes):
            if layer == pin.layer and touching(box, pin.box) and box.x1 <= pin.box.cx <= box.x2 and box.y1 <= pin.box.cy <= box.y2:
                root = find(i)
                if nets.get(root, pin.net) != pin.net:
                    raise ValueError(f"{canvas.name}: pins {nets[root]} and {pin.net} share metal")
                nets[root] = pin.net
    return {(layer, index): nets.get(find(i)) for i, (layer, index, _) in enumerate(boxes)}


def unique(boxes):
    """Boxes in their order, each drawn shape once."""
    seen, kept = set(), []
    for box in boxes:
        key = (box.x1, box.y1, box.x2, box.y2)
        if key not in seen:
            seen.add(key)
            kept.append(box)
    return kept


def lef(cell, canvas, site):
    if cell.macro_class not in MACRO_CLASSES:
        raise ValueError(f"{cell.name}: no LEF macro class '{cell.macro_class}' for a core cell")
    owner = metal_nets(canvas)
    outline = canvas.boundary
    lines = [
        f"MACRO {cell.name}",
        f"  CLASS {cell.macro_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {microns(outline.width)} BY {microns(outline.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for port in cell.ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;"]
        if port.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        found = False
        for layer in METALS:
            shapes = unique([box for index, box in enumerate(canvas.boxes(layer)) if owner[(layer, index)] == port.name])
            if shapes:
                found = True
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {microns(b.x1)} {microns(b.y1)} {microns(b.x2)} {microns(b.y2)} ;" for b in shapes]
        if not found:
            raise ValueError(f"{cell.name}: port {port.name} has no metal")
        lines += ["    END", f"  END {port.name}"]
    # Every cut is an obstruction, pins' own included, because a router that
    # cannot see a cell's Via1 drops its own onto it or beside it.
    lines.append("  OBS")
    for layer in OBS_LAYERS:
        if layer in CUTS:
            shapes = unique(canvas.boxes(layer))
        else:
            shapes = unique([box for index, box in enumerate(canvas.boxes(layer)) if owner[(layer, index)] is None])
        if shapes:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {microns(b.x1)} {microns(b.y1)} {microns(b.x2)} {microns(b.y2)} ;" for b in shapes]
    lines += ["  END", f"END {cell.name}", ""]
    return "\n".join(lines)


def header(origin):
    return f"# {origin}\nVERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"


def site_lef(frame, name):
    return header(f"{name}: written by molt/views/lef.py from the frame of the rule table") + "\n".join([
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {microns(frame.site_width)} BY {microns(frame.height)} ;",
        f"END {name}",
        "",
        "END LIBRARY",
        "",
    ])


def cell_lef(cell, canvas, site):
    origin = f"{cell.name}: written by molt/views/lef.py from the {cell.topology} topology"
    return header(origin) + lef(cell, canvas, site) + "END LIBRARY\n"
