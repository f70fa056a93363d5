import math
import subprocess
from pathlib import Path

import pytest

from molt.char.lsci import (FLOATING_NETS, REST, RESTS, BenchError, Bench, Unsettled, collect, coupling, crossing,
                            cup_capacitance, divider, forced_steps, latch_load, lengthened, main, own_margins,
                            own_steps, read_extraction, relative_error, settled, static_margins, step_end,
                            terminal_capacitance, wiring, without_coupling, worse_error, least_margin, write_copy)
from molt.char.stress import Device, StressError, Waveform, parse_netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

WAVEFORM_VECTORS = {"v(xdut.in_b)": "in_b", "v(xdut.nl3)": "nl3"}

SUPPLIES = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "2.4"}

# the right ladder, which the stand-ins of the left ladder lack
RIGHT = ("nr1", "nr2", "nr3")


def command(name, netlist, directory, environment=SUPPLIES, header=CASES / "lsci_divider_header.spice"):
    return main([name, "--netlist", str(netlist), "--header", str(header), "--directory", str(directory)],
                environment=environment)


def with_ladder(case, directory, nets=FLOATING_NETS):
    """A copy of the stand-in in which each of the nets that it lacks holds 1 fF and a 1 Gohm leak to VSS, away
    from nl3.

    The benches refuse an extraction without every ladder net, and the stand-ins draw only the nets they need."""
    extraction = read_extraction(CASES / case)
    added = [line for net in nets if net not in extraction.nets
             for line in (f"Cadded_{net} {net} VSS 1f", f"Radded_{net} {net} VSS 1g")]
    text = (CASES / case).read_text().replace(".ends MOLT_LSCI_X1", "\n".join([*added, ".ends MOLT_LSCI_X1"]))
    folder = directory / "cell"
    folder.mkdir(exist_ok=True)
    path = folder / case
    path.write_text(text)
    return path


def no_devices():
    return {net: 0.0 for net in ("nl3", *FLOATING_NETS)}


def test_capacitor_bookkeeping_by_hand():
    extraction = read_extraction(CASES / "lsci_tiny.spice")

    # Cup is 12 + 2.5 + 0.5 fF, the decoy subcircuit's 1 pF is not the cell's
    assert coupling(extraction.capacitors, "in_b", "nl3") == pytest.approx(15.0e-15, rel=1e-9)
    assert coupling(extraction.capacitors, "NL3", "IN_B") == pytest.approx(15.0e-15, rel=1e-9)

    # the rest of nl3 is 1.5 to VSS, 10 to nl2 and 0.3 to Y, and nl3 to itself holds no charge
    assert wiring(extraction.capacitors, "nl3", excluded=["in_b"]) == pytest.approx(11.8e-15, rel=1e-9)
    assert wiring(extraction.capacitors, "nl3") == pytest.approx(26.8e-15, rel=1e-9)


def test_latch_load_by_hand():
    extraction = read_extraction(CASES / "lsci_tiny.spice")
    load = latch_load(extraction.capacitors, {"nl3": 1e-15, "nl2": 3e-15}, floating=["nl2"])

    # nl3 holds 1.5 fF to VSS and 0.3 fF to Y. Its 10 fF to nl2 meets nl2's 2 fF to VSS and 3 fF of devices in
    # series, 10 x 5 / 15 fF.
    assert load.wiring == pytest.approx(1.8e-15, rel=1e-9)
    assert load.device == pytest.approx(1e-15, rel=1e-9)
    assert load.floating == pytest.approx(10 / 3 * 1e-15, rel=1e-9)
    assert load.total == pytest.approx((2.8 + 10 / 3) * 1e-15, rel=1e-9)


def test_latch_load_of_both_cascode_nodes_by_hand():
    extraction = read_extraction(CASES / "lsci_series_divider.spice")
    load = latch_load(extraction.capacitors, {"nl3": 0.0, "nl2": 0.0, "nr2": 0.0}, floating=["nl2", "nr2"])

    # 10 fF in series with 10 fF on the left, 6 fF with 3 fF on the right, where counting both as fixed gives 16 fF
    assert load.wiring == pytest.approx(5e-15, rel=1e-9)
    assert load.floating == pytest.approx((5 + 2) * 1e-15, rel=1e-9)
    assert divider(1.2, 10e-15, load.total) == pytest.approx(1.2 * 10 / 22, rel=1e-9)


