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
    return frame(rules).row_well_bottom - bottom - n("NW.d")


@pytest.mark.parametrize("past, builds", [(0, True), (5, False)])
def test_lsci_input_nmos_keep_their_space_to_the_nwell(past, builds):
    from dataclasses import replace

    from molt.layout.canvas import LayoutError
    from molt.rules import load
    from molt.topology import library_cell, lsci

    rules = load()
    cell = library_cell("MOLT_LSCI_X1")
    width = input_nmos_width_limit(rules) + past
    devices = [replace(device, width=width) if device.name == "ML1" else device for device in cell.devices]
    if builds:
        lsci.draw(replace(cell, devices=devices), rules)
    else:
        with pytest.raises(LayoutError, match="closer than NW.d"):
            lsci.draw(replace(cell, devices=devices), rules)


REPO = Path(__file__).parent.parent


def test_default_drive_is_the_topologys_smallest(tmp_path):
    assert cli.main(["build", "--topology", "taph", "--out", str(tmp_path)]) == 0
    assert {"gds/MOLT_TAPH.gds", "lef/MOLT_TAPH.lef"} <= {str(path) for path in written(tmp_path)}


@pytest.mark.parametrize("order", [(2, 1), (1, 2)])
def test_default_drive_is_the_least_in_either_order(order, monkeypatch):
    monkeypatch.setattr(lshv, "DRIVES", {drive: lshv.DRIVES[1] for drive in order})
    assert build("lshv").drive == 1


def test_topology_without_drives_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(lshv, "DRIVES", {})
    assert cli.main(["build", "--topology", "lshv", "--out", str(tmp_path)]) == 2
    assert "has no drives" in capsys.readouterr().err
    assert written(tmp_path) == []


def library_views(name):
    from molt.rules import load
    from molt.topology import library_cell

    cell = library_cell(name)
    canvas, texts = cli.views(cell, load())
    return cell, canvas, texts


@pytest.mark.parametrize("name, topology", [("MOLT_LSHV_X1", "lshv"), ("MOLT_TAPH", "taph"), ("MOLT_LSCI_X1", "lsci")])
def test_every_view_names_its_generator_on_its_first_line(name, topology):
    _, _, texts = library_views(name)
    for view, comment, module in (("lef", "#", "lef"), ("cdl", "*", "cdl"), ("verilog", "//", "verilog")):
        first = texts[view].splitlines()[0]
        assert first == f"{comment} {name}: written by molt/views/{module}.py from the {topology} topology"


def test_site_abstract_names_its_generator_on_its_first_line():
    from molt.layout.frame import SITE_NAME, frame
    from molt.rules import load
    from molt.views.lef import site_lef

    first = site_lef(frame(load()), SITE_NAME).splitlines()[0]
    assert first == f"# {SITE_NAME}: written by molt/views/lef.py from the frame of the rule table"


@pytest.mark.parametrize("name, macro_class", [("MOLT_TAPH", "CORE WELLTAP"), ("MOLT_LSHV_X1", "CORE"), ("MOLT_LSCI_X1", "CORE")])
def test_abstract_class(name, macro_class):
    _, _, texts = library_views(name)
    assert [line.strip() for line in texts["lef"].splitlines() if line.startswith("  CLASS")] == [f"CLASS {macro_class} ;"]


@pytest.mark.parametrize("macro_class", ["CORE NOKIT", "", "WELLTAP"])
def test_unknown_abstract_class_is_refused(macro_class):
    from dataclasses import replace

    from molt.layout.frame import SITE_NAME
    from molt.views.lef import cell_lef

    cell, canvas, _ = library_views("MOLT_TAPH")
    with pytest.raises(ValueError, match="no LEF macro class"):
        cell_lef(replace(cell, macro_class=macro_class), canvas, SITE_NAME)


def tap_with(length_low, length_high=None):
    from dataclasses import replace

    from molt.topology import library_cell

    cell = library_cell("MOLT_TAPH")
    lengths = {"MC_LOW": length_low, "MC_HIGH": length_low if length_high is None else length_high}
    return replace(cell, devices=[replace(device, length=lengths[device.name]) for device in cell.devices])


def longest_decap_in(rules, sites):
    """The longest decoupling gate, on the grid, whose island with its well enclosure fits a tap of sites."""
    from molt.layout.devices import geometry
    from molt.layout.frame import frame

    fr = frame(rules)
    end, _ = geometry(rules, "lv", 1420)
    return fr.width(sites) - 2 * fr.high_well_side - 2 * rules.nm("NW.c") - 2 * end


def test_tap_width_is_derived_as_fourteen_sites():
    from molt.rules import load
    from molt.topology import library_cell, taph

    rules = load()
    assert taph.sites(library_cell("MOLT_TAPH"), rules) == 14
    assert library_cell("MOLT_TAPH").device("MC_LOW").length <= longest_decap_in(rules, 14)


@pytest.mark.parametrize("past, sites", [(0, 14), (5, 15)])
def test_tap_grows_a_site_for_a_decoupling_gate_past_its_island(past, sites):
    from molt.layout.frame import frame
    from molt.rules import load
    from molt.topology import taph

    rules = load()
    cell = tap_with(longest_decap_in(rules, 14) + past)
    assert taph.sites(cell, rules) == sites
    assert taph.draw(cell, rules).boundary.width == frame(rules).width(sites)


