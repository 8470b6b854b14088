Mixer layout
============

The mixer (``circuits/mixer.spice``: the Gilbert cell with its gain steps, its RF termination and DC block,
its IF load and filter, and its own bias generator) is drawn by ``layout/mixer.py`` with klayout.db into
``build/gds/mixer.gds``. The picture below is made from that file by ``layout/plot.py``.

.. image:: mixer_layout.png
   :width: 60%

Floorplan
---------

The devices stand in rows on the left, and the MIM capacitors other than the LO couplers are stacked on the
right beyond a channel of met3 trunks. The channel carries the bias, supply and IF nets, and rf_in and the
gm gates between the termination, the DC block and the gm row. The RF core (quad_p, quad_n, qg_p, qg_n
and the LO pins) never enters it. Every other source, drain, gate and resistor head reaches its trunk on a
met2 track, and every capacitor plate on a met4 strap, so no two nets cross on one metal.

From the bottom, the rows are:

.. list-table::
   :header-rows: 1

   * - Row
     - Content
   * - termination
     - the three 150 ohm termination legs
   * - gm gate bias
     - xrgate_p and xrgate_n, each straight on a line of its own
   * - gm units, two rows
     - groups 0, 7, 6 and 5, then groups 1 to 4; each group as its p units and its n units side by side
       (fingers in pairs about a shared drain), a switch pair outside each, p and n turning over from one
       group to the next, a dummy at each end of the row; each group's degeneration resistor in a row of
       its own just above, under its units
   * - twins, two rows
     - twin groups 1, 2 and 7 with the sink nfet, then twin groups 3 to 6 with the replica's two units,
       drawn like the gm rows, each with its resistors above
   * - quad gate bias
     - xrqg_p and xrqg_n
   * - switching quad and LO couplers
     - xclo_p, then eight single-finger diffusions of 12 um in the order q1 q3 q4 q2 q2 q4 q3 q1 (the right
       half mirrored), then xclo_n
   * - pfets, in one nwell tied to vdd
     - the two bleed pfets in two rows of 32 fingers of 15 um, their drains alternating p and n and the second
       row turned over, then the reference diode xpbias with its copies xrf_source and xlo_source and the
       small pfets, then the decoder's 24 pfets, each row between well tap strips
   * - bias switches and decoder
     - xon_n, xrf_off, xlo_multiplier and xlo_off, then the decoder's 24 nfets
   * - multiplier resistors
     - xlo_feed and the divider xlo_top and xlo_bottom
   * - IF loads
     - the two 750 ohm loads

A switch pair is one diffusion: the quad-side switch between the quad column and the group's drain, then
two sink-side fingers about a sink column, so the sink-side switch is twice as wide. Group 0's pair repeats
the pattern mirrored. The switches hang from the top of their row, so that every drain and quad strap starts
at one height. In the gm and twin rows the gate tracks run gm or bias gates first, then vss, then the
thermometer lines, and the drain tracks run the group drains first, then the sink, vdd and vb_rf, quad_p, a
free height, quad_n and last the degeneration nodes, whose met3 spines rise straight to their resistors.

The capacitors on the right are, from the bottom, the gate ground xcground, the DC block xcblock, the sink's
two decaps xsink_decap1 and xsink_decap2, the two bias decaps and the three IF filter capacitors. The
termination and the DC block sit at the bottom beside the gm rows, and the rf_in trunk runs only between them,
far below the LO couplers and the IF. The pfets and their bias line mix_ref lie above the quad, away from the
RF input.

Each capacitor's bottom plate (met3) has a tab of via3 below its capm. Its top plate is contacted by a
met4 cross (one finger for 12 um to 16 um capacitors, two for the 32 um ones, joined by a bar across the
middle) with via3 under it, instead of a met4 plate over the whole capm. Magic counts met4 over the bottom
plate as wiring at about 0.09 fF/um², which put 23 fF on each LO coupler and 89 fF on the DC block. The
DC block and the LO couplers have their top plates on the gates (gate_p, qg_p and qg_n), so that the
bottom plate's own capacitance loads the driven side.

Wiring of the RF core
---------------------

quad_p and quad_n run on two met3 spines, 5.7 um apart, that rise from the lowest gm row through the twin rows
and the quad row to the two bleed rows. The sink runs on a spine of its own at the right edge of the devices,
down to its decap. In each of these rows a met2 track no longer than the row joins the net's drains or sources
to its spine, and the quad_p and quad_n tracks are one free track apart. The gm and bleed drains are contacted
over their top 0.8 um only. li1 and met1 along the whole finger coupled them to the sources and gates beside
them. The uncontacted diffusion is in series with a current-source output and costs no gain. By estimate
(about 120 ohm/sq, 75 uA a gm drain column) it drops about 40 mV on average at the gm drains, against about
0.25 V of saturation margin. The extraction holds no resistance, so no simulated figure includes that drop.