def test_latch_load_of_a_ladder_by_hand():
    extraction = read_extraction(CASES / "lsci_ladder.spice")
    load = latch_load(extraction.capacitors, {"nl3": 0.0, "nl2": 0.0, "nl1": 0.0}, floating=["nl1", "nl2"])

    # nl1 gives 10 fF in series with 10 fF to nl2, which then holds 5 + 5 fF, in series with nl3's 10 fF: 5 fF.
    # Taking nl1 as held would give 10 x 15 / 25 = 6 fF.
    assert load.wiring == 0.0
    assert load.floating == pytest.approx(5e-15, rel=1e-9)
    assert divider(1.2, 10e-15, load.total) == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("order", [("nl1", "nl2"), ("nl2", "nl1")])
def test_ladder_reduction_in_either_order(order):
    extraction = read_extraction(CASES / "lsci_ladder.spice")
    load = latch_load(extraction.capacitors, {"nl3": 0.0, "nl2": 0.0, "nl1": 0.0}, floating=order)
    assert load.floating == pytest.approx(5e-15, rel=1e-9)


def test_ladder_device_capacitance_counts_as_held():
    extraction = read_extraction(CASES / "lsci_ladder.spice")
    load = latch_load(extraction.capacitors, {"nl3": 0.0, "nl2": 0.0, "nl1": 10e-15}, floating=["nl1", "nl2"])

    # nl1 now holds 20 fF, nl2 5 + 10 x 20 / 30 fF, and nl3 sees 10 fF in series with that
    middle = 5 + 200 / 30
    assert load.floating == pytest.approx(10 * middle / (10 + middle) * 1e-15, rel=1e-9)


def test_island_tied_only_to_nl3_adds_no_load(tmp_path):
    (tmp_path / "island.spice").write_text((CASES / "lsci_ladder.spice").read_text()
                                           .replace("Cmiddle nl2 VSS 5f", "Cmiddle nl2 nl1 5f")
                                           .replace("Cfoot VSS nl1 10f", "Cfoot nl1 nl2 10f"))
    extraction = read_extraction(tmp_path / "island.spice")

    # nl2 and nl1 reach no held net, so they move with nl3 and take no charge from it
    load = latch_load(extraction.capacitors, {"nl3": 0.0, "nl2": 0.0, "nl1": 0.0}, floating=["nl1", "nl2"])
    assert load.floating == pytest.approx(0.0, abs=1e-21)


def test_floating_nets_away_from_nl3_are_left_out(tmp_path):
    (tmp_path / "apart.spice").write_text((CASES / "lsci_ladder.spice").read_text()
                                          .replace("Cfoot VSS nl1 10f", "Cfoot VSS nl1 10f\nCapart nr1 nr2 4f"))
    extraction = read_extraction(tmp_path / "apart.spice")

    # nr1 and nr2 hold only each other, which alone would make the matrix singular
    floating = ["nl1", "nl2", "nr1", "nr2"]
    load = latch_load(extraction.capacitors, {"nl3": 0.0, **{net: 0.0 for net in floating}}, floating=floating)
    assert load.floating == pytest.approx(5e-15, rel=1e-9)


def test_ladder_by_hand_with_every_ladder_net(tmp_path):
    extraction = read_extraction(with_ladder("lsci_ladder.spice", tmp_path))
    load = latch_load(extraction.capacitors, no_devices())
    assert load.total == pytest.approx(5e-15, rel=1e-9)
    assert divider(1.2, 10e-15, load.total) == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("floating", [["nl1", "nl2"], FLOATING_NETS])
def test_unlabelled_ladder_net_is_refused_by_hand(tmp_path, floating):
    extraction = read_extraction(with_ladder("lsci_ladder_anonymous.spice", tmp_path, RIGHT))

    # without the check, the 10 fF to the unlabelled net counts as held: Cpar 10 fF and dV 0.6 V
    with pytest.raises(BenchError, match="no capacitor touches nl2"):
        latch_load(extraction.capacitors, no_devices(), floating=floating)


def test_stand_in_without_the_right_ladder_is_refused_by_hand():
    extraction = read_extraction(CASES / "lsci_ladder.spice")
    with pytest.raises(BenchError, match="no capacitor touches nr1"):
        latch_load(extraction.capacitors, no_devices())


@pytest.mark.parametrize("missing", ["nl3", "nl1", "nr3"])
def test_latch_load_without_a_device_capacitance_is_refused(tmp_path, missing):
    extraction = read_extraction(with_ladder("lsci_ladder.spice", tmp_path))
    devices = {net: value for net, value in no_devices().items() if net != missing}
    with pytest.raises(BenchError, match=f"no op-point capacitance of the devices on {missing}$"):
        latch_load(extraction.capacitors, devices)


