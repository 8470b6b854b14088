# Extracted capacitance of the selector core

import os
import subprocess
import sys
from collections import defaultdict

CONFIG = os.path.join("signoff", "selector_core.toml")
NETLIST = os.path.join("build", "extracted", "selector_core.spice")
LINES = [f"lo{index}" for index in range(16)]
TAILS = [f"{kind}_{unit}{index}" for kind in ("tail", "tdum") for unit in "ab" for index in range(16)]
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    try:
        if text[-1] in SUFFIXES:
            return float(text[:-1]) * SUFFIXES[text[-1]]
        return float(text)
    except ValueError:
        raise SystemExit(f"unreadable capacitance {text!r}") from None


def read_capacitors(path):
    """Capacitors of the extracted netlist as {(net, net): farads}, continuation lines joined."""
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing")
    lines = []
    with open(path) as netlist:
        for raw in netlist:
            raw = raw.rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
    capacitors = defaultdict(float)
    for line in lines:
        words = line.split()
        if words[0][0] in "cC" and len(words) < 4:
            raise SystemExit(f"{path}: garbled capacitor line {line!r}")
        if words[0][0] in "cC":
            first, second = sorted(words[1:3])
            capacitors[(first, second)] += value(words[3])
    if not capacitors:
        raise SystemExit(f"{path}: no capacitors")
    return capacitors


def group(net):
    if net in ("vss", "vdd"):
        return net
    if net in ("sel_p", "sel_n"):
        return "sel"
    if net in LINES:
        return "lo"
    if net.startswith(("tail_", "tdum_")):
        return "tail"
    return "floating"


def total(capacitors, net):
    return sum(farads for pair, farads in capacitors.items() if net in pair and pair[0] != pair[1])


def loads(capacitors, nets):
    """Total capacitance of each net in fF; every net must carry some."""
    found = {net: total(capacitors, net) * 1e15 for net in nets}
    empty = [net for net, load in found.items() if load <= 0]
    if empty:
        raise SystemExit(f"no capacitance on {', '.join(empty)}")
    return found


def line_loads(capacitors):
    return loads(capacitors, LINES)


def tail_loads(capacitors):
    return loads(capacitors, TAILS)


def output_coupling(capacitors):
    """Coupling of each LO line to sel_p and to sel_n in fF, as (to sel_p, to sel_n)."""
    return {line: tuple(capacitors.get(tuple(sorted((line, net))), 0.0) * 1e15 for net in ("sel_p", "sel_n"))
            for line in LINES}


def output_wiring(capacitors):
    """Capacitance of sel_p and sel_n in fF, their mutual capacitance counted twice."""
    mutual = capacitors.get(("sel_n", "sel_p"), 0.0)
    return {net: (total(capacitors, net) + mutual) * 1e15 for net in ("sel_p", "sel_n")}, mutual * 1e15


def worst(values, size=abs):
    """The name and value of the largest entry by size; ties go to the first."""
    if not values:
        raise SystemExit("nothing to pick a worst from")
    name = max(values, key=lambda key: size(values[key]))
    return name, values[name]


def main():
    # extract first unless told to read the last netlist
    if "--no-extract" not in sys.argv:
        print(f"extracting selector_core with {CONFIG}")
        subprocess.run(["signoff", "extract", CONFIG, "selector_core"], check=True)
    capacitors = read_capacitors(NETLIST)

    # LO lines
    line_fF = line_loads(capacitors)
    coupling = output_coupling(capacitors)
    difference = {line: to_n - to_p for line, (to_p, to_n) in coupling.items()}
    print(f"LO line capacitance from {NETLIST}")
    print("line   total fF  pair line fF  other LO fF  to sel_p fF  to sel_n fF  n - p fF")
    for index, line in enumerate(LINES):
        partner = f"lo{(index + 8) % 16}"
        paired = capacitors.get(tuple(sorted((line, partner))), 0.0) * 1e15
        others = sum(farads for pair, farads in capacitors.items()
                     if line in pair and (set(pair) - {line, partner}) & set(LINES)) * 1e15
        to_p, to_n = coupling[line]
        print(f"{line:<6} {line_fF[line]:8.2f}  {paired:12.3f}  {others:11.3f}  {to_p:11.4f}  {to_n:11.4f}"
              f"  {difference[line]:+8.4f}")
    print(f"lo_min_fF = {min(line_fF.values()):.2f}")
    print(f"lo_max_fF = {max(line_fF.values()):.2f}")
    print(f"lo_spread_fF = {max(line_fF.values()) - min(line_fF.values()):.2f}")
    line, value = worst(difference)
    print(f"lo_output_difference_worst_line = {line}")
    print(f"lo_output_difference_worst_fF = {value:+.4f}")

    # selector outputs
    wiring, mutual = output_wiring(capacitors)
    for net, farads in wiring.items():
        print(f"{net}_wiring_fF = {farads:.2f}")
    print(f"sel_mutual_fF = {mutual:.2f}")
    net, value = worst(wiring)
    print(f"sel_wiring_worst_net = {net}")
    print(f"sel_wiring_max_fF = {value:.2f}")

    # tails, from the source strap through the track to the exit at the core's edge
    tail_fF = tail_loads(capacitors)
    print("tail      total fF")
    for tail in TAILS:
        print(f"{tail:<9} {tail_fF[tail]:8.2f}")
    tail, value = worst(tail_fF)
    print(f"tail_worst_net = {tail}")
    print(f"tail_max_fF = {value:.2f}")
    print(f"tail_min_fF = {min(tail_fF.values()):.2f}")

    # split each output by what it couples to
    print("output  vss fF  other output fF  LO lines fF  tails fF  dummy poly fF  vdd fF")
    for net in ("sel_p", "sel_n"):
        parts = defaultdict(float)
        for pair, farads in capacitors.items():
            if net in pair and pair[0] != pair[1]:
                other = pair[1] if pair[0] == net else pair[0]
                parts[group(other)] += farads * 1e15
        print(f"{net:<7} {parts['vss']:6.2f}  {parts['sel'] * 2:15.2f}  {parts['lo']:11.2f}"
              f"  {parts['tail']:8.2f}  {parts['floating']:13.2f}  {parts['vdd']:6.2f}")


if __name__ == "__main__":
    main()
