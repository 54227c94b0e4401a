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

The figures below come from the whole sign-off run of commit b0ed9c1 in a clean clone with an empty HOME (`.ci/run`), with the core extracted with wiring resistance and the other blocks schematic. Every bench integrates with method=trap at a step that its own convergence record holds (doc/convergence.rst), and the codes bench and the model's chain reference read settled codes (doc/settled.rst). The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.425 V, -20 C) and ff_hot (ff, 1.575 V, 85 C). The datasheet (doc/datasheet.rst) has the rows with their limits, and doc/layout.rst the core's own rows.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function (phase circle at 28 GHz) | 360 deg | 360 | 360 | 360 |
| phase_range at 26.5 / 28 / 29.5 GHz, worst quadrant (unmet at 29.5 GHz, listed) | at least 90 deg | 93.3 / 95.5 / 88.3 | 91.1 / 92.7 / 85.9 | 94.1 / 96.4 / 88.1 |
| phase_range_band (stretch) at 24.25 / 25 / 25.75 GHz | at least 90 deg | 72.5 / 81.8 / 88.7 | 70.8 / 80.1 / 86.8 | 74.1 / 83.0 / 89.6 |
| phase_step, phase_monotonic at 28 GHz | at most 8 deg, at least 0 deg | 4.72, 0.84 | 5.19, 0.49 | 6.54, 0.76 |
| out_swing, swing_flatness (unmet, listed) at 28 GHz | at least 300 mVpp, at most 3 dB | 383, 2.97 | 330, 3.19 | 395, 3.04 |
| irr at 24.25 / 27 / 29.5 GHz, 200 mVpp | at least 25 dB | 63.8 / 61.9 / 62.2 | 71.9 / 47.6 / 37.7 | 39.2 / 47.1 / 62.5 |
| irr_mismatch, worst of 10 samples at 24.25 / 27 / 29.5 GHz | at least 25 dB | 33.0 / 32.9 / 32.5 | | |
| irr_30 (stretch) | at least 30 dB | met, 32.5 at worst | | |
| core_range (own row, core alone) at 26.5 / 28 GHz, core_range_top at 29.5 GHz (unmet, listed) | at least 90 deg | 95.8 / 97.6 / 90.0 | 93.4 / 94.5 / 87.4 | 96.6 / 98.5 / 89.9 |
| settle, settle_quadrant (own row) | at most 2 deg | 0.70, 0.008 | 0.65, 0.09 | 1.47, 0.03 |
| lv_stress, hv_stress (own row), npn_bc_forward (own row) | at most 1.32, 3.6, 0.4 V | 1.246, 3.405, 0.371 | 1.208, 3.232, 0.387 | 1.268, 3.582, 0.359 |
| power | at most 36 mW | 32.3 | | |
| irr_drive (own row) at 24.25 / 27 / 29.5 GHz, 400 and 600 mVpp | at least 25 dB | 47.2 / 55.4 / 53.3 | | |
| quiet (own row) | at most 10 mV | 0.004 | 0.003 | 0.003 |
| model | at most 3 deg | 1.55 | | |
| model_taps (own row) | at most 1 mV | 0.01 | | |
| logic_bench, logic_reset | 0 | 0, 0 | | |
| logic_setup, logic_hold (slow and fast corner, 5 % derate), logic_route | at least 0 ns, 0 | 6.09 ns, 0.199 ns, 0 | | |

The planted faults were all caught: q_crossed by function_tt, code_bits_crossed by model_taps, phase_word_order by logic_bench, cascode_gate_open by LVS and tank_single_cut by core_range.

Three rows fall short, all at the top of the band or in the swing spread. At 29.5 GHz one tuning span of the tank cannot also hold 26.5 GHz at ss_cold, both in the chain (phase_range) and in the core alone driven as the chain drives it (core_range_top); this waits for a capacitor bank under the fine DAC. The swing spread over the codes is 2.97 dB at tt but 3.19 dB at ss_cold, with three attempts in doc/attempts/swing_flatness.rst. Compared with the run of the previous commit, the converged setting reads the arc at 29.5 GHz about 4 degrees higher (gear at 1 ps damped the tank), and the string's split lowest segment brings the largest code step at ff_hot from 8.18 to 6.54 degrees. The core's own row now reads about 13 degrees less than before, because its bench drives the core with the chain's swing instead of three times it (doc/failures.rst).

Outside CI, the settled record (`make settled`, doc/settled.rst) shows that codes 8, 16 and 24 read at 6.85 ns agree with a reading 10 ns later within 0.25 degrees at every corner, and the convergence record (`make convergence`, doc/convergence.rst) that every figure of every bench stays within its tolerance at half the step, except image rejection near 60 dB, where a 0.3 dB change is a few thousandths of a degree of quadrature (listed). The string-end and coil crossings (doc/crossings.rst), the mismatch record of 100 samples (doc/mismatch.rst) and the datasheet's curves come from earlier drawings of the core with gear at 1 ps and wait for a rerun.

Only a last line of `SIGNOFF PASS` is signed off. In the run above both configurations ended in `SIGNOFF OPEN`: what failed (phase_range, swing_flatness, core_range_top) stands in signoff/pending, with the stretch row, the image-rejection convergence, the crossings and curves reruns, the CI time and the slow settling after a one-code step (about 20 ns to 0.3 degrees at mid codes, doc/datasheet.rst).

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

The whole `.ci/run` of commit b0ed9c1 in a clean clone with an empty HOME took 53.1 minutes on this machine's 8 cores with nothing else running (`make test` 3184 s), and both configurations ended in SIGNOFF OPEN. That is inside the 60 minute limit but misses the 45 minutes asked before the tank bank, so it is listed (ci_time, four attempts in doc/attempts/ci_time.rst). The table below is made by `make bench-time` from that run's folders. CPU-minutes are summed from the CPU time of each ngspice process, which benches/parts.py and the model bench print. A run's wall time includes the time it waited for a slot, and the span runs from a bench's first start to its last end. DRC, LVS and extraction are signoff's own tools, whose CPU time no bench prints, and model_taps prints none for its operating points.

