"""Conventional up-shifter from VDD to VDDIO: thin-oxide input inverter, thick-oxide latch and output inverter.

Every thick-oxide device has a terminal at VDDIO against its gate at some point of the
cycle, so each is drawn at the length for which the kit rates 3.3 V across its oxide.
"""

from . import Cell, Device, Port

DRIVES = {
    1: {
        "input_n": (740, 130, 1),
        "input_p": (1120, 130, 1),
        "pull": (3920, 600, 2),
        "latch": (300, 650, 1),
        "output_n": (1000, 600, 1),
        "output_p": (900, 650, 1),
    },
}


def cell(drive):
    size = DRIVES[drive]

    def device(name, kind, oxide, drain, gate, source, bulk, key):
        width, length, fingers = size[key]
        return Device(name, kind, oxide, drain, gate, source, bulk, width, length, fingers)

    devices = [
        device("MN_IN", "nmos", "lv", "a_b", "A", "VSS", "VSS", "input_n"),
        device("MP_IN", "pmos", "lv", "a_b", "A", "VDD", "VDD", "input_p"),
        device("MN_PULL", "nmos", "hv", "latch", "a_b", "VSS", "VSS", "pull"),
        device("MN_PULL_B", "nmos", "hv", "latch_b", "A", "VSS", "VSS", "pull"),
        device("MP_LATCH", "pmos", "hv", "latch", "latch_b", "VDDIO", "VDDIO", "latch"),
        device("MP_LATCH_B", "pmos", "hv", "latch_b", "latch", "VDDIO", "VDDIO", "latch"),
        device("MN_OUT", "nmos", "hv", "Y", "latch_b", "VSS", "VSS", "output_n"),
        device("MP_OUT", "pmos", "hv", "Y", "latch_b", "VDDIO", "VDDIO", "output_p"),
    ]
    ports = [
        Port("A", "INPUT"),
        Port("Y", "OUTPUT"),
        Port("VDD", "INOUT", "POWER"),
        Port("VDDIO", "INOUT", "POWER"),
        Port("VSS", "INOUT", "GROUND"),
    ]
    return Cell(f"MOLT_LSHV_X{drive}", "lshv", drive, "A", ports, devices, supplies=("VDDIO",),
                levels={"A": ("VSS", "VDD"), "Y": ("VSS", "VDDIO")})


