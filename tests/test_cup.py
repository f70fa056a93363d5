import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from molt.char import cup
from molt.char.cup import (CORNERS, DV_MARGIN, PAIRS, SIZED_BY_DV, TOLERANCE, Corner, CupError, Requirement,
                           capacitances, compared, cup_needed, drawn_lengths, earlier_extraction, farthest,
                           first_targets, prepared, recorded, requirement, run, scaled, sized, sizing_text, solved,
                           targets, within, worse)
from molt.char.lsci import BenchError, Divider, read_extraction
from molt.char.spice import SpiceError

CASES = Path(__file__).parent / "cases"

FEMTO = 1e-15
TYPICAL = Corner("typical", "tt", 1.2, 2.4, 25)
CELL = SimpleNamespace(name="MOLT_LSCI_X1", drive=1)
SLOW = Corner("slow", "ss", 1.08, 2.16, 125)

FIRST = {"cl1": 1.5, "cl2": 29.5, "cl3": 40.0, "cr1": 2.7, "cr2": 16.2, "cr3": 29.6}
GOALS = {"cl1": 1.5 * FEMTO, "cl2": 30 * FEMTO, "cl3": 45 * FEMTO, "cr1": 2.5 * FEMTO, "cr2": 16 * FEMTO,
         "cr3": 30 * FEMTO}


def load(cpar, through):
    """nl3's divider with the given Cpar and ladder share, all of Cpar as wiring."""
    return Divider(direct=40 * FEMTO, through=through * FEMTO, wiring=cpar * FEMTO, device=0.0, floating=0.0)


def test_couplers_by_key():
    assert PAIRS == {"cl1": ("d2", "nl1"), "cl2": ("d2", "nl2"), "cl3": ("d2", "nl3"), "cr1": ("d1", "nr1"),
                     "cr2": ("d1", "nr2"), "cr3": ("d1", "nr3")}
    assert SIZED_BY_DV == "cl3"


def test_scaled_by_hand():
    # 6015 nm x 49.625 / 39.11 is 7632.2 nm, on the 5 nm grid 7630 nm, and a swapped ratio gives 4740 nm
    assert scaled(6015, 49.625 * FEMTO, 39.11 * FEMTO, 5) == 7630
    # 4010 nm x 10 / 17.84 is 2247.8 nm, rounded up to 2250 nm
    assert scaled(4010, 10 * FEMTO, 17.84 * FEMTO, 5) == 2250


@pytest.mark.parametrize("target, extracted, message", [
    (10 * FEMTO, 0.0, "extracted capacitance must be above 0"),
    (0.0, 10 * FEMTO, "target capacitance must be above 0"),
    (0.001 * FEMTO, 10 * FEMTO, "no finger length"),
])
def test_scaled_refuses(target, extracted, message):
    with pytest.raises(CupError, match=message):
        scaled(4010, target, extracted, 5)


@pytest.mark.parametrize("earlier, later", [((4000, 20 * FEMTO), (2000, 12 * FEMTO)),
                                            ((2000, 12 * FEMTO), (4000, 20 * FEMTO))])
def test_solved_by_hand_in_either_order(earlier, later):
    # 4 fF per um and 4 fF outside the coupler, so 10 fF needs 1.5 um where proportion alone gives 1.667 um
    assert solved(*earlier, *later, 10 * FEMTO, 5) == 1500


@pytest.mark.parametrize("earlier, later, target, message", [
    ((4000, 20 * FEMTO), (4000, 12 * FEMTO), 10 * FEMTO, "no slope"),
    ((4000, 12 * FEMTO), (2000, 20 * FEMTO), 10 * FEMTO, "fell from"),
    ((4000, 20 * FEMTO), (2000, 12 * FEMTO), 3 * FEMTO, "wiring outside the coupler"),
])
def test_solved_refuses(earlier, later, target, message):
    with pytest.raises(CupError, match=message):
        solved(*earlier, *later, target, 5)


