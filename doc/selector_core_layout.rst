Selector core layout
====================

The selector core (``circuits/selector_core.spice``: the selector, its dummy array and its load) is drawn by
``layout/selector_core.py`` with klayout.db into ``build/gds/selector_core.gds``. The picture below is made
from that file by ``layout/plot.py``. The LO pins are on the right edge, the 64 tail exits on the left edge,
and the load sits at the top.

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
drain. The five unit drains alternate between the outputs, sel_n, sel_p, sel_n, sel_p, sel_n in even rows and
sel_p, sel_n, sel_p, sel_n, sel_p in odd rows, so each output collects 20 unit drains. Every dummy drain is on
vdd. Note that the centroid is that of the row, so a gradient across the array is not cancelled between one
pair and the next.

Line lo{k} runs on met3 along the bottom of row k and lo{k+8} along its top, each straight over the gate
contacts of its side, which reach it through a via and a via2 and need no tap. A vss shield on met3 lies
between the rows and below and above the array, over a substrate tap strip tied up to it, and a met3 bar at
the left joins the shields. Every line therefore has the same length, the same eight gate vias and the same
crossings (the sel_n, sel_p and two vdd lines on met4, which all start below the bottom shield). The positive
and negative line of each pair come from one table, ``PAIR_LINES``, and the drain of the device on the
positive line goes to sel_n, as in the netlist.

In each row the sel_n drains are strapped on met1 at 1.45 um up the diffusion and the sel_p drains at
2.55 um, and a met2 bar joins each group. The unit drain contacts cover only 0.74 um to 3.26 um of the 4 um
diffusion, which takes about 3 fF off each output. The sel_n bar runs out left and the sel_p bar out right, to
a met4 line of each output that climbs the gap between the unit and dummy diffusions, 6.4 um from the other.
The dummy drains reach vdd through met2 bars at mid height and met4 lines at both outer edges.

The load is four res_high_po (w = 1.41 um, l = 7.48 um) in a row above the array, in the order dummy, p,
n, n, p, dummy. The n heads at the bottom are tied on met1 and reached from the sel_n line by a met4 jog below
the resistors. The p heads are taken down to a met2 bar that meets the top of the sel_p line. The vdd heads
and both heads of each dummy resistor sit on a met2 bar between the two vdd lines.

Tail exits
----------

Each tail leaves the core through its left edge at the height of its own row, so that the bias bank can
stand beside that edge with 64 short straight routes. A source is strapped only where its tail track passes.
The eight tracks of a row run on met2 across the diffusions, four between the lower gate contacts and the
sel_n bar (0.17 um to 0.89 um up the row, and 1.25 um over the left dummy diffusion only) and four between the
sel_p bar and the upper gate contacts. A source further right takes a track nearer the gate contacts, so no
source strap crosses a track. Left of the LO lines' ends, a met1 jog in one of three columns takes each
track to its exit, and a met1 stub runs on to the edge at x = -3.8 um, where the tail is labelled.

The exits of row k stand at 6.2 k um plus the offsets below, measured from the bottom of the row's diffusion
(lo{k} is at -0.295 um and lo{k+8} at 4.295 um on the same scale). They are 0.775 um apart, with 0.78 um at the middle of a
row and 0.77 um across a row boundary.

.. list-table::
   :header-rows: 1

   * - Offset (um)
     - Tail
   * - -0.715
     - tdum_b{k}
   * - 0.06
     - tail_b{k}
   * - 0.835
     - tail_a{k+8}
   * - 1.61
     - tdum_a{k+8}
   * - 2.39
     - tdum_a{k}
   * - 3.165
     - tail_a{k}
   * - 3.94
     - tail_b{k+8}
   * - 4.715
     - tdum_b{k+8}

Each exit stub adds 0.12 fF/um, so the element netlist carries 0.6 fF on each tail for a route of up to 5 um
to the bias bank.

Output balance
--------------

With every tail off, any difference between an LO line's coupling to sel_p and to sel_n reaches the IF as a
leak, so each line is balanced to 0.01 fF or better. The met2 tail tracks lie between the output bars and
the gate contacts and take about half of the difference away. What remains comes from the odd drain count of a row
(three drains on one output, two on the other) and from the bars, each of which lies nearer one line. It is
made up by widening an output's met4 line where it crosses that LO line, at about 0.04 fF for each um of
extra width. The widths are in ``BALANCE`` in the layout script and were set with ``make extract``.

