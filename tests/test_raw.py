import subprocess
import sys

import pytest

from conftest import ROOT
from measure.raw import RawFileError, read_raw


def test_reads_vectors(run_case):
    waves = read_raw(run_case("tone.sp", "tone.raw"))
    assert set(waves) == {"time", "v(a)"}
    assert waves["time"][-1] == pytest.approx(6e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("keep", [0.95, 0.5])
def test_truncated_file_fails(run_case, keep):
    path = run_case("tone.sp", "tone.raw")
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_header_fails(run_case):
    path = run_case("tone.sp", "tone.raw")
    data = path.read_bytes().replace(b"No. Points:", b"No. Pointz:", 1)
    path.write_bytes(data)
    with pytest.raises(RawFileError, match="no. points"):
        read_raw(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("phase_error_max_deg = 1.0\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_command_gives_no_figure_on_truncated_file(run_case):
    path = run_case("tone.sp", "tone.raw")
    path.write_bytes(path.read_bytes()[:-100])
    result = subprocess.run([sys.executable, "-m", "measure", "phase_sweep", "--raw", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "truncated" in result.stderr
