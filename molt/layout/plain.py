"""Drawing of the plain cascoded shifter: the input column, the nMOS cascodes, the cascode wells shared with the
improved shifter's ladder, and a VDDH island with the cross-coupled pair.

The lower half holds I1, the left foot ML1 with its precharge MLP and the nMOS cascode ML2; the upper half holds
the right foot MR1 with MRP and MR2. The island holds ML4 under the VDD rail and MR4 above it. Each gate of the
pair runs across the middle to a contact beside the other ladder's top node.
"""

from dataclasses import dataclass

from .canvas import NM_PER_UM, Box, Canvas, LayoutError
from .devices import contact_reach, row, tie, via, wire
from .frame import draw_frame, frame
from .ladder import Sheet, bar, cascode_wells, check_lengths, gate_contact, poly, route, spacing, via_pad_height


@dataclass
class Inputs:
    points: dict
    bias_columns: list
    well_x2: int
    cascode_x2: int
    ntap: tuple


def single(canvas, part, names):
    for name in names:
        if part[name].fingers != 1:
            raise LayoutError(f"{canvas.name}: the layout draws {name} with 1 finger(s), not the {part[name].fingers} of the drive table")


def input_column(sheet, part, x0):
    """I1 and both feet with their precharges in the kit's edge profile, the nMOS cascodes past the row well."""
    n, rules, fr, canvas = sheet.nm, sheet.rules, sheet.frame, sheet.canvas
    names = ("MN_I1", "MP_I1", "ML1", "MLP", "ML2", "MR1", "MRP", "MR2")
    single(canvas, part, names)
    length = check_lengths(canvas.name, [part[name] for name in names])
    sp = spacing(sheet, length)
    end, inner = sp["end"], sp["inner"]
    mid = fr.middle
    cap = n("Gat.c")
    rail_half = fr.rail_width // 2

    # rows: nMOS on the substrate ties' implant margin, pMOS hanging from the implant band
    tie_reach = rules.reach_nm("Activ.drawing")[3]
    y_n = tie_reach + n("pSD.c1") + n("pSD.j")
    top_tied = fr.implant_band[1] - n("pSD.i")
    p_floor = fr.row_well_bottom + n("NW.c")
    i1n, i1p = part["MN_I1"].width, part["MP_I1"].width
    ml1, mlp, mr1, mrp = (part[name].width for name in ("ML1", "MLP", "MR1", "MRP"))
    if y_n + max(i1n, ml1, mr1) + n("NW.d") > fr.row_well_bottom:
        raise LayoutError(f"{canvas.name}: an input nMOS comes closer than NW.d to the VDD NWell")
    if top_tied - max(i1p, mlp, mrp) < p_floor:
        raise LayoutError(f"{canvas.name}: an input pMOS is taller than the VDD NWell's half row")

    # lower half: in_b | I1 | VSS or VDD | ML1 or MLP | nl1
    spaces = [end, inner, end]
    lower_n = row(canvas, "nmos", x0, y_n, "bottom", [i1n, ml1], length, spaces, [True] * 3)
    lower_p = row(canvas, "pmos", x0, top_tied, "top", [i1p, mlp], length, spaces, [True] * 3,
                  window=(0, mid - rail_half - n("M1.b")))

    # upper half: VSS or VDD | MR1 or MRP | nr1, under the lower row's second gate
    upper_x0 = lower_n.columns[1] - (lower_n.columns[0] - x0)
    upper_n = row(canvas, "nmos", upper_x0, sheet.mirror(y_n), "top", [mr1], length, [end, end], [True] * 2)
    upper_p = row(canvas, "pmos", upper_x0, sheet.mirror(top_tied), "bottom", [mrp], length, [end, end], [True] * 2,
                  window=(mid + rail_half + n("M1.b"), fr.height))
    if upper_n.gates[0].x1 != lower_n.gates[1].x1:
        raise LayoutError(f"{canvas.name}: the feet of the two ladders are not in one column")

    # the gate contacts' tracks between nMOS and pMOS
    pad_half = via_pad_height(sheet) // 2
    clear = n("M1.b") - (n("Cnt.c") - n("M1.c1"))
    band_low, band_high = y_n + max(i1n, ml1), top_tied - max(i1p, mlp)
    track = rules.snap_down((band_low + band_high) // 2)
    if track - pad_half - clear < band_low or track + pad_half + clear > band_high:
        raise LayoutError(f"{canvas.name}: the band between the input nMOS and pMOS has no room for the gate contacts")
    upper_track = sheet.mirror(track)

    # poly: each nMOS gate runs on into the pMOS gate above or below it
    for gate, other in zip(lower_n.gates, lower_p.gates):
        poly(sheet, gate, gate.y1 - cap, other.y2 + cap)
    poly(sheet, upper_n.gates[0], upper_p.gates[0].y1 - cap, upper_n.gates[0].y2 + cap)

    # A: one contact between I1's and ML1's gates, on a poly strap that joins them
    a_x = lower_n.columns[1]
    strap_half = n("Cnt.a") // 2 + n("Cnt.d")
    strap = Box(lower_n.gates[0].x1, track - strap_half, lower_n.gates[1].x2, track + strap_half)
    a_height = rules.snap_up(n("V1.a") + n("V1.b") + via_pad_height(sheet))
    a_pad = gate_contact(sheet, a_x, track, strap, height=a_height, pin="A")

    # in_b on MR1's gate: a contact where the lower row has its VSS and VDD column
    in_b_x = upper_n.columns[0]
    in_b_strap = Box(in_b_x - strap_half, upper_track - strap_half, upper_n.gates[0].x2, upper_track + strap_half)
    in_b_pad = gate_contact(sheet, in_b_x, upper_track, in_b_strap)

    # drain bars across the bands
    ls, ps, us, qs = lower_n.strips, lower_p.strips, upper_n.strips, upper_p.strips
    in_b_bar = bar(sheet, lower_n.columns[0], ls[0].y2, ps[0].y1)
    nl1_bar = bar(sheet, lower_n.columns[2], ls[2].y2, ps[2].y1)
    nr1_bar = bar(sheet, upper_n.columns[1], qs[1].y2, us[1].y1)

    # sources to the rails
    sheet.rect("Metal1", Box(ls[1].x1, 0, ls[1].x2, ls[1].y2))
    sheet.rect("Metal1", Box(ps[1].x1, ps[1].y1, ps[1].x2, mid))
    sheet.rect("Metal1", Box(us[0].x1, us[0].y1, us[0].x2, fr.height))
    sheet.rect("Metal1", Box(qs[0].x1, mid, qs[0].x2, qs[0].y2))

    # in_b from I1's drains over the middle to MR1's contact
    route(sheet, [(in_b_bar.cx, track, 2), (in_b_bar.cx, upper_track, 2), (in_b_pad.cx, upper_track, 2)],
          first="strip", last="pad")

    # pMOS implants and the VDD NWell in the kit's profile
    p_right = max(lower_p.x2, upper_p.x2) + n("pSD.c")
    sheet.rect("pSD", fr.row_implant(p_right))
    sheet.rect("pSD", sheet.flipped(fr.row_implant(p_right)))
    well_x2 = max(lower_p.x2, upper_p.x2) + n("NW.c")
    tie_top = mid + tie_reach + n("NW.e")
    sheet.rect("NWell", fr.row_well(well_x2, fr.row_well_bottom, sheet.mirror(fr.row_well_bottom)))
    ntap = (0, well_x2 - n("NW.e"))
    if tie_top > sheet.mirror(fr.row_well_bottom):
        raise LayoutError(f"{canvas.name}: the rail's ntap leaves the VDD NWell")

    # nMOS cascodes in the PWell past the row well: nl1 | ML2 | nl2 below the rail, nr1 | MR2 | nr2 above it
    ml2, mr2 = part["ML2"].width, part["MR2"].width
    cascode_x = well_x2 + n("NW.d")
    lower_c = row(canvas, "nmos", cascode_x, y_n, "bottom", [ml2], length, [end, end], [True] * 2)
    upper_c = row(canvas, "nmos", cascode_x, sheet.mirror(y_n), "top", [mr2], length, [end, end], [True] * 2)
    for gate in (lower_c.gates[0], upper_c.gates[0]):
        poly(sheet, gate, gate.y1 - cap if gate.y2 < mid else gate.y2 + cap, mid)

    # nl1 and nr1: the foot's drain to the cascode's source, under and over the rows
    for foot, cascode, sign in ((ls[2], lower_c.strips[0], -1), (us[1], upper_c.strips[0], 1)):
        y = foot.y1 if sign < 0 else foot.y2 - n("M1.a")
        level = max(y, cascode.y1) if sign < 0 else min(y, cascode.y2 - n("M1.a"))
        sheet.rect("Metal1", Box(foot.x1, level, cascode.x2, level + n("M1.a")))

    # A leaves its pin on Metal2 along a column between the feet and the nMOS cascodes
    a_column = rules.snap_up(nr1_bar.x2 + n("Mn.b") + n("Mn.a") // 2)
    points = {"A": a_pad, "in_b": in_b_bar, "in_b_pad": in_b_pad, "nl1": nl1_bar, "nr1": nr1_bar,
              "nl2": lower_c.strips[1], "nr2": upper_c.strips[1], "track": track, "a_column": a_column}
    return Inputs(points, [lower_c.gates[0], upper_c.gates[0]], well_x2, max(lower_c.x2, upper_c.x2), ntap)


def comb(sheet, rows, left, right):
    """A metal coupler of rows along x on Metal2 and Metal3, each row one net of two, with a Metal2 bus at each end.

    rows lists (y, net) from one end; the nets alternate, the first net's bus stands at left and the second
    net's at right. Each row runs from its own bus to Mn.b short of the other, so that neighbouring rows
    overlap over the distance between the buses less twice a bus and its space."""
    n, canvas = sheet.nm, sheet.canvas
    width, gap = n("Mn.a"), n("Mn.b")
    reach = n("Vn.a") // 2 + n("Vn.c1")
    nets = [rows[0][1], rows[1][1]]
    if any(net != nets[index % 2] for index, (_, net) in enumerate(rows)):
        raise LayoutError(f"{canvas.name}: the rows of a coupler must alternate between two nets")
    clear = width // 2 + gap
    if right - left <= 2 * clear:
        raise LayoutError(f"{canvas.name}: the buses of a coupler stand too close for its rows to overlap")
    for bus, net in ((left, nets[0]), (right, nets[1])):
        ys = [y for y, owner in rows if owner == net]
        wire(canvas, "Metal2", [(bus, min(ys) - reach + width // 2), (bus, max(ys) + reach - width // 2)], width)
    for y, net in rows:
        x1, x2 = (left - reach, right - clear) if net == nets[0] else (left + clear, right + reach)
        for layer in ("Metal2", "Metal3"):
            sheet.rect(layer, Box(x1, y - width // 2, x2, y - width // 2 + width))
        via(canvas, 2, left if net == nets[0] else right, y, lower=False, upper=False)


@dataclass
class Pair:
    lower: object
    upper: object
    well: Box
    y_pin: Box
    nl3_gate: Box
    nl3_y: int
    nl3_column: int
    y_y: int
    y_column: int


def cross_pair(sheet, part, x, wells):
    """ML4 under the rail and MR4 above it on a VDDH island from x, with an ntap to the right of ML4.

    ML4 is nl3 | ML4 | VDDH and MR4 is VDDH | MR4 | Y. ML4's gate runs up to a contact at the height of the
    Y well's tie and MR4's gate down to one at the height of the nl3 well's tie, so that Metal1 joins each
    to its well across the PWell between them."""
    n, rules, fr, canvas = sheet.nm, sheet.rules, sheet.frame, sheet.canvas
    single(canvas, part, ("ML4", "MR4"))
    length = check_lengths(canvas.name, [part["ML4"], part["MR4"]])
    ml4, mr4 = part["ML4"].width, part["MR4"].width
    cut, around = n("Cnt.a"), n("Cnt.c")
    pad = cut + 2 * around
    mid = fr.middle
    rail_half = fr.rail_width // 2
    cap = n("Gat.c")

    def ends(width):
        return contact_reach(rules, width < pad) + cut // 2 + around

    # ML4 just under the rail's Metal1 clearance, MR4 mirrored above it
    reach_l = contact_reach(rules, ml4 < pad)
    strip_top = mid - rail_half - n("M1.b")
    lower_top = strip_top - (n("M1.c1") - around) if ml4 >= pad else strip_top - (pad - ml4) // 2 - (n("M1.c1") - around)
    lower_top = rules.snap_down(min(lower_top, mid - rail_half - n("M1.b")))
    lower = row(canvas, "pmos", x + n("NW.c"), lower_top, "top", [ml4], length, [ends(ml4), ends(ml4)], [True, True],
                window=(0, strip_top))
    gate_l = lower.gates[0]
    vddh_low = lower.strips[1]

    # MR4's gate clears ML4's diffusion by Gat.d, and MR4's diffusion clears ML4's gate by Gat.d
    activ_right = max(box.x2 for box in lower.activ)
    reach_r = contact_reach(rules, mr4 < pad)
    gate_x = rules.snap_up(max(activ_right + n("Gat.d"), gate_l.x2 + n("Gat.d") + ends(mr4)))
    upper_x0 = gate_x - ends(mr4)
    upper = row(canvas, "pmos", upper_x0, sheet.mirror(lower_top), "bottom", [mr4], length, [ends(mr4), ends(mr4)],
                [True, True], window=(mid + rail_half + n("M1.b"), fr.height))
    gate_r = upper.gates[0]
    if min(box.x1 for box in upper.activ) - gate_l.x2 < n("Gat.d"):
        raise LayoutError(f"{canvas.name}: ML4's gate passes too near MR4's diffusion")

    # gate contacts beside the wells' ties: ML4's up at the Y well's, MR4's down at the nl3 well's
    y_tie, nl3_tie = wells.nr3, wells.nl3
    y_contact = rules.snap_down(y_tie.cy)
    nl3_contact = rules.snap_down(nl3_tie.cy)
    lower_activ_low = min(box.y1 for box in lower.activ)
    upper_activ_high = max(box.y2 for box in upper.activ)
    poly_half = cut // 2 + n("Cnt.d")
    if nl3_contact + poly_half + n("Gat.d") > lower_activ_low or y_contact - poly_half - n("Gat.d") < upper_activ_high:
        raise LayoutError(f"{canvas.name}: the pair's gate contacts come too near the pair's diffusions")
    poly(sheet, gate_l, gate_l.y1 - cap, y_contact)
    poly(sheet, gate_r, nl3_contact, gate_r.y2 + cap)
    y_gate = gate_contact(sheet, gate_l.cx, y_contact)
    nl3_gate = gate_contact(sheet, gate_r.cx, nl3_contact)

    # ntap right of MR4's gate at ML4's height, joined to ML4's source on Metal1 over MR4's gate
    tap_width = max(pad, rules.snap_up(-(-rules.nm2("Act.d") // pad)))
    tap_x = rules.snap_up(max(gate_r.x2 + n("Gat.d"), activ_right + n("pSD.c") + n("pSD.d1")))
    tap_y = rules.snap_down(vddh_low.cy - pad // 2)
    tap = Box(tap_x, tap_y, tap_x + tap_width, tap_y + pad)
    cuts = tie(canvas, "n", tap)
    sheet.rect("Metal1", Box(vddh_low.x1, tap.y1 + around - n("M1.c1"), tap.x2 - around + n("M1.c1"),
                             tap.y2 - around + n("M1.c1")))
    if cuts[0].y1 - n("M1.c1") < vddh_low.y1 - n("M1.c1") - n("M1.b"):
        raise LayoutError(f"{canvas.name}: the island's ntap reaches below ML4's source strip")

    # island NWell and pMOS implant
    pmos_boxes = list(lower.activ) + list(upper.activ)
    well = Box(min(box.x1 for box in pmos_boxes) - n("NW.c"), min(box.y1 for box in lower.activ) - n("NW.c"),
               max(max(box.x2 for box in upper.activ) + n("NW.c"), tap.x2 + n("NW.e")),
               max(box.y2 for box in upper.activ) + n("NW.c"))
    sheet.rect("NWell", well)
    for diffusion in (lower, upper):
        gates, activ = diffusion.gates, diffusion.activ
        sheet.rect("pSD", Box(min(box.x1 for box in activ) - n("pSD.c"),
                              min(min(g.y1 for g in gates) - n("pSD.i"), min(box.y1 for box in activ) - n("pSD.c")),
                              max(box.x2 for box in activ) + n("pSD.c"),
                              max(max(g.y2 for g in gates) + n("pSD.i"), max(box.y2 for box in activ) + n("pSD.c"))))

    # VDDH: both sources to the Metal3 bar on one Metal2 column
    below = mid - rail_half - n("M1.b")
    above = mid + rail_half + n("M1.b")
    via_below = below - n("V1.c1") - n("V1.a") // 2
    via_above = above + n("V1.c1") + n("V1.a") // 2
    vddh_high = upper.strips[0]
    sheet.rect("Metal1", Box(vddh_low.x1, vddh_low.y1, vddh_low.x2, below))
    least = rules.snap_up(-(-rules.nm2("M1.d") // vddh_high.width))
    sheet.rect("Metal1", Box(vddh_high.x1, above, vddh_high.x2, max(vddh_high.y2, above + least)))
    route(sheet, [(vddh_low.cx, via_below, 2), (vddh_low.cx, mid, 2), (vddh_high.cx, mid, 2),
                  (vddh_high.cx, via_above, 2)], first="strip", last="strip")
    via(canvas, 2, vddh_low.cx, mid, lower=True, upper=False, along="x")

    # nl3: Metal2 from the well's node strip over the clamp's source to ML4's drain and MR4's gate contact
    drain_l = lower.strips[0]
    nl3_strip = wells.lower.strips[1]
    sheet.rect("Metal1", Box(drain_l.x1, nl3_contact - n("V1.a") // 2 - n("V1.c1"), drain_l.x2, drain_l.y2))
    route(sheet, [(nl3_strip.cx, nl3_contact, 2), (nl3_gate.cx, nl3_contact, 2)], first="strip", last="pad")
    via(canvas, 1, drain_l.cx, nl3_contact, lower=True, upper=False, along="x")

    # Y: Metal2 from the well's node strip to ML4's gate contact and down to MR4's drain, which is the pin
    drain_r = upper.strips[1]
    y_strip = wells.upper.strips[1]
    route(sheet, [(y_strip.cx, y_contact, 2), (drain_r.cx, y_contact, 2), (drain_r.cx, drain_r.cy, 2)],
          first="strip", last="strip")
    via(canvas, 1, y_gate.cx, y_contact, lower=False, upper=False)
    half = cut // 2 + n("M1.c1")
    sites = n("V1.a") + n("V1.b") + via_pad_height(sheet)
    y_pin = canvas.pin("Y", "Metal1", Box(drain_r.cx - half, drain_r.y1, drain_r.cx + half,
                                           max(drain_r.y2, drain_r.y1 + sites)), direction="OUTPUT")
    return Pair(lower, upper, well, y_pin, nl3_gate, nl3_contact, nl3_strip.cx, y_contact, y_strip.cx)


def draw_plain(cell, rules, couplers, values):
    n = rules.nm
    fr = frame(rules)
    canvas = Canvas(rules, cell.name)
    sheet = Sheet(canvas, rules, fr)
    part = {device.name: device for device in cell.devices}

    inputs = input_column(sheet, part, n("Act.b"))
    wells = cascode_wells(sheet, part, max(inputs.well_x2 + n("NW.b1"), inputs.cascode_x2 + n("NW.d")), inputs, None)
    pair = cross_pair(sheet, part, max(well.x2 for well in wells.wells) + n("NW.b1"), wells)
    couple(sheet, inputs, pair, couplers, values)

    width = pair.well.x2 + fr.high_well_side
    width_sites = -(-width // fr.site_width)
    draw_frame(canvas, fr, width_sites, vdd_ties=[inputs.ntap], supplies=("VDDH",))
    return canvas


# The coupling of one gap between two rows of a comb per length of overlap, Metal2 and Metal3 together, from an
# extraction of the first drawing of MOLT_LSC_X1 (9.82 fF over four gaps of 5.15 um).
COMB_FF_PER_UM = 0.47


def couple(sheet, inputs, pair, couplers, values):
    """Cup2 from in_b onto nl3 as a comb along the bottom edge, Cup1 from A onto Y along the top edge."""
    n, rules, fr = sheet.nm, sheet.rules, sheet.frame
    if set(couplers) != {"cup1", "cup2"}:
        raise LayoutError(f"{sheet.canvas.name}: the plain shifter draws the couplers cup1 and cup2, not {', '.join(couplers)}")
    pitch = n("Mn.a") + n("Mn.b")
    first = rules.snap_up(n("Mn.b") // 2 + n("Mn.a") // 2 + n("Vn.c1"))
    points = inputs.points

    def buses_apart(name, gaps):
        overlap = round(values[name] / (gaps * COMB_FF_PER_UM) * NM_PER_UM)
        return rules.snap_up(overlap + 2 * (n("Mn.a") // 2 + n("Mn.b")))

    # Cup2: five rows from the bottom edge, in_b's bus past the row well and nl3's on nl3's Metal2
    in_b, nl3 = couplers["cup2"]
    rows = [(first + index * pitch, in_b if index % 2 == 0 else nl3) for index in range(5)]
    left = inputs.well_x2 + n("Mn.b") + n("Mn.a")
    right = left + buses_apart("cup2", 4)
    if right > pair.nl3_gate.x1 - n("Mn.b") - n("Mn.a"):
        raise LayoutError(f"{sheet.canvas.name}: Cup2 reaches past MR4's gate contact")
    comb(sheet, rows, left, right)
    route(sheet, [(right, rows[-2][0], 2), (right, pair.nl3_y, 2), (max(right, pair.nl3_column), pair.nl3_y, 2)])
    bar_x = points["in_b"].cx
    route(sheet, [(bar_x, points["track"], 2), (bar_x, rows[0][0], 2), (bar_x, rows[0][0], 3), (left, rows[0][0], 3)],
          first="strip")

    # Cup1: three rows from the top edge, A's bus on the Metal2 that leaves A's pin, Y's on Y's Metal2
    a_net, y_net = couplers["cup1"]
    top = fr.height - first
    rows = [(top - index * pitch, a_net if index % 2 == 0 else y_net) for index in range(3)]
    a_pad = points["A"]
    left = points["a_column"]
    right = left + buses_apart("cup1", 2)
    route(sheet, [(a_pad.cx, a_pad.cy, 2), (left, a_pad.cy, 2), (left, rows[-1][0], 2)], first="pad")
    comb(sheet, rows, left, right)
    route(sheet, [(right, rows[1][0], 2), (right, pair.y_y, 2), (max(right, pair.y_column), pair.y_y, 2)])
