"""Model parameters from the block runs"""

import re
from typing import NamedTuple

import numpy as np

from measure import schedule
from measure.phasor import MeasureError, phase_deg, window_tone
from measure.raw import vector

NOMINAL_TAIL_A = 200e-6
SOURCE_OHM = 100.0
MODEL_LOAD_OHM = 1000.0
LINES = 16


class Unit(NamedTuple):
    name: str
    gain: float
    phase: float
    weight: float


class Parameters(NamedTuple):
    units: list
    sign_gain_a: float
    sign_phase_a: float
    sign_gain_b: float
    sign_phase_b: float
    line_c: float
    line_r: float


def unit_lines(pair):
    """Positive and negative LO line of a selector pair."""
    return pair, (pair + 8) % LINES


def unit_windows(waves):
    """Selector output, sign-stage output and line phasors of each unit slot, with every window checked."""
    time = vector(waves, "time")
    selector = vector(waves, "v(x1.sel_p)") - vector(waves, "v(x1.sel_n)")
    output = vector(waves, "v(x1.lo_p)") - vector(waves, "v(x1.lo_n)")
    slots = []
    for slot in range(schedule.UNIT_SLOTS):
        start, stop = schedule.phase_window(slot)
        windows = {"selector": window_tone(time, selector, schedule.LO_HZ, start, stop, label=f"selector, slot {slot}"),
                   "output": window_tone(time, output, schedule.LO_HZ, start, stop, label=f"sign stage, slot {slot}")}
        for line in range(LINES):
            for node in (f"lo{line}", f"lo{line}_drive"):
                windows[node] = window_tone(time, vector(waves, f"v({node})"), schedule.LO_HZ, start, stop,
                                            label=f"{node}, slot {slot}")
        slots.append(windows)
    return slots


def tail_voltages(waves):
    """Mean voltage of each unit's tail over its own slot window."""
    time = vector(waves, "time")
    holds = {}
    for slot, (unit, pair) in enumerate(schedule.UNITS):
        start, stop = schedule.phase_window(slot)
        inside = (time >= start) & (time <= stop)
        holds[f"{unit}{pair}"] = float(np.mean(vector(waves, f"v(x1.tail_{unit}{pair})")[inside]))
    return holds


def tail_weights(waves):
    """Current of each held unit tail over the nominal unit current."""
    weights = {}
    for unit, pair in schedule.UNITS:
        name = f"{unit}{pair}"
        for key in (f"i(vhold_{name})", f"vhold_{name}#branch"):
            if key in waves:
                current = -float(waves[key][-1])
                break
        else:
            raise MeasureError(f"bias-bank run has no current for tail {name}")
        if current <= 0:
            raise MeasureError(f"tail {name} sinks no current ({current:.3g} A)")
        weights[name] = current / NOMINAL_TAIL_A
    return weights


def extract(slots, weights):
    """Unit gains and phases against their own lines, the sign stage and the LO pin load."""
    units = []
    for slot, (unit, pair) in enumerate(schedule.UNITS):
        windows = slots[slot]
        positive, negative = unit_lines(pair)
        line = windows[f"lo{positive}"].amplitude - windows[f"lo{negative}"].amplitude
        response = windows["selector"].amplitude / line
        weight = weights[f"{unit}{pair}"]
        units.append(Unit(f"{unit}{pair}", abs(response) / (MODEL_LOAD_OHM * weight), phase_deg(response), weight))

    # sign stage from code 0 with either sign
    straight, crossed = (slots[len(schedule.UNITS) + index] for index in range(len(schedule.SIGN_CODES)))
    gain_a = straight["output"].amplitude / straight["selector"].amplitude
    gain_b = crossed["output"].amplitude / crossed["selector"].amplitude

    # pin admittance, mean of every line and slot
    admittances = []
    for windows in slots:
        for line in range(LINES):
            pin = windows[f"lo{line}"].amplitude
            admittances.append((windows[f"lo{line}_drive"].amplitude - pin) / (SOURCE_OHM * pin))
    admittance = complex(np.mean(admittances))
    # The real part comes out slightly negative, from gate-drain feedback, and stays so in the model.
    if admittance.imag <= 0 or admittance.real == 0:
        raise MeasureError(f"LO pin admittance {admittance:.4g} S is not capacitive")
    return Parameters(units, abs(gain_a), phase_deg(gain_a), abs(gain_b), phase_deg(gain_b),
                      admittance.imag / (2 * np.pi * schedule.LO_HZ), 1 / admittance.real)


def model_cards(parameters, vdd):
    """The parameter file that the model deck includes."""
    lines = ["* model parameters from the block runs",
             f".param vdd={vdd} line_c={parameters.line_c:.6g} line_r={parameters.line_r:.6g}"]
    for unit in parameters.units:
        lines.append(f".model unit_{unit.name} vane_unit gain={unit.gain:.8g} phase={unit.phase:.6f} "
                     f"weight={unit.weight:.8g}")
    lines.append(f".model sign_stage vane_sign gain_a={parameters.sign_gain_a:.8g} "
                 f"phase_a={parameters.sign_phase_a:.6f} gain_b={parameters.sign_gain_b:.8g} "
                 f"phase_b={parameters.sign_phase_b:.6f}")
    return "\n".join(lines) + "\n"


def read_cards(path):
    """Parameters and supply of a parameter file that model_cards wrote."""
    with open(path) as handle:
        text = handle.read()
    values = {}
    cards = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            pairs = words[1:]
        elif words[0].lower() == ".model" and len(words) > 3:
            pairs = words[3:]
            cards[words[1]] = {}
        else:
            raise MeasureError(f"{path}: unexpected line '{line.strip()}'")
        for pair in pairs:
            match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", pair)
            if not match:
                raise MeasureError(f"{path}: cannot read '{pair}'")
            target = cards[words[1]] if words[0].lower() == ".model" else values
            target[match.group(1)] = float(match.group(2))

    try:
        units = [Unit(f"{unit}{pair}", cards[f"unit_{unit}{pair}"]["gain"], cards[f"unit_{unit}{pair}"]["phase"],
                      cards[f"unit_{unit}{pair}"]["weight"]) for unit, pair in schedule.UNITS]
        sign = cards["sign_stage"]
        result = Parameters(units, sign["gain_a"], sign["phase_a"], sign["gain_b"], sign["phase_b"],
                            values["line_c"], values["line_r"])
        return result, values["vdd"]
    except KeyError as error:
        raise MeasureError(f"{path}: no {error} in the parameter file") from None


def hold_params(holds):
    lines = ["* unit tail voltages from the unit runs",
             ".param " + " ".join(f"hold_{name}={value:.6g}" for name, value in holds.items()),
             f".param hold_mean={np.mean(list(holds.values())):.6g}"]
    return "\n".join(lines) + "\n"
