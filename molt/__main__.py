"""molt build: draw the library's cells and write their views."""

import argparse
import sys
from pathlib import Path

from .layout.canvas import LayoutError
from .layout.frame import SITE_NAME, frame
from .rules import load
from .topology import LIBRARY, TopologyError, build, library_cell, topology
from .views.cdl import cdl
from .views.lef import cell_lef, site_lef
from .views.verilog import verilog


def views(cell, rules):
    canvas = topology(cell.topology).draw(cell, rules)
    return canvas, {
        "cdl": cdl(cell),
        "lef": cell_lef(cell, canvas, SITE_NAME),
        "verilog": verilog(cell),
    }


def write(cell, canvas, texts, out):
    for folder in ("gds", "cdl", "lef", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    canvas.write(out / "gds" / f"{cell.name}.gds")
    (out / "cdl" / f"{cell.name}.cdl").write_text(texts["cdl"])
    (out / "lef" / f"{cell.name}.lef").write_text(texts["lef"])
    (out / "verilog" / f"{cell.name}.v").write_text(texts["verilog"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="molt", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("build", help="draw cells and write GDS, CDL, LEF and Verilog")
    one.add_argument("cells", nargs="*", help="library cells (default: all)")
    one.add_argument("--topology", help="a topology name, built at --drive instead of library cells")
    one.add_argument("--drive", type=int, help="drive strength of --topology (default: the topology's smallest)")
    one.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    rules = load()
    try:
        if args.topology:
            cells = [build(args.topology, args.drive)]
        else:
            cells = [library_cell(name) for name in (args.cells or LIBRARY)]
        drawn = [(cell, views(cell, rules)) for cell in cells]
    except (TopologyError, LayoutError) as error:
        print(f"molt: {error}", file=sys.stderr)
        return 2
    for cell, (canvas, texts) in drawn:
        write(cell, canvas, texts, args.out)
        print(f"molt: built {cell.name}")
    (args.out / "lef").mkdir(parents=True, exist_ok=True)
    (args.out / "lef" / "molt_site.lef").write_text(site_lef(frame(rules), SITE_NAME))
    return 0


if __name__ == "__main__":
    sys.exit(main())
