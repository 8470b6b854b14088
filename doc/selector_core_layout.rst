Selector core layout
====================

The selector core (``circuits/selector_core.spice``: the selector, its dummy array and its load) is drawn by
``layout/selector_core.py`` with klayout.db into ``build/gds/selector_core.gds``. The picture below is made
from that file by ``layout/plot.py``.

.. image:: selector_core_layout.png
   :width: 60%

Floorplan
---------

The 64 differential pairs stand in eight columns of eight. Column k holds every pair on lines lo{k} and
lo{k+8}: both units of selector pair k, both units of pair k + 8 (the ninth pair for k = 0, a balance pair
otherwise) and the four dummies of slots k and k + 8. Each pair is drain, gate, shared source, gate, drain,
with nfet_01v8 W = 4 um and L = 0.15 um a device, dummy poly at both ends and a substrate tap row below it.

From the bottom up, a column holds dummy a of slot k, dummy a of slot k + 8, unit a of pair k, unit a of pair
k + 8, unit b of pair k + 8, unit b of pair k, dummy b of slot k + 8 and dummy b of slot k. The two units of
each pair therefore lie symmetric about the middle of the column, and so do the two dummies of each slot.
Note that the centroid is that of the column, so a gradient across the array is not cancelled between one
pair and the next.

Line lo{k} runs on met3 at the left of column k and lo{k+8} at its right, each between vss shields, and the
two halves of a column are mirror images. Every gate reaches its line through a met2 tap of its own, the left
gate to the left line and the right gate to the right line, all of the same length. A vss piece of met2
under each shared shield stands between the taps of neighbouring columns. Every line therefore has the same
length, the same eight taps and vias, and the same crossings (five sel lines and four vss lines on met4, four
vdd lines on met2 and nine tap rows). The positive and negative line of each pair come from one table,
``PAIR_LINES``, and the drain of the device on the positive line goes to sel_n, as in the netlist.

The four unit rows drive sel_p and sel_n on met4 lines that lie on the row boundaries, in the order sel_p,
sel_n, sel_p, sel_n, sel_p from the bottom up. Each line serves the units on both sides of it. A drain is
strapped on met1 at the end nearest its line, a via stack takes it up to met4 there, and a short met4 jog
joins the line. Under a sel line the substrate tap is cut back to islands under the shields. A vss line on
met4 runs along the middle of each unit row, tied to every shield it crosses, so that no sel_p line faces a
sel_n line directly. A sel_p spine at the left joins the three sel_p lines and a sel_n spine at the right
joins the two sel_n lines. Dummy drains reach vdd through met2 lines across the dummy rows.

The load is four res_high_po (w = 1.41 um, l = 7.48 um) in a row left of the sel_p spine, level with the
unit rows, in the order dummy, p, n, n, p, dummy. The p heads are tied on met2 above the row and climb into
the sel_p spine. The n heads are tied on met1 and reach the upper sel_n line on met3, which passes under the
sel_p spine. The vdd heads and both heads of each dummy resistor sit on a met2 bar to the vdd spine at the
far left.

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
     - top end of each line
   * - sel_p, sel_n
     - met4
     - top of the left (sel_p) and right (sel_n) spine
   * - vdd
     - met2
     - top of the spine at the far left
   * - vss
     - met1
     - left end of the bottom tap row
   * - tail_a0 to tail_b15, tdum_a0 to tdum_b15
     - met1
     - source strap of the pair

Results
-------

Every figure below comes from the layout script at commit 26e8931. The phase_sweep runs simulate the whole
element with the extracted core and the schematic of every other block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Size
     - 60.08 um by 47.20 um, 2,835.8 um² (selector_core.area_um2)
     - ``signoff run signoff/selector_core.toml --only drc,lvs,pex``
   * - DRC
     - no violation in the KLayout deck or in Magic's full rules
     - same
   * - LVS
     - match, 132 devices and 84 ports
     - same
   * - Extracted wiring, whole cell
     - 475.6 fF (selector_core.wiring_fF)
     - same
   * - LO line capacitance
     - 16.45 fF to 16.51 fF, spread 0.06 fF
     - ``make extract``
   * - LO line to its pair line (lo{k} to lo{k+8})
     - 0.91 fF
     - same
   * - LO line to any other LO line
     - 0.08 fF at most
     - same
   * - sel_p wiring, mutual capacitance counted twice
     - 54.0 fF, against a budget of 30 fF (missed)
     - same
   * - sel_n wiring, mutual capacitance counted twice
     - 46.9 fF, against a budget of 30 fF (missed)
     - same
   * - Phase error over 32 codes, tt
     - 0.047 deg (code 18)
     - ``signoff sim signoff/selector_core.toml phase_sweep --corner tt``
   * - Amplitude spread over 32 codes, tt
     - 0.177 dB
     - same
   * - LO disturbance, tt
     - 0.0116 deg (lo6), limit 0.5 deg
     - same
   * - Supply power, tt
     - 20.3 mW
     - same
   * - Least swing at sel_p and at the quad gates, tt
     - 87.5 mV and 194.4 mV
     - same
   * - Phase error, amplitude spread and LO disturbance, ff_hot
     - 0.032 deg, 0.177 dB, 0.0128 deg
     - same, ``--corner ff_hot``
   * - Least swing at sel_p and at the quad gates, ff_hot
     - 88.6 mV and 151.6 mV
     - same

Magic names each load sky130_fd_pr__res_high_po_1p41 with l = 7.48 um, which is the marked body from contact
edge to contact edge, and LVS matches it against the schematic's sky130_fd_pr__res_high_po. LVS drops the two
shorted dummy resistors, which stay in the simulated netlist between vdd and vdd.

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
     - the via2 cut of the lo3 tap of unit b of balance pair 11 is left out
     - LVS (lo3 lacks one gate, which is left on a net of its own)
   * - ``tests/faults/ninth_pair_not_inverted.patch``
     - the ninth pair is wired like pair 0 in the selector netlist and in ``PAIR_LINES``
     - phase_error, while LVS still matches (89.1 deg at tt, codes 15 and 31, in ``signoff sim`` of
       ``phase_sweep`` on a patched copy of commit 5481959)

Open items
----------

- sel_p and sel_n carry 54.0 fF and 46.9 fF against their 30 fF wiring budget (*Design notes*, Selector core
  layout). The conversion gain with this load is 7.17 dB at tt and 3.95 dB at ff_hot (``benches/two_tone.sp``
  on the extracted core, from a configuration that is not committed).
- The tails are labelled on the source straps of their pairs and are not brought to the edge of the cell.
