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

The core, phase_shifter with output_buffer, is drawn by one klayout.db script (layout/biops_core.py) and signed off on its own in signoff/biops_core.toml: DRC, LVS and a capacitance extraction, with a row of its own. Every chain bench simulates the extracted core and the other blocks as schematics.

![Layout of the core](doc/biops_core_layout.png)

phase_model (model/phase_model.sv) is a real-number SystemVerilog model of the chain: lag and swing against quadrant, code and LO frequency, from the string taps, the tank's f0 and loaded Q against vtune, each quadrant's lag at the core input and the output buffer's resonance. The model bench fits those from block runs that it makes at the corner, then compares the model with the extracted chain at every code at 28 GHz. phase_control (logic/phase_control.sv) takes a 7-bit phase word per antenna path over a daisy-chained serial port and applies every path's word on one update strobe. The datasheet (doc/datasheet.rst) has the pins, the results at every corner and the main curves.

## Results

The figures below come from the whole sign-off run of commit 93550d9 (later commits change documents only) in a clean clone with an empty HOME (`.ci/run`), with the core extracted and the other blocks schematic, unless a row names another run. The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.425 V, -20 C) and ff_hot (ff, 1.575 V, 85 C). The datasheet (doc/datasheet.rst) has every row at every frequency and the main curves.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function (phase circle at 28 GHz) | 360 deg | 360 | 360 | 360 |
| phase_range at 26.5 / 28 / 29.5 GHz, worst quadrant | at least 90 deg | 97.2 / 102.1 / 98.1 | 95.2 / 99.3 / 95.6 | 98.2 / 103.2 / 98.6 |
| phase_range_band (stretch) at 24.25 / 25 / 25.75 GHz | at least 90 deg | 70.1 / 82.0 / 91.0 | 68.1 / 80.2 / 89.2 | 72.5 / 83.8 / 92.2 |
| phase_step, phase_monotonic at 28 GHz | at most 8 deg, at least 0 deg | 4.66, 1.84 | 5.27, 0.68 | 5.95, 1.06 |
| out_swing, swing_flatness at 28 GHz | at least 300 mVpp, at most 3 dB | 463, 2.57 | 416, 2.75 | 463, 2.60 |
| irr at 24.25 / 27 / 29.5 GHz, 200 mVpp | at least 25 dB | 63.3 / 61.4 / 60.8 | 64.2 / 48.4 / 37.7 | 39.5 / 49.4 / 66.9 |
| irr_mismatch, worst of 10 samples at 24.25 / 27 / 29.5 GHz | at least 25 dB | 33.0 / 33.0 / 32.8 | | |
| settle, settle_quadrant (own row) | at most 2 deg | 0.64, 0.21 | 0.58, 0.25 | 1.25, 0.18 |
| power | at most 36 mW | 33.0 | | |
| lv_stress, hv_stress (own row), npn_bc_forward (own row) | at most 1.32, 3.6, 0.4 V | 1.266, 3.407, 0.371 | 1.223, 3.232, 0.377 | 1.291, 3.585, 0.358 |
| core_range (own row, core alone) at 26.5 / 28 / 29.5 GHz | at least 90 deg | 130.6 / 132.2 / 124.0 | 125.4 / 128.0 / 121.6 | 136.0 / 135.1 / 121.8 |
| model, largest error against the chain over the codes at 28 GHz | at most 3 deg | 1.09 | | |
| logic_bench, logic_reset | 0 | 0, 0 | | |
| logic_setup, logic_hold (slow and fast corner, 5 % derate), logic_route | at least 0 ns, 0 | 6.09 ns, 0.199 ns, 0 | | |

Outside CI, 100 mismatch samples of image rejection at tt and 28 GHz give 30.1 dB at worst (`make mismatch`, doc/mismatch.rst), and every crossing of the specification's ranges holds the rows it was run against (`make crossings` on these netlists, doc/crossings.rst). The stress bench also prints npn_min_vce_v, which reaches -0.145 V at ss_cold on the quadrant selector's off pairs, whose emitters float (doc/failures.rst). It is not a row and stands in signoff/pending. So do the stretch row phase_range_band, which holds 90 degrees only at 25.75 GHz and only at tt and ff_hot (68.1 degrees at worst), and the CI time, which is twice its aim.

Only a last line of `SIGNOFF PASS` is signed off. In the run above both configurations ended in `SIGNOFF PASS`: every row met, the three planted faults of the chain (q_crossed, code_bits_crossed, phase_word_order) and the layout fault of the core (cascode_gate_open) caught.

