import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import benches, schedule, stimulus
from measure.raw import RawFileError


def sign_waves(errors=None, sign_added=True, gain=2.5, amplitudes=None, decay_code=None):
    """Sign-stage ports over the 32 codes: 90 mV a side in, gain times that out, plus each code's error."""
    errors = np.zeros(32) if errors is None else errors
    time = np.arange(0, schedule.LEAD + 32 * schedule.PHASE_SLOT + 1e-10, 2e-12)
    selector = np.zeros_like(time)
    output = np.zeros_like(time)
    for code in range(32):
        start, stop = schedule.phase_window(code)
        inside = (time >= stop - schedule.PHASE_SLOT + 50e-12) & (time <= stop + 50e-12)
        carrier = 2 * np.pi * schedule.LO_HZ * time[inside]
        phase = np.radians(schedule.selector_phase_deg(code))
        selector[inside] = 0.18 * np.cos(carrier + phase)
        if sign_added and code >= 16:
            phase += np.pi
        envelope = np.exp(-(time[inside] - start) / 20e-9) if code == decay_code else 1.0
        amplitude = 0.18 * gain if amplitudes is None else amplitudes[code]
        output[inside] = amplitude * envelope * np.cos(carrier + phase + np.radians(errors[code]) + 0.4)
    return {"time": time, "v(lo_p)": 1.1 + output / 2, "v(lo_n)": 1.1 - output / 2,
            "v(sel_p)": 1.6 + selector / 2, "v(sel_n)": 1.6 - selector / 2}


def test_sign_sweep_known_answer():
    figures = dict(benches.sign_sweep(sign_waves()))
    assert figures["phase_error_max_deg"] < 0.01
    assert figures["amplitude_spread_db"] < 1e-3
    assert figures["sel_swing_min_mv"] == pytest.approx(90.0, rel=1e-3)
    assert figures["gain_min"] == pytest.approx(2.5, rel=1e-3)
    assert figures["output_amplitude_min_mv"] == pytest.approx(450.0, rel=1e-3)
    assert figures["unsettled_windows"] == 0


def test_sign_sweep_catches_a_lost_sign():
    figures = dict(benches.sign_sweep(sign_waves(sign_added=False)))

    # half the codes 180 deg off reads 90 deg on every code once the offset is removed
    assert figures["phase_error_max_deg"] == pytest.approx(90.0, abs=0.01)
    assert figures["error_c00_deg"] == pytest.approx(-figures["error_c16_deg"], abs=0.01)
    assert figures["unsettled_windows"] == 0


@pytest.mark.parametrize("first,second", [(3.0, -1.5), (1.5, -3.0)])
def test_sign_sweep_picks_worst_code_in_both_orders(first, second):
    errors = np.zeros(32)
    errors[4], errors[21] = first, second
    figures = dict(benches.sign_sweep(sign_waves(errors)))
    worst_code = 4 if abs(first) > abs(second) else 21
    offset = (first + second) / 32
    assert figures["phase_error_worst_code"] == worst_code
    assert figures["phase_error_max_deg"] == pytest.approx(max(abs(first), abs(second)) - np.sign(
        errors[worst_code]) * offset, abs=0.01)
    assert figures["error_c04_deg"] == pytest.approx(first - offset, abs=0.01)


def test_sign_sweep_amplitude_spread_and_least_gain():
    amplitudes = np.full(32, 0.45)
    amplitudes[27] = 0.225
    figures = dict(benches.sign_sweep(sign_waves(amplitudes=amplitudes)))
    assert figures["amplitude_spread_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert figures["gain_min"] == pytest.approx(1.25, rel=1e-3)


def test_sign_sweep_counts_unsettled_code():
    figures = dict(benches.sign_sweep(sign_waves(decay_code=17)))
    assert figures["unsettled_windows"] == 1
    assert figures["settle_step_max_db"] > 0.05


@pytest.mark.parametrize("node", ["v(lo_n)", "v(sel_p)"])
def test_sign_sweep_without_a_node_fails(node):
    waves = sign_waves()
    del waves[node]
    with pytest.raises(RawFileError):
        benches.sign_sweep(waves)


def test_sign_sweep_command_fails_on_truncated_file(run_case):
    path = run_case("tone.sp", "tone.raw")
    path.write_bytes(path.read_bytes()[:-100])
    result = subprocess.run([sys.executable, "-m", "measure", "sign_sweep", "--raw", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_sign_stimulus_steps_phase_and_sign():
    lines = {line.split()[0]: line for line in stimulus.sign_sweep()}

    # code 16 takes the selector from 168.75 deg back to 0 deg and the tail to sgn_b at the same edge
    edge = schedule.LEAD + 16 * schedule.PHASE_SLOT
    assert f"{edge * 1e9:.4f}n -0.980785 {(edge + schedule.EDGE) * 1e9:.4f}n 1.000000" in lines["vsel_i"]
    assert lines["isign_a"].endswith(f"{(edge + schedule.EDGE) * 1e9:.4f}n 0)")
    assert lines["isign_b"].endswith(f"{(edge + schedule.EDGE) * 1e9:.4f}n {{sign_tail}})")
    assert schedule.selector_phase_deg(7) == schedule.selector_phase_deg(23) == pytest.approx(78.75)
