from types import SimpleNamespace

import pytest

from molt.char import lsc
from molt.char.lsci import BenchError, Capacitor
from molt.layout.canvas import LayoutError
from molt.topology import library_cell, topology
from molt.rules import load

FEMTO = 1e-15


def capacitor(first, second, value):
    return Capacitor(f"C{first}{second}", first, second, value * FEMTO, 0)


def test_cup1_divider_against_a_hand_calculation():
    capacitors = [capacitor("A", "Y", 1.0), capacitor("Y", "VSS", 2.0), capacitor("Y", "nl3", 0.5)]
    divider = lsc.output_divider(capacitors, {"Y": 1.5 * FEMTO})

    # 1.2 V x 1 fF / (1 fF + 2.5 fF of wiring + 1.5 fF of devices + 10 fF of load) = 0.08 V
    assert divider.cpar(10 * FEMTO) == pytest.approx(14 * FEMTO)
    assert divider.dv(1.2, 10 * FEMTO) == pytest.approx(0.08)
    assert divider.dv(1.2, 0.3e-12) < divider.dv(1.2, 10 * FEMTO)


def test_cup1_missing_is_refused():
    with pytest.raises(BenchError, match="Cup1 is missing"):
        lsc.output_divider([capacitor("Y", "VSS", 2.0)], {"Y": 0.0})


def test_cup1_without_the_devices_on_y_is_refused():
    with pytest.raises(BenchError, match="no op-point capacitance"):
        lsc.output_divider([capacitor("A", "Y", 1.0)], {"nl3": 0.0})


@pytest.mark.parametrize("order", [("fall", "rise"), ("rise", "fall")])
def test_the_heavier_load_on_y_is_taken_in_either_order(order, monkeypatch, capsys):
    capacitors = [capacitor("A", "Y", 1.0), capacitor("in_b", "nl3", 2.0), capacitor("nl3", "VSS", 3.0)]
    for net in lsc.FLOATING_NETS:
        capacitors.append(capacitor(net, "VSS", 1.0))
    loads = dict(zip(order, (1.0, 4.0)))
    agreement = {direction: {"step": 0.4, "device": {"nl3": 0.0, "Y": loads[direction] * FEMTO,
                                                     **{net: 0.0 for net in lsc.FLOATING_NETS}}}
                 for direction in ("fall", "rise")}
    bench = SimpleNamespace(extraction=SimpleNamespace(capacitors=capacitors, require=lambda *nets: None),
                            vdd=1.2, agreement=lambda: (agreement, 50e-9))
    monkeypatch.setattr(lsc, "cup_capacitance", lambda extraction, net, other: 2.0 * FEMTO)
    lsc.run_dv(bench)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["cpar_y_ff"]) == pytest.approx(4.0, abs=1e-3)


def test_comb_refuses_rows_that_do_not_alternate():
    from molt.layout.canvas import Canvas
    from molt.layout.frame import frame
    from molt.layout.ladder import Sheet
    from molt.layout.plain import comb

    rules = load()
    sheet = Sheet(Canvas(rules, "probe"), rules, frame(rules))
    with pytest.raises(LayoutError, match="alternate"):
        comb(sheet, [(400, "A"), (810, "A"), (1220, "Y")], 1000, 5000)


def test_comb_refuses_buses_too_close_for_an_overlap():
    from molt.layout.canvas import Canvas
    from molt.layout.frame import frame
    from molt.layout.ladder import Sheet
    from molt.layout.plain import comb

    rules = load()
    sheet = Sheet(Canvas(rules, "probe"), rules, frame(rules))
    clear = rules.nm("Mn.a") // 2 + rules.nm("Mn.b")
    with pytest.raises(LayoutError, match="too close"):
        comb(sheet, [(400, "A"), (810, "Y")], 1000, 1000 + 2 * clear)
    comb(sheet, [(400, "A"), (810, "Y")], 1000, 1000 + 2 * clear + rules.grid)


def test_a_cascode_well_one_grid_step_past_the_edge_margin_is_refused(monkeypatch):
    module = topology("lsc")
    sizes = dict(module.DRIVES[1], ML3=(805, 130, 1), MR3=(805, 130, 1))
    monkeypatch.setitem(module.DRIVES, 1, sizes)
    cell = library_cell("MOLT_LSC_X1")
    with pytest.raises(LayoutError, match="closer than 900 nm"):
        module.draw(cell, load())
