from pathlib import Path

import pytest

from molt import __main__ as cli
from molt.topology import TopologyError, build, lshv


def written(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def test_unknown_topology_is_refused(tmp_path, capsys):
    assert cli.main(["build", "--topology", "nokit_shifter", "--out", str(tmp_path)]) == 2
    assert "unknown topology 'nokit_shifter'" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_missing_drive_is_refused(tmp_path, capsys):
    assert cli.main(["build", "--topology", "lshv", "--drive", "3", "--out", str(tmp_path)]) == 2
    assert "has no drive 3" in capsys.readouterr().err
    assert written(tmp_path) == []
    with pytest.raises(TopologyError):
        build("lshv", 3)


def test_size_the_layout_cannot_hold_is_refused(tmp_path, capsys, monkeypatch):
    sizes = dict(lshv.DRIVES[1], output_p=(2000, 650, 1))
    monkeypatch.setitem(lshv.DRIVES, 1, sizes)
    assert cli.main(["build", "--topology", "lshv", "--out", str(tmp_path)]) == 2
    assert "leaves no room" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_topology_builds_every_view(tmp_path):
    assert cli.main(["build", "--topology", "lshv", "--out", str(tmp_path)]) == 0
    names = {str(path) for path in written(tmp_path)}
    assert {"gds/MOLT_LSHV_X1.gds", "cdl/MOLT_LSHV_X1.cdl", "lef/MOLT_LSHV_X1.lef", "verilog/MOLT_LSHV_X1.v", "lef/molt_site.lef"} <= names


def test_committed_abstracts_list_each_shape_once():
    for path in sorted((Path(__file__).parent.parent / "lef").glob("MOLT_*.lef")):
        seen = set()
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] in (["PIN"], ["OBS"], ["LAYER"]):
                seen = set()
            elif words[:1] == ["RECT"]:
                assert line not in seen, f"{path.name}: {line.strip()} twice in one layer"
                seen.add(line)


def input_nmos_width_limit(rules):
    from molt.layout.frame import frame
    n = rules.nm
    bottom = rules.reach_nm("Activ.drawing")[3] + n("pSD.c1") + n("pSD.j")
    well = min(frame(rules).implant_band[0] + n("pSD.i") - n("NW.c"), frame(rules).row_well_bottom)
    return well - bottom - n("NW.d")


@pytest.mark.parametrize("past, builds", [(0, True), (5, False)])
def test_lsci_input_nmos_keep_their_space_to_the_nwell(past, builds):
    from dataclasses import replace

    from molt.layout.canvas import LayoutError
    from molt.rules import load
    from molt.topology import library_cell, lsci

    rules = load()
    cell = library_cell("MOLT_LSCI_X1")
    width = input_nmos_width_limit(rules) + past
    devices = [replace(device, width=width) if device.name in ("MN_I1", "ML1") else device for device in cell.devices]
    if builds:
        lsci.draw(replace(cell, devices=devices), rules)
    else:
        with pytest.raises(LayoutError, match="closer than NW.d"):
            lsci.draw(replace(cell, devices=devices), rules)
