import re
from pathlib import Path

import pytest

from molt.layout.frame import frame
from molt.rules import load

DOC = Path(__file__).parents[1] / "doc" / "frame.rst"
LEF = Path(__file__).parents[1] / "lef"


def rows(text):
    """The rows of every list-table, as lists of cell texts."""
    found, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[len("   * - "):].strip()]
            found.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[len("     - "):].strip())
        else:
            row = None
    return found


def value(text, quantity, column=1):
    matches = [row for row in rows(text) if row[0] == quantity]
    if len(matches) != 1:
        pytest.fail(f"doc/frame.rst has {len(matches)} rows for {quantity!r}")
    return [float(number) for number in re.findall(r"\d+\.\d+|\d+", matches[0][column])]


def um(nm):
    return round(nm / 1000, 3)


def test_doc_numbers_match_the_frame():
    text = DOC.read_text()
    fr = frame(load())
    assert value(text, "rail width") == [um(fr.rail_width)]
    bar = fr.vddh_bar(0 + 1)
    assert value(text, "VDDH bar, y range") == [um(bar.y1), um(bar.y2)]
    low, high = fr.vddio_bars(1)
    assert value(text, "VDDIO bars, y range") == [um(low.y1), um(low.y2), um(high.y1), um(high.y2)]
    assert value(text, "VDD NWell bottom") == [um(fr.row_well_bottom)]
    assert value(text, "VDD NWell overhang past the side edge") == [um(fr.row_well_reach)]
    assert value(text, "pMOS implant band, y range") == [um(fr.implant_band[0]), um(fr.implant_band[1])]
    assert value(text, "pMOS implant overhang past the side edge") == [um(fr.implant_reach)]
    high_well = [row for row in rows(text) if row[0] == "left and right cell edge"]
    assert [float(row[1]) for row in high_well] == [um(fr.high_well_side), um(fr.buried_side)]
    edges = [row for row in rows(text) if row[0] == "bottom and top cell edge"]
    assert [float(row[1]) for row in edges] == [um(fr.high_well_edge), um(fr.buried_edge)]
    own = [row for row in rows(text) if row[0] == "toward the cell's own VDD NWell"]
    assert [float(row[1]) for row in own] == [um(fr.high_well_to_row_well), um(fr.buried_to_row_well)]
    assert value(text, "N+ Activ of another net") == [um(fr.buried_to_n)]
    assert value(text, "P+ substrate tie") == [um(fr.buried_to_p)]


@pytest.mark.parametrize("cell", ["MOLT_LSHV_X1", "MOLT_TAPH", "MOLT_LSCI_X1"])
def test_doc_widths_match_the_abstracts(cell):
    text = DOC.read_text()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", (LEF / f"{cell}.lef").read_text())
    width = float(size.group(1))
    found = [row for row in rows(text) if row[0] == cell and len(row) == 3 and re.fullmatch(r"\d+", row[1])]
    assert len(found) == 1, f"doc/frame.rst has no single width row for {cell}"
    sites, microns = int(found[0][1]), float(found[0][2])
    assert microns == width
    assert sites * frame(load()).site_width / 1000 == pytest.approx(width)
