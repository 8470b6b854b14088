tandem-vane datasheet
=====================

tandem-vane is the LO path of one receive element in an eight-element 2.4 GHz beamforming receiver, with the
element's downconversion mixer, on SKY130. You feed it sixteen LO phases 22.5° apart and a 5-bit phase code.
A current-mode interpolator selects one phase, or the midpoint of two neighbouring phases, between 0° and
180°. A sign stage adds 180° when asked, and the result drives a resistively degenerated Gilbert mixer that
brings a 2.45 GHz RF signal down to a 50 MHz IF. The 32 codes give LO phases on an 11.25° grid, and no error
is trimmed.

The circuit uses the PDK's nfet_01v8 and pfet_01v8 at 1.8 V, res_high_po loads and MIM capacitors. The
selector core (the selector, its dummy array and its load), the sign stage and the mixer are drawn, and the
bias bank is a schematic. Every figure of the element is taken with the three drawn blocks as extracted by
Magic and the bias bank from its netlist, with estimated loads on the routes between the blocks.

Block diagram
-------------

::

   lo0..lo15 ────►┌──────── selector_core (drawn) ────────┐ sel_p/n ┌────────────┐ lo_p/n ┌───────────────┐
   16 phases      │ selector: 9 pairs x 2 units, 1 kohm    ├────────►│ sign_stage ├───────►│ mixer (drawn) ├──► if_p, if_n
   via 100 ohm    │ dummy_array: a dummy beside each unit, │         │  (drawn)   │        │ with its own  │
                  │ seven balance pairs                    │         └─────▲──────┘        │ bias, 8 gain  │◄── rf_in (50 ohm)
                  └───────────────────▲────────────────────┘               │ sign tails    │ states        │
                  ┌───────────────────┴───────── bias_bank ──────────────────┴──────┐        └───▲───────▲───┘
   iref ─────────►│ iref mirror, 32 steered unit tails, steering logic with standby,├────────────┘       │
                  │ sign tail, mixer reference                                      │ mix_ref, mix_off    │
                  └──────────────────────────────────────▲──────────────────────────┘                     │
                                                         │ en_a[8:0], en_b[8:0], sign, standby, enable    │ gain2..gain0
   sclk, sdi, ───►┌─────────── phase_register (sky130hd, hardened with OpenROAD) ──────────────┐          │
   load, rst_n    │ 10-bit shift register, decoder, holding register, falling-edge sdo          ├──► sdo   │
                  │                                                                             ├──────────┘
                  └─────────────────────────────────────────────────────────────────────────────┘

Each of the 18 selector units has a dummy twin on the same two LO lines, and one tail source of 0.2 mA
serves both. Series switches steer the current to the unit or to its twin, so every slot holds one
conducting and one idle pair in every code, and the load on each LO line does not change as the code steps.
Seven balance pairs, whose dummies always conduct, give every LO line the same two pair sides. Weights come
from unit count, so an interpolated code is the phasor midpoint of two equal units.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V nominal
   * - lo0 to lo15
     - input
     - LO phase k at k × 22.5°, 2.4 GHz, DC-coupled, driven from 100 Ω
   * - rf_in
     - input
     - RF, single-ended, terminated on chip in 50 Ω and DC-blocked
   * - if_p, if_n
     - output
     - IF, differential, 50 MHz
   * - en_a0 to en_a8, en_b0 to en_b8
     - input
     - tail enables of unit a and unit b of pair k, 1.8 V CMOS levels
   * - sign
     - input
     - high adds 180°, 1.8 V CMOS levels
   * - enable
     - input
     - low turns every current off, 1.8 V CMOS levels
   * - standby
     - input
     - high turns the sign stage and the mixer off and steers every tail to its dummy, 1.8 V CMOS levels
   * - gain2 to gain0
     - input
     - IF gain state 0 to 7 (gain2 most significant), 1.5 dB a state down from state 0 (all low), 1.8 V CMOS
       levels
   * - iref
     - input
     - reference current, sunk by a diode-connected nfet

Code map
--------

The code c (0 to 31) sets ``sign`` from c[4] and the tail enables from k = c[3:0]. The phase register
(see Control interface) applies this map, and you can also drive the pins from your own logic. Exactly
two tail enables are high in every code.

.. list-table::
   :header-rows: 1

   * - Code bits
     - Pins asserted
   * - c[4] = 1
     - ``sign``
   * - k = c[3:0] even
     - ``en_a{k/2}`` and ``en_b{k/2}``
   * - k = c[3:0] odd
     - ``en_a{(k-1)/2}`` and ``en_b{(k+1)/2}``

The ideal phase of code c is c × 11.25°. Pair p (0 to 7) takes lo{p} on its positive gate and lo{p+8} on its
negative gate. The ninth pair (p = 8) takes lo8 on its positive gate and lo0 on its negative gate, which is
the inverted 0° phase. The IF phase moves the other way, by −11.25° a code, because the IF is the RF less the
LO.

Control interface
-----------------

