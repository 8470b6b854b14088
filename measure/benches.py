"""Figures of the element's benches, from their raw files"""

import numpy as np

from . import schedule
from .phasor import (MeasureError, code_errors, fit, peak_to_peak_deg, phase_deg, settling, spread_db,
                     tone, window_tone, worst)
from .raw import vector

LO_PINS = [f"v(lo{k})" for k in range(16)]
MISMATCH_CODES = (1, 10, 19, 28)


def _supply_current(waves):
    for name in ("i(vvdd)", "vvdd#branch"):
        if name in waves:
            return -waves[name]
    raise MeasureError("raw file has no supply current i(vvdd)")


def _code_windows(time, wave, windows, label):
    return [window_tone(time, wave, schedule.LO_HZ, start, stop, label=f"{label}, code {code}")
            for code, (start, stop) in enumerate(windows)]


def _amplitudes(windows):
    return np.array([window.amplitude for window in windows])


def phase_windows(waves):
    """Sign-stage window of each of the 32 codes."""
    time = vector(waves, "time")
    output = vector(waves, "v(x1.lo_p)") - vector(waves, "v(x1.lo_n)")
    windows = [schedule.phase_window(code) for code in range(schedule.CODES)]
    return _code_windows(time, output, windows, "sign-stage output")


def phase_codes(waves):
    """Sign-stage phasor of each of the 32 codes."""
    return _amplitudes(phase_windows(waves))


