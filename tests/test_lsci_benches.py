import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from molt.char.lsci import (COUPLERS, FLOATING_NETS, QUANTITIES, REST, RESTS, BenchError, Bench, Unsettled,
                            collect, coupling, crossing, cup_capacitance, divider, divider_capacitance, forced_steps,
                            lengthened, main, own_margins, own_steps, read_extraction, relative_error, removal_report,
                            settled, static_margins, step_end, terminal_capacitance, wiring, without_couplers,
                            worse_error, least_margin, write_copy)
from molt.char.spice import Device, SpiceError, Waveform, read_devices

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

WAVEFORM_VECTORS = {"v(xdut.in_b)": "in_b", "v(xdut.nl3)": "nl3"}

SUPPLIES = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "2.4"}

LEVEL_ONE = CASES / "lsci_divider_header.spice"

# CL3 of the bookkeeping extraction comes in three pieces
PIECES = {"CL1": ["Cw4"], "CL2": ["Cw3"], "CL3": ["Cw0", "Cw1", "Cw2"], "CR1": ["Cw5"], "CR2": ["Cw6"],
          "CR3": ["Cw7"]}


def command(name, netlist, directory, environment=SUPPLIES, header=LEVEL_ONE):
    return main([name, "--netlist", str(netlist), "--header", str(header), "--directory", str(directory)],
                environment=environment)


def no_devices():
    return {net: 0.0 for net in ("nl3", *FLOATING_NETS)}


def edited(case, directory, dropped=(), replaced=()):
    """A copy of a case without the named elements, their continuation lines included, and with the given texts
    replaced."""
    lines, skipping = [], False
    for line in (CASES / case).read_text().splitlines():
        if line.startswith("+") and skipping:
            continue
        skipping = bool(line.split()) and line.split()[0] in dropped
        if not skipping:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    for old, new in replaced:
        assert old in text
        text = text.replace(old, new)
    path = directory / f"edited_{case}"
    path.write_text(text)
    return path


def test_capacitor_bookkeeping_by_hand():
    extraction = read_extraction(CASES / "lsci_couplers.spice")

    # Cup is 30 + 8.5 + 1.5 fF, the decoy subcircuit's 1 pF is not the cell's
    assert coupling(extraction.capacitors, "d2", "nl3") == pytest.approx(40e-15, rel=1e-9)
    assert coupling(extraction.capacitors, "NL3", "D2") == pytest.approx(40e-15, rel=1e-9)

    # the rest of nl3 is 0.4 to d1, 2 to VSS, 1 to nl2, 0.3 to Y and 0.7 to in_b, and nl3 to itself holds no charge
    assert wiring(extraction.capacitors, "nl3", excluded=["d2"]) == pytest.approx(4.4e-15, rel=1e-9)
    assert wiring(extraction.capacitors, "nl3") == pytest.approx(44.4e-15, rel=1e-9)


def test_divider_of_one_floating_net_by_hand():
    extraction = read_extraction(CASES / "lsci_couplers.spice")
    load = divider_capacitance(extraction.capacitors, {"nl3": 1e-15, "nl2": 3e-15}, floating=["nl2"])

    # nl2 holds 29.5 fF to d2, 1 fF to nl3, 2 fF to VSS and 3 fF of devices, 35.5 fF in all. Its 1 fF link to nl3
    # splits between d2 (29.5 of 35.5) and the held nets (5 of 35.5), less the 1 / 35.5 fF that moves with nl3.
    assert load.direct == pytest.approx(40e-15, rel=1e-9)
    assert load.through == pytest.approx(29.5 / 35.5 * 1e-15, rel=1e-9)
    assert load.wiring == pytest.approx(3.4e-15, rel=1e-9)
    assert load.device == pytest.approx(1e-15, rel=1e-9)
    assert load.floating == pytest.approx(5 / 35.5 * 1e-15, rel=1e-9)
    assert load.cup == pytest.approx((40 + 29.5 / 35.5) * 1e-15, rel=1e-9)
    assert load.cpar == pytest.approx((4.4 + 5 / 35.5) * 1e-15, rel=1e-9)


def test_divider_of_both_cascode_nodes_by_hand():
    extraction = read_extraction(CASES / "lsci_kick_series.spice")
    load = divider_capacitance(extraction.capacitors, no_devices(), floating=["nl2", "nr2"])

    # 10 fF in series with 10 fF on the left, 6 fF with 3 fF on the right, where counting both as held gives 16 fF
    assert load.wiring == pytest.approx(5e-15, rel=1e-9)
    assert load.floating == pytest.approx((5 + 2) * 1e-15, rel=1e-9)
    assert load.through == 0.0
    assert divider(1.2, load.cup, load.cpar) == pytest.approx(1.2 * 10 / 22, rel=1e-9)