def draw(cell, rules):
    from ..layout.canvas import Box, Canvas, LayoutError
    from ..layout.devices import gate_reach, geometry, mos, strap_reach, tie, via, wire as metal_path
    from ..layout.frame import draw_frame, frame

    def metal2(points):
        return metal_path(canvas, "Metal2", points, wire)

    n = rules.nm
    fr = frame(rules)
    canvas = Canvas(rules, cell.name)
    part = {device.name: device for device in cell.devices}
    for name in ("MN_IN", "MP_IN", "MN_OUT", "MP_OUT", "MP_LATCH", "MP_LATCH_B"):
        if part[name].fingers != 1:
            raise LayoutError(f"{cell.name}: the layout draws {name} as one finger")
    cut = n("Cnt.a")
    _, inner = geometry(rules, "hv")
    tie_reach = rules.reach_nm("Activ.drawing")[3]
    tie_implant = tie_reach + n("pSD.c1")
    rail_half = fr.rail_width // 2
    strip_drop = n("Cnt.c") - n("M1.c1")
    pad_reach = gate_reach(rules)
    wire = n("Mn.a")
    via_reach = n("V1.a") // 2 + n("Vn.c1")

    # input inverter in the kit's edge profile
    mn_in, mp_in = part["MN_IN"], part["MP_IN"]
    x_in = n("NW.c")
    y_n = tie_implant + n("pSD.j")
    band = max(n("NW.c") + n("NW.d"), n("pSD.i") + n("pSD.j"), 2 * (n("M1.b") - strip_drop) + cut + 2 * n("M1.c1"))
    y_p = max(y_n + mn_in.width + band, fr.implant_band[0] + n("pSD.i"))
    if y_n + mn_in.width + n("NW.d") > fr.row_well_bottom or y_p + mp_in.width + n("pSD.i") > fr.implant_band[1]:
        raise LayoutError(f"{cell.name}: the input inverter does not fit the kit's row profile")
    band = y_p - y_n - mn_in.width
    n_in = mos(canvas, "MN_IN", "nmos", "lv", mn_in.width, mn_in.length, 1, x_in, y_n, gate_side=None)
    p_in = mos(canvas, "MP_IN", "pmos", "lv", mp_in.width, mp_in.length, 1, x_in, y_p, gate_side=None)
    gate = n_in.gates[0]
    canvas.rect("GatPoly", Box(gate.x1, y_n, gate.x2, y_p + mp_in.width))
    a_x, a_y = n_in.columns[0], y_n + mn_in.width + band // 2
    a_cut = canvas.rect("Cont", Box(a_x - cut // 2, a_y - cut // 2, a_x + cut // 2, a_y + cut // 2))
    a_poly = a_cut.grown(n("Cnt.d"))
    canvas.rect("GatPoly", Box(a_poly.x1, a_poly.y1, gate.x2, a_poly.y2))
    a_pad = a_cut.grown(n("M1.c1"))
    stretch = rules.snap_up(-(-rules.nm2("M1.d") // a_pad.height)) - a_pad.width
    a_pad = Box(a_pad.x1 - stretch // 2, a_pad.y1, a_pad.x2 + stretch - stretch // 2, a_pad.y2)
    canvas.pin("A", "Metal1", a_pad)
    row_well = canvas.rect("NWell", fr.row_well(n_in.activ.x2 + n("NW.c"), y_p - n("NW.c"), fr.middle + tie_reach + n("NW.e")))
    canvas.rect("pSD", fr.row_implant(p_in.implant.x2))
    canvas.rect("Metal1", Box(n_in.sd[0].x1, -rail_half, n_in.sd[0].x2, n_in.sd[0].y2))
    canvas.rect("Metal1", Box(p_in.sd[0].x1, p_in.sd[0].y1, p_in.sd[0].x2, fr.middle))
    a_b_bar = canvas.rect("Metal1", Box(n_in.sd[1].x1, n_in.sd[1].y1, n_in.sd[1].x2, p_in.sd[1].y2))

    # pull-downs in one diffusion, sources outside: VSS | MN_PULL_B | latch_b | MN_PULL_B | VSS | MN_PULL | latch | MN_PULL | VSS
    pull, pull_b, out_n = part["MN_PULL"], part["MN_PULL_B"], part["MN_OUT"]
    if pull.fingers != 2 or pull_b.fingers != 2 or pull.finger_width != pull_b.finger_width or pull.length != pull_b.length:
        raise LayoutError(f"{cell.name}: the layout draws the pull-downs as matching pairs of fingers")
    finger = pull.finger_width
    lv_gate = n_in.gates[0]
    x_h = max(row_well.x2 + n("NW.d1"), n_in.activ.x2 + n("TGO.b") + n("TGO.a"), lv_gate.x2 + n("TGO.d") + n("TGO.a"))
    y_h = max(rail_half + n("M1.b") + pad_reach, tie_reach + n("TGO.b") + n("TGO.c"), tie_implant + n("pSD.j1"))
    if y_h + finger + pad_reach > fr.middle - rail_half - n("M1.b"):
        raise LayoutError(f"{cell.name}: a pull-down finger of {finger} nm is taller than the half row")
    n_pull_b = mos(canvas, "MN_PULL_B", "nmos", "hv", finger, pull_b.length, 2, x_h, y_h, gate_side="bottom")
    n_pull = mos(canvas, "MN_PULL", "nmos", "hv", finger, pull.length, 2, x_h + 2 * (pull_b.length + inner), y_h,
                 gate_side="top", contacted=[1, 2])
    n_out = mos(canvas, "MN_OUT", "nmos", "hv", out_n.width, out_n.length, 1, n_pull.activ.x2 + n("Act.b"), y_h, gate_side="bottom")

    # island: the latch pair above MP_OUT, whose gate runs on into MP_LATCH
    latch, latch_b, out_p = part["MP_LATCH"], part["MP_LATCH_B"], part["MP_OUT"]
    if not latch.length == latch_b.length == out_p.length or latch.width != latch_b.width:
        raise LayoutError(f"{cell.name}: the latch pMOS must match and share MP_OUT's length")
    x_pair = rules.snap_up(row_well.x2 + fr.high_well_to_row_well + n("NW.c1"))
    x_right = x_pair + latch.length + inner
    y_out_p = fr.middle + rail_half + n("M1.b") - strip_drop
    y_pair = y_out_p + out_p.width + strap_reach(rules) + n("Gat.d")
    island_top = y_pair + latch.width + n("NW.c1")
    if island_top > fr.height - fr.high_well_edge:
        raise LayoutError(f"{cell.name}: MP_OUT at W = {out_p.width} nm leaves no room for the latch pair in the island")
    p_out = mos(canvas, "MP_OUT", "pmos", "hv", out_p.width, out_p.length, 1, x_right, y_out_p, gate_side=None)
    p_latch_b = mos(canvas, "MP_LATCH_B", "pmos", "hv", latch_b.width, latch_b.length, 1, x_pair, y_pair, gate_side="bottom")
    p_latch = mos(canvas, "MP_LATCH", "pmos", "hv", latch.width, latch.length, 1, x_right, y_pair, gate_side="top", contacted=[1])
    shared = p_out.gates[0]
    canvas.rect("GatPoly", Box(shared.x1, p_out.activ.y2, shared.x2, p_latch.activ.y1))

    # island tie, wells and oxide
    tap_x = p_latch.activ.x2 + max(n("Act.b"), n("pSD.c") + n("pSD.d1"))
    tap = Box(tap_x, p_out.activ.y1, tap_x + cut + 2 * n("Cnt.c"), p_latch.activ.y2)
    tie(canvas, "n", tap)
    island = Box(x_pair - n("NW.c1"), y_out_p - n("NW.c1"), tap.x2 + n("NW.e1"), island_top)
    width_sites = -(-(island.x2 + fr.high_well_side) // fr.site_width)
    width = fr.width(width_sites)
    if n_out.activ.x2 + n("NW.d1") + fr.high_well_side - fr.high_well_to_row_well > width:
        raise LayoutError(f"{cell.name}: MN_OUT reaches too near the cell's right edge")
    canvas.rect("NWell", island)
    oxide = tap.grown(n("TGO.a"))
    for device in (n_pull, n_pull_b, n_out, p_out, p_latch, p_latch_b):
        oxide = oxide.union(device.oxide_box)
    canvas.rect("ThickGateOx", oxide)

    draw_frame(canvas, fr, width_sites, vdd_ties=[(0, row_well.x2 - n("NW.e"))], supplies=("VDDIO",))

    # VSS sources
    for strip in (n_pull_b.sd[0], n_pull_b.sd[2], n_pull.sd[2], n_out.sd[0]):
        canvas.rect("Metal1", Box(strip.x1, -rail_half, strip.x2, strip.y2))

    # VDDIO sources, tie and both bars
    vddio = p_out.sd[0]
    canvas.rect("Metal1", Box(vddio.x1, vddio.y1, vddio.x2, p_latch_b.sd[1].y2))
    low_bar, high_bar = fr.vddio_bars(width)
    for x in (vddio.cx, tap.cx):
        via(canvas, 1, x, high_bar.cy, lower=True, area=True)
        via(canvas, 2, x, high_bar.cy, lower=False, upper=False)
    link = n_pull_b.sd[0].cx
    via(canvas, 2, link, low_bar.cy, upper=False)
    via(canvas, 2, link, high_bar.cy, upper=False)
    metal2([(link, low_bar.cy), (link, high_bar.cy)])

    # a_b to MN_PULL, under the VDD rail
    pad = n_pull.pads[0]
    canvas.rect("Metal1", Box(a_b_bar.x1, pad.y1, pad.x2, pad.y1 + n("M1.a")))
    canvas.rect("Metal1", Box(a_b_bar.x1, a_b_bar.y2 - n("M1.a"), a_b_bar.x2, pad.y1 + n("M1.a")))

    # A to MN_PULL_B
    pad = n_pull_b.pads[0]
    via(canvas, 1, a_x, a_y, lower=False, upper=True)
    metal2([(a_x, a_y), (pad.cx, a_y), (pad.cx, pad.cy)])
    via(canvas, 1, pad.cx, pad.cy, lower=False, upper=True)

    jog = fr.middle - rail_half - n("Mn.b")

    # latch: up beside the VDDIO column to MP_LATCH_B's gate, over the pair to its drain
    strip = n_pull.sd[1]
    low = strip.y2 - via_reach
    via(canvas, 1, strip.cx, low, lower=True, upper=True)
    gate_b = p_latch_b.pads[0]
    gate_a = p_latch.pads[0]
    top_y = gate_a.y2 + n("M1.b") + n("V1.a") // 2 + n("V1.c1")
    drain = p_latch.sd[1]
    canvas.rect("Metal1", Box(drain.x1, drain.y1, drain.x2, top_y))
    via(canvas, 1, drain.cx, top_y, lower=True, upper=True)
    metal2([(strip.cx, low), (strip.cx, jog), (gate_b.cx, jog), (gate_b.cx, top_y), (drain.cx, top_y)])
    via(canvas, 1, gate_b.cx, gate_b.cy, lower=False, upper=True)

    # latch_b: MP_LATCH_B's drain down to MN_PULL_B's drain and MN_OUT's gate, up over the pair to MP_LATCH's gate
    drain_b = p_latch_b.sd[0]
    low_y = y_out_p + strip_drop + via_reach
    canvas.rect("Metal1", Box(drain_b.x1, low_y - via_reach, drain_b.x2, gate_a.y2))
    canvas.rect("Metal1", Box(drain_b.x1, gate_a.y1, gate_a.x2, gate_a.y2))
    via(canvas, 1, drain_b.cx, low_y, lower=True, upper=True)
    strip = n_pull_b.sd[1]
    via(canvas, 1, strip.cx, strip.cy, lower=True, upper=True)
    out_pad = n_out.pads[0]
    metal2([(drain_b.cx, low_y), (drain_b.cx, jog), (strip.cx, jog), (strip.cx, out_pad.cy), (out_pad.cx, out_pad.cy)])
    via(canvas, 1, out_pad.cx, out_pad.cy, lower=False, upper=True)

    # Y
    drain_n, drain_p = n_out.sd[1], p_out.sd[1]
    via(canvas, 1, drain_n.cx, drain_n.cy, lower=True, upper=True)
    via(canvas, 1, drain_p.cx, drain_p.cy, lower=True, upper=True)
    metal2([(drain_n.cx, drain_n.cy), (drain_n.cx, jog), (drain_p.cx, jog), (drain_p.cx, drain_p.cy)])
    canvas.pin("Y", "Metal1", drain_n, direction="OUTPUT")
    return canvas
