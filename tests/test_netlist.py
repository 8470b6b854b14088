import os
import re

import pytest

from conftest import ROOT

UNIT = "sky130_fd_pr__nfet_01v8"


def subckt_devices(path, name):
    """MOSFET pin lists (d, g, s, b) and parameters of one subcircuit, continuation lines joined."""
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    devices, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == name
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0].startswith("x") and UNIT in words:
            pins = words[1:words.index(UNIT)]
            params = dict(w.split("=", 1) for w in words[words.index(UNIT) + 1:] if "=" in w)
            devices.append((pins, params))
    if not devices:
        pytest.fail(f"{path}: no {UNIT} devices in subcircuit {name}")
    return devices


@pytest.fixture(scope="module")
def core_devices():
    print("reading the selector and the dummy array")
    return (subckt_devices(os.path.join(ROOT, "circuits", "selector.spice"), "selector")
            + subckt_devices(os.path.join(ROOT, "circuits", "dummy_array.spice"), "dummy_array"))


def test_every_line_meets_each_output_through_two_units(core_devices):
    for line in range(16):
        counts = {"sel_p": 0, "sel_n": 0}
        for (drain, gate, _source, _body), _params in core_devices:
            if gate == f"lo{line}" and drain in counts:
                counts[drain] += 1
        assert counts == {"sel_p": 2, "sel_n": 2}, f"lo{line}: {counts}"


def test_every_line_has_the_same_gates(core_devices):
    gates = {}
    for (_drain, gate, _source, _body), _params in core_devices:
        gates[gate] = gates.get(gate, 0) + 1
    assert sorted(gates) == sorted(f"lo{line}" for line in range(16))
    assert set(gates.values()) == {8}


def test_units_are_separate_and_sized(core_devices):
    assert len(core_devices) == 128
    for pins, params in core_devices:
        assert "m" not in params and "mult" not in params, pins
        assert float(re.sub("u$", "", params["w"])) == pytest.approx(4.0), pins
        assert float(re.sub("u$", "", params["l"])) == pytest.approx(0.15), pins
        assert all(key in params for key in ("ad", "as", "pd", "ps")), pins


def test_dummies_drain_on_vdd(core_devices):
    dummies = [pins for pins, _params in core_devices if pins[2].startswith("tdum_")]
    assert len(dummies) == 64
    assert all(pins[0] == "vdd" for pins in dummies)