def ladder_by_hand(load):
    # With a step V on d2, nl1 holds 30 fF and goes to (10 V + 10 v2) / 30, nl2 holds 35 fF and goes to
    # (5 V + 10 v1 + 10 v3) / 35, and nl3 holds 20 fF and goes to (10 V + 10 v2) / 20. Together v3 = 3 V / 4.
    # Reduced, nl2 and nl1 take 10 x 6 / 19 fF from nl3's link, give back 5 x 6 / 19 + 10 x 2 / 19 fF from d2,
    # and leave 80 / 19 fF to held nets.
    assert load.direct == pytest.approx(10e-15, rel=1e-9)
    assert load.through == pytest.approx(50 / 19 * 1e-15, rel=1e-9)
    assert load.wiring == 0.0
    assert load.floating == pytest.approx(80 / 19 * 1e-15, rel=1e-9)
    assert load.cup == pytest.approx(240 / 19 * 1e-15, rel=1e-9)
    assert load.cpar == pytest.approx(80 / 19 * 1e-15, rel=1e-9)
    assert divider(1.2, load.cup, load.cpar) == pytest.approx(0.9, rel=1e-9)


def test_kicked_ladder_by_hand():
    extraction = read_extraction(CASES / "lsci_kick_ladder.spice")
    load = divider_capacitance(extraction.capacitors, no_devices())
    ladder_by_hand(load)

    # d2's couplings onto nl1 and nl2 taken as held wiring would give 1.2 V x 10 / (10 + 130 / 19) = 0.7125 V
    assert divider(1.2, load.direct, load.cpar + load.through) == pytest.approx(0.7125, rel=1e-9)


@pytest.mark.parametrize("order", [("nl1", "nl2"), ("nl2", "nl1")])
def test_ladder_reduction_in_either_order(order):
    extraction = read_extraction(CASES / "lsci_kick_ladder.spice")
    ladder_by_hand(divider_capacitance(extraction.capacitors, no_devices(), floating=order))


def test_ladder_device_capacitance_counts_as_held():
    extraction = read_extraction(CASES / "lsci_kick_ladder.spice")
    load = divider_capacitance(extraction.capacitors, {**no_devices(), "nl1": 10e-15})

    # nl1 now holds 40 fF, so nl2 and nl1 take 10 x 4 / 13 fF from nl3's link and give back
    # 5 x 4 / 13 + 10 x 1 / 13 fF from d2: Cup 160 / 13 fF and Cpar 60 / 13 fF
    assert load.through == pytest.approx(30 / 13 * 1e-15, rel=1e-9)
    assert load.cpar == pytest.approx(60 / 13 * 1e-15, rel=1e-9)
    assert divider(1.2, load.cup, load.cpar) == pytest.approx(1.2 * 8 / 11, rel=1e-9)


def test_island_tied_only_to_nl3_adds_no_load(tmp_path):
    path = edited("lsci_kick_ladder.spice", tmp_path, dropped=["CCL2", "CCL1"],
                  replaced=[("Cmiddle nl2 VSS 10f", "Cmiddle nl2 nl1 10f"), ("Cfoot VSS nl1 10f", "Cfoot nl1 nl2 10f")])
    extraction = read_extraction(path)

    # nl2 and nl1 reach no other net, so they move with nl3 and take no charge from it
    load = divider_capacitance(extraction.capacitors, no_devices())
    assert load.through == pytest.approx(0.0, abs=1e-21)
    assert load.floating == pytest.approx(0.0, abs=1e-21)


def test_island_between_nl3_and_d2_adds_to_cup_only(tmp_path):
    path = edited("lsci_kick_ladder.spice", tmp_path, dropped=["Cmiddle", "Cfoot"])
    extraction = read_extraction(path)

    # nl2 and nl1 reach only nl3 and d2, so their 10 fF link to nl3 is 10 fF from d2 in series with 10 fF, 5 fF
    # through nl2 and 10 fF through nl1, which makes 5 fF more of Cup and nothing of Cpar
    load = divider_capacitance(extraction.capacitors, no_devices())
    assert load.through == pytest.approx(5e-15, rel=1e-9)
    assert load.floating == pytest.approx(0.0, abs=1e-21)


def test_floating_nets_away_from_nl3_are_left_out(tmp_path):
    path = edited("lsci_kick_ladder.spice", tmp_path, dropped=["CCR1", "CCR2", "Cnr1", "Cnr2"],
                  replaced=[("Cnr3 nr3 VSS 1f", "Cnr3 nr3 VSS 1f\nCapart nr1 nr2 4f")])
    extraction = read_extraction(path)

    # nr1 and nr2 hold only each other, which alone would make the matrix singular
    ladder_by_hand(divider_capacitance(extraction.capacitors, no_devices()))


@pytest.mark.parametrize("floating", [["nl1", "nl2"], FLOATING_NETS])
def test_unlabelled_ladder_net_is_refused_by_hand(floating):
    extraction = read_extraction(CASES / "lsci_kick_ladder_anonymous.spice")

    # without the check, the unlabelled net's 10 fF to nl3 would count as held
    with pytest.raises(BenchError, match="no capacitor touches nl2"):
        divider_capacitance(extraction.capacitors, no_devices(), floating=floating)


def test_stand_in_without_the_right_ladder_is_refused_by_hand():
    extraction = read_extraction(CASES / "lsci_ladder.spice")
    with pytest.raises(BenchError, match="no capacitor touches nr1"):
        divider_capacitance(extraction.capacitors, no_devices())


