"""Improved cascoded up-shifter from VDD to VDDH = 2 x VDD, thin-oxide devices only, Y = A.

The input chain I1, D1, D2 and D3 drives the feet of two ladders, whose nMOS cascodes ML2 and MR2 and
pMOS cascodes ML3 and MR3 take their gates from VDD. A pMOS clamp in each cascode well (MLK, MRK) holds
the top node at VDD while the ladder's middle node is low, and a pMOS (MLP, MRP) precharges each foot.
I2 drives nr3 from nl3 and turns ML4 on with nl3's first rise, and I3 drives Y from nl3. The nMOS of I2
and I3 sit in an isolated PWell at VDD. Metal couplers from D2's and D1's outputs onto the ladder nodes
appear in the extracted netlist only.
"""

import tomllib
from pathlib import Path

from ..layout.canvas import NM_PER_UM
from . import Cell, Port, devices_of

DRIVES = {
    1: {
        "MN_I1": (1080, 130, 2),
        "MP_I1": (1730, 130, 2),
        "MN_D1": (2000, 130, 4),
        "MP_D1": (3200, 130, 4),
        "MN_D2": (1850, 130, 2),
        "MP_D2": (2960, 130, 2),
        "MN_D3": (810, 130, 1),
        "MP_D3": (1280, 130, 1),
        "ML0": (810, 130, 1),
        "ML1": (810, 130, 1),
        "MLP": (1480, 130, 1),
        "ML2": (600, 130, 1),
        "ML3": (300, 130, 1),
        "MLK": (240, 130, 1),
        "MR0": (810, 130, 1),
        "MR1": (810, 130, 1),
        "MRP": (1480, 130, 1),
        "MR2": (600, 130, 1),
        "MR3": (300, 130, 1),
        "MRK": (400, 130, 1),
        "ML4": (330, 130, 1),
        "MN_I2": (150, 130, 1),
        "MP_I2": (590, 130, 1),
        "MN_I3": (990, 130, 1),
        "MP_I3": (1970, 130, 1),
        # metal couplers in fF, by their schematic names in lower case
        "couplers": {"cl1": 1.5, "cl2": 29.5, "cl3": 40.0, "cr1": 2.7, "cr2": 16.2, "cr3": 29.6},
    },
}

# nets of each coupler: the driving node of the input chain, then the ladder node it kicks
COUPLERS = {
    "cl1": ("d2", "nl1"),
    "cl2": ("d2", "nl2"),
    "cl3": ("d2", "nl3"),
    "cr1": ("d1", "nr1"),
    "cr2": ("d1", "nr2"),
    "cr3": ("d1", "nr3"),
}

NETLIST = [
    ("MN_I1", "nmos", "in_b", "A", "VSS", "VSS"),
    ("MP_I1", "pmos", "in_b", "A", "VDD", "VDD"),
    ("MN_D1", "nmos", "d1", "in_b", "VSS", "VSS"),
    ("MP_D1", "pmos", "d1", "in_b", "VDD", "VDD"),
    ("MN_D2", "nmos", "d2", "d1", "VSS", "VSS"),
    ("MP_D2", "pmos", "d2", "d1", "VDD", "VDD"),
    ("MN_D3", "nmos", "d3", "d2", "VSS", "VSS"),
    ("MP_D3", "pmos", "d3", "d2", "VDD", "VDD"),
    ("ML0", "nmos", "nl0", "d1", "VSS", "VSS"),
    ("ML1", "nmos", "nl1", "d3", "nl0", "VSS"),
    ("MLP", "pmos", "nl1", "d1", "VDD", "VDD"),
    ("ML2", "nmos", "nl2", "VDD", "nl1", "VSS"),
    ("ML3", "pmos", "nl2", "VDD", "nl3", "nl3"),
    ("MLK", "pmos", "VDD", "nl2", "nl3", "nl3"),
    ("MR0", "nmos", "nr0", "in_b", "VSS", "VSS"),
    ("MR1", "nmos", "nr1", "d2", "nr0", "VSS"),
    ("MRP", "pmos", "nr1", "in_b", "VDD", "VDD"),
    ("MR2", "nmos", "nr2", "VDD", "nr1", "VSS"),
    ("MR3", "pmos", "nr2", "VDD", "nr3", "nr3"),
    ("MRK", "pmos", "VDD", "nr2", "nr3", "nr3"),
    ("ML4", "pmos", "nl3", "nr3", "VDDH", "VDDH"),
    ("MN_I2", "nmos", "nr3", "nl3", "VDD", "VDD"),
    ("MP_I2", "pmos", "nr3", "nl3", "VDDH", "VDDH"),
    ("MN_I3", "nmos", "Y", "nl3", "VDD", "VDD"),
    ("MP_I3", "pmos", "Y", "nl3", "VDDH", "VDDH"),
]


def cell(drive):
    devices = devices_of(NETLIST, DRIVES[drive])
    ports = [Port("A", "INPUT"), Port("Y", "OUTPUT"), Port("VDD", "INOUT", "POWER"), Port("VDDH", "INOUT", "POWER"),
             Port("VSS", "INOUT", "GROUND")]
    return Cell(f"MOLT_LSCI_X{drive}", "lsci", drive, "A", ports, devices, supplies=("VDDH",),
                levels={"A": ("VSS", "VDD"), "Y": ("VDD", "VDDH")})


