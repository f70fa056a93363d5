import os
import shutil
from pathlib import Path

import pytest

from molt.layout.frame import frame
from molt.rules import Rules, RuleError, load
from molt.rules import generate

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold the ihp-sg13g2 kit, which the rule table is made from")
    return root


def fake_kit(tmp_path, pdk_root, replace=None, drop=None):
    """A kit tree whose files are links to the real kit's, with one file replaced or dropped."""
    root = tmp_path / "ihp-sg13g2"
    for relative in (generate.DECK_JSON, generate.LAYER_PROPERTIES, generate.STDCELL_LEF, generate.STDCELL_GDS):
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        if relative == drop:
            continue
        if replace and relative in replace:
            shutil.copy(replace[relative], path)
        else:
            path.symlink_to(Path(pdk_root, "ihp-sg13g2", relative))
    return tmp_path


def test_regenerated_table_equals_committed(pdk_root):
    assert generate.build("ihp-sg13g2", pdk_root) == generate.TABLE.read_text()


def test_table_holds_every_rule_of_the_deck(pdk_root):
    import json

    deck = json.loads(Path(pdk_root, "ihp-sg13g2", generate.DECK_JSON).read_text())["drc_rules"]
    rules = load()
    assert set(rules.values) == set(deck)
    assert len(rules.values) == 378
    assert rules.um("NW.b1") == deck["NW_b1"]
    assert rules.layer("Activ.drawing") == (1, 0)


def test_unknown_kit_fails(pdk_root):
    with pytest.raises(generate.KitError, match="unknown kit 'nokit'"):
        generate.build("nokit", pdk_root)
    assert generate.main(["--kit", "nokit", "--output", os.devnull]) == 1


def test_kit_missing_under_root(tmp_path):
    with pytest.raises(generate.KitError, match="not installed"):
        generate.build("ihp-sg13g2", str(tmp_path))


@pytest.mark.parametrize("relative", [generate.DECK_JSON, generate.LAYER_PROPERTIES, generate.STDCELL_LEF, generate.STDCELL_GDS])
def test_missing_source_fails(tmp_path, pdk_root, relative):
    root = fake_kit(tmp_path, pdk_root, drop=relative)
    with pytest.raises(generate.KitError, match="missing kit file"):
        generate.build("ihp-sg13g2", str(root))


@pytest.mark.parametrize("case, message", [
    ("rules_truncated.json", "not a rule file"),
    ("rules_no_table.json", "not a rule file"),
    ("rules_bad_name.json", "cannot be a table key"),
    ("rules_no_value.json", "has no value"),
])
def test_garbled_rule_file_fails(tmp_path, pdk_root, case, message):
    root = fake_kit(tmp_path, pdk_root, replace={generate.DECK_JSON: CASES / case})
    with pytest.raises(generate.KitError, match=message):
        generate.build("ihp-sg13g2", str(root))


@pytest.mark.parametrize("case, message", [("lef_no_site.lef", "no SITE CoreSite"), ("lef_two_rails.lef", "do not share one width")])
def test_garbled_cell_abstract_fails(tmp_path, pdk_root, case, message):
    root = fake_kit(tmp_path, pdk_root, replace={generate.STDCELL_LEF: CASES / case})
    with pytest.raises(generate.KitError, match=message):
        generate.build("ihp-sg13g2", str(root))


def test_garbled_layout_fails(tmp_path, pdk_root):
    root = fake_kit(tmp_path, pdk_root, replace={generate.STDCELL_GDS: CASES / "layout_garbled.bin"})
    with pytest.raises(generate.KitError, match="cannot be read"):
        generate.build("ihp-sg13g2", str(root))


def test_unknown_rule_and_text_value():
    rules = load()
    with pytest.raises(RuleError):
        rules.um("NW.z9")
    with pytest.raises(RuleError, match="no number"):
        rules.um("LBE.h")


def with_rule(name, value):
    rules = load()
    data = {"kit": rules.kit, "rules": dict(rules.values), "layers": {k: list(v) for k, v in rules.layers.items()}, "frame": rules.frame}
    data["rules"][name.replace(".", "_")] = value
    return Rules(data)


def test_frame_margins_follow_the_rules():
    rules = load()
    fr = frame(rules)
    kit_side = max(rules.reach_nm("NWell.drawing")[:2])
    assert fr.high_well_side == rules.nm("NW.b1") + kit_side
    assert fr.high_well_edge == rules.nm("NW.b1") // 2
    assert fr.buried_side == rules.nm("NBL.d") + kit_side
    assert fr.buried_edge == rules.nm("NBL.c") // 2
    assert fr.height == 2 * rules.frame_nm("site_height")


def test_frame_margin_moves_with_a_lowered_rule():
    lowered = frame(with_rule("NW.b1", 1.5))
    assert lowered.high_well_side == frame(load()).high_well_side - 300
    raised = frame(with_rule("NBL.c", 4.0))
    assert raised.buried_edge == 2000
    assert raised.high_well_edge == 1000
