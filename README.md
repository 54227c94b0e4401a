# BIOPS

BIOPS is an LO quadrature generator and phase rotator for the 24.25 to 29.5 GHz 5G NR bands (n257, n258, n261), built on IHP SG13G2 for one antenna path of a phased-array transceiver. It takes a differential LO, makes I and Q in an RC polyphase filter, selects one of I, Q, -I and -Q, and adds a continuous phase of more than 90 degrees in a tuned stage. That stage carries the technique: its tank hangs on sg13_lv cascodes, and a 5-bit DAC on the 3.3 V rail drives their gates from saturation into triode, so the change in their drain capacitance retunes the tank.

```
            vcc 1.5 V                                                        vddh 3.3 V
lo_p/n --> input_buffer --> polyphase --> I --+                             vrefl, vrefh
           npn pair,        2 RC stages,      +-||--> quadrant_select -||--> phase_shifter -||--> output_buffer --> out_p/n
           followers        limiters --> Q --+        4 npn pairs,           npn pair,             limiting,         70 fF
                                                      one tail on            lv cascodes,          2nd resonance     per side
                                                          ^                  tank L1  ^ vtune
                              quad[1:0] -- decoder -------+                           |
                              code[4:0] -- level shifters --> phase_dac (rhigh string, hv PMOS tree, supply interlock)
                              band[1:0] -- band_driver (receivers on vcc) --> tank_bank (two switched cap_cmim pairs on the tank)
ibias --> bias line (vbn) --> every tail                    -||- AC coupling with a replica bias
```

Phase is the lag of the output fundamental behind the LO. Each quadrant step adds 90 degrees and a higher code adds lag, so code 31 of one quadrant overlaps code 0 of the next.

The tank's band is set by a bank of two switched capacitor pairs under the fine DAC. A fixed channel map, the same at every corner, picks the state from the LO frequency (state 0 with every switch off from 27.15 GHz, state 1 from 25.1 GHz, state 3 below), and every bench runs in the state the map picks unless it forces one (benches/channel_map.spice). The datasheet gives the map.

The core, phase_shifter with tank_bank and output_buffer, is drawn by one klayout.db script (layout/biops_core.py) and signed off on its own in signoff/biops_core.toml: DRC, LVS and an extraction with wiring resistance, with a row of its own. Every path that carries current climbs through cut arrays, and the series resistance of each tank and output node is worked out beside the script (layout/wiring.rst). Every chain bench simulates the extracted core and the other blocks as schematics.

![Layout of the core](doc/biops_core_layout.png)

phase_model (model/phase_model.sv) is a real-number SystemVerilog model of the chain: lag and swing against quadrant, code and LO frequency, from the string taps, the tank's f0 and loaded Q against vtune, each quadrant's lag at the core input and the output buffer's resonance. The model bench fits those from block runs that it makes at the corner, then compares the model with the extracted chain at every code at 28 GHz. phase_control (logic/phase_control.sv) takes a 7-bit phase word per antenna path over a daisy-chained serial port and applies every path's word on one update strobe. The datasheet (doc/datasheet.rst) has the pins, the results at every corner and the main curves.

## Results

