Design notes
============

Each entry is a design failure met while building the element, with its cause and its fix. Figures name the
run that made them.

Mixer
-----

Figures in this section come from the mixer's block testbench, which drives the LO from an ideal source
through 430 ohm a side.

Conversion gain short with the budgeted degeneration
   The first cut followed the architecture's budget (80 ohm a side, 0.1 V across it, gm*R near 0.95) and gave 1.8 dB of
   conversion gain at tt and 0.3 dB at ff_hot in the mixer's block testbench. The quad switches softly with
   about 0.26 V a side at its gates, which costs about 1.5 dB, and Gm at 2.45 GHz is 10 % under its DC
   value. The degeneration was halved to about 40 ohm (four 160 ohm legs a side). IIP3 still reads +2.8 dBm
   or better at every corner in the same testbench.

IF common mode at ss_hot with the budgeted 2.5 mA
   With the vb_rf replica set for 2.5 mA at tt (83.4 uA into the replica), ss_hot drew 2.69 mA and the IF
   common mode fell to 1.057 V, because the replica sits at a higher drain voltage than the gm devices and
   its ratio drifts over the corners. The replica current was set to 80 uA, which gives 2.37 mA at tt and
   1.073 V of IF common mode at ss_hot.

The bleed fault no longer caught by IIP3 (open)
   ``bleed_whole_current`` sizes the bleed pfets for the gm device's whole 1.2 mA (1200 um a side), which
   leaves the quad only tens of uA. In the CI run of 25f3121 it took the mixer's IIP3 to -8.98 dBm at
   ss_cold, 0.98 dB past the -8 dBm limit and at that corner alone. With the reference at 156 uA into a
   diode four times as wide (*Design notes*, Standby, Mixer slow to wake) the same slip reads -4.88 dBm at
   ss_cold, -2.17 dBm at tt, -1.78 dBm at ss_hot and 0.57 dBm at ff_hot (CI run of commit 024939c), so the
   IIP3 row no longer catches it. A residual quad current of tens of uA hangs on the bleed's ratio to within
   a few percent, so the slip's IIP3 was never a firm figure. The design is not changed back to catch it. The
   entry stays and is listed as open, and a second entry plants the same slip against a row of the project's
   own, the mixer's conversion gain at the least LO of the sign stage at 3 dB or more (the fast-corner gain
   of the design review's R19). The slip takes that gain to 0.32 dB, 0.72 dB, -0.21 dB and 1.04 dB at
   ss_cold, tt, ss_hot and ff_hot, against 7.84 dB, 6.08 dB, 5.90 dB and 3.83 dB without it.

Bias bank
---------

Figures in this section come from the bias bank's block testbench, with the tail nets held by ideal sources.

Tail ratio 2.7 % low
   The reference diode runs at a Vds of 0.78 V against 0.37 V on the tails, and DIBL skews the ratio. The
   diode was made 9.75 um wide instead of 10 um.

vb_rf replica short of current
   The first replica source ran its pfets at Vsg 1.17 V to 1.37 V against 0.83 V on the source, and the
   replica read 73 to 75 uA instead of 78 uA. The pfets went to L = 1 um, and the source is sized for the
   lower Vsd of the replica branch.

Running units disturbed by a shared pull-up rail
   One rail fed every steering gate and drooped 44 mV at each step, which moved the running units by 0.5 %
   for about 1 ns. Each slot first got its own enable header. The gates now run straight from vdd with no
   enable gating at all, because enable low already grounds the mirror line, and that removed 54 devices.

Break-before-make on turn-on
   With the unit gate decoded from the dummy gate, the unit switch could only rise after the dummy switch
   had opened. The steering node fell to 0.08 V and the tail current reversed. Both gates are now decoded
   from the pin in parallel, with a fast rise and a slow fall, so the incoming switch closes first.

Low gate crossing at ss_cold
   The steering gates crossed at 0.92 V, which kicked the mirror line by 0.55 mV and moved the running tails
   by -0.54 %. Stronger pull-ups and a slower pull-down on the dummy gate raised the crossing to 1.32 V.

Sign steering collapse
   The sign steering node fell to 0.02 V, the mirror line jumped 5 mV, and the sign tail took 1.4 ns to
   settle. The same parallel decode with 24 um pull-ups brought the settling to 0.51 to 0.67 ns.

Element
-------

Codes that never settled after a step
   The first whole-element ``phase_sweep`` at tt failed its settling check at code 2 (halves 0.106 deg
   apart), and every code after the first step drifted by 0.06 to 0.11 deg across its window. A unit whose
   tail switch opens keeps a floating source, and its subthreshold current charges that node only as 1/t,
   so the unit still conducted tens of ns later (its tail net rose from 0.88 V to 1.0 V over 9 ns). Each
   unit and dummy source now has a small pfet that lifts it to vdd while its switch is open. The worst half
   difference fell to 0.017 deg.

Sign step that never settled
   With the units fixed, code 16 still failed its settling check on amplitude (0.058 dB between halves). The
   idle sign pair's source floats in the same way after a sign step. That pair cannot be lifted to vdd,
   because its drains swing down to about 1 V and it would conduct, so both sign tails now carry a 20 uA
   bleed that holds the idle source near its working point. The idle pair returns about 3 % of gain in
   both sign states alike. ``phase_sweep`` at tt then passed every check (``signoff sim`` of
   ``phase_sweep`` at tt, phase error 0.039 deg, amplitude spread 0.17 dB).

Sign stage gain below the budgeted 3.5
   With the mixer's quad gates (about 54 fF a side) and 20 fF of wire on each output, no sizing of the
   sign stage reached a gain of 3.5 at 2.4 GHz within its 0.35 V to 0.53 V of load drop. Wider pairs gain
   more but load the selector output, whose 32 drains already set its pole near 1.2 GHz. A sweep of width,
   load and tail current in a chain testbench (selector core, sign stage and mixer with ideal tails) gave at
   most about 2.5 at 2.4 GHz and about 500 mV differential at the sign-stage output. The pairs were set to
   24 um with 530 ohm loads, which gave the largest quad-gate swing (about 225 mV a side at tt).

CPU time three times the budget
   With the lift pfets the bias bank held 352 MOSFETs where *tandem-vane architecture* (Measurement) counted about 150, and the element held
   490. A ``phase_sweep`` run at tt took 19,594 timepoints at about 10 ms each (about 3.3 CPU-minutes against
   the budgeted 1.2), and the first whole sign-off took 40 minutes on 8 cores. The decks now set the KLU
   solver. The steering gates lost their enable gating (54 devices), the balance slots lost their unit
   switches, which never close, and the lifts of their dummies, which never open (28 devices). The bias bank
   now holds 270 MOSFETs and the element 408. The sign-off schedules its runs in the order of the
   specification's rows, so ``if_sweep``, the longest single run, starts last.

Conversion gain at the fast corners with the drawn selector's wiring
   The layout allows sel_p and sel_n 30 fF of wiring a side, twice the first estimate. With that load on the
   schematic the conversion gain fell to 0.86 dB at ff_hot and to 0.45 dB at ff, 1.71 V, 85 C with res and
   cap low, where the quad gates swing only 175 mV a side (a one-tone run of the element at code 0, 42 ns,
   the last 20 ns measured). Halving the degeneration gave 1.1 dB more but raised the gm current with the
   replica unchanged and cost 95 mV of IF common mode. Quad devices of 48 um gave 0.5 dB more. The fix is a
   pfet bleed on each quad source, twelve copies of the bias bank's 39 uA pfet (0.47 mA of the 1.2 mA), with
   the IF load raised from 430 ohm to 750 ohm. The quad load then carries the same voltage drop, and the quad
   switches harder at its lower current density. The same run gave 4.30 dB at that crossing and an IF common
   mode of 1.073 V at ss_hot, and ``signoff sim`` of ``two_tone`` gave 4.74 dB at ff_hot and 9.08 dB at
   ss_cold. The supply current is unchanged. IIP3 fell from 2.6 dBm to -0.85 dBm at ss_cold, which still
   clears the stretch row.

Measurement
-----------

Half windows too short to separate the tones
   The first ``two_tone`` and ``if_sweep`` runs at tt failed the settling check (0.244 deg between the halves
   at 50 MHz, and 0.117 deg at IF code 0) although windows shifted by 10 ns agreed within 0.01 deg. Each half
   was fitted with every tone at once, and 50 ns cannot separate 50 MHz from 60 MHz, nor half an IF period
   the IF from its harmonics, so the fit amplified small residues into a false step. The check now fits every
   other tone and harmonic over the whole window, where they are orthogonal, takes them out, and fits only
   the one tone and DC in each half. The same runs then gave 0.022 deg (two_tone) and 0.026 deg (if_sweep)
   between halves, and a decaying tone is still caught in the tests.

Unsettled window stopped the measurement
   The settling check used to raise an error, so a slip that leaves a code unsettled (a ninth pair wired like
   pair 0, say) would make its row error rather than fail, and a sign-off counts only a failed row as a catch.
   Every bench now prints ``unsettled_windows``, the count of windows whose halves differ by more than 0.1 deg
   or 0.05 dB, and ``settle_step_max_deg`` and ``settle_step_max_db``, the worst half-window steps, beside
   its phase and amplitude figures. A missing raw file, a garbled one or a window with no signal still fails.

Standby
-------

Figures in this section come from ``signoff sim`` of ``standby_step`` (code 0, ``standby`` high at 30 ns,
low again at 70 ns in the first cut and at 150 ns since commit 41d6005, a -30 dBm tone at 2.45 GHz) with the
selector core, the sign stage and the mixer extracted and the bias bank from its schematic, unless a run
is named.

Mirror line pulled by the sign tail
   Standby opens both sign switches, so the 400 um sign tail falls from saturation into deep triode and its
   channel takes about 0.2 pC from the gate line. iref fell 22 mV on entry and rose 21 mV on wake, and
   recovered through the 50 uA diode over about 100 ns (first exploratory run, 10 ps step, 80 ns of
   standby). Every running tail and dummy followed, so the LO pins moved by up to 0.03 deg during the first
   20 ns of standby and settled to 0.008 deg. The line is not switched, and a series resistor or a decap on
   it would only trade the size of the kick for its length, so no fix is made in this cut. The bench takes
   its standby window 20 ns to 40 ns after the rise, inside the recovery, and reads 0.019 deg at tt
   against 0.008 deg after 80 ns, which errs on the safe side of the 0.05 deg row.

IF leakage that depends on the length of standby
   With mix_off high the mixer's bias lines decay for tens of ns. The IF in standby read 59 dB below the
   on level 20 ns into standby and 78 dB after 80 ns (tt). The bench reads the earlier window, so the
   figure is the pessimistic one.

Mixer slow to wake
   The IF phase came within 1 deg of its settled value 231 ns after ``standby`` fell at tt and 245 ns at
   ss_cold. The mixer's reference line holds about 10 pF of pfet gate (the two bleed pfets alone are 480 um
   by 1 um), and the 39 uA reference slewed it by 1.17 V. The quad gates, biased through 21 kohm from vb_lo,
   follow. mix_off acts in the same way when ``enable`` is low. A slew aid on mix_ref would have to stay
   wholly off at every corner once the line is near its working point, or it would move the mixer's bias,
   so none is added. The reference was instead raised to 156 uA, with the mixer's pfet diode four times as
   wide (160 um) and the bias bank's sink and its switch four times as wide, so every copy keeps its
   current density and its current. mix_ref then settles 40 ns after the fall instead of about 300 ns.
   What remains is the gm gate bias: vb_rf comes up 25 ns to 40 ns after the fall, and each gm gate follows
   through 11 kohm onto its 2 pF DC block. The wake therefore fell only from 267 ns to 224 ns at tt (100 ns
   of standby, commit 41d6005 against the same with the wider diode) and from 323 ns to 265 ns at ss_cold.
   The extra 117 uA moves ``mixer_two_tone`` at tt from 0.196 dBm to 0.147 dBm of IIP3 and from 6.083 dB to
   6.076 dB of gain, and gives -1.22 dBm at ss_cold. The bench holds code 0 for 320 ns after the fall and
   takes the settled phase from its last IF period.

