import re
import subprocess
from pathlib import Path

import pytest

from molt.char import liberty
from molt.char.liberty import (LOADS, MIDDLE, SLEWS, Figures, LibertyError, arcs, check_monotonic, crossing,
                               elementwise_worst, larger, leakiest, lef_area, library_text, library_volts,
                               measure_leakage, measure_point, prepared, read_corners, read_library, table_values)
from molt.char.spice import SpiceError
from molt.topology import Cell, Port, library_cell
from molt.views.verilog import verilog

REPO = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = REPO / "signoff" / "molt.limits.toml"

PICO, FEMTO = 1e-12, 1e-15


def fixture_cell(name, function="A"):
    ports = [Port("A", "INPUT"), Port("Y", "OUTPUT"), Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]
    return Cell(name, "fixture", 1, function, ports, [], levels={"A": ("VSS", "VDD"), "Y": ("VSS", "VDD")})


@pytest.fixture(scope="module")
def typical():
    return read_corners(LIMITS, ["typ"])[0]


def setup_of(name, netlist, corner, work):
    return prepared(fixture_cell(name), corner, CASES / netlist, work)


def run_point(setup, folder, slew=SLEWS[MIDDLE], load=LOADS[MIDDLE]):
    folder.mkdir(parents=True, exist_ok=True)
    arc = arcs(setup.cell)[0]
    return measure_point(folder, setup, arc, arc.sides[0], slew, load)


# energy

def test_switch_energy_is_the_load_cv2(typical, tmp_path):
    setup = setup_of("LIBERTY_SWITCH", "liberty_switch.spice", typical, tmp_path)
    point = run_point(setup, tmp_path / "run")
    cv2 = LOADS[MIDDLE] * PICO * typical.vdd ** 2

    assert point.rise.supplied["VDD"] == pytest.approx(cv2, rel=0.10)
    assert abs(point.fall.supplied["VDD"]) < 0.10 * cv2
    assert abs(point.rise.energy["VDD"] + point.fall.energy["VDD"]) < 0.10 * cv2
    assert "set num_threads=1" in (tmp_path / "run" / "point.sp").read_text()


def second_simulation(corner, folder, slew, load):
    """Rise plus fall energy of the buffer fixture from VDD, less the load's CV2, by ngspice's own integral."""
    ramp = slew * 1e-9 / 0.8
    edge = 6e-9
    first, second = 1e-9, 1e-9 + edge
    vdd = corner.vdd
    deck = folder / "second.sp"
    deck.write_text("\n".join([
        "* second simulation of the buffer fixture",
        f".include {(folder / 'header.spice').resolve()}",
        f".include {(CASES / 'liberty_buffer.spice').resolve()}",
        "XDUT a y vdd vss LIBERTY_BUFFER",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VA a 0 PWL(0 0 {first} 0 {first + ramp} {vdd} {second} {vdd} {second + ramp} 0)",
        f"CL y 0 {load * 1e-12}",
        f".tran 1p {second + edge} 0 1p",
        f".meas tran charge integ i(vdd) from={first} to={second + edge}",
        f".meas tran rest avg i(vdd) from={second + edge - 0.5e-9} to={second + edge}",
        ".control",
        "set num_threads=1",
        "run",
        ".endc",
        ".end",
    ]) + "\n")
    (folder / "header.spice").write_text(liberty.header(corner))
    environment = liberty.kit_environment(folder / "init")
    import os
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, **environment})
    assert done.returncode == 0, done.stdout[-2000:]
    values = {name: float(value) for name, value in re.findall(r"^(charge|rest)\s*=\s*(\S+)", done.stdout, re.M)}
    assert set(values) == {"charge", "rest"}, done.stdout[-2000:]
    supplied = -vdd * (values["charge"] - values["rest"] * 2 * edge)
    return supplied - load * 1e-12 * vdd ** 2


def test_buffer_energy_agrees_with_a_second_simulation(typical, tmp_path):
    setup = setup_of("LIBERTY_BUFFER", "liberty_buffer.spice", typical, tmp_path / "char")
    point = run_point(setup, tmp_path / "run")
    found = point.rise.energy["VDD"] + point.fall.energy["VDD"]

    second = tmp_path / "second"
    second.mkdir()
    expected = second_simulation(typical, second, SLEWS[MIDDLE], LOADS[MIDDLE])
    assert expected > 0
    assert found == pytest.approx(expected, rel=0.10)


# leakage