The figures below come from the whole sign-off run of commit b46f44b in a clean clone with an empty HOME (`.ci/run`), with the core extracted with wiring resistance and the other blocks schematic, each frequency in the tank state that the channel map picks. The chain configuration ended in SIGNOFF OPEN, with edge_swing its only miss (listed), and the core's in SIGNOFF PASS. The settled record (doc/settled.rst) was made on the design with the bank before its cascodes went to 84.6 um by 0.15 um, and the convergence record (doc/convergence.rst) before the bank, apart from the codes bench at its new 1 ps step at tt, 28 and 24.25 GHz; neither has been made again on these netlists (listed). The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.425 V, -20 C) and ff_hot (ff, 1.575 V, 85 C).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function (phase circle at 28 GHz) | 360 deg | 360 | 360 | 360 |
| phase_range at 26.5 / 28 / 29.5 GHz, worst quadrant | at least 90 deg | 95.8 / 103.3 / 100.0 | 94.4 / 101.8 / 98.9 | 94.2 / 101.9 / 98.4 |
| overlap_n257 (own row), states 0 and 1 at 27.0 and 27.3 GHz | at least 90 deg | 97.4 or more | 95.4 or more | 95.9 or more |
| phase_range_band (stretch) at 24.25 / 25 / 25.75 GHz | at least 90 deg | 74.8 / 79.9 / 89.3 | 71.9 / 75.3 / 89.3 | 74.0 / 80.2 / 87.3 |
| overlap_n258 (stretch), states 1 and 3 at 24.95 and 25.25 GHz | at least 90 deg | 79.1 to 83.3 | | |
| phase_step, phase_monotonic at 28 GHz | at most 8 deg, at least 0 deg | 4.48, 1.09 | 5.72, 0.63 | 6.74, 1.06 |
| out_swing, swing_flatness at 28 GHz, 400 mVpp LO | at least 300 mVpp, at most 3 dB | 465, 2.59 | 401, 2.89 | 483, 2.52 |
| low_* (own rows), state 3 at 24.25 GHz: largest step, smallest step, lowest swing, spread | 8 deg, 0 deg, 300 mVpp, 3 dB | 5.97, 0.55, 357, 0.87 | | |
| edge_swing (own row, unmet, listed), 200 mVpp LO at 24.25 / 29.5 GHz | at least 300 mVpp | 315.3 / 290.8 | 293.2 / 234.8 | 304.5 / 309.1 |
| irr at 24.25 / 27 / 29.5 GHz, 200 mVpp | at least 25 dB | 65.9 / 61.9 / 56.8 | 74.3 / 47.6 / 38.0 | 40.8 / 47.5 / 62.6 |
| irr_mismatch, worst of 10 samples | at least 25 dB | 32.3 | | |
| core_range (own row, core alone) at 26.5 / 28 / 29.5 GHz | at least 90 deg | 99.1 / 106.4 / 104.0 | 97.7 / 105.0 / 101.8 | 97.4 / 105.1 / 102.0 |
| settle, settle_quadrant, settle_band (own rows) | at most 2 deg | 0.95, 0.019, 0.010 | 0.73, 0.12, 0.004 | 1.53, 0.03, 0.005 |
| lv_stress, hv_stress (own row), npn_bc_forward (own row) | at most 1.32, 3.6, 0.4 V | 1.252, 3.405, 0.372 | 1.207, 3.232, 0.385 | 1.311, 3.582, 0.361 |
| power | at most 36 mW | 32.7 | | |
| irr_drive (own row) at 24.25 / 27 / 29.5 GHz | at least 25 dB | 47.8 / 55.4 / 53.5 | | |
| quiet (own row) | at most 10 mV | 0.08 | 0.10 | 0.04 |
| model, model_taps (own row) | at most 3 deg, 1 mV | 1.53, 0.01 | | |

The settle figures are read on the chain with the extracted core. On schematic transistors, where the specification states the row, the full-scale step reads 0.58 / 1.38 / 0.35 degrees at tt / ss_cold / ff_hot: slower than on the extracted core at ss_cold and faster at the other two (the settle bench with --schematic, run outside CI on the netlists of this run; the runs are named in doc/datasheet.rst). With 1.08 V code highs at ss_cold it is over 2 degrees.

The logic rows ran green in the same run: logic_bench 0, logic_reset 0, setup slack 6.09 ns, hold slack 0.199 ns, 0 route violations. Every planted fault was caught: q_crossed, code_bits_crossed, phase_word_order, band_bit_stuck (phase_range), cascode_gate_open (LVS) and tank_single_cut (core_range).

