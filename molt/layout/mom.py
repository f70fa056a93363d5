"""Interdigitated metal couplers: rows of fingers on Metal1, Metal2 and Metal3, and buses that join a net's rows.

All three layers keep the row pitch of Metal2 and Metal3 at their least width and space, so that a row
carries one net on every layer and its pieces join through Via1 and Via2 where they overlap. A row is cut
where it would come closer than the layer's space to metal already drawn or to a bus of another net, and a
piece that then reaches no metal of its own net, directly or through the other layers, is left out.
"""

from dataclasses import dataclass

from .canvas import Box, Groups, LayoutError, touching

LAYERS = ("Metal1", "Metal2", "Metal3")
CUTS = {("Metal1", "Metal2"): ("Via1", "V1.a", "V1.b"), ("Metal2", "Metal3"): ("Via2", "Vn.a", "Vn.b")}


@dataclass
class Finger:
    net: str
    y1: int
    y2: int
    x1: int
    x2: int
    layers: tuple = LAYERS


@dataclass
class Bus:
    net: str
    x1: int
    x2: int
    y1: int
    y2: int
    layers: tuple = LAYERS


def space(rules, layer):
    return rules.nm("M1.b" if layer == "Metal1" else "Mn.b")


def grown(rules, layer, box):
    return box.grown(space(rules, layer))


def overlaps(a, b):
    return a.x1 < b.x2 and b.x1 < a.x2 and a.y1 < b.y2 and b.y1 < a.y2


def cut(interval, blocks):
    """The parts of interval (x1, x2) left after removing each (x1, x2) in blocks."""
    parts = [interval]
    for low, high in sorted(blocks):
        kept = []
        for a, b in parts:
            if high <= a or low >= b:
                kept.append((a, b))
                continue
            if low > a:
                kept.append((a, low))
            if high < b:
                kept.append((high, b))
        parts = kept
    return parts