@pytest.mark.parametrize("case, added, net", [("lsci_ladder_anonymous.spice", RIGHT, "nl2"),
                                              ("lsci_ladder.spice", (), "nr1")])
def test_agreement_refuses_a_missing_ladder_net(tmp_path, case, added, net):
    extraction = read_extraction(with_ladder(case, tmp_path, added))
    bench = Bench(extraction, CASES / "lsci_divider_header.spice", tmp_path, 1.2, 2.4)
    with pytest.raises(BenchError, match=f"no net {net} in MOLT_LSCI_X1"):
        bench.agreement()
    assert not list(tmp_path.glob("*.sp"))


def test_dv_refuses_a_missing_ladder_net(tmp_path, capsys):
    assert command("dv", with_ladder("lsci_ladder_anonymous.spice", tmp_path, RIGHT), tmp_path) != 0
    assert "no net nl2 in MOLT_LSCI_X1" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_copy_with_a_port_and_without_cup(tmp_path):
    extraction = read_extraction(CASES / "lsci_tiny.spice")
    dropped = without_coupling(extraction, tmp_path / "no_cup.spice")
    write_copy(extraction, tmp_path / "port.spice", ports=["nl3"])

    assert sorted(capacitor.name for capacitor in dropped) == ["Cw0", "Cw1", "Cw2"]
    copy = read_extraction(tmp_path / "no_cup.spice")
    assert coupling(copy.capacitors, "in_b", "nl3") == 0
    assert wiring(copy.capacitors, "nl3") == pytest.approx(11.8e-15, rel=1e-9)
    assert len(copy.devices) == 5
    assert "1e-12" in (tmp_path / "no_cup.spice").read_text()

    ports, devices = parse_netlist(tmp_path / "port.spice", "MOLT_LSCI_X1")
    assert ports == ["A", "Y", "VDD", "VDDH", "VSS", "nl3"]
    assert len(devices) == 5


def test_divider_by_hand():
    # 1.2 V x 10 / (10 + 20) = 0.4 V, where a swapped Cup and Cpar gives 0.8 V
    assert divider(1.2, 10e-15, 20e-15) == pytest.approx(0.4, abs=1e-12)
    assert divider(1.2, 20e-15, 10e-15) == pytest.approx(0.8, abs=1e-12)


