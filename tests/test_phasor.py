import numpy as np
import pytest

from measure import schedule
from measure.phasor import (MeasureError, code_errors, fit, peak_to_peak_deg, phase_deg, settling, spread_db,
                            tone, window_tone, worst)
from measure.raw import read_raw

LO = schedule.LO_HZ


def test_known_tone_phase_and_amplitude(run_case):
    waves = read_raw(run_case("tone.sp", "tone.raw"))
    window = window_tone(waves["time"], waves["v(a)"], LO, 2e-9, 2e-9 + 5 / LO)

    # sin at +30 deg is cos at -60 deg; a sign flip reads +60, a doubled phase -120
    assert phase_deg(window.amplitude) == pytest.approx(-60.0, abs=0.05)
    assert abs(window.amplitude) == pytest.approx(0.2, rel=2e-3)
    assert dict(settling([window]))["unsettled_windows"] == 0


def test_decaying_tone_counts_one_unsettled_window(run_case):
    waves = read_raw(run_case("tone.sp", "tone.raw"))
    settled = window_tone(waves["time"], waves["v(a)"], LO, 2e-9, 2e-9 + 5 / LO)
    waves = read_raw(run_case("decay.sp", "decay.raw"))
    decaying = window_tone(waves["time"], waves["v(a)"], LO, 2e-9, 2e-9 + 5 / LO)
    figures = dict(settling([settled, decaying]))
    assert figures["unsettled_windows"] == 1

    # a damping of 1e8 per second loses about 0.9 dB between the halves
    assert figures["settle_step_max_db"] == pytest.approx(0.9, abs=0.05)

    # sin at 0 deg is cos at -90 deg
    assert phase_deg(decaying.amplitude) == pytest.approx(-90.0, abs=0.2)


def test_silent_window_fails():
    time = np.linspace(0, 4e-9, 801)
    with pytest.raises(MeasureError, match="no signal"):
        window_tone(time, np.full_like(time, 0.9), LO, 1e-9, 1e-9 + 5 / LO)


def test_phase_is_absolute_time():
    time = np.linspace(0, 10e-9, 20001)
    wave = np.cos(2 * np.pi * LO * time + np.radians(40))
    early = tone(time, wave, LO, 1e-9, 3e-9)
    late = tone(time, wave, LO, 6.3e-9, 8.1e-9)
    assert phase_deg(early) == pytest.approx(40, abs=0.01)
    assert phase_deg(late) == pytest.approx(40, abs=0.01)


def test_code_errors_remove_common_offset():
    phases = 70 + schedule.STEP_DEG * np.arange(32)
    phases[9] += 2.0
    errors = code_errors(phases, schedule.STEP_DEG)
    assert errors[9] == pytest.approx(2.0 - 2.0 / 32, abs=1e-3)
    assert errors[3] == pytest.approx(-2.0 / 32, abs=1e-3)


def test_code_errors_wrap_across_180():
    phases = 175 + schedule.STEP_DEG * np.arange(32)
    assert np.abs(code_errors(phases, schedule.STEP_DEG)).max() < 1e-9


@pytest.mark.parametrize("values,index", [([3.0, -1.0, 0.5], 0), ([0.5, -1.0, 3.0], 2),
                                          ([-4.0, 2.0], 0), ([2.0, -4.0], 1)])
def test_worst_pick_in_both_orders(values, index):
    assert worst(values) == (index, values[index])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_in_both_orders(order):
    phases = schedule.STEP_DEG * np.arange(32)
    phases[4] += 1.5 * order
    phases[27] -= 3.0 * order
    code, error = worst(code_errors(phases, schedule.STEP_DEG))
    assert code == 27
    assert error == pytest.approx(-3.0 * order - 1.5 * order / 32 + 3.0 * order / 32, abs=1e-3)


@pytest.mark.parametrize("amplitudes", [[1.0, 0.5, 0.8], [0.8, 0.5, 1.0]])
def test_spread_in_both_orders(amplitudes):
    assert spread_db(amplitudes) == pytest.approx(20 * np.log10(2.0))


def test_peak_to_peak_across_zero():
    assert peak_to_peak_deg([179.9, -179.8, 179.7]) == pytest.approx(0.5, abs=1e-3)


def test_fit_on_stored_samples_is_exact():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(1.5e-12, 2.5e-12, 60000))
    wave = 0.02 * np.cos(2 * np.pi * 2.45e9 * time + 0.3) + 0.5
    exact = fit(time, wave, 20e-9, 100e-9, [2.45e9], step=None)[2.45e9]
    resampled = fit(time, wave, 20e-9, 100e-9, [2.45e9])[2.45e9]
    assert abs(exact) == pytest.approx(0.02, rel=1e-9)
    assert np.angle(exact) == pytest.approx(0.3, abs=1e-9)

    # linear interpolation between 2 ps points loses about 0.0007 dB at 2.45 GHz
    assert 20 * np.log10(abs(resampled) / 0.02) < -0.0003


def test_fit_on_too_few_stored_samples_fails():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasureError, match="too few samples"):
        fit(time, np.ones(4), 0.5e-9, 2.5e-9, [1e9], step=None)