def test_cup_needed_by_hand():
    # 30 fF x 0.6 / 0.6 and 20 fF x 0.8 / 0.4, where dV / (VDD - dV) swapped gives 10 fF for the second
    assert cup_needed(30 * FEMTO, 0.6, 1.2) == pytest.approx(30 * FEMTO, rel=1e-9)
    assert cup_needed(20 * FEMTO, 0.8, 1.2) == pytest.approx(40 * FEMTO, rel=1e-9)


@pytest.mark.parametrize("dv", [0.0, 1.2, 1.3])
def test_cup_needed_refuses_a_step_beyond_the_swing(dv):
    with pytest.raises(CupError, match="cannot come from a swing"):
        cup_needed(30 * FEMTO, dv, 1.2)


@pytest.mark.parametrize("threshold", [1.85, 1.75])
@pytest.mark.parametrize("loads", [{"fall": load(30, 6), "rise": load(27, 0)},
                                   {"rise": load(27, 0), "fall": load(30, 6)}])
def test_requirement_takes_the_larger_distance_and_cl3(threshold, loads):
    need = requirement(TYPICAL, threshold, loads)

    # 0.65 V from VDD at 1.85 V, 0.65 V from VDDH at 1.75 V, then the margin: Cup is Cpar x 0.75 / 0.45, 50 fF less
    # 6 fF through the ladder as nl3 falls and 45 fF less nothing as it rises, so the rise with the smaller Cpar binds
    assert need.distance == pytest.approx(0.65)
    assert need.dv == pytest.approx(0.65 + DV_MARGIN)
    assert need.direction == "rise"
    assert need.cpar == pytest.approx(27 * FEMTO)
    assert need.cup == pytest.approx(45 * FEMTO, rel=1e-9)
    assert need.direct == pytest.approx(45 * FEMTO, rel=1e-9)


def test_requirement_takes_off_the_ladder_share():
    need = requirement(TYPICAL, 1.85, {"fall": load(30, 6), "rise": load(24, 1)})
    assert need.direction == "fall"
    assert need.cup == pytest.approx(50 * FEMTO, rel=1e-9)
    assert need.direct == pytest.approx(44 * FEMTO, rel=1e-9)


@pytest.mark.parametrize("through", [45.001, 60.0])
def test_requirement_refuses_a_ladder_that_alone_gives_the_step(through):
    with pytest.raises(CupError, match="leaves no size for CL3"):
        requirement(TYPICAL, 1.85, {"fall": load(27, through), "rise": load(27, through)})


def test_requirement_with_a_ladder_just_short_of_the_step():
    need = requirement(TYPICAL, 1.85, {"fall": load(27, 44.999), "rise": load(27, 44.999)})
    assert need.direct == pytest.approx(0.001 * FEMTO, rel=1e-6)


@pytest.mark.parametrize("threshold", [1.2, 2.5])
def test_requirement_refuses_a_threshold_outside_the_swing(threshold):
    with pytest.raises(CupError, match="outside"):
        requirement(TYPICAL, threshold, {"fall": load(30, 0), "rise": load(28, 0)})


def test_worse_corner_in_either_order():
    typical = Requirement(TYPICAL, 1.82, "fall", 30 * FEMTO, 2 * FEMTO)
    slow = Requirement(SLOW, 1.64, "fall", 30 * FEMTO, 2 * FEMTO)

    # 0.72 V of 1.2 V needs 45 fF, 0.66 V of 1.08 V needs 47.1 fF
    assert slow.direct > typical.direct
    assert worse([typical, slow]) is slow
    assert worse([slow, typical]) is slow


def test_worse_corner_by_cl3_not_by_cup():
    typical = Requirement(TYPICAL, 1.82, "fall", 30 * FEMTO, 0.0)
    slow = Requirement(SLOW, 1.64, "fall", 30 * FEMTO, 3 * FEMTO)

    # the slow corner needs more Cup, and less CL3 once its 3 fF through the ladder is taken off
    assert slow.cup > typical.cup
    assert worse([typical, slow]) is typical
    assert worse([slow, typical]) is typical


def test_sizing_corners():
    assert [(corner.process, corner.vdd, corner.vddh, corner.temperature) for corner in CORNERS] == [
        ("tt", 1.2, 2.4, 25), ("ss", 1.08, 2.16, 125)]


