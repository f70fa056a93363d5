import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from molt.char.spice import (OXIDES, Device, SpiceError, Waveform, check_finished, read_devices, read_waveform,
                             refined)
from molt.char.stress import (CELLS, Cell, Peak, Scenario, StressError, device_peaks, devices_over, main,
                              name_devices, parse_netlist, rest_state, stimulus, supply_levels, worst, write_deck)

CASES = Path(__file__).parent / "cases"
CONFIGURATION = Path(__file__).parent.parent / "signoff" / "molt.toml"

WAVEFORM_VECTORS = {"v(a)": "A", "v(xdut.a_b)": "a_b", "v(y)": "Y"}


def terminals(device):
    return device.name, device.model, device.drain, device.gate, device.source, device.bulk


def single_device_waveform(voltages):
    nets = ("d", "g", "s", "b")
    return Waveform([0.0, 1e-9, 2e-9], {net: [0.0, voltages[net], 0.0] for net in nets})


def stand_in(name, model):
    return Device(name, model, "d", "g", "s", "b")


@pytest.mark.parametrize("path", ["stress_schematic.cdl", "stress_extracted.spice"])
def test_netlist_devices_and_ports(path):
    ports, devices = parse_netlist(CASES / path, "STRESS_CASE")

    assert ports == ["A", "Y", "VDD", "VDDIO", "VSS"]
    assert [device.model for device in devices] == ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"]
    assert terminals(devices[1])[2:] == ("a_b", "A", "VDD", "VDD")
    assert devices[2].name.lower().endswith("x1.mn_out")
    assert devices[3].length == pytest.approx(0.5e-6)


@pytest.mark.parametrize("path, message", [
    ("stress_missing.spice", "does not exist"),
    ("stress_garbled.spice", "line 3"),
    ("stress_no_mos.spice", "no MOS device"),
    ("stress_short_hv.spice", "below the 0.60 um"),
])
def test_netlist_failures(path, message):
    with pytest.raises(SpiceError, match=message):
        parse_netlist(CASES / path, "STRESS_CASE")


def test_netlist_without_the_cell():
    with pytest.raises(SpiceError, match="no .subckt"):
        parse_netlist(CASES / "stress_extracted.spice", "nokit_cell")


def test_waveform_columns():
    waveform = read_waveform(CASES / "stress_waveform.txt", WAVEFORM_VECTORS)

    assert waveform.time == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert waveform.voltage("y") == pytest.approx([0, 3.3, -0.1, 0])
    assert waveform.voltage("A_B")[2] == pytest.approx(1.25)
    assert waveform.voltage("0") == [0.0] * 4


@pytest.mark.parametrize("path, message", [
    ("stress_waveform_missing.txt", "was not written"),
    ("stress_waveform_truncated.txt", "truncated or garbled"),
    ("stress_waveform_garbled.txt", "not a row of numbers"),
    ("stress_waveform_nan.txt", "v\\(xdut.a_b\\) is nan"),
])
def test_waveform_failures(path, message):
    with pytest.raises(SpiceError, match=message):
        read_waveform(CASES / path, WAVEFORM_VECTORS)


def test_waveform_node_not_written():
    with pytest.raises(SpiceError, match="v\\(xdut.latch\\) was asked for"):
        read_waveform(CASES / "stress_waveform.txt", {**WAVEFORM_VECTORS, "v(xdut.latch)": "latch"})


def test_run_that_stopped_early():
    waveform = read_waveform(CASES / "stress_waveform.txt", WAVEFORM_VECTORS)
    check_finished(waveform, 3e-9)
    with pytest.raises(SpiceError, match="ended at 3.0000 ns of 4.0000 ns"):
        check_finished(waveform, 4e-9)


def test_nan_in_peaks():
    waveform = single_device_waveform({"d": 1.0, "g": float("nan"), "s": 0.0, "b": 0.0})
    with pytest.raises(SpiceError, match="NaN"):
        device_peaks(stand_in("M1", "sg13_lv_nmos"), waveform)


# each pair reaches the level alone while the other pairs stay at half of it or less
ISOLATED = {
    "ds": {"d": 1.0, "g": 0.5, "s": 0.0, "b": 0.5},
    "gs": {"d": 0.5, "g": 1.0, "s": 0.0, "b": 1.0},
    "gd": {"d": 0.0, "g": 1.0, "s": 0.5, "b": 0.5},
    "gb": {"d": 0.5, "g": 1.0, "s": 0.5, "b": 0.0},
}