IIP3 of the element lower with the faster reference (cause open)
   ``two_tone`` of the whole element at tt read 0.72 dBm of IIP3 on the circuits of commit b749e69 and
   -0.17 dBm on those of commit 1df51da, with the conversion gain at 6.89 dB and 6.92 dB, while the
   mixer's own ``mixer_two_tone`` moved by 0.05 dB only. The LO at the quad gates is the same in both
   (``phase_sweep`` at tt gives 227.9 mV a side at code 0 in both). The cause was not isolated in this step.
   A bias node that the tones' 10 MHz difference modulates, such as mix_ref, whose impedance the change
   lowered fourfold, is one candidate. IIP3 stays more than 6 dB above the specification's -8 dBm, and the
   sign-off run gives every corner.

Less headroom on the quad-gate bias source
   ``make headroom`` on commit 9be6ef3 gives xlo_source in the mixer, the device with the least margin,
   16.0 mV of Vds - Vdsat at ss_hot and 66.7 mV at ss_cold, against 22.9 mV and 73.8 mV before the
   reference change. It still runs saturated at both corners.

``make crossings`` on commit 0f5078e, with standby and the 156 uA reference, met every limit at every
crossing with no window unsettled. Its least IIP3 fell from -1.34 dBm (commit 7f274eb) to -2.20 dBm, at ff,
1.89 V, -40 C with res and cap high, in line with the lower IIP3 above, and its least conversion gain stayed
at 3.44 dB.

Supply current in standby read inside the recovery
   The first bench read standby over one IF period 20 ns into it, while the mirror line still recovered,
   and gave 6.14 mA at tt against 6.54 mA once settled. Standby is now held for 100 ns and read twice, early
   and at its end. Each LO line's step is the larger of the two, the supply current is the settled
   window's, and the leakage is the worse of the two. At tt the early window gives the LO step (0.0196 deg
   on lo8) and the settled one 0.0091 deg.

Bleed switches in triode at ss_hot
   The first cut cut each 20 uA sign bleed with a 1 um switch. On the idle side its source sits near
   0.6 V, and at ss_hot it dropped 0.15 V, which ``make headroom`` listed as an active device 30 mV into
   triode, and -248 mV during the sign step. The bleed switches and the mixer reference's switch are now
   4 um wide. ``make headroom`` then listed them as switches and gave the same worst devices as before
   standby was added (``xlo_source`` in the mixer, 73.8 mV at ss_cold and 22.9 mV at ss_hot, against 73.5 mV
   and 22.4 mV). The devices behind the switches lose the switch's drop and keep at least 255 mV: the
   reference sink 25 mV to 28 mV at ss_hot, the idle side's bleed 39 mV. Each of the 85 new devices reads
   as off or as a switch in every code class.

The bench at commit 256806b (``signoff sim`` at each corner, one at a time beside other work on the
machine) met every standby row:

.. list-table::
   :header-rows: 1

   * - Corner
     - LO step, worst pin
     - Supply, code 0
     - Supply in standby
     - IF leakage in standby
     - Wake
     - Unsettled windows
     - Analysis time
   * - tt
     - 0.0192 deg (lo8)
     - 11.29 mA
     - 6.14 mA
     - 59.0 dB
     - 231 ns
     - 0
     - 153 s
   * - ss_cold
     - 0.0183 deg (lo8)
     - 11.13 mA
     - 6.22 mA
     - 50.9 dB
     - 245 ns
     - 0
     - 155 s
   * - ss_hot
     - 0.0177 deg (lo8)
     - 11.28 mA
     - 6.22 mA
     - 52.2 dB
     - 244 ns
     - 0
     - 142 s
   * - ff_hot
     - 0.0202 deg (lo8)
     - 11.48 mA
     - 6.07 mA
     - 58.4 dB
     - 202 ns
     - 0
     - 153 s

The supply current in standby is read in the same window as the LO step, while the mirror line still
recovers from the sign tail's pull, so it reads low. After 80 ns of standby the first exploratory run
read 6.54 mA at tt, which is the 32 unit tails, the reference and the bias bank's own current.

The step of ``standby_step`` was set from runs of the same schedule held to 570 ns at tt, at 50, 25 and
12.5 ps. The figures moved far less than the 0.005 deg and 0.5 dB allowed, so the bench runs at 50 ps.
The runs were made on the first cut, with 1 um bleed switches.

.. list-table::
   :header-rows: 1

   * - Step
     - LO step, worst pin
     - Largest change of any pin's step
     - IF leakage in standby
     - Wake
   * - 12.5 ps
     - 0.0176 deg
     - (reference)
     - 59.19 dB
     - 233 ns
   * - 25 ps
     - 0.0178 deg
     - 0.0002 deg against 12.5 ps
     - 59.16 dB
     - 233 ns
   * - 50 ps
     - 0.0192 deg
     - 0.0026 deg against 25 ps
     - 59.04 dB
     - 233 ns

Headroom from a transient
-------------------------

Figures in this section come from ``make headroom`` (``benches/headroom.toml``, schematic, ss_cold and
ss_hot, LO common mode 1.35 V).

Logic read as starved during the sign step
   The first transient run reported the sign steering logic (``xsign_supply``, ``xsign_high_p``,
   ``xsign_low_n``) at -534 mV to -279 mV of Vds - Vdsat at ss_cold, and the sign pair that had just been
   deselected at 44.5 mV. Each of them passes through saturation only while a gate charges after the step,
   and the report took any device with more than 0.1 V across it at its largest current as active. The
   role of each device now comes from the settled end of its class, and a device that carries under a
   tenth of its largest current there (the bled sign pair that is not selected) is listed as idle. Its
   margin is then counted only at instants when it carries at least that tenth.

Quad headroom read before the quad gates settled
   With a 1 ns lead the quad device ``xmq2`` read 7.6 mV at ss_hot, and its least Vds - Vdsat in each LO
   period still rose by about 80 mV over the first 10 ns. The quad gates are MIM-coupled and biased through
   21 kohm, a time constant near 12 ns, so their mean had not settled. The run now holds code 1 for 60 ns
   before the classes and prints the largest change of an active device's least margin between the two
   halves of a steady class (0.3 mV at both corners). The quad then reads 157 mV at ss_hot.

Selector core layout
--------------------

Capacitances in this section come from ``make extract``, which runs ``signoff extract
signoff/selector_core.toml selector_core`` and reads the extracted netlist with ``layout/capacitance.py``.

Selector outputs far over their wiring budget
   The first cut of ``layout/selector_core.py`` (never committed) drew the pairs in eight columns between
   vertical met3 LO lines and ran sel_p and sel_n on met4 across every unit row. It gave 86.2 fF on sel_p
   and 85.8 fF on sel_n against the 30 fF of *tandem-vane architecture* (Layout). Sel lines on the row
   boundaries, the load beside the unit rows and met4 drain jogs brought this to 59.5 fF and 52.3 fF at
   commit 1bd6f3a and to 54.0 fF and 46.9 fF at commit 26e8931. The five sel lines still crossed all 16 LO
   lines and 25 shields, and each of the 64 unit drains needed a via stack of its own, so routing changes
   alone (sel_n on met5, shields cut back, narrower lines) saved at most 1.4 fF each.

   The core is now drawn in rows (*Selector core layout*, Floorplan). Each row sits between its two LO lines,
   which run over the gate contacts, so the gates need no taps. The four units of a row share their drains,
   five strips instead of eight, which also takes the dummy poly away from all but two of them. One met2 bar
   for each output in a row leads to one met4 line of that output, so each output crosses the 16 LO lines
   once. Trial copies in ``make extract`` (not committed) showed that drain straps of 0.55 um in place of
   0.9 um save 1.0 fF on sel_n, that bars on met3 add about 1.5 fF to each output, and that moving the
   straps towards the ends of the drains adds capacitance to the LO lines. At commit a2385e0 the outputs
   carry 26.4 fF (sel_p) and 29.7 fF (sel_n), within the budget.

   .. list-table:: Wiring capacitance at commit a2385e0 (fF), ``make extract``
      :header-rows: 1

      * - Output
        - vss
        - Other output, counted twice
        - LO lines
        - Tails
        - Dummy poly
        - vdd
        - Total
      * - sel_p
        - 5.0
        - 6.7
        - 4.1
        - 8.8
        - 0.3
        - 1.6
        - 26.4
      * - sel_n
        - 6.4
        - 6.7
        - 4.6
        - 9.1
        - 0.9
        - 2.1
        - 29.7

   About 10 fF of each figure (to the tails and the dummy poly) lies inside the diffusions, beside the drain
   contacts. sel_n keeps only 0.3 fF of margin, because its two end drains face dummy poly and its met4 jog
   passes below the load.

   At commit 1bd6f3a, ``benches/two_tone.sp`` gave a conversion gain of 3.65 dB at tt and -0.51 dB at ff_hot,
   so function_corners failed at ff_hot. With the benches and circuits of commit 26e8931 the same deck on
   the extracted core gives 7.17 dB at tt and 3.95 dB at ff_hot, and 7.09 dB and 3.78 dB with the layout of
   commit e11ce99, so the wiring cut is worth about 0.1 dB to 0.2 dB and most of the change since 1bd6f3a
   lies outside the layout. These two_tone runs used a configuration of the selector core's own with that
   deck (``signoff sim`` of its two_tone bench at tt and ff_hot), which is not committed.

   The output load also slows the settling after a code step. At commit 176de59, code 2 failed the settling
   check at ss_cold and ss_hot (halves 0.103 deg and 0.134 deg apart). The same ss_hot deck with every
   capacitor on sel_p and sel_n taken out of the extracted netlist gave 0.057 deg, with 30 fF from each
   output to vss in their place 0.099 deg, and with 54 fF 0.133 deg. The phase benches now wait 4 ns a code
   (see Bench step and code slot).

LO lines coupled across a shared shield
   Neighbouring columns share the vss shield between their lines, but the met2 gate taps of the two
   columns faced each other under it, 0.93 um apart. At commit 3faf81e each inner line coupled 0.17 fF to
   its neighbour, 157.5 deg away. A vss piece of met2 under the shield, tied to it, now stands between the
   taps, and at commit 10466cc the coupling is 0.08 fF.

Off-grid drain contacts
   Clamping the short drain straps to the ends of the li1 strip put their mcons 2.5 nm off the grid and let
   two of them overlap. ``signoff run signoff/selector_core.toml --only drc,lvs,pex`` on that script (not
   committed) failed in the KLayout deck (ct.1_b, ct.2, m1.5 and off-grid mcon and met1 vertices) and in
   Magic (mcon.2, met1.5). The via taps now sit 0.6 um and 3.4 um up each drain, so that a 0.9 um strap
   always lies inside the li1 strip, and both decks are clean.

Tail exits over the output budget
   The first cut of the tail exits (*Selector core layout*, Tail exits) ran the eight tracks of each row on
   met1 and kept the drain order n p n p n in every row. ``make extract`` on that script (not committed) gave
   27.96 fF on sel_p and 32.16 fF on sel_n against 30 fF. The tracks cross the unit drains and add about
   2.7 fF to tails on sel_n, which already held three of the five drains of every row. Alternating the drain
   order row by row (20 drains on each output) gave 30.25 fF and 30.04 fF. The unit drain contacts now cover
   0.74 um to 3.26 um of the 4 um diffusion instead of the whole width, which takes about 3 fF off each
   output, and the tracks moved to met2. At commit 89395e3 the outputs carry 27.30 fF (sel_p) and 27.71 fF
   (sel_n).