The element's code pins are driven by the phase register, ``rtl/phase_register.sv``, a synthesisable
SystemVerilog block hardened on sky130hd with the stock OpenROAD flow and placed by the chip beside the
element. A 10-bit word enters at ``sdi`` on each rising ``sclk``, most significant bit first, and a rising
``load`` copies the decoded word into a holding register whose flops drive the element's pins. Every pin
therefore changes once, at ``load``, and nothing on the pins moves while a word is shifted. *Phase register*
gives the design and its verification in full.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - sclk
     - input
     - shift clock, ``sdi`` sampled on the rising edge
   * - rst_n
     - input
     - asynchronous reset, active low: code 0 and gain state 0 with ``standby`` high and ``enable`` low,
       ``sdo`` low
   * - sdi
     - input
     - serial data, most significant bit first
   * - load
     - input
     - a rising edge copies the decoded word to the outputs
   * - sdo
     - output
     - serial data to the next element's ``sdi``, launched on the falling ``sclk``
   * - en_a[8:0], en_b[8:0], sign, standby, enable
     - output
     - to the element's pins of the same names
   * - gain[2:0]
     - output
     - to the element's pins gain2 to gain0

.. list-table::
   :header-rows: 1

   * - Word bits
     - Field
   * - 9 to 5
     - code[4:0], code[4] shifted first
   * - 4
     - standby
   * - 3
     - enable
   * - 2 to 0
     - gain[2:0], the IF gain state, gain[2] shifted first

For an array, chain ``sdo`` of each element to ``sdi`` of the next and share ``sclk`` and ``load``. Shift 80
bits, the word for the last element first, and raise ``load`` once, so that all eight elements change code
at one edge. Because ``sdo`` leaves on the falling edge, the next element has about half an ``sclk`` period
of hold margin, and the skew allowed between neighbouring elements is mostly on the late side. Release
``rst_n`` while ``sclk`` and ``load`` are idle.

After reset the element is powered down (``enable`` low). The first word that raises ``enable`` starts the
bias bank's mirror line from ground, and the mixer's bias follows it. The quad's gate capacitance loads the
sign stage, so the LO phase at the mixer moves by about 4° when the quad turns on, about 250 ns after the
load at ss_cold. Load the first word at least 300 ns ahead of the first measurement. The mixed-signal bench
holds it for 260 ns.

.. generated control: begin
..   Written by python3 -m measure.datasheet from a sign-off run. Rerun it rather than editing this block.

The timing and the hardened block's figures come from the whole sign-off of commit a942736 with configuration
``signoff/tandem_vane.toml``, bench ``flow``, which runs the stock flow on sky130hd and times the routed block
at its slow and fast corners. Each timing figure is the worse of the two corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - sclk period, at least (ns)
     - 5
   * - sdi setup before the rising sclk (ns)
     - 0.11
   * - sdi hold after the rising sclk (ns)
     - 0.34
   * - sdo delay after the falling sclk, least (ns)
     - 0.42
   * - sdo delay after the falling sclk, greatest (ns)
     - 1.73
   * - load rising after the last rising sclk, at least (ns)
     - 2.58
   * - next rising sclk after load rising, at least (ns)
     - -0.13
   * - sclk skew allowed, next element earlier, stated (ns)
     - 0.50
   * - sclk skew, next element earlier, computed limit (ns)
     - 0.66
   * - sclk skew allowed, next element later, stated (ns)
     - 2.00
   * - sclk skew, next element later, computed limit (ns)
     - 2.75

.. list-table::
   :header-rows: 1

   * - Hardened block
     - Value
   * - setup slack, slow corner (ns)
     - 0.034
   * - hold slack, slow corner (ns)
     - 0.530
   * - setup slack, fast corner (ns)
     - 0.426
   * - hold slack, fast corner (ns)
     - 0.127
   * - detailed-route DRC violations
     - 0
   * - nets breaking the antenna rule
     - 0
   * - cells, fill, taps and decaps left out
     - 101
   * - cell area (um2)
     - 1,391.3
   * - block width (um)
     - 66.7
   * - block height (um)
     - 66.7
   * - block area (um2)
     - 4,452.9
   * - gate-level chain of eight, failed checks
     - 0
   * - gate-level chain of eight, checks
     - 3108
   * - RTL logic bench, failed checks of all
     - 0 of 57879

The mixed-signal figures come from the same run, bench ``cosim``. Source: extracted selector_core, sign_stage
and mixer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase through the register against PWL pins, worst code (deg)
     - States whose pins differ from the code map
     - sclk edges with a wrong sdo
     - Unsettled windows
   * - tt
     - 0.000192
     - 0
     - 0
     - 0
   * - ss_cold
     - 0.000577
     - 0
     - 0
     - 0
   * - ss_hot
     - 0.000356
     - 0
     - 0
     - 0
   * - ff_hot
     - 7.31e-05
     - 0
     - 0
     - 0

.. generated control: end

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.71 V to 1.89 V
   * - Temperature
     - −40 °C to 85 °C
   * - LO frequency
     - 2.4 GHz, sixteen phases 22.5° apart
   * - LO common mode
     - 1.4 V ± 0.05 V
   * - LO amplitude
     - 250 mV ± 25 mV peak on each line, from a 100 Ω source
   * - RF input
     - 2.45 GHz from a 50 Ω source
   * - IF load
     - 0.3 pF on each side (rated load)
   * - Reference current into iref
     - 50 µA
   * - Code pins
     - 1.8 V CMOS levels

The sign-off runs every bench at the four corners below. The code pins are driven through 1 kΩ with 100 ps
edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 85 °C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 85 °C
     - low

Performance
-----------

Phase and amplitude are taken differentially at the sign-stage output, which is the mixer's LO port. For each
code the last five LO periods of its slot are projected onto 2.4 GHz cosine and sine references. The error of
code c is its phase less c × 11.25°, wrapped to ±180°, and the common offset (the circular mean of the 32
errors) is removed. At the IF output the error of code c is its phase plus c × 11.25°. A window counts as
settled only if its two halves agree within 0.1° and 0.05 dB, and the project's own rows hold the count of
unsettled windows at zero.

