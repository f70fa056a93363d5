"""The double-height frame: outline, rails, rail ties, well margins and the Metal3 supply bars.

A MOLT cell spans two of the kit's rows, VSS at the bottom and top and VDD in the
middle. Every margin here is the worst case over the neighbours that a placer may
put beside, above or below the cell: kit cells, whose reach past their boundary
the rule table records, and MOLT cells of the other high supply.
"""

from dataclasses import dataclass

from .canvas import NM_PER_UM, Box, LayoutError
from .devices import tie

SITE_NAME = "DoubleSite"


@dataclass(frozen=True)
class Frame:
    site_width: int
    row_height: int
    height: int
    rail_width: int
    high_well_side: int
    high_well_edge: int
    high_well_to_row_well: int
    buried_side: int
    buried_edge: int
    buried_to_row_well: int
    buried_to_n: int
    buried_to_p: int
    bar_width: int
    bar_space: int
    row_well_bottom: int
    row_well_reach: int
    implant_band: tuple
    implant_reach: int

    @property
    def middle(self):
        return self.row_height

    def width(self, sites):
        return sites * self.site_width

    def vddh_bar(self, width):
        half = self.bar_width // 2
        return Box(0, self.middle - half, width, self.middle - half + self.bar_width)

    def vddio_bars(self, width):
        """Two bars mirrored about the middle, clear of the VDDH bar by the wide-metal space."""
        offset = self.bar_width // 2 + self.bar_space
        low = Box(0, self.middle - offset - self.bar_width, width, self.middle - offset)
        high = Box(0, self.middle + offset, width, self.middle + offset + self.bar_width)
        return [low, high]

    def row_well(self, x2, bottom=None, top=None):
        """The VDD NWell of a thin-oxide column at the cell's left edge, in the kit's edge profile."""
        bottom = self.row_well_bottom if bottom is None else min(bottom, self.row_well_bottom)
        return Box(-self.row_well_reach, bottom, x2, top)

    def row_implant(self, x2):
        """The pMOS implant band of a thin-oxide column at the cell's left edge, as the kit runs it."""
        return Box(-self.implant_reach, self.implant_band[0], x2, self.implant_band[1])

    def supply_keepout(self, width, supply):
        """The Metal3 band that a cell without this supply must leave free."""
        bars = [self.vddh_bar(width)] if supply == "VDDH" else self.vddio_bars(width)
        top = max(bar.y2 for bar in bars)
        bottom = min(bar.y1 for bar in bars)
        return Box(0, bottom - self.bar_space, width, top + self.bar_space)


def frame(rules):
    site_width = rules.frame_nm("site_width")
    row_height = rules.frame_nm("site_height")
    kit_left, kit_right, _, _ = rules.reach_nm("NWell.drawing")
    kit_side = max(kit_left, kit_right)
    kit_bottom = rules.frame_nm("nwell_bottom")
    well_space = rules.nm("NW.b1")
    buried_space = rules.nm("NBL.c")
    buried_to_well = rules.nm("NBL.d")
    inset = rules.nm("NW_NBL")

    # high NWell: a kit cell beside it, another MOLT island across the top or bottom edge
    high_side = well_space + kit_side
    high_edge = max(-(-well_space // 2), -(-buried_space // 2) - inset, well_space - kit_bottom, buried_to_well - inset - kit_bottom)
    high_edge = rules.snap_up(high_edge)

    # drawn nBuLay: a kit NWell beside it, another MOLT buried layer across the top or bottom edge
    buried_side = buried_to_well + kit_side
    buried_edge = rules.snap_up(max(-(-buried_space // 2), buried_to_well - kit_bottom))

    bar_width = rules.frame_nm("rail_width")
    return Frame(
        site_width=site_width,
        row_height=row_height,
        height=2 * row_height,
        rail_width=rules.frame_nm("rail_width"),
        high_well_side=high_side,
        high_well_edge=high_edge,
        high_well_to_row_well=max(well_space, buried_to_well - inset),
        buried_side=buried_side,
        buried_edge=buried_edge,
        buried_to_row_well=buried_to_well,
        buried_to_n=rules.nm("NBL.e"),
        buried_to_p=rules.nm("NBL.f"),
        bar_width=bar_width,
        bar_space=rules.nm("Mn.e"),
        row_well_bottom=rules.frame_nm("nwell_bottom_highest"),
        row_well_reach=rules.frame_nm("nwell_reach_least"),
        implant_band=tuple(round(value * NM_PER_UM) for value in rules.frame["implant_band"]),
        implant_reach=rules.frame_nm("implant_reach_least"),
    )


def draw_frame(canvas, fr, sites, vss_ties=None, vdd_ties=(), supplies=()):
    """Outline, the three Metal1 rails with their pins, the rail ties and the Metal3 supply bars.

    vss_ties and vdd_ties are x ranges (x1, x2) of tie Activ under the rails; vss_ties
    defaults to the full width. supplies names the high supplies whose bars the cell carries."""
    rules = canvas.rules
    width = fr.width(sites)
    canvas.boundary = Box(0, 0, width, fr.height)
    half = fr.rail_width // 2
    _, _, tie_below, tie_above = rules.reach_nm("Activ.drawing")
    reach = max(tie_below, tie_above)

    rails = {}
    for net, y in (("VSS", 0), ("VDD", fr.middle), ("VSS", fr.height)):
        use = "GROUND" if net == "VSS" else "POWER"
        rails.setdefault(net, []).append(canvas.pin(net, "Metal1", Box(0, y - half, width, y + half), use=use, direction="INOUT"))

    for x1, x2 in (vss_ties if vss_ties is not None else [(0, width)]):
        for y in (0, fr.height):
            tie(canvas, "p", Box(x1, y - reach, x2, y + reach), metal=False, cut_pitch=fr.site_width)
    for x1, x2 in vdd_ties:
        tie(canvas, "n", Box(x1, fr.middle - reach, x2, fr.middle + reach), metal=False, cut_pitch=fr.site_width)

    bars = {}
    for supply in supplies:
        if supply == "VDDH":
            bars["VDDH"] = [canvas.pin("VDDH", "Metal3", fr.vddh_bar(width), use="POWER", direction="INOUT")]
        elif supply == "VDDIO":
            bars["VDDIO"] = [canvas.pin("VDDIO", "Metal3", bar, use="POWER", direction="INOUT") for bar in fr.vddio_bars(width)]
        else:
            raise LayoutError(f"no supply bar for {supply}")
    return rails, bars
