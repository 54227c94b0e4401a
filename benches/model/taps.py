#!/usr/bin/env python3
"""BIOPS model taps: the string taps that the model takes from the DAC alone, against vtune in the chain."""

import os
import sys

import model
from model import BenchError, CODES

# The chain's operating point at every code, read at the cascode gates. With the LO off no
# DC current flows out of the DAC, so vtune must equal the DAC's own tap to well under 1 mV.
CHAIN_JOBS = model.JOBS


def chain_taps(folder):
    sources = model.chain_fragment(folder)
    pins = os.path.join(model.BENCHES, "quad_pins.spice")
    decks = []
    for index, part in enumerate(model.split(list(CODES), CHAIN_JOBS)):
        control = ["alterparam drive=0"]
        for code in part:
            control += [f"alterparam code={code}", "reset", "op", f"echo chain_v {code} $&v(xdut.vtune)"]
        decks.append(model.write_deck(folder, f"taps_{index}", "BIOPS model taps: chain operating points",
                                      [sources, pins], control))
    found = {}
    for text in model.run_all(folder, decks):
        for match in model.ECHOED.finditer(text):
            if match[1] == "chain_v":
                found[int(match[2])] = float(match[3])
    if sorted(found) != list(CODES):
        raise BenchError(f"taps logs: chain vtune for codes {sorted(found)} only")
    return [found[code] for code in CODES]


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"taps: {name} is not set", file=sys.stderr)
            return 2
    folder = os.environ["SIGNOFF_DIR"]
    try:
        model.spiceinit(folder)
        taps, _ = model.dac_output(folder)
        chain = chain_taps(folder)
    except (BenchError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1

    errors = [1000 * (chain[code] - taps[code]) for code in CODES]
    for code in CODES:
        print(f"code {code:2d}: model tap {taps[code]:.5f} V, chain {chain[code]:.5f} V, "
              f"error {errors[code]:8.3f} mV", file=sys.stderr)
    print(f"taps: {len(model.CPU_SECONDS)} ngspice runs, {sum(model.CPU_SECONDS):.0f} s of CPU", file=sys.stderr)
    print(f"max_error_mv = {max(abs(error) for error in errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
