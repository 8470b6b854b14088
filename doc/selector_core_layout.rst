Selector core layout
====================

The selector core (``circuits/selector_core.spice``: the selector, its dummy array and its load) is drawn by
``layout/selector_core.py`` with klayout.db into ``build/gds/selector_core.gds``. The picture below is made
from that file by ``layout/plot.py``.

.. image:: selector_core_layout.png
   :width: 60%

Floorplan
---------

The 64 differential pairs stand in eight rows of eight. Row k holds every pair on lines lo{k} and lo{k+8}:
both units of selector pair k, both units of pair k + 8 (the ninth pair for k = 0, a balance pair otherwise)
and the four dummies of slots k and k + 8. Each device is nfet_01v8 W = 4 um and L = 0.15 um, with its gate
running up the diffusion.

A row holds three diffusions, each with dummy poly at both ends. From the left they are dummy a of slot k and
dummy a of slot k + 8, then unit a of pair k, unit a of pair k + 8, unit b of pair k + 8 and unit b of pair
k, then dummy b of slot k + 8 and dummy b of slot k. The two units of each pair therefore lie symmetric about
the middle of the row, and so do the two dummies of each slot. Neighbouring pairs in a diffusion share a
drain. The units are turned so that their five drains alternate sel_n, sel_p, sel_n, sel_p, sel_n, and
every dummy drain is on vdd. Note that the centroid is that of the row, so a gradient across the array is not
cancelled between one pair and the next.

Line lo{k} runs on met3 along the bottom of row k and lo{k+8} along its top, each straight over the gate
contacts of its side, which reach it through a via and a via2 and need no tap. A vss shield on met3 lies
between the rows and below and above the array, over a substrate tap strip tied up to it, and a met3 bar at
the left joins the shields. Every line therefore has the same length, the same eight gate vias and the same
crossings (the sel_n, sel_p and two vdd lines on met4). The positive and negative line of each pair come from
one table, ``PAIR_LINES``, and the drain of the device on the positive line goes to sel_n, as in the netlist.

In each row the sel_n drains are strapped on met1 low in the diffusion and the sel_p drains high, and a met2
bar joins each group. The sel_n bar runs out left and the sel_p bar out right, to a met4 line of each output
that climbs the gap between the unit and dummy diffusions, 6.4 um from the other. The dummy drains reach vdd
through met2 bars at mid height and met4 lines at both outer edges.

The load is four res_high_po (w = 1.41 um, l = 7.48 um) in a row above the array, in the order dummy, p,
n, n, p, dummy. The n heads at the bottom are tied on met1 and reached from the sel_n line by a met4 jog below
the resistors. The p heads are taken down to a met2 bar that meets the top of the sel_p line. The vdd heads
and both heads of each dummy resistor sit on a met2 bar between the two vdd lines.

Ports
-----

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - lo0 to lo15
     - met3
     - right end of each line
   * - sel_p, sel_n
     - met4
     - top of the sel_p line and the sel_n jog below the resistors
   * - vdd
     - met4
     - top of the left vdd line
   * - vss
     - met1
     - left end of the bottom tap strip
   * - tail_a0 to tail_b15, tdum_a0 to tdum_b15
     - met1
     - source strap of the pair

Results
-------

Every figure below comes from the layout script at commit a2385e0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Size
     - 18.44 um by 63.89 um, 1,178.1 um² (selector_core.area_um2)
     - ``signoff run signoff/selector_core.toml --only drc,lvs,pex``
   * - DRC
     - no violation in the KLayout deck or in Magic's full rules
     - same
   * - LVS
     - match, 132 devices and 84 ports
     - same
   * - Extracted wiring, whole cell
     - 191.9 fF (selector_core.wiring_fF)
     - same
   * - LO line capacitance
     - 5.04 fF to 5.33 fF, spread 0.29 fF
     - ``make extract``
   * - LO line to its pair line (lo{k} to lo{k+8})
     - 0.50 fF
     - same
   * - LO line to any other LO line
     - 0.063 fF at most
     - same
   * - sel_p wiring, mutual capacitance counted twice
     - 26.4 fF, against a budget of 30 fF
     - same
   * - sel_n wiring, mutual capacitance counted twice
     - 29.7 fF, against a budget of 30 fF
     - same

In the whole CI run of commit 13f65ed, which simulates this layout's extraction in every element bench, the
phase error over 32 codes reads 0.132 deg to 0.142 deg over the four corners, the amplitude spread 0.221 dB to
0.240 dB and the LO disturbance 0.023 deg to 0.028 deg. The README gives every row of that run. Magic names each load sky130_fd_pr__res_high_po_1p41
with l = 7.48 um, which is the marked body from contact edge to contact edge, and LVS matches it against the
schematic's sky130_fd_pr__res_high_po. LVS drops the two shorted dummy resistors, which stay in the simulated
netlist between vdd and vdd. Because neighbouring pairs share a drain, the extracted drain area of a unit is
smaller than the ad of the schematic.

Using it
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - draws ``build/gds/selector_core.gds`` with ``$PYTHON_EXE``
   * - ``make extract``
     - draws the layout, runs ``signoff extract`` and prints the capacitance of each LO line and of sel_p and sel_n
   * - ``make layout-image``
     - draws the layout and writes ``doc/selector_core_layout.png``
   * - ``signoff run signoff/selector_core.toml``
     - DRC, LVS, extraction and the lo_disturbance row on the extracted core

Run ``make extract`` after every change to the layout script. It takes a few seconds.

Planted faults
--------------

Each fault is a patch for ``patch -p1``, and its copy must rebuild the layout with ``make layout`` before it
is checked.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Fails
   * - ``tests/faults/lo_via_missing.patch``
     - the via2 cut of the lo3 gate of unit b of balance pair 11 is left out
     - LVS (lo3 lacks one gate, which is left on a net of its own)
   * - ``tests/faults/ninth_pair_not_inverted.patch``
     - the ninth pair is wired like pair 0 in the selector netlist and in ``PAIR_LINES``
     - phase_error, while LVS still matches (89.1 deg at tt, codes 15 and 31, in ``signoff sim`` of
       ``phase_sweep`` on a patched copy of commit 5481959)

Open items
----------

- sel_n carries 29.7 fF against its 30 fF budget, so any change near the unit diffusions must be measured
  with ``make extract``.
- The wiring does not keep the balance of the unit Cgd exactly. Lines lo0 to lo7 couple 0.088 fF more to sel_n
  than to sel_p, and lines lo8 to lo15 0.020 fF more to sel_p (the extraction of commit a2385e0). Each row's sel_n
  straps lie near its lower line and its sel_p straps near its upper line. With every tail off the IF
  leakage reads 42.6 dB below the on level at ss_cold, against 65.7 dB with the column layout (the CI runs of
  commits 13f65ed and 289b42d). That still meets the specification's 30 dB.
- The tails are labelled on the source straps of their pairs and are not brought to the edge of the cell.
