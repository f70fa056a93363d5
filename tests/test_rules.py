import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from molt.layout.canvas import Canvas
from molt.layout.devices import via
from molt.layout.frame import frame
from molt.rules import Rules, RuleError, load
from molt.rules import generate

CASES = Path(__file__).parent / "cases"
MAXIMAL_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
MAIN_DECK = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
METALN_DECK = "libs.tech/klayout/tech/drc/rule_decks/beol/5_17_metaln.drc"
DRC_FOLDER = "libs.tech/klayout/tech/drc"


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold the ihp-sg13g2 kit, which the rule table is made from")
    return root


def fake_kit(tmp_path, pdk_root, replace=None, drop=None):
    """A kit tree whose files are links to the real kit's, with one file replaced or dropped."""
    root = tmp_path / "ihp-sg13g2"
    kit = Path(pdk_root, "ihp-sg13g2")
    decks = [path.relative_to(kit).as_posix() for path in sorted(kit.joinpath(DRC_FOLDER).rglob("*")) if path.suffix in (".drc", ".json")]
    for relative in decks + [generate.LAYER_PROPERTIES, generate.STDCELL_LEF, generate.STDCELL_GDS]:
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


@pytest.mark.parametrize("relative", [generate.DECK_JSON, MAXIMAL_DECK, MAIN_DECK, METALN_DECK, generate.LAYER_PROPERTIES, generate.STDCELL_LEF, generate.STDCELL_GDS])
def test_missing_source_fails(tmp_path, pdk_root, relative):
    root = fake_kit(tmp_path, pdk_root, drop=relative)
    with pytest.raises(generate.KitError, match=f"missing kit file {relative}"):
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
    decks = {deck: dict(entries) for deck, entries in rules.decks.items()}
    data = {"kit": rules.kit, "rules": dict(rules.values), "deck": decks, "layers": {k: list(v) for k, v in rules.layers.items()}, "frame": rules.frame}
    if name in rules.deck:
        decks[rules.deck[name][0]][name] = {"value": value}
    else:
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


def mapped(entry, values):
    if not isinstance(entry, dict):
        return False
    if "rule" in entry or "generic" in entry:
        return entry.get("rule", entry.get("generic")) in values
    if "value" in entry:
        return isinstance(entry["value"], float)
    return isinstance(entry.get("text"), str) and entry["text"] != ""


def committed_table():
    with open(generate.TABLE, "rb") as handle:
        return tomllib.load(handle)


def test_every_rule_of_the_maximal_deck_has_an_entry(pdk_root):
    text = Path(pdk_root, "ihp-sg13g2", MAXIMAL_DECK).read_text()
    names = re.findall(r'\.output\("([^"]+)"', text)
    assert len(names) == text.count(".output(") == 272
    assert len(set(names)) == len(names)
    table = committed_table()
    deck = table["deck"]["maximal"]
    unmapped = [name for name in names if not mapped(deck.get(name), table["rules"])]
    assert not unmapped, f"{len(unmapped)} of the deck's {len(names)} rule names have no entry: {', '.join(unmapped[:12])}"
    assert set(deck) == set(names)


@pytest.fixture(scope="module")
def reports(pdk_root):
    root = Path(pdk_root, "ihp-sg13g2")
    layers = generate.read_layers(root / generate.LAYER_PROPERTIES)
    values = generate.read_rules(root / generate.DECK_JSON)
    return generate.probe_decks(root, layers, values)


def test_every_rule_that_the_main_deck_reports_has_an_entry(pdk_root, reports):
    names = [name for name, _ in reports["main"]]
    assert len(names) == len(set(names)) == 592
    calls = generate.output_calls(Path(pdk_root, "ihp-sg13g2"), Path(pdk_root, "ihp-sg13g2", MAIN_DECK))
    generate.check_reported("ihp-sg13g2.drc", calls, names)
    table = committed_table()
    deck = table["deck"]["main"]
    unmapped = [name for name in names if not mapped(deck.get(name), table["rules"])]
    assert not unmapped, f"{len(unmapped)} of the main deck's {len(names)} rule names have no entry: {', '.join(unmapped[:12])}"
    assert list(deck) == names


def test_run_of_the_maximal_deck_reports_the_names_of_its_text(reports):
    assert [name for name, _ in reports["maximal"]] == list(committed_table()["deck"]["maximal"])


def test_probe_reaches_the_rules_that_need_a_shape(reports):
    names = [name for name, _ in reports["main"]]
    assert "Seal.l" in names and "MIM.gR" in names
    assert "M2.a" in names and "metal1_drw_Offgrid" in names