The bank brings the whole of n257 over 90 degrees at every corner and the swing spread under 3 dB. The range and the circle hold at both n257 edges with the transistors and the resistors and capacitors at opposite ends of their spread as well (rows range_passives and circle_passives of crossings/crossings.toml, 91.0 degrees at worst, run by `make crossings-passives` outside CI on this commit's netlists, doc/crossings.rst); at the bench's 0.75 ps step that worst case reads 0.9 degrees below its figure at half the step (listed). The bank's switch gates sit behind 31 kohm with their nodes at 0.225 vcc, and the phase-shifter bases 25 mV lower, so every stress row holds (doc/failures.rst). Tap 30 of the DAC's string sits higher for the lowest state at 24.25 GHz (doc/attempts/low_phase_step.rst). The band-edge swing is listed with three attempts (doc/attempts/edge_swing.rst), with the stretch rows, the CI time and the parts that do not carry the band pins yet.

Only a last line of `SIGNOFF PASS` is signed off.

## Running it

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | Draws the core, then the whole chain at typical: phase and swing of each quadrant at codes 0 and 31, 28 GHz (the rotate bench at tt) |
| `make test` | The measurement tests, the core's layout, then `signoff run` on every configuration in signoff/ |

These run by hand and are not part of CI:

| Command | What it does |
|---|---|
| `make layout` | Draws the core (phase_shifter with output_buffer) into build/layout/biops_core.gds; `make layout-png` redraws doc/biops_core_layout.png |
| `make tank` | The tank's f0 and loaded Q against vtune at tt, ss_cold and ff_hot, written to doc/ |
| `make settled` | Codes 0, 8, 16, 24 and 31 run 20 ns at three corners, and the codes bench's reading time checked against a reading 10 ns later, written to doc/settled.rst |
| `make convergence` | Every chain bench against itself at half its transient step, written to doc/convergence.rst (about 7 CPU-hours) |
| `make bench-time` | CPU-minutes and wall time of each bench from the last `make signoff`, the table of the run time below |
| `make stress-deck` | Rewrites benches/stress.sp from the netlists in blocks/ |
| `make range-loaded` | The range bench on the schematic core with the loads the drawing was allowed (16 fF per tank node, 8 fF per cascode source) |
| `make mismatch` | 100 fixed-seed mismatch samples of image rejection at tt and 28 GHz, written to doc/mismatch.rst |
| `make crossings` | The shortest chain benches at the crossings of the specification's ranges, the string ends and vcc offset against each other, and the tank coils' L and Q, written to doc/crossings_table.rst |
| `make crossings-passives` | The range and rotate benches at 26.5 and 29.5 GHz with transistors and passives at opposite ends of their spread, the rows range_passives and circle_passives of crossings/crossings.toml (part of `make crossings`) |
| `make model-params` | The model bench at tt, whose fitted parameters are copied to model/phase_model_tt.params for the logic bench |
| `make curves` | Every code of every quadrant and image rejection over the band at tt, then the datasheet's plots in doc/ |
| `make noise` | Output noise density from .noise with the LO off at three corners, an estimate for the datasheet |

`.ci/run` installs what the tests use and runs `make test`.

### Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and mismatch sample and holds each figure to the specification, and for the drawn core it runs DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. |
| ngspice 45 | Every bench |
| IHP SG13G2 (ihp-sg13g2 under PDK_ROOT) | Device models, PCells and the npn13G2 cell for the layout, DRC and LVS decks |
| KLayout's Python module (klayout.db) | The layout script, under $PYTHON_EXE |
| Magic and netgen | Extraction and LVS inside `signoff` |
| Python 3 with numpy and pytest | The measurement module, the model bench, the report generators and their tests; matplotlib for `make tank` and `make curves` only |
| Icarus Verilog (iverilog, vvp) | The model's phase map, the logic bench and the reset test |
| OpenROAD flow scripts ($FLOW_HOME) with Yosys and OpenROAD | phase_control from RTL to a routed block on the kit's standard cells, timed at the slow and fast corners |

### Run time

The whole `.ci/run` of commit 4ab77da in a clean clone with an empty HOME took 103.7 minutes on 8 cores (6213 s for `make test`; the span below is 1:43:08) with no other run on the machine, and ended green: the chain configuration in SIGNOFF OPEN (edge_swing, listed) and the core's in SIGNOFF PASS. Every figure of the chain configuration is within 0.0023 in its own unit of the sign-off run of commit 24792da, which took 146.5 minutes and 1053 CPU-minutes on the same kind of machine. This kind of machine takes about twice the CPU time of the fastest here, where the same runs of commit 45b71f1 took 74.2 minutes and 493 CPU-minutes. A second whole run, of commit 1e9f2d7, whose code is that of 4ab77da, took 98.9 minutes and 747.4 CPU-minutes on the same machine and ended the same way. The runs are inside the landing's 120 minutes and over the 40 minute limit (ci_time, listed). The table below is made by `make bench-time` from the 4ab77da run's folders. CPU-minutes are summed from the CPU time of each ngspice process, which benches/parts.py and the model bench print. A run's wall time includes the time it waited for a slot, and the span runs from a bench's first start to its last end. DRC, LVS and extraction are signoff's own tools, whose CPU time no bench prints, and model_taps prints none for its operating points. The model bench took the codes bench's files at tt and simulated its block runs alone.

| Bench | Configuration | Runs | CPU-minutes | Longest run | Span |
|---|---|---|---|---|---|
| extraction | biops | 1 | CPU not measured | 0:05 | 0:05 |
| rotate | biops | 3 | 23.1 | 10:55 | 10:55 |
| range | biops | 34 | 122.2 | 19:40 | 1:35:41 |
| codes | biops | 4 | 262.1 | 36:08 | 1:22:12 |
| irr | biops | 39 | 110.2 | 16:56 | 41:59 |
| settle | biops | 3 | 49.5 | 33:27 | 34:03 |
| power | biops | 1 | 0.3 | 1:02 | 1:02 |
| stress | biops | 3 | 105.1 | 33:55 | 35:15 |
| model | biops | 1 | 14.5 | 6:32 | 6:32 |
| logic | biops | 1 | 0.3 | 0:22 | 0:22 |
| flow | biops | 1 | 1.5 | 1:57 | 1:57 |
| model_taps | biops | 1 | CPU not measured | 10:39 | 10:39 |
| irr_drive | biops | 3 | 19.7 | 4:32 | 9:37 |
| quiet | biops | 3 | 7.0 | 18:46 | 18:46 |
| edges | biops | 6 | 12.3 | 2:18 | 3:29 |
| q_crossed (extraction) | biops | 1 | CPU not measured | 0:03 | 0:03 |
| phase_word_order (logic) | biops | 1 | 0.3 | 0:22 | 0:22 |
| code_bits_crossed (extraction) | biops | 1 | CPU not measured | 0:03 | 0:03 |
| band_bit_stuck (extraction) | biops | 1 | CPU not measured | 0:03 | 0:03 |
| q_crossed (rotate) | biops | 1 | 6.1 | 3:10 | 3:10 |
| code_bits_crossed (model_taps) | biops | 1 | CPU not measured | 2:41 | 2:41 |
| band_bit_stuck (range) | biops | 9 | 28.0 | 2:11 | 6:29 |
| core_range | biops_core | 9 | 12.6 | 10:39 | 10:43 |
| tank_single_cut (build) | biops_core | 1 | CPU not measured | 0:02 | 0:02 |
| cascode_gate_open (build) | biops_core | 1 | CPU not measured | 0:02 | 0:02 |
| cascode_gate_open (extraction) | biops_core | 1 | CPU not measured | 0:02 | 0:02 |
| tank_single_cut (extraction) | biops_core | 1 | CPU not measured | 0:06 | 0:06 |
| tank_single_cut (core_range) | biops_core | 9 | 12.8 | 17:55 | 20:59 |
| DRC | biops_core | 1 | CPU not measured | 0:15 | 0:15 |
| LVS | biops_core | 1 | CPU not measured | 0:02 | 0:02 |
| cascode_gate_open (LVS) | biops_core | 1 | CPU not measured | 0:02 | 0:02 |
| extraction | biops_core | 1 | CPU not measured | 0:06 | 0:06 |
| Total | | 145 | 787.6 | | 1:43:08 |

`make test` runs the two configurations side by side. Every ngspice process that a bench starts waits for one of a machine-wide pool of slots, one per core (benches/slots.py), so the parts of long benches and the two configurations never oversubscribe the cores and the run is bound by the CPU time it needs. Sign-off starts the runs in the order of the rows that read them, so the model bench and irr_drive start late, and their ngspice processes take freed slots before the others. Every part runs with the KLU solver, which takes about 60% of the sparse solver's time on the extracted chain. Its operating point fails on some states, and which ones depends on the state's parameters and the netlist (the same deck fails on the same states run after run, and another extraction of the same drawing fails on others). The first run of a state tries dynamic gmin stepping alone, since under KLU no later fallback has found the operating point after it fails. Such a state has its operating point found by the sparse solver and written as nodesets, and runs again under KLU from them; only if that fails too does it run whole with the sparse solver. The codes bench at tt, at 28 and at 24.25 GHz, ran so on another extraction of the same drawing, which failed on other states, and gave the figures of the sign-off run of commit 24792da within 0.0001 degrees, 0.001 mV and 0.0001 dB. The settled readings set the time: the codes bench reads 128 states of 6.85 ns at a 1 ps step (162 CPU-minutes in the 45b71f1 run, 327 in the 24792da run and 262 in the 4ab77da run). The model bench's chain reference is the codes deck at tt, which the codes bench runs too: benches/parts.py keeps a run's files in build/shared under a digest of the header, the netlist, the deck and the script, and whichever of the two benches takes that digest's lock first simulates while the other waits and copies the files, each checked against its own digest. A wider DAC tree that would let them read earlier misses the settle row (doc/failures.rst). The planted fault code_bits_crossed reruns the model's tap check (a minute) instead of the whole model bench, and the tank bench, which no row reads, runs only by `make tank`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a file: the six blocks, the quadrant decoder, the tank bank and its band driver, biops_core, biops and the coil model |
| model/ | phase_model, the real-number SystemVerilog model, and its typical parameters (generated by `make model-params`) |
| logic/ | phase_control, the serial phase-word logic |
| flow/ | The OpenROAD flow configuration, constraints and the script that prints slack and violations |
| layout/ | The core's klayout.db script, the generator of its PNG and the wiring arithmetic |
| benches/ | The ngspice decks that signoff runs, chain.spice (sources and loads shared by the chain decks), channel_map.spice (the tank state for each LO frequency), measure.py, the measurement module every bench calls, parts.py, which runs a deck as states side by side, prints their CPU time and can keep a run's files for a later run of the same inputs, and slots.py, the machine-wide pool of ngspice slots |
| benches/model/ | The model bench: its deck fragments, the phase-map testbench, model.py, which runs, fits, evaluates and compares, and taps.py, the check of the model's string taps against the chain |
| benches/logic/ | The self-checking logic bench and the Icarus reset test, run by benches/logic.py |
| benches/blocks/ | Block testbenches and configurations run by hand (range with layout loads, noise, tank, settled codes) |
| signoff/ | The locked limits, biops.toml, biops_core.toml and the pending list |
| crossings/ | The configuration that adds the crossing corners for `make crossings`, and the mid-code bench for the string-end cases |
| tests/ | Tests of the measurement module and the report generators, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | Generators: the stress deck, the tank report, the mismatch record, the crossings table, the datasheet's plots, the convergence and settled records and the per-bench run time |
| doc/ | The datasheet with its plots, design review, failures, attempts, crossings, the mismatch record, the tank measurement and the layout picture |