Tails left open by a rounded contact count
   The first build of the tail straps asked ``contact_column`` for a strap exactly one mcon high (0.17 um).
   Its count, int((0.17 + 0.19) / 0.36), rounded down to zero for five of the 64 track heights, so those
   sources got no mcon. ``signoff extract signoff/selector_core.toml selector_core`` then failed LVS (94 nets
   against 84, ports tail_a0, tail_a8, tail_a9, tail_b1 and tail_b8 without their source). The strap range is
   now 0.18 um, which always holds one mcon.

LO lines coupling unevenly to the outputs
   In the core of commit a2385e0, lines lo0 to lo7 coupled 0.088 fF more to sel_n than to sel_p and lines lo8
   to lo15 0.020 fF more to sel_p, and the IF leakage with every tail off read 42.6 dB at ss_cold. A trial
   with every output bar dropped (a direct Magic extraction of a trial layout, not committed) showed that the
   in-row difference comes from the met2 bars, which couple mostly to the nearer line, and not from the drain
   contacts. With the tail tracks on met1 the lines still differed by up to 0.086 fF, with the tracks on
   met2 (between the bars and the gate contacts) by up to 0.047 fF. Both output bars spanning every unit
   drain cut the rest by a third but cost 1.2 fF on each output, and was dropped. The rest is made up by
   widening an output's met4 line where it crosses the line, about 0.04 fF for each um (``BALANCE`` in the
   layout script). At commit 89395e3 every line couples to sel_p and sel_n within 0.0017 fF (``make
   extract``), and ``signoff sim signoff/tandem_vane.toml if_leakage`` gives 65.6 dB at tt, 62.5 dB at
   ss_cold, 67.9 dB at ss_hot and 67.9 dB at ff_hot.

Tail exits off the manufacturing grid and outside li1
   ``signoff run signoff/selector_core.toml --only drc,lvs,pex`` on the first met2 tracks (not committed)
   failed the KLayout deck with 384 x.1b faults (off-grid met1 vertices at the exits, which stood on a pitch
   of 0.775 um from half a pitch above the shield) and 16 ct.4 faults (the mcons of the outermost tracks, at
   0.17 um and 3.83 um, beyond the source li1). The exits now stand at offsets of whole 5 nm steps about the
   middle of the row, and each source strap has li1 of its own under the mcon. Both decks are clean at commit
   89395e3.

Sixteen-code phase error from the output imbalance
   The extracted core of commit b6534bb showed a phase error with a 16-code period that the schematic lacks.
   ``signoff sim signoff/tandem_vane.toml phase_sweep --corner tt`` at b6534bb read 0.132 deg worst (code 15)
   on the extracted core against 0.037 deg (code 1) with ``--schematic``, and the difference of the two fits a
   constant leak at the selector outputs, a sinusoid in the selector phase of 0.220 deg (a leak of 0.0038 of
   the signal) with a residual of 0.003 deg rms. To confirm the cause, the old core's difference of each line
   (its coupling to sel_n less its coupling to sel_p, from the same extraction) was put on the schematic as a
   capacitor from the line to the output that it favoured, in a scratch copy of commit 89395e3 only (its
   schematic differs from that of b6534bb in the tail loads alone, and the two schematic runs agree within
   0.002 deg on every code). That run read 0.128 deg worst (code 14), and every code lay within 0.014 deg of
   the extracted core of b6534bb. With the balanced core of commit 89395e3 the same bench reads 0.028 deg
   worst (code 1), every code lies within 0.010 deg of the schematic, and the 16-code part of the difference
   has fallen from 0.220 deg to 0.008 deg.

   .. list-table:: Phase error of each code at tt (deg), ``phase_sweep``; codes 16 to 31 repeat codes 0 to
      15 within 0.015 deg in every run
      :header-rows: 1

      * - Code
        - Schematic, b6534bb
        - Extracted, b6534bb
        - Schematic of 89395e3 with the old imbalance
        - Extracted, 89395e3
      * - 0
        - +0.009
        - +0.101
        - +0.093
        - +0.010
      * - 1
        - -0.037
        - +0.014
        - +0.007
        - -0.028
      * - 2
        - +0.016
        - +0.023
        - +0.029
        - +0.014
      * - 3
        - -0.028
        - -0.052
        - -0.051
        - -0.024
      * - 4
        - +0.018
        - -0.031
        - -0.024
        - +0.013
      * - 5
        - -0.028
        - -0.096
        - -0.095
        - -0.026
      * - 6
        - +0.022
        - -0.055
        - -0.048
        - +0.015
      * - 7
        - -0.024
        - -0.103
        - -0.104
        - -0.022
      * - 8
        - +0.023
        - -0.051
        - -0.046
        - +0.016
      * - 9
        - -0.023
        - -0.082
        - -0.085
        - -0.021
      * - 10
        - +0.028
        - -0.011
        - -0.007
        - +0.021
      * - 11
        - -0.018
        - -0.028
        - -0.032
        - -0.016
      * - 12
        - +0.027
        - +0.049
        - +0.052
        - +0.022
      * - 13
        - -0.018
        - +0.042
        - +0.038
        - -0.014
      * - 14
        - +0.030
        - +0.126
        - +0.128
        - +0.027
      * - 15
        - -0.021
        - +0.132
        - +0.118
        - -0.012

Selector output wiring
----------------------

Drain jogs too narrow for via3
   The first version of the met4 drain jogs was 0.3 um wide, the least met4 width. A via3 of 0.2 um then
   had 0.05 um of met4 on each side, under the 0.065 um that the kit asks for.
   ``signoff run signoff/selector_core.toml --only drc,lvs,pex`` on that script (not committed) failed with
   192 m4.3 faults in the KLayout deck and 448 met4.3 faults in Magic. The jogs are now 0.33 um wide, and
   both decks are clean at commit 26e8931.

Selector core rows
------------------

Gate via pads wider than the LO line
   The first row layout put a full via stack, with a met3 pad of 0.4 um by 0.6 um, on every gate contact,
   and ended the met2 drain bars 0.15 um past their vias. ``signoff run signoff/selector_core.toml --only
   drc,lvs`` on that script (not committed) failed with m3.2 (pads of neighbouring gates 0.11 um apart),
   m2.5, via2.4 and via2.5 in the KLayout deck and the matching Magic rules. The gates now take only a via2
   under their LO line, which encloses it, the bars end 0.17 um past their vias, and every via2 of a bar has
   a met2 pad. Both decks are clean at commit a2385e0.

Model
-----

LO pin admittance with a negative real part
   The model bench fits a load to each LO pin from the drop across its 100 ohm source, and first refused any
   fit that was not a lossy capacitance. The first ``signoff sim`` of the ``model`` bench at tt, on the bench as
   it stood before commit 1c50ea8, stopped there with -3.0 uS + j0.54 mS (35.9 fF in parallel with -330 kohm). The
   negative conductance is real, because the gate-drain capacitance of the conducting pairs feeds back the
   output swing, which lags the gate by about 60 deg. It moves the pin phase by about 0.02 deg, alike on every
   line. The fit now keeps the negative resistance as it is and still refuses a pin that is not capacitive.

CPU time against the budget
---------------------------

The table gives the ngspice analysis time of each run in the whole CI run that ``.ci/run`` made on a clean
clone of commit 731fff9, as ``.ci/bench_times.py`` printed it, against the CPU-minutes for each corner or
sample budgeted in *tandem-vane architecture* (Measurement), which sets none for the benches that came with
the control logic and standby. Every element bench simulates the extracted selector core, sign stage and
mixer. ``rf_match`` is a small-signal run, and the logic and flow benches run no ngspice, so they print no
time here. The machine ran nothing else.

The whole CI run took 3937 s on 8 cores, against the 30 minutes of *tandem-vane architecture* (Sign-off), so
the budget is not met. The configurations' wall times, each with its faults:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall time in this run
     - Budget
   * - signoff/mixer.toml (DRC, LVS, ``mixer_two_tone`` at four corners, two fault entries)
     - 425 s
     - about 2 min
   * - signoff/selector_core.toml (DRC, LVS, ``phase_sweep`` at four corners, ``lo_via_missing``)
     - 121 s
     - 0.6 min
   * - signoff/sign_stage.toml (DRC, LVS, ``sign_sweep`` at four corners, ``crossed_pair_straight``)
     - 15 s
     - about 1 min
   * - signoff/tandem_vane.toml (rows 2,748 s, faults 513 s)
     - 3262 s
     - up to 14 min

signoff starts the runs in the order of the rows, the locked rows first, so the project's cosim and
standby_step runs start only after the 30 mismatch samples, and the cosim runs, each two side-by-side
simulations of about 460 ns at 25 ps, end the rows. The levers are the steps of two_tone, mixer_two_tone and
if_leakage, which no convergence run has set yet (R27), and the length of the cosim and standby_step runs,
which the mixer's wake sets.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Part
     - Bench
     - Runs
     - CPU-minutes
     - A run
     - Budget, a run
     - Timepoints
   * - mixer
     - benches
     - mixer_two_tone
     - 4
     - 7.2
     - 1.81
     - 1.0
     - 240,032
   * - mixer
     - fault bleed_whole_current
     - mixer_two_tone
     - 4
     - 18.7
     - 4.67
     - 1.0
     - 240,032
   * - mixer
     - fault bleed_whole_current_gain
     - mixer_two_tone
     - 4
     - 19.0
     - 4.74
     - 1.0
     - 240,032
   * - selector_core
     - benches
     - phase_sweep
     - 4
     - 6.9
     - 1.73
     - 1.2
     - 21,497
   * - sign_stage
     - benches
     - sign_sweep
     - 4
     - 0.1
     - 0.02
     - 0.2
     - 21,416
   * - sign_stage
     - fault crossed_pair_straight
     - sign_sweep
     - 4
     - 0.1
     - 0.02
     - 0.2
     - 21,416
   * - tandem_vane
     - benches
     - cosim
     - 4
     - 110.7
     - 27.67
     - none set
     - 159,322
   * - tandem_vane
     - benches
     - if_leakage
     - 4
     - 15.8
     - 3.96
     - 0.8
     - 48,056
   * - tandem_vane
     - benches
     - if_sweep
     - 1
     - 18.4
     - 18.44
     - 8.0
     - 41,859
   * - tandem_vane
     - benches
     - mismatch
     - 30
     - 87.3
     - 2.91
     - 1.2
     - 161,826
   * - tandem_vane
     - benches
     - model
     - 4
     - 17.0
     - 4.26
     - 3.0
     - 56,474
   * - tandem_vane
     - benches
     - phase_sweep
     - 4
     - 10.2
     - 2.54
     - 1.2
     - 21,508
   * - tandem_vane
     - benches
     - rf_match
     - 4
     - 0.0
     - nan
     - 0.1
     - 0
   * - tandem_vane
     - benches
     - standby_step
     - 4
     - 30.0
     - 7.50
     - none set
     - 39,332
   * - tandem_vane
     - benches
     - two_tone
     - 4
     - 93.0
     - 23.26
     - 3.5
     - 240,486
   * - tandem_vane
     - fault ninth_pair_not_inverted
     - phase_sweep
     - 4
     - 8.2
     - 2.05
     - 1.2
     - 21,513
   * - tandem_vane
     - fault tail_double_width
     - model
     - 4
     - 14.9
     - 3.73
     - 3.0
     - 56,514


With the gain steps, in the CI run that ``.ci/run`` made on a clean clone of commit 10722f7, the mixer's
configuration took 2,576 s (rows 1,103 s, faults 1,472 s) against 425 s before, selector_core 186 s and
sign_stage 17 s, after 146 s of tests. That run did not reach the end of signoff/tandem_vane.toml before the
session that started it closed, so it gives no whole time and no verdict for the element. Other simulations
shared the machine for most of it (a load of 5 to 13 on 8 cores). The mixer's time is almost all
``mixer_gain_steps``. Its 250 ns at 5 ps takes 50,050 timepoints and 1,060 to 1,080 CPU-s a corner, and the
planted group exchange runs it again at every corner. It is the one gain-step bench whose step no
convergence run has set yet. The element's ``gain_steps`` went from 5 ps to 20 ps under *Step convergence*.

