#!/usr/bin/env python3
"""Write doc/settled.rst from `make settled`: the lag at the codes bench's reading time and 10 ns later."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = (0, 8, 16, 24, 31)
CHECKED = (8, 16, 24)
LATER_NS = 10.0
LIMIT_DEG = 0.3
FLO = 28e9
CYCLES = 10


def reading_ns(deck):
    """Stop time of the codes bench's transient, which is where it reads."""
    with open(deck) as handle:
        stops = {match[1] for match in re.finditer(r"^\s*tran\s+\S+\s+(\S+)n\b", handle.read(), re.M)}
    if len(stops) != 1:
        raise MeasureError(f"{deck}: expected one transient stop time, found {sorted(stops)}")
    return float(stops.pop())


def lag_at(wave, source, stop_ns):
    t = wave["time"]
    if stop_ns * 1e-9 > t[-1] * (1 + 1e-9):
        raise MeasureError(f"{source}: ends at {t[-1] * 1e9:.3f} ns, before {stop_ns:.2f} ns")
    return measure.measure_state(wave, source, t[0], stop_ns * 1e-9, CYCLES, FLO)


def tune_at(wave, stop_ns):
    t = wave["time"]
    window = (t >= stop_ns * 1e-9 - CYCLES / FLO) & (t <= stop_ns * 1e-9)
    return float(wave["tune"][window].mean())


def collect(folder, read_ns):
    rows = []
    for corner in CORNERS:
        for code in CODES:
            source = os.path.join(folder, "spec", "settled", corner, f"settled_c{code}.txt")
            wave = measure.read_wave(source)
            measure.require_columns(wave, ("ref", "out", "tune"), source)
            early_swing, early = lag_at(wave, source, read_ns)
            late_swing, late = lag_at(wave, source, read_ns + LATER_NS)
            _, end = lag_at(wave, source, wave["time"][-1] * 1e9)
            rows.append({
                "corner": corner, "code": code, "early": early, "late": late,
                "drift": measure.wrap180(late - early), "to_end": measure.wrap180(end - early),
                "swing_db": 20 * math.log10(late_swing / early_swing),
                "tune_mv": 1000 * (tune_at(wave, read_ns + LATER_NS) - tune_at(wave, read_ns)),
                "start": measure.measure_state(wave, source, wave["time"][0], 0.85e-9, CYCLES, FLO)[1],
            })
    return rows


def commit():
    result = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def document(rows, read_ns):
    worst = max(abs(row["drift"]) for row in rows if row["code"] in CHECKED)
    held = worst < LIMIT_DEG
    lines = [
        "Settled code readings",
        "=====================",
        "",
        "As the tank swing builds after the operating point, the cascode gates take charge from vtune,",
        "and the phase DAC gives it back through its output resistance over several ns. No DC current",
        "leaves the DAC in steady state, so vtune returns to its operating-point value and the lag settles.",
        f"The codes bench and the model's chain reference therefore read the last {CYCLES} LO cycles before",
        f"{read_ns:g} ns. Here codes 0, 8, 16, 24 and 31 of quadrant 0 run 20.85 ns at 28 GHz (benches/blocks/settled.sp,",
        "the drawn core extracted with resistance, the other blocks schematic), and the lag read over the",
        f"same window {LATER_NS:g} ns later is compared with the reading. Codes 8, 16 and 24 must agree within",
        f"{LIMIT_DEG} degrees at every corner.",
        "",
        f"The table is from ``make settled`` on commit {commit()}. The worst difference at codes 8, 16 and 24 is",
        f"{worst:.2f} degrees, so the reading {'holds' if held else 'does not hold'}. The column at 0.85 ns shows how far",
        "the earlier reading time was from the settled lag.",
        "",
        ".. list-table:: Lag in degrees behind the LO, 28 GHz",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Code",
        "     - At 0.85 ns",
        f"     - At {read_ns:g} ns",
        f"     - At {read_ns + LATER_NS:g} ns",
        "     - Difference",
        "     - To the end of the run",
        "     - vtune moves (mV)",
        "     - Swing moves (dB)",
    ]
    for row in rows:
        lines += [
            f"   * - {row['corner']}",
            f"     - {row['code']}",
            f"     - {row['start']:.2f}",
            f"     - {row['early']:.2f}",
            f"     - {row['late']:.2f}",
            f"     - {row['drift']:+.2f}",
            f"     - {row['to_end']:+.2f}",
            f"     - {row['tune_mv']:+.2f}",
            f"     - {row['swing_db']:+.3f}",
        ]
    return "\n".join(lines) + "\n", held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the settled run")
    parser.add_argument("output", help="the document to write")
    parser.add_argument("--deck", default=os.path.join(ROOT, "benches", "codes.sp"),
                        help="the bench whose reading time is checked (default benches/codes.sp)")
    args = parser.parse_args(argv)
    try:
        read_ns = reading_ns(args.deck)
        rows = collect(args.folder, read_ns)
    except (MeasureError, OSError) as error:
        print(f"settled_report: {error}", file=sys.stderr)
        return 1
    text, held = document(rows, read_ns)
    with open(args.output, "w") as handle:
        handle.write(text)
    for row in rows:
        print(f"{row['corner']:8s} code {row['code']:2d}: {row['early']:8.3f} -> {row['late']:8.3f} deg "
              f"({row['drift']:+.3f})")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
