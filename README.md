# BIOPS

BIOPS is an LO quadrature generator and phase rotator for the 24.25 to 29.5 GHz 5G NR bands (n257, n258, n261), built on IHP SG13G2 for one antenna path of a phased-array transceiver. It takes a differential LO, makes I and Q in an RC polyphase filter, selects one of I, Q, -I and -Q, and adds a continuous phase of more than 90 degrees in a tuned stage. That stage carries the technique: its tank hangs on sg13_lv cascodes, and a 5-bit DAC on the 3.3 V rail drives their gates from saturation into triode, so the change in their drain capacitance retunes the tank.

```
            vcc 1.5 V                                                     vddh 3.3 V
lo_p/n --> input_buffer --> polyphase --> I --+                          vrefl, vrefh
           npn pair,        2 RC stages,      +--> quadrant_select --> phase_shifter --> output_buffer --> out_p/n
           followers        limiters --> Q --+     4 npn pairs,        npn pair,         limiting,          70 fF
                                                   one tail on         lv cascodes,      2nd resonance      per side
                                                       ^               tank L1  ^ vtune
                              quad[1:0] -- decoder ----+                        |
                              code[4:0] -- level shifters --> phase_dac (rhigh string, hv TG tree)
ibias --> bias line (vbn) --> every tail
```

Phase is the lag of the output fundamental behind the LO. Each quadrant step adds 90 degrees and a higher code adds lag, so code 31 of one quadrant overlaps code 0 of the next.

## Results

Every figure below is from the schematic (no block is drawn yet) and comes from one `signoff run signoff/biops.toml` on the netlists of this commit, at the corners tt (1.5 V, 27 C), ss_cold (ss, 1.425 V, -20 C) and ff_hot (ff, 1.575 V, 85 C). The tank figures come from `make tank` on the same netlists. Rows that the specification holds on extracted transistors are listed in signoff/pending until the core is drawn.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function (phase circle at 28 GHz) | 360 deg | 360 | 360 | 360 | met |
| phase_range, worst quadrant at 26.5 / 28 / 29.5 GHz | at least 90 deg | 98.4 / 99.5 / 94.2 | 94.1 / 93.4 / 88.1 | 100.6 / 102.2 / 96.4 | pending: extracted row, and ss_cold at 29.5 GHz is short |
| phase_range_band (stretch) at 24.25 / 25 / 25.75 GHz | at least 90 deg | 76.4 / 86.9 / 94.1 | 72.3 / 83.2 / 90.4 | 81.0 / 90.2 / 96.6 | printed, gates nothing |
| phase_step, largest code step at 28 GHz | at most 8 deg | 4.86 | 5.21 | 4.81 | pending: extracted row |
| phase_monotonic, smallest code step | at least 0 deg | 1.16 | 0.50 | 0.91 | pending: extracted row |
| out_swing, lowest code swing | at least 300 mVpp | 1028 | 922 | 1030 | pending: extracted row |
| swing_flatness | at most 3 dB | 2.51 | 2.87 | 2.33 | pending: extracted row |
| irr at 24.25 / 27 / 29.5 GHz, 200 mVpp | at least 25 dB | 58.2 / 60.8 / 59.6 | 60.8 / 47.9 / 37.6 | 39.8 / 49.4 / 63.3 | met |
| irr_mismatch, 10 samples at tt | at least 25 dB | 4.8 worst | | | pending: offset through the DC-coupled selector (doc/failures.rst) |
| settle, 10 ns after a full-scale step | at most 2 deg | 0.33 | 0.44 | 0.43 | met |
| power at tt | at most 36 mW | 34.4 | | | met |
| lv_stress | at most 1.32 V | 1.396 | 1.391 | 1.337 | pending: supply ramps with a string end still at 0 V (signoff/pending) |
| irr_drive (own row), 400 and 600 mVpp at tt | at least 25 dB | 45.8 worst | | | met |
| quiet (own row), output after a kick with the LO removed | at most 10 mV | 0.003 | 0.007 | 0.001 | met |
| model, logic rows | | | | | pending: not built |

The stress bench also prints hv_max_v of 3.35 V at tt, 3.19 V at ss_cold and 3.52 V at ff_hot, each on a level-shifter driver NMOS during a supply ramp, which is over the 3.3 V rating of the sg13_hv devices by up to 0.22 V, and npn_min_vce_v of 0.006, -0.25 and 0.03 V at 600 mVpp drive with the LO swept from 20 to 39 GHz. Neither is a row. Both stand as open work in the closing of the corners.

The tank of the phase-shift stage moves from 34.4 to 36.0 GHz at code 0 to 22.5 to 23.0 GHz at code 31, a capacitance ratio of 2.34 to 2.45 against the 1.65 the range needs (doc/tank.rst, with its plot and table).

## Running it

Two commands do everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | The whole chain at typical: phase and swing of each quadrant at codes 0 and 31, 28 GHz (the rotate bench at tt) |
| `make test` | The measurement tests, then `signoff run` on every configuration in signoff/ |
| `make tank` | The tank's f0 and loaded Q against vtune at tt, ss_cold and ff_hot, written to doc/ |
| `make stress-deck` | Rewrites benches/stress.sp from the netlists in blocks/ |

`.ci/run` installs what the tests use and runs `make test`.

### Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and mismatch sample and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. |
| ngspice 45 | Every bench |
| IHP SG13G2 (ihp-sg13g2 under PDK_ROOT) | Device models |
| Python 3 with numpy and pytest | The measurement module and its tests; matplotlib for `make tank` only |

### Run time

A whole `.ci/run` in a fresh clone with an empty HOME took 2078 s (35 minutes) on this machine's 8 cores: 1883 s for the specification rows, 167 s for the planted fault, and the rest for installs and the 55 unit tests. The whole chain with its phase DAC runs at about 10 s per simulated ns on one thread at reltol=1e-3 (the range deck at tt: 8 states of 0.85 ns in 94 s including the operating points). The irr row's 10 mismatch samples are the largest share of the work. This is over the 30 minutes we aim at for CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | One SPICE subcircuit a file: the six blocks, the quadrant decoder, biops_core, biops and the coil model |
| benches/ | The ngspice decks that signoff runs, chain.spice (sources and loads shared by the chain decks) and measure.py, the measurement module every post script calls |
| benches/blocks/ | Block testbenches run by hand while designing |
| signoff/ | The locked limits, biops.toml and the pending list |
| tests/ | Tests of the measurement module, their inputs in tests/cases/ and the planted fault in tests/faults/ |
| tools/ | Generators: the stress deck and the tank report |
| doc/ | Design review, failures, attempts and the tank measurement |
