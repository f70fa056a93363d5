"""Interdigitated metal capacitors in chains: fingers along x on Metal1 and Metal2 between vertical buses."""

from .canvas import Box
from .devices import via


def mom_chain(canvas, x1, y1, y2, widths, layers=("Metal1", "Metal2"), bare=()):
    """Capacitors side by side, fingers along x, each sharing its right bus with the next one's left.

    Returns the bus boxes from left to right: capacitor k lies between buses k and k + 1. The
    capacitors listed in bare keep their place and buses but get no fingers."""
    rules = canvas.rules
    cut = rules.nm("V1.a")
    bus = cut + 2 * rules.nm("V1.c1")
    names = {"Metal1": ("M1.a", "M1.b"), "Metal2": ("Mn.a", "Mn.b")}
    buses = [Box(edge, y1, edge + bus, y2) for edge in [x1 + k * bus + sum(widths[:k]) for k in range(len(widths) + 1)]]
    for layer in layers:
        width_rule, space_rule = names[layer]
        finger, space = rules.nm(width_rule), rules.nm(space_rule)
        for bar in buses:
            canvas.rect(layer, bar)
        for number, (left, right) in enumerate(zip(buses, buses[1:])):
            if number in bare:
                continue
            y, index = y1, 0
            while y + finger <= y2:
                if index % 2 == 0:
                    canvas.rect(layer, Box(left.x2, y, right.x1 - space, y + finger))
                else:
                    canvas.rect(layer, Box(left.x2 + space, y, right.x1, y + finger))
                y += finger + space
                index += 1
    if len(layers) == 2:
        step = bus + rules.nm("V1.b")
        for bar in buses:
            y = y1 + bus // 2
            while y + bus // 2 <= y2:
                via(canvas, 1, bar.cx, y, lower=False, upper=False)
                y += step
    return buses
