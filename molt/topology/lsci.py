"""Improved cascoded up-shifter from VDD to VDDH = 2 x VDD, thin-oxide devices only, Y = A.

The ladders of the reference paper's Fig. 2 pull the two top nodes nl3 and nr3, which form a
latch in the VDD..VDDH domain: weak cross-coupled pMOS ML4 and MR4 to VDDH and weak nMOS MLC
and MRC to VDD. The inverter I2 of Fig. 4 drives Y from nl3, and Cup couples in_b to nl3. A
pMOS precharges the foot of each nMOS cascode to VDD while its ladder is off, and metal
capacitors across the cascodes share the fast part of every edge between them. Cup and
those capacitors are drawn in metal and appear in the extracted netlist only.
"""

import tomllib
from pathlib import Path

from ..layout.canvas import NM_PER_UM
from . import Cell, Device, Port

DRIVES = {
    1: {
        "input_n": (900, 130, 1),
        "input_p": (1000, 130, 1),
        "precharge": (1000, 130, 1),
        "input_ladder": (900, 130, 1),
        "cascode_n": (2000, 130, 1),
        "cascode_p": (2000, 130, 1),
        "keeper_p": (300, 1000, 1),
        "keeper_n": (150, 2000, 1),
        "output_n": (1000, 130, 2),
        "output_p": (2000, 130, 1),
        # metal capacitors in fF: a first guess from in_b to nl3, drawn only until the committed sizing has the
        # cell, then the targets across each nMOS cascode and across each pMOS cascode
        "capacitors": (30, 40, 20),
    },
}


# The wiring joins each device's source and drain columns as drawn, so every device keeps these finger counts.
DRAWN_FINGERS = {"MN_I2": 2}


def cell(drive):
    size = DRIVES[drive]

    def device(name, kind, drain, gate, source, bulk, key):
        width, length, fingers = size[key]
        return Device(name, kind, "lv", drain, gate, source, bulk, width, length, fingers)

    devices = [
        device("MN_I1", "nmos", "in_b", "A", "VSS", "VSS", "input_n"),
        device("MP_I1", "pmos", "in_b", "A", "VDD", "VDD", "input_p"),
    ]
    for side, drive_net in (("L", "A"), ("R", "in_b")):
        other = "R" if side == "L" else "L"
        n = side.lower()
        devices += [
            device(f"M{side}1", "nmos", f"n{n}1", drive_net, "VSS", "VSS", "input_ladder"),
            device(f"M{side}P", "pmos", f"n{n}1", drive_net, "VDD", "VDD", "precharge"),
            device(f"M{side}2", "nmos", f"n{n}2", "VDD", f"n{n}1", "VSS", "cascode_n"),
            device(f"M{side}3", "pmos", f"n{n}2", "VDD", f"n{n}3", "VDDH", "cascode_p"),
            device(f"M{side}4", "pmos", f"n{n}3", f"n{other.lower()}3", "VDDH", "VDDH", "keeper_p"),
            device(f"M{side}C", "nmos", f"n{n}3", f"n{other.lower()}3", "VDD", "VDD", "keeper_n"),
        ]
    devices += [
        device("MN_I2", "nmos", "Y", "nl3", "VDD", "VDD", "output_n"),
        device("MP_I2", "pmos", "Y", "nl3", "VDDH", "VDDH", "output_p"),
    ]
    ports = [Port("A", "INPUT"), Port("Y", "OUTPUT"), Port("VDD", "INOUT", "POWER"), Port("VDDH", "INOUT", "POWER"),
             Port("VSS", "INOUT", "GROUND")]
    return Cell(f"MOLT_LSCI_X{drive}", "lsci", drive, "A", ports, devices, supplies=("VDDH",))


