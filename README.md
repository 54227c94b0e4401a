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

## Results

The figures below come from `signoff sim` and `signoff run` runs of the committed benches, with the core extracted and the other blocks schematic. The rows function, phase_range, phase_range_band, phase_step, phase_monotonic, out_swing, swing_flatness, irr and power come from the whole `.ci/run` of the final netlists in a clean clone, read as its benches finished (commit 71df05d, differing from this one in documents only). Rows marked "earlier netlist" were last run before the final current changes in the core (phase-shifter tail 4.2 mA, output buffer 1.4 mA) or in the DAC's level shifters (9 um pull-downs), and the run named is that one. The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.425 V, -20 C) and ff_hot (ff, 1.575 V, 85 C).

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| function_tt, function (phase circle at 28 GHz) | 360 deg | 360 | 360 | 360 | clean-clone CI run |
| phase_range at 26.5 / 28 / 29.5 GHz, worst quadrant | at least 90 deg | 97.2 / 102.1 / 98.1 | 95.2 / 99.3 / 95.6 | 98.2 / 103.2 / 98.6 | clean-clone CI run |
| phase_range_band (stretch) at 24.25 / 25 / 25.75 GHz | at least 90 deg | 70.1 / 82.0 / 91.0 | 68.1 / 80.2 / 89.2 | 72.5 / 83.8 / 92.2 | clean-clone CI run, printed and gates nothing |
| phase_step, phase_monotonic at 28 GHz | at most 8 deg, at least 0 deg | 4.66, 1.84 | 5.27, 0.68 | 5.95, 1.06 | clean-clone CI run |
| out_swing, swing_flatness at 28 GHz | at least 300 mVpp, at most 3 dB | 463, 2.57 | 416, 2.75 | 463, 2.60 | clean-clone CI run |
| core_range (own row, core alone, signoff/biops_core.toml) at 26.5 / 28 / 29.5 GHz | at least 90 deg | 126.9 / 125.9 / 116.0 | 121.5 / 120.7 / 112.0 | 131.4 / 129.3 / 115.5 | core configuration, first drawing |
| irr at 24.25 / 27 / 29.5 GHz, 200 mVpp | at least 25 dB | 63.3 / 61.4 / 60.8 | 64.2 / 48.4 / 37.7 | 39.5 / 49.4 / 66.9 | clean-clone CI run |
| irr_mismatch, 10 samples at 24.25, 27 and 29.5 GHz | at least 25 dB | 33.0 worst of the 27 samples that had finished in the clean-clone CI run (33.0 worst of 30 on the earlier netlist, tail 4.0 mA) | | | irr with samples |
| settle, settle_quadrant (own row) | at most 2 deg | 0.64, 0.26 | 0.61, 0.30 | 1.34, 0.19 | settle, earlier netlist (6 um pull-downs) |
| power at tt | at most 36 mW | 33.0 | | | clean-clone CI run (vcc 32.56 mW, vddh 0.04 mW, vrefh 0.45 mW, vrefl sinks and counts 0) |
| lv_stress | at most 1.32 V | 1.269 | 1.226 | 1.295 | stress, earlier netlist (buffer 2.4 mA, 6 um pull-downs) |
| hv_stress (own row) | at most 3.6 V | 3.409 | 3.226 | 3.588 | stress, same run |
| npn_bc_forward (own row) | at most 0.4 V | 0.371 | 0.377 | 0.358 | stress, same run |
| model, logic rows | | | | | not built (signoff/pending) |

The stress bench also prints npn_min_vce_v, which reaches -0.145 V at ss_cold on the quadrant selector's off pairs, whose emitters float (doc/failures.rst). It is not a row and stands in signoff/pending.

The whole sign-off of this commit is the CI run. Only a last line of `SIGNOFF PASS` is signed off, and this commit ends in `SIGNOFF OPEN` at best, because the model and the control logic are not built.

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

`.ci/run` installs what the tests use and runs `make test`.

### Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and mismatch sample and holds each figure to the specification, and for the drawn core it runs DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. |
| ngspice 45 | Every bench |
| IHP SG13G2 (ihp-sg13g2 under PDK_ROOT) | Device models, PCells and the npn13G2 cell for the layout, DRC and LVS decks |
| KLayout's Python module (klayout.db) | The layout script, under $PYTHON_EXE |
| Magic and netgen | Extraction and LVS inside `signoff` |
| Python 3 with numpy and pytest | The measurement module, the report generators and their tests; matplotlib for `make tank` only |

### Run time

No whole `.ci/run` of these netlists has finished here yet. One in a fresh clone with an empty HOME, on this machine's 8 cores, had finished the rotate and range benches and 10 of the 39 irr runs after 31 minutes, so we expect the whole run to take over an hour (the first cut's took 2078 s). The extracted core roughly doubles the cost of a chain state against the schematic core (about 30 to 35 s for a 0.85 ns state on one thread under full load), and the sign-off run of the models configuration is about 480 CPU-minutes. The largest shares are irr with its 30 mismatch runs (about 160 CPU-minutes), range (about 75), stress (3 runs of about 21 minutes), codes (3 runs of about 20 minutes) and settle (3 runs of about 15 minutes). This is well over the 30 minutes we aim at for CI.

We looked for a cheaper transient. A larger maximum step does not hold: at tt and 29.5 GHz the range reads 98.6 degrees at 0.25 ps, 98.1 at 0.5 ps, 95.6 at 1 ps, 80.8 at 2 ps and 56.2 at 4 ps (gear damps the tank), so even today's 1 ps step reads about 3 degrees low. A state of 0.7 ns instead of 0.85 ns moved no figure by more than 0.06 degrees at tt but saves only about 13 %, because the operating point and the LO start-up dominate, and it was not applied.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a file: the six blocks, the quadrant decoder, biops_core, biops and the coil model |
| layout/ | The core's klayout.db script and the generator of its PNG |
| benches/ | The ngspice decks that signoff runs, chain.spice (sources and loads shared by the chain decks) and measure.py, the measurement module every post script calls |
| benches/blocks/ | Block testbenches and configurations run by hand while designing |
| signoff/ | The locked limits, biops.toml, biops_core.toml and the pending list |
| crossings/ | The configuration that adds the crossing corners for `make crossings` |
| tests/ | Tests of the measurement module and the report generators, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | Generators: the stress deck, the tank report, the mismatch record and the crossings table |
| doc/ | Design review, failures, attempts, crossings, the tank measurement and the layout picture |