def phase_sweep(waves):
    figures = []
    time = vector(waves, "time")
    windows = [schedule.phase_window(code) for code in range(schedule.CODES)]
    output_windows = phase_windows(waves)
    checked = list(output_windows)
    tones = _amplitudes(output_windows)
    errors = code_errors([phase_deg(a) for a in tones], schedule.STEP_DEG)
    worst_code, worst_error = worst(errors)
    figures.append(("phase_error_max_deg", abs(worst_error)))
    figures.append(("phase_error_worst_code", worst_code))
    figures.append(("amplitude_spread_db", spread_db(tones)))
    figures.append(("output_amplitude_min_mv", 1e3 * np.abs(tones).min()))

    # LO pins as the code steps
    disturbance = []
    for pin in LO_PINS:
        pin_windows = _code_windows(time, vector(waves, pin), windows, pin)
        checked += pin_windows
        disturbance.append(peak_to_peak_deg([phase_deg(a) for a in _amplitudes(pin_windows)]))
    worst_pin, worst_spread = worst(disturbance)
    figures.append(("lo_disturbance_deg", worst_spread))
    figures.append(("lo_disturbance_worst_line", worst_pin))

    # supply power, worst code
    supply = vector(waves, "v(vdd)") * _supply_current(waves)
    powers = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        powers.append(np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    figures.append(("power_mw", 1e3 * max(powers)))

    # swings per code, one side
    for code, (start, stop) in enumerate(windows):
        figures.append((f"error_c{code:02d}_deg", errors[code]))
    for label, node in (("sel", "v(x1.sel_p)"), ("qg", "v(x1.xmix.qg_p)")):
        swings = [abs(tone(time, vector(waves, node), schedule.LO_HZ, start, stop)) for start, stop in windows]
        for code, swing in enumerate(swings):
            figures.append((f"{label}_swing_c{code:02d}_mv", 1e3 * swing))
        figures.append((f"{label}_swing_min_mv", 1e3 * min(swings)))
    figures += settling(checked)
    return figures


def mismatch(waves):
    windows = phase_windows(waves)
    errors = code_errors([phase_deg(a) for a in _amplitudes(windows)], schedule.STEP_DEG)
    figures = [(f"error_code{code}_deg", errors[code]) for code in MISMATCH_CODES]
    figures.append(("sample_error_max_deg", float(np.abs(errors).max())))
    return figures + settling(windows)


def _if_wave(waves):
    return vector(waves, "time"), vector(waves, "v(if_p)") - vector(waves, "v(if_n)")


IF_OTHERS = (schedule.LO_HZ, schedule.RF_HZ, schedule.LO_HZ + schedule.RF_HZ)


def if_sweep(waves):
    time, output = _if_wave(waves)
    windows = []
    for code in range(schedule.CODES):
        start, stop = schedule.if_window(code)
        windows.append(window_tone(time, output, schedule.IF_HZ, start, stop, harmonics=3,
                                   others=IF_OTHERS, label=f"IF, code {code}"))
    tones = _amplitudes(windows)
    errors = code_errors([phase_deg(a) for a in tones], -schedule.STEP_DEG)
    worst_code, worst_error = worst(errors)
    figures = [("if_phase_error_max_deg", abs(worst_error)),
               ("if_phase_error_worst_code", worst_code),
               ("if_amplitude_spread_db", spread_db(tones))]
    figures += [(f"if_error_c{code:02d}_deg", errors[code]) for code in range(schedule.CODES)]
    return figures + settling(windows)


def if_leakage(waves):
    time, output = _if_wave(waves)
    start, stop = schedule.leak_window(0)
    on_window = window_tone(time, output, schedule.IF_HZ, start, stop, harmonics=3,
                            others=IF_OTHERS, label="IF with code 0")
    on = abs(on_window.amplitude)

    # take the larger half when off, so an unsettled residue reads pessimistic
    start, stop = schedule.leak_window(1)
    middle = 0.5 * (start + stop)
    off = max(abs(tone(time, output, schedule.IF_HZ, a, b, harmonics=3, others=IF_OTHERS))
              for a, b in ((start, stop), (start, middle), (middle, stop)))
    if off <= 0:
        raise MeasureError("IF with every tail off reads exactly zero")
    return [("suppression_db", 20 * np.log10(on / off)),
            ("if_on_mv", 1e3 * on), ("if_off_uv", 1e6 * off)] + settling([on_window])


def two_tone(waves):
    time, output = _if_wave(waves)
    start, stop = schedule.tone_window()
    lower, upper = schedule.IF_HZ, schedule.RF2_HZ - schedule.LO_HZ
    im_lower, im_upper = 2 * lower - upper, 2 * upper - lower
    products = [im_lower, lower, upper, im_upper]
    others = [schedule.LO_HZ, schedule.RF_HZ, schedule.RF2_HZ]
    windows = [window_tone(time, output, freq, start, stop, harmonics=1,
                           others=[f for f in products + others if f != freq], label=f"IF at {freq / 1e6:.0f} MHz")
               for freq in (lower, upper)]
    amplitudes = {f: abs(a) for f, a in fit(time, output, start, stop, products + others).items()}
    rf = abs(fit(time, vector(waves, "v(rf_in)"), start, stop, [schedule.RF_HZ, schedule.RF2_HZ])[schedule.RF_HZ])
    if min(amplitudes[f] for f in products) <= 0 or rf <= 0:
        raise MeasureError("a two-tone product reads exactly zero")

    lower_iip3 = schedule.TONE_DBM + 10 * np.log10(amplitudes[lower] / amplitudes[im_lower])
    upper_iip3 = schedule.TONE_DBM + 10 * np.log10(amplitudes[upper] / amplitudes[im_upper])
    return [("iip3_dbm", min(lower_iip3, upper_iip3)),
            ("iip3_lower_dbm", lower_iip3), ("iip3_upper_dbm", upper_iip3),
            ("conversion_gain_db", 20 * np.log10(amplitudes[lower] / rf)),
            ("if_50mhz_mv", 1e3 * amplitudes[lower]), ("rf_in_mv", 1e3 * rf)] + settling(windows)


BENCHES = {
    "phase_sweep": phase_sweep,
    "mismatch": mismatch,
    "if_sweep": if_sweep,
    "if_leakage": if_leakage,
    "two_tone": two_tone,
}