The Source column names the blocks that each run simulated as extracted by Magic (capacitance only). The
blocks it does not name, and the bias bank always, come from their schematics. The column is read from the
cells that each run simulated. Note that the sign-off's own ``table.md`` and ``values.csv`` label every row
"schematic" while any listed block has no layout. The specification states the mismatch rows on the
schematic transistors. They run here on the extracted blocks, whose devices carry the same mismatch.

.. generated rows: begin
..   Written by python3 -m measure.datasheet from a sign-off run. Rerun it rather than editing this block.

Every figure in this table comes from the whole sign-off of commit a942736 with configuration
``signoff/tandem_vane.toml`` (``signoff run``), read from its ``spec/values.csv``. The least and greatest
values are taken over the runs named in the Runs column, and the typical value is the one at tt. The status is
the sign-off's own verdict on the row.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 6 10 10 10

   * - Row
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Unit
     - Runs
     - Source
     - Status
   * - Whole element: IF phase over 32 codes, common offset removed
     - at most 4
     -
     - 0.307
     -
     - deg
     - tt
     - extracted selector_core, sign_stage and mixer
     - met
   * - Two-tone IIP3, available power, tones at 2.45 and 2.46 GHz
     - at least -8
     - -0.638
     - 0.404
     - 1.37
     - dBm
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Two-tone IIP3, stretch goal
     - at least -3
     - -0.638
     - 0.404
     - 1.37
     - dBm
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met (stretch)
   * - Whole element: conversion gain, RF port to differential IF
     - at least 0
     - 3.52
     - 6.02
     - 7.71
     - dB
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Verilog-A model against the transistors, phase for each of 32 codes
     - at most 1.5
     - 0.0222
     - 0.0265
     - 0.0385
     - deg
     - 4 corners
     - model, fitted to the extracted selector_core, sign_stage and mixer
     - met
   * - Phase error over 32 codes, common offset removed (sign-stage output)
     - at most 4
     - 0.0204
     - 0.0257
     - 0.0362
     - deg
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Phase error over 32 codes, stretch goal
     - at most 2
     - 0.0204
     - 0.0257
     - 0.0362
     - deg
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met (stretch)
   * - Output amplitude spread over 32 codes (sign-stage output)
     - at most 1
     - 0.166
     - 0.172
     - 0.178
     - dB
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Phase disturbance at the LO inputs over all code steps, worst input
     - at most 0.5
     - 0.00867
     - 0.0114
     - 0.0127
     - deg
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Supply power, worst code, typical
     - at most 36
     -
     - 23.7
     -
     - mW
     - tt
     - extracted selector_core, sign_stage and mixer
     - met
   * - IF output with all tails off, below the on level
     - at least 30
     - 64.7
     - 67.6
     - 71.1
     - dB
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Mismatch sigma of the phase error, code 1, offset over 32 codes
     - at most 1.5
     -
     - 0.0309
     -
     - deg
     - tt, sigma of 30 samples
     - extracted selector_core, sign_stage and mixer
     - met
   * - Mismatch sigma of the phase error, code 10, offset over 32 codes
     - at most 1.5
     -
     - 0.0138
     -
     - deg
     - tt, sigma of 30 samples
     - extracted selector_core, sign_stage and mixer
     - met
   * - Mismatch sigma of the phase error, code 19, offset over 32 codes
     - at most 1.5
     -
     - 0.0384
     -
     - deg
     - tt, sigma of 30 samples
     - extracted selector_core, sign_stage and mixer
     - met
   * - Mismatch sigma of the phase error, code 28, offset over 32 codes
     - at most 1.5
     -
     - 0.0160
     -
     - deg
     - tt, sigma of 30 samples
     - extracted selector_core, sign_stage and mixer
     - met
   * - Sign-stage phase of codes 0, 1, 15, 16 and 31 set through phase_register, against the same pins driven from PWL sources at the same instants
     - at most 0.01
     - 7.31e-05
     - 0.000192
     - 0.000577
     - deg
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Reset state and codes whose register outputs, read at the bridges, differ from the code map and the gain state loaded
     - at most 0
     - 0
     - 0
     - 0
     - states
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Rising sclk edges at which sdo does not show the bit shifted in ten edges before
     - at most 0
     - 0
     - 0
     - 0
     - edges
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Largest difference between a PWL pin's edge, placed by the schedule and the bridges' delays, and the register's own edge, at most one time step
     - at most 25
     - 12.5
     - 12.5
     - 12.5
     - ps
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Mixed-signal windows, register and PWL runs, whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     - 0
     - 0
     - 0
     - windows
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - LO pin phase step from code 0 into standby, worst pin
     - at most 0.05
     - 0.0181
     - 0.0196
     - 0.0204
     - deg
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - IF in standby, below the on level with code 0
     - at least 30
     - 44.9
     - 54.0
     - 54.0
     - dB
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Standby step windows, LO pins and IF, whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     - 0
     - 0
     - 0
     - windows
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Worst gain state's error from 1.5 dB a state below state 0, code 0
     - at most 0.3
     - 0.107
     - 0.127
     - 0.158
     - dB
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Worst gain state's IF phase against state 0, code 0
     - at most 1
     - 0.549
     - 0.648
     - 1.17
     - deg
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - missed, pending
   * - Peak sidelobe at broadside of eight elements in states 0, 1, 4 and 7 from the centre out, from the states measured
     - at most -22
     - -24.5
     - -24.5
     - -24.4
     - dB
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Gain-step windows whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     - 0
     - 0
     - 0
     - windows
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - phase_register worst setup slack at the slow corner, 5% derate
     - at least 0
     -
     - 0.0341
     -
     - ns
     - tt
     - schematic
     - met
   * - phase_register worst hold slack at the slow corner, 5% derate
     - at least 0
     -
     - 0.530
     -
     - ns
     - tt
     - schematic
     - met
   * - phase_register worst setup slack at the fast corner, 5% derate
     - at least 0
     -
     - 0.426
     -
     - ns
     - tt
     - schematic
     - met
   * - phase_register worst hold slack at the fast corner, 5% derate
     - at least 0
     -
     - 0.127
     -
     - ns
     - tt
     - schematic
     - met
   * - phase_register detailed-route DRC violations
     - at most 0
     -
     - 0
     -
     - violations
     - tt
     - schematic
     - met
   * - phase_register nets that break the antenna rule after the route
     - at most 0
     -
     - 0
     -
     - nets
     - tt
     - schematic
     - met
   * - phase_register netlist: failed checks of the chain of eight with SDF delays and skewed sclk
     - at most 0
     -
     - 0
     -
     - checks
     - tt
     - schematic
     - met
   * - phase_register RTL: failed checks over every code, the chain of eight, load and reset
     - at most 0
     -
     - 0
     -
     - checks
     - tt
     - schematic
     - met
   * - IF sweep windows whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     -
     - 0
     -
     - windows
     - tt
     - extracted selector_core, sign_stage and mixer
     - met
   * - Two-tone windows whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     - 0
     - 0
     - 0
     - windows
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Mismatch sample windows whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     - 0
     -
     - 0
     - windows
     - tt, 30 samples
     - extracted selector_core, sign_stage and mixer
     - met
   * - Phase sweep windows, output and LO pins, whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     - 0
     - 0
     - 0
     - windows
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - IF leakage window with code 0 whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     - 0
     - 0
     - 0
     - windows
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Model bench windows, block runs, transistors and model, whose halves differ by more than 0.1 deg or 0.05 dB
     - at most 0
     - 0
     - 0
     - 0
     - windows
     - 4 corners
     - model, fitted to the extracted selector_core, sign_stage and mixer
     - met
   * - rf_in reflection from 50 ohm, worst from 2.4 GHz to 2.5 GHz and over the eight gain states, code 0 at the operating point
     - at most -10
     - -22.2
     - -22.2
     - -19.7
     - dB
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - 2.4 GHz LO delivered out of rf_in into the 50 ohm source, two-tone run
     - at most -60
     - -101
     - -98.6
     - -98.6
     - dBm
     - 4 corners
     - extracted selector_core, sign_stage and mixer
     - met
   * - Verilog-A model: output amplitude spread over 32 codes
     - at most 1
     - 0.173
     - 0.175
     - 0.176
     - dB
     - 4 corners
     - model, fitted to the extracted selector_core, sign_stage and mixer
     - met