def test_deck_names_resolve_to_their_entries():
    rules = load()
    maximal, main = rules.decks["maximal"], rules.decks["main"]
    assert maximal["M2.c"] == {"generic": "Mn_c"} and rules.um("M2.c") == rules.um("Mn.c")
    assert maximal["M2.c1"] == {"value": 0.05} and rules.nm("M3.c1") == 50
    assert maximal["V2.c1"] == {"generic": "Vn_c1"}
    assert maximal["MIM.a"] == {"rule": "Mim_a"}
    assert rules.um("NW.c1.dig") == 0.31 and rules.um("NW.c1") == 0.62
    assert main["M1.a"] == {"rule": "M1_a"} and rules.nm("M1.a") == 160
    assert main["M2.a"] == {"generic": "Mn_a"} and rules.um("M4.a") == rules.um("Mn.a")
    assert main["V3.c"] == {"generic": "Vn_c"}
    assert main["metal1_drw_Offgrid"] == {"generic": "grid"} and rules.nm("via2_drw_Offgrid") == 5
    assert main["MIM.gR"] == {"rule": "Mim_gR"}
    assert main["Pin.f_M2"] == {"value": 0.0}
    assert rules.nm("NBL.c") == rules.nm("NBL_c")
    with pytest.raises(RuleError, match="no number"):
        rules.um("Gat.f")
    with pytest.raises(RuleError, match="no number"):
        rules.um("metal1_drw_Acute")
    with pytest.raises(RuleError, match="AFil_b"):
        rules.um("AFil.b")
    with pytest.raises(RuleError, match="check in the maximal deck uses"):
        rules.um("LBE.b2")


@pytest.mark.parametrize("entry, message", [
    ({"rule": "NW_z9"}, "does not hold"),
    ({"generic": "Mn_z9"}, "does not hold"),
    ({"named": "Mn_c"}, "no rule, value or text"),
])
def test_garbled_table_entry_fails(entry, message):
    rules = load()
    data = {"kit": rules.kit, "rules": rules.values, "deck": {"maximal": {"M2.c": entry}}, "layers": {}, "frame": rules.frame}
    with pytest.raises(RuleError, match=message):
        Rules(data).um("M2.c")


def test_table_without_deck_fails():
    rules = load()
    with pytest.raises(KeyError):
        Rules({"kit": rules.kit, "rules": rules.values, "layers": {}, "frame": rules.frame})


def test_table_with_a_name_under_both_decks_fails():
    rules = load()
    decks = {"main": {"M2.a": {"generic": "Mn_a"}}, "maximal": {"M2.a": {"value": 0.2}}}
    with pytest.raises(RuleError, match="M2.a under both the main and the maximal deck"):
        Rules({"kit": rules.kit, "rules": rules.values, "deck": decks, "layers": {}, "frame": rules.frame})


def test_deck_rules_read_from_their_statements():
    deck = generate.read_deck(CASES / "deck_small.drc")
    assert list(deck) == ["M2.x", "M2.y", "LBE.z", "Gat.w"]
    assert deck["M2.x"].value == 0.2 and deck["M2.x"].used == [0.2, 0.3]
    assert deck["M2.y"].text == "Min. Metal2 endcap enclosure of Via1 (for vias at corners) = 0.05"
    assert deck["M2.y"].used == [0.05]
    assert deck["LBE.z"].value == 30000.0 and deck["LBE.z"].used == [250000.0]
    assert deck["Gat.w"].value is None


@pytest.mark.parametrize("case, message", [
    ("deck_unreadable_report.drc", "line 6 reports a rule in a form that cannot be read"),
    ("deck_no_rules.drc", "reports no rules"),
    ("deck_outside_statement.drc", "line 4 reports M2.y outside a rule statement"),
    ("deck_twice.drc", "reports M2.x a second time"),
    ("deck_garbled_value.drc", "value of M2.x cannot be read"),
    ("deck_no_value.drc", "value of M2.x cannot be read"),
    ("deck_unclosed.drc", "ends inside a rule statement"),
    ("deck_nested.drc", "line 3 opens a rule statement inside another"),
    ("deck_unopened.drc", "line 5 closes a rule statement that was not opened"),
])
def test_garbled_deck_fails(tmp_path, pdk_root, case, message):
    root = fake_kit(tmp_path, pdk_root, replace={MAXIMAL_DECK: CASES / case})
    with pytest.raises(generate.KitError, match=message):
        generate.build("ihp-sg13g2", str(root))


