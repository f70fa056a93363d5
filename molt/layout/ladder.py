"""Drawing steps of the cascoded ladders: the input rows, the cascode wells, the output island with its
isolated PWell, the nets between them and the rows of the metal couplers.

The lower half of the cell holds I1, half of D1, D2 and the left ladder's foot (ML0 with its precharge MLP,
ML1, ML2); the upper half holds D3, the other half of D1 and the right ladder's foot. Every gate of an input
row takes its contact in the band between the row's nMOS and pMOS, on one track.
"""

from dataclasses import dataclass

from .canvas import Box, LayoutError
from .devices import contact_reach, row, tie, via, wire


@dataclass
class Sheet:
    canvas: object
    rules: object
    frame: object

    def nm(self, name):
        return self.rules.nm(name)

    def rect(self, layer, box):
        return self.canvas.rect(layer, box)

    def mirror(self, y):
        return self.frame.height - y

    def flipped(self, box):
        return Box(box.x1, self.mirror(box.y2), box.x2, self.mirror(box.y1))


def spacing(sheet, length):
    """The gaps along x that the input rows use, in nm, for gates of one length.

    A gate contact beside its gate must clear the drain bar on the gate's far side by M1.b, so its centre
    lies pad_offset from that far edge, and its poly must clear the neighbouring gate by Gat.b, which
    sets the gap beside."""
    n, rules = sheet.nm, sheet.rules
    cut = n("Cnt.a")
    reach = contact_reach(rules)
    pad_offset = reach - cut // 2 - n("M1.b") - (cut // 2 + n("M1.c1"))
    beside = rules.snap_up(-pad_offset + cut // 2 + n("Cnt.d") - length + n("Gat.b"))
    return {"end": reach + cut // 2 + n("Cnt.c"), "inner": 2 * reach, "beside": max(beside, 2 * reach), "pad_offset": pad_offset}


def check_lengths(cell_name, devices):
    length = devices[0].length
    for device in devices:
        if device.length != length:
            raise LayoutError(f"{cell_name}: the input rows draw every gate at one length, and {device.name} has L = {device.length} nm")
    return length


def poly(sheet, gate, y1, y2):
    return sheet.rect("GatPoly", Box(gate.x1, min(y1, y2), gate.x2, max(y1, y2)))


def gate_contact(sheet, cx, cy, strap=None, height=None, pin=None):
    """A poly contact at (cx, cy) with its poly pad, joined to the strap box if given, and a Metal1 pad that a Via1 fits.

    With pin, the Metal1 pad is that input's pin."""
    n = sheet.nm
    cut = n("Cnt.a")
    half = cut // 2
    sheet.rect("Cont", Box(cx - half, cy - half, cx - half + cut, cy - half + cut))
    around = half + n("Cnt.d")
    pad = Box(cx - around, cy - around, cx - half + cut + n("Cnt.d"), cy - half + cut + n("Cnt.d"))
    sheet.rect("GatPoly", pad if strap is None else pad.union(strap))
    height = height or via_pad_height(sheet)
    wide = half + n("M1.c1")
    metal = Box(cx - wide, cy - height // 2, cx - half + cut + n("M1.c1"), cy - height // 2 + height)
    if pin:
        return sheet.canvas.pin(pin, "Metal1", metal)
    return sheet.rect("Metal1", metal)


def via_pad_height(sheet):
    """Metal1 over a gate contact: tall enough for a Via1 with its endcap along y, and for Metal1's least area."""
    n = sheet.nm
    width = n("Cnt.a") + 2 * n("M1.c1")
    return sheet.rules.snap_up(max(n("V1.a") + 2 * n("V1.c1"), -(-sheet.rules.nm2("M1.d") // width)))


def bar(sheet, column, low, high):
    """A Metal1 bar one contact wide at x column from low to high."""
    half = sheet.nm("Cnt.a") // 2
    return sheet.rect("Metal1", Box(column - half, min(low, high), column - half + sheet.nm("Cnt.a"), max(low, high)))


def route(sheet, path, first=None, last=None):
    """A wire through path, a list of (x, y, metal) with metal 2 or 3, with a Via2 wherever the metal changes.

    first and last add a Via1 down to Metal1 at the path's ends: "pad" onto a gate contact's pad, which
    already encloses it, "strip" onto a contact strip, which gets a Metal1 pad. Every via gets pads
    with their endcaps along the wire that leaves it."""
    n = sheet.nm
    width = n("Mn.a")
    names = {2: "Metal2", 3: "Metal3"}

    def along(a, b):
        return "x" if a[1] == b[1] else "y"

    for a, b in zip(path, path[1:]):
        if a[2] == b[2]:
            wire(sheet.canvas, names[a[2]], [(a[0], a[1]), (b[0], b[1])], width)
        elif (a[0], a[1]) != (b[0], b[1]):
            raise LayoutError(f"{sheet.canvas.name}: a Via2 cannot join ({a[0]}, {a[1]}) and ({b[0]}, {b[1]})")
    for index in range(len(path) - 1):
        a, b = path[index], path[index + 1]
        if a[2] != b[2]:
            continue
        direction = along(a, b)
        for point, other in ((a, path[index - 1] if index > 0 else None), (b, path[index + 2] if index + 2 < len(path) else None)):
            if other is not None and other[2] != point[2] and (other[0], other[1]) == (point[0], point[1]):
                level = min(point[2], other[2])
                lower = point[2] == level
                via(sheet.canvas, level, point[0], point[1], lower=lower, upper=not lower, along=direction)
    for end, (a, b) in ((first, (path[0], path[1])), (last, (path[-1], path[-2]))):
        if end:
            if a[2] != 2:
                raise LayoutError(f"{sheet.canvas.name}: a Via1 at ({a[0]}, {a[1]}) needs the path to end on Metal2")
            # a short wire leaves the via's pad below Metal2's least area, so the pad is lengthened
            short = abs(a[0] - b[0]) + abs(a[1] - b[1]) < -(-sheet.rules.nm2("Mn.d") // n("Mn.a"))
            via(sheet.canvas, 1, a[0], a[1], lower=end == "strip", upper=True, along=along(a, b), area="upper" if short else False)


@dataclass
class InputRows:
    lower_n: object
    lower_p: object
    upper_n: object
    upper_p: object
    points: dict
    bias_columns: list
    well_x2: int
    ntap: tuple


def input_rows(sheet, part, x0, lanes, lane_rows_of):
    """Draw both input rows from x0, with their poly, gate contacts and band wiring. part maps device names to devices.

    lanes holds the coupler rows of the lower and the upper half, and lane_rows_of names the row that the
    Metal3 of d1 and d3 (lower half) and of in_b and d2 (upper half) runs on."""
    n, rules, fr, canvas = sheet.nm, sheet.rules, sheet.frame, sheet.canvas
    length = check_lengths(canvas.name, list(part.values()))
    sp = spacing(sheet, length)
    end, inner, beside = sp["end"], sp["inner"], sp["beside"]
    cut = n("Cnt.a")
    rail_half = fr.rail_width // 2
    mid = fr.middle

    def finger(name, count):
        device = part[name]
        if device.fingers != count:
            raise LayoutError(f"{canvas.name}: the layout draws {name} with {count} finger(s), not the {device.fingers} of the drive table")
        return device.finger_width

    # fingers of each gate column, lower row left to right, then upper row left to right
    i1n, i1p = finger("MN_I1", 2), finger("MP_I1", 2)
    d1n, d1p = finger("MN_D1", 4), finger("MP_D1", 4)
    d2n, d2p = finger("MN_D2", 2), finger("MP_D2", 2)
    d3n, d3p = finger("MN_D3", 1), finger("MP_D3", 1)
    ml0, mlp, ml1, ml2 = (finger(name, 1) for name in ("ML0", "MLP", "ML1", "ML2"))
    mr0, mrp, mr1, mr2 = (finger(name, 1) for name in ("MR0", "MRP", "MR1", "MR2"))
    lower_n_widths = [i1n, i1n, d1n, d1n, d2n, d2n, ml0, ml1, ml2]
    lower_p_widths = [i1p, i1p, d1p, d1p, d2p, d2p, mlp]
    upper_n_widths = [d3n, d1n, d1n, mr0, mr1, mr2]
    upper_p_widths = [d3p, d1p, d1p, mrp]

    # rows in y: nMOS on the substrate ties' implant margin, pMOS up to the VDD rail except where the rail's ntap lies
    tie_reach = rules.reach_nm("Activ.drawing")[3]
    y_n = tie_reach + n("pSD.c1") + n("pSD.j")
    top_tied = fr.implant_band[1] - n("pSD.i")
    top_open = mid - n("Act.b") // 2
    well_bottom = fr.row_well_bottom
    if y_n + max(lower_n_widths) + n("NW.d") > well_bottom:
        raise LayoutError(f"{canvas.name}: an input nMOS of the lower row comes closer than NW.d to the VDD NWell")
    p_floor = well_bottom + n("NW.c")
    for width, top, name in ((i1p, top_tied, "MP_I1"), (d1p, top_tied, "MP_D1"), (d2p, top_open, "MP_D2"), (mlp, top_open, "MLP")):
        if top - width < p_floor:
            raise LayoutError(f"{canvas.name}: a finger of {name} is taller than the VDD NWell's half row")
    upper_p_floor = sheet.mirror(top_tied)
    if y_n + max(upper_n_widths) + n("NW.d") > sheet.mirror(upper_p_floor + max(upper_p_widths[:3]) + n("NW.c")) \
            or y_n + max(upper_n_widths) + n("NW.d") > sheet.mirror(sheet.mirror(top_open) + mrp + n("NW.c")):
        raise LayoutError(f"{canvas.name}: the upper row's nMOS come closer than NW.d to the VDD NWell")

    # the gate contacts' track between nMOS and pMOS
    band_low = y_n + max(lower_n_widths)
    band_high = min(top_open - d2p, top_open - mlp)
    track = rules.snap_down((band_low + band_high) // 2)
    pad_half = via_pad_height(sheet) // 2
    clear = n("M1.b") - (n("Cnt.c") - n("M1.c1"))
    if track - pad_half - clear < band_low or track + pad_half + clear > band_high:
        raise LayoutError(f"{canvas.name}: the band between the input nMOS and pMOS has no room for the gate contacts")

    # lower row: I1 | D1 | D2 | ML0 and MLP | ML1 | ML2
    lower_spaces = [end, inner, beside, inner, beside, inner, inner, beside, inner, end]
    xs = [x0 + lower_spaces[0]]
    for space in lower_spaces[1:-1]:
        xs.append(xs[-1] + length + space)
    g6 = xs[6]

    # upper row: the right ladder's pMOS clears the lower row's pMOS at the rail
    upper_spaces = [end, beside, inner, inner, beside, inner, end]
    g3_upper = g6 + length + end + n("Gat.d")
    upper_x0 = g3_upper - (sum(upper_spaces[:4]) + 3 * length)
    upper_p_end = g3_upper + length + end
    ml2_x = max(xs[7] + length + inner, upper_p_end + n("Gat.d"))
    lower_spaces[8] = ml2_x - xs[7] - length
    xs[8] = ml2_x

    lower_n = row(canvas, "nmos", x0, y_n, "bottom", lower_n_widths, length, lower_spaces,
                  [True] * 7 + [False, True, True])
    p_window = (0, mid - rail_half - n("M1.b"))
    lower_p = row(canvas, "pmos", x0, [top_tied] * 4 + [top_open] * 3, "top", lower_p_widths, length,
                  lower_spaces[:7] + [end], [True] * 8, window=p_window)
    upper_n = row(canvas, "nmos", upper_x0, sheet.mirror(y_n), "top", upper_n_widths, length, upper_spaces,
                  [True] * 4 + [False, True, True])
    q_window = (mid + rail_half + n("M1.b"), fr.height)
    upper_p = row(canvas, "pmos", upper_x0, [sheet.mirror(top_tied)] * 3 + [sheet.mirror(top_open)], "bottom",
                  upper_p_widths, length, upper_spaces[:4] + [end], [True] * 5, window=q_window)
    if [gate.x1 for gate in lower_n.gates] != xs:
        raise LayoutError(f"{canvas.name}: the lower row's gates are not where the plan put them")
    cap = n("Gat.c")
    ln, lp, un, up = lower_n.gates, lower_p.gates, upper_n.gates, upper_p.gates
    upper_track = sheet.mirror(track)
    offset = sp["pad_offset"]

    # poly of the lower row: the pMOS gates run on from the nMOS, ML1 stops at its contact, ML2 runs up to the rail
    for gate, top in zip(ln[:7], lp):
        poly(sheet, gate, gate.y1 - cap, top.y2 + cap)
    poly(sheet, ln[7], ln[7].y1 - cap, track)
    poly(sheet, ln[8], ln[8].y1 - cap, mid)

    # poly of the upper row, mirrored
    for gate, bottom in zip(un[:4], up):
        poly(sheet, gate, bottom.y1 - cap, gate.y2 + cap)
    poly(sheet, un[4], un[4].y2 + cap, upper_track)
    poly(sheet, un[5], un[5].y2 + cap, mid)

    # gate contacts of the lower row, each on a strap over its inverter's gates
    strap_half = cut // 2 + n("Cnt.d")

    def strap(first, last, centre, y):
        return Box(min(first.x1, centre - strap_half), y - strap_half, max(last.x2, centre + strap_half), y + strap_half)

    a_x = ln[0].x2 + offset
    a_height = rules.snap_up(n("V1.a") + n("V1.b") + via_pad_height(sheet))
    a_pad = gate_contact(sheet, a_x, track, strap(ln[0], ln[1], a_x, track), height=a_height, pin="A")
    in_b_x = ln[2].x2 + offset
    in_b_pad = gate_contact(sheet, in_b_x, track, strap(ln[2], ln[3], in_b_x, track))
    d1_pad_x = ln[4].x2 + offset
    d1_pad = gate_contact(sheet, d1_pad_x, track, strap(ln[4], ln[6], d1_pad_x, track))
    ml1_x = ln[7].x2 + offset
    ml1_pad = gate_contact(sheet, ml1_x, track, strap(ln[7], ln[7], ml1_x, track))

    # gate contacts of the upper row
    d2_pad_x = un[0].x1 - offset
    d2_pad = gate_contact(sheet, d2_pad_x, upper_track, strap(un[0], un[0], d2_pad_x, upper_track))
    in_b_upper_x = upper_n.columns[3]
    in_b_upper = gate_contact(sheet, in_b_upper_x, upper_track, strap(un[1], un[3], in_b_upper_x, upper_track))
    mr1_x = un[4].x2 + offset
    mr1_pad = gate_contact(sheet, mr1_x, upper_track, strap(un[4], un[4], mr1_x, upper_track))

    # drain bars across the lower band, and the wires from I1 and D1 to the next gate contact
    ls, ps = lower_n.strips, lower_p.strips
    in_b_bar = bar(sheet, lower_n.columns[1], ls[1].y2, ps[1].y1)
    d1_bar = bar(sheet, lower_n.columns[3], ls[3].y2, ps[3].y1)
    d2_bar = bar(sheet, lower_n.columns[5], ls[5].y2, ps[5].y1)
    wire_half = n("M1.a") // 2
    sheet.rect("Metal1", Box(in_b_bar.x1, track - wire_half, in_b_pad.x1, track + wire_half))
    sheet.rect("Metal1", Box(d1_bar.x1, track - wire_half, d1_pad.x1, track + wire_half))

    # nl1: ML1's drain up over ML1's gate contact to MLP's drain
    jog_low = ml1_pad.y2 + n("M1.b")
    jog = sheet.rect("Metal1", Box(ps[7].x1, jog_low, ls[8].x2, jog_low + n("M1.a")))
    bar(sheet, lower_n.columns[8], ls[8].y2, jog.y2)
    bar(sheet, lower_p.columns[7], jog.y1, ps[7].y1)

    # drain bars across the upper band, and nr1 from MR1's drain under MR1's gate contact to MRP's drain
    us, qs = upper_n.strips, upper_p.strips
    d3_bar = bar(sheet, upper_n.columns[0], qs[0].y2, us[0].y1)
    d1_upper_bar = bar(sheet, upper_n.columns[2], qs[2].y2, us[2].y1)
    jog_high = mr1_pad.y1 - n("M1.b")
    upper_jog = sheet.rect("Metal1", Box(qs[4].x1, jog_high - n("M1.a"), us[5].x2, jog_high))
    bar(sheet, upper_n.columns[5], us[5].y1, upper_jog.y1)
    bar(sheet, upper_p.columns[4], upper_jog.y2, qs[4].y2)

    # sources to the rails
    for index in (0, 2, 4, 6):
        strip = ls[index]
        sheet.rect("Metal1", Box(strip.x1, 0, strip.x2, strip.y2))
        strip = ps[index]
        sheet.rect("Metal1", Box(strip.x1, strip.y1, strip.x2, mid))
    for index in (1, 3):
        strip = us[index]
        sheet.rect("Metal1", Box(strip.x1, strip.y1, strip.x2, fr.height))
        strip = qs[index]
        sheet.rect("Metal1", Box(strip.x1, mid, strip.x2, strip.y2))

    # pMOS implants: the kit's band where the rail carries its ntap, up past the rail elsewhere
    enclose, over_gate = n("pSD.c"), n("pSD.i")
    step = min(box.x1 for box in lower_p.activ if box.y2 == top_open) - enclose
    sheet.rect("pSD", fr.row_implant(step))
    sheet.rect("pSD", Box(step, fr.implant_band[0], lower_p.x2 + enclose, top_open + over_gate))
    upper_step = min(box.x1 for box in upper_p.activ if box.y1 == sheet.mirror(top_open)) - enclose
    sheet.rect("pSD", Box(upper_p.x1 - enclose, sheet.mirror(top_tied) - over_gate, upper_step,
                          max(gate.y2 for gate in up) + over_gate))
    sheet.rect("pSD", Box(upper_step, sheet.mirror(top_open) - over_gate, upper_p.x2 + enclose,
                          max(gate.y2 for gate in up) + over_gate))

    # the VDD NWell, in the kit's profile at the left edge
    tie_top = mid + tie_reach + n("NW.e")
    well_low = fr.row_well(lower_p.x2 + n("NW.c"), well_bottom, tie_top)
    sheet.rect("NWell", well_low)
    well_high = Box(upper_p.x1 - n("NW.c"), sheet.mirror(top_open) - n("NW.c"), upper_p.x2 + n("NW.c"),
                    max(gate.y2 for gate in up) + n("NW.c"))
    sheet.rect("NWell", well_high)
    ntap = (0, step - n("pSD.d1"))

    # nets between the rows: Metal2 across the middle, Metal3 along x on coupler rows of the ladder nodes,
    # which start past the drivers' Metal2; d2's and d1's Metal2 run on over every row of their couplers
    below, above = lanes
    d1_upper_column = upper_n.columns[2]
    d2_column, d3_column = lower_n.columns[5], upper_n.columns[0]
    d2_low = rules.snap_down(ps[5].y1 + via_pad_height(sheet) // 2)
    row_centre = [(low + high) // 2 for low, high in below]
    high_centre = [(low + high) // 2 for low, high in above]
    d1_row, d3_row, in_b_row, d2_row = row_centre[lane_rows_of["d1"]], row_centre[lane_rows_of["d3"]], \
        high_centre[lane_rows_of["in_b"]], high_centre[lane_rows_of["d2"]]
    route(sheet, [(in_b_x, track, 2), (in_b_x, in_b_row, 2), (in_b_x, in_b_row, 3), (in_b_upper_x, in_b_row, 3),
                  (in_b_upper_x, in_b_row, 2), (in_b_upper_x, upper_track, 2)], first="pad", last="pad")
    # d1 leaves D1's drain bar through a stack whose Metal2 stands upright between in_b's and d3's Metal2
    d1_stack = in_b_x + n("Mn.a") + n("Mn.b")
    if d1_stack - n("V1.a") // 2 - n("V1.c") > d1_bar.x2 or d1_stack + n("Mn.a") + n("Mn.b") > d3_column:
        raise LayoutError(f"{canvas.name}: d1's stack finds no room between in_b's and d3's Metal2")
    via(canvas, 1, d1_stack, d1_row, lower=True, upper=True, along="y", area="upper")
    via(canvas, 2, d1_stack, d1_row, lower=False, upper=True, along="x")
    route(sheet, [(d1_stack, d1_row, 3), (d1_upper_column, d1_row, 3), (d1_upper_column, d1_row, 2),
                  (d1_upper_column, above[0][1], 2)])
    via(canvas, 1, d1_upper_column, qs[2].cy, lower=True, upper=True)
    route(sheet, [(d2_column, below[1][0], 2), (d2_column, d2_row, 2), (d2_column, d2_row, 3), (mr1_x, d2_row, 3),
                  (mr1_x, d2_row, 2), (mr1_x, upper_track, 2)], last="pad")
    via(canvas, 1, d2_column, d2_low, lower=True, upper=True)
    route(sheet, [(d2_column, d2_row, 2), (d2_pad_x, d2_row, 2), (d2_pad_x, upper_track, 2)], last="pad")
    route(sheet, [(d3_column, qs[0].cy, 2), (d3_column, d3_row, 2), (d3_column, d3_row, 3), (ml1_x, d3_row, 3),
                  (ml1_x, d3_row, 2), (ml1_x, track, 2)], first="strip", last="pad")

    points = {
        "A": a_pad, "in_b": in_b_pad, "in_b_upper": in_b_upper, "d1": d1_bar, "d1_upper": d1_upper_bar,
        "d2": d2_bar, "d2_upper": d2_pad, "mr1": mr1_pad, "d3": d3_bar, "ml1": ml1_pad,
        "nl1": jog, "nr1": upper_jog, "nl2": ls[9], "nr2": us[6],
    }
    return InputRows(lower_n, lower_p, upper_n, upper_p, points, [ln[8], un[5]], max(well_low.x2, well_high.x2), ntap)


def well_tie(sheet, cuts, node):
    """The Metal1 of an ntap's cuts, run along to node's strip, or up or down to the VDD rail for node "VDD"."""
    n, fr = sheet.nm, sheet.frame
    metal = sheet.rect("Metal1", Box(cuts[0].x1, cuts[0].y1, cuts[-1].x2, cuts[-1].y2).grown(n("M1.c1"), 0))
    if node == "VDD":
        return sheet.rect("Metal1", Box(metal.x1, min(metal.y1, fr.middle), metal.x2, max(metal.y2, fr.middle)))
    return sheet.rect("Metal1", Box(min(metal.x1, node.x1), metal.y1, max(metal.x2, node.x2), metal.y2))


@dataclass
class CascodeWells:
    lower: object
    upper: object
    wells: list
    nl3: object
    nr3: object


def cascode_wells(sheet, part, x, inputs, nodes):
    """The nl3 well under the rail and the nr3 well above it, half of NW.b1 of PWell each side of the middle.

    Each holds its pMOS cascode and clamp in one diffusion, nl2 | ML3 | nl3 | MLK | VDD, with an ntap to
    its own top node. The cascode gates of both ladders share one poly bias bar under the VDD rail.
    nodes gives the y range of the Metal1 that joins each ladder's middle node, nl2 then nr2, to its well,
    which a coupler's row shares. Without nodes the join runs at the height of each clamp's gate contact."""
    n, rules, fr = sheet.nm, sheet.rules, sheet.frame
    mid = fr.middle
    cut, around = n("Cnt.a"), n("Cnt.c")
    pad = cut + 2 * around
    tap_height = pad
    half_gap = rules.snap_up(n("NW.b1") // 2)
    sides = []
    for lower, cascode, clamp in ((True, "ML3", "MLK"), (False, "MR3", "MRK")):
        widths = []
        for name in (cascode, clamp):
            device = part[name]
            if device.fingers != 1:
                raise LayoutError(f"{sheet.canvas.name}: the layout draws {name} with 1 finger(s), not the {device.fingers} of the drive table")
            widths.append(device.width)
        length = check_lengths(sheet.canvas.name, [part[cascode], part[clamp]])

        def end(width):
            return contact_reach(rules, width < pad) + cut // 2 + around

        spaces = [end(widths[0]), 2 * contact_reach(rules, min(widths) < pad), end(widths[1])]

        # the well from its edge toward the middle: tap, then the diffusion below the implant's reach
        edge = mid - half_gap
        tap_width = max(pad, rules.snap_up(-(-rules.nm2("Act.d") // tap_height)))
        tap = Box(x + n("NW.e"), edge - n("NW.e") - tap_height, x + n("NW.e") + tap_width, edge - n("NW.e"))
        top = tap.y1 - n("pSD.d1") - n("pSD.i")
        if not lower:
            tap = sheet.flipped(tap)
        start = max(x + n("NW.c"), tap.x2 + n("Gat.d") - spaces[0])
        diffusion = row(sheet.canvas, "pmos", start, top if lower else sheet.mirror(top), "top" if lower else "bottom",
                        widths, length, spaces, [True, True, True])
        if diffusion.gates[0].x1 - tap.x2 < n("Gat.d"):
            raise LayoutError(f"{sheet.canvas.name}: the ntap of the {cascode} well reaches under its gate")
        cuts = tie(sheet.canvas, "n", tap)
        sides.append((diffusion, tap, cuts))

    lower, upper = sides[0][0], sides[1][0]
    cap = n("Gat.c")

    # cascode gates: one poly column from ML3 through the middle to MR3
    column = lower.gates[0]
    if column.x1 != upper.gates[0].x1:
        raise LayoutError(f"{sheet.canvas.name}: the cascode gates of the two wells are not in one column")
    poly(sheet, column, lower.gates[0].y1 - cap, upper.gates[0].y2 + cap)

    # clamp gates: contacts on the far side of each diffusion from the middle
    pad_height = via_pad_height(sheet)
    clamps = []
    for diffusion, sign in ((lower, -1), (upper, 1)):
        gate = diffusion.gates[1]
        strips = [strip for strip in diffusion.strips]
        reach = min(strip.y1 for strip in strips) if sign < 0 else max(strip.y2 for strip in strips)
        cy = reach + sign * (n("M1.b") + pad_height // 2)
        cy = rules.snap_down(cy) if sign < 0 else rules.snap_up(cy)
        far = gate.y2 + cap if sign < 0 else gate.y1 - cap
        poly(sheet, gate, far, cy)
        clamps.append(gate_contact(sheet, gate.cx, cy))

    # wells, which keep the frame's margin from the top and bottom edges
    wells = []
    for diffusion, (_, tap, _) in zip((lower, upper), sides):
        body = Box(diffusion.x1, diffusion.y1, diffusion.x2, diffusion.y2).grown(n("NW.c"))
        well = body.union(tap.grown(n("NW.e")))
        if well.y1 < fr.high_well_edge or well.y2 > fr.height - fr.high_well_edge:
            raise LayoutError(f"{sheet.canvas.name}: a cascode well comes closer than {fr.high_well_edge} nm to the "
                              f"cell's top or bottom edge")
        wells.append(sheet.rect("NWell", well))
        gates = [gate for gate in diffusion.gates]
        sheet.rect("pSD", Box(diffusion.x1 - n("pSD.c"), min(g.y1 for g in gates) - n("pSD.i"),
                              diffusion.x2 + n("pSD.c"), max(g.y2 for g in gates) + n("pSD.i")))

    # ladder middle nodes: nl2 from ML2's drain to ML3's drain and MLK's gate, nr2 likewise above
    if nodes is None:
        nodes = [(clamp.y1, clamp.y2) for clamp in clamps]
    for diffusion, clamp, far, sign, (low, high) in ((lower, clamps[0], inputs.points["nl2"], -1, nodes[0]),
                                                      (upper, clamps[1], inputs.points["nr2"], 1, nodes[1])):
        if not (clamp.y1 <= high and low <= clamp.y2):
            raise LayoutError(f"{sheet.canvas.name}: the coupler row of a ladder's middle node misses its clamp's gate contact")
        sheet.rect("Metal1", Box(far.x1, low, clamp.x2, high))
        bar(sheet, far.cx, far.y2 if sign < 0 else far.y1, (low + high) // 2)
        bar(sheet, diffusion.columns[0], diffusion.strips[0].y1 if sign < 0 else diffusion.strips[0].y2, (low + high) // 2)

    # clamp sources to the VDD rail
    for diffusion in (lower, upper):
        strip = diffusion.strips[2]
        sheet.rect("Metal1", Box(strip.x1, min(strip.y1, mid), strip.x2, max(strip.y2, mid)))

    # top nodes: each well's node strip runs on to the height of its ntap
    for diffusion, (_, tap, cuts) in zip((lower, upper), sides):
        strip = diffusion.strips[1]
        low, high = (strip.y2, cuts[-1].y2) if diffusion is lower else (cuts[0].y1, strip.y1)
        sheet.rect("Metal1", Box(strip.x1, low, strip.x2, high))

    # well ties: the nl3 well's ntap joins nl3, the nr3 well's joins nr3
    well_tie(sheet, sides[0][2], lower.strips[1])
    well_tie(sheet, sides[1][2], upper.strips[1])

    # cascode bias: the gates of ML2, MR2, ML3 and MR3 on one poly bar under the rail, and its one contact to VDD
    bar_half = n("Gat.a") // 2
    first = min(gate.x1 for gate in inputs.bias_columns)
    sheet.rect("GatPoly", Box(first, mid - bar_half, column.x2, mid - bar_half + n("Gat.a")))
    bias_x = rules.snap_down((max(gate.x2 for gate in inputs.bias_columns) + column.x1) // 2)
    gate_contact(sheet, bias_x, mid, height=pad)
    nl3 = Box(lower.strips[1].x1, sides[0][2][0].y1, lower.strips[1].x2, sides[0][2][-1].y2)
    nr3 = Box(upper.strips[1].x1, sides[1][2][0].y1, upper.strips[1].x2, sides[1][2][-1].y2)
    return CascodeWells(lower, upper, wells, nl3, nr3)


@dataclass
class Island:
    lower: object
    upper: object
    out_n: object
    clamp_n: object
    buried: Box
    well: Box
    hole: Box
    points: dict


def output_island(sheet, part, x):
    """The VDDH island from x: the pMOS of I2 and I3 and the keeper ML4 on the island's NWell, and the nMOS of
    I2 and I3 in an isolated PWell at VDD on drawn nBuLay, ringed by the island's NWell.

    The lower diffusion is nl3 | ML4 | VDDH | MP_I3 | Y and runs up under the VDD rail; MP_I2 above the
    rail shares MP_I3's gate column, which carries nl3 on to the isolated nMOS in poly. ML4's gate runs
    up past MP_I2 to a contact beside nr3."""
    n, rules, fr, canvas = sheet.nm, sheet.rules, sheet.frame, sheet.canvas
    mid = fr.middle
    cut, around = n("Cnt.a"), n("Cnt.c")
    pad = cut + 2 * around
    rail_top = mid + fr.rail_width // 2
    for name in ("ML4", "MP_I2", "MP_I3", "MN_I2", "MN_I3"):
        if part[name].fingers != 1:
            raise LayoutError(f"{canvas.name}: the layout draws {name} with 1 finger(s), not the {part[name].fingers} of the drive table")
    length = check_lengths(canvas.name, [part[name] for name in ("ML4", "MP_I2", "MP_I3", "MN_I2", "MN_I3")])
    ml4, mp_i2, mp_i3 = part["ML4"].width, part["MP_I2"].width, part["MP_I3"].width
    mn_i2, mn_i3 = part["MN_I2"].width, part["MN_I3"].width
    reach = contact_reach(rules)
    end = reach + cut // 2 + around
    tap_width = max(pad, rules.snap_up(-(-rules.nm2("Act.d") // pad)))
    pad_height = via_pad_height(sheet)

    # lower diffusion above its ntap
    well_low, well_high = fr.high_well_edge, fr.height - fr.high_well_edge
    tap_low = Box(0, well_low + n("NW.e"), 0, well_low + n("NW.e") + pad)
    bottom = tap_low.y2 + n("pSD.d1") + n("pSD.i")
    gap = max(2 * reach, end + n("Gat.d"))
    lower = row(canvas, "pmos", x + n("NW.c"), bottom, "bottom", [ml4, mp_i3], length, [end, gap, end], [True, True, True],
                window=(0, mid - fr.rail_width // 2 - n("M1.b")))
    keeper, column = lower.gates
    if lower.y2 + n("Gat.c") > mid + fr.rail_width:
        raise LayoutError(f"{canvas.name}: MP_I3 reaches past the VDD rail")

    # nl3 contact on MP_I3's gate above the rail, MP_I2 above it
    contact_y = rail_top + n("M1.b") + pad_height // 2
    upper_bottom = contact_y + pad_height // 2 + n("M1.b") - (around - n("M1.c1"))
    upper = row(canvas, "pmos", column.x1 - end, upper_bottom, "bottom", [mp_i2], length, [end, end], [True, True])
    if upper.x1 - keeper.x2 < n("Gat.d"):
        raise LayoutError(f"{canvas.name}: ML4's gate passes too near MP_I2")
    tap_high = Box(0, upper.y2 + n("pSD.d1") + n("pSD.i"), 0, upper.y2 + n("pSD.d1") + n("pSD.i") + pad)
    if tap_high.y2 + n("NW.e") > well_high:
        raise LayoutError(f"{canvas.name}: MP_I2 at W = {mp_i2} nm leaves no room for the island's upper ntap")

    # isolated PWell: MN_I3 under the rail, MN_I2 above it, one gate column, the PWell tie to their left
    # The deck generates nBuLay NW_NBL inside the island's NWell beside the pMOS, which must meet the drawn
    # nBuLay, so the isolated PWell's hole starts NW_NBL past the drawn edge. The pMOS keep NBL.f from the
    # drawn nBuLay, since Magic reads pMOS over a narrow ring of it as a pnp.
    buried_x = max(lower.x2, upper.x2) + n("NBL.f")
    iso_x = max(buried_x + n("nmosi.b"), buried_x + n("NW_NBL") + n("nmosi.c"))
    iso_low = fr.buried_edge + n("nmosi.b")
    narrow = mn_i2 < pad
    tie_height = mn_i3
    clamp_bottom = rail_top + n("M1.b") + n("M1.c1") - around if narrow else rail_top + n("M1.b") - (around - n("M1.c1"))
    n_x = iso_x + tap_width + n("pSD.c1") + n("pSD.d")
    out_n = row(canvas, "nmos", n_x, iso_low, "bottom", [mn_i3], length, [end, end], [True, True],
                window=(0, mid - fr.rail_width // 2 - n("M1.b")))
    gate_x = out_n.gates[0].x1
    narrow_end = contact_reach(rules, narrow) + cut // 2 + around
    clamp_n = row(canvas, "nmos", gate_x - narrow_end, clamp_bottom, "bottom", [mn_i2], length, [narrow_end, narrow_end], [True, True])
    if clamp_n.gates[0].x1 != gate_x:
        raise LayoutError(f"{canvas.name}: MN_I2 and MN_I3 do not share a gate column")
    iso_tap = Box(iso_x, iso_low, iso_x + tap_width, iso_low + tie_height)
    tie_cuts = tie(canvas, "p", iso_tap)
    iso = Box(iso_x, iso_low, max(out_n.x2, clamp_n.x2), max(out_n.y2, clamp_n.y2))
    if iso.y2 > fr.height - fr.buried_edge - n("nmosi.b"):
        raise LayoutError(f"{canvas.name}: the isolated nMOS leave the buried layer's enclosure")
    buried = sheet.rect("nBuLay", Box(buried_x, fr.buried_edge, iso.x2 + n("nmosi.b"), fr.height - fr.buried_edge))
    hole = iso.grown(n("nmosi.c"))

    # the island's NWell: a ring round the isolated PWell
    well = Box(x, well_low, buried.x2, well_high)
    for box in (Box(well.x1, well.y1, hole.x1, well.y2), Box(hole.x2, well.y1, well.x2, well.y2),
                Box(hole.x1, well.y1, hole.x2, hole.y1), Box(hole.x1, hole.y2, hole.x2, well.y2)):
        sheet.rect("NWell", box)

    # pMOS implant
    gates = lower.gates + upper.gates
    sheet.rect("pSD", Box(min(lower.x1, upper.x1) - n("pSD.c"), min(g.y1 for g in gates) - n("pSD.i"),
                          max(lower.x2, upper.x2) + n("pSD.c"), max(g.y2 for g in gates) + n("pSD.i")))

    # ntaps under the lower VDDH column and over MP_I2's source, each at least Act.d in area
    vddh_low, vddh_high = lower.strips[1], upper.strips[1]
    low_tap = Box(vddh_low.cx - tap_width // 2, tap_low.y1, vddh_low.cx - tap_width // 2 + tap_width, tap_low.y2)
    high_tap = Box(vddh_high.cx - cut // 2 - around, tap_high.y1, vddh_high.cx - cut // 2 - around + 2 * tap_width, tap_high.y2)
    low_cuts = tie(canvas, "n", low_tap)
    high_cuts = tie(canvas, "n", high_tap)
    sheet.rect("Metal1", Box(vddh_low.x1, low_cuts[0].y1 - n("M1.c1"), vddh_low.x2, vddh_low.y2))
    sheet.rect("Metal1", Box(vddh_high.x1, vddh_high.y1, vddh_high.x2, high_cuts[0].y2 + n("M1.c1")))

    cap = n("Gat.c")

    # MP_I3 and MP_I2 gate column, its nl3 contact between them, and the poly on to the isolated nMOS
    poly(sheet, column, column.y1 - cap, upper.gates[0].y2 + cap)
    nl3_pad = gate_contact(sheet, column.cx, contact_y)
    link_low = max(lower.y2, out_n.y2) + n("Gat.d")
    link_high = link_low + n("Gat.a")
    pad_poly_low = contact_y - cut // 2 - n("Cnt.d")
    if pad_poly_low - link_high < n("Gat.b"):
        sheet.rect("GatPoly", Box(nl3_pad.cx - cut // 2 - n("Cnt.d"), link_low, nl3_pad.cx - cut // 2 + cut + n("Cnt.d"), pad_poly_low))
    if clamp_n.y1 - link_high < n("Gat.d"):
        raise LayoutError(f"{canvas.name}: no room for the nl3 poly between MN_I3 and MN_I2")
    sheet.rect("GatPoly", Box(column.x1, link_low, out_n.gates[0].x2, link_high))
    poly(sheet, out_n.gates[0], out_n.gates[0].y1 - cap, clamp_n.gates[0].y2 + cap)

    # ML4's gate up past MP_I2 to its contact beside nr3
    keeper_y = rules.snap_up(upper.y2 + n("Cnt.e") + cut // 2)
    poly(sheet, keeper, keeper.y1 - cap, keeper_y)
    keeper_pad = gate_contact(sheet, keeper.cx, keeper_y)
    nr3_strip = upper.strips[0]
    sheet.rect("Metal1", Box(keeper_pad.x1, keeper_pad.y1, nr3_strip.x2, keeper_pad.y1 + n("M1.a")))
    sheet.rect("Metal1", Box(nr3_strip.x1, nr3_strip.y1, nr3_strip.x2, keeper_pad.y1 + n("M1.a")))

    # isolated sources and tie to the VDD rail
    for strip in (out_n.strips[0], clamp_n.strips[1]):
        sheet.rect("Metal1", Box(strip.x1, min(strip.y1, mid), strip.x2, max(strip.y2, mid)))
    tie_metal = Box(tie_cuts[0].x1, tie_cuts[0].y1 - n("M1.c1"), tie_cuts[-1].x2, mid)
    sheet.rect("Metal1", tie_metal)

    points = {"nl3_pad": nl3_pad, "nl3_drain": lower.strips[0], "nr3": upper.strips[0], "nr3_iso": clamp_n.strips[0],
              "y": lower.strips[2], "y_iso": out_n.strips[1], "vddh_low": vddh_low, "vddh_high_tap": high_cuts}
    return Island(lower, upper, out_n, clamp_n, buried, well, hole, points)


def island_nets(sheet, wells, island):
    """VDDH from the island to its Metal3 bar, nl3 and nr3 from the cascode wells to the island and the
    isolated PWell, and Y between I3's two devices. Returns Y's pin."""
    n, rules, fr = sheet.nm, sheet.rules, sheet.frame
    mid = fr.middle
    rail_half = fr.rail_width // 2
    pad_height = via_pad_height(sheet)
    below = mid - rail_half - n("M1.b")
    via_below = below - n("V1.c1") - n("V1.a") // 2
    pitch = n("Mn.a") + n("Mn.b")
    points = island.points

    # VDDH: the lower source column up to the bar, the upper ntap down to it
    strip = points["vddh_low"]
    sheet.rect("Metal1", Box(strip.x1, strip.y1, strip.x2, below))
    route(sheet, [(strip.cx, via_below, 2), (strip.cx, mid, 2), (strip.cx, mid, 3)], first="strip")
    cuts = points["vddh_high_tap"]
    stub_x = cuts[-1].cx
    route(sheet, [(stub_x, cuts[-1].cy, 2), (stub_x, mid, 2), (stub_x, mid, 3)], first="strip")

    # nl3: from the nl3 well's tie over the rail to MP_I3's gate contact, down to ML4's drain
    nl3_pad = points["nl3_pad"]
    nl3_level = nl3_pad.cy
    link = wells.nl3
    source = wells.lower.strips[1]
    drain = points["nl3_drain"]
    sheet.rect("Metal1", Box(drain.x1, drain.y1, drain.x2, below))
    nl3 = [(source.cx, link.cy, 2), (source.cx, nl3_level, 2), (nl3_pad.cx, nl3_level, 2)]
    route(sheet, nl3, first="strip", last="pad")
    route(sheet, [(drain.cx, nl3_level, 2), (drain.cx, via_below, 2)], last="strip")

    # nr3: from the nr3 well's tie down to MP_I2's drain, on over the island to MN_I2's drain
    link = wells.nr3
    source = wells.upper.strips[1]
    drain = points["nr3"]
    nr3_level = nl3_level + pitch + n("Mn.b")
    clamp = points["nr3_iso"]
    over = rules.snap_up(cuts[-1].cy + pad_height // 2 + n("Mn.b") + n("Mn.a") // 2 + n("Mn.b"))
    clamp_via = mid + rail_half + n("M1.b") + rules.snap_up(-(-rules.nm2("M1.d") // (n("V1.a") + 2 * n("V1.c")))) // 2
    route(sheet, [(source.cx, link.cy, 2), (source.cx, nr3_level, 2), (drain.cx, nr3_level, 2), (drain.cx, over, 2),
                  (clamp.cx, over, 2), (clamp.cx, clamp_via, 2)], first="strip")
    via(sheet.canvas, 1, drain.cx, drain.cy, lower=True, upper=True)
    via(sheet.canvas, 1, clamp.cx, clamp_via, lower=True, upper=True, area="lower")

    # Y: MP_I3's drain to MN_I3's drain over the isolated PWell
    y_p, y_n = points["y"], points["y_iso"]
    sheet.rect("Metal1", Box(y_p.x1, y_p.y1, y_p.x2, below))
    sheet.rect("Metal1", Box(y_n.x1, y_n.y1, y_n.x2, below))
    route(sheet, [(y_p.cx, via_below, 2), (y_n.cx, via_below, 2)], first="strip", last="strip")

    # Y's pin: MN_I3's drain, widened and run down for two Via1 sites beside the isolated PWell
    half = (n("Cnt.a") + 2 * n("M1.c1")) // 2
    sites = n("V1.a") + n("V1.b") + pad_height
    return sheet.canvas.pin("Y", "Metal1", Box(y_n.cx - half, below - sites, y_n.cx + half, below), direction="OUTPUT")


@dataclass
class Lane:
    """Rows of one half of the cell: the nets from the cell's edge toward the middle, and the couplers they
    make, each as (driver, node, indices of the node's rows). The driver's rows start at x bus, on the
    driver's own Metal2, which crosses them all. heads are short couplers, each as (driver, node, index),
    drawn at the start of a node row of another coupler, which then starts after it."""
    lower: bool
    driver: str
    bus: int
    nets: list
    couplers: dict
    heads: dict


def lane_rows(sheet, lower):
    """The y range of each row of a half, from the cell's edge toward the middle. The rows keep one pitch,
    and the row nearest the Metal3 keep-out band ends on it, so that every row below it carries Metal3."""
    n, fr = sheet.nm, sheet.frame
    step = n("Mn.a") + n("Mn.b")
    keep = fr.supply_keepout(0, "VDDIO")
    top = keep.y1
    first = top - n("Mn.a")
    while first - step >= n("Mn.b"):
        first -= step
    rows = []
    y = first
    while y + n("Mn.a") <= fr.middle - n("Mn.b") // 2 - n("Mn.a") // 2:
        rows.append((y, y + n("Mn.a")))
        y += step
    if lower:
        return rows
    return [(fr.height - high, fr.height - low) for low, high in rows]


def couplers(sheet, lanes, lengths, drawn, bare=()):
    """Draw the couplers of each lane and return where the longest one ends. lengths gives each coupler's
    length along x in nm.

    A lane's rows alternate between its driver and the ladder nodes it kicks. Every driver row starts on
    the driver's own Metal2; a coupler's node rows start past it, run for the coupler's length and end on
    the node's bus, and the driver rows beside them run as far. bare names couplers whose node rows are
    left out."""
    from .mom import Bus, Finger, draw

    n, fr = sheet.nm, sheet.frame
    bus_width = n("V1.a") + 2 * n("V1.c1")
    gap = max(n("M1.b"), n("Mn.b"))
    rail_half = fr.rail_width // 2
    edge = n("Mn.b")
    keep = fr.supply_keepout(0, "VDDIO")
    bands = {
        "Metal1": [(rail_half + n("M1.b"), fr.middle - rail_half - n("M1.b")),
                   (fr.middle + rail_half + n("M1.b"), fr.height - rail_half - n("M1.b"))],
        "Metal2": [(edge, fr.height - edge)],
        "Metal3": [(edge, keep.y1), (keep.y2, fr.height - edge)],
    }
    ends = []
    for lane in lanes:
        rows = lane_rows(sheet, lane.lower)
        if len(rows) < len(lane.nets):
            raise LayoutError(f"{sheet.canvas.name}: a half of the cell holds {len(rows)} coupler rows, not {len(lane.nets)}")
        fingers, buses = [], []
        x_start = lane.bus - bus_width // 2
        start = x_start + bus_width + gap
        reach = [start] * len(lane.nets)
        for name, (driver, node, indices) in lane.couplers.items():
            end = start + lengths[name]
            for index in indices:
                reach[index] = max(reach[index], end)
                for side in (index - 1, index + 1):
                    if 0 <= side < len(lane.nets) and lane.nets[side] == driver:
                        reach[side] = max(reach[side], end)
            low = min(rows[index][0] for index in indices)
            high = max(rows[index][1] for index in indices)
            buses.append(Bus(node, end, end + bus_width, low, high, layers=("Metal2", "Metal3")))
            ends.append(end + bus_width)
        skipped = {node for name, (driver, node, indices) in lane.couplers.items() if name in bare}
        skipped |= {node for name, (driver, node, index) in lane.heads.items() if name in bare}
        after = {}
        for name, (driver, node, index) in lane.heads.items():
            end = start + lengths[name]
            fingers.append(Finger(node, rows[index][0], rows[index][1], start, end))
            after[index] = end + gap
        for index, net in enumerate(lane.nets):
            left = x_start if net == lane.driver else after.get(index, start)
            fingers.append(Finger(net, rows[index][0], rows[index][1], left, reach[index]))
        draw(sheet.canvas, fingers, buses, bands, drawn, name=", ".join(lane.couplers), bare=skipped)
    return max(ends)