def operating_point(corner, folder, level):
    deck = folder / f"op_{level}.sp"
    (folder / "header.spice").write_text(liberty.header(corner))
    deck.write_text("\n".join([
        "* operating point of the buffer fixture",
        f".include {(folder / 'header.spice').resolve()}",
        f".include {(CASES / 'liberty_buffer.spice').resolve()}",
        "XDUT a y vdd vss LIBERTY_BUFFER",
        f"VDD vdd 0 {corner.vdd}",
        "VSS vss 0 0",
        f"VA a 0 {corner.vdd * level}",
        ".control",
        "set num_threads=1",
        "op",
        f"let drawn = -{corner.vdd} * i(vdd) - {corner.vdd * level} * i(va)",
        "echo drawn_watts $&drawn",
        ".endc",
        ".end",
    ]) + "\n")
    import os
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, **liberty.kit_environment(folder / "init")})
    assert done.returncode == 0, done.stdout[-2000:]
    match = re.search(r"^drawn_watts\s+(\S+)", done.stdout, re.M)
    assert match, done.stdout[-2000:]
    return float(match.group(1))


def test_leakage_per_state_agrees_with_an_operating_point(typical, tmp_path):
    setup = setup_of("LIBERTY_BUFFER", "liberty_buffer.spice", typical, tmp_path / "char")
    run = tmp_path / "run"
    run.mkdir()
    second = tmp_path / "second"
    second.mkdir()
    for level in (0, 1):
        found = measure_leakage(run, setup, (("A", bool(level)),))
        expected = operating_point(typical, second, level)
        assert expected > 0
        assert found == pytest.approx(expected, rel=0.01)


# failures

def test_missing_netlist(typical, tmp_path):
    with pytest.raises(LibertyError, match="does not exist; run signoff extract"):
        prepared(fixture_cell("LIBERTY_BUFFER"), typical, CASES / "liberty_missing.spice", tmp_path)


def test_netlist_without_the_cell(typical, tmp_path):
    with pytest.raises(LibertyError, match="has no .subckt NOKIT_CELL"):
        prepared(fixture_cell("NOKIT_CELL"), typical, CASES / "liberty_buffer.spice", tmp_path)


def test_failed_ngspice_run(typical, tmp_path):
    setup = setup_of("LIBERTY_BROKEN", "liberty_unknown_device.spice", typical, tmp_path)
    with pytest.raises(SpiceError, match="ngspice failed"):
        run_point(setup, tmp_path / "run")


def test_missing_ngspice(typical, tmp_path, monkeypatch):
    setup = setup_of("LIBERTY_BUFFER", "liberty_buffer.spice", typical, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(SpiceError, match="ngspice is not on the PATH"):
        run_point(setup, tmp_path / "run")


def test_missing_kit(typical, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LibertyError, match="PDK_ROOT is not set"):
        liberty.header(typical)


def test_output_stuck_at_a_rail(typical, tmp_path):
    setup = setup_of("LIBERTY_STUCK", "liberty_stuck.spice", typical, tmp_path)
    with pytest.raises(LibertyError, match="LIBERTY_STUCK at typ: Y rests at 0.0000 V with A, not at 1.2000 V"):
        run_point(setup, tmp_path / "run")


def test_measurement_that_never_crosses():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.0, 0.3, 0.5, 0.55]
    assert crossing(times, values, 0.4, True, 0.0, 3e-9, "Y") == pytest.approx(1.5e-9)
    with pytest.raises(LibertyError, match=r"Y never crosses 0\.6000 V rising between 0\.0000 and 3\.0000 ns"):
        crossing(times, values, 0.6, True, 0.0, 3e-9, "Y")
    with pytest.raises(LibertyError, match="Y never crosses 0.4000 V falling"):
        crossing(times, values, 0.4, False, 0.0, 3e-9, "Y")


def test_output_that_never_settles_stops_after_a_count(typical, tmp_path, monkeypatch):
    setup = setup_of("LIBERTY_BUFFER", "liberty_buffer.spice", typical, tmp_path)
    calls = []
    monkeypatch.setattr(liberty, "settled", lambda *arguments: calls.append(arguments) and False)
    with pytest.raises(LibertyError, match=f"still moves .* after {liberty.ATTEMPTS} attempts"):
        run_point(setup, tmp_path / "run")
    assert len(calls) == liberty.ATTEMPTS


def test_table_that_falls_with_load():
    table = [[1e-10 * (1 + column) for column in range(len(LOADS))] for _ in SLEWS]
    check_monotonic(table, "cell_rise")
    table[2][5] = table[2][4] - 1e-12
    with pytest.raises(LibertyError, match=r"cell_rise is not monotonic in load: at 0.174 ns it falls"):
        check_monotonic(table, "cell_rise")