The LO couplers stand on either side of the quad row, 1.2 um of met3 spacing from the quad-gate spines
(capm.2b in the KLayout deck, capm.11 in Magic). Each quad gate's spine takes its gate track, its bias
resistor's head and a short met4 strap to its coupler's top plate. The quad's tap strip drops on met1
below the right coupler before its track leaves for the channel, and the quad's IF tracks pass above that
coupler, so neither runs under an LO plate.

Long resistors are drawn as straight pieces in series: xlo_top in two and xlo_bottom in three. LVS adds
their lengths, and the extracted netlist keeps each piece with its own contact heads. Each res_high_po body
is drawn at the schematic's length, and Magic names the pieces by their standard width
(sky130_fd_pr__res_high_po_0p35 and _5p73).

Ports
-----

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd, vss, rf_in, if_p, if_n, mix_ref, mix_off, gain2, gain1, gain0
     - met3
     - middle of the net's trunk
   * - lo_p, lo_n
     - met4
     - bottom-plate tab of the LO coupling capacitor

qg_p and qg_n are labelled on their spines as well, so that a testbench can probe the quad gates of the
extracted mixer as ``xmix.qg_p``.

Results
-------

The figures below come from ``signoff sim signoff/mixer.toml`` of ``mixer_two_tone`` on the extraction of
commit e7fe7b3 and of ``mixer_gain_steps`` on that of commit c2e79c8, one corner at a time, and from
``signoff run signoff/mixer.toml --only drc,lvs`` and ``signoff extract signoff/mixer.toml mixer`` at
commit c2e79c8. ``mixer_two_tone`` feeds the mixer alone with 156 uA into mix_ref, mix_off low, the gain
pins low (state 0), two tones of -30 dBm available at 2.45 GHz and 2.46 GHz from 50 ohm, 0.3 pF on each IF
pin, and an ideal 2.4 GHz LO behind 530 ohm a side, 395 mV differential at the pins. The two commits differ
only in the sink's decap (4 pF and 8 pF), and the sink carries no RF in state 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 127.90 um by 279.37 um, 35,731 um² (mixer.area_um2)
   * - DRC
     - no violation in the KLayout deck or in Magic's full rules
   * - LVS
     - match
   * - IIP3, least of the four corners
     - -0.07 dBm at ss_cold (0.81 dBm at tt, 0.82 dBm at ss_hot, 1.56 dBm at ff_hot)
   * - Conversion gain, state 0
     - 6.88 dB at ss_cold, 5.20 dB at tt, 4.55 dB at ss_hot, 3.35 dB at ff_hot
   * - Gain steps
     - gain error at most 0.16 dB (ff_hot); IF phase change at state 7 0.56 deg (ff_hot) to 1.19 deg
       (ss_hot, over its 1 deg row)
   * - Unsettled windows
     - 0 at every corner in ``mixer_two_tone``

The wiring is every extracted capacitor on the net (``total`` of ``layout/capacitance.py``).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - quad_p, quad_n
     - 92.2 fF, 90.5 fF
   * - qg_p, qg_n
     - 13.1 fF, 13.1 fF
   * - lo_p, lo_n
     - 13.3 fF, 13.8 fF
   * - gate_p
     - 66.3 fF
   * - sink
     - 183.1 fF, beside the 8 pF of its decap

Using it
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - draws ``build/gds/mixer.gds`` (and the selector core) with ``$PYTHON_EXE``
   * - ``signoff extract signoff/mixer.toml mixer``
     - runs the LVS match and writes ``build/extracted/mixer.spice`` in a few seconds
   * - ``$PYTHON_EXE layout/plot.py mixer``
     - writes ``doc/mixer_layout.png``
   * - ``signoff run signoff/mixer.toml``
     - DRC, LVS, extraction, the IIP3 row and the project's rows on the extracted mixer, and the planted
       faults

Run ``signoff extract`` after every change to the layout script.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Fails
   * - ``tests/faults/bleed_whole_current.patch``
     - the bleed pfets sized for the gm stage's whole current (1200 um a side, five bleed rows), in the
       netlist and in ``BLEED_ROWS`` alike
     - mixer_gain (entry ``bleed_whole_current_gain``); its entry against iip3 is open, see
       ``signoff/pending``
   * - ``tests/faults/gm_groups_exchanged.patch``
     - the thermometer lines of gm groups 1 (6 units) and 7 (2 units) exchanged, in the netlist and in
       ``GM_LINES`` alike
     - gain_step_error, while LVS still matches

Open items
----------

- quad_p and quad_n carry about 92 fF and 91 fF of wiring, against 54 fF and 56 fF before the gain steps,
  because their spines now run past two rows of gm units and two rows of twins, each with its own quad
  tracks. The switches' channels and junctions come on top (see *Design notes*, Gain steps).
- The channel carries rf_in, gate_p and gate_n between the termination, the DC block and the gm rows,
  beside the bias, supply, IF and thermometer nets.
- The gm and bleed drains are contacted over their top 0.8 um, and the extraction holds no resistance, so
  no simulated figure includes the drop across the uncontacted diffusion.