def deck_rule(name, value, used=None, text="Min. width"):
    return {name: generate.DeckRule(name, text, value, [value] if used is None else used, [] if value is None else [value])}


@pytest.mark.parametrize("name, value, values, entry", [
    ("M2.a", 0.2, {"M2_a": 0.2}, {"rule": "M2_a"}),
    ("MIM.a", 1.14, {"Mim_a": 1.14}, {"rule": "Mim_a"}),
    ("Rhi.b", None, {"Rhi_b": 0.0}, {"rule": "Rhi_b"}),
    ("M2.c", 0.005, {"Mn_c": 0.005}, {"generic": "Mn_c"}),
    ("M2Fil.d", 1.0, {"MFil_d": 1.0}, {"generic": "MFil_d"}),
    ("Seal.a_Metal1", 3.5, {"Seal_a": 3.5}, {"generic": "Seal_a"}),
    ("Slt.h2.M2", 0.3, {"Slt_h2": 0.3}, {"generic": "Slt_h2"}),
    ("NW.c1.dig", 0.31, {"NW_c1": 0.62}, {"value": 0.31}),
    ("M2.c1", 0.05, {"Vn_c1": 0.05}, {"value": 0.05}),
    ("Slt.e.M1", None, {"Slt_e": 0.0}, {"text": "Min. width"}),
])
def test_deck_rule_entry(name, value, values, entry):
    assert generate.map_deck(deck_rule(name, value), values) == {name: entry}


def test_generic_entry_needs_the_same_number():
    assert generate.map_deck(deck_rule("M2.c", 0.05), {"Mn_c": 0.05}) == {"M2.c": {"generic": "Mn_c"}}
    assert generate.map_deck(deck_rule("M2.c", 0.05), {"Mn_c": 0.055}) == {"M2.c": {"value": 0.05}}
    assert generate.map_deck(deck_rule("M2.c", 0.05), {"Mn_c": 0.050001}) == {"M2.c": {"value": 0.05}}
    assert generate.map_deck(deck_rule("M2.c", 0.055), {"Mn_c": 0.05}) == {"M2.c": {"value": 0.055}}


def test_generic_entry_is_the_one_that_agrees():
    assert generate.map_deck(deck_rule("M2Fil.b", 0.42), {"MnFil_b": 0.42, "MFil_b": 0.6}) == {"M2Fil.b": {"generic": "MnFil_b"}}
    assert generate.map_deck(deck_rule("M2Fil.b", 0.42), {"MnFil_b": 0.6, "MFil_b": 0.42}) == {"M2Fil.b": {"generic": "MFil_b"}}


def test_own_entry_with_another_number_is_kept_apart():
    assert generate.map_deck(deck_rule("AFil.b", 0.42), {"AFil_b": 1.0}) == {"AFil.b": {"value": 0.42, "differs": "AFil_b"}}
    assert generate.map_deck(deck_rule("AFil.b", 1.0), {"AFil_b": 0.42}) == {"AFil.b": {"value": 1.0, "differs": "AFil_b"}}


def test_deck_value_that_its_check_does_not_use():
    assert generate.map_deck(deck_rule("LBE.b2", 30000.0, [250000.0]), {}) == {"LBE.b2": {"value": 30000.0, "check": [250000.0]}}
    assert generate.map_deck(deck_rule("LBE.b2", 250000.0, [30000.0]), {}) == {"LBE.b2": {"value": 250000.0, "check": [30000.0]}}
    assert generate.map_deck(deck_rule("LBE.b2", 30000.0, [30000.0, 250000.0]), {}) == {"LBE.b2": {"value": 30000.0}}


def via_pads(rules, level):
    canvas = Canvas(rules, "via")
    pads = via(canvas, level, 1000, 1000, lower=False, upper=True, along="y")
    return pads[0]


@pytest.mark.parametrize("level", [1, 2])
def test_via_takes_the_upper_endcap_from_the_upper_metal(level):
    rules = load()
    pad = via_pads(rules, level)
    cut = rules.nm("V1.a" if level == 1 else "Vn.a")
    assert pad.height == cut + 2 * rules.nm(f"M{level + 1}.c1")
    raised = via_pads(with_rule(f"M{level + 1}.c1", 0.1), level)
    assert raised.height == pad.height + 100
    assert via_pads(with_rule("Vn.c1", 0.1), level) == pad


