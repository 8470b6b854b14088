"""Phasors of sampled waveforms against absolute-time references"""

from typing import NamedTuple

import numpy as np

SETTLE_PHASE_DEG = 0.1
SETTLE_AMPLITUDE_DB = 0.05
NO_SIGNAL_V = 1e-9


class MeasureError(Exception):
    pass


class Window(NamedTuple):
    amplitude: complex
    phase_step_deg: float
    amplitude_step_db: float

    @property
    def settled(self):
        return self.phase_step_deg <= SETTLE_PHASE_DEG and self.amplitude_step_db <= SETTLE_AMPLITUDE_DB


def fit(time, values, start, stop, freqs, step=1e-12):
    """Least-squares amplitudes of DC and each frequency over [start, stop].

    Returns complex amplitudes A_f, with values ~ dc + sum Re(A_f exp(j 2 pi f t))
    and t the simulation's own time, so phases are absolute. With step None the stored samples are
    fitted as they are, which suits a source whose value is exact at every time point."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise MeasureError("waveform is empty or its time and value lengths differ")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")

    # resample onto a uniform grid, or keep the stored samples where the values are exact there
    if step is None:
        inside = (time >= start) & (time <= stop)
        grid, sampled = time[inside], values[inside]
        if grid.size < 2 * len(freqs) + 1:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds too few samples to fit")
    else:
        count = max(int(round((stop - start) / step)), 16)
        grid = start + (np.arange(count) + 0.5) * (stop - start) / count
        sampled = np.interp(grid, time, values)

    columns = [np.ones_like(grid)]
    for freq in freqs:
        columns.append(np.cos(2 * np.pi * freq * grid))
        columns.append(np.sin(2 * np.pi * freq * grid))
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return {freq: complex(solution[1 + 2 * i], -solution[2 + 2 * i]) for i, freq in enumerate(freqs)}


def tone_set(freq, harmonics, others):
    """The tone, its harmonics up to the given order, and the other tones."""
    return [freq * k for k in range(1, harmonics + 1)] + list(others)


def tone(time, values, freq, start, stop, harmonics=5, others=()):
    """Complex amplitude at freq, fitted with its harmonics and other tones."""
    return fit(time, values, start, stop, tone_set(freq, harmonics, others))[freq]


def window_tone(time, values, freq, start, stop, harmonics=5, others=(), label="window"):
    """Complex amplitude over the window, with the phase and amplitude steps between its halves.

    Harmonics and other tones are fitted over the whole window, where they are orthogonal, and taken
    out first. Each half then only has to find the one tone, so a half window too short to separate
    close tones does not amplify them into a false step, and a change in the tone itself still shows."""
    whole = fit(time, values, start, stop, tone_set(freq, harmonics, others))

    # keep only the samples around the window
    time = np.asarray(time, dtype=float)
    first_index = max(int(np.searchsorted(time, start)) - 1, 0)
    last_index = int(np.searchsorted(time, stop)) + 1
    time = time[first_index:last_index]
    rest = np.asarray(values, dtype=float)[first_index:last_index].copy()
    for other, amplitude in whole.items():
        if other != freq:
            rest -= np.real(amplitude * np.exp(2j * np.pi * other * time))

    # compare the halves
    middle = 0.5 * (start + stop)
    first = fit(time, rest, start, middle, [freq])[freq]
    second = fit(time, rest, middle, stop, [freq])[freq]
    if min(abs(first), abs(second)) < NO_SIGNAL_V:
        raise MeasureError(f"{label}: no signal at {freq:.6g} Hz")
    phase_step = abs(float(wrap_deg(np.degrees(np.angle(second) - np.angle(first)))))
    amplitude_step = abs(float(20 * np.log10(abs(second) / abs(first))))
    return Window(whole[freq], phase_step, amplitude_step)


def settling(windows):
    """Figures of the settling check over a bench's windows."""
    if not windows:
        raise MeasureError("no windows to check for settling")
    return [("unsettled_windows", sum(not window.settled for window in windows)),
            ("settle_step_max_deg", max(window.phase_step_deg for window in windows)),
            ("settle_step_max_db", max(window.amplitude_step_db for window in windows))]


def wrap_deg(angle):
    """Wrap degrees to the range -180 to 180."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def phase_deg(amplitude):
    return float(np.degrees(np.angle(amplitude)))


def circular_mean_deg(angles):
    angles = np.radians(np.asarray(angles, dtype=float))
    return float(np.degrees(np.angle(np.mean(np.exp(1j * angles)))))


def code_errors(phases, step_deg):
    """Error of each code against code x step, with the circular-mean offset removed."""
    phases = np.asarray(phases, dtype=float)
    raw = wrap_deg(phases - step_deg * np.arange(phases.size))
    return wrap_deg(raw - circular_mean_deg(raw))


def worst(values):
    """Index and value of the entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def peak_to_peak_deg(phases):
    """Spread of a set of phases about their circular mean."""
    spread = wrap_deg(np.asarray(phases, dtype=float) - circular_mean_deg(phases))
    return float(spread.max() - spread.min())


def spread_db(amplitudes):
    amplitudes = np.abs(np.asarray(amplitudes, dtype=complex))
    if amplitudes.size == 0 or amplitudes.min() <= 0:
        raise MeasureError("amplitude spread needs nonzero amplitudes")
    return float(20 * np.log10(amplitudes.max() / amplitudes.min()))