.. generated rows: end

The figures below show the main curves of the same run.

.. generated figures: begin
..   Written by python3 -m measure.datasheet from a sign-off run. Rerun it rather than editing this block.

.. figure:: datasheet_phase_sweep.png
   :width: 80%

   Phase error and amplitude of each code at the sign-stage output, with the common offset removed, at tt
   (0.026 deg at most) and at ss_cold, the corner of largest phase error (0.036 deg at most). Source:
   extracted selector_core, sign_stage and mixer. Run: whole sign-off of commit a942736, configuration
   ``signoff/tandem_vane.toml``, bench ``phase_sweep``, corners tt and ss_cold.

.. figure:: datasheet_if_sweep.png
   :width: 80%

   Phase error of each code at the IF output, with the common offset removed, at tt (0.307 deg at most).
   Source: extracted selector_core, sign_stage and mixer. Run: whole sign-off of commit a942736, configuration
   ``signoff/tandem_vane.toml``, bench ``if_sweep``, corner tt.

.. generated figures: end

Drawn blocks
------------

Three blocks are drawn with klayout.db scripts, each checked on its own in a configuration of its own and
simulated as extracted in every bench of the element. Every port is labelled on metal in each block's top
cell.

- The selector core stands in eight rows of eight differential pairs, each row between its two LO lines, with
  the load of four interleaved res_high_po above the array. Its 64 tails leave through its left edge, each
  row's eight at the row's height, and the LO pins sit on its right edge (*Selector core layout*).
- The sign stage holds its straight and crossed pairs interdigitated in one diffusion about one centre, with
  the two loads side by side (*Sign stage layout*).
- The mixer holds its 40 gm units a side in thermometer groups, their DC twins and the switching quad in
  rows wired on short local spines, with the LO coupling MIMs on either side of the quad, its own bias
  generator and gain decoder, the bleed pfets in an nwell away from the RF input, and the other MIMs beside a
  channel that carries the bias and RF-input nets (*Mixer layout*).

.. generated drawn: begin
..   Written by python3 -m measure.datasheet from a sign-off run. Rerun it rather than editing this block.

These figures come from the whole sign-off of commit a942736 with the configuration of each block
(``signoff/CELL.toml``, ``signoff run``), read from its ``report.json``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 25 35 16

   * - Block
     - Area (µm²)
     - DRC
     - LVS
     - Verdict
   * - ``selector_core``
     - 1,232.5
     - pass (no violation)
     - pass (132 devices and 84 ports match)
     - ``SIGNOFF PASS``
   * - ``sign_stage``
     - 323.9
     - pass (no violation)
     - pass (6 devices and 8 ports match)
     - ``SIGNOFF PASS``
   * - ``mixer``
     - 35,731.4
     - pass (no violation)
     - pass (317 devices and 12 ports match)
     - ``SIGNOFF OPEN``