The mixer's extraction went from 139 to 412 MOSFETs (see Gain steps, Size and device count), and
``mixer_two_tone`` alone from 125 s to 653 s of analysis at tt. On the element, short runs of ``two_tone`` (8
ns at 8 ps, 3,030 iterations each) took 23 s with the gain-step mixer of commit 0da37a6 and 27 s with the old
one on the same loaded machine, so the element's cost a timepoint did not measurably grow. A 4 ns run of the
element's ``two_tone`` at 2 ps (6,503 iterations) took 21 s alone, and eight copies at once took 30 s to 36 s
each, so CI's CPU-minutes come out about 1.5 times a lone run's even with nothing else on the machine.
ngspice's device bypass (``bypass=1``) took 2.5 times as many iterations and ``method=gear`` 1.4 times as
long, so neither helps.

The CI run that ``.ci/run`` made on a clean clone of commit a942736, with nothing else on the machine, took
2,216 s, so the 30 minutes are still not met. The configurations took 431 s (mixer, rows 162 s and faults
269 s), 48 s (selector_core), 6 s (sign_stage) and 1,661 s (tandem_vane, rows 1,320 s and faults 340 s),
after 55 s of tests. ``.ci/bench_times.py`` printed 70.0 CPU-minutes for the four ``cosim`` runs, 44.5 for the
30 ``mismatch`` samples, 20.8 for ``standby_step``, 16.7 for ``gain_steps``, 11.2 for ``two_tone`` and 10.0
for ``mixer_gain_steps`` (2.5 a corner).

Bench step and code slot
------------------------

The time step of ``phase_sweep``, ``mismatch`` and ``if_sweep`` and the length of their code slots come from
convergence runs against a reference of a 5 ps step with 3 ns code slots (``if_sweep``: 2 ns of settling
before each 20 ns IF period). A setting is kept only if each of its 32 per-code errors agrees with the
reference within 0.01 deg at tt, and again at ss_cold, the slowest corner. Note that the tran line of a deck
sets both the print step and the largest internal step, so ngspice steps at about that value through the whole
run.

Each run below is ``signoff sim`` of ``signoff/tandem_vane.toml`` at the named corner on commit 932f6f8 (the
schematic), with the bench's tran line and the slot in ``measure/schedule.py`` (and so the stimulus) changed
as the table gives, and measured by ``measure/benches.py`` with the same slot. The worst difference is the
largest change of any code's error against the reference at the same corner, with its code in parentheses. A
window is unsettled when its halves differ by more than 0.1 deg or 0.05 dB. CPU time is the total analysis
time in the run's ``run.log``. Other simulations shared the machine during these runs, so like runs scatter by
about 20 % in CPU time, and the timepoint count is the steadier measure.

.. list-table:: ``phase_sweep``
   :header-rows: 1

   * - Step
     - Slot
     - Corner
     - Worst difference (deg)
     - Unsettled windows
     - CPU time (s)
     - Timepoints
   * - 5 ps
     - 3 ns
     - tt
     - reference
     - 0
     - 63.4
     - 19,594
   * - 10 ps
     - 3 ns
     - tt
     - 0.0004 (26)
     - 0
     - 46.6
     - 9,894
   * - 15 ps
     - 3 ns
     - tt
     - 0.0010 (0)
     - 0
     - 30.8
     - 6,661
   * - 20 ps
     - 3 ns
     - tt
     - 0.0023 (0)
     - 0
     - 29.4
     - 5,077
   * - 25 ps
     - 3 ns
     - tt
     - 0.0032 (26)
     - 0
     - 25.3
     - 4,142
   * - 30 ps
     - 3 ns
     - tt
     - 0.0075 (28)
     - 0
     - 18.6
     - 3,538
   * - 40 ps
     - 3 ns
     - tt
     - 0.0130 (23)
     - 0
     - 15.8
     - 2,818
   * - 25 ps
     - 2.875 ns
     - tt
     - 0.0427 (16)
     - 1
     - 17.2
     - 3,982
   * - 5 ps
     - 2.75 ns
     - tt
     - 0.0836 (30)
     - 5
     - 88.2
     - 17,994
   * - 5 ps
     - 2.5 ns
     - tt
     - 0.6549 (16)
     - 29
     - 77.7
     - 16,394
   * - 5 ps
     - 2.25 ns
     - tt
     - 0.8091 (17)
     - 31
     - 57.3
     - 14,794
   * - 5 ps
     - 3 ns
     - ss_cold
     - reference
     - 0
     - 77.2
     - 19,594
   * - 20 ps
     - 3 ns
     - ss_cold
     - 0.0039 (26)
     - 0
     - 36.1
     - 5,047
   * - 25 ps
     - 3 ns
     - ss_cold
     - 0.0053 (26)
     - 0
     - 19.2
     - 4,140
   * - 30 ps
     - 3 ns
     - ss_cold
     - 0.0103 (28)
     - 0
     - 24.0
     - 3,482

.. list-table:: ``if_sweep``
   :header-rows: 1

   * - Step
     - Settling
     - Corner
     - Worst difference (deg)
     - Unsettled windows
     - CPU time (s)
     - Timepoints
   * - 5 ps
     - 2 ns
     - tt
     - reference
     - 0
     - 534.8
     - 141,194
   * - 20 ps
     - 2 ns
     - tt
     - 0.0079 (18)
     - 0
     - 139.9
     - 35,478
   * - 25 ps
     - 2 ns
     - tt
     - 0.0126 (18)
     - 0
     - 126.6
     - 28,462
   * - 30 ps
     - 2 ns
     - tt
     - 0.0206 (7)
     - 0
     - 123.1
     - 23,781
   * - 20 ps
     - 1.75 ns
     - tt
     - 0.0241 (21)
     - 0
     - 163.2
     - 35,093
   * - 20 ps
     - 1.5 ns
     - tt
     - 0.0384 (10)
     - 0
     - 136.1
     - 34,677
   * - 20 ps
     - 1 ns
     - tt
     - 0.1534 (16)
     - 13
     - 123.3
     - 33,878
   * - 5 ps
     - 2 ns
     - ss_cold
     - reference
     - 0
     - 391.8
     - 141,194
   * - 20 ps
     - 2 ns
     - ss_cold
     - 0.0071 (0)
     - 0
     - 127.8
     - 35,447

``phase_sweep`` and ``mismatch`` step at 25 ps and keep 3 ns slots. A 30 ps step agreed at tt but missed at
ss_cold. Every slot shorter than 3 ns missed, because the measured window then starts before the code step
has settled, and the sign step at code 16 is the slowest. The 25 ps setting also agrees at ss_hot (0.0067 deg,
19.1 s against 60.8 s) and at ff_hot (0.0037 deg, 15.2 s against 53.8 s), and in two ``mismatch`` samples at
tt (``signoff sim`` of ``mismatch`` with ``--samples 2``, seeds 1 and 2), where the 32 errors moved by at most
0.0058 deg and 0.0053 deg, and each sample took 21 s against 63 s to 70 s.

``if_sweep`` steps at 20 ps and keeps 2 ns of settling. A 25 ps step missed at tt, and every shorter settling
time missed, at 0.024 deg or more.

Slots lengthened for the extracted core
   The runs above used the schematic with the estimated wire loads. The first whole sign-off on the extracted
   core (``.ci/run`` on a clean clone of commit 5481959) failed the settling rows. ``phase_sweep`` left 2
   windows unsettled at ss_cold and 9 at ss_hot, every one of them a code that moves unit a (halves up to
   0.140 deg apart), and ``if_sweep`` left 2 at tt (0.112 deg). The drawn core carries about 55 fF of wiring
   on each selector output against the 15 fF estimate, which slows the selector output after a step.
   ``if_sweep`` had settled at tt with 2 ns on the schematic before the quad bleed and the 750 ohm IF load,
   so the cause of its slower IF settling was not separated further. With 4 ns slots (``phase_sweep`` and ``mismatch``) and 6 ns of IF
   settling (``if_sweep``), the worst half-window step fell to 0.005 deg at ss_hot and to 0.006 deg at tt,
   and the phase error at ss_hot from 0.090 deg to 0.030 deg (``signoff sim`` of each bench at that corner, on
   the same extraction). The runs cost 34 s and 214 s of CPU against about 25 s and 140 s. The step stays as
   the convergence runs above set it.

Over a whole sign-off (``phase_sweep`` at four corners, 30 ``mismatch`` samples and one ``if_sweep``) these
runs come to about 14 CPU-minutes against 47, a saving of about 32 CPU-minutes, most of it in ``mismatch``.
``if_leakage`` (5 ps) and ``two_tone`` (2 ps) kept their steps until the runs under Step convergence.

Step convergence
----------------

The time steps of ``two_tone``, ``if_leakage``, ``mixer_two_tone`` and ``gain_steps`` come from convergence
runs at tt and ss_cold. Each candidate step is run against a reference at a quarter of that step, with nothing else in the
deck changed, and is kept only if IIP3 and the conversion gain move by less than 0.1 dB, the IF phase by less
than 0.1 deg, the leakage by less than 0.5 dB and the LO at ``rf_in`` (``lo_rf_in_dbm`` and ``lo2_rf_in_dbm``)
by less than 1 dB, with the bench's own settling row still met. The benches do not print an IF phase, so it
is the phase of the 50 MHz tone against absolute time, fitted from each run's raw file over the bench's own
window with the same tones that the bench fits. The IF with code 0 stands for the gain in ``if_leakage``.

Every run is ``signoff sim`` of one bench at one corner on the design of commit 7ac31dd (the selector core,
the sign stage and the mixer extracted, the bias bank on its schematic), with the tran card changed as the
tables give. The commits that the runs were started from, 7ac31dd to 8ac0382, change only the benches' tran
and option lines. CPU time is the total analysis time in each run's ``run.log``. Other simulations shared the
machine during these runs (a load of 4 to 6 on 8 cores), so the CPU times scatter by about 20 %, and the
timepoint count is the steadier measure. The tables give each figure's move, the candidate's unsettled
windows (every reference settled too) and the CPU time of both runs.

.. list-table:: ``two_tone``
   :header-rows: 1

   * - Step
     - Reference
     - Corner
     - IIP3 (dB)
     - Gain (dB)
     - IF phase (deg)
     - LO at rf_in (dB)
     - 2 LO at rf_in (dB)
     - Unsettled windows
     - CPU (s)
     - CPU of the reference (s)
     - Timepoints
   * - 8 ps
     - 2 ps
     - tt
     - 0.001
     - 0.006
     - 0.037
     - 0.004
     - 0.024
     - 0
     - 287
     - 1210
     - 15,008
   * - 8 ps
     - 2 ps
     - ss_cold
     - 0.006
     - 0.007
     - 0.042
     - 0.005
     - 0.027
     - 0
     - 271
     - 1171
     - 15,008
   * - 16 ps
     - 4 ps
     - tt
     - 0.032
     - 0.024
     - 0.150
     - 0.018
     - 0.092
     - 0
     - 205
     - 538
     - 7,518
   * - 16 ps
     - 4 ps
     - ss_cold
     - 0.053
     - 0.030
     - 0.169
     - 0.059
     - 0.106
     - 0
     - 203
     - 524
     - 7,524

``two_tone`` steps at 8 ps. Every figure moved less than a tenth of its bound against 2 ps. At 16 ps IIP3,
gain and the LO at ``rf_in`` still held against 4 ps, but the IF phase moved 0.150 deg and 0.169 deg. A run
costs about 280 CPU-s against about 1,190 CPU-s at 2 ps. ``two_tone_settled``, the same deck run to 220 ns
for ``make linearity``, takes the same step. The same 8 ps deck with reltol 1e-4 read IIP3 within 0.004 dB
and every other figure within 0.0001 dB of the default reltol at tt and ss_cold.