def draw(canvas, fingers, buses, bands, drawn, name="", bare=()):
    """Draw fingers and buses on the layers whose bands hold them and return the pieces drawn.

    bands maps each layer to the (y1, y2) ranges it may use. drawn maps each layer to (box, net)
    pairs of metal already on the canvas: a piece keeps the layer's space from metal of other nets,
    and one that touches metal of its own net is joined to that net. A piece is drawn only if it is
    joined, directly or through pieces of its net, and bare lists nets whose fingers are left out
    though their buses stay."""
    rules = canvas.rules
    height = {"Metal1": rules.nm("V1.a") + 2 * rules.nm("V1.c"), "Metal2": rules.nm("Mn.a"), "Metal3": rules.nm("Mn.a")}
    least = {"Metal1": rules.nm("M1.a"), "Metal2": rules.nm("Mn.a"), "Metal3": rules.nm("Mn.a")}
    area = {"Metal1": rules.nm2("M1.d"), "Metal2": rules.nm2("Mn.d"), "Metal3": rules.nm2("Mn.d")}

    def joined(layer, box, net):
        return any(owner == net and box.x1 <= other.x2 and other.x1 <= box.x2 and box.y1 <= other.y2 and other.y1 <= box.y2
                   for other, owner in drawn.get(layer, ()))

    def inside(layer, y1, y2):
        return any(low <= y1 and y2 <= high for low, high in bands.get(layer, ()))

    def blocked(layer, box, net):
        """Metal near box to keep clear of. A piece may run into metal of its own net that crosses its whole
        height, and past its own net's metal that such a crossing covers along x; all else keeps the space."""
        crossing = [other for other, owner in drawn.get(layer, ())
                    if owner == net and overlaps(other, box) and other.y1 <= box.y1 and box.y2 <= other.y2]
        found = []
        for other, owner in drawn.get(layer, ()):
            near = grown(rules, layer, other)
            if not overlaps(near, box) or other in crossing:
                continue
            if owner == net and any(mine.x1 <= other.x1 and other.x2 <= mine.x2 and other.y1 <= mine.y2 and mine.y1 <= other.y2
                                    for mine in crossing):
                continue
            found.append(near)
        return found

    # bus pieces, cut by metal of other nets
    pieces = []
    for bus in buses:
        for layer in bus.layers:
            for low, high in bands.get(layer, ()):
                y1, y2 = max(bus.y1, low), min(bus.y2, high)
                if y2 - y1 < least[layer]:
                    continue
                column = Box(bus.x1, y1, bus.x2, y2)
                stops = [(box.y1, box.y2) for box in blocked(layer, column, bus.net)]
                for a, b in cut((y1, y2), stops):
                    if b - a >= least[layer]:
                        pieces.append((layer, bus.net, Box(bus.x1, a, bus.x2, b)))

    # finger pieces, cut by metal of other nets and by buses of other nets
    for finger in fingers:
        if finger.net in bare:
            continue
        for layer in finger.layers:
            grow = (height[layer] - (finger.y2 - finger.y1)) // 2
            y1, y2 = finger.y1 - grow, finger.y2 + grow
            if not inside(layer, y1, y2):
                continue
            strip = Box(finger.x1, y1, finger.x2, y2)
            stops = [(box.x1, box.x2) for box in blocked(layer, strip, finger.net)]
            stops += [(near.x1, near.x2) for piece_layer, net, piece in pieces
                      if piece_layer == layer and net != finger.net and overlaps(near := grown(rules, layer, piece), strip)]
            for a, b in cut((finger.x1, finger.x2), stops):
                box = Box(a, y1, b, y2)
                on_bus = any(piece_layer == layer and net == finger.net and overlaps(piece.grown(1), box)
                             for piece_layer, net, piece in pieces)
                if box.width >= least[layer] and (box.width * box.height >= area[layer] or on_bus or joined(layer, box, finger.net)):
                    pieces.append((layer, finger.net, box))

    # joins: touching pieces of one layer and net, and cuts between layers where pieces overlap far enough
    groups = Groups(len(pieces))
    find, join = groups.find, groups.join

    # Magic reads cuts no further apart than a cut's space as one contact, so a cut keeps more than
    # that from every cut of another net, and at least the space from any cut
    vias = []
    placed = {cut_layer: [(box, None) for box in canvas.boxes(cut_layer)] for cut_layer in ("Via1", "Via2")}

    def free(cut_layer, box, net, clear):
        return not any(overlaps(box.grown(clear if owner == net else clear + rules.grid), other) for other, owner in placed[cut_layer])

    order = sorted(range(len(pieces)), key=lambda i: pieces[i][2].x1)
    for position, i in enumerate(order):
        layer_a, net_a, box_a = pieces[i]
        for j in order[position + 1:]:
            layer_b, net_b, box_b = pieces[j]
            if box_b.x1 > box_a.x2:
                break
            if net_a != net_b:
                continue
            if layer_a == layer_b and touching(box_a, box_b):
                join(i, j)
            elif (layer_a, layer_b) in CUTS or (layer_b, layer_a) in CUTS:
                pair = (layer_a, layer_b) if (layer_a, layer_b) in CUTS else (layer_b, layer_a)
                first, second = (box_a, box_b) if pair[0] == layer_a else (box_b, box_a)
                cut_layer, _, space_rule = CUTS[pair]
                clear = rules.nm(space_rule)
                # along a row, one cut near each end of the overlap, wherever the cuts of the rows beside it leave room
                candidates = via_spots(rules, pair, first, second)
                if candidates and candidates[0].y1 == candidates[-1].y1 and len(candidates) > 1:
                    spots = []
                    for ordered in (candidates, candidates[::-1]):
                        for box in ordered:
                            if free(cut_layer, box, net_a, clear) and all(not overlaps(box.grown(clear), other) for other in spots):
                                spots.append(box)
                                break
                else:
                    spots = [box for box in candidates if free(cut_layer, box, net_a, clear)]
                if spots:
                    join(i, j)
                    vias.append((pair, spots, i, j))
                    placed[cut_layer] += [(box, net_a) for box in spots]

    # keep what reaches metal of its own net
    roots = {find(i) for i, (layer, net, box) in enumerate(pieces) if joined(layer, box, net)}
    kept = [i for i in range(len(pieces)) if find(i) in roots]
    if not kept:
        raise LayoutError(f"{canvas.name}: coupler {name} has no metal joined to its nets")
    keep = set(kept)
    result = []
    for i in kept:
        layer, net, box = pieces[i]
        result.append((layer, net, canvas.rect(layer, box)))
    for pair, spots, i, j in vias:
        if i in keep and j in keep:
            for box in spots:
                canvas.rect(CUTS[pair][0], box)
    return result


