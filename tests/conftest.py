import os
import shutil
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)


@pytest.fixture
def run_case(tmp_path):
    """Run a deck of tests/cases in a scratch folder and return the raw file it wrote."""
    def run(deck, raw):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        shutil.copy(os.path.join(CASES, deck), tmp_path)
        print(f"running ngspice on {deck}")
        result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
        path = tmp_path / raw
        assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
        return path
    return run


def known_misses():
    misses = {}
    with open(os.path.join(ROOT, "tests", "known_misses.txt")) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                node, _, reason = line.rstrip("\n").partition("\t")
                misses[node.strip()] = reason.strip() or "listed miss"
    return misses


def pytest_collection_modifyitems(config, items):
    misses = known_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses.pop(item.nodeid)}", strict=True))
    if misses:
        raise pytest.UsageError(f"tests/known_misses.txt names cases that do not exist: {sorted(misses)}")