@pytest.mark.parametrize("low, high", [(0, 5), (5, 0)])
def test_tap_width_follows_the_longer_decoupling_gate_in_either_order(low, high):
    from molt.rules import load
    from molt.topology import taph

    rules = load()
    limit = longest_decap_in(rules, 14)
    assert taph.sites(tap_with(limit + low, limit + high), rules) == 15


def rules_with(**values):
    import tomllib

    from molt.rules import TABLE, Rules

    with open(TABLE, "rb") as handle:
        data = tomllib.load(handle)
    data["rules"].update(values)
    return Rules(data)


@pytest.mark.parametrize("tie_enclosure, sites", [(0.24, 14), (1.3, 15)])
def test_tap_width_follows_the_wider_of_gates_and_ties(tie_enclosure, sites):
    from molt.topology import library_cell, taph

    assert taph.sites(library_cell("MOLT_TAPH"), rules_with(NW_e=tie_enclosure)) == sites


@pytest.mark.parametrize("space, fits", [(0.83, True), (0.835, False)])
def test_tap_straps_must_fit_the_side_margin(space, fits):
    from molt.layout.canvas import LayoutError
    from molt.topology import library_cell, taph

    rules = rules_with(Mn_e=space)
    if fits:
        assert taph.sites(library_cell("MOLT_TAPH"), rules) == 14
    else:
        with pytest.raises(LayoutError, match="supply strap"):
            taph.sites(library_cell("MOLT_TAPH"), rules)


def test_tap_without_its_decoupling_gates_is_refused():
    from dataclasses import replace

    from molt.rules import load
    from molt.topology import library_cell, taph

    cell = library_cell("MOLT_TAPH")
    with pytest.raises(TopologyError, match="no device MC_HIGH"):
        taph.sites(replace(cell, devices=cell.devices[:1]), load())


@pytest.mark.parametrize("device", ["MN_I1", "MP_D1", "ML0", "MLP", "MR2", "MLK", "ML4", "MN_I2", "MP_I3"])
def test_lsci_refuses_finger_counts_its_layout_does_not_draw(device, tmp_path, capsys, monkeypatch):
    from molt.topology import lsci

    width, length, fingers = lsci.DRIVES[1][device]
    monkeypatch.setitem(lsci.DRIVES, 1, dict(lsci.DRIVES[1], **{device: (2 * width, length, 2 * fingers)}))
    assert cli.main(["build", "--topology", "lsci", "--out", str(tmp_path)]) == 2
    assert f"draws {device} with {fingers} finger(s), not the {2 * fingers} of the drive table" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_committed_views_equal_a_fresh_build(tmp_path):
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    for folder, pattern in (("lef", "*.lef"), ("cdl", "*.cdl"), ("verilog", "*.v")):
        built = sorted(path.name for path in (tmp_path / folder).glob(pattern))
        committed = sorted(path.name for path in (REPO / folder).glob(pattern))
        assert built == committed
        for name in built:
            assert (REPO / folder / name).read_text() == (tmp_path / folder / name).read_text(), f"{folder}/{name} is stale"


def test_lsci_couplers_fall_back_to_the_first_guess_without_a_sizing(tmp_path, monkeypatch):
    from molt.rules import load
    from molt.topology import library_cell, lsci

    monkeypatch.setattr(lsci, "SIZING", tmp_path / "missing_sizing.toml")
    rules = load()
    pitch = rules.nm("Mn.a") + rules.nm("Mn.b")
    lengths = lsci.coupler_lengths(library_cell("MOLT_LSCI_X1"), rules)
    rows = {**lsci.LOWER_COUPLERS, **lsci.UPPER_COUPLERS, **{name: [row] for name, row in {**lsci.LOWER_HEADS, **lsci.UPPER_HEADS}.items()}}
    assert set(lengths) == set(rows) == set(lsci.COUPLERS)
    for name, length in lengths.items():
        area = length * 2 * len(rows[name]) * pitch / 1e6
        assert area * lsci.FIRST_GUESS_FF_PER_UM2 == pytest.approx(lsci.DRIVES[1]["couplers"][name], rel=1e-3)


@pytest.mark.parametrize("table, used", [("cl1 = 2000\ncl2 = 9000\ncl3 = 11000\ncr1 = 3000\ncr2 = 5000\ncr3 = 8000\n", True),
                                         ("cl2 = 9000\ncl3 = 11000\ncr2 = 5000\ncr3 = 8000\n", False)])
def test_lsci_couplers_take_their_lengths_from_a_complete_sizing(table, used, tmp_path, monkeypatch):
    from molt.rules import load
    from molt.topology import library_cell, lsci

    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[MOLT_LSCI_X1]\n" + table + "\n[MOLT_LSCI_X1.record]\ncommand = \"a sizing run\"\n")
    monkeypatch.setattr(lsci, "SIZING", sizing)
    lengths = lsci.coupler_lengths(library_cell("MOLT_LSCI_X1"), load())
    assert (lengths == {"cl1": 2000, "cl2": 9000, "cl3": 11000, "cr1": 3000, "cr2": 5000, "cr3": 8000}) == used


def test_lsci_bare_coupler_loses_its_fingers_and_keeps_the_cell(monkeypatch):
    from molt.rules import load
    from molt.topology import library_cell, lsci

    rules, cell = load(), library_cell("MOLT_LSCI_X1")
    full = lsci.draw(cell, rules)
    monkeypatch.setattr(lsci, "BARE", ("cl3",))
    bare = lsci.draw(cell, rules)
    assert bare.boundary == full.boundary
    assert len(bare.boxes("Metal3")) < len(full.boxes("Metal3"))
