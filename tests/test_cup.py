import sys
import tomllib
from pathlib import Path

import pytest

from molt.char.cup import (CORNERS, DV_MARGIN, PAIRS, TOLERANCE, Corner, CupError, Requirement, capacitances,
                           compared, cup_needed, earlier_extraction, farthest, prepared, recorded, requirement, run,
                           scaled, sizing_text, solved, within, worse)
from molt.char.lsci import BenchError, read_extraction
from molt.char.stress import StressError
from molt.topology import library_cell

CASES = Path(__file__).parent / "cases"

FEMTO = 1e-15
TYPICAL = Corner("typical", "tt", 1.2, 2.4, 25)
SLOW = Corner("slow", "ss", 1.08, 2.16, 125)

GOALS = {"cup_half": 45 * FEMTO, "across_n": 10 * FEMTO, "across_p": 10 * FEMTO}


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
    # 4 fF per um and 4 fF outside the capacitor, so 10 fF needs 1.5 um where proportion alone gives 1.667 um
    assert solved(*earlier, *later, 10 * FEMTO, 5) == 1500


@pytest.mark.parametrize("earlier, later, target, message", [
    ((4000, 20 * FEMTO), (4000, 12 * FEMTO), 10 * FEMTO, "no slope"),
    ((4000, 12 * FEMTO), (2000, 20 * FEMTO), 10 * FEMTO, "fell from"),
    ((4000, 20 * FEMTO), (2000, 12 * FEMTO), 3 * FEMTO, "wiring outside the capacitor"),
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
@pytest.mark.parametrize("cpars", [{"fall": 30 * FEMTO, "rise": 28 * FEMTO}, {"rise": 28 * FEMTO, "fall": 30 * FEMTO}])
def test_requirement_takes_the_larger_distance_and_cpar(threshold, cpars):
    need = requirement(TYPICAL, threshold, cpars)

    # 0.65 V from VDD at 1.85 V, 0.65 V from VDDH at 1.75 V, then the margin
    assert need.distance == pytest.approx(0.65)
    assert need.dv == pytest.approx(0.65 + DV_MARGIN)
    assert need.cpar == 30 * FEMTO
    assert need.cup == pytest.approx(30 * FEMTO * need.dv / (1.2 - need.dv), rel=1e-9)


@pytest.mark.parametrize("threshold", [1.2, 2.5])
def test_requirement_refuses_a_threshold_outside_the_swing(threshold):
    with pytest.raises(CupError, match="outside"):
        requirement(TYPICAL, threshold, {"fall": 30 * FEMTO, "rise": 28 * FEMTO})


def test_worse_corner_in_either_order():
    typical = Requirement(TYPICAL, 1.82, 30 * FEMTO)
    slow = Requirement(SLOW, 1.64, 30 * FEMTO)

    # 0.72 V of 1.2 V needs 45 fF, 0.66 V of 1.08 V needs 47.1 fF
    assert slow.cup > typical.cup
    assert worse([typical, slow]) is slow
    assert worse([slow, typical]) is slow


def test_sizing_corners():
    assert [(corner.process, corner.vdd, corner.vddh, corner.temperature) for corner in CORNERS] == [
        ("tt", 1.2, 2.4, 25), ("ss", 1.08, 2.16, 125)]


def found(across_n=(10 * FEMTO, 10 * FEMTO), across_p=(10 * FEMTO, 10 * FEMTO), cup=45 * FEMTO):
    return {"cup_half": [cup], "across_n": list(across_n), "across_p": list(across_p)}


@pytest.mark.parametrize("value", [11.01, 8.99])
@pytest.mark.parametrize("key", ["across_n", "across_p"])
def test_check_just_past_the_limit(key, value):
    rows = compared(found(**{key: (10 * FEMTO, value * FEMTO)}), GOALS)
    assert not within(rows)
    assert farthest(rows)["pair"] == PAIRS[key][1]


@pytest.mark.parametrize("value", [10.99, 9.01])
def test_check_just_inside_the_limit(value):
    assert within(compared(found(across_p=(value * FEMTO, 10 * FEMTO)), GOALS))


@pytest.mark.parametrize("cup", [49.55, 40.45])
def test_check_of_cup_just_past_the_limit(cup):
    rows = compared(found(cup=cup * FEMTO), GOALS)
    assert abs(farthest(rows)["deviation"]) == pytest.approx(10.11, abs=0.01)
    assert abs(farthest(rows)["deviation"]) > TOLERANCE
    assert not within(rows)


@pytest.mark.parametrize("values, pair", [((10.5, 9.2), ("nr1", "nr2")), ((9.2, 10.5), ("nl1", "nl2"))])
def test_farthest_in_either_order(values, pair):
    rows = compared(found(across_n=[value * FEMTO for value in values]), GOALS)
    assert farthest(rows)["pair"] == pair
    assert farthest(rows)["deviation"] == pytest.approx(-8.0)


def test_capacitances_by_hand():
    values = capacitances(read_extraction(CASES / "lsci_cup_all.spice"))

    # both pieces of Cup between in_b and nl3, each cascode capacitor left and then right
    assert values["cup_half"] == pytest.approx([45 * FEMTO], rel=1e-9)
    assert values["across_n"] == pytest.approx([12 * FEMTO, 11 * FEMTO], rel=1e-9)
    assert values["across_p"] == pytest.approx([9 * FEMTO, 9.5 * FEMTO], rel=1e-9)


def test_missing_capacitor_fails():
    with pytest.raises(CupError, match="no capacitor between nr2 and nr3"):
        capacitances(read_extraction(CASES / "lsci_cup_nets.spice"))


def test_missing_net_fails():
    with pytest.raises(BenchError, match="no net nl1"):
        capacitances(read_extraction(CASES / "lsci_tiny.spice"))


@pytest.mark.parametrize("name, message", [("lsci_missing.spice", "does not exist"), ("lsci_garbled.spice", "line 15")])
def test_missing_or_garbled_extraction_fails(name, message):
    with pytest.raises(StressError, match=message):
        read_extraction(CASES / name)


def written(tmp_path):
    cell = library_cell("MOLT_LSCI_X1")
    values = capacitances(read_extraction(CASES / "lsci_cup_all.spice"))
    needs = [Requirement(TYPICAL, 1.82, 30 * FEMTO), Requirement(SLOW, 1.64, 30 * FEMTO)]
    earlier = {"lengths": {"cup_half": 6015, "across_n": 4010, "across_p": 4010},
               "values": {"cup_half": 39 * FEMTO, "across_n": 17.8 * FEMTO, "across_p": 15 * FEMTO}}
    text = sizing_text(cell, {"cup_half": 7000, "across_n": 1555, "across_p": 2305},
                       {"cup_half": 7630, "across_n": 2245, "across_p": 2675}, values, GOALS, needs, earlier)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_sizing_reads_back(tmp_path):
    path = written(tmp_path)
    with open(path, "rb") as handle:
        content = tomllib.load(handle)["MOLT_LSCI_X1"]

    assert path.read_text().startswith("# Written by molt/char/cup.py from an extraction")
    assert {key: content[key] for key in PAIRS} == {"cup_half": 7000, "across_n": 1555, "across_p": 2305}
    assert content["record"]["command"] == ".venv/bin/python -m molt.char.cup"
    assert content["record"]["slow"]["dv_needed_v"] == pytest.approx(1.64 - 1.08 + DV_MARGIN, abs=1e-4)
    assert recorded(path, "MOLT_LSCI_X1") == pytest.approx(45 * FEMTO, rel=1e-6)

    # the next run's earlier extraction is this run's, with each capacitor's mean
    earlier = earlier_extraction(path, "MOLT_LSCI_X1")
    assert earlier["lengths"] == {"cup_half": 7630, "across_n": 2245, "across_p": 2675}
    assert earlier["values"]["across_n"] == pytest.approx(11.5 * FEMTO, rel=1e-6)


def test_no_sizing_means_no_earlier_extraction(tmp_path):
    assert earlier_extraction(tmp_path / "missing.toml", "MOLT_LSCI_X1") is None


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("[MOLT_LSCI_X1\ncup_half = 7000\n", "not TOML"),
    ("[MOLT_LSCI_X1]\ncup_half = 7000\n", "no \\[MOLT_LSCI_X1.record\\]"),
    ("[MOLT_LSCI_X1.record]\ncup_target_ff = 0\n", "no Cup target above 0"),
])
def test_check_without_a_usable_sizing_fails(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CupError, match=message):
        recorded(path, "MOLT_LSCI_X1")


def test_garbled_earlier_extraction_fails(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text().replace("nr1_nr2 = ", "nr1_nr3 = "))
    with pytest.raises(CupError, match="for each of across_n's pairs"):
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