.. generated drawn: end

In the selector core each LO line carries 5.70 fF to 5.81 fF of extracted capacitance, a spread of 0.11 fF,
and couples to sel_p and to sel_n alike within 0.002 fF. sel_p and sel_n carry 27.3 fF and 27.7 fF of
wiring against a budget of 30 fF (``make extract`` at commit 08eae8e, *Selector core layout*, Results). In
the sign stage lo_p and lo_n carry 12.6 fF of wiring each, against a budget of 20 fF (``make extract`` at
commit defad88, *Sign stage layout*). In the mixer the quad sources carry 92.2 fF and 90.5 fF, the quad
gates 13.1 fF each and the LO pins 13.3 fF and 13.8 fF (``signoff extract signoff/mixer.toml mixer`` at
commit c2e79c8, *Mixer layout*).

.. figure:: selector_core_layout.png
   :width: 50%

   The selector core, drawn by ``layout/selector_core.py`` and pictured by ``make layout-image``.

.. figure:: sign_stage_layout.png
   :width: 50%

   The sign stage, drawn by ``layout/sign_stage.py`` and pictured by ``make layout-image``.

.. figure:: mixer_layout.png
   :width: 50%

   The mixer, drawn by ``layout/mixer.py`` and pictured by ``make layout-image``.

Crossed corners
---------------

Beyond the four sign-off corners, ``phase_sweep`` and ``two_tone`` were run at eight crossings of process,
supply, temperature and passives and at the edges of the LO port's tolerances (*Crossed corners*). Every
figure meets its limit there, and no window is left unsettled. The table gives the worst of each figure over
those runs. They come from the extracted selector core, sign stage and mixer with the bias bank as a
schematic, made by ``make crossings`` at commit 0f5078e with configuration ``benches/crossings.toml``, on the
bias bank with standby and the mixer with its 156 µA reference, a run that predates the mixer's gain steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst over the crossings
     - Crossing
   * - Phase error
     - at most 4°
     - 0.040°
     - ff, 1.71 V, 85 °C, res and cap high
   * - Amplitude spread
     - at most 1 dB
     - 0.181 dB
     - ss, 1.71 V, 85 °C, res and cap low
   * - LO disturbance
     - at most 0.5°
     - 0.019°
     - ff, 1.89 V, −40 °C, res and cap high
   * - IIP3
     - at least −8 dBm
     - −2.20 dBm
     - ff, 1.89 V, −40 °C, res and cap high
   * - Conversion gain
     - at least 0 dB
     - 3.44 dB
     - ff, 1.71 V, 85 °C, res and cap low, 225 mV LO

At the four sign-off corners the supply power at the worst code is greatest at ff_hot, 25.4 mW at 1.89 V and
85 °C (whole sign-off of commit a942736, bench ``phase_sweep``). The specification limits it at the typical
corner only.

Power-down and idle states
--------------------------

With ``enable`` low the bias bank grounds its mirror line, which is designed to stop every current of the
element, the dummies' included. The dummies then no longer hold the load on the LO lines, so the lines that this element shares
with the other elements of the array change their capacitance, and those elements see a step in their LO
phase. No row of the specification binds this step, and you should allow for it when you power elements down
one by one.