.. list-table:: ``if_leakage``
   :header-rows: 1

   * - Step
     - Reference
     - Corner
     - Leakage (dB)
     - IF with code 0 (dB)
     - IF phase (deg)
     - Unsettled windows
     - CPU (s)
     - CPU of the reference (s)
     - Timepoints
   * - 20 ps
     - 5 ps
     - tt
     - 0.063
     - 0.028
     - 0.232
     - 0
     - 80
     - 224
     - 3,014
   * - 20 ps
     - 5 ps
     - ss_cold
     - 0.113
     - 0.019
     - 0.263
     - 0
     - 73
     - 228
     - 3,014
   * - 10 ps
     - 2.5 ps
     - tt
     - 0.026
     - 0.007
     - 0.058
     - 0
     - 117
     - 472
     - 6,014
   * - 10 ps
     - 2.5 ps
     - ss_cold
     - 0.032
     - 0.005
     - 0.065
     - 0
     - 112
     - 436
     - 6,014


``if_leakage`` steps at 10 ps. At 20 ps the leakage moved only 0.06 dB and 0.11 dB against 5 ps, but the IF
phase moved 0.23 deg and 0.26 deg. A run costs about 115 CPU-s against about 225 CPU-s at 5 ps.

IIP3 of the mixer alone scattered from step to step
   At the default reltol of 1e-3 no step of ``mixer_two_tone`` converged. IIP3 at tt read -0.217, -0.129,
   0.147, 0.146 and -0.027 dBm at 8, 4, 2, 1 and 0.5 ps, with no trend, because the 40 MHz product spread over
   0.73 dB while the IF tone held within 0.01 dB. 2 ps, the step of the time, missed against 0.5 ps by
   0.174 dB at tt and 0.116 dB at ss_cold. The element's own ``two_tone`` does not show it. With reltol 1e-4
   the mixer's IIP3 read -0.196 dBm at 8 ps and -0.186 dBm at 2 ps, so the deck now sets reltol 1e-4. At
   2 ps that cost about 20 % more CPU than the default.

.. list-table:: ``mixer_two_tone``, default reltol
   :header-rows: 1

   * - Step
     - Reference
     - Corner
     - IIP3 (dB)
     - Gain (dB)
     - IF phase (deg)
     - LO at rf_in (dB)
     - 2 LO at rf_in (dB)
     - Unsettled windows
     - CPU (s)
     - CPU of the reference (s)
     - Timepoints
   * - 8 ps
     - 2 ps
     - tt
     - 0.364
     - 0.015
     - 0.118
     - 0.080
     - 0.027
     - 0
     - 37
     - 114
     - 15,008
   * - 8 ps
     - 2 ps
     - ss_cold
     - 0.263
     - 0.013
     - 0.115
     - 0.086
     - 0.030
     - 0
     - 37
     - 101
     - 15,008
   * - 4 ps
     - 1 ps
     - tt
     - 0.275
     - 0.005
     - 0.076
     - 0.030
     - 0.003
     - 0
     - 79
     - 232
     - 30,008
   * - 4 ps
     - 1 ps
     - ss_cold
     - 0.299
     - 0.004
     - 0.091
     - 0.072
     - 0.005
     - 0
     - 80
     - 235
     - 30,008
   * - 2 ps
     - 0.5 ps
     - tt
     - 0.174
     - 0.006
     - 0.064
     - 0.043
     - 0.003
     - 0
     - 114
     - 528
     - 60,008
   * - 2 ps
     - 0.5 ps
     - ss_cold
     - 0.116
     - 0.004
     - 0.035
     - 0.046
     - 0.005
     - 0
     - 101
     - 537
     - 60,008

.. list-table:: ``mixer_two_tone``, reltol 1e-4
   :header-rows: 1

   * - Step
     - Reference
     - Corner
     - IIP3 (dB)
     - Gain (dB)
     - IF phase (deg)
     - LO at rf_in (dB)
     - 2 LO at rf_in (dB)
     - Unsettled windows
     - CPU (s)
     - CPU of the reference (s)
     - Timepoints
   * - 8 ps
     - 2 ps
     - tt
     - 0.010
     - 0.007
     - 0.035
     - 0.007
     - 0.023
     - 0
     - 45
     - 141
     - 15,008
   * - 8 ps
     - 2 ps
     - ss_cold
     - 0.002
     - 0.008
     - 0.042
     - 0.003
     - 0.024
     - 0
     - 29
     - 120
     - 15,008
   * - 16 ps
     - 4 ps
     - tt
     - 0.042
     - 0.028
     - 0.115
     - 0.009
     - 0.090
     - 0
     - 18
     - 62
     - 7,508
   * - 16 ps
     - 4 ps
     - ss_cold
     - 0.057
     - 0.031
     - 0.150
     - 0.003
     - 0.092
     - 0
     - 12
     - 53
     - 7,508

``mixer_two_tone`` steps at 8 ps with reltol 1e-4. At 16 ps the IF phase moved 0.115 deg and 0.150 deg
against 4 ps. A run costs about 30 to 45 CPU-s against about 100 to 115 CPU-s at 2 ps with the default
reltol.

If the IF phase is left out of the bounds, since none of these benches judges it, ``two_tone`` and
``mixer_two_tone`` would pass at 16 ps and ``if_leakage`` at 20 ps, for a further saving of about 80, 15 to
25 and 40 CPU-s a run.

``gain_steps`` came after the runs above, with the mixer's gain states, and its step was set the same way on
two designs: the merge of the first gain-step mixer (commit 3747cae) and the mixer with its decoupled sink
(commit f09449b). The bench's own figures are relative to state 0, so the table gives the largest move of any
state's gain and IF phase against state 0, of any state's conversion gain and of the tapered sidelobe.

.. list-table:: ``gain_steps``
   :header-rows: 1

   * - Design
     - Step
     - Reference
     - Corner
     - State gain (dB)
     - Conversion gain (dB)
     - State IF phase (deg)
     - Sidelobe (dB)
     - Unsettled windows
     - CPU (s)
     - CPU of the reference (s)
     - Timepoints
   * - 3747cae
     - 20 ps
     - 5 ps
     - tt
     - 0.0004
     - 0.029
     - 0.010
     - 0.0009
     - 0
     - 428
     - 1350
     - 11,850
   * - 3747cae
     - 20 ps
     - 5 ps
     - ss_cold
     - 0.0005
     - 0.034
     - 0.010
     - 0.0011
     - 0
     - 427
     - 1334
     - 11,850
   * - f09449b
     - 20 ps
     - 5 ps
     - tt
     - 0.0002
     - 0.029
     - 0.002
     - 0.0005
     - 0
     - 501
     - 1555
     - 11,850
   * - f09449b
     - 20 ps
     - 5 ps
     - ss_cold
     - 0.0003
     - 0.033
     - 0.001
     - 0.0008
     - 0
     - 500
     - 1573
     - 11,850

``gain_steps`` steps at 20 ps. Every state's gain against state 0 moved less than 0.001 dB and its IF phase
less than 0.011 deg, and the conversion gain of each state 0.034 dB at most. A 40 ps step stopped both runs at
152 ns, the step from state 4 to state 5, with ``Timestep too small`` (commit f09449b). A run costs about 430
to 500 CPU-s against about 1,330 to 1,570 CPU-s at 5 ps.

Gain states slow to settle after gain0 rises
   The first ``gain_steps`` runs (commit 3747cae, 5 ps) measured each state over the IF period that starts
   5 ns after its step, as the mixer's own gain-step bench does. At ss_cold three windows were unsettled,
   states 1, 3 and 7, with halves up to 0.27 deg apart. Every step that raises gain0 moved the IF phase for
   about 6 ns, while the other steps settled within 5 ns, at ss_cold and ss_hot alike. A run with 15 ns of
   settling (20 ps) gave at most 0.015 deg between the halves from 7 ns on. The cause inside the mixer was not
   separated. Each state of the element's bench now settles 8 ns, and state 0 20 ns from the start, so the run
   is 236 ns long.

IF phase of the low gain states on the first gain-step mixer
   On the merge of the first gain-step mixer (commit 3747cae) the element's IF phase at state 7 stood 1.94 deg
   from state 0 at tt, 1.84 deg at ss_cold (5 ps, 5 ns of settling) and 2.68 deg at ss_hot (20 ps, 15 ns of
   settling), against the 1 deg row, and grew steadily from state 3 down. The mixer's decoupled sink (commit
   0883955) took it to 0.68 deg at tt and 0.77 deg at ss_cold (20 ps, commit f09449b).

Linearity and enable step
-------------------------

Tone level not seen by ``signoff sim --at``
   The first ``make linearity`` (commit 2a1b9f6) ended every run that set ``--at tone_dbm`` at once with
   ``SIGNOFF ERROR: the deck of bench two_tone never uses {tone_dbm}``, because the deck used the level only
   in a second ``.param``. The two RF sources now take the level in their own expression, and the runs of
   commit eb21942 started normally.

Tone level read 0.0006 dB low
   The measurement first fitted the open-circuit RF source on the uniform grid that it uses for the IF, and
   read -30.0006 dBm a tone. Linear interpolation of 2.45 GHz between the 2 ps time points loses about
   0.0007 dB, so the sign-off's IIP3 at tt moved from 0.6441 dBm to 0.6435 dBm (``signoff sim`` of
   ``two_tone`` at tt, commits e3d0abb and eb21942). The source is now fitted on its own time points, where
   its value is exact, and the same raw file reads 0.644085 dBm, as before the change.

Third-order products hidden by a start-up residue
   The ``make linearity`` runs at commit eb21942 read the worse third-order product at -115.4, -107.7,
   -96.7, -83.4 and -69.3 dBV for -40 to -20 dBm a tone, slopes of 1.5 to 2.8 dB/dB instead of 3, and IIP3
   rose from -5.0 dBm to 1.9 dBm with level. Bins at 20, 30, 80 and 90 MHz, where no product of any order
   falls, stood at -100 dBV to -120 dBV and grew about 1 dB/dB. Solver tolerance was not the cause: a
   configuration that set reltol to 1e-4 (not committed) changed no figure at -40 dBm or -30 dBm. A copy of
   the deck run to 220 ns (not committed) and measured from 120 ns to 220 ns put those bins 30 dB to 50 dB
   lower and the products at -129.3, -99.1 and -69.5 dBV for -40, -30 and -20 dBm, a slope of 3.0. The
   residue is a start-up transient of the IF path that grows with the RF level and still stands about
   70 dB under the IF tone between 20 ns and 120 ns. The measurement now takes the last 100 ns of the run,
   and ``make linearity`` adds ``two_tone_settled``, the same deck run to 220 ns. The sign-off's
   ``two_tone`` is unchanged and reads IIP3 low by the residue, which is the safe side of its row.

LO pins still creeping after enable falls
   A first version of the enable-step bench, 100 ns long, read a step of 0.478 deg on lo0 80 ns after the
   fall, and the phase still moved 0.0025 deg in the last 10 ns, although the halves of each window agreed
   within 0.003 deg. A copy of the deck that also saved the tail nets (not committed) showed the sources of
   the pairs that were conducting at 0.58 V before the fall, 1.04 V at 100 ns and 1.10 V at 400 ns. Enable
   low grounds the mirror line but leaves the steering switches as they were, so the sources of the running
   unit and dummies float and charge only through subthreshold current. The bench now runs to 400 ns and
   takes the step from its last ten LO periods. It also reports the drift from a window ending at 100 ns,
   0.020 deg to 0.029 deg on the worst line at the four corners (``make enable-step`` at commit 16a1d7d),
   so you can see that the step is not yet final.

Sign stage layout
-----------------

Capacitances in this section come from ``make extract``, which runs ``signoff extract signoff/sign_stage.toml
sign_stage`` and reads the netlist with ``layout/sign_stage_wiring.py``. Phases come from ``signoff sim
signoff/sign_stage.toml sign_sweep --corner tt`` on the extracted sign stage unless a line says otherwise.

