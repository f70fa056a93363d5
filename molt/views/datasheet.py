"""Datasheet tables and plots of the library's cells, read from the committed Liberty libraries."""

import argparse
import math
import sys
from pathlib import Path

from molt.char.liberty import CORNERS, LIBRARY_NAME, LOADS, SLEWS, LibertyError, read_library, table_values

COMMAND = ".venv/bin/python -m molt.views.datasheet"
LIB = Path("lib")
PAGE = Path("doc/datasheet.rst")
PLOTS = Path("doc/datasheet")

# grid points of the tables, as (slew index, load index): the grid's corners and its middle
POINTS = ((0, 0), (3, 3), (6, 6))
PLOTTED_SLEWS = (0, 3, 6)
COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57")


def libraries(directory):
    found = {}
    for corner in CORNERS:
        path = Path(directory) / f"{LIBRARY_NAME}_{corner}.lib"
        found[corner] = read_library(path)
    return found


def cell_names(library):
    return [group.arguments[0] for group in library.children("cell")]


def arc_tables(cell):
    """Each output's timing and internal power groups, by output pin name."""
    found = {}
    for pin in cell.children("pin"):
        timings = pin.children("timing")
        if timings:
            if len(timings) != 1:
                raise LibertyError(f"{cell.arguments[0]} {pin.arguments[0]} has {len(timings)} arcs; the datasheet "
                                   f"shows one an output")
            found[pin.arguments[0]] = (timings[0], pin.children("internal_power"))
    return found


def value(group, table, slew, load):
    _, _, rows = table_values(group.child(table))
    return rows[slew][load]


def energy(powers, slew, load):
    """Rise plus fall internal energy from every supply, in pJ."""
    return sum(value(group, table, slew, load) for group in powers for table in ("rise_power", "fall_power"))


def number(amount, digits=4):
    return f"{amount:.{digits}g}"


def rows_of(name, libs):
    cells = {corner: libs[corner].child("cell", name) for corner in CORNERS}
    rows = [("area", "um2", [number(float(cells[corner].attributes["area"]), 6) for corner in CORNERS])]
    for pin in cells[CORNERS[0]].children("pin"):
        if pin.attributes.get("direction") == "input":
            rows.append((f"{pin.arguments[0]} capacitance", "fF",
                         [number(1000 * float(cells[corner].child("pin", pin.arguments[0]).attributes["capacitance"]))
                          for corner in CORNERS]))
    for output in arc_tables(cells[CORNERS[0]]):
        for slew, load in POINTS:
            where = f"{SLEWS[slew]} ns, {LOADS[load]} pF"
            for table, label in (("cell_rise", "delay rise"), ("cell_fall", "delay fall"),
                                 ("rise_transition", "slew rise"), ("fall_transition", "slew fall")):
                rows.append((f"{label}, {where}", "ps",
                             [number(1000 * value(arc_tables(cells[corner])[output][0], table, slew, load))
                              for corner in CORNERS]))
        for slew, load in POINTS:
            rows.append((f"energy rise plus fall, {SLEWS[slew]} ns, {LOADS[load]} pF", "fJ",
                         [number(1000 * energy(arc_tables(cells[corner])[output][1], slew, load))
                          for corner in CORNERS]))
    for group in cells[CORNERS[0]].children("leakage_power"):
        state = group.attributes["when"]
        values = []
        for corner in CORNERS:
            match = [item for item in cells[corner].children("leakage_power") if item.attributes["when"] == state]
            values.append(number(float(match[0].attributes["value"])))
        rows.append((f"leakage, {state}", "pW", values))
    rows.append(("cell leakage, leakiest state", "pW",
                 [number(float(cells[corner].attributes["cell_leakage_power"])) for corner in CORNERS]))
    return rows


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for label, unit, values in [(header[0], header[1], header[2:]), *rows]:
        lines += [f"   * - {label}", f"     - {unit}", *[f"     - {value}" for value in values]]
    return lines


def page(libs, plotted):
    lines = [
        "Datasheet",
        "=========",
        "",
        "The tables and plots on this page are read from the committed Liberty libraries",
        f"``lib/{LIBRARY_NAME}_typ.lib`` and ``lib/{LIBRARY_NAME}_slow.lib`` by ``{COMMAND}``, which writes this",
        "page and the plots. The libraries are written by ``make liberty`` from ngspice runs on the netlists",
        "that ``signoff extract`` writes, and are copied to ``lib/`` by ``make liberty-views``.",
        "",
        "Conditions",
        "----------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - process",
        "     - VDD, VDDH, VDDIO",
        "     - temperature",
        "   * - typ",
        "     - tt",
        "     - 1.2 V, 2.4 V, 3.3 V",
        "     - 25 C",
        "   * - slow",
        "     - ss",
        "     - 1.08 V, 2.16 V, 3.0 V",
        "     - 125 C",
        "",
        "A delay runs from 50% of the input's swing to 50% of the output's own swing, which is VDD to VDDH",
        "for MOLT_LSCI_X1. A slew runs from 10% to 90% of the own swing. The input is a straight ramp whose",
        "10% to 90% time is the input transition, so the whole ramp lasts 1.25 times as long. The load is a",
        "capacitor from the output to ground.",
        "",
        "The energy is the sum of rise_power and fall_power over every supply of the cell. It is the energy",
        "drawn from the supplies in one rising and one falling output edge, less the leakage and less the",
        "C x V^2 of the load, where V is the output's swing. The leakage of a state is the power from every",
        "source at a DC operating point with the input held, the input's own source included. The cell's",
        "leakage is that of its leakiest state.",
        "",
    ]
    for name in cell_names(libs[CORNERS[0]]):
        lines += [name, "-" * len(name), ""]
        lines += list_table(("figure", "unit", *CORNERS), rows_of(name, libs))
        lines.append("")
        if name in plotted:
            lines += [f"Delay and energy of {name} at typ against the load, at input transitions of "
                      f"{', '.join(str(SLEWS[index]) for index in PLOTTED_SLEWS)} ns.", "",
                      f".. image:: datasheet/{name}.svg", f"   :alt: delay and energy of {name} against load", ""]
        else:
            lines += [f"{name} has no timing arc, so it has no plot.", ""]
    return "\n".join(lines)


