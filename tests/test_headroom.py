import pytest

from measure import headroom

LOG = """\
@m.x1.xbias.xtail_a0.msky130_fd_pr__nfet_01v8[vds] = 4.000000e-01
@m.x1.xbias.xtail_a0.msky130_fd_pr__nfet_01v8[vdsat] = 1.500000e-01
@m.x1.xbias.xtail_a0.msky130_fd_pr__nfet_01v8[id] = 2.000000e-04
@m.x1.xbias.xsource.msky130_fd_pr__pfet_01v8[vds] = -3.000000e-01
@m.x1.xbias.xsource.msky130_fd_pr__pfet_01v8[vdsat] = -2.000000e-01
@m.x1.xbias.xsource.msky130_fd_pr__pfet_01v8[id] = -3.000000e-05
@m.x1.xbias.xswitch.msky130_fd_pr__nfet_01v8[vds] = 2.000000e-02
@m.x1.xbias.xswitch.msky130_fd_pr__nfet_01v8[vdsat] = 1.000000e-01
@m.x1.xbias.xswitch.msky130_fd_pr__nfet_01v8[id] = 2.000000e-04
"""


@pytest.mark.parametrize("order", [1, -1])
def test_worst_active_first_in_both_orders(tmp_path, capsys, order):
    lines = LOG.splitlines()
    groups = [lines[i:i + 3] for i in range(0, len(lines), 3)][::order]
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for group in groups for line in group) + "\n")
    assert headroom.report(str(log)) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "headroom_min_mv = 100.0"
    assert "xsource" in out[3] and "xtail_a0" in out[4] and "switch" in out[5]


def test_incomplete_probes_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(LOG.splitlines()[:-1]) + "\n")
    assert headroom.report(str(log)) == 1


def test_flattens_the_hierarchy(tmp_path):
    (tmp_path / "a.spice").write_text(
        ".subckt tandem_vane vdd vss\nxcore vdd vss core\n.ends\n"
        ".subckt core vdd vss\nxm1 vdd g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "+ ad=0.29 as=0.29\nxm2 vdd g vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    subckts = headroom.read_subckts([str(tmp_path / "a.spice")])
    assert headroom.transistors(subckts, "tandem_vane", "x1") == [
        ("x1.xcore.xm1", "sky130_fd_pr__nfet_01v8"), ("x1.xcore.xm2", "sky130_fd_pr__pfet_01v8")]
