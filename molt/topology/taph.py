"""High-well tap: a VDDH island with its ntap, thin-oxide pMOS gates from VDDH to VDD as
decoupling, both Metal3 supply tracks and a Metal2 strap of each high supply."""

from . import Cell, Device, Port

DRIVES = {0: {"decap": (1420, 1200, 1)}}


def cell(drive):
    width, length, fingers = DRIVES[drive]["decap"]
    devices = [Device(name, "pmos", "lv", "VDDH", "VDD", "VDDH", "VDDH", width, length, fingers)
               for name in ("MC_LOW", "MC_HIGH")]
    ports = [Port("VDD", "INOUT", "POWER"), Port("VDDH", "INOUT", "POWER"), Port("VDDIO", "INOUT", "POWER"),
             Port("VSS", "INOUT", "GROUND")]
    return Cell("MOLT_TAPH", "taph", drive, "", ports, devices, supplies=("VDDH", "VDDIO"), macro_class="CORE WELLTAP")


def sites(cell, rules):
    """The least width in sites that holds the island with its ties and decoupling gates between the frame's side margins.

    Each side margin also holds a Metal2 supply strap at its middle, which keeps the wide-metal space to either side."""
    from ..layout.canvas import LayoutError
    from ..layout.devices import activ_length
    from ..layout.frame import frame

    n = rules.nm
    fr = frame(rules)
    if fr.bar_width + 2 * fr.bar_space > fr.high_well_side:
        raise LayoutError(f"{cell.name}: a supply strap does not fit the frame's side margin")
    gates = max(activ_length(rules, "lv", device.length, device.fingers, device.finger_width) + 2 * n("NW.c")
                for device in (cell.device("MC_LOW"), cell.device("MC_HIGH")))
    ties = n("Cnt.a") + 2 * n("Cnt.c") + 2 * n("NW.e")
    island = max(gates, ties)
    return -(-(island + 2 * fr.high_well_side) // fr.site_width)


def draw(cell, rules):
    from ..layout.canvas import Box, Canvas, LayoutError
    from ..layout.devices import activ_length, mos, strap_reach, tie, via
    from ..layout.frame import draw_frame, frame

    n = rules.nm
    fr = frame(rules)
    canvas = Canvas(rules, cell.name)
    width_sites = sites(cell, rules)
    width = fr.width(width_sites)
    cut = n("Cnt.a")

    # island
    island = Box(fr.high_well_side, fr.high_well_edge, width - fr.high_well_side, fr.height - fr.high_well_edge)
    canvas.rect("NWell", island)

    # ties along the island's top and bottom
    tie_height = cut + 2 * n("Cnt.c")
    taps = []
    for low in (island.y1 + n("NW.e"), island.y2 - n("NW.e") - tie_height):
        taps.append(Box(island.x1 + n("NW.e"), low, island.x2 - n("NW.e"), low + tie_height))
        tie(canvas, "n", taps[-1])

    # decoupling gates, their straps toward the VDD rail
    low, high = cell.device("MC_LOW"), cell.device("MC_HIGH")
    length = activ_length(rules, "lv", low.length, low.fingers)
    x = rules.snap_down(island.cx - length // 2)
    if x < island.x1 + n("NW.c"):
        raise LayoutError(f"{cell.name}: the decoupling gate is wider than the island")
    y_low = taps[0].y2 + n("pSD.d1") + n("pSD.i")
    if y_low + low.width + strap_reach(rules) > fr.middle - n("Gat.b") // 2:
        raise LayoutError(f"{cell.name}: the decoupling gate is taller than the half row")
    y_high = 2 * fr.middle - y_low - high.width
    lower = mos(canvas, "MC_LOW", "pmos", "lv", low.finger_width, low.length, low.fingers, x, y_low, gate_side="top")
    upper = mos(canvas, "MC_HIGH", "pmos", "lv", high.finger_width, high.length, high.fingers, x, y_high, gate_side="bottom")
    for pad in lower.pads:
        canvas.rect("Metal1", Box(pad.x1, pad.y1, pad.x2, fr.middle))
    for pad in upper.pads:
        canvas.rect("Metal1", Box(pad.x1, fr.middle, pad.x2, pad.y2))

    # sources and drains down to the ties
    tie_metal = []
    for strips, band in ((lower.sd, taps[0]), (upper.sd, taps[1])):
        for strip in strips:
            canvas.rect("Metal1", Box(strip.x1, min(strip.y1, band.cy), strip.x2, max(strip.y2, band.cy)))
        tie_metal.append(canvas.rect("Metal1", Box(band.x1 + n("Cnt.c") - n("M1.c1"), band.cy - cut // 2, band.x2 - n("Cnt.c") + n("M1.c1"), band.cy + cut // 2)))

    # frame and supply straps
    _, bars = draw_frame(canvas, fr, width_sites, supplies=("VDDH", "VDDIO"))
    strap = fr.bar_width
    vddio_x = fr.high_well_side // 2
    vddh_x = width - fr.high_well_side // 2
    # The straps stop the wide-metal space past half a rail from the top and bottom edges. A tap sits under a
    # VSS column of the block's grid, whose via stack puts a Metal2 pad as tall as the rail on each edge.
    end = rules.snap_up(fr.rail_width // 2 + fr.bar_space)
    for x, net in ((vddio_x, "VDDIO"), (vddh_x, "VDDH")):
        canvas.pin(net, "Metal2", Box(x - strap // 2, end, x + strap // 2, fr.height - end), use="POWER",
                   direction="INOUT")
    for bar in bars["VDDIO"]:
        via(canvas, 2, vddio_x, bar.cy, lower=False, upper=False)
    via(canvas, 2, vddh_x, bars["VDDH"][0].cy, lower=False, upper=False)
    for metal in tie_metal:
        canvas.rect("Metal1", Box(metal.x1, metal.y1, vddh_x + n("V1.a") // 2 + n("V1.c1"), metal.y2))
        via(canvas, 1, vddh_x, metal.cy, lower=True, upper=False, along="x")
    return canvas
