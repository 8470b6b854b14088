import importlib.util
import os

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("capacitance", os.path.join(ROOT, "layout", "capacitance.py"))
capacitance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(capacitance)


def write_netlist(path, loads, extra=()):
    """A flat netlist in Magic's form with one capacitor from each LO line to vss, in fF."""
    lines = ["* test core", ".subckt selector_core vss sel_p sel_n"]
    lines += [f"Cw{index} lo{index} vss {load}f" for index, load in enumerate(loads)]
    lines += list(extra) + [".ends selector_core"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_line_loads_and_output_wiring(tmp_path):
    print("reading a netlist of known capacitance")
    loads = [10.0] * 16
    extra = ["Cx0 lo0 lo8 1e-15", "Cx1 sel_p vss 20f", "Cx2 sel_n vss 4.0e-15", "Cx3 sel_p sel_n 3f",
             "Cx4 sel_p\n+ tail_a0 0.5f"]
    capacitors = capacitance.read_capacitors(write_netlist(tmp_path / "core.spice", loads, extra))
    lines = capacitance.line_loads(capacitors)
    assert lines["lo0"] == pytest.approx(11.0)
    assert lines["lo8"] == pytest.approx(11.0)
    assert lines["lo3"] == pytest.approx(10.0)
    wiring, mutual = capacitance.output_wiring(capacitors)
    assert mutual == pytest.approx(3.0)
    assert wiring["sel_p"] == pytest.approx(20.0 + 0.5 + 2 * 3.0)
    assert wiring["sel_n"] == pytest.approx(4.0 + 2 * 3.0)


@pytest.mark.parametrize("high, low", [(3, 12), (12, 3)])
def test_spread_in_both_orders(tmp_path, high, low):
    print(f"lo{high} highest, lo{low} lowest")
    loads = [16.0] * 16
    loads[high], loads[low] = 18.5, 15.0
    lines = capacitance.line_loads(capacitance.read_capacitors(write_netlist(tmp_path / "core.spice", loads)))
    assert max(lines, key=lines.get) == f"lo{high}"
    assert min(lines, key=lines.get) == f"lo{low}"
    assert max(lines.values()) - min(lines.values()) == pytest.approx(3.5)


def test_output_coupling_and_difference(tmp_path):
    print("reading each LO line's coupling to sel_p and sel_n")
    extra = ["Cx0 lo3 sel_p 0.20f", "Cx1 sel_n lo3 0.25f", "Cx2 lo3 sel_p 0.02f", "Cx3 lo12 sel_n 0.1f"]
    capacitors = capacitance.read_capacitors(write_netlist(tmp_path / "core.spice", [10.0] * 16, extra))
    coupling = capacitance.output_coupling(capacitors)
    assert coupling["lo3"] == pytest.approx((0.22, 0.25))
    assert coupling["lo12"] == pytest.approx((0.0, 0.1))
    assert coupling["lo0"] == (0.0, 0.0)
    assert capacitance.line_loads(capacitors)["lo3"] == pytest.approx(10.47)


@pytest.mark.parametrize("order", [("lo2", "lo9"), ("lo9", "lo2")])
def test_worst_difference_in_both_orders(order):
    print(f"largest difference given first as {order[0]}")
    values = {order[0]: 0.004, order[1]: -0.031, "lo5": 0.02}
    assert capacitance.worst(values) == (order[1], -0.031)
    values = {order[0]: -0.031, order[1]: 0.004, "lo5": -0.02}
    assert capacitance.worst(values) == (order[0], -0.031)


@pytest.mark.parametrize("order", [("tail_a3", "tdum_b12"), ("tdum_b12", "tail_a3")])
def test_worst_tail_in_both_orders(tmp_path, order):
    print(f"tail loads with {order[0]} written first")
    extra = [f"Ct{index} {tail} vss 2f" for index, tail in enumerate(capacitance.TAILS)]
    extra += [f"Cy0 {order[0]} vss 1.5f", f"Cy1 {order[1]} sel_n 0.7f"]
    capacitors = capacitance.read_capacitors(write_netlist(tmp_path / "core.spice", [10.0] * 16, extra))
    tails = capacitance.tail_loads(capacitors)
    assert len(tails) == 64
    assert tails["tail_a3"] == pytest.approx(3.5 if order[0] == "tail_a3" else 2.7)
    assert capacitance.worst(tails) == (order[0], pytest.approx(3.5))


def test_tail_without_capacitance_fails(tmp_path):
    extra = [f"Ct{index} {tail} vss 2f" for index, tail in enumerate(capacitance.TAILS) if tail != "tdum_a7"]
    capacitors = capacitance.read_capacitors(write_netlist(tmp_path / "core.spice", [10.0] * 16, extra))
    with pytest.raises(SystemExit, match="tdum_a7"):
        capacitance.tail_loads(capacitors)


def test_worst_of_nothing_fails():
    with pytest.raises(SystemExit, match="nothing"):
        capacitance.worst({})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        capacitance.read_capacitors(tmp_path / "absent.spice")


def test_garbled_value_fails(tmp_path):
    path = write_netlist(tmp_path / "core.spice", [10.0] * 16, ["Cx0 sel_p vss 1.2.3f"])
    with pytest.raises(SystemExit, match="unreadable"):
        capacitance.read_capacitors(path)


def test_line_without_capacitance_fails(tmp_path):
    path = tmp_path / "core.spice"
    write_netlist(path, [10.0] * 16)
    path.write_text(path.read_text().replace("Cw5 lo5 vss 10.0f\n", ""))
    with pytest.raises(SystemExit, match="lo5"):
        capacitance.line_loads(capacitance.read_capacitors(path))


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("* test core\n.subckt selector_core vss\n.ends selector_core\n")
    with pytest.raises(SystemExit, match="no capacitors"):
        capacitance.read_capacitors(path)


def test_garbled_line_fails(tmp_path):
    path = write_netlist(tmp_path / "core.spice", [10.0] * 16, ["Cx0 sel_p"])
    with pytest.raises(SystemExit, match="garbled"):
        capacitance.read_capacitors(path)
