Sign stage layout
=================

The sign stage (``circuits/sign_stage.spice``) is drawn by ``layout/sign_stage.py`` with klayout.db into
``build/gds/sign_stage.gds``. It holds the straight pair (xa_p, xa_n), which runs with sign low, the crossed
pair (xb_p, xb_n), which runs with sign high, and the two 530 ohm loads. The picture below is made from that
file by ``layout/plot.py``.

.. image:: sign_stage_layout.png
   :width: 60%

Floorplan
---------

The four devices (nfet_01v8, W = 24 um in four 6 um fingers, L = 0.15 um) share one diffusion of 16 fingers
with dummy poly at both ends. Each finger lies between two diffusion strips, and the strips run sgn_a, lo_n,
sgn_b, lo_p, sgn_a, lo_p, sgn_b, lo_n from the left end to the middle strip (sgn_a) and the same in reverse
from there to the right end. The fingers therefore read, from the left::

   a_p b_n b_p a_n a_n b_p b_n a_p | a_p b_n b_p a_n a_n b_p b_n a_p

Every device has its four fingers placed symmetrically about the middle of the row, so a linear gradient
moves each of the four devices alike and leaves the straight and crossed pairs matched. The script takes the
device of each finger from the nets of the strips on either side, using the same gate, source and drain
table as the netlist (``DEVICES``), and stops if a device does not get four fingers about the middle.

The sel_p gates are contacted above the diffusion and the sel_n gates below it. A met2 bar joins the gate
contacts of each side and runs out to the left edge, where a via stack takes it up to a short met4 stub, the
port. The two stubs are 6.59 um apart, against 6.4 um between the selector core's sel_p and sel_n lines.

Every strip is strapped on li1 and met1 and has one via to a met2 bar across the row. The lo_p bar lies
1.925 um above the middle of the row and the lo_n bar 1.925 um below it, so the two bars mirror each other
and each runs straight into the head of its own load. The sgn_a and sgn_b bars run 2.6 um above and below
the middle, between each lo bar and the sel bar beyond it, and leave to the left like the inputs.

The loads are res_high_po of w = 2.85 um and l = 3.4 um lying along x to the right of the row, stacked dummy,
lo_p, lo_n, dummy from the top. Their left heads sit on a met1 vdd bar, and the dummies are shorted by met1
along their outer edges. The lo bars pass over the vdd bar and the load bodies and drop onto the right heads,
where lo_p and lo_n leave towards the mixer. A substrate tap strip lies above and below the row, and a met1
bar joins both to vss, which is the cell's one substrate net.

Ports
-----

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - sel_p, sel_n
     - met4
     - stubs at the left edge, sel_p above sel_n
   * - sgn_a, sgn_b
     - met2
     - left ends of the sgn bars
   * - lo_p, lo_n
     - met2
     - right heads of the loads
   * - vdd
     - met1
     - bar along the left heads of the loads
   * - vss
     - met1
     - left end of the lower tap strip

Results
-------

The layout script is that of commit defad88.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Size
     - 20.76 um by 15.60 um, 323.9 um² (sign_stage.area_um2)
     - ``signoff run signoff/sign_stage.toml`` at commit b39ad2b
   * - DRC
     - no violation in the KLayout deck or in Magic's full rules
     - same
   * - LVS
     - match, 6 devices and 8 ports
     - same
   * - Extracted wiring, whole cell
     - 40.1 fF (sign_stage.wiring_fF)
     - same
   * - lo_p wiring, mutual capacitance counted twice
     - 12.64 fF, against a budget of 20 fF
     - ``make extract`` at commit defad88
   * - lo_n wiring, mutual capacitance counted twice
     - 12.65 fF, against a budget of 20 fF
     - same
   * - lo_p to lo_n
     - 0.82 fF
     - same
   * - sel_p and sel_n wiring, mutual counted twice
     - 4.44 fF and 4.31 fF
     - same
   * - sel_p to lo_p and to lo_n (sel_n alike)
     - 0.37 fF and 0.37 fF
     - same
   * - sgn_a and sgn_b wiring, mutual counted twice
     - 11.76 fF and 10.63 fF
     - same

Most of the lo wiring (8.2 fF a side) couples to sgn_a and sgn_b inside the diffusion, beside the drain
contacts. sgn_a carries more than sgn_b because it holds both end strips of the row.

