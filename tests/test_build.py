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
