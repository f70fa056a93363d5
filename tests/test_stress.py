from pathlib import Path

import pytest

from molt.char.stress import (CELLS, OXIDES, Cell, Device, Peak, Scenario, StressError, Waveform, check_finished,
                              device_peaks, devices_over, main, parse_netlist, read_waveform, refined, rest_state, stimulus,
                              supply_levels, worst)

CASES = Path(__file__).parent / "cases"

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
    with pytest.raises(StressError, match=message):
        parse_netlist(CASES / path, "STRESS_CASE")


def test_netlist_without_the_cell():
    with pytest.raises(StressError, match="no .subckt"):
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
    with pytest.raises(StressError, match=message):
        read_waveform(CASES / path, WAVEFORM_VECTORS)


def test_waveform_node_not_written():
    with pytest.raises(StressError, match="v\\(xdut.latch\\) was asked for"):
        read_waveform(CASES / "stress_waveform.txt", {**WAVEFORM_VECTORS, "v(xdut.latch)": "latch"})


def test_run_that_stopped_early():
    waveform = read_waveform(CASES / "stress_waveform.txt", WAVEFORM_VECTORS)
    check_finished(waveform, 3e-9)
    with pytest.raises(StressError, match="ended at 3.0000 ns of 4.0000 ns"):
        check_finished(waveform, 4e-9)


def test_nan_in_peaks():
    waveform = single_device_waveform({"d": 1.0, "g": float("nan"), "s": 0.0, "b": 0.0})
    with pytest.raises(StressError, match="NaN"):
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
    supplies, logic, stop = stimulus(scenario, {supply: 1.0 for supply in CELLS[cell].supplies})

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
                   "--header", str(CASES / "stress_tiny_header.spice"), "--directory", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.err

    # A swings 0 to 1 V, the gate sits at 3/4 of A, the source at VDD = 1 V and the bulk at 0 V
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    assert float(figures["lv_ds_peak"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["lv_ds_margin"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["lv_gate_peak"]) == pytest.approx(1.0, abs=1e-3)
    assert "hv_ds_margin" not in figures

    rows = (tmp_path / "stress_peaks.csv").read_text().splitlines()[1:]
    signed = {row.split(",")[3]: (float(row.split(",")[4]), float(row.split(",")[6])) for row in rows}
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
    with pytest.raises(StressError, match="not a supply"):
        supply_levels(cell, scenario, environment, {}, {"VDDIO": 0.1})


LSCI_NETS = {"nl1", "nl2", "nl3", "nr1", "nr2", "nr3", "in_b", "VDD", "VDDH", "VSS", "A", "Y"}
LSCI_PORTS = {"a", "y", "vdd", "vddh", "vss"}


def lsci_rest(title, levels=None, window=None, nets=LSCI_NETS):
    cell = CELLS["MOLT_LSCI_X1"]
    scenario = cell.scenarios[title]
    supplies, _, _ = stimulus(scenario, levels or {"VDD": 1.2, "VDDH": 2.4}, window)
    return " ".join(rest_state(cell, scenario, supplies, nets, LSCI_PORTS))


def test_toggles_start_from_the_state_a_falling_input_leaves():
    line = lsci_rest("toggle_500m")
    assert line.startswith(".nodeset")
    for setting in ("v(xdut.nl1)=1.2", "v(xdut.nl2)=2.4", "v(xdut.nl3)=2.4", "v(xdut.nr1)=0", "v(xdut.nr2)=0",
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
    with pytest.raises(StressError, match="nl3 of the rest state"):
        lsci_rest("toggle_1g", nets=LSCI_NETS - {"nl3"})
