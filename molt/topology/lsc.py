"""Plain cascoded up-shifter of the reference paper's Fig. 2, from VDD to VDDH = 2 x VDD, thin-oxide devices only.

A drives the left foot ML1 and, through I1, the right foot MR1. Each ladder has an nMOS cascode (ML2, MR2) and a
pMOS cascode (ML3, MR3) with their gates on VDD, under the cross-coupled pair ML4 and MR4. Y is the right ladder's
top node, with no inverter after it. The headroom devices are the foot precharges MLP and MRP and the clamps MLK
and MRK, which sit in the wells of the pMOS cascodes. Cup1 (A onto Y) and Cup2 (in_b onto nl3) are metal couplers
and appear in the extracted netlist only.
"""

from . import Cell, Port, devices_of

DRIVES = {
    1: {
        "MN_I1": (600, 130, 1),
        "MP_I1": (960, 130, 1),
        "ML1": (400, 130, 1),
        "MLP": (500, 130, 1),
        "ML2": (1000, 130, 1),
        "ML3": (800, 130, 1),
        "MLK": (300, 130, 1),
        "ML4": (150, 130, 1),
        "MR1": (400, 130, 1),
        "MRP": (500, 130, 1),
        "MR2": (1000, 130, 1),
        "MR3": (800, 130, 1),
        "MRK": (300, 130, 1),
        "MR4": (300, 130, 1),
        # metal couplers in fF, by their schematic names in lower case
        "couplers": {"cup1": 1.0, "cup2": 2.0},
    },
}

# nets of each coupler: the driving node, then the node it kicks
COUPLERS = {
    "cup1": ("A", "Y"),
    "cup2": ("in_b", "nl3"),
}

NETLIST = [
    ("MN_I1", "nmos", "in_b", "A", "VSS", "VSS"),
    ("MP_I1", "pmos", "in_b", "A", "VDD", "VDD"),
    ("ML1", "nmos", "nl1", "A", "VSS", "VSS"),
    ("MLP", "pmos", "nl1", "A", "VDD", "VDD"),
    ("ML2", "nmos", "nl2", "VDD", "nl1", "VSS"),
    ("ML3", "pmos", "nl2", "VDD", "nl3", "nl3"),
    ("MLK", "pmos", "VDD", "nl2", "nl3", "nl3"),
    ("ML4", "pmos", "nl3", "Y", "VDDH", "VDDH"),
    ("MR1", "nmos", "nr1", "in_b", "VSS", "VSS"),
    ("MRP", "pmos", "nr1", "in_b", "VDD", "VDD"),
    ("MR2", "nmos", "nr2", "VDD", "nr1", "VSS"),
    ("MR3", "pmos", "nr2", "VDD", "Y", "Y"),
    ("MRK", "pmos", "VDD", "nr2", "Y", "Y"),
    ("MR4", "pmos", "Y", "nl3", "VDDH", "VDDH"),
]


def cell(drive):
    devices = devices_of(NETLIST, DRIVES[drive])
    ports = [Port("A", "INPUT"), Port("Y", "OUTPUT"), Port("VDD", "INOUT", "POWER"), Port("VDDH", "INOUT", "POWER"),
             Port("VSS", "INOUT", "GROUND")]
    return Cell(f"MOLT_LSC_X{drive}", "lsc", drive, "A", ports, devices, supplies=("VDDH",),
                levels={"A": ("VSS", "VDD"), "Y": ("VDD", "VDDH")})


def draw(cell, rules):
    from ..layout.plain import draw_plain
    return draw_plain(cell, rules, COUPLERS, DRIVES[cell.drive]["couplers"])