.. list-table::
   :header-rows: 1

   * - Lines
     - Output widened
     - Extra width (um)
   * - lo0
     - sel_p
     - 0.68
   * - lo2, lo4, lo6
     - sel_p
     - 0.79
   * - lo1, lo3, lo5
     - sel_n
     - 0.10
   * - lo9, lo11, lo13
     - sel_n
     - 0.95
   * - lo15
     - sel_n
     - 1.18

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
     - right end of each line, lo{k} 0.295 um below row k and lo{k+8} 0.295 um above it, 6.2 um apart in
       each set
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
     - left edge, at the offsets of *Tail exits*

Results
-------

The capacitances below come from ``make extract`` on the layout script of commit 08eae8e (the layout is that
of commit 89395e3).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 19.24 um by 64.06 um, 1,232.5 um² (selector_core.area_um2)
   * - LO line capacitance
     - 5.70 fF to 5.81 fF, spread 0.11 fF
   * - LO line to its pair line (lo{k} to lo{k+8})
     - 0.49 fF
   * - LO line coupling to sel_p and to sel_n
     - 0.203 fF to 0.252 fF, difference 0.0017 fF at most (lo8)
   * - sel_p wiring, mutual capacitance counted twice
     - 27.30 fF, against a budget of 30 fF
   * - sel_n wiring, mutual capacitance counted twice
     - 27.71 fF, against a budget of 30 fF
   * - Tail capacitance in the core, source to exit
     - 1.55 fF to 1.74 fF (tdum_a), 2.33 fF to 2.68 fF (tail_a), 3.01 fF to 3.23 fF (tail_b), 3.36 fF to
       3.55 fF (tdum_b)

``signoff run signoff/selector_core.toml`` on commit 63147af ended ``SIGNOFF PASS``: no violation in the
KLayout deck or in Magic's full rules, LVS matched, 263.8 fF of extracted wiring in the whole cell
(selector_core.wiring_fF), lo_disturbance 0.013 deg at worst (ff_hot), and the ``lo_via_missing`` fault
caught by LVS.

``signoff sim`` of ``signoff/tandem_vane.toml`` on commit 89395e3, which simulates this layout's extraction
with the other blocks on their schematics, gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - IF leakage, tails off (dB)
     - Phase error (deg)
     - Amplitude spread (dB)
     - LO disturbance (deg)
   * - tt
     - 65.6
     - 0.028
     - 0.171
     - 0.011
   * - ss_cold
     - 62.5
     - 0.040
     - 0.166
     - 0.012
   * - ss_hot
     - 67.9
     - 0.040
     - 0.161
     - 0.008
   * - ff_hot
     - 67.9
     - 0.023
     - 0.177
     - 0.013

The same layout and netlists give the ``two_tone`` figures below (``signoff sim`` at commits 08eae8e, 63147af
and 4eb8da4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Conversion gain (dB)
     - IIP3 (dBm)
   * - tt
     - 7.65
     - 0.66
   * - ss_cold
     - 9.13
     - -0.94
   * - ss_hot
     - 7.61
     - 0.25
   * - ff_hot
     - 5.02
     - 2.13

Magic names each load sky130_fd_pr__res_high_po_1p41 with l = 7.48 um, which is the marked body from contact
edge to contact edge, and LVS matches it against the schematic's sky130_fd_pr__res_high_po. LVS drops the two
shorted dummy resistors, which stay in the simulated netlist between vdd and vdd. Because neighbouring pairs
share a drain, the extracted drain area of a unit is smaller than the ad of the schematic.

Using it
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - draws ``build/gds/selector_core.gds`` with ``$PYTHON_EXE``
   * - ``make extract``
     - draws the layout, runs ``signoff extract`` and prints each LO line's capacitance and its coupling to
       sel_p and sel_n, the wiring of sel_p and sel_n, and each tail's capacitance, with the worst of each
   * - ``make layout-image``
     - draws the layout and writes ``doc/selector_core_layout.png``
   * - ``signoff run signoff/selector_core.toml``
     - DRC, LVS, extraction and the lo_disturbance row on the extracted core

Run ``make extract`` after every change to the layout script, and check the output differences there. It
takes a few seconds. Any change near the unit diffusions or the output lines moves the balance, and the
widths in ``BALANCE`` must then be set again.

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
     - LVS (lo3 lacks one gate, which is left on a net of its own), in ``signoff extract`` on a patched copy
       of commit 89395e3
   * - ``tests/faults/ninth_pair_not_inverted.patch``
     - the ninth pair is wired like pair 0 in the selector netlist and in ``PAIR_LINES``
     - phase_error, while LVS still matches (89.4 deg at tt, code 15, in ``signoff sim`` of ``phase_sweep``
       on a patched copy of commit 89395e3)