def test_output_rest_level_is_checked(typical, tmp_path):
    setup = prepared(fixture_cell("LIBERTY_BUFFER", function="!A"), typical, CASES / "liberty_buffer.spice",
                     tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(LibertyError, match="Y rests at 0.0000 V with !A, not at 1.2000 V"):
        measure_leakage(run, setup, (("A", False),))


# picks of the worst

@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_larger_capacitance(first, second):
    assert larger(first, second) == 2.0


@pytest.mark.parametrize("states, expected", [({"!A": 10.0, "A": 30.0}, "A"), ({"!A": 30.0, "A": 10.0}, "!A")])
def test_leakiest_state(states, expected):
    assert leakiest(states) == (expected, 30.0)


def test_no_leakage_state():
    with pytest.raises(LibertyError, match="no leakage state"):
        leakiest({})


@pytest.mark.parametrize("order", [0, 1])
def test_slower_side_state_per_entry(order):
    slow = [[2.0, 1.0], [3.0, 5.0]]
    fast = [[1.0, 4.0], [3.5, 2.0]]
    tables = [slow, fast] if order == 0 else [fast, slow]
    assert elementwise_worst(tables) == [[2.0, 4.0], [3.5, 5.0]]


# garbled or missing inputs

def test_corners_missing_and_garbled(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        read_corners(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = typ\n")
    with pytest.raises(LibertyError, match="is not TOML"):
        read_corners(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\n')
    with pytest.raises(LibertyError, match="corner typ lacks or garbles 'vdd'"):
        read_corners(partial)
    with pytest.raises(LibertyError, match="has no corner nokit"):
        read_corners(LIMITS, ["nokit"])


def test_corners_of_the_locked_limits():
    typ, slow = read_corners(LIMITS)
    assert (typ.process, typ.vdd, typ.temperature, typ.parameter("vddh"), typ.parameter("vddio")) == \
        ("tt", 1.2, 25, 2.4, 3.3)
    assert (slow.process, slow.vdd, slow.temperature, slow.parameter("vddh"), slow.parameter("vddio")) == \
        ("ss", 1.08, 125, 2.16, 3.0)


@pytest.mark.parametrize("path, message", [
    ("liberty_garbled.lef", "SIZE 9.6 BY seven is not two numbers"),
    ("liberty_no_size.lef", "has no SIZE line"),
    ("liberty_missing.lef", "does not exist"),
])
def test_area_from_a_bad_abstract(tmp_path, path, message):
    if (CASES / path).exists():
        (tmp_path / "MOLT_LSHV_X1.lef").write_text((CASES / path).read_text())
    with pytest.raises(LibertyError, match=message):
        lef_area("MOLT_LSHV_X1", tmp_path)


def test_area_from_the_committed_abstract():
    assert lef_area("MOLT_LSHV_X1", REPO / "lef") == pytest.approx(9.6 * 7.56)


@pytest.mark.parametrize("path, message", [
    ("liberty_garbled.lib", r"line 5: ';' expected, 'pin' found"),
    ("liberty_unclosed.lib", "ends inside a group"),
    ("liberty_missing.lib", "does not exist"),
])
def test_bad_library(path, message):
    with pytest.raises(LibertyError, match=message):
        read_library(CASES / path)


def test_garbled_library_stops_the_verilog_view():
    with pytest.raises(LibertyError, match="line 5"):
        verilog(library_cell("MOLT_LSHV_X1"), CASES / "liberty_garbled.lib")


def test_cell_missing_from_the_library_keeps_the_plain_model(tmp_path):
    text = verilog(library_cell("MOLT_LSCI_X1"), tmp_path / "missing.lib")
    assert "assign Y = A;" in text
    assert "specify" not in text.replace("no specify block", "")
    assert "does not hold MOLT_LSCI_X1 yet" in text


# the written library

def synthetic_figures(cell, corner):
    volts = liberty.supplies(cell, corner)
    figures = Figures(cell, corner, volts, area=10.0)
    inputs = [port.name for port in cell.ports if port.use == "SIGNAL" and port.direction == "INPUT"]
    figures.leakage = {"!A": 5e-12, "A": 7e-12} if inputs else {"": 3e-12}
    for arc in arcs(cell):
        tables = {}
        for offset, edge in enumerate(("rise", "fall")):
            tables[(edge, "delay")] = [[(1 + i + 10 * j + offset) * 1e-11 for j in range(7)] for i in range(7)]
            tables[(edge, "slew")] = [[(2 + i + 10 * j) * 1e-11 for j in range(7)] for i in range(7)]
            for supply in [port.name for port in cell.ports if port.use == "POWER"]:
                tables[(edge, supply)] = [[1e-15] * 7 for _ in range(7)]
        figures.arcs[(arc.pin, arc.output)] = (arc, tables)
        figures.capacitance[arc.pin] = (2e-15, 3e-15)
    return figures


@pytest.fixture(scope="module")
def written(typical, tmp_path_factory):
    cells = [library_cell(name) for name in ("MOLT_LSHV_X1", "MOLT_TAPH", "MOLT_LSCI_X1")]
    path = tmp_path_factory.mktemp("lib") / "molt_typ.lib"
    path.write_text(library_text(typical, [synthetic_figures(cell, typical) for cell in cells],
                                 library_volts(cells, typical)))
    return path


def test_library_header(written):
    text = written.read_text()
    assert "written by molt/char/liberty.py" in text.splitlines()[0]
    library = read_library(written)
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    for key in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        assert library.attributes[key] == "10"
    for key in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        assert library.attributes[key] == "90"
    maps = re.findall(r"voltage_map \((\w+), ([\d.]+)\);", text)
    assert maps == [("VDD", "1.2"), ("VDDH", "2.4"), ("VDDIO", "3.3"), ("VSS", "0")]


@pytest.mark.parametrize("name, output_pins", [("MOLT_LSHV_X1", ("VDDIO", "VSS")), ("MOLT_LSCI_X1", ("VDDH", "VDD"))])
def test_shifter_pins(written, name, output_pins):
    cell = read_library(written).child("cell", name)
    assert cell.attributes["is_level_shifter"] == "true"
    assert cell.attributes["level_shifter_type"] == "LH"
    assert cell.attributes["cell_leakage_power"] == "7"
    y, a = cell.child("pin", "Y"), cell.child("pin", "A")
    assert (y.attributes["related_power_pin"], y.attributes["related_ground_pin"]) == output_pins
    assert (a.attributes["related_power_pin"], a.attributes["related_ground_pin"]) == ("VDD", "VSS")
    assert a.attributes["level_shifter_data_pin"] == "true"
    assert a.attributes["capacitance"] == "0.003"
    assert cell.child("pg_pin", "VDD").attributes["std_cell_main_rail"] == "true"
    powers = sorted(group.attributes["related_pg_pin"] for group in y.children("internal_power"))
    assert powers == sorted({"VDD", output_pins[0]})
    slews, loads, rows = table_values(y.child("timing").child("cell_fall"))
    assert (slews, loads) == (list(SLEWS), list(LOADS))
    assert rows[MIDDLE][MIDDLE] == pytest.approx((1 + 3 + 30 + 1) * 1e-2)


def test_tap_is_physical(written):
    cell = read_library(written).child("cell", "MOLT_TAPH")
    assert cell.attributes["dont_use"] == "true"
    assert cell.children("pin") == []
    assert sorted(group.arguments[0] for group in cell.children("pg_pin")) == ["VDD", "VDDH", "VDDIO", "VSS"]
    assert cell.attributes["area"] == "10"


def test_verilog_delays_from_the_middle_of_the_grid(written):
    text = verilog(library_cell("MOLT_LSCI_X1"), written)
    assert "    (A => Y) = (0.3400, 0.3500);" in text.splitlines()
    assert "assign Y = A;" in text


def test_verilog_of_the_tap_has_no_specify(written):
    assert "specify" not in verilog(library_cell("MOLT_TAPH"), written)


def test_datasheet_from_the_libraries(written, tmp_path):
    from molt.views import datasheet

    for corner in ("typ", "slow"):
        (tmp_path / f"molt_{corner}.lib").write_text(written.read_text())
    page, plots = tmp_path / "datasheet.rst", tmp_path / "plots"
    assert datasheet.main(["--lib", str(tmp_path), "--page", str(page), "--plots", str(plots)]) == 0
    text = page.read_text()
    assert datasheet.COMMAND in text
    for name in ("MOLT_LSHV_X1", "MOLT_TAPH", "MOLT_LSCI_X1"):
        assert f"\n{name}\n" in text
    assert "MOLT_TAPH has no timing arc, so it has no plot." in text
    assert sorted(path.name for path in plots.iterdir()) == ["MOLT_LSCI_X1.svg", "MOLT_LSHV_X1.svg"]
    assert "   * - delay fall, 0.3294 ns, 0.0648 pF\n     - ps\n     - 350\n     - 350" in text


def test_datasheet_without_a_library(tmp_path, capsys):
    from molt.views import datasheet

    assert datasheet.main(["--lib", str(tmp_path), "--page", str(tmp_path / "page.rst")]) == 1
    assert "molt_typ.lib does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("amount, axis", [(0.7, 0.8), (3.2, 4), (130, 200), (1000, 1000), (4100, 5000)])
def test_plot_axis(amount, axis):
    from molt.views.datasheet import rounded_up

    assert rounded_up(amount) == pytest.approx(axis)
