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
ibias --> bias line (vbn) --> every tail                    -||- AC coupling with a replica bias
```

Phase is the lag of the output fundamental behind the LO. Each quadrant step adds 90 degrees and a higher code adds lag, so code 31 of one quadrant overlaps code 0 of the next.

The core, phase_shifter with output_buffer, is drawn by one klayout.db script (layout/biops_core.py) and signed off on its own in signoff/biops_core.toml: DRC, LVS and an extraction with wiring resistance, with a row of its own. Every path that carries current climbs through cut arrays, and the series resistance of each tank and output node is worked out beside the script (layout/wiring.rst). Every chain bench simulates the extracted core and the other blocks as schematics.

![Layout of the core](doc/biops_core_layout.png)

phase_model (model/phase_model.sv) is a real-number SystemVerilog model of the chain: lag and swing against quadrant, code and LO frequency, from the string taps, the tank's f0 and loaded Q against vtune, each quadrant's lag at the core input and the output buffer's resonance. The model bench fits those from block runs that it makes at the corner, then compares the model with the extracted chain at every code at 28 GHz. phase_control (logic/phase_control.sv) takes a 7-bit phase word per antenna path over a daisy-chained serial port and applies every path's word on one update strobe. The datasheet (doc/datasheet.rst) has the pins, the results at every corner and the main curves.

## Results

The figures below come from the whole sign-off run of commit 1cc561e (later commits change documents and the pending list only) in a clean clone with an empty HOME (`.ci/run`), with the core extracted with wiring resistance and the other blocks schematic, unless a row names another run. The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.425 V, -20 C) and ff_hot (ff, 1.575 V, 85 C). The datasheet (doc/datasheet.rst) has the rows with their limits, and doc/layout.rst the core's own row with and without resistance.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function (phase circle at 28 GHz) | 360 deg | 360 | 360 | 360 |
| phase_range at 26.5 / 28 / 29.5 GHz, worst quadrant (unmet at 29.5 GHz, listed) | at least 90 deg | 93.4 / 94.0 / 84.3 | 91.2 / 91.2 / 82.1 | 94.2 / 94.8 / 83.8 |
| phase_range_band (stretch) at 24.25 / 25 / 25.75 GHz | at least 90 deg | 74.3 / 83.2 / 89.5 | 72.7 / 81.4 / 87.6 | 75.8 / 84.2 / 90.3 |
| phase_step (unmet at ff_hot, listed), phase_monotonic at 28 GHz | at most 8 deg, at least 0 deg | 4.61, 1.27 | 4.78, 0.90 | 8.18, 0.64 |
| out_swing, swing_flatness (unmet, listed) at 28 GHz | at least 300 mVpp, at most 3 dB | 371, 3.20 | 316, 3.43 | 385, 3.27 |
| irr at 24.25 / 27 / 29.5 GHz, 200 mVpp | at least 25 dB | 65.3 / 61.8 / 59.0 | 69.9 / 46.5 / 37.0 | 39.6 / 47.7 / 67.0 |
| core_range (own row, core alone) at 26.5 / 28 / 29.5 GHz | at least 90 deg | 121.7 / 118.3 / 102.6 | 117.7 / 114.9 / 102.2 | 124.9 / 119.6 / 95.6 |
| settle, settle_quadrant (own row) | at most 2 deg | 0.86, 0.005 | 0.78, 0.09 | 1.76, 0.03 |
| lv_stress, hv_stress (own row), npn_bc_forward (own row) | at most 1.32, 3.6, 0.4 V | 1.246, 3.407, 0.371 | 1.208, 3.232, 0.387 | 1.268, 3.585, 0.359 |
| power | at most 36 mW | 32.3 | | |
| irr_drive (own row) at 24.25 / 27 GHz, 400 and 600 mVpp | at least 25 dB | 48.5 / 57.8 (29.5 GHz not finished) | | |
| quiet (own row) | at most 10 mV | 0.004 | 0.003 | 0.003 |
| logic_bench, logic_reset | 0 | 0, 0 | | |
| logic_setup, logic_hold (slow and fast corner, 5 % derate), logic_route | at least 0 ns, 0 | 6.09 ns, 0.199 ns, 0 | | |

The run had not finished when this was written, 91 minutes after it started: irr_drive at 29.5 GHz, the model bench and the chain's planted faults were still running, so the model row and the faults q_crossed, code_bits_crossed and phase_word_order have no figure from it here. Their last figures, on the previous core with capacitance-only extraction, are in the datasheet, marked "previous core".

The redrawn core costs range. Its wiring resistance is about half an ohm on each tank node, and the chain still loses about 8 degrees at 28 GHz to resistance (102.2 degrees for the same GDS with capacitance only), while the tank carries 28 fF of wiring against 20 fF before, which lowers code 0's resonance and shrinks the arc at 29.5 GHz. The search is in the phase range record (doc/attempts/phase_range.rst, attempts 14 to 20) and doc/failures.rst.

Outside CI, the string-end and coil crossings (doc/crossings.rst) and the datasheet's curves were run on the previous drawing of the core and wait for a rerun, and the mismatch record of 100 samples (doc/mismatch.rst) is older still. The mid-code drift is recorded in doc/failures.rst: between the 0.85 ns reading window and 10 ns later codes 8, 16 and 24 move 0.72, 2.21 and 0.61 degrees at tt, and 0.06, 0.22 and 0.08 degrees when read at 8.85 ns, which CI cannot afford.

Only a last line of `SIGNOFF PASS` is signed off. In the run above the core's configuration ended in `SIGNOFF PASS`: DRC, LVS, core_range with resistance at every corner, and both layout faults caught (cascode_gate_open by LVS, tank_single_cut by core_range). The chain's configuration lists phase_range, phase_step and swing_flatness in signoff/pending, with the settled code readings, the stretch row, the crossings and curves reruns and the CI time, so it can end in `SIGNOFF OPEN` at best.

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

The whole `.ci/run` of commit 1cc561e in a clean clone with an empty HOME ran for more than 91 minutes on this machine's 8 cores without finishing before this was written, with its first 20 minutes shared with other simulations, so the 60 minute limit is missed and listed (ci_time). `make test` runs the two configurations side by side. The core's (DRC, LVS, extraction with resistance, core_range at three corners and its two layout faults) ended in SIGNOFF PASS within the first 15 minutes of that run. The chain's sets the time. Its runs start side by side in eight slots, and the benches cut into parts (codes in 8, stress and settle in 4, rotate and irr_drive in 2) start more ngspice processes than that, so the machine is oversubscribed for most of the run. The wall time of each run, read from the file times of its run folders, is longest for rotate and range (15 and 14 minutes) while everything shares the machine.

Two changes cut the cost of every chain state. The operating point now skips the plain Newton start, which always burned its 1000 iterations on NaN in the HBT self-heating, and retries a gmin step after 100 iterations: the same node voltages in about a fifth of the iterations, and half the time of a 0.85 ns state (19.9 s against 41.7 s at tt on the previous core). benches/parts.py cuts the long single runs into states that run side by side, so stress and settle no longer set a 15 to 20 minute critical path. Against that, resistance extraction adds about a third to a state of the chain. We looked for more. A larger maximum step does not hold: at tt and 29.5 GHz the range reads 98.6 degrees at 0.25 ps, 98.1 at 0.5 ps, 95.6 at 1 ps, 80.8 at 2 ps and 56.2 at 4 ps (gear damps the tank). The KLU solver saves 3 % of a state. The irr bench runs codes 0 and 31 where the row asks for one code, and code 31 is the worse at tt at every frequency, so dropping code 0 would save about 30 CPU-minutes; it was not applied. Reading every code settled (at 8.85 ns) would add about 410 CPU-minutes, which is why the codes still read at 0.85 ns.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a file: the six blocks, the quadrant decoder, biops_core, biops and the coil model |
| model/ | phase_model, the real-number SystemVerilog model, and its typical parameters (generated by `make model-params`) |
| logic/ | phase_control, the serial phase-word logic |
| flow/ | The OpenROAD flow configuration, constraints and the script that prints slack and violations |
| layout/ | The core's klayout.db script, the generator of its PNG and the wiring arithmetic |
| benches/ | The ngspice decks that signoff runs, chain.spice (sources and loads shared by the chain decks), measure.py, the measurement module every bench calls, parts.py, which runs a deck as states side by side and prints their CPU time, and slots.py, the machine-wide pool of ngspice slots |
| benches/model/ | The model bench: its deck fragments, the phase-map testbench, model.py, which runs, fits, evaluates and compares, and taps.py, the check of the model's string taps against the chain |
| benches/logic/ | The self-checking logic bench and the Icarus reset test, run by benches/logic.py |
| benches/blocks/ | Block testbenches and configurations run by hand (range with layout loads, noise, tank, settled codes) |
| signoff/ | The locked limits, biops.toml, biops_core.toml and the pending list |
| crossings/ | The configuration that adds the crossing corners for `make crossings`, and the mid-code bench for the string-end cases |
| tests/ | Tests of the measurement module and the report generators, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | Generators: the stress deck, the tank report, the mismatch record, the crossings table, the datasheet's plots, the convergence and settled records and the per-bench run time |
| doc/ | The datasheet with its plots, design review, failures, attempts, crossings, the mismatch record, the tank measurement and the layout picture |