The step was run at the four sign-off corners with code 0 held, ``enable`` falling at 20 ns and the run
ending at 400 ns (``make enable-step`` at commit 0a13853, *Enable step on the shared LO*, extracted core
with the other blocks as schematics, a run that predates the mixer's gain steps). Every LO line leads by
0.45° to 0.55° once ``enable`` is low, and no line's amplitude moves by more than 0.004 dB. The supply
current with ``enable`` high is the current at code 0 in the standby table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase step, worst line
     - Supply current, disabled
   * - tt
     - 0.512° (lo8)
     - 50.16 µA
   * - ss_cold
     - 0.541° (lo8)
     - 50.11 µA
   * - ss_hot
     - 0.545° (lo7)
     - 50.22 µA
   * - ff_hot
     - 0.477° (lo8)
     - 53.08 µA

The testbench draws the 50 µA reference from vdd, and the bias bank keeps sinking it while disabled, so the
element's own current with ``enable`` low is the rest, 0.16 µA at tt and 3.1 µA at ff_hot. If your bias
generator turns iref off with ``enable``, that 50 µA goes too. Note that the step is not quite final at
400 ns. The sources of the pairs that were conducting float once their tails stop and charge slowly, so the
lines still creep by about 0.01° for each doubling of the time, and moved a further 0.02° to 0.03° between
100 ns and 400 ns.

With ``enable`` high and every tail enable low, each tail runs into its dummy, so the LO load stays the same
and the IF output falls at least 30 dB below its level at code 0 (row "IF output with all tails off" above).

Use ``standby`` rather than ``enable`` when the other elements on the same LO must not see this one go idle.
With ``standby`` high the bias bank opens the sign stage's tail and bleed switches and raises ``mix_off``, so
the sign stage and the mixer draw nothing, and it steers every selector tail to its dummy whatever the tail
enables say. The dummies and the balance pairs keep conducting, so every LO line keeps its load, and the
element still draws the 32 unit tails' current in standby.

Rows of the project's own hold, at every corner, the phase step of each LO pin from code 0 into standby at
0.05° or less and the IF in standby at least 30 dB below its level at code 0 (bench ``standby_step``: code
0, ``standby`` high for 120 ns, then code 0 again, with a −30 dBm tone at 2.45 GHz). Standby is read over
one IF period twice, 20 ns into it and at its end. Entering standby switches off the 400 µm sign tail,
whose channel charge pulls the bias bank's mirror line down by about 20 mV for about 100 ns, so each LO line
moves a little more in the early window than once settled. The table gives the larger of the two windows
on the worst line, the settled step, and the supply current once settled. The wake time is the time from
``standby`` falling until the IF phase, fitted over one IF period, stays within 1° of its settled value. It is
set by the mixer's gm gate bias, which settles through 11 kΩ onto the 2 pF DC blocks once the bias returns,
so allow about 300 ns after ``standby`` falls before you use the IF.

.. generated standby: begin
..   Written by python3 -m measure.datasheet from a sign-off run. Rerun it rather than editing this block.

These figures come from the whole sign-off of commit a942736 with configuration ``signoff/tandem_vane.toml``,
bench ``standby_step``. Source: extracted selector_core, sign_stage and mixer.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO step into standby, worst pin and window (deg)
     - LO step, settled in standby, worst pin (deg)
     - Supply current, code 0 (mA)
     - Supply current in standby (mA)
     - IF in standby, below code 0 (dB)
     - Wake, IF phase within 1 deg (ns)
   * - tt
     - 0.0196
     - 0.00910
     - 13.2
     - 6.56
     - 54.0
     - 237
   * - ss_cold
     - 0.0187
     - 0.00874
     - 12.8
     - 6.56
     - 46.4
     - 275
   * - ss_hot
     - 0.0181
     - 0.00799
     - 13.1
     - 6.56
     - 44.9
     - 274
   * - ff_hot
     - 0.0204
     - 0.0100
     - 13.4
     - 6.56
     - 52.8
     - 197

.. generated standby: end

Gain steps
----------

The pins ``gain2`` (most significant) to ``gain0`` set one of eight IF gain states, 1.5 dB apart from
state 0 (full gain, all pins low) to state 7 (−10.5 dB). They give an eight-element array its amplitude
taper and let you trim the gain spread between elements. The 25 dB Taylor taper (n̄ = 3) is best met with
states 0, 1, 4 and 7 from the centre out, which puts the peak sidelobe 24.9 dB down at broadside with ideal
states.

The gain pins act on the mixer alone. The mixer's gm stage is 40 equal units a side in thermometer groups,
and a state steers whole groups away from the switching quad at their drains into a common sink. A DC twin
of each dumped group takes its place on the quad node, so the quad, the IF load and the IF common mode carry
the same DC current in every state, and the IF pole does not move. The LO path, its load on the LO pins and
every row of the specification are those of state 0. The supply current is the same in every state.

Rows of the project's own hold, at every corner, each state's gain within 0.3 dB of 1.5 dB a state below
state 0, its IF phase within 1° of state 0's, and the peak sidelobe of the tapered pattern, computed from
that corner's measured states, at −22 dB or lower (bench ``gain_steps``: code 0, one −30 dBm tone at
2.45 GHz, the eight states one after another, each settled and then measured over one IF period). The quad
current is given as a ratio to state 0's, from the drop across the IF load.

.. generated gain: begin
..   Written by python3 -m measure.datasheet from a sign-off run. Rerun it rather than editing this block.

