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

RESULTS_TABLE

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

RUNTIME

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
