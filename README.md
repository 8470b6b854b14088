# tandem-vane

tandem-vane is the LO path of one receive element of an eight-element 2.4 GHz beamforming receiver, with the
element's mixer, on SKY130. Sixteen LO phases 22.5° apart enter the element. A current-mode interpolator picks
one phase or the midpoint of two neighbours between 0° and 180°, a sign stage adds 180° when asked, and the
result drives a degenerated Gilbert mixer that brings the 2.45 GHz RF down to a 50 MHz IF. A 5-bit code gives
32 phases on an 11.25° grid. Every error is untrimmed.

The circuit uses the PDK's nfet_01v8 and pfet_01v8 at 1.8 V, res_high_po loads and MIM capacitors. It is
hand-written SPICE, one block a file, in `circuits/`.

If you are using the element rather than changing it, read the datasheet, `doc/datasheet.rst`. It gives the
ports, the code map, the operating conditions and every row of the specification with its least, typical and
greatest value.

```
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
```

## Results

These figures come from the whole CI run that `.ci/run` made on a clean clone of commit a942736 (2026-12-22,
2,216 s on 8 cores with nothing else running, over the 30 minutes that *tandem-vane architecture* budgets).
The selector core and the sign stage ended `SIGNOFF PASS`, and the element and the mixer ended
`SIGNOFF OPEN`. The element and the mixer miss the same row of the project's own at ss_hot, where the IF
phase of gain state 7 moves by 1.17° (element) and 1.19° (mixer alone) against state 0, over the 1° row,
because the smallest gm groups lag the others. The mixer's planted slip `bleed_whole_current` no longer fails
the IIP3 row (under the slip IIP3 reads -7.15 dBm at ss_cold against the -8 dBm limit), and the same slip is
caught by a second entry against the mixer's own gain row. Each of these is listed in `signoff/pending` with
its figures, beside the two parts that come later (the drawn bias bank and the whole element drawn as one
cell). Every element bench simulates the selector core, the sign stage and the mixer as extracted by Magic
(capacitance only), with the bias bank from its schematic and estimated loads on the routes between the
blocks. The sign-off's own table labels every row of the element "on the schematic" while the bias bank has
no layout. Worst means the worst of the four corners (tt; ss at 1.71 V and -40 °C or 85 °C with res and cap
high; ff at 1.89 V and 85 °C with res and cap low).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Phase error over 32 codes, common offset removed | at most 4° (stretch 2°) | 0.036° | ss_cold | met |
| Mismatch sigma of that error, codes 1, 10, 19, 28 (30 samples) | at most 1.5° | 0.038° (code 19) | tt | met |
| Output amplitude spread over 32 codes | at most 1.0 dB | 0.178 dB | ff_hot | met |
| Phase disturbance at the LO inputs as the code steps | at most 0.5° | 0.013° | ff_hot | met |
| IF leakage with all tails off, below the on level | at least 30 dB | 64.7 dB | ss_cold | met |
| Two-tone IIP3, available power | at least -8 dBm (stretch -3 dBm) | -0.64 dBm | ss_cold | met |
| Supply power | at most 36 mW | 23.7 mW | tt only | met |
| IF phase over 32 codes through the mixer | at most 4° | 0.307° | tt only | met |
| Conversion gain, RF port to differential IF | at least 0 dB | 3.52 dB | ff_hot | met |
| Model against transistors, phase per code | at most 1.5° | 0.039° | ss_cold | met |
| Model's own amplitude spread over 32 codes (the project's row) | at most 1.0 dB | 0.176 dB | ss_cold | met |
| rf_in reflection from 50 Ω, 2.4 GHz to 2.5 GHz, every gain state (the project's row) | at most -10 dB | -19.7 dB | ss_hot | met |
| 2.4 GHz LO out of rf_in into 50 Ω (the project's row) | at most -60 dBm | -98.6 dBm | tt | met |
| LO pin step into standby, worst pin and window (the project's row) | at most 0.05° | 0.0204° | ff_hot | met |
| IF in standby, below code 0 (the project's row) | at least 30 dB | 44.9 dB | ss_hot | met |
| Phase set through phase_register against pin-driven, codes 0, 1, 15, 16, 31 (the project's row) | at most 0.01° | 0.00058° | ss_cold | met |
| Edge of the pin-driven run against the register's (the project's row) | at most 25 ps | 12.5 ps | tt | met |
| phase_register RTL bench and gate-level chain of eight, failed checks (the project's rows) | 0 | 0 and 0 | tt run | met |
| phase_register setup and hold slack, slow and fast corners, 5 % derate at 200 MHz (the project's rows) | at least 0 ns | 0.034 ns (setup, slow) | flow | met |
| Gain state's error from 1.5 dB a state below state 0 (the project's row) | at most 0.3 dB | 0.158 dB | ff_hot | met |
| Gain state's IF phase against state 0 (the project's row) | at most 1° | 1.17° (state 7) | ss_hot | missed, open |
| Peak sidelobe of the tapered array, states 0, 1, 4 and 7 as measured (the project's row) | at most -22 dB | -24.4 dB | ss_hot | met |
| Windows unsettled between their halves, every bench | 0 | 0 | every corner | met |

Each drawn block also has a configuration of its own, which holds its DRC (the PDK's KLayout deck and
Magic's full rules), its LVS and one locked row on that block alone, in the same CI run. The mixer's own
configuration also holds the gain-step rows on the mixer alone.

| Block | Area | LVS match | Locked row on the block alone | Worst | Planted fault, caught by |
|---|---|---|---|---|---|
| selector_core | 1,232.5 µm² (19.24 µm × 64.06 µm) | 132 devices, 84 ports | LO disturbance at most 0.5° | 0.013° (ff_hot) | `lo_via_missing`, LVS |
| sign_stage | 323.9 µm² (20.76 µm × 15.60 µm) | 6 devices, 8 ports | phase error at most 4°, ideal selector phases | 0.008° (ss_hot) | `crossed_pair_straight`, phase error |
| mixer | 35,731.4 µm² (127.90 µm × 279.37 µm) | 317 devices, 12 ports | IIP3 at least -8 dBm, ideal LO at 410 mV | -0.13 dBm (ss_cold) | `bleed_whole_current_gain`, mixer gain row; `gm_groups_exchanged`, gain-step error row; `bleed_whole_current` against IIP3 is open |

The element's own faults are caught in the same run: `ninth_pair_not_inverted` fails `phase_error`,
`tail_double_width` fails `model_amplitude_spread` and `decoder_slip` fails `logic_failures`. Each layout
page (`doc/selector_core_layout.rst`, `doc/sign_stage_layout.rst`, `doc/mixer_layout.rst`) gives the block's
floorplan and its measured wiring. The datasheet gives each row's least, typical and greatest value, the
integration figures of every corner (the rf_in match and the LO leakage at rf_in and across the IF), each
gain state at every corner, and the main curves, from the same run.

Outside CI, the crossed corners of process, supply, temperature and passives, and the edges of the LO port's
tolerances, meet every limit on the element with the three blocks extracted (`doc/crossings.rst`, `make
crossings` at commit 0f5078e, with standby and the 156 µA mixer reference, a run that predates the mixer's
gain steps). The least conversion gain there is 3.44 dB, at ff, 1.71 V, 85 °C with res and cap low and a
225 mV LO, and the least IIP3 is -2.20 dBm, at ff, 1.89 V, -40 °C with res and cap high. All 32 codes
shifted through the phase register at tt match the pin-driven element within 0.0002°, with the 10-bit word
and the gain-step mixer (`doc/cosim.rst`, `make cosim` at commit 0c5f891). The input 1 dB compression point
is -6.8 dBm available at tt (`doc/compression.rst`, `make compression` at commit 25f3121, a run that predates
the mixer's gain steps). The other sweeps were made before the sign stage and the mixer were drawn, and so
before the gain steps, with the selector core extracted and the other blocks as schematics, and each page
names its run: the model's mismatch sweep (`make model-mismatch` at commit bc36951), the eight-element array
pattern (`make array` at commit 86a3275), two-tone linearity against level (`make linearity` at commit
16a1d7d) and the LO step as `enable` falls (`make enable-step` at commit 0a13853).

## The constant-load interpolator

Each of the 32 unit slots (16 pairs, two units each) has one tail source of 0.2 mA. In the 18 selector slots
two series switches steer it to the unit or to the unit's dummy twin on the same two LO lines, and the 14
balance slots feed their dummies for good. Every slot therefore holds
one conducting and one idle differential pair in every code, so the load on each LO line does not change as
the code steps. Pairs 0 to 8 are the selector (pair 8 takes lo8 against lo0, the inverted 0° phase). Pairs
9 to 15 are balance pairs wired like pair 8, whose units never conduct, so every LO line meets each selector
output through exactly two unit gate-drain capacitances. The source of every idle pair is lifted to vdd, so
that an idle pair stops conducting at once instead of decaying over tens of nanoseconds.

## Code map

| Code bits | Meaning |
|---|---|
| c[4] | `sign`, high adds 180° |
| k = c[3:0] even | `en_a{k/2}` and `en_b{k/2}` high |
| k = c[3:0] odd | `en_a{(k-1)/2}` and `en_b{(k+1)/2}` high |

The ideal phase of code c is c × 11.25°. The phase register applies this map in logic, and most benches
drive it on the element's pins directly.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.71 V to 1.89 V |
| lo0 to lo15 | input | LO phase k at k × 22.5°, 2.4 GHz, common mode 1.4 V, 250 mV peak, from 100 Ω |
| rf_in | input | RF, single-ended, terminated on chip in 50 Ω, DC-blocked |
| if_p, if_n | output | IF, differential, 50 MHz, rated load 0.3 pF a side |
| en_a0 to en_a8, en_b0 to en_b8 | input | tail enables of units a and b of pair k, 1.8 V CMOS |
| sign | input | high adds 180° |
| enable | input | low turns every current off |
| standby | input | high turns the sign stage and the mixer off and steers every tail to its dummy, so the shared LO lines keep their load |
| iref | input | 50 µA sunk by a diode-connected nfet |
| gain2 to gain0 | input | IF gain state 0 to 7 in 1.5 dB steps down from state 0 (all low), which is full gain |

The phase register, `rtl/phase_register.sv`, is a block of its own that the chip places beside the element
and that drives the code pins above (see `doc/phase_register.rst`).

| Port | Direction | Description |
|---|---|---|
| sclk | input | shift clock, 200 MHz at most, `sdi` sampled on the rising edge |
| rst_n | input | asynchronous reset, active low: code 0, `standby` high, `enable` low, gain state 0 |
| sdi | input | serial word, 10 bits, most significant first: code[4:0], standby, enable, gain[2:0] |
| load | input | a rising edge copies the decoded word to the element's pins |
| sdo | output | to the next element's `sdi`, launched on the falling `sclk` |
| en_a[8:0], en_b[8:0], sign, standby, enable | output | to the element's pins of the same names |
| gain[2:0] | output | to the element's gain2 to gain0 |

## Using it

You need the `signoff` command, the project's sign-off tool, with ngspice, OpenVAF, Magic, Netgen, KLayout
and the SKY130 PDK under `$PDK_ROOT`, and for the phase register Icarus Verilog, Yosys, OpenROAD and the stock
OpenROAD flow at `$FLOW_HOME`. The layout script needs a Python with the klayout module, which you name
in `$PYTHON_EXE`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending` with its reason. Each configuration in `signoff/` ends
with its own verdict line.

| Command | What it does |
|---|---|
| `make datasheet` | writes the datasheet's plots and generated tables from the sign-off run in `RUN` (default `build/signoff/tandem_vane`, left by `make check`) |
| `make check` | runs the tests, draws the layout and runs every configuration in `signoff/` whole (`signoff run`) |
| `make headroom` | prints every transistor's least Vds − Vdsat over each code class of a transient at ss_cold and ss_hot, worst first |
| `make crossings` | runs `phase_sweep` and `two_tone` at the crossed corners and the LO tolerances, and writes `doc/crossings.rst` |
| `make model-mismatch` | fits the model to 30 mismatch samples of the block runs at tt, runs it over 32 codes for 1,000 draws of each kind beside the transistors' own 30 samples, and writes `doc/model_mismatch.rst` |
| `make array` | runs the model bench at the four corners and writes the eight-element array pattern to `doc/array.rst` |
| `make linearity` | runs `two_tone` and the longer `two_tone_settled` at tt from -40 dBm to -20 dBm a tone and writes `doc/linearity.rst` (IF tone and IM3 against level, with their slopes) |
| `make compression` | runs one RF tone at tt from -30 dBm to 0 dBm and writes `doc/compression.rst` (gain against level and the input 1 dB compression point) |
| `make enable-step` | lowers `enable` with code 0 held at each locked corner and writes `doc/enable_step.rst` (phase and amplitude step of every LO line) |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/tandem_vane.osdi` |
| `make rtl` | compiles `rtl/phase_register.sv` with Icarus into `build/rtl/phase_register.vvp`, which the mixed-signal bench runs |
| `make logic` | runs the phase register's Icarus testbench and prints its failure count |
| `make flow` | hardens the phase register with the stock OpenROAD flow into `build/flow`, times it, runs the chain of eight at gate level, and draws `doc/phase_register_layout.png` |
| `make cosim` | shifts all 32 codes through `phase_register` into the element at tt, beside the same pins driven from PWL sources and beside `phase_sweep`, and writes `doc/cosim.rst` |
| `make layout` | draws the selector core, the sign stage and the mixer into `build/gds/` (see `doc/selector_core_layout.rst`, `doc/sign_stage_layout.rst` and `doc/mixer_layout.rst`) |
| `make extract` | draws and extracts the core and the sign stage, and prints each LO line's capacitance and its coupling to sel_p and sel_n, the wiring of sel_p and sel_n, each tail's capacitance, and the sign stage's nets |
| `make layout-image` | draws the layouts and writes `doc/CELL_layout.png` for each drawn cell |

Both `make datasheet` and `make check` set up their own Python environment in `build/venv` from
`requirements.txt`. CI runs `.ci/run`, which calls `make check`.

| Folder | Contents |
|---|---|
| `circuits/` | the blocks and the element netlist with the estimated wire loads on the routes between the blocks |
| `benches/` | ngspice decks, the shared harness and the code-pin stimulus |
| `measure/` | the phase measurement, read from ngspice raw files, the stimulus generator, the sweeps and the datasheet's plots |
| `model/` | the Verilog-A model, its netlist, the model bench, its mismatch sweep and the array pattern |
| `rtl/` | the serial phase register, `phase_register.sv`, and its testbench |
| `logic/` | the logic bench and flow commands and the readers of their reports |
| `flow/` | the phase register's flow configuration, constraints and report script |
| `layout/` | the klayout.db scripts of the selector core, the sign stage and the mixer, their shared primitives, the capacitance reports and the pictures |
| `signoff/` | the sign-off configurations (element, selector core, sign stage, mixer), the locked limits and the pending list |
| `tests/` | pytest cases; inputs written by the project are in `tests/cases/` |
| `doc/` | datasheet, design review, design notes and plots |