@pytest.mark.parametrize("missing", ["nl3", "nl1", "nr3"])
def test_divider_without_a_device_capacitance_is_refused(missing):
    extraction = read_extraction(CASES / "lsci_kick_ladder.spice")
    devices = {net: value for net, value in no_devices().items() if net != missing}
    with pytest.raises(BenchError, match=f"no op-point capacitance of the devices on {missing}$"):
        divider_capacitance(extraction.capacitors, devices)


@pytest.mark.parametrize("case, net", [("lsci_kick_ladder_anonymous.spice", "nl2"), ("lsci_ladder.spice", "d2")])
def test_agreement_refuses_a_missing_net(tmp_path, case, net):
    extraction = read_extraction(CASES / case)
    bench = Bench(extraction, LEVEL_ONE, tmp_path, 1.2, 2.4)
    with pytest.raises(BenchError, match=f"no net {net} in MOLT_LSCI_X1"):
        bench.agreement()
    assert not list(tmp_path.glob("*.sp"))


def test_dv_refuses_a_missing_ladder_net(tmp_path, capsys):
    assert command("dv", CASES / "lsci_kick_ladder_anonymous.spice", tmp_path) != 0
    assert "no net nl2 in MOLT_LSCI_X1" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_copy_with_a_port_and_without_couplers(tmp_path):
    extraction = read_extraction(CASES / "lsci_couplers.spice")
    dropped = without_couplers(extraction, tmp_path / "no_couplers.spice")
    write_copy(extraction, tmp_path / "port.spice", ports=["nl3"])

    # the six couplers and the strays from d1 onto nl3 and from d2 onto nr2
    assert {pair: sorted(capacitor.name for capacitor in found) for pair, found in dropped.items()} == {
        ("d1", "nl3"): ["Cw8"], ("d1", "nr1"): ["Cw5"], ("d1", "nr2"): ["Cw6"], ("d1", "nr3"): ["Cw7"],
        ("d2", "nl1"): ["Cw4"], ("d2", "nl2"): ["Cw3"], ("d2", "nl3"): ["Cw0", "Cw1", "Cw2"], ("d2", "nr2"): ["Cw9"]}
    copy = read_extraction(tmp_path / "no_couplers.spice")
    for driver in ("d1", "d2"):
        for net in ("nl1", "nl2", "nl3", "nr1", "nr2", "nr3"):
            assert coupling(copy.capacitors, driver, net) == 0

    # d3 and in_b are not couplers and keep their wiring
    assert coupling(copy.capacitors, "d3", "nl1") == pytest.approx(0.6e-15, rel=1e-9)
    assert wiring(copy.capacitors, "nl3") == pytest.approx(4.0e-15, rel=1e-9)
    assert len(copy.devices) == 9
    assert "1e-12" in (tmp_path / "no_couplers.spice").read_text()

    ports, devices = read_devices(tmp_path / "port.spice", "MOLT_LSCI_X1")
    assert ports == ["A", "Y", "VDD", "VDDH", "VSS", "nl3"]
    assert len(devices) == 9


def test_removal_report_by_hand(tmp_path):
    extraction = read_extraction(CASES / "lsci_couplers.spice")
    lines = removal_report(without_couplers(extraction, tmp_path / "no_couplers.spice"))

    # 1.5 + 29.5 + 40 + 2.7 + 16.2 + 29.6 fF of couplers and 0.4 + 0.25 fF of strays
    assert lines[0] == "removed 120.150 fF between d1 and d2 and the ladder nets:"
    assert "  d2-nl3 CL3: 40.000 fF in Cw0, Cw1, Cw2" in lines
    assert "  d1-nl3 wiring: 0.400 fF in Cw8" in lines
    assert "  d2-nr2 wiring: 0.250 fF in Cw9" in lines
    assert len(lines) == 9