def found(**changed):
    return {**GOALS, **{key: value * FEMTO for key, value in changed.items()}}


@pytest.mark.parametrize("factor", [1.1001, 0.8999])
@pytest.mark.parametrize("key", list(GOALS))
def test_check_just_past_the_limit(key, factor):
    rows = compared(found(**{key: GOALS[key] / FEMTO * factor}), GOALS)
    assert abs(farthest(rows)["deviation"]) == pytest.approx(10.01, abs=1e-6)
    assert abs(farthest(rows)["deviation"]) > TOLERANCE
    assert not within(rows)
    assert farthest(rows)["key"] == key
    assert farthest(rows)["pair"] == PAIRS[key]


@pytest.mark.parametrize("factor", [1.0999, 0.9001])
@pytest.mark.parametrize("key", ["cl1", "cl3"])
def test_check_just_inside_the_limit(key, factor):
    assert within(compared(found(**{key: GOALS[key] / FEMTO * factor}), GOALS))


@pytest.mark.parametrize("values, key", [((16.8, 27.5), "cl2"), ((15.0, 30.9), "cr2")])
def test_farthest_in_either_order(values, key):
    # cr2 5% above and cl2 8.3% below, then cr2 6.3% below and cl2 3% above
    rows = compared(found(cr2=values[0], cl2=values[1]), GOALS)
    assert farthest(rows)["key"] == key


def test_capacitances_by_hand():
    values = capacitances(read_extraction(CASES / "lsci_couplers.spice"))

    # the three pieces of CL3, and no stray from d1 onto nl3 or from d2 onto nr2
    assert values == pytest.approx({"cl1": 1.5 * FEMTO, "cl2": 29.5 * FEMTO, "cl3": 40 * FEMTO, "cr1": 2.7 * FEMTO,
                                    "cr2": 16.2 * FEMTO, "cr3": 29.6 * FEMTO}, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("lsci_couplers_no_cl1.spice", "no capacitor between d2 and nl1 \\(cl1\\)"),
    ("lsci_couplers_no_cl3.spice", "no capacitor between d2 and nl3 \\(cl3\\)"),
])
def test_missing_coupler_fails(case, message):
    with pytest.raises(CupError, match=message):
        capacitances(read_extraction(CASES / case))


@pytest.mark.parametrize("case, net", [("lsci_tiny.spice", "d1"), ("lsci_couplers_no_nl3.spice", "nl3")])
def test_missing_net_fails(case, net):
    with pytest.raises(BenchError, match=f"no net {net}"):
        capacitances(read_extraction(CASES / case))


@pytest.mark.parametrize("name, message", [("lsci_missing.spice", "does not exist"), ("lsci_garbled.spice", "line 15")])
def test_missing_or_garbled_extraction_fails(name, message):
    with pytest.raises(SpiceError, match=message):
        read_extraction(CASES / name)


@pytest.fixture
def generator(monkeypatch):
    """The generator's side of the sizing as this module expects it, whatever the drawing has today."""
    monkeypatch.setattr(cup.generator, "DRIVES", {1: {"couplers": FIRST}})
    monkeypatch.setattr(cup.generator, "coupler_lengths", lambda cell, rules: {
        "cl1": 400, "cl2": 6000, "cl3": 8000, "cr1": 600, "cr2": 3300, "cr3": 6000}, raising=False)
    return cup.generator


def test_first_targets_from_the_drive_table(generator):
    assert first_targets(CELL) == pytest.approx({key: value * FEMTO for key, value in FIRST.items()}, rel=1e-9)
    assert targets(CELL, 44 * FEMTO) == pytest.approx({**first_targets(CELL), "cl3": 44 * FEMTO}, rel=1e-9)
    assert targets(CELL, 36 * FEMTO) == pytest.approx(first_targets(CELL), rel=1e-9)


@pytest.mark.parametrize("direct, expected", [(45.0, 45.0), (35.0, 40.0)])
def test_cl3_takes_the_larger_of_the_dv_need_and_the_drive_table(generator, direct, expected):
    assert targets(CELL, direct * FEMTO)["cl3"] == pytest.approx(expected * FEMTO, rel=1e-9)
    assert drawn_lengths(CELL, None)["cl2"] == 6000


