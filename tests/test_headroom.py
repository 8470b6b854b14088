import numpy as np
import pytest

from measure import headroom

CLASSES = {"alone": (1e-9, 2e-9, 1e-9), "sign_step": (2e-9, 3e-9, 2.6e-9)}
TIME = np.linspace(0, 3e-9, 3001)
TAIL = "x1.xbias.xtail_a0.msky130_fd_pr__nfet_01v8"
SOURCE = "x1.xbias.xsource.msky130_fd_pr__pfet_01v8"
SWITCH = "x1.xbias.xunit_a0.msky130_fd_pr__nfet_01v8"
OFF = "x1.xcore.xselector.xb1_pos.msky130_fd_pr__nfet_01v8"
BLED = "x1.xsign.xa_p.msky130_fd_pr__nfet_01v8"


def probe(waves, device, vds, vdsat, current):
    for kind, name, value in (("v", "vds", vds), ("v", "vdsat", vdsat), ("i", "id", current)):
        waves[f"{kind}(@m.{device}[{name}])"] = np.broadcast_to(np.asarray(value, dtype=float), TIME.shape).copy()


def waves(order=1):
    found = {"time": TIME}
    devices = [
        (TAIL, 0.4 + 0.1 * np.cos(2 * np.pi * 2.4e9 * TIME), 0.15, 2e-4),
        (SOURCE, -0.3, -0.22, -3e-5),
        # a switch that closes in the second class, passing through saturation as it does
        (SWITCH, np.where(TIME < 2.5e-9, 0.6, 0.02), 0.1, np.where(TIME < 2.2e-9, 0.0, 2e-4)),
        (OFF, 0.9, 0.05, 1e-9),
        # a pair that runs in the first class and is bled in the second
        (BLED, 0.9, 0.05, np.where(TIME < 2.3e-9, 1e-3, 1e-5)),
    ]
    for device in devices[::order]:
        probe(found, *device)
    return found


def test_known_answer():
    rows = headroom.headroom(waves(), CLASSES)
    tail = [row for row in rows if row[2] == TAIL and row[3] == "alone"][0]
    assert tail[0] == "active"
    assert tail[1] == pytest.approx(0.15, abs=1e-4)
    # the cosine's trough falls at half an LO period past a whole number of periods
    period = 1 / 2.4e9
    assert (tail[4] / period) % 1 == pytest.approx(0.5, abs=0.01)
    assert headroom.drift(waves(), rows, CLASSES)[0] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_active_first_in_both_orders(order):
    rows = headroom.headroom(waves(order), CLASSES)
    assert [(row[0], row[2]) for row in rows[:4:2]] == [("active", SOURCE), ("active", TAIL)]
    assert rows[0][1] == pytest.approx(0.08)
    assert {row[3]: row[0] for row in rows if row[2] == SWITCH} == {"alone": "off", "sign_step": "switch"}
    assert {row[0] for row in rows if row[2] == OFF} == {"off"}
    assert {row[3]: row[0] for row in rows if row[2] == BLED} == {"alone": "active", "sign_step": "idle"}


def test_missing_quantity_fails():
    broken = waves()
    del broken[f"v(@m.{TAIL}[vdsat])"]
    with pytest.raises(headroom.HeadroomError):
        headroom.headroom(broken, CLASSES)


def test_short_run_fails():
    cut = {name: value[:1500] for name, value in waves().items()}
    with pytest.raises(headroom.HeadroomError):
        headroom.headroom(cut, CLASSES)


def test_flattens_the_hierarchy(tmp_path):
    (tmp_path / "a.spice").write_text(
        ".subckt tandem_vane vdd vss\nxcore vdd vss core\n.ends\n"
        ".subckt core vdd vss\nxm1 vdd g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "+ ad=0.29 as=0.29\nxm2 vdd g vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    subckts = headroom.read_subckts([str(tmp_path / "a.spice")])
    assert headroom.transistors(subckts, "tandem_vane", "x1") == [
        ("x1.xcore.xm1", "sky130_fd_pr__nfet_01v8"), ("x1.xcore.xm2", "sky130_fd_pr__pfet_01v8")]