## Running it

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | The whole chain at typical: phase and swing of each quadrant at codes 0 and 31, 28 GHz (the rotate bench at tt) |
| `make test` | The measurement tests, the core's layout, then `signoff run` on every configuration in signoff/ |

These run by hand and are not part of CI:

| Command | What it does |
|---|---|
| `make layout` | Draws the core (phase_shifter with output_buffer) into build/layout/biops_core.gds; `make layout-png` redraws doc/biops_core_layout.png |
| `make tank` | The tank's f0 and loaded Q against vtune at tt, ss_cold and ff_hot, written to doc/ |
| `make stress-deck` | Rewrites benches/stress.sp from the netlists in blocks/ |
| `make range-loaded` | The range bench on the schematic core with the loads the drawing was allowed (16 fF per tank node, 8 fF per cascode source) |
| `make mismatch` | 100 fixed-seed mismatch samples of image rejection at tt and 28 GHz, written to doc/mismatch.rst |
| `make crossings` | The shortest chain benches at the crossings of the specification's ranges, written to doc/crossings_table.rst |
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

The whole `.ci/run` of commit 93550d9 in a fresh clone with an empty HOME took 3625 s on this machine's 8 cores. Its first 12 minutes shared the machine with the end of a `make curves` run. A second whole run, of commit 3793b27 (test inputs renamed, the reset test's steps merged, pending list extended), took 3824 s on an idle machine, ended in `SIGNOFF PASS` for both configurations and printed every figure exactly as the first. That is twice the 30 minutes we aim at. `make test` runs the two configurations side by side. The core's (DRC, LVS, extraction, core_range at three corners and its layout fault) ends in under two minutes, so the chain's sets the time: 3172 s for its rows and 426 s for its faults. The benches are bound by CPU, about 430 CPU-minutes in all. The time of each bench, read from the file times of its run folders (CPU-minutes over all runs, and the longest run):

| Bench | Runs | CPU-minutes | Longest run (min) |
|---|---|---|---|
| irr (30 of them mismatch samples) | 39 | 120.3 | 4.1 |
| range | 18 | 86.4 | 7.3 |
| stress | 3 | 54.0 | 19.2 |
| settle | 3 | 40.6 | 14.3 |
| codes | 3 | 38.7 | 14.9 |
| rotate | 3 | 22.8 | 8.2 |
| irr_drive | 3 | 20.0 | 8.8 |
| model (its block runs, fit and the chain at 32 codes, four ngspice runs at a time) | 1 | about 36 (user time of a run by hand; 11.7 wall here) | 11.7 |
| quiet | 3 | 3.8 | 1.4 |
| flow | 1 | 1.5 | 1.5 |
| power, logic | 1 each | under 0.5 | |

The extracted core roughly doubles the cost of a chain state against the schematic core (about 30 to 35 s for a 0.85 ns state on one thread under full load). We looked for a cheaper transient. A larger maximum step does not hold: at tt and 29.5 GHz the range reads 98.6 degrees at 0.25 ps, 98.1 at 0.5 ps, 95.6 at 1 ps, 80.8 at 2 ps and 56.2 at 4 ps (gear damps the tank), so even today's 1 ps step reads about 3 degrees low. A state of 0.7 ns instead of 0.85 ns moved no figure by more than 0.06 degrees at tt but saves only about 13 %, because the operating point and the LO start-up dominate, and it was not applied.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a file: the six blocks, the quadrant decoder, biops_core, biops and the coil model |
| model/ | phase_model, the real-number SystemVerilog model, and its typical parameters (generated by `make model-params`) |
| logic/ | phase_control, the serial phase-word logic |
| flow/ | The OpenROAD flow configuration, constraints and the script that prints slack and violations |
| layout/ | The core's klayout.db script and the generator of its PNG |
| benches/ | The ngspice decks that signoff runs, chain.spice (sources and loads shared by the chain decks) and measure.py, the measurement module every post script calls |
| benches/model/ | The model bench: its deck fragments, the phase-map testbench and model.py, which runs, fits, evaluates and compares |
| benches/logic/ | The self-checking logic bench and the Icarus reset test, run by benches/logic.py |
| benches/blocks/ | Block testbenches and configurations run by hand (range with layout loads, noise) |
| signoff/ | The locked limits, biops.toml, biops_core.toml and the pending list |
| crossings/ | The configuration that adds the crossing corners for `make crossings` |
| tests/ | Tests of the measurement module and the report generators, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | Generators: the stress deck, the tank report, the mismatch record, the crossings table and the datasheet's plots |
| doc/ | The datasheet with its plots, design review, failures, attempts, crossings, the mismatch record, the tank measurement and the layout picture |