def metal_nets(canvas, probes):
    """The net of each metal box on the canvas: {layer: [(box, net)]}, with nets named by probes.

    probes maps net names to (layer, x, y) points on that net's metal. Metal joins through Via1, Via2
    and contacts to poly, and poly joins where it touches; a box that no probe reaches is named None."""
    layers = ("GatPoly",) + LAYERS
    items = [(layer, box) for layer in layers for box in canvas.boxes(layer)]
    groups = Groups(len(items))
    find, join = groups.find, groups.join

    by_layer = {layer: sorted((i for i, item in enumerate(items) if item[0] == layer), key=lambda i: items[i][1].x1) for layer in layers}
    for layer, indices in by_layer.items():
        for position, i in enumerate(indices):
            for j in indices[position + 1:]:
                if items[j][1].x1 > items[i][1].x2:
                    break
                if touching(items[i][1], items[j][1]):
                    join(i, j)
    links = [("Cont", "Metal1", "GatPoly"), ("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")]
    for cut_layer, low, high in links:
        for box in canvas.boxes(cut_layer):
            ends = [i for i in by_layer[low] + by_layer[high] if overlaps(items[i][1], box)]
            if cut_layer == "Cont" and not any(items[i][0] == "GatPoly" for i in ends):
                continue
            for i in ends[1:]:
                join(ends[0], i)
    names = {}
    for net, (layer, x, y) in probes.items():
        for i in by_layer[layer]:
            box = items[i][1]
            if box.x1 <= x <= box.x2 and box.y1 <= y <= box.y2:
                root = find(i)
                if names.get(root, net) != net:
                    raise LayoutError(f"{canvas.name}: nets {names[root]} and {net} share metal")
                names[root] = net
                break
        else:
            raise LayoutError(f"{canvas.name}: no {layer} of net {net} at ({x}, {y})")
    return {layer: [(items[i][1], names.get(find(i))) for i in by_layer[layer]] for layer in LAYERS}


def via_spots(rules, pair, a, b):
    """Cuts between overlapping pieces a and b of the layers in pair, each enclosed as its layer needs."""
    cut_layer, size_rule, space_rule = CUTS[pair]
    size = rules.nm(size_rule)
    gap = rules.nm(space_rule)
    low, high = pair
    if cut_layer == "Via1":
        enclosure = {low: (rules.nm("V1.c"), rules.nm("V1.c1")), high: (rules.nm("M2.c"), rules.nm("M2.c1"))}
    else:
        enclosure = {low: (rules.nm("Vn.c"), rules.nm("Vn.c1")), high: (rules.nm("M3.c"), rules.nm("M3.c1"))}
    boxes = {pair[0]: a, pair[1]: b} if a is not None else {}
    x1, x2 = max(a.x1, b.x1), min(a.x2, b.x2)
    y1, y2 = max(a.y1, b.y1), min(a.y2, b.y2)
    along_x = x2 - x1 >= y2 - y1

    def fits(spot, box, layer):
        side, end = enclosure[layer]
        if along_x:
            return spot.y1 - box.y1 >= side and box.y2 - spot.y2 >= side and spot.x1 - box.x1 >= end and box.x2 - spot.x2 >= end
        return spot.x1 - box.x1 >= side and box.x2 - spot.x2 >= side and spot.y1 - box.y1 >= end and box.y2 - spot.y2 >= end

    spots = []
    if along_x:
        cy = rules.snap_down((y1 + y2) // 2 - size // 2)
        x = x1
        while x + size <= x2:
            spot = Box(x, cy, x + size, cy + size)
            if all(fits(spot, box, layer) for layer, box in boxes.items()):
                spots.append(spot)
            x += rules.grid
    else:
        cx = rules.snap_down((x1 + x2) // 2 - size // 2)
        y = y1
        while y + size <= y2:
            spot = Box(cx, y, cx + size, y + size)
            if all(fits(spot, box, layer) for layer, box in boxes.items()):
                spots.append(spot)
                y += size + gap
            else:
                y += rules.grid
    return spots
