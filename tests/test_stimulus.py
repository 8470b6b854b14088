import filecmp
import os

import pytest

from conftest import ROOT
from measure import schedule, stimulus


@pytest.mark.parametrize("code,high", [
    (0, {"en_a0", "en_b0", "enable"}),
    (1, {"en_a0", "en_b1", "enable"}),
    (14, {"en_a7", "en_b7", "enable"}),
    (15, {"en_a7", "en_b8", "enable"}),
    (16, {"en_a0", "en_b0", "sign", "enable"}),
    (31, {"en_a7", "en_b8", "sign", "enable"}),
    (None, {"enable"}),
])
def test_code_map(code, high):
    assert {pin for pin, level in schedule.pins(code).items() if level} == high


def test_committed_stimulus_is_current(tmp_path):
    stimulus.write(str(tmp_path))
    committed = os.path.join(ROOT, "benches", "stimulus")
    names = sorted(os.listdir(tmp_path))
    assert names == sorted(os.listdir(committed))
    for name in names:
        assert filecmp.cmp(tmp_path / name, os.path.join(committed, name), shallow=False), name