def draw(cell, rules):
    from ..layout.canvas import Box, Canvas, LayoutError
    from ..layout.devices import mos, stack, tie, via, wire
    from ..layout.frame import draw_frame, frame
    from ..layout.mom import mom_chain

    n = rules.nm
    fr = frame(rules)
    canvas = Canvas(rules, cell.name)
    part = {device.name: device for device in cell.devices}
    for device in cell.devices:
        drawn = DRAWN_FINGERS.get(device.name, 1)
        if device.fingers != drawn:
            raise LayoutError(f"{cell.name}: the layout draws {device.name} with {drawn} finger(s), not the {device.fingers} of the drive table")
    cut = n("Cnt.a")
    rail_half = fr.rail_width // 2
    strip_drop = n("Cnt.c") - n("M1.c1")
    low_band = fr.middle - rail_half - n("M1.b")
    high_band = fr.middle + rail_half + n("M1.b")
    tie_reach = rules.reach_nm("Activ.drawing")[3]
    tie_implant = tie_reach + n("pSD.c1")
    m2 = n("Mn.a")
    via_reach = n("V1.a") // 2 + n("Vn.c1")

    def path(layer, points, width=m2):
        return wire(canvas, layer, points, width)

    def lengthen(strip, direction):
        """Extend a contact strip away from the rail until, with its via pad, it meets Metal1's least area."""
        need = -(-rules.nm2("M1.d") // strip.width)
        extra = rules.snap_up(max(0, need - strip.height))
        if direction == "up":
            return canvas.rect("Metal1", Box(strip.x1, strip.y1, strip.x2, strip.y2 + extra))
        return canvas.rect("Metal1", Box(strip.x1, strip.y1 - extra, strip.x2, strip.y2))

    def dims(device):
        return device.finger_width, device.length, device.fingers

    # thin-oxide columns at the left edge, inset so that a kit neighbour's NWell clears their nMOS
    x_in = max(rules.reach_nm("NWell.drawing")[:2]) + n("NW.d")
    mn_i1, mp_i1, ml1, mlp = part["MN_I1"], part["MP_I1"], part["ML1"], part["MLP"]
    mr1, mrp = part["MR1"], part["MRP"]
    if mn_i1.width != ml1.width or mn_i1.length != ml1.length:
        raise LayoutError(f"{cell.name}: MN_I1 and ML1 share a diffusion and must match")
    y_n = tie_implant + n("pSD.j")
    y_p = fr.implant_band[0] + n("pSD.i")
    if y_n + ml1.width + n("NW.d") > min(y_p - n("NW.c"), fr.row_well_bottom):
        raise LayoutError(f"{cell.name}: the input nMOS come closer than NW.d to the VDD NWell")
    if y_p + mp_i1.width + n("pSD.i") > fr.implant_band[1]:
        raise LayoutError(f"{cell.name}: I1's pMOS is wider than the kit's implant band")

    # A drives I1 and the left ladder's foot: MN_I1 and ML1 as the two gates of one diffusion, two pMOS sharing their sources
    low_n = mos(canvas, "MN_I1", "nmos", "lv", mn_i1.width, mn_i1.length, 2, x_in, y_n, gate_side=None)
    low_p = mos(canvas, "MP_I1", "pmos", "lv", mp_i1.width, mp_i1.length, 1, x_in, y_p, gate_side=None)
    pre_l = mos(canvas, "MLP", "pmos", "lv", mlp.width, mlp.length, 1, x_in + (low_n.columns[1] - low_n.columns[0]), y_p,
                gate_side=None, contacted=[1])
    for gate_n, gate_p in zip(low_n.gates, (low_p.gates[0], pre_l.gates[0])):
        canvas.rect("GatPoly", Box(gate_n.x1, gate_n.y2, gate_n.x2, gate_p.y1))
    band_y = (low_n.activ.y2 + y_p) // 2
    a_x = low_n.columns[1]
    a_cut = canvas.rect("Cont", Box(a_x - cut // 2, band_y - cut // 2, a_x + cut // 2, band_y + cut // 2))
    a_poly = a_cut.grown(n("Cnt.d"))
    canvas.rect("GatPoly", Box(low_n.gates[0].x1, a_poly.y1, low_n.gates[1].x2, a_poly.y2))
    a_pad = a_cut.grown(n("M1.c1"))
    stretch = rules.snap_up(-(-rules.nm2("M1.d") // a_pad.height)) - a_pad.width
    a_pad = canvas.pin("A", "Metal1", Box(a_pad.x1 - stretch // 2, a_pad.y1, a_pad.x2 + stretch - stretch // 2, a_pad.y2))
    in_b_bar = canvas.rect("Metal1", Box(low_n.sd[0].x1, low_n.sd[0].y1, low_n.sd[0].x2, low_p.sd[0].y2))
    nl1_bar = canvas.rect("Metal1", Box(low_n.sd[2].x1, low_n.sd[2].y1, low_n.sd[2].x2, pre_l.sd[1].y2))
    canvas.rect("Metal1", Box(low_n.sd[1].x1, -rail_half, low_n.sd[1].x2, low_n.sd[1].y2))
    canvas.rect("Metal1", Box(low_p.sd[1].x1, low_p.sd[1].y1, low_p.sd[1].x2, fr.middle))

    # in_b drives the right ladder's foot: its column above the VDD rail, mirrored
    mirror = fr.height
    y_rp = mirror - fr.implant_band[1] + n("pSD.i")
    y_rn = mirror - tie_implant - n("pSD.j") - mr1.width
    up_p = mos(canvas, "MRP", "pmos", "lv", mrp.width, mrp.length, 1, x_in, y_rp, gate_side=None)
    up_n = mos(canvas, "MR1", "nmos", "lv", mr1.width, mr1.length, 1, x_in, y_rn, gate_side=None)
    kit_top_well = mirror - rules.frame_nm("nwell_bottom")
    if y_rn < kit_top_well + n("NW.d") - x_in + n("NW.d") and y_rn < mirror - fr.row_well_bottom + n("NW.d"):
        raise LayoutError(f"{cell.name}: MR1 reaches the NWell of the row above")
    canvas.rect("GatPoly", Box(up_p.gates[0].x1, up_p.activ.y2, up_p.gates[0].x2, up_n.activ.y1))
    b_y = (up_p.activ.y2 + up_n.activ.y1) // 2
    b_x = up_p.columns[0]
    b_cut = canvas.rect("Cont", Box(b_x - cut // 2, b_y - cut // 2, b_x + cut // 2, b_y + cut // 2))
    b_poly = b_cut.grown(n("Cnt.d"))
    canvas.rect("GatPoly", Box(b_poly.x1, b_poly.y1, up_p.gates[0].x2, b_poly.y2))
    b_pad = b_cut.grown(n("M1.c1"))
    b_pad = canvas.rect("Metal1", Box(b_pad.x1, b_pad.y1, b_pad.x2, b_pad.y1 + rules.snap_up(-(-rules.nm2("M1.d") // b_pad.width))))
    nr1_bar = canvas.rect("Metal1", Box(up_p.sd[1].x1, up_p.sd[1].y1, up_p.sd[1].x2, up_n.sd[1].y2))
    canvas.rect("Metal1", Box(up_p.sd[0].x1, fr.middle, up_p.sd[0].x2, up_p.sd[0].y2))
    canvas.rect("Metal1", Box(up_n.sd[0].x1, up_n.sd[0].y1, up_n.sd[0].x2, fr.height + rail_half))

    # wells and implants of the thin-oxide columns, in the kit's edge profile above and below the rail
    low_well = fr.row_well(max(low_n.activ.x2, pre_l.activ.x2) + n("NW.c"), y_p - n("NW.c"), fr.middle + tie_reach + n("NW.e"))
    high_well = Box(low_well.x1, mirror - low_well.y2, up_p.activ.x2 + n("NW.c"), mirror - fr.row_well_bottom)
    canvas.rect("NWell", low_well)
    canvas.rect("NWell", high_well)
    canvas.rect("pSD", fr.row_implant(max(low_p.implant.x2, pre_l.implant.x2)))
    band = fr.row_implant(up_p.implant.x2)
    canvas.rect("pSD", Box(band.x1, mirror - band.y2, band.x2, mirror - band.y1))

    # in_b up to the right foot's gate
    via(canvas, 1, in_b_bar.cx, low_p.sd[0].y2 - n("V1.a") // 2 - n("V1.c1"), lower=True, upper=True)
    via(canvas, 1, b_pad.cx, b_pad.cy, lower=False, upper=True)
    path("Metal2", [(in_b_bar.cx, low_p.sd[0].y2 - n("V1.a") // 2 - n("V1.c1")), (in_b_bar.cx, b_pad.cy), (b_pad.cx, b_pad.cy)])

    # cascodes, their gates on the VDD rail
    ml2, mr2 = part["ML2"], part["MR2"]
    x_c = low_well.x2 + n("NW.d")
    top_n = low_band + strip_drop
    bottom_n = high_band - strip_drop
    casc_l = mos(canvas, "ML2", "nmos", "lv", *dims(ml2), x_c, top_n - ml2.finger_width, gate_side="top")
    casc_r = mos(canvas, "MR2", "nmos", "lv", *dims(mr2), x_c, bottom_n, gate_side="bottom", cuts=[])
    canvas.rect("Metal1", Box(nl1_bar.x1, casc_l.sd[0].y1, casc_l.sd[0].x2, casc_l.sd[0].y1 + n("M1.a")))
    canvas.rect("Metal1", Box(nr1_bar.x1, casc_r.sd[0].y2 - n("M1.a"), casc_r.sd[0].x2, casc_r.sd[0].y2))

    # VDDH island: cascode and keeper pMOS, the tie and MP_I2 below the rail, their mirror above
    ml3, ml4, mr3, mr4, mp_i2 = (part[name] for name in ("ML3", "ML4", "MR3", "MR4", "MP_I2"))
    x_island = max(low_well.x2 + fr.high_well_to_row_well, high_well.x2 + fr.high_well_to_row_well,
                   casc_l.activ.x2 + n("NW.d"), casc_r.activ.x2 + n("NW.d"))
    x_island = rules.snap_up(x_island)
    x_p = x_island + n("NW.c")
    act_space = n("Act.b")
    tap_space = max(act_space, n("pSD.c") + n("pSD.d1"))
    tap_width = cut + 2 * n("Cnt.c")
    casc_pl = mos(canvas, "ML3", "pmos", "lv", *dims(ml3), x_p, top_n - ml3.finger_width, gate_side="top")
    keep_l = mos(canvas, "ML4", "pmos", "lv", *dims(ml4), casc_pl.activ.x2 + act_space, top_n - ml4.finger_width, gate_side="bottom")
    via_pad = n("V1.a") + 2 * n("V1.c1")
    join_low_y = top_n - n("Cnt.c") - via_pad
    tap_low = Box(keep_l.activ.x2 + tap_space, casc_pl.activ.y1, keep_l.activ.x2 + tap_space + tap_width, join_low_y - n("M1.b"))
    cuts_low = tie(canvas, "n", tap_low)
    out_p = mos(canvas, "MP_I2", "pmos", "lv", *dims(mp_i2), tap_low.x2 + tap_space, top_n - mp_i2.finger_width, gate_side="bottom")
    casc_pr = mos(canvas, "MR3", "pmos", "lv", *dims(mr3), x_p, bottom_n, gate_side="bottom", cuts=[])
    shift = rules.snap_up(2 * m2 + 2 * n("Mn.b"))
    keep_r = mos(canvas, "MR4", "pmos", "lv", *dims(mr4), keep_l.activ.x1 + shift, bottom_n, gate_side="top")
    join_high_y = bottom_n + n("Cnt.c")
    tap_high = Box(keep_r.activ.x2 + tap_space, join_high_y + via_pad + n("M1.b"), keep_r.activ.x2 + tap_space + tap_width, casc_pr.activ.y2)
    cuts_high = tie(canvas, "n", tap_high)

    # isolated PWell at VDD inside the island: MN_I2 and MLC below the rail, MRC and the PWell tie above
    mn_i2, mlc, mrc = part["MN_I2"], part["MLC"], part["MRC"]
    buried_x = max(out_p.activ.x2, tap_high.x2) + n("NBL.f")
    ax = buried_x + n("nmosi.b")
    ay1 = fr.buried_edge + n("nmosi.b")
    ay2 = fr.height - fr.buried_edge - n("nmosi.b")
    out_n = mos(canvas, "MN_I2", "nmos", "lv", *dims(mn_i2), ax, top_n - mn_i2.finger_width, gate_side="bottom", cuts=[0])
    pad = cut + 2 * n("Cnt.c")
    clamp_l_x = out_n.activ.x2 + act_space
    clamp_r_y = bottom_n + pad // 2 - mrc.finger_width // 2

    # MRC's drain column must fall on MLC's gate, which takes the nr3 contact from above
    trial = mos(Canvas(rules, "trial"), "MRC", "nmos", "lv", *dims(mrc), ax, clamp_r_y, gate_side="top")
    trial_l = mos(Canvas(rules, "trial"), "MLC", "nmos", "lv", *dims(mlc), clamp_l_x,
                  top_n - pad // 2 - mlc.finger_width // 2, gate_side="bottom", cuts=[])
    gate_middle = rules.snap_down((trial_l.gates[0].x1 + trial_l.gates[0].x2) // 2)
    clamp_r_x = ax + max(0, gate_middle - trial.columns[1])
    clamp_r = mos(canvas, "MRC", "nmos", "lv", *dims(mrc), clamp_r_x, clamp_r_y, gate_side="top")
    clamp_l = mos(canvas, "MLC", "nmos", "lv", *dims(mlc), clamp_l_x,
                  top_n - pad // 2 - mlc.finger_width // 2, gate_side="bottom", cuts=[], cut_x=[clamp_r.columns[1]])
    if not clamp_l.gates[0].x1 <= clamp_r.columns[1] <= clamp_l.gates[0].x2:
        raise LayoutError(f"{cell.name}: MLC's gate does not reach under MRC's drain ({clamp_l.gates[0].x1}..{clamp_l.gates[0].x2} vs {clamp_r.columns[1]}, MN_I2 ends {out_n.activ.x2}, MRC {clamp_r.activ.x1}..{clamp_r.activ.x2})")
    tap_height = ay2 - bottom_n
    enclosure = n("pSD.c1")
    iso_width = max(tap_width, rules.snap_up(-(-rules.nm2("pSD.k") // (tap_height + 2 * enclosure))) - 2 * enclosure)
    iso_tap = Box(clamp_r.activ.x2 + tap_space, bottom_n, clamp_r.activ.x2 + tap_space + iso_width, ay2)
    tie(canvas, "p", iso_tap)
    iso = out_n.activ.union(clamp_l.activ).union(clamp_r.activ).union(iso_tap)
    for box in (out_n.activ, clamp_l.activ, clamp_r.activ, iso_tap):
        if box.y1 < ay1 or box.y2 > ay2:
            raise LayoutError(f"{cell.name}: the isolated PWell's devices leave the buried layer's enclosure")
    island_x2 = iso.x2 + n("nmosi.b")
    buried = canvas.rect("nBuLay", Box(x_island + n("NW_NBL"), fr.buried_edge, island_x2, fr.height - fr.buried_edge))
    hole = iso.grown(n("nmosi.c"))
    island = Box(x_island, fr.high_well_edge, buried.x2, fr.height - fr.high_well_edge)
    # the implants above and below the rail would be closer than pSD.b, so they are bridged into one
    lower = [casc_pl.implant, keep_l.implant, out_p.implant]
    upper = [casc_pr.implant, keep_r.implant]
    canvas.rect("pSD", Box(min(box.x1 for box in lower + upper), min(box.y2 for box in lower),
                           max(box.x2 for box in lower + upper), max(box.y1 for box in upper)))
    for box in (Box(island.x1, island.y1, hole.x1, island.y2), Box(hole.x2, island.y1, island.x2, island.y2),
                Box(hole.x1, island.y1, hole.x2, hole.y1), Box(hole.x1, hole.y2, hole.x2, island.y2)):
        canvas.rect("NWell", box)

    # capacitor chains beyond the island
    chain_x = iso.x2 + n("nmosi.b") + fr.bar_space
    chain_low = (rail_half + n("M1.e"), fr.middle - rail_half - n("M1.e"))
    chain_high = (fr.middle + rail_half + n("M1.e"), fr.height - rail_half - n("M1.e"))
    lengths = capacitor_lengths(cell, rules, chain_low[1] - chain_low[0])
    cup_half, across_n, across_p = (rules.snap_up(lengths[key]) for key in ("cup_half", "across_n", "across_p"))
    low_buses = mom_chain(canvas, chain_x, *chain_low, [cup_half, across_p, across_n])
    high_cup = mom_chain(canvas, chain_x, *chain_high, [cup_half])
    high_buses = mom_chain(canvas, high_cup[-1].x2 + fr.bar_space, *chain_high, [across_p, across_n])
    width = max(low_buses[-1].x2, high_buses[-1].x2) + fr.bar_space
    width = max(width, buried.x2 + fr.buried_side, island.x2 + fr.high_well_side)
    width_sites = -(-width // fr.site_width)
    width = fr.width(width_sites)

    draw_frame(canvas, fr, width_sites, vdd_ties=[(0, low_well.x2 - n("NW.e"))], supplies=("VDDH",))
    bar = fr.vddh_bar(width)

    # VSS, VDD and VDDH sources
    for strip in (out_n.sd[0], out_n.sd[2], clamp_l.sd[0]):
        canvas.rect("Metal1", Box(strip.x1, strip.y1, strip.x2, fr.middle))
    for strip in (clamp_r.sd[0],):
        canvas.rect("Metal1", Box(strip.x1, fr.middle, strip.x2, strip.y2))
    canvas.rect("Metal1", Box(iso_tap.x1 + n("Cnt.c") - n("M1.c1"), fr.middle, iso_tap.x2 - n("Cnt.c") + n("M1.c1"), iso_tap.y2 - n("Cnt.c") + n("M1.c1")))

    # VDDH: keeper and output sources joined on Metal1, each island tie bridged to them, one column up to the bar
    join_low = canvas.rect("Metal1", Box(keep_l.sd[1].x1, join_low_y, out_p.sd[0].x2, join_low_y + via_pad))
    join_high = canvas.rect("Metal1", Box(keep_r.sd[1].x1, join_high_y, tap_high.cx + cut // 2 + n("M1.c1"), join_high_y + via_pad))
    end = n("M1.c1")
    tie_low = Box(cuts_low[0].x1, cuts_low[0].y1 - end, cuts_low[-1].x2, cuts_low[-1].y2 + end)
    tie_high = Box(cuts_high[0].x1, cuts_high[0].y1 - end, cuts_high[-1].x2, cuts_high[-1].y2 + end)
    canvas.rect("Metal1", Box(tie_low.x1, tie_low.y2, tie_low.x2, join_low.y1))
    canvas.rect("Metal1", Box(tie_high.x1, join_high.y2, tie_high.x2, tie_high.y1))
    vddh_x = out_p.sd[0].cx
    if not join_high.x1 <= vddh_x <= join_high.x2:
        raise LayoutError(f"{cell.name}: the VDDH ties above and below the rail do not share a column")
    for y in (join_low.cy, join_high.cy):
        via(canvas, 1, vddh_x, y, lower=True, upper=True)
        path("Metal2", [(vddh_x, y), (vddh_x, bar.cy)])
    via(canvas, 2, vddh_x, bar.cy, lower=True, upper=False)

    # nl2 and nr2 between the cascodes
    canvas.rect("Metal1", Box(casc_l.sd[1].x1, casc_pl.sd[0].y1, casc_pl.sd[0].x2, casc_pl.sd[0].y1 + n("M1.a")))
    canvas.rect("Metal1", Box(casc_r.sd[1].x1, casc_pr.sd[0].y2 - n("M1.a"), casc_pr.sd[0].x2, casc_pr.sd[0].y2))

    # nl3 and nr3 at the keepers
    canvas.rect("Metal1", Box(casc_pl.sd[1].x1, keep_l.sd[0].y1, keep_l.sd[0].x2, keep_l.sd[0].y1 + n("M1.a")))
    canvas.rect("Metal1", Box(casc_pr.sd[1].x1, keep_r.sd[0].y2 - n("M1.a"), keep_r.sd[0].x2, keep_r.sd[0].y2))

    # Metal3 tracks to the capacitors, clear of both supplies' bands
    keep_low = fr.supply_keepout(width, "VDDIO").y1
    keep_high = fr.supply_keepout(width, "VDDIO").y2
    track = m2 + n("Mn.b")
    low_tracks = [rules.snap_down(keep_low - track // 2 - k * track) for k in range(4)]
    high_tracks = [rules.snap_up(keep_high + track // 2 + k * track) for k in range(5)]
    t_in_b, t_nl1, t_nl2, t_nl3 = low_tracks
    h_in_b, h_nl3, h_nr3, h_nr2, h_nr1 = high_tracks

    # nl3: Metal2 bus below the keepers, up to the upper gates
    bus_l = t_nl3
    source = casc_pl.sd[1]
    via(canvas, 1, source.cx, source.y1 + via_reach, lower=True, upper=True)
    path("Metal2", [(source.cx, source.y1 + via_reach), (source.cx, bus_l)])
    taps_l = [casc_pl.sd[1].cx, out_p.pads[0].cx, out_n.pads[0].cx, keep_r.pads[0].cx, clamp_r.pads[0].cx, clamp_l.sd[1].cx]
    path("Metal2", [(min(taps_l), bus_l), (max(taps_l), bus_l)])
    for target in (out_p.pads[0], out_n.pads[0], keep_r.pads[0], clamp_r.pads[0]):
        path("Metal2", [(target.cx, bus_l), (target.cx, target.cy)])
        via(canvas, 1, target.cx, target.cy, lower=False, upper=True)
    path("Metal2", [(clamp_l.sd[1].cx, bus_l), (clamp_l.sd[1].cx, clamp_l.sd[1].cy - via_reach)])
    drain = lengthen(clamp_l.sd[1], "down")
    via(canvas, 1, drain.cx, drain.y1 + via_reach, lower=True, upper=True)

    # nr3: Metal2 bus above the keepers, down to the lower gates
    bus_r = h_nr3
    via(canvas, 1, casc_pr.sd[1].cx, bus_r, lower=True, upper=True)
    taps_r = [casc_pr.sd[1].cx, keep_l.pads[0].cx, clamp_r.sd[1].cx]
    path("Metal2", [(min(taps_r), bus_r), (max(taps_r), bus_r)])
    for target in (keep_l.pads[0], clamp_l.pads[0]):
        path("Metal2", [(target.cx, bus_r), (target.cx, target.cy)])
        via(canvas, 1, target.cx, target.cy, lower=False, upper=True)
    drain = lengthen(clamp_r.sd[1], "up")
    via(canvas, 1, drain.cx, drain.y2 - via_reach, lower=True, upper=True)

    # Y
    y_level = out_n.sd[1].cy
    via(canvas, 1, out_p.sd[1].cx, y_level, lower=True, upper=True)
    via(canvas, 1, out_n.sd[1].cx, y_level, lower=True, upper=True, along="x", area="lower")
    path("Metal2", [(out_p.sd[1].cx, y_level), (out_n.sd[1].cx, y_level)])
    canvas.pin("Y", "Metal1", out_p.sd[1], direction="OUTPUT")

    # capacitor connections on Metal3
    def to_bus(x, y, bus, from_metal1=True):
        stack(canvas, x, y, lower=from_metal1) if from_metal1 else via(canvas, 2, x, y, lower=True, upper=True, area="upper", along="x")
        path("Metal3", [(x, y), (bus.cx, y)])
        via(canvas, 2, bus.cx, y, lower=False, upper=True, along="x")

    in_b_via = low_p.sd[0].y2 - n("V1.a") // 2 - n("V1.c1")
    path("Metal2", [(in_b_bar.cx, t_in_b), (in_b_bar.cx, in_b_via)])
    to_bus(in_b_bar.cx, t_in_b, low_buses[0], from_metal1=False)
    to_bus(nl1_bar.cx, t_nl1, low_buses[3])
    to_bus(casc_pl.sd[0].cx, t_nl2, low_buses[2])
    to_bus(max(taps_l), t_nl3, low_buses[1], from_metal1=False)
    via(canvas, 2, in_b_bar.cx, h_in_b, lower=True, upper=True, area="upper", along="x")
    path("Metal3", [(in_b_bar.cx, h_in_b), (high_cup[0].cx, h_in_b)])
    via(canvas, 2, high_cup[0].cx, h_in_b, lower=False, upper=True, along="x")
    path("Metal2", [(clamp_r.pads[0].cx, clamp_r.pads[0].cy), (clamp_r.pads[0].cx, h_nl3)])
    via(canvas, 2, clamp_r.pads[0].cx, h_nl3, lower=True, upper=True, area="upper", along="x")
    path("Metal3", [(clamp_r.pads[0].cx, h_nl3), (high_cup[1].cx, h_nl3)])
    via(canvas, 2, high_cup[1].cx, h_nl3, lower=False, upper=True, along="x")
    to_bus(max(taps_r), h_nr3, high_buses[0], from_metal1=False)
    to_bus(casc_pr.sd[0].cx, h_nr2, high_buses[1])
    to_bus(nr1_bar.cx, h_nr1, high_buses[2])
    return canvas


SIZING = Path(__file__).with_name("lsci_sizing.toml")

# A first guess of the metal capacitance per area, only used until an extraction has sized the capacitors.
FIRST_GUESS_FF_PER_UM2 = 0.86


def capacitor_lengths(cell, rules, height):
    """Lengths along x of each capacitor's fingers, in nm: Cup is split between the two halves of the cell.

    The committed sizing from an extraction is used where it has the cell's drive, else a first guess."""
    if SIZING.is_file():
        with open(SIZING, "rb") as handle:
            sized = tomllib.load(handle).get(cell.name)
        if sized:
            return {key: sized[key] for key in ("cup_half", "across_n", "across_p")}
    coupling_guess, across_n, across_p = DRIVES[cell.drive]["capacitors"]

    def length(capacitance):
        return round(capacitance / FIRST_GUESS_FF_PER_UM2 * NM_PER_UM ** 2 / height)

    return {"cup_half": length(coupling_guess / 2), "across_n": length(across_n), "across_p": length(across_p)}