@pytest.mark.parametrize("name, description, value, stated", [
    ("M2.a", "5.17. M2.a: Min. Metal2 width: 0.2 μm.", 0.2, [0.2]),
    ("M1.b", "5.16. M1.b: Min. Metal1 space or notch: 0.18μm.", 0.18, [0.18]),
    ("M2.e", "5.17. M2.e Min. space of Metal2 lines if, at least one line is wider than 0.195 µm and the parallel run is more than 1.0 µm is 0.24 um", 0.24, [0.195, 1.0, 0.24]),
    ("TM2.bR", "5.25. TM2.bR : Min. space of TopMetal2 lines if, at least one line is wider than 2.5 µm\n     and the parallel run is more than 50.0 µm is 5.0 um", 5.0, [2.5, 50.0, 5.0]),
    ("Gat.a1", "5.8. Gat.a1 Min. GatPoly width for channel length of 1.2V NFET is 0.13 um", 0.13, [0.13]),
    ("metal1_drw_Offgrid", "3.1 metal1_drw_Offgrid: metal1_drw layer is Offgrid (All features are on a drawing grid of 5 nm)", 0.005, [0.005]),
    ("Pin.a", "Pin.a : 7.4. Pin.a: Min. activ enclosure of activ:pin = 0um", 0.0, [0.0]),
    ("LBE.b1", "9.1. LBE.b1: Max. LBE area (µm²): 250000.0 .um", 250000.0, [250000.0]),
    ("npn13G2.bR", "6.1.3. npn13G2.bR : Max. recommended total number of npn13G2 emitters per chip is 4000", 4000.0, [4000.0]),
    ("MIM.gR", "6.11. MIM.gR : Max. recommended total MIM area per chip (µm²) is 174800.0 µm², Total used MIM area is 175561.0 µm²", 175561.0, [174800.0, 175561.0]),
    ("metal1_drw_Acute", "3.2 metal1_drw_Acute: acute corner angle below 87.0 degree is not allowed.", None, []),
    ("LBE.h", "9.1. LBE.h: No LBE ring allowed.", None, []),
])
def test_main_deck_rule_read_from_its_description(name, description, value, stated):
    rule = generate.read_main_rule("ihp-sg13g2.drc", name, description)
    assert rule.value == value and rule.stated == stated


def test_main_deck_wording_drops_the_name_and_section():
    rule = generate.read_main_rule("ihp-sg13g2.drc", "forbidden.flash", "forbidden.flash : 3.2. flash is forbidden in designs submitted for all 0.13 um techs.")
    assert rule.text == "flash is forbidden in designs submitted for all 0.13 um techs." and rule.value is None
    assert generate.read_main_rule("ihp-sg13g2.drc", "padb.f", "6.9. Padb.f: Allowed passivation opening shape Octagon , Circle").text == "Allowed passivation opening shape Octagon , Circle"


@pytest.mark.parametrize("name, description, message", [
    ("M2.a", "5.17. M2.a: Min. Metal2 width: wide", "value of M2.a cannot be read"),
    ("M2.a", "5.17. M2.a: Min. Metal2 width: 0.2 μm. at least", "value of M2.a cannot be read"),
    ("Pin.a", "Pin.a : Min. activ enclosure of activ:pin = um", "value of Pin.a cannot be read"),
    ("M2.a", "5.17. Min. Metal2 width: 0.2 μm.", "describes M2.a without naming it"),
    ("M2.a", "", "describes M2.a without naming it"),
])
def test_garbled_main_deck_description_fails(name, description, message):
    with pytest.raises(generate.KitError, match=message):
        generate.read_main_rule("ihp-sg13g2.drc", name, description)


def main_rule(name, description):
    return {name: generate.read_main_rule("ihp-sg13g2.drc", name, description)}


