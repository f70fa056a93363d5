"""MOS transistors, ties, contacts and vias, drawn from the rule table.

Transistors lie with their diffusion along x and their gates along y. A device's
origin is the lower left corner of its Activ.
"""

from dataclasses import dataclass

from .canvas import Box, LayoutError, span


@dataclass
class Mos:
    name: str
    kind: str
    oxide: str
    activ: Box
    gates: list
    sd: list
    pads: list
    strap: Box = None
    columns: list = None
    implant: Box = None
    oxide_box: Box = None


def geometry(rules, oxide, width=None):
    """The distances that set a transistor's pitch, in nm.

    A device narrower than a contact with its enclosure gets dogbone pads at its
    contacts, which must clear the gate's end caps by the poly-to-Activ space."""
    cut, around, to_gate = rules.nm("Cnt.a"), rules.nm("Cnt.c"), rules.nm("Cnt.f")
    if width is not None and width < cut + 2 * around:
        to_gate = max(to_gate, around + rules.nm("Gat.d"))
    end = max(rules.nm("Act.c"), around + cut + to_gate)
    inner = max(2 * to_gate + cut, rules.nm("Gat.b1") if oxide == "hv" else rules.nm("Gat.b"))
    return end, inner


def least_length(rules, kind, oxide):
    if oxide == "hv":
        return rules.nm("Gat.a3") if kind == "nmos" else rules.nm("Gat.a4")
    return rules.nm("Gat.a1") if kind == "nmos" else rules.nm("Gat.a2")


def activ_length(rules, oxide, length, fingers, width=None):
    end, inner = geometry(rules, oxide, width)
    return 2 * end + fingers * length + (fingers - 1) * inner


def gate_reach(rules):
    """How far a gate contact's Metal1 pad reaches past the Activ edge."""
    cut = rules.nm("Cnt.a")
    pad = gate_pad(rules, Box(0, 0, cut, cut), "top")
    return gate_cut_offset(rules) + pad.height


def strap_reach(rules):
    """How far a gate strap's poly reaches past the Activ edge."""
    return gate_cut_offset(rules) + rules.nm("Cnt.a") + rules.nm("Cnt.d")


def gate_cut_offset(rules):
    """Distance from the Activ edge to a gate contact. The contact's Metal1 must clear the drain strips too."""
    strip_overhang = rules.nm("M1.c1") - rules.nm("Cnt.c")
    return max(rules.nm("Cnt.e"), strip_overhang + rules.nm("M1.b") + rules.nm("M1.c"))