Load vias past the end of the lo bars
   The first drawing (not committed) dropped each lo bar onto its load head through three vias centred on
   the head, but ended the bar 0.2 um past the head's middle, so the third via stood outside it.
   ``signoff run signoff/sign_stage.toml --only drc,lvs`` failed with m2.4_a in the KLayout deck (2) and
   met2.2 (10) and met2.5 - met2.4 (24) in Magic. The bars now end 0.7 um past the head's middle, and both
   decks are clean at commit 8274f06.

Sign states 0.35 deg apart
   At commit 8274f06 the sgn bars ran 0.55 um either side of the middle of the row, and each lo bar had only
   the sel bar of its own side beyond it. sel_p coupled 0.68 fF to lo_p and 0.38 fF to lo_n, and sel_n 0.65 fF
   to lo_n and 0.39 fF to lo_p. That feedthrough keeps its sign while the pairs invert theirs, so the codes
   with sign low read +0.175 deg and those with sign high -0.176 deg (phase error 0.180 deg, against
   0.0024 deg on the schematic with ``--schematic``; both with the drive then at 113 mV). In the element's
   ``phase_sweep`` at tt the amplitude spread rose from 0.230 dB with the schematic sign stage to 0.293 dB.
   The sgn bars now run 2.6 um from the middle, between each lo bar and the sel bar beyond it. At commit
   defad88 sel_p couples 0.37 fF to each lo net, sign_sweep reads 0.0063 deg, and the element's
   ``phase_sweep`` at tt reads 0.134 deg and 0.233 dB (0.132 deg and 0.230 dB with the schematic sign stage,
   ``signoff sim signoff/tandem_vane.toml phase_sweep --corner tt`` without and with the sign stage's layout
   key, commit b39ad2b). The lo wiring stayed at 12.6 fF a side.

Input swing short of the element's
   The first sign_sweep drive was the element's own swing, 113 mV a side from the source, and the gates swung
   only 82 mV. In the element the sign-stage gates swing 111 mV to 115 mV at tt (``phase_sweep``, commit
   b39ad2b), because the core's output pole already includes them. Here the source sees only the 1 kohm load
   and the gates, whose pole near 2 GHz takes 27 % of the drive. The drive is now 154 mV, which gives 114 mV
   a side at the gates at tt, 107 mV at ss_hot and 120 mV at ff_hot.

Sign sweep step
   The step of ``benches/sign_sweep.sp`` comes from runs of the deck at commit defad88 with only its tran
   line changed, against a 5 ps reference at tt. A 25 ps step keeps every code's error within 0.0028 deg of
   the reference and a 50 ps step does not (0.036 deg), so the deck steps at 25 ps: 5,354 timepoints and
   1.5 s to 2.2 s of analysis a corner, and 25 s for the whole ``signoff run signoff/sign_stage.toml`` with
   its fault.

   .. list-table::
      :header-rows: 1

      * - Step
        - Worst difference against 5 ps (deg)
        - Phase error (deg)
        - Timepoints
        - Analysis (s)
      * - 50 ps
        - 0.036
        - 0.039
        - 2,774
        - 0.7
      * - 25 ps
        - 0.0028
        - 0.0063
        - 5,354
        - 1.5
      * - 10 ps
        - 0.0004
        - 0.0038
        - 13,094
        - 3.3
      * - 5 ps
        - reference
        - 0.0037
        - 25,994
        - 4.9

Quad-gate load of the bench
   The bench loads each output with the mixer's LO coupling as its netlist gives it, a 0.5 pF MIM to about
   60 fF of quad gate. A DC operating point of one quad device (W = 24 um, nf = 2) at a gate of 1.5 V, a
   source of 0.5 V and a drain of 1.2 V gives Cgg = 18.9 fF at 1.43 mA, so the two devices on each quad
   gate hold about 38 fF and the 60 fF errs towards more load.

Mixer bias
----------

The mixer's bias generator (the gm replica, the Vgs multiplier of the quad gates and the reference pfet of
the bleeds) moved from the bias bank into the mixer, which now takes one reference current on mix_ref and one
off control on mix_off. The bias bank keeps the nfet sink xpbias_sink and drives mix_off from its disable
line through an inverter of its own. No size changed, so the element's figures stayed where they were. The
table gives the runs of ``signoff sim signoff/tandem_vane.toml BENCH --corner C`` on the tree of commit
4e9f03c, with the selector core extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - Conversion gain (dB)
     - IF leakage (dB)
     - Phase error (deg)
     - Amplitude spread (dB)
     - Power (mW)
   * - tt
     - 0.64
     - 7.65
     - 45.0
     - 0.132
     - 0.230
     - 20.3
   * - ss_cold
     - -0.94
     - 9.13
     - 42.6
     - 0.132
     - 0.222
     - 19.1
   * - ss_hot
     - 0.23
     - 7.62
     - 46.4
     - 0.139
     - 0.221
     - 19.4
   * - ff_hot
     - 2.12
     - 5.04
     - 47.5
     - 0.142
     - 0.240
     - 21.7

Every window settled. The model bench at tt gave a model agreement of 0.184 deg and a model amplitude spread
of 0.302 dB. ``make headroom`` on the same tree put the least Vds - Vdsat at 73.7 mV (ss_cold) and 22.5 mV
(ss_hot), both on xlo_source, which was the worst device before the move as well.

``make crossings`` on the same commit (*Crossed corners*) met every limit at every crossing. The least
conversion gain is 4.45 dB (ff, 1.71 V, 85 C, res and cap low, 225 mV of LO) and the least IIP3 -1.72 dBm
(ff, 1.89 V, -40 C, res and cap high), as before the move.

Model bias run with mix_ref open
   ``benches/model_bias.sp`` runs the bias bank alone. With the reference pfet gone from the bank, mix_ref
   would only hang on the drain of xpbias_sink, so the deck now holds mix_ref 1.17 V below vdd, where the
   mixer's own diode holds it. The tail weights do not depend on it.

Mixer layout
------------

Figures in this section come from ``signoff run signoff/mixer.toml --only drc,lvs`` and ``signoff sim
signoff/mixer.toml mixer_two_tone``, on versions of ``layout/mixer.py`` before commit ff37c41 that were not
committed, and on that commit.

Resistor bodies drawn 0.16 um short
   The first cut drew each res_high_po body 0.16 um shorter than the schematic's length, because Magic's
   technology file adds 0.16 um to the length that it reads. LVS then reported every resistor short by
   0.16 um (L = 1.2 um against 1.36 um for the termination, 9.84 um against 10 um for the gate bias), so
   the length that LVS compares is the drawn body. The bodies are now drawn at the schematic length, and the
   extraction names them sky130_fd_pr__res_high_po_0p35 and _5p73 with that length.

Gate straps too close to the tall source and drain straps
   With the poly gate bar 0.19 um below the diffusion, the met1 gate strap came 0.135 um from the source and
   drain straps of the 21 um fingers, whose contacts start lower in the diffusion (three m1.2 faults in the
   KLayout deck, twelve met1.2 in Magic). The bar now sits 0.27 um below the diffusion.

P diffusion too far from its well tap
   The first pfet rows used 30 um bleed fingers and 20 um and 21 um mirror fingers with one well tap at the
   top of the nwell, and Magic reported 50 LU.3 faults (P-diff more than 15 um from an N-tap). The bleeds are
   now two rows of 15 um fingers and the mirror fingers are 10 um to 10.52 um, each row between two well tap
   strips.

Off-grid contacts in xrf_source
   Eight fingers of 10.525 um put the contact columns 2.5 nm off the manufacturing grid (1,116 licon, 1,044
   mcon, 36 li and 18 met1 vertices in the KLayout deck). The fingers are 10.52 um, 84.16 um in all against
   the schematic's 84.2 um, which LVS accepts.

Conversion gain lost to the mixer's wiring
   The first floorplan put the pfets at the top and the quad in the middle, so quad_p and quad_n ran about
   150 um from the gm row to the bleeds and carried 163 fF and 159 fF of wiring. The extracted mixer then
   gave 4.10 dB of conversion gain at tt against 6.90 dB on the schematic, and 1.66 dB at ff_hot against
   4.80 dB, with the LO pins at 363 mV against 413 mV. The rows were reordered so that the quad stands just
   above the gm pair and the bleeds just above the quad, which brought quad_p and quad_n to 146 fF and
   141 fF and the gain to 4.55 dB at tt and 2.16 dB at ff_hot. Turning the DC block and the LO couplers so
   that their bottom plates face rf_in and the LO pins took gate_p from 131 fF to 117 fF and moved the gain
   by less than 0.02 dB. At commit ff37c41 the extracted mixer still gives about 2.3 dB less gain than
   its schematic at tt and 2.6 dB less at ff_hot. Most of the rest comes from the quad gates (49 fF and 52 fF
   of wiring on qg_p and qg_n beside about 60 fF of gate) and the LO pins (30 fF each), which together drop
   the LO at the pins from 413 mV to about 366 mV behind the 530 ohm source. IIP3 rises by 0.3 dB to 1.0 dB.

MIM spacing to the quad-gate spines
   The first drawing of the compact quad put the qg_p and qg_n spines 0.4 um and 0.6 um from the LO
   couplers' bottom plates. The KLayout deck reported two capm.2b_a faults (1.2 um from a bottom plate to
   other met3) and Magic 51 capm.11 faults (1.34 um from capm to unrelated met3). The couplers now stand
   1.2 um of met3 spacing from the spines (commit 5ea0f9d and later).