EDGES = {
    ("lv", "ds"): (1.49, 1.51),
    ("lv", "gate"): (1.64, 1.66),
    ("hv", "ds"): (3.29, 3.31),
    ("hv", "gate"): (3.29, 3.31),
}


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("pair", ["ds", "gs", "gd", "gb"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("side", ["inside", "past"])
def test_limit_edges(model, pair, sign, side):
    pair_class = "ds" if pair == "ds" else "gate"
    oxide = OXIDES[model]
    inside, past = EDGES[(oxide, pair_class)]
    level = sign * (inside if side == "inside" else past)
    waveform = single_device_waveform({net: level * share for net, share in ISOLATED[pair].items()})

    peaks = device_peaks(stand_in("M1", model), waveform)
    chosen = worst(peaks)[(oxide, pair_class)]

    assert chosen.pair == pair
    assert chosen.value == pytest.approx(level)
    assert chosen.time == pytest.approx(1e-9)
    assert chosen.margin == pytest.approx(0.01 if side == "inside" else -0.01)
    assert devices_over(peaks) == ([] if side == "inside" else ["M1"])


@pytest.mark.parametrize("pair, smaller, larger", [("ds", 1.2, 1.4), ("gs", -1.1, -1.3)])
def test_worse_device_picked_in_either_order(pair, smaller, larger):
    def peak(name, value):
        return Peak(name, "sg13_lv_nmos", pair, max(value, 0), 1e-9, min(value, 0), 2e-9)

    for peaks in ([peak("MA", smaller), peak("MB", larger)], [peak("MB", larger), peak("MA", smaller)]):
        chosen = worst(peaks)[("lv", "ds" if pair == "ds" else "gate")]
        assert chosen.device == "MB"
        assert chosen.value == pytest.approx(larger)


def test_reversed_device_has_the_same_class_peaks():
    waveform = single_device_waveform({"d": 1.4, "g": -0.2, "s": 0.1, "b": 0.0})
    forward = worst(device_peaks(Device("M1", "sg13_lv_nmos", "d", "g", "s", "b"), waveform))
    reversed_ = worst(device_peaks(Device("M1", "sg13_lv_nmos", "s", "g", "d", "b"), waveform))

    for key in forward:
        assert forward[key].magnitude == pytest.approx(reversed_[key].magnitude)


@pytest.mark.parametrize("cell, title", [(cell, title) for cell in CELLS for title in CELLS[cell].scenarios])
def test_scenario_stimulus_is_monotonic(cell, title):
    scenario = CELLS[cell].scenarios[title]
    supplies, logic, stop = stimulus(scenario, {supply: 1.0 for supply in CELLS[cell].supplies},
                                     pair=CELLS[cell].window)

    for points in [refined(logic, scenario.edge / 4), *supplies.values()]:
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert times[-1] < stop


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    status = main(["MOLT_LSHV_X1", "toggle_500m", "--netlist", str(tmp_path / "none.spice"),
                   "--header", str(CASES / "stress_tiny_header.spice"), "--directory", str(tmp_path)])

    assert status != 0
    assert "does not exist" in capsys.readouterr().err


def test_divider_peaks_by_hand(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(CELLS, "STRESS_TINY", Cell(
        supplies=("VDD",), scenarios={"toggle": Scenario("toggle", frequency=1e9, cycles=2)}))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")

    status = main(["STRESS_TINY", "toggle", "--netlist", str(CASES / "stress_tiny.spice"),
                   "--schematic", str(CASES / "stress_tiny.cdl"),
                   "--header", str(CASES / "stress_tiny_header.spice"), "--directory", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.err

    # A swings 0 to 1 V, the gate sits at 3/4 of A, the source at VDD = 1 V and the bulk at 0 V
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    assert float(figures["lv_ds_peak"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["lv_ds_margin"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["lv_gate_peak"]) == pytest.approx(1.0, abs=1e-3)
    assert "hv_ds_margin" not in figures

    rows = [row.split(",") for row in (tmp_path / "stress_peaks.csv").read_text().splitlines()[1:]]
    signed = {row[5]: (float(row[6]), float(row[8])) for row in rows}
    assert {(row[1], row[2]) for row in rows} == {("MDIV", "M1")}
    assert "worst lv ds: MDIV (extracted M1), sg13_lv_nmos" in output.out
    assert signed["ds"] == pytest.approx((0.0, -1.0), abs=1e-3)
    assert signed["gs"] == pytest.approx((-0.25, -1.0), abs=1e-3)
    assert signed["gd"] == pytest.approx((0.0, -0.25), abs=1e-3)
    assert signed["gb"] == pytest.approx((0.75, 0.0), abs=1e-3)


def test_offset_moves_a_supply_from_its_corner_value():
    cell = CELLS["MOLT_LSCI_X1"]
    scenario = cell.scenarios["toggle_500m"]
    environment = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "2.4"}
    levels = supply_levels(cell, scenario, environment, {}, {"VDDH": 0.125})
    assert levels == {"VDD": pytest.approx(1.2), "VDDH": pytest.approx(2.525)}
    lowered = supply_levels(cell, scenario, environment, {}, {"VDD": -0.01})
    assert lowered["VDD"] == pytest.approx(1.19)
    with pytest.raises(SpiceError, match="not a supply"):
        supply_levels(cell, scenario, environment, {}, {"VDDIO": 0.1})


LSCI_NETS = {"nl1", "nl2", "nl3", "nr0", "nr1", "nr2", "nr3", "in_b", "d1", "d2", "d3", "VDD", "VDDH", "VSS", "A", "Y"}
LSCI_PORTS = {"a", "y", "vdd", "vddh", "vss"}


def lsci_rest(title, levels=None, window=None, nets=LSCI_NETS):
    cell = CELLS["MOLT_LSCI_X1"]
    scenario = cell.scenarios[title]
    supplies, _, _ = stimulus(scenario, levels or {"VDD": 1.2, "VDDH": 2.4}, window)
    return " ".join(rest_state(cell, scenario, supplies, nets, LSCI_PORTS))


def test_toggles_start_from_the_state_a_falling_input_leaves():
    line = lsci_rest("toggle_500m")
    assert line.startswith(".nodeset")
    for setting in ("v(xdut.in_b)=1.2", "v(xdut.d1)=0", "v(xdut.d2)=1.2", "v(xdut.d3)=0", "v(xdut.nr0)=0",
                    "v(xdut.nl1)=1.2", "v(xdut.nl2)=2.4", "v(xdut.nl3)=2.4", "v(xdut.nr1)=0", "v(xdut.nr2)=0",
                    "v(xdut.nr3)=1.2", "v(y)=1.2"):
        assert setting in line.split()


def test_rest_state_follows_the_window_edge():
    line = lsci_rest("toggle_500m_window_high", window=("VDDH", 2.52))
    assert "v(xdut.nl3)=2.52" in line.split()
    assert "v(xdut.nr3)=1.2" in line.split()


@pytest.mark.parametrize("title", ["power_up", "window_high_input_low", "window_low_input_high"])
def test_ramp_and_static_runs_find_their_own_state(title):
    assert lsci_rest(title) == ""


def test_power_down_starts_from_the_rest_state():
    assert "v(xdut.nl3)=2.4" in lsci_rest("power_down").split()


def test_cell_without_a_rest_state_gets_no_nodeset():
    cell = CELLS["MOLT_LSHV_X1"]
    scenario = cell.scenarios["toggle_500m"]
    supplies, _, _ = stimulus(scenario, {"VDD": 1.2, "VDDIO": 3.3})
    assert rest_state(cell, scenario, supplies, {"a_b", "VDD"}, {"a", "y"}) == []


def test_rest_state_net_missing_from_the_netlist_fails():
    with pytest.raises(SpiceError, match="nl3 of the rest state"):
        lsci_rest("toggle_1g", nets=LSCI_NETS - {"nl3"})


# nested subcircuits

def test_nested_subcircuit_devices_and_nets():
    ports, devices = parse_netlist(CASES / "stress_nested.spice", "STRESS_CASE")

    assert ports == ["A", "Y", "VDD", "VDDIO", "VSS"]
    assert [terminals(device) for device in devices[2:]] == [
        ("X1.XMN", "sg13_hv_nmos", "Y", "a_b", "VSS", "VSS"),
        ("X1.XMP", "sg13_hv_pmos", "Y", "a_b", "VDDIO", "VDDIO"),
    ]


def test_inner_nets_two_levels_down():
    _, devices = parse_netlist(CASES / "stress_nested_inner_net.spice", "STRESS_CASE")
    found = {device.name: terminals(device)[2:] for device in devices}

    assert found["X1.XS.MN1"] == ("Y", "A", "X1.XS.mid", "VSS")
    assert found["X1.XS.MN2"] == ("X1.XS.mid", "A", "VSS", "VSS")
    assert found["X2.XS.MN1"] == ("n2", "A", "X2.XS.mid", "0")
    assert found["X2.MP"] == ("n2", "A", "VDD", "VDD")
    assert len(devices) == 6


def test_short_thick_oxide_device_inside_a_subcircuit_is_refused():
    with pytest.raises(SpiceError, match="X1.XMN .*L = 0.450 um, below the 0.60 um"):
        parse_netlist(CASES / "stress_nested_short.spice", "STRESS_CASE")


@pytest.mark.parametrize("path, message", [
    ("stress_unknown_subcircuit.spice", "line 3: X1 calls stress_not_here, which is neither"),
    ("stress_varactor.spice", "line 3: XC1 calls sg13_hv_svaricap, which is neither"),
    ("stress_port_count.spice", "X1 gives 3 nodes to stress_output, which has 4 ports"),
    ("stress_recursive.spice", "XL calls stress_loop inside stress_loop"),
    ("stress_no_ends.spice", "has no .ends"),
    ("stress_stray_ends.spice", "line 2: .ends with no .subckt open"),
    ("stress_bipolar_line.spice", "line 4: element Q1 is of a kind that the stress bench neither rates nor carries"),
])
def test_subcircuit_failures(path, message):
    with pytest.raises(SpiceError, match=message):
        parse_netlist(CASES / path, "STRESS_CASE")


def test_kit_resistors_capacitors_and_diodes_are_carried_and_not_judged():
    _, devices = parse_netlist(CASES / "stress_kit_passives.spice", "STRESS_CASE")
    assert [device.name for device in devices] == ["XMN_IN", "XMP_IN"]


def test_nested_divider_peaks_by_hand(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(CELLS, "STRESS_TINY", Cell(
        supplies=("VDD",), scenarios={"toggle": Scenario("toggle", frequency=1e9, cycles=2)}))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")

    status = main(["STRESS_TINY", "toggle", "--netlist", str(CASES / "stress_tiny_nested.spice"),
                   "--schematic", str(CASES / "stress_tiny_nested.cdl"),
                   "--header", str(CASES / "stress_tiny_header.spice"), "--directory", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.err

    # as the flat divider, read through v(xdut.x1.mid)
    assert "v(xdut.x1.mid)" in (tmp_path / "stress_toggle.sp").read_text()
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    assert float(figures["lv_ds_peak"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["lv_gate_peak"]) == pytest.approx(1.0, abs=1e-3)
    assert "worst lv ds: X1.MDIV (extracted X1.M1)" in output.out


# names from the schematic

def named(extracted="stress_names_extracted.spice", reverse=False):
    _, devices = read_devices(CASES / extracted, "STRESS_NAMES")
    _, drawn = read_devices(CASES / "stress_names.cdl", "STRESS_NAMES", letters=False)
    if reverse:
        devices, drawn = devices[::-1], drawn[::-1]
    return {device.name: (device.schematic, device.note) for device in name_devices(devices, drawn)}


@pytest.mark.parametrize("reverse", [False, True])
def test_extracted_devices_take_schematic_names(reverse):
    names = named(reverse=reverse)

    # drain and source swapped
    assert names["X0"] == ("MN_IN", "")
    assert names["X1"] == ("MP_IN", "")
    # one finger each of a two-finger device
    assert names["X2"] == ("MN_OUT", "")
    assert names["X3"] == ("MN_OUT", "")
    # unequal widths on the same nets
    assert names["X4"] == ("MP_NARROW", "")
    assert names["X5"] == ("MP_WIDE", "")


@pytest.mark.parametrize("reverse", [False, True])
def test_uncertain_names_keep_the_extracted_name(reverse):
    names = named(reverse=reverse)

    expected = "one of MC_HIGH and MC_LOW" if reverse else "one of MC_LOW and MC_HIGH"
    assert names["X6"] == ("", expected)
    assert names["X7"] == ("", expected)
    assert names["X8"] == ("", "no schematic device matches")


def test_more_fingers_than_the_schematic_draws():
    names = named("stress_names_extra_finger.spice")

    for device in ("X2", "X3", "X4"):
        assert names[device] == ("", "more extracted width than MN_OUT has")
    assert names["X0"] == ("MN_IN", "")


def test_peaks_carry_the_schematic_name_and_the_extracted_one():
    device = Device("X10", "sg13_lv_pmos", "d", "g", "s", "b", schematic="ML4")
    waveform = single_device_waveform({"d": 1.6, "g": 0.0, "s": 0.0, "b": 0.0})
    peaks = device_peaks(device, waveform)

    assert {(peak.device, peak.extracted, peak.aside) for peak in peaks} == {("ML4", "X10", "extracted X10")}
    assert devices_over(peaks) == ["ML4"]


@pytest.mark.parametrize("schematic, message", [
    ("stress_missing.cdl", "schematic .*stress_missing.cdl does not exist"),
    ("stress_no_ends.spice", "has no .ends"),
])
def test_missing_or_garbled_schematic_fails_the_command(tmp_path, monkeypatch, capsys, schematic, message):
    monkeypatch.setitem(CELLS, "STRESS_CASE", Cell(supplies=("VDD", "VDDIO"), scenarios={}))
    status = main(["STRESS_CASE", "all", "--netlist", str(CASES / "stress_extracted.spice"),
                   "--schematic", str(CASES / schematic),
                   "--header", str(CASES / "stress_tiny_header.spice"), "--directory", str(tmp_path)])

    assert status != 0
    assert re.search(message, capsys.readouterr().err)


# cells driven by their supplies alone

def taph_deck(tmp_path, scenario):
    cell = CELLS["MOLT_TAPH"]
    ports, devices = parse_netlist(CASES / "stress_taph.spice", "MOLT_TAPH")
    levels = {"VDD": 1.2, "VDDH": 2.4, "VDDIO": 3.3}
    deck = tmp_path / "stress.sp"
    write_deck(deck, "MOLT_TAPH", ports, devices, cell, scenario, levels, CASES / "stress_tiny_header.spice",
               CASES / "stress_taph.spice", tmp_path / "stress.txt", ("VDDH", 2.52))
    return deck.read_text().splitlines()


def test_tap_deck_drives_every_supply_and_no_input(tmp_path):
    lines = taph_deck(tmp_path, CELLS["MOLT_TAPH"].scenarios["window_high"])
    names = [line.split()[0] for line in lines[:lines.index(".control")] if line[0] not in "*.+"]

    assert names == ["XDUT", "VVSS", "VVDD", "VVDDH", "VVDDIO"]
    assert "2.52" in " ".join(line for line in lines if line.startswith(("VVDDH", "+")))


def test_cell_without_an_input_refuses_a_toggle(tmp_path):
    with pytest.raises(SpiceError, match="no input"):
        taph_deck(tmp_path, Scenario("toggle"))


def test_tap_device_on_vddio_is_refused(tmp_path, capsys):
    status = main(["MOLT_TAPH", "all", "--netlist", str(CASES / "stress_taph_vddio.spice"),
                   "--header", str(CASES / "stress_tiny_header.spice"), "--directory", str(tmp_path)])

    assert status != 0
    assert "X1 of MOLT_TAPH has its drain on VDDIO" in capsys.readouterr().err


def test_tap_scenarios_by_hand(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(CELLS, "STRESS_TAP", replace(CELLS["MOLT_TAPH"], supplies=("VDD", "VDDH"), untouched=()))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    monkeypatch.setenv("SIGNOFF_VDDH", "2.0")

    status = main(["STRESS_TAP", "all", "--netlist", str(CASES / "stress_tap.spice"),
                   "--schematic", str(CASES / "stress_tap.cdl"),
                   "--header", str(CASES / "stress_tiny_header.spice"), "--directory", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.err

    # the gate sits at VDD and the rest at VDDH, which the upper window edge holds 1.32 V above VDD
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    assert float(figures["lv_gate_peak"]) == pytest.approx(1.32, abs=1e-3)
    assert float(figures["lv_gate_margin"]) == pytest.approx(0.33, abs=1e-3)
    assert float(figures["lv_ds_peak"]) == pytest.approx(0.0, abs=1e-3)
    assert "worst lv gate: MC (extracted M1), sg13_lv_nmos, g-s peak -1.3200 V" in output.out
    assert "in window_high" in output.out

    rows = [row.split(",") for row in (tmp_path / "stress_peaks.csv").read_text().splitlines()[1:]]
    low = {row[0]: float(row[6]) for row in rows if row[5] == "gs"}
    assert low["window_low"] == pytest.approx(0.3, abs=1e-3)


def test_lshv_has_the_scenarios_of_lsci_outside_the_window():
    lshv = CELLS["MOLT_LSHV_X1"].scenarios
    lsci = CELLS["MOLT_LSCI_X1"].scenarios
    assert lshv == {title: scenario for title, scenario in lsci.items()
                    if "window" not in title and "leading" not in title}


def test_bench_commands_run_every_scenario_of_each_cell():
    benches = tomllib.loads(CONFIGURATION.read_text())["bench"]
    named = {}
    for bench in benches:
        words = bench.get("command", "").split()
        if "molt.char.stress" not in words:
            continue
        cell = words[words.index("molt.char.stress") + 1]
        assert bench["cell"] == cell
        titles = []
        for word in words[words.index(cell) + 1:]:
            if word.startswith("--"):
                break
            titles.append(word)
        assert set(titles) <= set(CELLS[cell].scenarios), bench["name"]
        named.setdefault(cell, set()).update(titles)

    assert {cell: set(cell_.scenarios) for cell, cell_ in CELLS.items()} == named


# one thread per run

def test_deck_runs_ngspice_on_one_thread(tmp_path):
    lines = taph_deck(tmp_path, CELLS["MOLT_TAPH"].scenarios["power_up"])
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert "set num_threads=1" in control
    assert control.index("set num_threads=1") < control.index("run")


# supply lead and input pulses

def test_leading_supply_runs_ahead_by_the_lead_and_no_more():
    scenario = CELLS["MOLT_LSCI_X1"].scenarios["power_up_vddh_leading"]
    supplies, _, _ = stimulus(scenario, {"VDD": 1.2, "VDDH": 2.4}, pair=("VDDH", "VDD"))
    times = sorted({time for points in supplies.values() for time, _ in points})

    def level(points, time):
        for (t1, v1), (t2, v2) in zip(points, points[1:]):
            if t1 <= time <= t2:
                return v1 + (v2 - v1) * (time - t1) / (t2 - t1)
        return points[-1][1]

    gaps = [level(supplies["VDDH"], time) - level(supplies["VDD"], time) for time in times]
    assert max(gaps) == pytest.approx(1.32)
    assert gaps[-1] == pytest.approx(1.2)
    assert supplies["VDDH"][-1][1] == 2.4 and supplies["VDD"][-1][1] == 1.2


def test_leading_supply_at_the_fast_supplies_keeps_the_whole_lead():
    scenario = CELLS["MOLT_LSCI_X1"].scenarios["power_up_vddh_leading"]
    supplies, _, _ = stimulus(scenario, {"VDD": 1.32, "VDDH": 2.64}, pair=("VDDH", "VDD"))
    assert supplies["VDDH"][2][0] == supplies["VDD"][1][0]
    assert (supplies["VDDH"][2][1], supplies["VDD"][1][1]) == (pytest.approx(1.32), 0.0)


def test_leading_supply_needs_the_pair_and_a_lead_that_reaches():
    scenario = CELLS["MOLT_LSCI_X1"].scenarios["power_up_vddh_leading"]
    with pytest.raises(SpiceError, match="supply pair"):
        stimulus(scenario, {"VDD": 1.2, "VDDH": 2.4})
    with pytest.raises(SpiceError, match="does not bring VDDH"):
        stimulus(scenario, {"VDD": 1.0, "VDDH": 2.33}, pair=("VDDH", "VDD"))
    stimulus(scenario, {"VDD": 1.0, "VDDH": 2.32}, pair=("VDDH", "VDD"))


def test_pulses_have_their_widths_and_return_to_the_held_level():
    scenario = Scenario("pulses", pulses=(70e-12, 200e-12), settle=5e-9, edge=20e-12, held="high")
    _, logic, stop = stimulus(scenario, {"VDD": 1.2})
    changes = [(time, state) for (time, state), (_, before) in zip(logic[1:], logic) if state != before]
    assert [state for _, state in changes] == [0, 1, 0, 1]
    assert changes[1][0] - changes[0][0] == pytest.approx(70e-12)
    assert changes[3][0] - changes[2][0] == pytest.approx(200e-12)
    assert logic[-1][1] == 1 and logic[-1][0] < stop


def test_pulse_no_longer_than_its_edges_is_refused():
    with pytest.raises(SpiceError, match="no longer than"):
        stimulus(Scenario("pulses", pulses=(20e-12,), edge=20e-12), {"VDD": 1.2})
    with pytest.raises(SpiceError, match="at least one pulse"):
        stimulus(Scenario("pulses"), {"VDD": 1.2})