@pytest.mark.parametrize("name", list(COUPLERS))
def test_static_refuses_an_extraction_without_a_coupler(tmp_path, capsys, name):
    path = edited("lsci_couplers.spice", tmp_path, dropped=PIECES[name])
    driver, net = COUPLERS[name]
    assert command("static", path, tmp_path) != 0
    assert f"has no capacitor for {name} ({driver}-{net}), so it is not an extraction of MOLT_LSCI_X1 with its " \
           f"couplers" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("case, message", [
    ("lsci_couplers_no_cl1.spice", "no capacitor for CL1 (d2-nl1)"),
    ("lsci_tiny.spice", "no net d1"),
])
def test_static_refuses_a_cell_without_its_couplers(tmp_path, capsys, case, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        without_couplers(read_extraction(CASES / case), tmp_path / "no_couplers.spice")
    assert command("static", CASES / case, tmp_path) != 0
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp*"))


def test_divider_by_hand():
    # 1.2 V x 10 / (10 + 20) = 0.4 V, where a swapped Cup and Cpar gives 0.8 V
    assert divider(1.2, 10e-15, 20e-15) == pytest.approx(0.4, abs=1e-12)
    assert divider(1.2, 20e-15, 10e-15) == pytest.approx(0.8, abs=1e-12)


@pytest.mark.parametrize("cup, cpar, message", [
    (0.0, 20e-15, "Cup is 0 F, so d2 does not couple onto nl3"),
    (0.0, 0.0, "Cup is 0 F, so d2 does not couple onto nl3"),
    (-1e-15, 20e-15, "negative"),
    (10e-15, -1e-15, "negative"),
])
def test_divider_refuses(cup, cpar, message):
    with pytest.raises(BenchError, match=message):
        divider(1.2, cup, cpar)


def test_divider_with_the_least_cup():
    assert divider(1.2, 1e-21, 20e-15) == pytest.approx(1.2 * 1e-21 / 20e-15, rel=1e-6)


def test_relative_error_by_hand():
    assert relative_error(0.44, 0.40) == pytest.approx(10.0)
    assert relative_error(0.36, 0.40) == pytest.approx(10.0)
    # a small step is judged against itself, with no floor
    assert relative_error(0.0, 0.0005) == pytest.approx(100.0)
    assert relative_error(0.0011, 0.0011) == 0.0
    assert relative_error(0.0, 0.0011) == pytest.approx(100.0)
    assert relative_error(0.0, 0.0009) == pytest.approx(100.0)
    assert relative_error(0.00055, 0.0005) == pytest.approx(10.0)


@pytest.mark.parametrize("formula", [0.0, 0.4])
@pytest.mark.parametrize("simulated", [0.0, -1e-6, -0.4, math.nan])
def test_relative_error_refuses_a_step_of_zero_or_away_from_switching(formula, simulated):
    with pytest.raises(BenchError, match="leaves the formula nothing to agree with"):
        relative_error(formula, simulated)


def test_relative_error_of_a_step_just_above_zero():
    assert relative_error(1e-6, 1e-6) == 0.0
    assert relative_error(0.0, 1e-6) == pytest.approx(100.0)
    assert relative_error(0.4, 1e-6) == pytest.approx(100 * (0.4 - 1e-6) / 1e-6)


@pytest.mark.parametrize("value", ["0", "0f"])
def test_dv_refuses_cup_of_zero(tmp_path, capsys, value):
    path = edited("lsci_kick_divider.spice", tmp_path, replaced=[("Cup d2 nl3 10f", f"Cup d2 nl3 {value}")])
    assert command("dv", path, tmp_path) != 0
    assert "has 0.0000 fF between d2 and nl3, and the dV bench needs a Cup above 0 fF" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_cup_just_above_zero_is_accepted(tmp_path):
    path = edited("lsci_kick_divider.spice", tmp_path, replaced=[("Cup d2 nl3 10f", "Cup d2 nl3 1e-21")])
    assert cup_capacitance(read_extraction(path)) == pytest.approx(1e-21)
    assert cup_capacitance(read_extraction(CASES / "lsci_couplers.spice")) == pytest.approx(40e-15, rel=1e-9)


def test_dv_refuses_an_extraction_without_cup(tmp_path, capsys):
    assert command("dv", CASES / "lsci_couplers_no_cl3.spice", tmp_path) != 0
    assert "has 0.0000 fF between d2 and nl3" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_static_fails_without_cup(tmp_path, capsys):
    assert command("static", CASES / "lsci_couplers_no_cl3.spice", tmp_path) != 0
    assert "has no capacitor for CL3 (d2-nl3)" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("name, message", [
    ("lsci_missing.spice", "does not exist"),
    ("lsci_garbled.spice", "line 15"),
    ("lsci_couplers_no_nl3.spice", "no net nl3 in MOLT_LSCI_X1"),
])
@pytest.mark.parametrize("bench", ["threshold", "static", "dv"])
def test_netlist_failures(tmp_path, capsys, name, message, bench):
    assert command(bench, CASES / name, tmp_path) != 0
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("bench, net", [("threshold", "nr3"), ("static", "d1"), ("dv", "d2")])
def test_extraction_of_the_earlier_cell_is_refused(tmp_path, capsys, bench, net):
    # the earlier cell coupled in_b onto nl3 and had no input chain beyond it
    assert command(bench, CASES / "lsci_tiny.spice", tmp_path) != 0
    assert f"no net {net} in MOLT_LSCI_X1" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_netlist_without_the_cell():
    with pytest.raises(SpiceError, match="no .subckt"):
        read_extraction(CASES / "lsci_tiny.spice", "nokit_cell")


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_VDDH"])
def test_missing_supply_fails(tmp_path, capsys, missing):
    environment = {key: value for key, value in SUPPLIES.items() if key != missing}
    assert command("dv", CASES / "lsci_couplers.spice", tmp_path, environment) != 0
    assert f"{missing} is not set" in capsys.readouterr().err


def test_waveform_read():
    waveform = collect(CASES / "lsci_waveform.txt", WAVEFORM_VECTORS, 3e-9)
    assert waveform.voltage("nl3") == pytest.approx([2.4, 2.4, 1.9, 2.0])


@pytest.mark.parametrize("name, message", [
    ("lsci_waveform_short.txt", "ended at 1.0000 ns of 3.0000 ns"),
    ("lsci_waveform_nan.txt", "is nan"),
    ("lsci_waveform_missing.txt", "was not written"),
])
def test_waveform_failures(name, message):
    with pytest.raises(SpiceError, match=message):
        collect(CASES / name, WAVEFORM_VECTORS, 3e-9)


def test_waveform_without_nl3():
    with pytest.raises(SpiceError, match="v\\(xdut.nl2\\) was asked for"):
        collect(CASES / "lsci_waveform.txt", {"v(xdut.nl2)": "nl2"}, 3e-9)


@pytest.mark.parametrize("errors", [{"fall": 4.0, "rise": 12.0}, {"rise": 12.0, "fall": 4.0}])
def test_worse_direction_in_either_order(errors):
    assert worse_error(errors) == "rise"
    assert worse_error({direction: 16.0 - value for direction, value in errors.items()}) == "fall"


@pytest.mark.parametrize("margins", [{"fall": 0.2, "rise": -0.1}, {"rise": -0.1, "fall": 0.2}])
def test_least_margin_in_either_order(margins):
    assert least_margin(margins) == "rise"
    assert least_margin({direction: -value for direction, value in margins.items()}) == "fall"


PSP = {"cgg": 1.0, "cgsol": 0.2, "cgdol": 0.1, "cdd": 0.03, "css": 0.5, "cjd": 0.6, "cjs": 0.8, "cbb": 0.15,
       "csb": 0.04, "cbs": 0.05, "cdb": 0.007, "cbd": 0.009}


# A source tied to the bulk takes the source's own and overlap terms, the bulk's own term less the two cross terms
# between them, and the drain junction, 0.5 + 0.2 + 0.15 - 0.04 - 0.05 + 0.6 in the forward sense. The reverse
# sense reads the drain's quantities, 0.03 + 0.1 + 0.15 - 0.007 - 0.009 + 0.8.
@pytest.mark.parametrize("terminals, sdint, expected", [
    (("x", "nl3", "s", "b"), 1, 1.3),
    (("nl3", "g", "s", "b"), 1, 0.73),
    (("nl3", "g", "s", "b"), -1, 1.5),
    (("d", "g", "nl3", "b"), 1, 1.5),
    (("d", "g", "nl3", "b"), -1, 0.73),
    (("d", "g", "s", "nl3"), 1, 1.55),
    (("d", "g", "s", "b"), 1, 0.0),
    (("d", "g", "nl3", "nl3"), 1, 1.36),
    (("d", "g", "nl3", "nl3"), -1, 1.064),
    (("nl3", "g", "s", "nl3"), 1, 1.064),
    (("nl3", "g", "s", "nl3"), -1, 1.36),
])
def test_terminal_capacitance_by_hand(terminals, sdint, expected):
    device = Device("X1", "sg13_lv_pmos", *terminals)
    assert terminal_capacitance(device, "nl3", {**PSP, "sdint": sdint}) == pytest.approx(expected)


@pytest.mark.parametrize("terminals, roles", [
    (("nl3", "g", "nl3", "b"), "drain and source"),
    (("d", "nl3", "nl3", "b"), "gate and source"),
    (("d", "nl3", "s", "nl3"), "gate and bulk"),
    (("nl3", "g", "nl3", "nl3"), "drain and source and bulk"),
])
def test_terminal_capacitance_refuses_other_pairs(terminals, roles):
    with pytest.raises(BenchError, match=f"has {roles} on nl3"):
        terminal_capacitance(Device("X1", "sg13_lv_pmos", *terminals), "nl3", {**PSP, "sdint": 1})


@pytest.mark.parametrize("missing", ["sdint", "csb", "cbd"])
def test_terminal_capacitance_without_a_quantity_is_refused(missing):
    values = {key: value for key, value in {**PSP, "sdint": 1}.items() if key != missing}
    with pytest.raises(BenchError, match=f"no op-point {missing}"):
        terminal_capacitance(Device("X1", "sg13_lv_pmos", "d", "g", "nl3", "nl3"), "nl3", values)


def kit_run(directory, terminals, levels):
    """The PSP op-point quantities of one kit pMOS and the capacitance of the node n from a 1 MHz AC run."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold the ihp-sg13g2 kit, whose models this test runs")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copyfile(kit / ".spiceinit", directory / ".spiceinit")
    vector = "@n.x1.nsg13_lv_pmos"
    lines = [
        "* node capacitance of one kit pMOS",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        f"X1 {' '.join(terminals)} sg13_lv_pmos w=0.3u l=0.13u ng=1",
        f"VN n 0 DC {levels['n']} AC 1",
        *[f"V{net} {net} 0 DC {level}" for net, level in levels.items() if net != "n"],
        ".control", "set num_threads=1", "op",
        *[f"print {vector}[{quantity}]" for quantity in QUANTITIES],
        "ac lin 1 1meg 1meg", "print imag(i(vn)) / (2 * 3.141592653589793 * 1e6)", ".endc", ".end",
    ]
    (directory / "node.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(directory), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "node.sp"], cwd=directory, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout[-2000:]
    values = {}
    for quantity in QUANTITIES:
        found = re.search(re.escape(f"{vector}[{quantity}] = ") + r"(\S+)", done.stdout)
        assert found, f"no {quantity} in the run's output"
        values[quantity] = float(found.group(1))
    found = re.search(r"imag\(i\(vn\)\).* = (\S+)", done.stdout)
    assert found, "no AC current in the run's output"
    return values, -float(found.group(1))


# ML3 and MLK of the cell tie source and bulk to nl3. The levels are those of A high (nl3 at VDD, nl2 at 0 V) and
# a reverse case with the drain above the source.
@pytest.mark.parametrize("terminals, levels, sdint", [
    (("d", "g", "n", "n"), {"n": 1.2, "d": 0.0, "g": 1.2}, 1),
    (("d", "g", "n", "n"), {"n": 1.3, "d": 1.5, "g": 1.2}, -1),
    (("n", "g", "s", "n"), {"n": 1.2, "s": 2.4, "g": 1.2}, 1),
    (("d", "g", "n", "b"), {"n": 2.4, "d": 0.0, "g": 1.2, "b": 2.4}, 1),
])
def test_terminal_capacitance_against_an_ac_run(tmp_path, terminals, levels, sdint):
    values, measured = kit_run(tmp_path, terminals, levels)
    device = Device("X1", "sg13_lv_pmos", *terminals)
    assert values["sdint"] == sdint
    assert terminal_capacitance(device, "n", values) == pytest.approx(measured, rel=0.02)


def test_threshold_crossing_by_hand():
    levels = [1.2, 1.6, 1.8, 2.0, 2.4]
    values = [2.4, 2.3, 2.0, 1.4, 1.2]
    # Y passes 1.8 V a third of the way from 1.8 to 2.0 V of nl3
    assert crossing(levels, values, 1.8) == pytest.approx(1.8 + 0.2 / 3)


@pytest.mark.parametrize("values, message", [
    ([2.4, 2.3, 2.2, 2.1, 2.0], "nr3 never crosses"),
    ([2.4, 1.5, 2.0, 1.4, 1.2], "nr3 crosses 1.8000 V 3 times"),
])
def test_threshold_crossing_refuses(values, message):
    with pytest.raises(BenchError, match=message):
        crossing([1.2, 1.6, 1.8, 2.0, 2.4], values, 1.8, "nr3")


def test_thresholds_by_hand(tmp_path):
    bench = Bench(read_extraction(CASES / "lsci_inverters.spice"), CASES / "lsci_inverters_header.spice", tmp_path,
                  1.2, 2.4)
    thresholds = bench.thresholds()

    # A square-law inverter from VDD to VDDH with pMOS k r^2 times the nMOS k switches at
    # (VDD + Vtn + r (VDDH - |Vtp|)) / (1 + r), (1.5 + 2 x 2.1) / 3 = 1.9 V for I2 with r = 2 and
    # (1.5 + 2.1 / 2) / 1.5 = 1.7 V for I3 with r = 1 / 2. With A low, MRIGHT would hold nr3 below 0.6 V.
    assert thresholds["I2"] == pytest.approx(1.9, abs=2e-3)
    assert thresholds["I3"] == pytest.approx(1.7, abs=2e-3)
    control = control_block((tmp_path / "lsci_threshold.sp").read_text())
    assert "set num_threads=1" in control


def test_thresholds_refuse_a_cell_without_nr3(tmp_path):
    bench = Bench(read_extraction(CASES / "lsci_tiny.spice"), LEVEL_ONE, tmp_path, 1.2, 2.4)
    with pytest.raises(BenchError, match="no net nr3 in MOLT_LSCI_X1"):
        bench.thresholds()
    assert not list(tmp_path.glob("*.sp"))


def test_static_margins_by_hand():
    levels = {"nl3_low": 1.25, "nl3_high": 2.35, "y_low": 1.21, "y_high": 2.39}
    margins = static_margins({"I2": 1.85, "I3": 1.75}, levels)

    # nl3 against I2's 1.85 V, Y against I3's 1.75 V
    assert margins == pytest.approx({"nl3_low_margin": 0.60, "nl3_high_margin": 0.50, "y_low_margin": 0.54,
                                     "y_high_margin": 0.64})


def test_cell_that_does_not_switch_gives_negative_margins():
    # nl3 stays high after A rises, so Y stays low
    levels = {"nl3_low": 2.14, "nl3_high": 2.40, "y_low": 1.20, "y_high": 1.21}
    margins = static_margins({"I2": 1.81, "I3": 1.79}, levels)
    assert margins["nl3_low_margin"] == pytest.approx(-0.33)
    assert margins["y_high_margin"] == pytest.approx(-0.58)
    assert margins["nl3_high_margin"] > 0


def test_own_margins_by_hand():
    margins = own_margins(1.8, {"high": 2.4, "low": 1.2}, {"fall": 0.75, "rise": 0.5})
    assert margins == pytest.approx({"fall": 0.15, "rise": -0.1})


def ramp(time, start, width, begin, end):
    share = min(max((time - start) / width, 0.0), 1.0)
    return begin + share * (end - begin)


def own_edge_waveform():
    """d2 falls over 2 to 3 ns and rises over 6 to 7 ns, and nl3 turns back at 1.6 V and at 1.75 V inside them."""
    times = [index * 0.05e-9 for index in range(201)]
    d2 = [ramp(t, 2e-9, 1e-9, 1.2, 0.0) if t < 5e-9 else ramp(t, 6e-9, 1e-9, 0.0, 1.2) for t in times]
    nl3 = []
    for t in times:
        if t < 2e-9:
            nl3.append(2.4)
        elif t < 3.5e-9:
            nl3.append(ramp(t, 2e-9, 0.8e-9, 2.4, 1.6) if t < 2.8e-9 else 1.6 + (t - 2.8e-9) * 1e8)
        elif t < 6e-9:
            nl3.append(1.2)
        else:
            nl3.append(ramp(t, 6e-9, 0.8e-9, 1.2, 1.75) if t < 6.8e-9 else 1.75 - (t - 6.8e-9) * 1e8)
    return Waveform(times, {"d2": d2, "nl3": nl3})


def test_own_steps_by_hand():
    waveform = own_edge_waveform()
    rest, steps = own_steps(waveform, 1.2, 2e-9, 6e-9)

    assert rest == pytest.approx({"high": 2.4, "low": 1.2})
    # d2 reaches 10% of VDD at 2.9 ns, where nl3 has already turned back from 1.6 V
    assert steps["fall"] == pytest.approx(0.8, abs=1e-9)
    assert steps["rise"] == pytest.approx(0.55, abs=1e-9)


def test_own_steps_without_an_edge_of_d2():
    waveform = own_edge_waveform()
    waveform.voltages["d2"] = [1.2] * len(waveform.time)
    with pytest.raises(BenchError, match="does not fall through 0.1200 V"):
        own_steps(waveform, 1.2, 2e-9, 6e-9)


@pytest.mark.parametrize("drift", [0.99e-3, -0.99e-3])
def test_level_just_inside_the_settling_limit(drift):
    waveform = Waveform([0.0, 1e-9, 3e-9], {"nl3": [2.3, 2.3, 2.3 + drift]})
    assert settled(waveform, "nl3", 3e-9) == pytest.approx(2.3 + drift)


@pytest.mark.parametrize("drift", [1.01e-3, -1.01e-3])
def test_level_just_past_the_settling_limit(drift):
    waveform = Waveform([0.0, 1e-9, 3e-9], {"nl3": [2.3, 2.3, 2.3 + drift]})
    with pytest.raises(BenchError, match="not settled"):
        settled(waveform, "nl3", 3e-9)


def test_step_end_takes_the_drift_back():
    # after the step nl3 drifts up by 4 mV per ps from 1.87 V at the end of the step
    times = [0.0, 1e-12, 2e-12, 3e-12]
    waveform = Waveform(times, {"nl3": [1.87 + 4e9 * time for time in times]})
    assert step_end(waveform, "nl3", 0.0) == pytest.approx(1.87)


def test_forced_steps_by_hand():
    times = [0.0, 2e-9, 2e-9 + 0.1e-12, 2e-9 + 1.1e-12, 2e-9 + 3.1e-12, 5e-9]
    quantities = {f"x4.{name}": [value] * len(times) for name, value in {**PSP, "sdint": 1.0}.items()}
    waveform = Waveform(times, {"nl3": [2.4, 2.4, 1.80, 1.87, 1.87, 1.9], **quantities})
    device = Device("X4", "sg13_lv_pmos", "nl2", "VDD", "nl3", "nl3")
    results = forced_steps(waveform, {"nl3": [device], "nl2": [device]}, {"fall": 2e-9})

    # source and bulk on nl3, the drain on nl2
    assert results["fall"]["step"] == pytest.approx(0.53)
    assert results["fall"]["device"] == pytest.approx({"nl3": 1.36, "nl2": 0.73})
    assert results["fall"]["rest"] == pytest.approx(2.4)


def settling_after(length):
    """An attempt whose level settles once the rest reaches length, and the rests it was given."""
    given = []

    def attempt(rest):
        given.append(rest)
        if rest < length:
            raise Unsettled("nl3 moved 2.00 mV")
        return "steps"

    return attempt, given


def test_rest_doubles_until_settled():
    attempt, given = settling_after(3 * REST)
    assert lengthened(attempt) == ("steps", 4 * REST)
    assert given == [REST, 2 * REST, 4 * REST]


def test_longest_rest_just_enough():
    longest = REST * 2 ** (RESTS - 1)
    attempt, given = settling_after(longest)
    assert lengthened(attempt) == ("steps", longest)
    assert len(given) == RESTS


def test_longest_rest_just_short():
    attempt, given = settling_after(REST * 2 ** (RESTS - 1) * 1.01)
    with pytest.raises(Unsettled, match=f"after {RESTS} runs with rests up to {REST * 2 ** (RESTS - 1) * 1e9:.0f} ns"):
        lengthened(attempt)
    assert len(given) == RESTS


def test_other_failures_are_not_retried():
    given = []

    def attempt(rest):
        given.append(rest)
        raise BenchError("nl3 does not fall")

    with pytest.raises(BenchError, match="does not fall"):
        lengthened(attempt)
    assert given == [REST]


def test_divider_step_by_simulation(tmp_path):
    extraction = read_extraction(CASES / "lsci_kick_divider.spice")
    bench = Bench(extraction, LEVEL_ONE, tmp_path, 1.2, 2.4)
    results, rest = bench.agreement()

    # d2 steps by 1.2 V into 10 fF over 20 fF, so nl3 steps by 0.4 V each way
    assert rest == REST
    for direction in ("fall", "rise"):
        assert results[direction]["step"] == pytest.approx(0.4, abs=1e-3)
        assert results[direction]["device"] == no_devices()
    assert results["fall"]["rest"] == pytest.approx(0.4, abs=1e-3)
    assert results["rise"]["rest"] == pytest.approx(0.0, abs=1e-3)
    load = divider_capacitance(extraction.capacitors, results["fall"]["device"])
    assert load.cup == pytest.approx(10e-15, rel=1e-9)
    assert load.cpar == pytest.approx(20e-15, rel=1e-9)
    assert divider(1.2, load.cup, load.cpar) == pytest.approx(results["fall"]["step"], rel=3e-3)


# Cpar of the series divider is 5 + 10 x 10 / 20 + 6 x 3 / 9 = 12 fF, so nl3 steps by 1.2 V x 10 / 22, where 21 fF
# would give 0.387 V. The kicked ladder steps nl3 by 0.9 V, where d2's couplings onto nl1 and nl2 taken as held
# would give 0.7125 V.
@pytest.mark.parametrize("case, step", [("lsci_kick_series.spice", 1.2 * 10 / 22), ("lsci_kick_ladder.spice", 0.9)])
def test_floating_nodes_step_by_simulation(tmp_path, case, step):
    extraction = read_extraction(CASES / case)
    bench = Bench(extraction, LEVEL_ONE, tmp_path, 1.2, 2.4)
    results, _ = bench.agreement()

    for direction in ("fall", "rise"):
        assert results[direction]["device"] == no_devices()
        assert results[direction]["step"] == pytest.approx(step, abs=2e-3)
        load = divider_capacitance(extraction.capacitors, results[direction]["device"])
        assert divider(1.2, load.cup, load.cpar) == pytest.approx(results[direction]["step"], rel=3e-3)


def switch_figures(tmp_path):
    deck = (ROOT / "benches" / "lsci_switch.sp").read_text().splitlines()
    lines = [deck[0], ".param vdd=1.2 vddh=2.4", f".include {CASES / 'lsci_switch_cell.spice'}", *deck[1:]]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().endswith(("_ps", "_mv")):
            figures[name.strip()] = float(value.split()[0])
    return figures


def test_switch_deck_by_hand(tmp_path):
    figures = switch_figures(tmp_path)

    # The stand-in's Y is VDD + 3 mV + (VDDH - VDD - 8 mV) x (A / VDD)^2, 1 ns after A, and A ramps over 3.125 ns.
    def share(level):
        return math.sqrt((level - 1.203) / 1.192)

    ramp_ps = 3125
    middle = share(1.8)
    assert figures["delay_rise_ps"] == pytest.approx(1000 + (middle - 0.5) * ramp_ps, abs=3)
    assert figures["delay_fall_ps"] == pytest.approx(1000 - (middle - 0.5) * ramp_ps, abs=3)
    assert figures["edge_rise_ps"] == pytest.approx((share(2.28) - share(1.32)) * ramp_ps, abs=3)
    assert figures["edge_fall_ps"] == pytest.approx((share(2.28) - share(1.32)) * ramp_ps, abs=3)
    assert figures["y_low_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["y_high_mv"] == pytest.approx(5.0, abs=0.01)


def control_block(text):
    lines = [line.split(";")[0].strip().lower() for line in text.splitlines()]
    assert ".control" in lines, "no .control block"
    start = lines.index(".control")
    assert ".endc" in lines[start:], ".control without .endc"
    return lines[start + 1:lines.index(".endc", start)]


def test_bench_decks_run_on_one_thread(tmp_path):
    extraction = read_extraction(CASES / "lsci_kick_divider.spice")
    bench = Bench(extraction, LEVEL_ONE, tmp_path, 1.2, 2.4)
    bench.run("probe", bench.preamble("probe", extraction.path), {"v(xdut.nl3)": "nl3"}, "tran 1p 1n", 1e-9)

    control = control_block((tmp_path / "lsci_probe.sp").read_text())
    assert "set num_threads=1" in control
    assert control.index("set num_threads=1") < control.index("tran 1p 1n")


@pytest.mark.parametrize("deck", ["lsci_switch.sp", "lshv_switch.sp"])
def test_committed_decks_run_on_one_thread(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert "set num_threads=1" in control_block(text)
    assert [line.strip().lower() for line in text.splitlines() if line.strip()][-1] == ".end"


def test_thread_setting_outside_the_control_block_is_not_found():
    text = "title\n.control\nset wr_singlescale\n.endc\nset num_threads=1\n.end\n"
    assert "set num_threads=1" not in control_block(text)
    with pytest.raises(AssertionError, match="no .control block"):
        control_block("title\nset num_threads=1\n.tran 1p 1n\n.end\n")