In the same sign-off run, ``sign_sweep`` gave these figures on the extracted sign stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase error (deg)
     - Amplitude spread (dB)
     - Output, differential (mV)
     - Gain
     - Unsettled windows
   * - tt
     - 0.0063
     - 0.0039
     - 543
     - 2.39
     - 0
   * - ss_cold
     - 0.0064
     - 0.0048
     - 595
     - 2.75
     - 0
   * - ss_hot
     - 0.0081
     - 0.0043
     - 494
     - 2.30
     - 0
   * - ff_hot
     - 0.0067
     - 0.0030
     - 466
     - 1.94
     - 0

With the sign stage extracted in the element (``signoff sim signoff/tandem_vane.toml phase_sweep --corner
tt``, selector core and sign stage extracted, commit b39ad2b), the phase error reads 0.134 deg, the amplitude
spread 0.233 dB, the LO disturbance 0.026 deg and the supply power 20.3 mW, with no unsettled window. The
element still holds its 20 fF estimate for the route from each sign-stage output to the mixer, beside the
12.6 fF inside the drawn cell. At commit 603c319, ``two_tone`` at ff_hot gives a conversion gain of 4.83 dB
(5.04 dB in the CI run of commit 308174a, with the schematic sign stage) and an IIP3 of 2.10 dBm, and the
``model`` bench at tt gives an agreement of 0.183 deg and a model amplitude spread of 0.302 dB, each with no
unsettled window (``signoff sim signoff/tandem_vane.toml BENCH --corner CORNER``).

Magic names each load sky130_fd_pr__res_high_po_2p85 with l = 3.4 um, and LVS matches it against the
schematic's sky130_fd_pr__res_high_po. LVS merges the four fingers of each device into one of W = 24 um and
drops the two shorted dummy resistors, which stay in the simulated netlist between vdd and vdd. The
extracted drain area of each finger is 1.08 um², less than the schematic's ad, because neighbouring fingers
share their strips.

The sign_sweep bench
--------------------

``benches/sign_sweep.sp`` drives the extracted sign stage alone over the 32 codes in the slots of
``phase_sweep`` (4 ns a code, the last five LO periods measured in two halves). Code c puts the ideal
selector phase, (c mod 16) × 11.25 deg, on both inputs from ideal sources, each behind the core's load (two
res_high_po of w = 1.41 um and l = 7.48 um, 1 kohm) at a common mode of 1.6 V. The drive is set so that
the gates swing 114 mV a side at tt, as the element's ``phase_sweep`` at tt puts 111 mV to 115 mV on them.
Ideal sinks take 2.0 mA from sgn_a for codes 0 to 15 and from sgn_b for codes 16 to 31, with 100 ps edges,
and 20 uA from each of them throughout, as the bias bank's bleeds do. Each output carries the mixer's LO
port: a 0.5 pF MIM to 60 fF of quad gate, biased through 21 kohm.

The bench prints ``phase_error_max_deg`` (over the 32 codes, common offset removed), ``amplitude_spread_db``,
``gain_min``, ``sel_swing_min_mv``, each code's error (``error_c00_deg`` to ``error_c31_deg``) and
``unsettled_windows``.

Using it
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - draws ``build/gds/sign_stage.gds`` with ``$PYTHON_EXE``, after the selector core
   * - ``make extract``
     - after the core's report, runs ``signoff extract signoff/sign_stage.toml sign_stage`` and prints the
       wiring of lo_p, lo_n, sel_p, sel_n, sgn_a and sgn_b, and what each couples to
   * - ``$PYTHON_EXE layout/plot.py sign_stage``
     - writes ``doc/sign_stage_layout.png``
   * - ``signoff run signoff/sign_stage.toml``
     - DRC, LVS, extraction, ``sign_sweep`` at the four corners and the planted fault, in about 25 s

Run ``make extract`` after every change to the layout script. It stops with an error if lo_p or lo_n passes
20 fF.

Planted fault
-------------

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Fails
   * - ``tests/faults/crossed_pair_straight.patch``
     - the crossed pair is wired straight (xb_p on lo_n, xb_n on lo_p) in the netlist and in ``DEVICES``
     - phase_error, while LVS still matches (90.0 deg at every corner in the sign-off run above)

Its copy must rebuild the layout with ``make layout`` before it is checked.