def cuts_along(rules, low, high, cut, space, around):
    """Centres of as many cuts as fit between low and high, each enclosed by around."""
    room = high - low - 2 * around
    count = (room + space) // (cut + space)
    if count < 1:
        raise LayoutError(f"no room for a {cut} nm cut in {high - low} nm")
    used = count * cut + (count - 1) * space
    start = rules.snap_down(low + around + (room - used) // 2)
    return [start + cut // 2 + n * (cut + space) for n in range(count)]


def mos(canvas, name, kind, oxide, width, length, fingers, x, y, gate_side="top", cuts=None, contacted=None, cut_x=()):
    """Draw a transistor of fingers gates of width x length nm at Activ corner (x, y).

    The gates are joined by a poly strap on gate_side ("top", "bottom" or None for bare
    fingers with end caps). cuts lists the fingers that get a gate contact (all by default),
    and contacted the source and drain columns that get contacts (all by default).
    cut_x adds gate contacts at other x positions, lengthening the strap to reach them."""
    rules = canvas.rules
    if kind not in ("nmos", "pmos") or oxide not in ("lv", "hv"):
        raise LayoutError(f"{name}: no device {oxide} {kind}")
    if length < least_length(rules, kind, oxide):
        raise LayoutError(f"{name}: L = {length} nm is below the kit's least gate length")
    if fingers < 1:
        raise LayoutError(f"{name}: needs at least one finger")
    cut, around = rules.nm("Cnt.a"), rules.nm("Cnt.c")
    if width < rules.nm("Act.a"):
        raise LayoutError(f"{name}: W = {width} nm is below the least Activ width")
    dogbone = width < cut + 2 * around
    end, inner = geometry(rules, oxide, width)
    total = activ_length(rules, oxide, length, fingers, width)
    activ = canvas.rect("Activ", Box(x, y, x + total, y + width))

    # gate fingers
    gates = []
    left = x + end
    for _ in range(fingers):
        gates.append(Box(left, y, left + length, y + width))
        left += length + inner
    columns = [x + around + cut // 2] + [gate.x2 + inner // 2 for gate in gates[:-1]] + [x + total - around - cut // 2]
    columns = [rules.snap_down(column) for column in columns]

    # strap and gate contacts
    poly_around, cap = rules.nm("Cnt.d"), rules.nm("Gat.c")
    offset = gate_cut_offset(rules) + (max(0, cut + 2 * around - width) + 1) // 2
    offset = rules.snap_up(offset)
    pads, strap = [], None
    if gate_side is None:
        for gate in gates:
            canvas.rect("GatPoly", Box(gate.x1, y - cap, gate.x2, y + width + cap))
    else:
        if gate_side == "top":
            cut_y1 = y + width + offset
        elif gate_side == "bottom":
            cut_y1 = y - offset - cut
        else:
            raise LayoutError(f"{name}: gate side {gate_side}")
        pad_width = cut + 2 * poly_around
        strap = Box(gates[0].cx - pad_width // 2, cut_y1 - poly_around,
                    gates[-1].cx - pad_width // 2 + pad_width, cut_y1 + cut + poly_around)
        for x_extra in cut_x:
            strap = strap.union(Box(x_extra - pad_width // 2, strap.y1, x_extra - pad_width // 2 + pad_width, strap.y2))
        strap = Box(rules.snap_down(strap.x1), strap.y1, rules.snap_up(strap.x2), strap.y2)
        for gate in gates:
            low, high = (y - cap, strap.y2) if gate_side == "top" else (strap.y1, y + width + cap)
            canvas.rect("GatPoly", Box(gate.x1, low, gate.x2, high))
        canvas.rect("GatPoly", strap)
        chosen = range(fingers) if cuts is None else cuts
        for centre in [gates[index].cx for index in chosen] + list(cut_x):
            cut_x1 = rules.snap_down(centre - cut // 2)
            box = canvas.rect("Cont", Box(cut_x1, cut_y1, cut_x1 + cut, cut_y1 + cut))
            pads.append(canvas.rect("Metal1", gate_pad(rules, box, gate_side)))

    # source and drain columns
    metal_end = rules.nm("M1.c1")
    contacted = range(fingers + 1) if contacted is None else contacted
    sd = []
    pad = cut + 2 * around
    low = rules.snap_down(y + width // 2 - pad // 2) if dogbone else y
    ys = cuts_along(rules, low, low + pad if dogbone else y + width, cut, rules.nm("Cnt.b"), around)
    for index, cx in enumerate(columns):
        if index not in contacted:
            sd.append(None)
            continue
        if dogbone:
            canvas.rect("Activ", Box(cx - pad // 2, low, cx - pad // 2 + pad, low + pad))
        for cy in ys:
            canvas.rect("Cont", Box(cx - cut // 2, cy - cut // 2, cx + cut // 2, cy + cut // 2))
        strip = Box(cx - cut // 2, ys[0] - cut // 2 - metal_end, cx + cut // 2, ys[-1] + cut // 2 + metal_end)
        sd.append(canvas.rect("Metal1", strip))

    device = Mos(name, kind, oxide, activ, gates, sd, pads, strap=strap, columns=columns)

    # implants and oxide
    hv = oxide == "hv"
    if kind == "pmos":
        gate_margin = rules.nm("pSD.i1" if hv else "pSD.i")
        device.implant = canvas.rect("pSD", activ.grown(rules.nm("pSD.c"), gate_margin))
    if hv:
        over_gate = rules.nm("TGO.c")
        device.oxide_box = activ.grown(max(rules.nm("TGO.a"), over_gate - end), over_gate)
    return device


def gate_pad(rules, cut, side):
    """Metal1 over a gate contact: flush on the side toward the Activ, lengthened away from it to the least area."""
    end, flush = rules.nm("M1.c1"), rules.nm("M1.c")
    width = cut.width + 2 * end
    height = rules.snap_up(max(cut.height + flush + end, -(-rules.nm2("M1.d") // width)))
    if side == "top":
        return Box(cut.x1 - end, cut.y1 - flush, cut.x2 + end, cut.y1 - flush + height)
    return Box(cut.x1 - end, cut.y2 + flush - height, cut.x2 + end, cut.y2 + flush)


def stretched(rules, box, area_rule, along):
    """Lengthen box about its centre along x or y until it meets the least area."""
    least = rules.nm2(area_rule)
    if box.width * box.height >= least:
        return box
    if along == "x":
        need = rules.snap_up(int(-(-least // box.height)))
        grow = rules.snap_up(-(-(need - box.width) // 2))
        return Box(box.x1 - grow, box.y1, box.x2 + grow, box.y2)
    need = rules.snap_up(int(-(-least // box.width)))
    grow = rules.snap_up(-(-(need - box.height) // 2))
    return Box(box.x1, box.y1 - grow, box.x2, box.y2 + grow)


def tie(canvas, kind, activ, metal=True, cut_pitch=None):
    """A row of contacts on an Activ strip: a ptap (kind 'p', under pSD) or an ntap ('n')."""
    rules = canvas.rules
    canvas.rect("Activ", activ)
    cut, around, space = rules.nm("Cnt.a"), rules.nm("Cnt.c"), rules.nm("Cnt.b")
    horizontal = activ.width >= activ.height
    if horizontal:
        centres = cuts_along(rules, activ.x1, activ.x2, cut, space, around) if cut_pitch is None else pitched(activ.x1, activ.x2, cut_pitch, cut, around)
        cy = rules.snap_down(activ.cy)
        cuts = [Box(cx - cut // 2, cy - cut // 2, cx + cut // 2, cy + cut // 2) for cx in centres]
    else:
        centres = cuts_along(rules, activ.y1, activ.y2, cut, space, around) if cut_pitch is None else pitched(activ.y1, activ.y2, cut_pitch, cut, around)
        cx = rules.snap_down(activ.cx)
        cuts = [Box(cx - cut // 2, cy - cut // 2, cx + cut // 2, cy + cut // 2) for cy in centres]
    for box in cuts:
        canvas.rect("Cont", box)
    if kind == "p":
        canvas.rect("pSD", activ.grown(rules.nm("pSD.c1")))
    elif kind != "n":
        raise LayoutError(f"no tie of kind {kind}")
    if metal:
        end = rules.nm("M1.c1")
        strip = span(cuts)
        strip = strip.grown(end, 0) if horizontal else strip.grown(0, end)
        canvas.rect("Metal1", strip)
    return cuts


def pitched(low, high, pitch, cut, around):
    """Cut centres on a fixed pitch, the first half a pitch from low, that keep their enclosure."""
    centres, centre = [], low + pitch // 2
    while centre + cut // 2 + around <= high:
        if centre - cut // 2 - around >= low:
            centres.append(centre)
        centre += pitch
    if not centres:
        raise LayoutError(f"no cut fits between {low} and {high} on a {pitch} nm pitch")
    return centres


def via(canvas, level, cx, cy, lower=True, upper=True, along="y", area=False):
    """A Via1 (level 1) or Via2 (level 2) at (cx, cy).

    Each pad is drawn only when asked: a pad that a wire or a device strip already
    provides is left out, so that no wider metal is added next to a neighbour. A pad
    has the side enclosure across along and the endcap enclosure along it, and with
    area it is lengthened along it to the least area of a lone piece of metal."""
    rules = canvas.rules
    cut_rule, below, above = {1: ("V1.a", "Metal1", "Metal2"), 2: ("Vn.a", "Metal2", "Metal3")}[level]
    cut = rules.nm(cut_rule)
    half = cut // 2
    box = canvas.rect(f"Via{level}", Box(cx - half, cy - half, cx - half + cut, cy - half + cut))
    lower_enclosure = (rules.nm("V1.c"), rules.nm("V1.c1")) if level == 1 else (rules.nm("Vn.c"), rules.nm("Vn.c1"))
    upper_enclosure = (rules.nm(f"M{level + 1}.c"), rules.nm(f"M{level + 1}.c1"))
    enclosures = {below: lower_enclosure, above: upper_enclosure}
    pads = []
    for metal, wanted in ((below, lower), (above, upper)):
        if not wanted:
            continue
        side, end = enclosures[metal]
        side = max(side, (rules.nm("M1.a" if metal == "Metal1" else "Mn.a") - cut + 1) // 2)
        pad = box.grown(side, end) if along == "y" else box.grown(end, side)
        pad = Box(rules.snap_down(pad.x1), rules.snap_down(pad.y1), rules.snap_up(pad.x2), rules.snap_up(pad.y2))
        if area is True or area == ("lower" if metal == below else "upper"):
            pad = stretched(rules, pad, "M1.d" if metal == "Metal1" else "Mn.d", along)
        pads.append(canvas.rect(metal, pad))
    return pads


def wire(canvas, layer, points, width):
    """A Manhattan path through points, each segment drawn as a rectangle with square ends."""
    half = width // 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise LayoutError(f"{canvas.name}: {layer} wire segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        box = Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + (width - half), max(y1, y2) + (width - half))
        boxes.append(canvas.rect(layer, box))
    return boxes


def stack(canvas, x, y, top=2, lower=True):
    """Vias from Metal1 up to Metal(top + 1) at (x, y), each metal padded to its least area.

    Metal2 pads are lengthened along y and Metal3 pads along x, the directions in which the
    cell runs its wires on those layers."""
    for level in range(1, top + 1):
        via(canvas, level, x, y, lower=lower if level == 1 else False, upper=True, area="upper" if level > 1 else True,
            along="y" if level == 1 else "x")


@dataclass
class Row:
    kind: str
    activ: list
    gates: list
    columns: list
    strips: list
    edges: list
    side: str

    @property
    def x1(self):
        return min(box.x1 for box in self.activ)

    @property
    def x2(self):
        return max(box.x2 for box in self.activ)

    @property
    def y1(self):
        return min(box.y1 for box in self.activ)

    @property
    def y2(self):
        return max(box.y2 for box in self.activ)


def contact_reach(rules, narrow=False):
    """Distance from a gate to the middle of the contact column beside it."""
    cut = rules.nm("Cnt.a")
    to_gate = rules.nm("Cnt.f")
    if narrow:
        to_gate = max(to_gate, rules.nm("Cnt.c") + rules.nm("Gat.d"))
    return to_gate + cut // 2


def row(canvas, kind, x, edge, side, widths, length, spaces, contacted, window=None):
    """Gates of one length in one diffusion, each with its own width, aligned on one edge.

    The diffusion starts at x and grows from edge upwards (side "bottom") or downwards
    (side "top"); edge may also list one edge for each gate, for a stepped diffusion. spaces holds the gaps along x: the left end, the space between each
    pair of gates and the right end. contacted says which of the len(widths) + 1
    terminals get contacts, and window limits the y range of their Metal1 strips. A
    terminal beside a gate narrower than a contact with its enclosure gets a dogbone pad,
    for which the caller must leave the wider spaces of contact_reach(narrow=True).
    No poly is drawn: gates returns the channel boxes."""
    rules = canvas.rules
    if len(spaces) != len(widths) + 1 or len(contacted) != len(widths) + 1:
        raise LayoutError(f"{canvas.name}: a row of {len(widths)} gates needs {len(widths) + 1} spaces and terminals")
    cut, around = rules.nm("Cnt.a"), rules.nm("Cnt.c")
    pad = cut + 2 * around

    edges = list(edge) if isinstance(edge, (list, tuple)) else [edge] * len(widths)

    def extent(width, at):
        return (at, at + width) if side == "bottom" else (at - width, at)

    gates, left = [], x + spaces[0]
    for width, space, at in zip(widths, spaces[1:], edges):
        low, high = extent(width, at)
        gates.append(Box(left, low, left + length, high))
        left += length + space
    right_end = gates[-1].x2 + spaces[-1]
    columns = [x + spaces[0] - contact_reach(rules, widths[0] < pad)]
    for gate, space in zip(gates[:-1], spaces[1:-1]):
        columns.append(rules.snap_down(gate.x2 + space // 2))
    columns.append(gates[-1].x2 + contact_reach(rules, widths[-1] < pad))

    # diffusion: where two gates differ in width, the wider part keeps Act.c beside its gate and
    # the narrower part runs on under it, clear of the narrower gate's poly by Gat.d
    lefts = [x] + [None] * (len(gates) - 1)
    rights = [None] * (len(gates) - 1) + [right_end]
    for index in range(1, len(gates)):
        a, b = gates[index - 1], gates[index]
        if (a.y1, a.y2) == (b.y1, b.y2):
            rights[index - 1] = lefts[index] = columns[index]
            continue
        if a.y1 <= b.y1 and a.y2 >= b.y2:
            step = rules.snap_up(a.x2 + rules.nm("Act.c"))
            if b.x1 - step < rules.nm("Gat.d"):
                raise LayoutError(f"{canvas.name}: no room for a step in the diffusion between gates at {a.x1} and {b.x1}")
            rights[index - 1], lefts[index] = step, a.x2
        elif b.y1 <= a.y1 and b.y2 >= a.y2:
            step = rules.snap_down(b.x1 - rules.nm("Act.c"))
            if step - a.x2 < rules.nm("Gat.d"):
                raise LayoutError(f"{canvas.name}: no room for a step in the diffusion between gates at {a.x1} and {b.x1}")
            rights[index - 1], lefts[index] = b.x1, step
        else:
            raise LayoutError(f"{canvas.name}: neither of the gates at {a.x1} and {b.x1} spans the other's width")
    activ = [canvas.rect("Activ", Box(left, gate.y1, right, gate.y2)) for left, right, gate in zip(lefts, rights, gates)]

    # contacts and strips
    strips = []
    for index, cx in enumerate(columns):
        if not contacted[index]:
            strips.append(None)
            continue
        beside = [gates[k] for k in (index - 1, index) if 0 <= k < len(gates)]
        low, high = max(gate.y1 for gate in beside), min(gate.y2 for gate in beside)
        if high - low < pad:
            low, high = (low, low + pad) if side == "bottom" else (high - pad, high)
            activ.append(canvas.rect("Activ", Box(cx - pad // 2, low, cx - pad // 2 + pad, high)))
        low, high = low + around, high - around
        if window is not None:
            low, high = max(low, window[0] + rules.nm("M1.c1")), min(high, window[1] - rules.nm("M1.c1"))
        centres = cuts_along(rules, low, high, cut, rules.nm("Cnt.b"), 0)
        for cy in centres:
            canvas.rect("Cont", Box(cx - cut // 2, cy - cut // 2, cx - cut // 2 + cut, cy - cut // 2 + cut))
        end = rules.nm("M1.c1")
        strips.append(canvas.rect("Metal1", Box(cx - cut // 2, centres[0] - cut // 2 - end, cx - cut // 2 + cut,
                                                centres[-1] - cut // 2 + cut + end)))
    return Row(kind, activ, gates, columns, strips, edges, side)