def draw(cell, rules):
    from ..layout.canvas import Box, Canvas
    from ..layout.frame import draw_frame, frame
    from ..layout.ladder import Lane, Sheet, cascode_wells, couplers, input_rows, island_nets, lane_rows, output_island
    from ..layout.mom import metal_nets

    n = rules.nm
    fr = frame(rules)
    canvas = Canvas(rules, cell.name)
    sheet = Sheet(canvas, rules, fr)
    part = {device.name: device for device in cell.devices}

    # devices and their wiring, left to right
    lower_rows, upper_rows = lane_rows(sheet, True), lane_rows(sheet, False)
    inputs = input_rows(sheet, part, n("Act.b"), (lower_rows, upper_rows), CROSSINGS)
    metal1 = (n("V1.a") + 2 * n("V1.c") - n("Mn.a")) // 2
    nodes = [(rows[NODE_ROW][0] - metal1, rows[NODE_ROW][1] + metal1) for rows in (lower_rows, upper_rows)]
    wells = cascode_wells(sheet, part, inputs.well_x2 + n("NW.b1"), inputs, nodes)
    island = output_island(sheet, part, max(well.x2 for well in wells.wells) + n("NW.b1"))
    y_pin = island_nets(sheet, wells, island)

    # couplers in the metal that is left, clear of the Metal2 column over Y's pin
    points = inputs.points
    named = {"d1": points["d1"], "d2": points["d2"], "nl1": points["nl1"], "nr1": points["nr1"], "nl2": points["nl2"],
             "nr2": points["nr2"], "nl3": wells.nl3, "nr3": wells.nr3}
    probes = {net: ("Metal1", box.cx, box.cy) for net, box in named.items()}
    drawn = metal_nets(canvas, probes)
    reach = n("Mn.a") // 2 + n("Mn.b")
    drawn["Metal2"].append((Box(y_pin.cx - reach, 0, y_pin.cx + reach, fr.height), None))
    lanes = []
    for lower, driver, bus, nets, rows, heads in ((True, "d2", points["d2"].cx, LOWER_ROWS, LOWER_COUPLERS, LOWER_HEADS),
                                                  (False, "d1", points["d1_upper"].cx, UPPER_ROWS, UPPER_COUPLERS, UPPER_HEADS)):
        lanes.append(Lane(lower, driver, bus, nets, {name: COUPLERS[name] + (indices,) for name, indices in rows.items()},
                          {name: COUPLERS[name] + (index,) for name, index in heads.items()}))
    lengths = {name: rules.snap_up(value) for name, value in coupler_lengths(cell, rules).items()}
    end = couplers(sheet, lanes, lengths, drawn, bare=BARE)

    width = max(island.buried.x2 + fr.buried_side, island.well.x2 + fr.high_well_side, end + n("Mn.b"))
    width_sites = -(-width // fr.site_width)
    draw_frame(canvas, fr, width_sites, vdd_ties=[inputs.ntap], supplies=("VDDH",))
    return canvas


# Coupler rows from the cell's edge toward the rail: D2's output kicks nl2 and nl3 below the rail, D1's
# kicks nr2 and nr3 above it. Each coupler lists the rows of its ladder node. cl1 and cr1 take the start of
# a node row that crosses the Metal1 of nl1 (MLP's drain) and of nr1 (MRP's drain).
LOWER_ROWS = ["nl2", "d2", "nl2", "d2", "nl3", "d2", "nl3", "d2"]
UPPER_ROWS = ["nr2", "d1", "nr2", "d1", "nr3", "d1", "nr3", "d1"]
LOWER_COUPLERS = {"cl2": [0, 2], "cl3": [4, 6]}
UPPER_COUPLERS = {"cr2": [0, 2], "cr3": [4, 6]}
LOWER_HEADS = {"cl1": 6}
UPPER_HEADS = {"cr1": 6}

# the coupler row whose Metal1 also joins each ladder's middle node to its well
NODE_ROW = 2

# Coupler rows of ladder nodes on which nets of the input chain cross the drivers' Metal2 on Metal3: d1 and
# d3 below the rail, in_b and d2 above. A node's row starts past the drivers' Metal2 and leaves them room.
CROSSINGS = {"d1": 2, "d3": 0, "in_b": 4, "d2": 2}

# Couplers named here are drawn without their node's fingers.
BARE = ()

SIZING = Path(__file__).with_name("lsci_sizing.toml")

# The first guess of a coupler's capacitance per area of its rows, from an extraction of the first drawing.
FIRST_GUESS_FF_PER_UM2 = 0.9


def coupler_lengths(cell, rules):
    """Each coupler's length along x in nm: from the committed sizing where it has the cell, else a first guess
    from the target, FIRST_GUESS_FF_PER_UM2 and the height of the coupler's node rows with their drivers."""
    if SIZING.is_file():
        with open(SIZING, "rb") as handle:
            sized = tomllib.load(handle).get(cell.name, {})
        if all(isinstance(sized.get(name), int) for name in COUPLERS):
            return {name: sized[name] for name in COUPLERS}
    targets = DRIVES[cell.drive]["couplers"]
    pitch = rules.nm("Mn.a") + rules.nm("Mn.b")
    rows = {**LOWER_COUPLERS, **UPPER_COUPLERS, **{name: [index] for name, index in {**LOWER_HEADS, **UPPER_HEADS}.items()}}
    return {name: round(targets[name] / FIRST_GUESS_FF_PER_UM2 * NM_PER_UM ** 2 / (2 * len(rows[name]) * pitch))
            for name in COUPLERS}
