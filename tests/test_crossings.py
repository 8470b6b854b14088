import json

import pytest

from conftest import ROOT
from measure import crossings

TWO_TONE = """iip3_dbm = 4.2
conversion_gain_db = -0.5
unsettled_windows = 2
"""


def fake_run(out, bench, corner, exit_code, post):
    name = f"{bench}_{corner}"
    folder = out / name / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Total analysis time (seconds) = 12.5\nTransient timepoints = 100\n")
    (folder / "post.log").write_text(post)
    (out / f"{name}.log").write_text("" if exit_code == 0 else "error: the post of bench exited with 1\n")
    return {"name": name, "bench": bench, "corner": corner, "params": {}, "reason": "",
            "command": f"signoff sim {bench}", "out": str(out / name), "exit": exit_code}


@pytest.fixture
def table(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    runs = [fake_run(out, "two_tone", "ff_1v71_hot_low", 0, TWO_TONE),
            fake_run(out, "phase_sweep", "ff_1v71_hot_low", 1, "measure: error: code 3 did not settle\n")]
    (out / "runs.json").write_text(json.dumps({"commit": "abc1234", "config": crossings.CONFIG, "runs": runs}))
    doc = tmp_path / "crossings.rst"
    assert crossings.table(out=str(out), doc=str(doc)) == 0
    return doc.read_text()


def test_miss_is_marked(table):
    assert "- -0.500 (miss)" in table
    assert "- 4.200\n" in table
    assert "miss: ff_1v71_hot_low two_tone.conversion_gain_db = -0.5" in table


def test_unsettled_windows_are_a_miss(table):
    assert "- 2 (miss)" in table
    assert "miss: ff_1v71_hot_low two_tone.unsettled_windows = 2" in table


def test_failed_and_missing_runs_are_listed(table):
    assert "failed: ``phase_sweep_ff_1v71_hot_low``, exit 1" in table
    assert "code 3 did not settle" in table
    assert "failed: ``two_tone_sf_1v71_cold``, listed but never run" in table


def test_no_runs_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert crossings.table(out=str(tmp_path), doc=str(tmp_path / "crossings.rst")) == 1
