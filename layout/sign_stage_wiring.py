# Extracted wiring of the sign stage

import os
import subprocess
import sys
from collections import defaultdict

from capacitance import output_wiring, read_capacitors, total

CONFIG = os.path.join("signoff", "sign_stage.toml")
NETLIST = os.path.join("build", "extracted", "sign_stage.spice")
PAIRS = (("lo_p", "lo_n"), ("sgn_a", "sgn_b"))
LO_BUDGET_FF = 20.0
KNOWN = ("vdd", "vss", "sel_p", "sel_n", "sgn_a", "sgn_b", "lo_p", "lo_n")


def pair_wiring(capacitors, first, second):
    """Capacitance of two nets in fF, their mutual capacitance counted twice, as for sel_p and sel_n."""
    mutual = capacitors.get(tuple(sorted((first, second))), 0.0)
    wiring = {net: (total(capacitors, net) + mutual) * 1e15 for net in (first, second)}
    empty = [net for net, farads in wiring.items() if farads <= 0]
    if empty:
        raise SystemExit(f"no capacitance on {', '.join(empty)}")
    return wiring, mutual * 1e15


def parts(capacitors, net):
    """Capacitance of one net in fF, split by the net on the other side."""
    split = defaultdict(float)
    for pair, farads in capacitors.items():
        if net in pair and pair[0] != pair[1]:
            other = pair[1] if pair[0] == net else pair[0]
            split[other if other in KNOWN else "floating"] += farads * 1e15
    return split


def main():
    # extract first unless told to read the last netlist
    if "--no-extract" not in sys.argv:
        print(f"extracting sign_stage with {CONFIG}")
        subprocess.run(["signoff", "extract", CONFIG, "sign_stage"], check=True)
    capacitors = read_capacitors(NETLIST)
    print(f"sign stage wiring from {NETLIST}, mutual capacitance of each pair counted twice")

    # sum each pair
    figures = {}
    sel, sel_mutual = output_wiring(capacitors)
    figures.update(sel)
    mutuals = {"sel": sel_mutual}
    for first, second in PAIRS:
        wiring, mutual = pair_wiring(capacitors, first, second)
        figures.update(wiring)
        mutuals[first.split("_")[0]] = mutual
    for net, farads in figures.items():
        print(f"{net}_wiring_fF = {farads:.2f}")
    for name, farads in mutuals.items():
        print(f"{name}_mutual_fF = {farads:.2f}")
    print(f"lo_difference_fF = {figures['lo_p'] - figures['lo_n']:.2f}")

    # split each net by what it couples to
    header = "".join(f"{name:>9}" for name in KNOWN + ("floating",))
    print(f"net    {header}   (fF)")
    for net in KNOWN[2:]:
        split = parts(capacitors, net)
        print(f"{net:<7}" + "".join(f"{split[name]:9.2f}" if name != net else f"{'':>9}"
                                    for name in KNOWN + ("floating",)))

    # hold the lo wiring to its budget
    over = [net for net in ("lo_p", "lo_n") if figures[net] > LO_BUDGET_FF]
    if over:
        raise SystemExit(f"{' and '.join(over)} over the {LO_BUDGET_FF:g} fF wiring budget")
    print(f"lo_p and lo_n within {LO_BUDGET_FF:g} fF")


if __name__ == "__main__":
    main()