These figures come from the whole sign-off of commit a942736 with configuration ``signoff/tandem_vane.toml``,
bench ``gain_steps``. Source: extracted selector_core, sign_stage and mixer.

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - Gain against state 0 (dB)
     - Error from 1.5 dB a state (dB)
     - IF phase against state 0 (deg)
     - Quad current against state 0
     - IF common mode (V)
   * - tt
     - 0
     - 0.00
     - +0.000
     - +0.000
     - 1.0000
     - 1.260
   * - tt
     - 1
     - -1.40
     - +0.100
     - -0.079
     - 0.9995
     - 1.260
   * - tt
     - 2
     - -3.08
     - -0.082
     - -0.155
     - 0.9993
     - 1.260
   * - tt
     - 3
     - -4.41
     - +0.090
     - -0.112
     - 0.9991
     - 1.260
   * - tt
     - 4
     - -5.98
     - +0.017
     - -0.043
     - 0.9988
     - 1.260
   * - tt
     - 5
     - -7.39
     - +0.115
     - +0.118
     - 0.9987
     - 1.260
   * - tt
     - 6
     - -9.05
     - -0.052
     - +0.452
     - 0.9984
     - 1.260
   * - tt
     - 7
     - -10.37
     - +0.127
     - +0.648
     - 0.9984
     - 1.260
   * - ss_cold
     - 0
     - 0.00
     - +0.000
     - +0.000
     - 1.0000
     - 1.168
   * - ss_cold
     - 1
     - -1.41
     - +0.094
     - -0.093
     - 0.9992
     - 1.169
   * - ss_cold
     - 2
     - -3.09
     - -0.090
     - -0.174
     - 0.9990
     - 1.169
   * - ss_cold
     - 3
     - -4.42
     - +0.079
     - -0.130
     - 0.9988
     - 1.169
   * - ss_cold
     - 4
     - -6.00
     - +0.002
     - -0.070
     - 0.9983
     - 1.169
   * - ss_cold
     - 5
     - -7.40
     - +0.098
     - +0.130
     - 0.9983
     - 1.169
   * - ss_cold
     - 6
     - -9.07
     - -0.071
     - +0.510
     - 0.9980
     - 1.170
   * - ss_cold
     - 7
     - -10.39
     - +0.107
     - +0.745
     - 0.9981
     - 1.170
   * - ss_hot
     - 0
     - 0.00
     - +0.000
     - +0.000
     - 1.0000
     - 1.094
   * - ss_hot
     - 1
     - -1.41
     - +0.095
     - -0.068
     - 1.0001
     - 1.094
   * - ss_hot
     - 2
     - -3.09
     - -0.094
     - -0.139
     - 1.0003
     - 1.094
   * - ss_hot
     - 3
     - -4.42
     - +0.077
     - -0.067
     - 1.0002
     - 1.094
   * - ss_hot
     - 4
     - -6.00
     - +0.005
     - +0.048
     - 0.9999
     - 1.094
   * - ss_hot
     - 5
     - -7.40
     - +0.105
     - +0.335
     - 0.9999
     - 1.094
   * - ss_hot
     - 6
     - -9.06
     - -0.056
     - +0.827
     - 0.9996
     - 1.094
   * - ss_hot
     - 7
     - -10.37
     - +0.130
     - +1.173
     - 0.9996
     - 1.094
   * - ff_hot
     - 0
     - 0.00
     - +0.000
     - +0.000
     - 1.0000
     - 1.374
   * - ff_hot
     - 1
     - -1.39
     - +0.106
     - -0.047
     - 1.0003
     - 1.374
   * - ff_hot
     - 2
     - -3.07
     - -0.070
     - -0.116
     - 1.0003
     - 1.374
   * - ff_hot
     - 3
     - -4.39
     - +0.106
     - -0.076
     - 1.0001
     - 1.374
   * - ff_hot
     - 4
     - -5.96
     - +0.038
     - -0.004
     - 0.9997
     - 1.374
   * - ff_hot
     - 5
     - -7.36
     - +0.139
     - +0.118
     - 0.9997
     - 1.374
   * - ff_hot
     - 6
     - -9.02
     - -0.023
     - +0.394
     - 0.9994
     - 1.374
   * - ff_hot
     - 7
     - -10.34
     - +0.158
     - +0.549
     - 0.9993
     - 1.374

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak sidelobe, states 0, 1, 4 and 7 from the centre (dB)
   * - tt
     - -24.46
   * - ss_cold
     - -24.47
   * - ss_hot
     - -24.43
   * - ff_hot
     - -24.45

.. generated gain: end

The IF phase row is missed at ss_hot, by state 7, and is open in the sign-off. The smallest gm groups lag the
others there (*Design notes*, Gain steps).

Linearity
---------

The IIP3 row above is taken from two tones of −30 dBm each, at 2.45 GHz and 2.46 GHz, from the worse of the
lower and upper third-order products. One input level cannot show that the third-order products rise 3 dB
for each dB of input, so the IF tone and the products are also run against input level at tt.