@pytest.mark.parametrize("table, message", [
    ({1: {}}, "has no couplers entry"),
    ({1: {"couplers": {**FIRST, "cr3": 0}}}, "no target above 0 fF for cr3"),
    ({1: {"couplers": {key: value for key, value in FIRST.items() if key != "cl1"}}}, "no target above 0 fF for cl1"),
])
def test_drive_table_without_a_target_fails(generator, monkeypatch, table, message):
    monkeypatch.setattr(generator, "DRIVES", table)
    with pytest.raises(CupError, match=message):
        first_targets(CELL)


def test_generator_without_coupler_lengths_fails(generator, monkeypatch):
    monkeypatch.delattr(generator, "coupler_lengths")
    with pytest.raises(CupError, match="no coupler_lengths"):
        drawn_lengths(CELL, None)


@pytest.mark.parametrize("lengths, missing", [({"cl1": 400}, "cl2, cl3, cr1, cr2, cr3"),
                                              ({**dict.fromkeys(PAIRS, 500), "cr1": 0}, "cr1")])
def test_generator_without_a_length_fails(generator, monkeypatch, lengths, missing):
    monkeypatch.setattr(generator, "coupler_lengths", lambda cell, rules: lengths)
    with pytest.raises(CupError, match=f"no length above 0 nm for {missing}$"):
        drawn_lengths(CELL, None)


def test_sized_by_hand():
    lengths = {"cl1": 400, "cl2": 6000, "cl3": 8000, "cr1": 600, "cr2": 3300, "cr3": 6000}
    values = {"cl1": 2 * FEMTO, "cl2": 24 * FEMTO, "cl3": 40 * FEMTO, "cr1": 3 * FEMTO, "cr2": 16.5 * FEMTO,
              "cr3": 30 * FEMTO}

    # in proportion: 400 x 1.5 / 2 = 300 nm, 6000 x 30 / 24 = 7500 nm, 8000 x 45 / 40 = 9000 nm
    result = sized(lengths, values, GOALS, 5)
    assert result == {"cl1": 300, "cl2": 7500, "cl3": 9000, "cr1": 500, "cr2": 3200, "cr3": 6000}

    # cl3 on the line through an earlier 6000 nm at 32 fF: 4 fF per um and 8 fF outside, so 45 fF needs 9250 nm
    earlier = {"lengths": {**lengths, "cl3": 6000}, "values": {**values, "cl3": 32 * FEMTO}}
    assert sized(lengths, values, GOALS, 5, earlier)["cl3"] == 9250
    assert sized(lengths, values, GOALS, 5, earlier)["cl2"] == 7500


def written(tmp_path):
    values = capacitances(read_extraction(CASES / "lsci_couplers.spice"))
    needs = [Requirement(TYPICAL, 1.82, "fall", 30 * FEMTO, 2 * FEMTO),
             Requirement(SLOW, 1.64, "rise", 30 * FEMTO, 2.5 * FEMTO)]
    built = {"cl1": 400, "cl2": 6000, "cl3": 8000, "cr1": 600, "cr2": 3300, "cr3": 6000}
    earlier = {"lengths": {**built, "cl3": 6000}, "values": {**values, "cl3": 32 * FEMTO}}
    text = sizing_text(CELL, {"cl1": 300, "cl2": 7500, "cl3": 9250, "cr1": 500, "cr2": 3200, "cr3": 6000}, built,
                       values, GOALS, needs, earlier)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_sizing_reads_back(tmp_path):
    path = written(tmp_path)
    with open(path, "rb") as handle:
        content = tomllib.load(handle)["MOLT_LSCI_X1"]

    assert path.read_text().startswith("# Written by molt/char/cup.py from an extraction")
    assert {key: content[key] for key in PAIRS} == {"cl1": 300, "cl2": 7500, "cl3": 9250, "cr1": 500, "cr2": 3200,
                                                    "cr3": 6000}
    assert content["record"]["command"] == ".venv/bin/python -m molt.char.cup"
    slow = content["record"]["slow"]
    assert slow["dv_needed_v"] == pytest.approx(1.64 - 1.08 + DV_MARGIN, abs=1e-4)
    assert slow["direction"] == "rise"
    assert slow["cl3_needed_ff"] == pytest.approx(slow["cup_needed_ff"] - 2.5, abs=1e-4)
    assert recorded(path, "MOLT_LSCI_X1") == pytest.approx(GOALS, rel=1e-6)

    # the next run's earlier extraction is this run's
    earlier = earlier_extraction(path, "MOLT_LSCI_X1")
    assert earlier["lengths"] == {"cl1": 400, "cl2": 6000, "cl3": 8000, "cr1": 600, "cr2": 3300, "cr3": 6000}
    assert earlier["values"]["cl3"] == pytest.approx(40 * FEMTO, rel=1e-6)
    assert earlier["values"]["cr2"] == pytest.approx(16.2 * FEMTO, rel=1e-6)