@pytest.mark.parametrize("cup, cpar, message", [
    (0.0, 20e-15, "Cup is 0 F, so in_b does not couple onto nl3"),
    (0.0, 0.0, "Cup is 0 F, so in_b does not couple onto nl3"),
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
    path = with_ladder("lsci_divider.spice", tmp_path)
    path.write_text(path.read_text().replace("Cup in_b nl3 10f", f"Cup in_b nl3 {value}"))
    assert command("dv", path, tmp_path) != 0
    assert "has 0.0000 fF between in_b and nl3, and the dV bench needs a Cup above 0 fF" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_cup_just_above_zero_is_accepted(tmp_path):
    path = with_ladder("lsci_divider.spice", tmp_path)
    path.write_text(path.read_text().replace("Cup in_b nl3 10f", "Cup in_b nl3 1e-21"))
    assert cup_capacitance(read_extraction(path)) == pytest.approx(1e-21)
    assert cup_capacitance(read_extraction(CASES / "lsci_tiny.spice")) == pytest.approx(15e-15, rel=1e-9)


def test_dv_refuses_an_extraction_without_cup(tmp_path, capsys):
    assert command("dv", CASES / "lsci_no_cup.spice", tmp_path) != 0
    assert "has 0.0000 fF between in_b and nl3" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_static_fails_without_a_cup_capacitor(tmp_path, capsys):
    assert command("static", CASES / "lsci_no_cup.spice", tmp_path) != 0
    assert "no capacitor between in_b and nl3" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("name, message", [
    ("lsci_missing.spice", "does not exist"),
    ("lsci_garbled.spice", "line 15"),
    ("lsci_no_nl3.spice", "no net nl3"),
])
@pytest.mark.parametrize("bench", ["threshold", "static", "dv"])
def test_netlist_failures(tmp_path, capsys, name, message, bench):
    assert command(bench, CASES / name, tmp_path) != 0
    assert message in capsys.readouterr().err


def test_netlist_without_the_cell():
    with pytest.raises(StressError, match="no .subckt"):
        read_extraction(CASES / "lsci_tiny.spice", "nokit_cell")


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_VDDH"])
def test_missing_supply_fails(tmp_path, capsys, missing):
    environment = {key: value for key, value in SUPPLIES.items() if key != missing}
    assert command("dv", CASES / "lsci_tiny.spice", tmp_path, environment) != 0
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
    with pytest.raises(StressError, match=message):
        collect(CASES / name, WAVEFORM_VECTORS, 3e-9)


def test_waveform_without_nl3():
    with pytest.raises(StressError, match="v\\(xdut.nl2\\) was asked for"):
        collect(CASES / "lsci_waveform.txt", {"v(xdut.nl2)": "nl2"}, 3e-9)


@pytest.mark.parametrize("errors", [{"fall": 4.0, "rise": 12.0}, {"rise": 12.0, "fall": 4.0}])
def test_worse_direction_in_either_order(errors):
    assert worse_error(errors) == "rise"
    assert worse_error({direction: 16.0 - value for direction, value in errors.items()}) == "fall"


@pytest.mark.parametrize("margins", [{"fall": 0.2, "rise": -0.1}, {"rise": -0.1, "fall": 0.2}])
def test_least_margin_in_either_order(margins):
    assert least_margin(margins) == "rise"
    assert least_margin({direction: -value for direction, value in margins.items()}) == "fall"


PSP = {"cgg": 1.0, "cgsol": 0.2, "cgdol": 0.1, "cdd": 0.03, "css": 0.5, "cjd": 0.6, "cjs": 0.8, "cbb": 0.15}


@pytest.mark.parametrize("terminals, sdint, expected", [
    (("x", "nl3", "s", "b"), 1, 1.3),
    (("nl3", "g", "s", "b"), 1, 0.73),
    (("nl3", "g", "s", "b"), -1, 1.5),
    (("d", "g", "nl3", "b"), 1, 1.5),
    (("d", "g", "nl3", "b"), -1, 0.73),
    (("d", "g", "s", "nl3"), 1, 1.55),
    (("d", "g", "s", "b"), 1, 0.0),
])
def test_terminal_capacitance_by_hand(terminals, sdint, expected):
    device = Device("X1", "sg13_lv_pmos", *terminals)
    assert terminal_capacitance(device, "nl3", {**PSP, "sdint": sdint}) == pytest.approx(expected)


def test_terminal_capacitance_refuses():
    with pytest.raises(BenchError, match="drain and source on nl3"):
        terminal_capacitance(Device("X1", "sg13_lv_pmos", "nl3", "g", "nl3", "b"), "nl3", {**PSP, "sdint": 1})
    with pytest.raises(BenchError, match="no op-point sdint"):
        terminal_capacitance(Device("X1", "sg13_lv_pmos", "nl3", "g", "s", "b"), "nl3", PSP)


def test_threshold_crossing_by_hand():
    levels = [1.2, 1.6, 1.8, 2.0, 2.4]
    values = [2.4, 2.3, 2.0, 1.4, 1.2]
    # Y passes 1.8 V a third of the way from 1.8 to 2.0 V of nl3
    assert crossing(levels, values, 1.8) == pytest.approx(1.8 + 0.2 / 3)


@pytest.mark.parametrize("values, message", [
    ([2.4, 2.3, 2.2, 2.1, 2.0], "never crosses"),
    ([2.4, 1.5, 2.0, 1.4, 1.2], "3 times"),
])
def test_threshold_crossing_refuses(values, message):
    with pytest.raises(BenchError, match=message):
        crossing([1.2, 1.6, 1.8, 2.0, 2.4], values, 1.8)


def test_static_margins_by_hand():
    levels = {"nl3_low": 1.25, "nl3_high": 2.35, "y_low": 1.21, "y_high": 2.39}
    margins = static_margins(1.8, levels)
    assert margins == pytest.approx({"nl3_low_margin": 0.55, "nl3_high_margin": 0.55, "y_low_margin": 0.59,
                                     "y_high_margin": 0.59})


def test_cell_that_does_not_switch_gives_negative_margins():
    # nl3 stays high after A rises, so Y stays low
    levels = {"nl3_low": 2.14, "nl3_high": 2.40, "y_low": 1.20, "y_high": 1.21}
    margins = static_margins(1.81, levels)
    assert margins["nl3_low_margin"] == pytest.approx(-0.33)
    assert margins["y_high_margin"] == pytest.approx(-0.60)
    assert margins["nl3_high_margin"] > 0


def test_own_margins_by_hand():
    margins = own_margins(1.8, {"high": 2.4, "low": 1.2}, {"fall": 0.75, "rise": 0.5})
    assert margins == pytest.approx({"fall": 0.15, "rise": -0.1})


def ramp(time, start, width, begin, end):
    share = min(max((time - start) / width, 0.0), 1.0)
    return begin + share * (end - begin)


def own_edge_waveform():
    """in_b falls over 2 to 3 ns and rises over 6 to 7 ns, and nl3 turns back at 1.6 V and at 1.75 V inside them."""
    times = [index * 0.05e-9 for index in range(201)]
    in_b = [ramp(t, 2e-9, 1e-9, 1.2, 0.0) if t < 5e-9 else ramp(t, 6e-9, 1e-9, 0.0, 1.2) for t in times]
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
    return Waveform(times, {"in_b": in_b, "nl3": nl3})


def test_own_steps_by_hand():
    waveform = own_edge_waveform()
    rest, steps = own_steps(waveform, 1.2, 2e-9, 6e-9)

    assert rest == pytest.approx({"high": 2.4, "low": 1.2})
    # in_b reaches 10% of VDD at 2.9 ns, where nl3 has already turned back from 1.6 V
    assert steps["fall"] == pytest.approx(0.8, abs=1e-9)
    assert steps["rise"] == pytest.approx(0.55, abs=1e-9)


def test_own_steps_without_an_edge_of_in_b():
    waveform = own_edge_waveform()
    waveform.voltages["in_b"] = [1.2] * len(waveform.time)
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
    device = Device("X4", "sg13_lv_pmos", "nl2", "VDD", "nl3", "VDDH")
    results = forced_steps(waveform, {"nl3": [device], "nl2": [device]}, {"fall": 2e-9})

    # the source side on nl3, the drain side on nl2
    assert results["fall"]["step"] == pytest.approx(0.53)
    assert results["fall"]["device"] == pytest.approx({"nl3": 1.5, "nl2": 0.73})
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
    extraction = read_extraction(with_ladder("lsci_divider.spice", tmp_path))
    bench = Bench(extraction, CASES / "lsci_divider_header.spice", tmp_path, 1.2, 2.4)
    results, rest = bench.agreement()

    # in_b steps by 1.2 V into 10 fF over 20 fF, so nl3 steps by 0.4 V each way
    assert rest == REST
    for direction in ("fall", "rise"):
        assert results[direction]["step"] == pytest.approx(0.4, abs=1e-3)
        assert results[direction]["device"] == no_devices()
    assert results["fall"]["rest"] == pytest.approx(0.4, abs=1e-3)
    assert results["rise"]["rest"] == pytest.approx(0.0, abs=1e-3)
    cup = coupling(extraction.capacitors, "in_b", "nl3")
    cpar = latch_load(extraction.capacitors, results["fall"]["device"]).total
    assert cpar == pytest.approx(wiring(extraction.capacitors, "nl3", excluded=["in_b"]), rel=1e-9)
    assert divider(1.2, cup, cpar) == pytest.approx(results["fall"]["step"], rel=3e-3)


# Cpar of the series divider is 5 + 10 x 10 / 20 + 6 x 3 / 9 = 12 fF, so nl3 steps by 1.2 V x 10 / 22, where 21 fF
# would give 0.387 V. Cpar of the ladder is 5 fF, so nl3 steps by 0.8 V, where holding nl1 would give 0.75 V.
@pytest.mark.parametrize("case, step", [("lsci_series_divider.spice", 1.2 * 10 / 22), ("lsci_ladder.spice", 0.8)])
def test_floating_nodes_step_by_simulation(tmp_path, case, step):
    extraction = read_extraction(with_ladder(case, tmp_path))
    bench = Bench(extraction, CASES / "lsci_divider_header.spice", tmp_path, 1.2, 2.4)
    results, _ = bench.agreement()

    cup = coupling(extraction.capacitors, "in_b", "nl3")
    for direction in ("fall", "rise"):
        assert results[direction]["device"] == no_devices()
        assert results[direction]["step"] == pytest.approx(step, abs=2e-3)
        cpar = latch_load(extraction.capacitors, results[direction]["device"]).total
        assert divider(1.2, cup, cpar) == pytest.approx(results[direction]["step"], rel=3e-3)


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
    extraction = read_extraction(CASES / "lsci_divider.spice")
    bench = Bench(extraction, CASES / "lsci_divider_header.spice", tmp_path, 1.2, 2.4)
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