Gain lost to the first cut's routing channel, and its fix
   The first cut (commit ff37c41) carried every net on the channel of met3 trunks, so quad_p and quad_n
   held 146 fF and 141 fF, qg_p and qg_n 49 fF and 52 fF, and each LO pin 30 fF by ``signoff extract
   signoff/mixer.toml mixer`` at commit 9e94ffc. The extracted mixer gave 4.56 dB of conversion gain at tt
   and 2.17 dB at ff_hot against 6.90 dB and 4.80 dB on the schematic, and the element's ``two_tone`` at
   ff_hot fell under the 3 dB that the design review asks.

   Three changes brought the RF core back. quad_p and quad_n now run on local met3 spines from the gm row
   through the quad to the bleeds, with tracks no longer than each row, and the LO couplers stand on either
   side of the quad with the quad-gate spines between. The gm and bleed drains are contacted over their top
   0.8 um and drawn 0.29 um wide, against 0.36 um for every other column. The MIM top plates are contacted
   by a met4 cross, because Magic counts a full met4 plate over the bottom plate as about 0.09 fF/um² of
   wiring (23 fF on each LO coupler, 89 fF on the DC block).

   At commit bfae216 the extraction gives quad_p 53.6 fF, quad_n 55.7 fF, qg_p and qg_n 13.1 fF, lo_p
   13.3 fF, lo_n 13.8 fF and gate_p 42.0 fF. ``signoff sim signoff/mixer.toml mixer_two_tone --corner
   ff_hot`` then gives 3.85 dB, 0.95 dB under the schematic, with the LO pins at 396 mV against 413 mV,
   and ``signoff run signoff/mixer.toml`` at commit 297b329 gives 6.08 dB at tt, 0.82 dB under it. With
   this mixer the element's ``two_tone`` at ff_hot gives 3.90 dB (``signoff sim signoff/tandem_vane.toml
   two_tone --corner ff_hot`` at commit 297b329).
   The quad nets stay above 40 fF. About 15 fF of each lies against vdd and 6 fF against vss, 9 fF between
   quad_p and quad_n, and about 10 fF against the IF inside the quad. Contacting the drains over 0.8 um
   rather than 1.5 um, and narrowing them, moved the vdd and vss parts by only about 2 fF, so most of them
   do not come from the drain straps. On the extraction of commit b3bb59b, deleting every capacitor on quad_p and quad_n
   raised the ff_hot gain by 0.57 dB, and deleting those on the LO pins and quad gates by 0.32 dB (ngspice
   on copies of that run's own deck).

Gain steps
----------

The mixer takes three gain pins, gain2 (the most significant) to gain0, and sets one of eight IF gain
states from them, 1.5 dB apart, state 0 (all pins low) being full gain. Each side of the gm stage is 40
equal units (nfet_01v8, W 2.4 um, L 0.15 um, one finger each) on the side's gate. The units form eight
groups, and state k dumps groups 1 to k. A dumped group's drains go to the sink in place of the quad node,
so its RF current and its gate-drain leak leave together, and the kept fraction is exactly the unit count.

.. list-table::
   :header-rows: 1

   * - Group
     - Units a side
     - Dumped from state
     - Degeneration (res_high_po, L 0.75 um)
   * - 0
     - 12
     - never
     - 108 ohm, W 6.105 um
   * - 1, 2
     - 6
     - 1, 2
     - 217 ohm, W 3.015 um
   * - 3, 4
     - 4
     - 3, 4
     - 325 ohm, W 1.985 um
   * - 5, 6
     - 3
     - 5, 6
     - 433 ohm, W 1.47 um
   * - 7
     - 2
     - 7
     - 650 ohm, W 0.955 um

The states keep 40, 34, 28, 24, 20, 17, 14 and 12 units, so the largest quantisation error is 0.12 dB
(state 6). Every group has a degeneration resistor of its own, 1300 ohm a unit, drawn at one length with a
width in proportion to its units, so that the resistors' ratios hold over the corners. Each group's drains
meet an nfet pair, 0.6 um a unit towards the quad node and 1.2 um a unit towards the sink. Group 0 has the
same pair with its gates tied to vdd and vss, so every unit sees the same drain node.

Each of groups 1 to 7 has a twin group of as many units on vb_rf, degenerated like it, whose drains are
steered the other way. A dumped group's twin then carries the same DC into the quad node, so the quad and
its IF load carry the same current in every state, the bleed stays at 0.47 mA a side, and the quad-source
pole does not move. The sink carries the 28 units a side that are dumped or idle in every state. An nfet
from vdd (W 136 um) with its gate on vb_lo holds it near the quad nodes' mean, and 8 pF of MIM decouples
it. A static CMOS decoder (48 devices) makes the seven thermometer lines dump1 to dump7 and their
complements keep1 to keep7 from the pins. mix_off high turns off the units, the twins and the sink with
the rest of the mixer.

The testbench ``mixer_gain_steps`` (the mixer alone, as ``mixer_two_tone`` biases it, one -30 dBm tone at
2.45 GHz) steps the states at 40 ns and then every 30 ns, and measures each over the last IF period of
its slot. ``measure/gain_steps.py`` gives each state's gain and IF phase against state 0, the gain's error
from 1.5 dB a state, the IF common mode, and the quad current from (vdd - common mode) against state 0.

The figures of ``mixer_gain_steps`` on the extraction of commit c2e79c8 (``signoff sim``, one corner at a
time) are below. The gain error includes the quantisation of each state. The quad current and the IF
common mode are the largest change from state 0 over states 1 to 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error (dB)
     - IF phase change (deg)
     - Quad current
     - IF common mode
     - Unsettled windows
   * - tt
     - 0.129 (state 7)
     - 0.679 (state 7)
     - 0.08 %
     - 0.43 mV
     - 0
   * - ss_cold
     - 0.106 (state 7)
     - 0.784 (state 7)
     - 0.09 %
     - 0.49 mV
     - 0
   * - ss_hot
     - 0.129 (state 7)
     - 1.193 (state 7), over the 1 deg row
     - 0.07 %
     - 0.39 mV
     - 0
   * - ff_hot
     - 0.156 (state 7)
     - 0.562 (state 7)
     - 0.06 %
     - 0.30 mV
     - 0

Every state's gain error lies between -0.09 dB and +0.16 dB at every corner. It departs from the state's
quantisation by up to 0.12 dB (state 7 at ff_hot), more for the higher states.

State 0 keeps the mixer's rows. ``mixer_two_tone`` on the extraction of commit e7fe7b3 (``signoff sim``, one
corner at a time) gives the figures below, beside the conversion gain of the CI run of commit 024939c and
the tt run of commit 7ac31dd before the gain steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conversion gain (dB)
     - Before (dB)
     - IIP3 (dBm)
     - Supply (mA)
     - Unsettled windows
   * - tt
     - 5.20
     - 6.08
     - 0.81 (0.15 before)
     - 4.43 (2.73 before)
     - 0
   * - ss_cold
     - 6.88
     - 7.84
     - -0.07
     - 4.18
     - 0
   * - ss_hot
     - 4.55
     - 5.90
     - 0.82
     - 4.38
     - 0
   * - ff_hot
     - 3.35
     - 3.83
     - 1.56
     - 4.70
     - 0

The twins and the sink add about 1.7 mA to the supply, about 3 mW at 1.8 V.

Headroom of the drain switches
   The quad-side switches are 0.6 um a unit, sized for about 0.1 V of drop at ss_cold. On the schematic
   of commit f0327eb (``statedc``, state 0, the sizes of today's quad-side switches) the quad nodes' mean
   sits at 0.629 V at ss_cold, group 0's drains at 0.531 V (97 mV of drop) and group 1's at 0.526 V
   (103 mV), which leaves the gm units about 0.48 V of Vds over their degeneration. Their junctions and
   channels load the quad nodes with the gm drains behind them, and state 0's conversion gain in
   ``mixer_two_tone`` is least at ff_hot, 3.35 dB against the 3 dB of the mixer_gain row.

Dumped drains at vdd
   The settled plan steered a dumped group's drains to vdd. A 2.4 um unit at L 0.15 um carries 30 uA at
   0.35 V of Vds and 46.6 uA at 0.95 V (tt, DC sweep of the kit's model), so a unit dumped through a switch
   to vdd, whose source sits near 1.0 V, carries about half as much again as a kept one. By estimate from
   that sweep, this takes about 0.7 dB more off state 7 than its unit count, and it moves the DC of the
   kept units with the state. The dumped drains now go to the sink, whose 56 units of current are the same
   in every state, so its voltage does not move. On the schematic (``statedc``, a 30 ns run of the
   ``mixer_two_tone`` bias) a dumped group's drains sit 6 mV below a kept group's at tt, 19 mV at ss_cold,
   4 mV at ss_hot and 4 mV above at ff_hot.

gm current 17 % low with a 6 um replica
   The replica was one 6 um finger, and the 2.4 um units ran 17 % below its density at the same gate and
   source, so the gm current fell from 1.24 mA to 1.03 mA a side and the IF common mode rose by 0.14 V at
   tt. The replica is now two units over a copy of group 7's resistor, fed 66 uA.

A source node shared by every group
   With the 40 units of a side on one degeneration node, as the plan had them, ``mixer_gain_steps`` on the
   schematic at tt moved the IF phase by 1.44 deg at state 7 (0.38 deg at state 1, rising with every
   state). The kept units' drains follow the quad node, the dumped ones the sink, and both feed the shared
   source node through their output conductance, which is large at L 0.15 um (gm/gds near 11). Runs of 80 ns
   at states 0 and 7 on copies of the schematic located it. With ideal thermometer lines the change was
   1.36 deg, and a sink decoupled by 100 pF left it there. A degeneration node held at its DC voltage took it to
   -0.15 deg, a resistor for each gm group to 0.91 deg, and one for each gm group and each twin group to
   -0.005 deg. Every group and twin group now has its own.

Gain lost to the drain switches
   The switches load the quad nodes with their channels and junctions, and the gm drains behind the
   switches come with them. At 0.8 um a unit the schematic lost 0.9 dB at tt, and the first drawn cut gave
   4.35 dB at tt against 6.08 dB before. The quad-side switches are now 0.6 um a unit (about 0.1 V of drop
   at ss_cold), and the degeneration was lowered from the 1600 ohm a unit of the old 40 ohm a side to
   1300 ohm, which gives back about 0.6 dB of gain for about 0.5 dB of IIP3. ``mixer_two_tone`` at ff_hot
   went from 2.79 dB (degeneration 1600 ohm a unit) to 3.37 dB.

Thermometer lines beside the gm gates
   The packed gate tracks put dump1 beside gate_p over about 40 um (4.6 fF). Each step of dump1 kicked the
   gm gate, which settles through 11 kohm onto 2 pF, so state 1 read 0.7 % more quad current and 17 uA
   more supply than state 0 at tt. The gm rows now run gate_p, gate_n, vss and vdd nearest the devices and
   the lines after them, the twin rows vb_lo, vb_rf and vss, and gate_p couples to no line.

The sink's RF voltage
   With the track order changed, ``mixer_gain_steps`` at tt moved the IF phase by 1.99 deg at state 7 on
   the extraction. An AC run of copies of that extraction, without LO, with the quad's source current
   probed, reproduced it (2.14 deg) and split it by group: group 0 led every other group by 2.6 deg to
   3.7 deg. Driving the gm gate from an ideal source took 0.7 deg of it (the gm gate is shared, so the kept
   units' gate-drain current reaches the dumped units too), and decoupling the sink by 100 pF alone left
   0.11 deg: the dumped RF current flows through the sink, and the sink couples back into the quad nodes
   through its wiring (7 fF to quad_p, 0.56 deg of the 2.14 deg) and through the idle switches. The sink is now decoupled by 4 pF (1 pF gave
   1.45 deg, 2 pF 0.93 deg and 4 pF 0.50 deg in the AC run), the sink-side switches are twice the
   quad-side ones, which halves the RF on a dumped group's drains, the switches hang from the row top, so
   that no strap runs beside another for long, and the sink and degeneration tracks keep a free height from
   the quad tracks. The AC run then read 0.49 deg at state 7 and the transient at tt 0.74 deg, and the
   transient at ss_hot 1.22 deg, so the decap was doubled to 8 pF (0.27 deg in the AC run at tt). At
   ss_hot that only moved it to 1.19 deg.

IF phase at state 7 at ss_hot (open)
   With the sink decoupled, states 1 to 4 move the IF phase by at most 0.12 deg at every corner, and
   states 5, 6 and 7 add 0.27 deg, 0.49 deg and 0.35 deg at ss_hot (0.18 deg, 0.36 deg and 0.21 deg at
   ss_cold), so groups 5, 6 and 7 lag the others by 0.09 deg to 0.17 deg a unit dumped. These are the groups
   whose units carry the most drain parasitics each: a 3-unit group has one drain column for a single
   finger, which gives it a third more gm drain junction a unit, and group 7 carries 1.0 fF of drain
   wiring a unit against 0.7 fF for group 0. An AC run at tt put about 2.1 deg on each fF a unit of drain
   capacitance, through the quad-side switch of each unit. The row of 1 deg is met at tt, ss_cold and
   ff_hot and missed at ss_hot (1.19 deg), and stands in ``signoff/pending``. The next step is
   to give every group the same drain parasitics a unit, in the diffusion and in the wiring, and to check
   it with the AC run before the transient.

A planted fault too weak at ss_hot
   The gain steps' planted fault first exchanged the thermometer lines of groups 1 (6 units) and 3
   (4 units). On a patched copy of commit c2e79c8 it read gain errors of 0.415 dB at tt, 0.460 dB at
   ss_cold, 0.340 dB at ff_hot and 0.286 dB at ss_hot, under the 0.3 dB row there, because group 1's twin
   still joins the quad in state 1 and its two extra units of DC raise the quad current by 7.5 %. The fault
   now exchanges groups 1 (6 units) and 7 (2 units), so states 1 to 6 keep four units too many.
   On a patched copy of commit e3e6649 (LVS matched) it reads 1.750 dB at tt, 1.832 dB at ss_cold,
   1.437 dB at ss_hot and 1.613 dB at ff_hot, at state 6 each time, with every window settled.

Supply current and the input match in every state
   An AC run of the extracted mixer at tt (commit c2e79c8, ``mixer_two_tone``'s bias with the LO held at
   its common mode, 50 ohm source) reads the rf_in reflection at 2.45 GHz between -22.37 dB (state 0) and
   -22.92 dB (state 7), and the worst from 2.4 GHz to 2.5 GHz at -22.21 dB (state 0). The supply current at
   that operating point is 4.390 mA in every state, because a dumped group and its twin only trade places.
   With the RF tone running, ``mixer_gain_steps`` reads states 1 to 7 up to 3.2 uA (0.07 %) above state 0
   (ss_hot), and up to 1.6 uA at tt.

LO at rf_in
   The 4.8 GHz LO at rf_in (``lo2_rf_in_dbm`` of ``mixer_two_tone``, into 50 ohm) before, in the CI run of
   commit 731fff9, and after:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before (dBm)
        - After (dBm)
      * - tt
        - -53.66
        - -58.28
      * - ss_cold
        - -52.47
        - -58.18
      * - ss_hot
        - -54.84
        - -60.88
      * - ff_hot
        - -55.01
        - -58.99

   The element's own ``two_tone`` read -52.26, -49.93, -53.45 and -56.37 dBm before and has not been run
   with this mixer. The figures after come from ``mixer_two_tone`` on the extraction of commit e7fe7b3,
   whose sink decap was 4 pF. The sink carries no RF in state 0.

Size and device count
   The extracted mixer holds 412 MOSFETs (eight of them the shorted dummies at the row ends), 46 resistors,
   11 MIM capacitors and 1,112 wiring capacitors, against 139, 27, 9 and 169 before, and measures
   127.90 um by 279.37 um (35,731 um²) against 98.70 um by 178.59 um. ``mixer_two_tone`` took 653 s of
   analysis at tt against 125 s before (ss_cold 828 s, ss_hot 679 s, ff_hot 703 s), and
   ``mixer_gain_steps`` (250 ns at a 5 ps step) took 591 s to 615 s a corner.

Control logic
-------------

Figures in this section come from ``python3 -m logic flow`` on the phase register at sky130hd's slow and
fast corners, 5 % derate.

Detailed placement failed on a fixed 45 um die
   A die of 45 um a side left about 34 um of core for 82 instances, and detailed placement could not
   legalise three flops (DPL-0036). The die is now sized from a core utilisation of 30 % with a 4 um margin,
   which gives 62.3 um a side.

sdo missed its clock-to-output budget at the slow corner
   With 1.0 ns budgeted from the mean sclk arrival to sdo, the slow corner missed by 0.17 ns. The
   falling-edge flop with reset (dfrtn_1) takes 0.83 ns from clock to output at ss, 100 °C, 1.60 V and
   has no larger size to swap in. The sdo budget was raised to 1.3 ns and the early skew allowed between
   neighbours cut from 1.0 ns to 0.5 ns, so the sdi budget stays within half the 5 ns period. Setup slack at
   the slow corner is now 0.031 ns.

Pin timing read with ideal clocks
   The first pin-referred report gave an sdi setup of 0.61 ns, because the session that counts budgets from
   the clock pins never propagated the clocks, and the tree's 0.5 ns latency was missing. That branch of the
   constraint file now sets propagated clocks once the tree is built, and the sdi setup reads 0.13 ns.

The kit's cell models stop Icarus
   The timing view of sky130_fd_sc_hd__lpflow_bleeder_1 without power pins has a specify path to a VPWR
   pin that its module lacks, and Icarus stops elaborating the whole library on it. The gate-level run
   compiles a run-time copy of the models without that line. Icarus also reports the SDF header's empty
   typical voltage and temperature as errors and reads interconnect delays only with -ginterconnect, so the
   run fills those header triples and compiles with -gspecify -ginterconnect.

Mixed-signal
------------

Figures in this section come from the cosim bench (``signoff sim signoff/tandem_vane.toml cosim`` at commit
035b798, one ``--out`` folder a corner) and from trial decks made from its run folders.

phase_register never reset
   The first deck held rst_n low from the start. Icarus saw no falling edge, because d_cosim hands it the
   level at the first event, so the register never reset and every pin stayed at the 0 that d_cosim puts out
   before Icarus reports anything. rst_n now starts high and falls at 0.5 ns, and the reset state is checked
   in its own window before the first load.

Time reversal in the Icarus shim
   With the register's output delay at 10 ps, ngspice reported "time reversal in Icarus Shim VPI" at most
   loads. d_cosim cuts back a step whose end lies more than the output delay after the register's output,
   and Icarus has already run to that end. The delay was raised to 100 ps, above the 25 ps largest step.

Two runs on different time grids
   The reference deck first drove the pins from PWL sources with no register in it. It took different time
   steps from the register's run (sdo and the register's events add breakpoints), and linear interpolation
   of the 2.4 GHz output between 25 ps points differs by up to 9 mV between the grids. Code 31 then differed
   by 0.072 deg. The register now runs in the reference deck too, driving nothing, and the two runs agree
   within 0.0003 deg at every corner.

Slow wake from the reset state
   Reset leaves enable low, and d_cosim holds every output at 0 at the operating point, so every
   register-driven run starts with the element disabled. When the first load raises enable, iref alone
   recharges the tail mirror line, and the sign-stage output stays near zero for about 55 ns. The mixer's
   bias was slower still. mix_ref fell from 1.8 V to 0.63 V over about 300 ns, because only the 39 uA
   reference sink discharged the gates of the mixer's pfet mirror (the bleed pfets alone are 2 x 480 um
   wide), and vb_rf rose only between 210 ns and 320 ns. Until then the quad carries little current and its
   gate capacitance loads lo_p and lo_n differently. At tt the register's codes 0, 1, 15 and 16 read 3.9 deg
   to 4.1 deg from phase_sweep's, at 175 ns to 280 ns after enable rose, and code 31 (315 ns) still drifted
   by 0.11 deg between its halves. With the first word held for five word times (175 ns), settled_cosim
   failed at every corner, on code 31 at tt (0.110 deg), ss_cold (0.470 deg) and ss_hot (0.138 deg) and on
   code 16 at ff_hot (0.103 deg). The logic is not the cause, because the PWL reference shows the same
   drift. The mixer's reference is now 156 uA into a diode four times as wide (*Design notes*, Standby,
   Mixer slow to wake), so mix_ref follows within about 40 ns. What remains is the gm gate bias through
   11 kohm onto 2 pF, and at ss_cold the sign-stage phase still moved 2.7 deg about 230 ns after the load
   as the quad came on (a trial with the first word held for 16 word times, on the wider diode). The first
   word is now held for eight word times (280 ns).