| Bench | Configuration | Runs | CPU-minutes | Longest run | Span |
|---|---|---|---|---|---|
| extraction | biops | 1 | CPU not measured | 0:03 | 0:03 |
| rotate | biops | 3 | 15.0 | 10:59 | 10:59 |
| range | biops | 18 | 45.1 | 6:15 | 9:28 |
| codes | biops | 3 | 153.9 | 30:29 | 30:41 |
| irr | biops | 39 | 71.4 | 13:09 | 30:26 |
| settle | biops | 3 | 19.1 | 17:36 | 17:44 |
| power | biops | 1 | 0.1 | 4:35 | 4:35 |
| stress | biops | 3 | 22.6 | 12:50 | 16:54 |
| model | biops | 1 | 40.5 | 11:57 | 11:57 |
| logic | biops | 1 | 0.1 | 0:10 | 0:10 |
| flow | biops | 1 | 0.7 | 0:54 | 0:54 |
| model_taps | biops | 1 | CPU not measured | 5:49 | 5:49 |
| irr_drive | biops | 3 | 12.4 | 3:37 | 5:26 |
| quiet | biops | 3 | 3.2 | 2:00 | 2:27 |
| phase_word_order (logic) | biops | 1 | 0.2 | 0:10 | 0:10 |
| q_crossed (extraction) | biops | 1 | CPU not measured | 0:02 | 0:02 |
| code_bits_crossed (extraction) | biops | 1 | CPU not measured | 0:02 | 0:02 |
| q_crossed (rotate) | biops | 1 | 3.0 | 1:32 | 1:32 |
| code_bits_crossed (model_taps) | biops | 1 | CPU not measured | 0:50 | 0:50 |
| core_range | biops_core | 9 | 8.2 | 5:28 | 5:28 |
| cascode_gate_open (build) | biops_core | 1 | CPU not measured | 0:01 | 0:01 |
| tank_single_cut (build) | biops_core | 1 | CPU not measured | 0:01 | 0:01 |
| cascode_gate_open (extraction) | biops_core | 1 | CPU not measured | 0:01 | 0:01 |
| tank_single_cut (extraction) | biops_core | 1 | CPU not measured | 0:03 | 0:03 |
| tank_single_cut (core_range) | biops_core | 6 | 4.6 | 5:47 | 5:47 |
| DRC | biops_core | 1 | CPU not measured | 0:07 | 0:07 |
| LVS | biops_core | 1 | CPU not measured | 0:01 | 0:01 |
| cascode_gate_open (LVS) | biops_core | 1 | CPU not measured | 0:01 | 0:01 |
| extraction | biops_core | 1 | CPU not measured | 0:02 | 0:02 |
| Total | | 109 | 400.1 | | 52:49 |

`make test` runs the two configurations side by side. Every ngspice process that a bench starts waits for one of a machine-wide pool of slots, one per core (benches/slots.py), so the parts of long benches and the two configurations never oversubscribe the cores and the run is bound by the CPU time it needs. Sign-off starts the runs in the order of the rows that read them, so the model bench and irr_drive start late, and their ngspice processes take freed slots before the others. Every part runs with the KLU solver, which takes about 60% of the sparse solver's time on the extracted chain. Its operating point fails on about one state in four (181 of 789 states of the parts in that run), at states that change from run to run, Such a state runs again with the sparse solver. The codes bench at tt gave the same figures within 0.0002 degrees either way. The settled readings set the time: the codes bench reads 96 states of 6.85 ns (154 CPU-minutes) and the model bench's chain reference 32 more. A wider DAC tree that would let them read earlier misses the settle row (doc/failures.rst). The planted fault code_bits_crossed reruns the model's tap check (a minute) instead of the whole model bench, and the tank bench, which no row reads, runs only by `make tank`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a file: the six blocks, the quadrant decoder, the tank bank and its band driver, biops_core, biops and the coil model |
| model/ | phase_model, the real-number SystemVerilog model, and its typical parameters (generated by `make model-params`) |
| logic/ | phase_control, the serial phase-word logic |
| flow/ | The OpenROAD flow configuration, constraints and the script that prints slack and violations |
| layout/ | The core's klayout.db script, the generator of its PNG and the wiring arithmetic |
| benches/ | The ngspice decks that signoff runs, chain.spice (sources and loads shared by the chain decks), channel_map.spice (the tank state for each LO frequency), measure.py, the measurement module every bench calls, parts.py, which runs a deck as states side by side and prints their CPU time, and slots.py, the machine-wide pool of ngspice slots |
| benches/model/ | The model bench: its deck fragments, the phase-map testbench, model.py, which runs, fits, evaluates and compares, and taps.py, the check of the model's string taps against the chain |
| benches/logic/ | The self-checking logic bench and the Icarus reset test, run by benches/logic.py |
| benches/blocks/ | Block testbenches and configurations run by hand (range with layout loads, noise, tank, settled codes) |
| signoff/ | The locked limits, biops.toml, biops_core.toml and the pending list |
| crossings/ | The configuration that adds the crossing corners for `make crossings`, and the mid-code bench for the string-end cases |
| tests/ | Tests of the measurement module and the report generators, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | Generators: the stress deck, the tank report, the mismatch record, the crossings table, the datasheet's plots, the convergence and settled records and the per-bench run time |
| doc/ | The datasheet with its plots, design review, failures, attempts, crossings, the mismatch record, the tank measurement and the layout picture |