def test_no_sizing_means_no_earlier_extraction(tmp_path):
    assert earlier_extraction(tmp_path / "missing.toml", "MOLT_LSCI_X1") is None


def test_sizing_file_without_the_cell_means_no_earlier_extraction(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("# coupler lengths, none sized yet\n")
    assert earlier_extraction(path, "MOLT_LSCI_X1") is None
    path.write_text("[MOLT_LSCI_X2]\ncl3 = 7000\n")
    assert earlier_extraction(path, "MOLT_LSCI_X1") is None


@pytest.mark.parametrize("text, message", [("[MOLT_LSCI_X1]\ncl3 = 7000\n", "no \\[MOLT_LSCI_X1.record\\]"),
                                           ("[MOLT_LSCI_X1\ncl3 = 7000\n", "not TOML")])
def test_sizing_of_the_cell_without_its_record_fails(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(CupError, match=message):
        earlier_extraction(path, "MOLT_LSCI_X1")


def test_sizing_of_the_earlier_cell_is_refused():
    with pytest.raises(CupError, match="records no extracted_ff above 0 for cl1, cl2, cl3, cr1, cr2, cr3, so it is "
                                       "not a sizing of the couplers"):
        earlier_extraction(CASES / "cup_sizing_earlier_cell.toml", "MOLT_LSCI_X1")
    with pytest.raises(CupError, match="records no target_ff above 0 for cl1"):
        recorded(CASES / "cup_sizing_earlier_cell.toml", "MOLT_LSCI_X1")


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("[MOLT_LSCI_X1\ncl3 = 7000\n", "not TOML"),
    ("[MOLT_LSCI_X1]\ncl3 = 7000\n", "no \\[MOLT_LSCI_X1.record\\]"),
    ("[MOLT_LSCI_X1.record]\ntarget_ff = {cl1 = 1.5, cl2 = 30, cl3 = 0, cr1 = 2.5, cr2 = 16, cr3 = 30}\n",
     "no target_ff above 0 for cl3,"),
    ("[MOLT_LSCI_X1.record]\ntarget_ff = {cl1 = 1.5, cl2 = 30, cl3 = 45, cr1 = 2.5, cr2 = 16}\n",
     "no target_ff above 0 for cr3,"),
])
def test_check_without_a_usable_sizing_fails(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CupError, match=message):
        recorded(path, "MOLT_LSCI_X1")


@pytest.mark.parametrize("old, new, message", [
    ("cr2 = 16.2000", "cr4 = 16.2000", "no extracted_ff above 0 for cr2,"),
    ("cl1 = 400", "cl1 = 400.5", "no built_lengths above 0 for cl1,"),
])
def test_garbled_earlier_extraction_fails(tmp_path, old, new, message):
    path = written(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CupError, match=message):
        earlier_extraction(path, "MOLT_LSCI_X1")


def test_missing_tool_fails():
    with pytest.raises(CupError, match="is not on the PATH"):
        run(["nokit-extract"], "extracting")


def test_failing_tool_fails():
    with pytest.raises(CupError, match="exit status 3"):
        run([sys.executable, "-c", "import sys; sys.exit(3)"], "extracting")


def test_kit_must_be_present(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CupError, match="PDK_ROOT is not set"):
        prepared(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CupError, match="does not exist"):
        prepared(tmp_path)