An sclk edge inside each window
   With the load a quarter period after a word's last bit, every 2.08 ns window held one sclk edge. Each
   edge is a breakpoint at which ngspice cuts its step to 2.5 ps and then lets it grow back to 25 ps, so the
   integration error differs between the window's halves. In the 16-word trial at ss_cold the sign-stage
   phase stood still to 0.001 deg over 40 ns, and yet its halves differed by a steady 0.082 deg, with the
   same value from a fit on the stored samples as from the resampled one. The load now comes 4.79 ns after
   the word's last rising sclk, in the low half of sclk, so the window before it lies wholly between the
   falling edge and the next rising one. That also gives the load the 2.66 ns after the last rising sclk
   that the register's timing asks for, which the quarter period (1.25 ns) did not.

Two runs one after the other
   The reference run took its PWL instants from the register's run, so the two ran in series, about 20
   minutes of wall time a corner on the shared machine and the longest single job of the sign-off. The PWL
   pins are now placed from the schedule and the bridges' delays (210 ps after each source edge starts),
   both runs go side by side, and the edge offset against the register's own crossings is a row (at most
   25 ps, one time step). At tt on the benches of commit 048de88 the offset read 12.5 ps, the largest
   phase difference 0.00007 deg, and every window settled within 0.014 deg (analysis times 679 s and 501 s,
   side by side beside ``make crossings``).

Wake held in words once the word grew to 10 bits
   The first word was held for eight word times, 280 ns with the 7-bit word. The gain bits make each word
   50 ns, so the same count held it 400 ns, and the CI run of codes 0, 1, 15, 16 and 31 grew from 460 ns to
   655 ns. The first word is now held for a duration, COSIM_WAKE in ``measure/schedule.py``, set from the
   trials below to 260 ns, and the last word, which has no next word to wait for, is held 10 ns instead of a
   whole word. The run is 475 ns, 15 ns longer than with the 7-bit word, because the measured wake leaves
   less than the 60 ns that the four longer words add. ``signoff sim`` of the bench at commit 0c5f891 took
   1,380 s of analysis time for its two decks at tt and 1,437 s at ss_cold, with 41,184 and 41,181
   timepoints, against 1,016 s and 1,268 s with 39,856 and 39,864 timepoints for commit 7ac31dd on the same
   machine. The timepoints follow the run's length, but the analysis time rose more, by 36 % at tt. The two
   ss_cold wake trials below, whose decks differ only in the mixer, took 706 s and 688 s for the register's
   deck, so the gain-step mixer does not explain it. Other jobs shared the machine during every one of these
   runs.

Quad turning on after the LO had settled
   Trial runs of the register's deck alone, on copies of commit 0da37a6 (the element with the gain-step
   mixer of commit fc034f1) with the first word held 400 ns and codes 0 and 1 only, saved mix_ref, vb_rf,
   gate_p, quad_p and qg_p beside the sign-stage output. The output passed the settling check from about
   145 ns after the load, but a second step followed. The bias bank's mirror line takes about 110 ns to
   recover from enable low, so mix_ref only falls between 90 ns and 130 ns after the load. The bleed pfets
   then pull quad_p to the supply (1.71 V at ss_cold), while the gm gates still sit near 0 V and follow vb_rf
   through 11 kohm onto 2 pF. The quad stays off until the gm units draw more than the bleed, and then quad_p
   falls from 1.64 V to 0.79 V within 20 ns (230 ns to 250 ns at ss_cold). The quad's gate capacitance
   returns to lo_p and lo_n, and the phase moves about 4 deg. A window on that step reads 0.63 deg between
   its halves at ss_cold and 0.53 deg at ss_hot, far over the 0.1 deg of the check. The same trial on the
   mixer before the gain steps (a copy of commit b9a374f with the mixer instance on its old nine pins) showed
   the step about 15 ns earlier. Half-window
   steps of the window that ends the given time after the load, at the sclk phase of the bench's loads:

   ========= ================== ================== ==================
   Hold (ns) ss_cold            ss_hot             ff_hot
   ========= ================== ================== ==================
   100       0.183 deg 0.413 dB 0.149 deg 0.367 dB 0.176 deg 0.327 dB
   145       0.019 deg 0.035 dB 0.027 deg 0.044 dB 0.015 deg 0.043 dB
   200       0.008 deg 0.002 dB 0.010 deg 0.004 dB 0.235 deg 0.009 dB
   235       0.007 deg 0.000 dB 0.535 deg 0.062 dB 0.010 deg 0.001 dB
   245       0.632 deg 0.072 dB 0.050 deg 0.006 dB 0.006 deg 0.001 dB
   250       0.093 deg 0.009 dB 0.033 deg 0.004 dB 0.004 deg 0.001 dB
   260       0.033 deg 0.004 dB 0.018 deg 0.003 dB 0.001 deg 0.001 dB
   280       0.012 deg 0.003 dB 0.006 deg 0.002 dB 0.001 deg 0.001 dB
   ========= ================== ================== ==================

   A hold of 170 ns would have put every later window of the CI set between the steps at ss_cold, but the
   step moves with the corner (ff_hot near 200 ns, ss_hot near 235 ns) and with any change to the mixer's
   bias, so the first word is held until the step has passed at ss_cold, the latest corner. At 260 ns every
   window that follows reads at most a third of the limit. The wake itself is the mixer's and the bias
   bank's, and was not changed here. The code step to code 1 with gain state 7 came within 0.006 deg of its
   final phase 10 ns after its load at ss_cold, which sets the last word's hold. The quad node still creeps
   after the step, so in ``make cosim`` at commit 0c5f891 (tt) code 0 read 0.43 deg from phase_sweep, code 1
   0.056 deg and code 2 0.023 deg, the register and the PWL run alike. Code 16, loaded with gain state 3,
   lay 0.009 deg from phase_sweep's state 0, like its neighbours.