Run long enough for the IF to settle (``two_tone_settled``, measured from 120 ns to 220 ns), the IF tone
rises 0.99 dB and the worse third-order product 2.99 dB for each dB of input from −40 dBm to −20 dBm a tone,
and IIP3 reads 1.83 dBm to 1.99 dBm at every level. The fitted lines meet at 1.96 dBm a tone. The sign-off's
own bench measures from 20 ns to 120 ns, where a start-up residue still reaches the third-order products, so
it reads IIP3 0.64 dBm at −30 dBm, 1.19 dB under the settled figure, and its rows err on the safe side.
These figures come from the extracted core with the other blocks as schematics, at tt (``make linearity`` at
commit 16a1d7d, *Two-tone linearity*, a run that predates the mixer's gain steps).

.. list-table::
   :header-rows: 1

   * - Tone level, each tone
     - IF tone at 50 MHz (rms, differential)
     - IM3, worse side
     - Conversion gain
     - IIP3
   * - −40 dBm
     - −45.42 dBV
     - −129.30 dBV
     - 7.67 dB
     - 1.94 dBm
   * - −30 dBm
     - −35.43 dBV
     - −99.10 dBV
     - 7.65 dB
     - 1.83 dBm
   * - −20 dBm
     - −25.56 dBV
     - −69.53 dBV
     - 7.52 dB
     - 1.99 dBm

RF port and LO leakage
----------------------

The RF port is terminated on chip in 50 Ω behind a 2 pF MIM DC block. The table gives the match that a 50 Ω
source sees at code 0, from a small-signal run at the operating point (bench ``rf_match``), and the LO that
leaks back out of ``rf_in`` into that source and across the IF, taken from the two-tone run's own waveforms.
A row of the project's own holds the reflection at −10 dB or less from 2.4 GHz to 2.5 GHz, and another holds
the 2.4 GHz LO out of ``rf_in`` at −60 dBm or less, at every corner.

.. generated integration: begin
..   Written by python3 -m measure.datasheet from a sign-off run. Rerun it rather than editing this block.

These figures come from the whole sign-off of commit a942736 with configuration ``signoff/tandem_vane.toml``:
S11 from bench ``rf_match``, the LO leakage from the waveforms of bench ``two_tone`` over its measured window.
Source: extracted selector_core, sign_stage and mixer.

.. list-table::
   :header-rows: 1

   * - Corner
     - rf_in S11, 2.4 to 2.5 GHz (dB)
     - LO out of rf_in, 2.4 GHz (dBm)
     - LO out of rf_in, 4.8 GHz (dBm)
     - LO across the IF, 2.4 GHz (mV peak)
     - LO across the IF, 4.8 GHz (mV peak)
   * - tt
     - -22.2
     - -98.6
     - -57.2
     - 0.0836
     - 0.115
   * - ss_cold
     - -20.7
     - -99.8
     - -57.2
     - 0.0877
     - 0.140
   * - ss_hot
     - -19.7
     - -101
     - -59.9
     - 0.0384
     - 0.0915
   * - ff_hot
     - -19.9
     - -99.7
     - -60.3
     - 0.0580
     - 0.0811

.. generated integration: end

With one tone at 2.45 GHz and code 0 held, the gain falls 1 dB below its small-signal value at an input of
−6.8 dBm available at tt, and 3.5 dB at 0 dBm (``make compression`` at commit 25f3121, *Input compression*,
the same three blocks extracted, a run that predates the mixer's gain steps). The IIP3 rows above give the
third-order products at −30 dBm a tone.

Verilog-A model
---------------

The Verilog-A model (``model/tandem_vane.va``, compiled with OpenVAF by ``make model`` into
``build/model/tandem_vane.osdi``) is a continuous-time phasor model of the LO path, from the LO pins and code
pins to the sign-stage output. Use it for array-level and statistical runs that are too long for the
transistors. The subcircuit ``tandem_vane_model`` in ``model/tandem_vane.spice`` wires it up. Each of the 18
selector units (module ``vane_unit``) is a transconductance on its own pair of LO lines, into a shared load of
1 kΩ differential. A unit with gain g, phase offset θ and tail weight w drives

   i = w · g · [sin(22.5° − θ) · v(own pair) + sin θ · v(next pair)] / sin 22.5°

so that a phase offset is formed from the next pair's lines, 22.5° ahead, and needs no delay. The sign stage
(module ``vane_sign``) applies the straight or the crossed gain and phase, with the quadrature of its input
taken as its time derivative over the LO's angular frequency. Each LO pin carries the capacitance and
conductance fitted to the transistors' pins. The model's ``standby`` pin, after ``enable``, turns every unit
off and sets the sign stage's output to zero, and leaves the LO pins' load as it is, as the transistors do.

The parameters come from block runs of the transistors at the corner being judged, made by the ``model``
bench of ``signoff/tandem_vane.toml`` (``python3 -m model``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - unit gain g and phase offset θ
     - the element with each selector unit alone (``benches/model_units.sp``), as the selector output over
       the unit's own line voltage
   * - tail weight w
     - the bias bank alone, every unit tail held at the voltage that its pair gives it, as the tail current
       over 0.2 mA (``benches/model_bias.sp``)
   * - sign-stage gains and phases
     - the same unit run at code 0 and code 16, as the sign-stage output over the selector output
   * - LO pin load
     - the same unit run, from the drop across each 100 Ω source

The same bench then runs the transistors and the model over the 32 codes, and the row "Verilog-A model
against the transistors" in the table above gives the largest per-code phase difference, with the common
offset removed, at each corner. The model's own amplitude spread is held to 1.0 dB by a row of the project's
own, so that a slip in a block that the model is fitted to shows in a figure of the model. The bench prints the
transistors' spread beside it.

The model carries the 32-code mismatch sweep (``make model-mismatch``, *Model mismatch sweep*). Its parameter
spreads come from 30 fixed-seed block runs at tt, and 1,000 parameter sets drawn from them with their own
covariance give the sigma of every code's phase error. The worst code is code 13 at 0.049°, against the
specification's 1.5°, and at the four codes that the transistors' mismatch rows run, the model's sigma is
1.06 to 1.25 times the transistors' (``make model-mismatch`` at commit bc36951, a run that predates the
mixer's gain steps).

.. figure:: model_mismatch.png
   :width: 80%

   Mismatch sigma of the phase error of each code, from the model with 1,000 parameter sets drawn with the
   block runs' own covariance, against the transistors' 30-sample mismatch rows. Source: model, fitted to the
   extracted core. Run: ``make model-mismatch`` at commit bc36951, tt, a run that predates the mixer's gain
   steps.

With the model's per-code phase and amplitude, an eight-element array at half-wavelength spacing steered by
the 32 codes points within 0.051° of the ideal 5-bit array at every steering angle short of endfire (within
0.19° at endfire, where the pattern is flat), holds
its peak sidelobe within 0.18 dB of the ideal 12.80 dB, and loses at most 0.00004 dB of gain, at each of the
four corners (``make array`` at commit 86a3275, *Eight-element array pattern*, a run that predates the
mixer's gain steps).

.. figure:: array.png
   :width: 80%

   Pattern of the eight-element array at tt for three steering steps, model against the ideal 5-bit array,
   and their difference. Source: model, fitted to the extracted core. Run: ``make array`` at commit 86a3275,
   a run that predates the mixer's gain steps.

Making this datasheet
---------------------

The tables marked as generated, and the plots ``datasheet_phase_sweep.png`` and ``datasheet_if_sweep.png``,
are written by ``make datasheet`` from the folder of a whole sign-off run, which is
``build/signoff/tandem_vane`` after ``make check``. The drawn blocks' figures are read from the sibling
folders ``build/signoff/selector_core``, ``build/signoff/sign_stage`` and ``build/signoff/mixer``. To use
another run, give its folder, for example ``make datasheet RUN=../clean/build/signoff/tandem_vane``. The
command reads the raw files of ``phase_sweep`` at every corner and of ``if_sweep`` at tt, and the logs of
``rf_match`` and ``two_tone`` at every corner, and fails if any of them is missing or unreadable.