@pytest.mark.parametrize("name, description, values, entry", [
    ("M1.a", "5.16. M1.a: Min. Metal1 width: 0.16 μm.", {"M1_a": 0.16}, {"rule": "M1_a"}),
    ("M2.a", "5.17. M2.a: Min. Metal2 width: 0.2 μm.", {"Mn_a": 0.2}, {"generic": "Mn_a"}),
    ("M2.a", "5.17. M2.a: Min. Metal2 width: 0.2 μm.", {"Mn_a": 0.205}, {"value": 0.2}),
    ("M2.e", "5.17. M2.e Min. space if wider than 0.195 µm and run more than 1.0 µm is 0.24 um", {"Mn_e": 0.24}, {"generic": "Mn_e"}),
    ("MIM.gR", "6.11. MIM.gR : Max. total MIM area (µm²) is 174800.0 µm², Total used MIM area is 175561.0 µm²", {"Mim_gR": 174800.0}, {"rule": "Mim_gR"}),
    ("NBL.c", "5.3.NBL.c : Min. PWell width between nBuLay regions (different net) is 3.2 um", {"NBL_c": 3.3}, {"value": 3.2, "differs": "NBL_c"}),
    ("via1_drw_Offgrid", "3.1 via1_drw_Offgrid: via1_drw layer is Offgrid (All features are on a drawing grid of 5 nm)", {"grid": 0.005}, {"generic": "grid"}),
    ("via1_drw_Offgrid", "3.1 via1_drw_Offgrid: via1_drw layer is Offgrid (All features are on a drawing grid of 5 nm)", {"grid": 0.01}, {"value": 0.005}),
    ("Seal.m", "6.10. Seal.m : Only one sealring per chip allowed", {}, {"text": "Only one sealring per chip allowed"}),
])
def test_main_deck_rule_entry(name, description, values, entry):
    assert generate.map_deck(main_rule(name, description), values) == {name: entry}


def test_output_calls_follow_includes_and_skip_comments():
    calls = generate.output_calls(CASES, CASES / "deck_main_small.drc")
    assert [(call.where, call.line, call.name) for call in calls] == [
        ("deck_main_small.drc", 7, "M1.a"),
        ("deck_main_part.drc", 4, "M#{number}.a"),
    ]
    assert calls[1].pattern.fullmatch("M2.a") and calls[1].pattern.fullmatch("M10.a")
    assert not calls[1].pattern.fullmatch("M2.b") and not calls[0].pattern.fullmatch("M1.ab")


@pytest.mark.parametrize("case, message", [
    ("deck_main_unreadable.drc", "deck_main_unreadable.drc: line 5 reports a rule in a form that cannot be read"),
    ("deck_main_missing_include.drc", "missing kit file deck_main_absent.drc, which deck_main_missing_include.drc includes"),
    ("deck_main_no_rules.drc", "report no rules"),
])
def test_garbled_main_deck_fails(case, message):
    with pytest.raises(generate.KitError, match=message):
        generate.output_calls(CASES, CASES / case)


def test_report_must_match_the_output_calls():
    calls = generate.output_calls(CASES, CASES / "deck_main_small.drc")
    generate.check_reported("case", calls, ["M2.a", "M3.a", "M1.a"])
    with pytest.raises(generate.KitError, match="reported M1.b, which none of its output calls writes"):
        generate.check_reported("case", calls, ["M2.a", "M1.a", "M1.b"])
    with pytest.raises(generate.KitError, match="deck_main_small.drc: line 7 reports M1.a, which the run of case"):
        generate.check_reported("case", calls, ["M2.a", "M3.a"])
    with pytest.raises(generate.KitError, match="deck_main_part.drc: line 4 reports M#"):
        generate.check_reported("case", calls, ["M1.a"])


def maximal_rules(*names):
    return {name: generate.DeckRule(name, "text", None, [], []) for name in names}


def test_reports_of_the_two_decks_are_held_to_their_text():
    calls = generate.output_calls(CASES, CASES / "deck_main_small.drc")
    main = [("M2.a", "5.17. M2.a: Min. Metal2 width: 0.2 μm."), ("M1.a", "5.16. M1.a: Min. Metal1 width: 0.16 μm.")]
    rules = generate.reported_rules({"main": main, "maximal": [("Gat.f", "text")]}, calls, maximal_rules("Gat.f"))
    assert list(rules) == ["M2.a", "M1.a"] and rules["M1.a"].value == 0.16
    with pytest.raises(generate.KitError, match=r"missing \['Gat.f'\], extra \['Gat.g'\]"):
        generate.reported_rules({"main": main, "maximal": [("Gat.g", "text")]}, calls, maximal_rules("Gat.f"))
    with pytest.raises(generate.KitError, match="or in another order"):
        generate.reported_rules({"main": main, "maximal": [("Gat.g", ""), ("Gat.f", "")]}, calls, maximal_rules("Gat.f", "Gat.g"))
    with pytest.raises(generate.KitError, match="both report M1.a"):
        generate.reported_rules({"main": main, "maximal": [("M1.a", "")]}, calls, maximal_rules("M1.a"))


