"""Interdigitated metal capacitors: vertical fingers on Metal1 and Metal2 between two buses."""

from dataclasses import dataclass

from .canvas import Box, LayoutError
from .devices import via


@dataclass
class Mom:
    box: Box
    bottom: Box
    top: Box
    fingers: int


def mom(canvas, x1, y1, x2, y2, layers=("Metal1", "Metal2")):
    """A capacitor filling the box: fingers of the bottom bus's net alternate with the top bus's.

    Each metal keeps its own least width and space, so the two layers' fingers are
    not aligned. Both buses are drawn on every layer and joined by vias."""
    rules = canvas.rules
    names = {"Metal1": ("M1.a", "M1.b"), "Metal2": ("Mn.a", "Mn.b")}
    cut = rules.nm("V1.a")
    bus = cut + 2 * rules.nm("V1.c1")
    if y2 - y1 < 2 * bus + 2 * max(rules.nm(space) for _, space in names.values()) + rules.nm("M1.a"):
        raise LayoutError(f"{canvas.name}: a capacitor {y2 - y1} nm tall has no room for fingers")
    bottom = Box(x1, y1, x2, y1 + bus)
    top = Box(x1, y2 - bus, x2, y2)
    count = 0
    for layer in layers:
        width_rule, space_rule = names[layer]
        width, space = rules.nm(width_rule), rules.nm(space_rule)
        canvas.rect(layer, bottom)
        canvas.rect(layer, top)
        x, index = x1, 0
        while x + width <= x2:
            if index % 2 == 0:
                canvas.rect(layer, Box(x, bottom.y2, x + width, top.y1 - space))
            else:
                canvas.rect(layer, Box(x, bottom.y2 + space, x + width, top.y1))
            x += width + space
            index += 1
        count += index
    if len(layers) == 2:
        pitch = cut + rules.nm("V1.b")
        for strip in (bottom, top):
            x = strip.x1 + bus // 2
            while x + bus // 2 <= strip.x2:
                via(canvas, 1, x, strip.cy, lower=False, upper=False)
                x += max(pitch, bus + rules.nm("V1.b"))
    return Mom(Box(x1, y1, x2, y2), bottom, top, count)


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