def svg_panel(x, y, width, height, title, unit, series, maximum):
    """One plot of series against load, each a (label, colour, dash, values) tuple."""
    scale_x = width / LOADS[-1]
    scale_y = height / maximum
    parts = [f'<rect x="{x}" y="{y}" width="{width}" height="{height}" fill="none" stroke="#444"/>',
             f'<text x="{x + width / 2}" y="{y - 10}" text-anchor="middle">{title}</text>',
             f'<text x="{x + width / 2}" y="{y + height + 34}" text-anchor="middle">load (pF)</text>',
             f'<text x="{x - 46}" y="{y + height / 2}" text-anchor="middle" '
             f'transform="rotate(-90 {x - 46} {y + height / 2})">{unit}</text>']
    for tick in range(5):
        load = LOADS[-1] * tick / 4
        level = maximum * tick / 4
        parts.append(f'<text x="{x + load * scale_x:.1f}" y="{y + height + 16}" text-anchor="middle">'
                     f'{load:.3g}</text>')
        parts.append(f'<text x="{x - 6}" y="{y + height - level * scale_y + 4:.1f}" text-anchor="end">'
                     f'{level:.4g}</text>')
    for label, colour, dash, values in series:
        points = " ".join(f"{x + load * scale_x:.1f},{y + height - amount * scale_y:.1f}"
                          for load, amount in zip(LOADS, values))
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"'
                     + (f' stroke-dasharray="{dash}"' if dash else "") + "/>")
    return parts


def rounded_up(amount):
    """The smallest of 1, 2, 4, 5 or 8 times a power of ten that is at least amount, for an axis in quarters."""
    if not amount > 0:
        raise LibertyError(f"a plot needs a positive largest value, not {amount}")
    power = 10 ** math.floor(math.log10(amount))
    return next(power * factor for factor in (1, 2, 4, 5, 8, 10) if power * factor >= amount)


def svg(name, cell):
    output, (timing, powers) = next(iter(arc_tables(cell).items()))
    delays, energies, legend = [], [], []
    for index, slew in enumerate(PLOTTED_SLEWS):
        colour = COLOURS[index]
        for table, dash in (("cell_rise", ""), ("cell_fall", "5,3")):
            delays.append((table, colour, dash, [1000 * value(timing, table, slew, load) for load in range(len(LOADS))]))
        energies.append(("energy", colour, "", [1000 * energy(powers, slew, load) for load in range(len(LOADS))]))
        legend.append((f"{SLEWS[slew]} ns", colour))
    parts = ['<svg xmlns="http://www.w3.org/2000/svg" width="760" height="330" font-family="sans-serif" '
             'font-size="11">', f"<!-- written by molt/views/datasheet.py ({COMMAND}) from lib/molt_typ.lib -->",
             '<rect width="760" height="330" fill="white"/>',
             f'<text x="380" y="18" text-anchor="middle" font-size="13">{name} at typ, A to {output}</text>']
    parts += svg_panel(70, 50, 280, 220, "delay, rise solid, fall dashed", "ps", delays,
                       rounded_up(max(max(series[3]) for series in delays)))
    parts += svg_panel(450, 50, 280, 220, "energy, rise plus fall", "fJ", energies,
                       rounded_up(max(max(series[3]) for series in energies)))
    for index, (label, colour) in enumerate(legend):
        parts.append(f'<line x1="{120 + 200 * index}" y1="318" x2="{145 + 200 * index}" y2="318" stroke="{colour}" '
                     f'stroke-width="2"/>')
        parts.append(f'<text x="{150 + 200 * index}" y="322">input transition {label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m molt.views.datasheet", description=__doc__)
    parser.add_argument("--lib", type=Path, default=LIB)
    parser.add_argument("--page", type=Path, default=PAGE)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    options = parser.parse_args(argv)
    try:
        libs = libraries(options.lib)
        options.plots.mkdir(parents=True, exist_ok=True)
        plotted = []
        for name in cell_names(libs["typ"]):
            cell = libs["typ"].child("cell", name)
            if arc_tables(cell):
                (options.plots / f"{name}.svg").write_text(svg(name, cell))
                plotted.append(name)
        options.page.write_text(page(libs, plotted))
    except (LibertyError, KeyError, IndexError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {options.page} and {len(plotted)} plots in {options.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