@pytest.mark.parametrize("case, message", [
    ("deck_report_nested.lyrdb", "nests categories under M1"),
    ("deck_report_unnamed.lyrdb", "a category without a name"),
    ("deck_report_twice.lyrdb", "lists M1.a twice"),
    ("deck_report_no_categories.lyrdb", "has no categories section"),
    ("deck_report_empty.lyrdb", "lists no rules"),
    ("deck_report_truncated.lyrdb", "cannot be read"),
    ("deck_report_absent.lyrdb", "wrote no report"),
])
def test_garbled_report_fails(case, message):
    with pytest.raises(generate.KitError, match=message):
        generate.read_report(CASES / case, "case")


@pytest.fixture
def probe(tmp_path):
    rules = load()
    path = tmp_path / "probe.gds"
    generate.write_probe(path, rules.layers, rules.values)
    return path


def test_probe_layout_holds_the_shapes_that_the_main_deck_needs(probe):
    import klayout.db as db

    rules = load()
    layout = db.Layout()
    layout.read(str(probe))
    top = layout.top_cell()
    plate = db.Region(top.begin_shapes_rec(layout.find_layer(*rules.layer("MIM.drawing"))))
    seal = db.Region(top.begin_shapes_rec(layout.find_layer(*rules.layer("EdgeSeal.boundary"))))
    area = plate.area() * layout.dbu ** 2
    assert rules.um("Mim_gR") < area < rules.um("Mim_gR") + 2000
    assert not seal.is_empty()


@pytest.mark.parametrize("layers, values, message", [
    ({"MIM.drawing": (36, 0)}, {"Mim_gR": 174800.0}, "no EdgeSeal.boundary"),
    ({"EdgeSeal.boundary": (39, 4), "MIM.drawing": (36, 0)}, {}, "no positive number Mim_gR"),
    ({"EdgeSeal.boundary": (39, 4), "MIM.drawing": (36, 0)}, {"Mim_gR": "large"}, "no positive number Mim_gR"),
    ({"EdgeSeal.boundary": (39, 4), "MIM.drawing": (36, 0)}, {"Mim_gR": -1.0}, "no positive number Mim_gR"),
])
def test_probe_without_its_layers_or_rule_fails(tmp_path, layers, values, message):
    with pytest.raises(generate.KitError, match=message):
        generate.write_probe(tmp_path / "probe.gds", layers, values)


def test_run_lists_every_output_call_without_markers(tmp_path, probe):
    deck = CASES / "deck_main_small.drc"
    reports = generate.run_decks([(deck, {})], probe, tmp_path)
    assert reports[deck] == [
        ("M2.a", "5.17. M2.a: Min. Metal2 width: 0.2 μm."),
        ("M3.a", "5.17. M3.a: Min. Metal3 width: 0.2 μm."),
        ("M1.a", "5.16. M1.a: Min. Metal1 width: 0.16 μm."),
    ]


def test_output_call_that_the_run_skips_fails(tmp_path, probe):
    deck = CASES / "deck_main_skipped.drc"
    reports = generate.run_decks([(deck, {})], probe, tmp_path)
    with pytest.raises(generate.KitError, match="line 7 reports M1.b, which the run of case on the probe layout did not reach"):
        generate.check_reported("case", generate.output_calls(CASES, deck), [name for name, _ in reports[deck]])


@pytest.mark.parametrize("case, message", [
    ("deck_run_crash.drc", "run of deck_run_crash.drc failed with exit status 1"),
    ("deck_run_no_report.drc", "run of deck_run_no_report.drc wrote no report"),
    ("deck_run_garbled_report.drc", "report of deck_run_garbled_report.drc cannot be read"),
    ("deck_main_no_rules.drc", "report of deck_main_no_rules.drc lists no rules"),
])
def test_failed_run_fails(tmp_path, probe, case, message):
    with pytest.raises(generate.KitError, match=message):
        generate.run_decks([(CASES / case, {})], probe, tmp_path)


def test_run_past_its_time_fails(tmp_path, probe):
    with pytest.raises(generate.KitError, match="run of deck_run_slow.drc did not finish in 2 s"):
        generate.run_decks([(CASES / "deck_run_slow.drc", {})], probe, tmp_path, timeout=2)


def test_run_without_klayout_fails(tmp_path, probe, monkeypatch):
    monkeypatch.setattr(generate, "KLAYOUT", "klayout-not-installed")
    with pytest.raises(generate.KitError, match="klayout-not-installed is not installed"):
        generate.run_decks([(CASES / "deck_main_small.drc", {})], probe, tmp_path)
