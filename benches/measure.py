#!/usr/bin/env python3
"""Figures for the BIOPS testbench post scripts, taken from ngspice wrdata files."""

import argparse
import glob
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform file or a measurement that cannot give a figure."""


LOGIC_THRESHOLD = 0.6
POINTS_PER_PERIOD = 64
IRR_CAP_DB = 200.0
FINAL_CYCLES = 10
QUADRANTS = (0, 1, 2, 3)
END_CODES = (0, 31)
CODES = tuple(range(32))
EDGE_CODES = (0, 8, 16, 24, 31)


def note(message):
    print(message, file=sys.stderr)


# Waveform files

def read_wave(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = next((index for index, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise MeasureError(f"{path}: file is empty")
    names = lines[header].split()
    if names[0] != "time":
        raise MeasureError(f"{path}: header must begin with 'time', found '{names[0]}'")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}: column '{name}' appears more than once in the header")

    data = None
    body = lines[header + 1:]
    if sum(1 for line in body if line.strip()) >= 2:
        try:
            data = np.loadtxt(body, comments=None, ndmin=2)
        except ValueError:
            pass
    if data is None or data.shape[1] != len(names):
        data = parse_rows(path, names, lines, header)

    finite = np.all(np.isfinite(data), axis=1)
    if not finite.all():
        raise MeasureError(f"{path}, line {data_line(lines, header, np.argmin(finite))}: NaN or infinite value")

    backward = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if backward.size:
        raise MeasureError(
            f"{path}, line {data_line(lines, header, backward[0] + 1)}: time does not increase "
            f"(a deck that writes too few digits can cause this, so raise numdgt)")

    return {name: data[:, column] for column, name in enumerate(names)}


def data_line(lines, header, row):
    """File line number (from 1) of data row `row`."""
    numbers = [number for number, line in enumerate(lines[header + 1:], header + 2) if line.strip()]
    return numbers[row]


def parse_rows(path, names, lines, header):
    """Slow reading that names the first bad entry."""
    rows = [(number, line.split()) for number, line in enumerate(lines[header + 1:], header + 2) if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: too few data rows ({len(rows)}), at least 2 are needed")

    data = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values, but the header names {len(names)} columns")
        for column, field in enumerate(fields):
            try:
                data[index, column] = float(field)
            except ValueError:
                raise MeasureError(
                    f"{path}, line {number}: '{field}' in column '{names[column]}' is not a number") from None
    return data


def require_columns(wave, names, source):
    for name in names:
        if name not in wave:
            raise MeasureError(f"{source}: no column '{name}' (header has {' '.join(wave)})")


def load(folder, filename, names):
    wave = read_wave(os.path.join(folder, filename))
    require_columns(wave, names, filename)
    return wave


# Phase and amplitude

def wrap180(angle):
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def wrap360(angle):
    wrapped = angle % 360.0
    # A tiny negative angle rounds up to exactly 360.
    return 0.0 if wrapped >= 360.0 else wrapped


def fundamental(t, x, freq, t_stop, cycles, points_per_period=POINTS_PER_PERIOD):
    if not (freq > 0 and math.isfinite(freq)):
        raise MeasureError(f"frequency {freq} Hz is not usable")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, got {cycles}")

    period = 1.0 / freq
    t_start = t_stop - cycles * period
    slack = 1e-6 * period
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(
            f"too few cycles: a window of {cycles} cycles from {t_start * 1e9:.4f} ns to {t_stop * 1e9:.4f} ns "
            f"does not fit in the waveform ({t[0] * 1e9:.4f} ns to {t[-1] * 1e9:.4f} ns)")

    count = int(cycles) * points_per_period
    grid = t_start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, t, x)
    phasor = 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid))
    return float(abs(phasor)), float(np.angle(phasor))


def rising_crossings(t, x, t_start, t_stop):
    inside = np.nonzero((x[:-1] < 0) & (x[1:] >= 0) & (t[:-1] >= t_start) & (t[1:] <= t_stop))[0]
    x0, x1 = x[inside], x[inside + 1]
    return t[inside] - x0 * (t[inside + 1] - t[inside]) / (x1 - x0)


def estimate_frequency(t, x, t_start, t_stop):
    crossings = rising_crossings(t, x, t_start, t_stop)
    if crossings.size < 3:
        raise MeasureError(
            f"too few cycles: {crossings.size} rising zero crossings of the reference between "
            f"{t_start * 1e9:.4f} ns and {t_stop * 1e9:.4f} ns, at least 3 are needed")
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def phase_and_lag(t, reference, signal, freq, t_stop, cycles):
    reference_amplitude, reference_phase = fundamental(t, reference, freq, t_stop, cycles)
    amplitude, phase = fundamental(t, signal, freq, t_stop, cycles)
    if reference_amplitude == 0 or amplitude < 1e-6 * reference_amplitude:
        raise MeasureError(f"no signal at {freq / 1e9:.4f} GHz to take a phase from")
    return amplitude, wrap360(math.degrees(reference_phase - phase))


def lag_deg(t, reference, signal, freq, t_stop, cycles):
    return phase_and_lag(t, reference, signal, freq, t_stop, cycles)[1]


def measure_state(wave, source, t_from, t_stop, cycles, freq=None):
    """Amplitude of out and its lag behind ref over the last whole cycles before t_stop."""
    t = wave["time"]
    try:
        if freq is None:
            freq = estimate_frequency(t, wave["ref"], t_from, t_stop)
        if t_stop - cycles / freq < t_from - 1e-6 / freq:
            raise MeasureError(
                f"too few cycles: {(t_stop - t_from) * freq:.2f} LO cycles between {t_from * 1e9:.4f} ns "
                f"and {t_stop * 1e9:.4f} ns, {cycles} are needed")
        return phase_and_lag(t, wave["ref"], wave["out"], freq, t_stop, cycles)
    except MeasureError as error:
        raise MeasureError(f"{source}: {error}") from None


# Quadrature and code figures

def image_rejection_db(amplitude_1, lag_1, amplitude_2, lag_2):
    """Image rejection in dB of two outputs taken as an I/Q pair, capped at IRR_CAP_DB.

    This is equation 6.1 of "Power-efficient LO phase-shifting chain for sub-30 GHz
    5G NR phased-array transceivers in 22 nm FD-SOI", section 6.
    """
    gain = amplitude_2 / amplitude_1
    error = math.radians(wrap180(lag_2 - lag_1) - 90.0)
    numerator = gain * gain + 2 * gain * math.cos(error) + 1
    denominator = gain * gain - 2 * gain * math.cos(error) + 1

    # Perfect quadrature divides by zero, so we report the cap instead of infinity.
    if denominator <= 0:
        return IRR_CAP_DB
    if numerator <= 0:
        return -IRR_CAP_DB
    return min(IRR_CAP_DB, max(-IRR_CAP_DB, 10 * math.log10(numerator / denominator)))


def worst_irr(states):
    """Worst adjacent pair (q, q+1 mod 4) of a mapping quadrant -> (amplitude, lag)."""
    missing = [q for q in QUADRANTS if q not in states]
    if missing:
        raise MeasureError(f"quadrant {missing[0]} is missing")
    worst = None
    for q in QUADRANTS:
        following = (q + 1) % 4
        irr = image_rejection_db(*states[q], *states[following])
        if worst is None or irr < worst[0]:
            worst = (irr, q)
    return worst


def code_steps(lags):
    return [wrap180(after - before) for before, after in zip(lags[:-1], lags[1:])]


def max_step(lags):
    return max(code_steps(lags))


def min_step(lags):
    return min(code_steps(lags))


def quadrant_arcs(lags):
    return {q: wrap180(lags[q, 31] - lags[q, 0]) for q in QUADRANTS if (q, 0) in lags and (q, 31) in lags}


def covered_deg(lags):
    """Part of the phase circle reached by the four quadrants at codes 0 and 31."""
    for q in QUADRANTS:
        for code in END_CODES:
            if (q, code) not in lags:
                raise MeasureError(f"state quadrant {q} code {code} is missing")

    arcs = quadrant_arcs(lags)
    if any(arc <= 0 for arc in arcs.values()):
        return 0.0
    for q in QUADRANTS:
        step = wrap360(lags[(q + 1) % 4, 0] - lags[q, 0])
        if not 45.0 <= step <= 135.0:
            return 0.0

    gaps = sum(max(0.0, wrap180(lags[(q + 1) % 4, 0] - lags[q, 31])) for q in QUADRANTS)
    return max(0.0, 360.0 - gaps)


def range_deg(lags):
    arcs = quadrant_arcs(lags)
    if not arcs:
        raise MeasureError("no quadrant has both code 0 and code 31")
    return min(arcs.values())


# Power and stress

def average_power(t, voltage, current, t_stop, window):
    t_start = t_stop - window
    if window <= 0 or t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"power window {t_start * 1e9:.4f} ns to {t_stop * 1e9:.4f} ns does not fit in the waveform")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    power = np.interp(times, t, voltage * current)
    return float(np.sum(np.diff(times) * (power[1:] + power[:-1]) / 2) / window)


def largest_pair_voltage(columns):
    stacked = np.vstack(columns)
    return float(np.max(stacked.max(axis=0) - stacked.min(axis=0)))


def smallest_vce(collector, emitter):
    return float(np.min(collector - emitter))


def largest_vce(collector, emitter):
    return float(np.max(collector - emitter))


# Quadrant pins

def quadrant_intervals(t, quad0, quad1):
    """Runs of constant quadrant as (quadrant, begin, end), split at the pins' threshold crossings."""
    bit0 = quad0 > LOGIC_THRESHOLD
    bit1 = quad1 > LOGIC_THRESHOLD
    state = 2 * bit1.astype(int) + bit0.astype(int)
    changes = np.nonzero(np.diff(state))[0]

    boundaries = []
    for index in changes:
        times = []
        for pin, bits in ((quad0, bit0), (quad1, bit1)):
            if bits[index] != bits[index + 1]:
                fraction = (LOGIC_THRESHOLD - pin[index]) / (pin[index + 1] - pin[index])
                times.append(t[index] + fraction * (t[index + 1] - t[index]))
        boundaries.append(sum(times) / len(times))

    quadrants = [int(state[0])] + [int(state[index + 1]) for index in changes]
    begins = [float(t[0])] + boundaries
    ends = boundaries + [float(t[-1])]
    return list(zip(quadrants, begins, ends))


def step_time(t, pin, source):
    level = pin > LOGIC_THRESHOLD
    edges = np.nonzero(level[1:] != level[:-1])[0]
    if edges.size != 1:
        raise MeasureError(f"{source}: the step pin crosses {LOGIC_THRESHOLD} V {edges.size} times, exactly one step is expected")
    index = edges[0]
    fraction = (LOGIC_THRESHOLD - pin[index]) / (pin[index + 1] - pin[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


# Benches

def bench_rotate(folder, options):
    lags = {}
    swings = {}
    for code in END_CODES:
        filename = f"rotate_code{code}.txt"
        wave = load(folder, filename, ("ref", "out", "quad0", "quad1"))
        t = wave["time"]
        try:
            file_freq = estimate_frequency(t, wave["ref"], t[0], t[-1])
        except MeasureError as error:
            raise MeasureError(f"{filename}: {error}") from None
        settle = options.settle_ns * 1e-9
        needed = settle + options.cycles / file_freq

        found = {}
        for quadrant, begin, end in quadrant_intervals(t, wave["quad0"], wave["quad1"]):
            # Both pins rarely cross the threshold at the same instant, so a state
            # shorter than one LO cycle is a pin edge and not a measured state.
            if (end - begin) * file_freq < 1:
                note(f"{filename}: skipping quadrant {quadrant} at {begin * 1e9:.4f} ns, a pin edge")
                continue
            if end - begin < needed:
                raise MeasureError(
                    f"{filename}: too few cycles: quadrant {quadrant} lasts {(end - begin) * 1e9:.4f} ns from "
                    f"{begin * 1e9:.4f} ns, but {options.settle_ns} ns settling plus {options.cycles} cycles "
                    f"need {needed * 1e9:.4f} ns")
            if quadrant in found:
                note(f"{filename}: quadrant {quadrant} appears again at {begin * 1e9:.4f} ns, the later one is used")
            found[quadrant] = measure_state(wave, filename, begin + settle, end, options.cycles)

        missing = [q for q in QUADRANTS if q not in found]
        if missing:
            raise MeasureError(
                f"{filename}: quadrant {missing[0]} never appears "
                f"(found {', '.join(str(q) for q in sorted(found)) or 'none'})")
        for q, (amplitude, lag) in found.items():
            lags[q, code] = lag
            swings[q, code] = 2000 * amplitude

    # Lags are given from quadrant 0 at code 0: the chain's whole delay moves with the
    # integration step far more than the phase between states does.
    figures = [("covered_deg", covered_deg(lags))]
    for code in END_CODES:
        for q in QUADRANTS:
            if (q, code) != (0, END_CODES[0]):
                figures.append((f"lag_q{q}_c{code}_from_q0_c0_deg", wrap360(lags[q, code] - lags[0, END_CODES[0]])))
            figures.append((f"swing_q{q}_c{code}_mvpp", swings[q, code]))
    return figures


def bench_range(folder, options):
    lags = {}
    for q in QUADRANTS:
        for code in END_CODES:
            filename = f"range_q{q}_c{code}.txt"
            wave = load(folder, filename, ("ref", "out"))
            t = wave["time"]
            lags[q, code] = measure_state(wave, filename, t[0], t[-1], options.cycles)[1]

    arcs = quadrant_arcs(lags)
    figures = [("range_deg", range_deg(lags))]
    figures += [(f"arc_q{q}_deg", arcs[q]) for q in QUADRANTS]
    return figures


def bench_core(folder, options):
    states = {}
    for end in ("low", "high"):
        filename = f"core_{end}.txt"
        wave = load(folder, filename, ("ref", "out"))
        t = wave["time"]
        states[end] = measure_state(wave, filename, t[0], t[-1], options.cycles)

    # The arc is the lag gained from the low to the high string end, so a backward arc is negative.
    return [("range_deg", wrap180(states["high"][1] - states["low"][1])),
            ("swing_low_mvpp", 2000 * states["low"][0]),
            ("swing_high_mvpp", 2000 * states["high"][0])]


def bench_codes(folder, options):
    lags = []
    swings = []
    for code in CODES:
        filename = f"codes_c{code}.txt"
        wave = load(folder, filename, ("ref", "out"))
        t = wave["time"]
        amplitude, lag = measure_state(wave, filename, t[0], t[-1], options.cycles)
        lags.append(lag)
        swings.append(2000 * amplitude)
        note(f"code {code:2d}: lag {lag:8.3f} deg, swing {2000 * amplitude:8.2f} mVpp")

    return [
        ("max_step_deg", max_step(lags)),
        ("min_step_deg", min_step(lags)),
        ("min_swing_mvpp", min(swings)),
        ("swing_spread_db", 20 * math.log10(max(swings) / min(swings))),
    ]


def bench_edges(folder, options):
    swings = []
    for code in EDGE_CODES:
        filename = f"edges_c{code}.txt"
        wave = load(folder, filename, ("ref", "out"))
        t = wave["time"]
        amplitude, lag = measure_state(wave, filename, t[0], t[-1], options.cycles)
        swings.append(2000 * amplitude)
        note(f"code {code:2d}: lag {lag:8.3f} deg, swing {2000 * amplitude:8.2f} mVpp")
    return [("min_swing_mvpp", min(swings)), ("max_swing_mvpp", max(swings))]


def bench_irr(folder, options):
    worst_by_drive = {}
    for drive in options.drives:
        for code in END_CODES:
            states = {}
            for q in QUADRANTS:
                filename = f"irr_a{drive}_q{q}_c{code}.txt"
                wave = load(folder, filename, ("ref", "out"))
                t = wave["time"]
                states[q] = measure_state(wave, filename, t[0], t[-1], options.cycles)
            irr, q = worst_irr(states)
            note(f"drive {drive} mVpp, code {code}: worst pair q{q}/q{(q + 1) % 4} at {irr:.2f} dB")
            worst_by_drive[drive] = min(irr, worst_by_drive.get(drive, irr))

    figures = [("irr_db", min(worst_by_drive.values()))]
    figures += [(f"irr_a{drive}_db", worst_by_drive[drive]) for drive in options.drives]
    return figures


def settled_error(folder, name, step, options, same_window=False, final_state=None):
    """Lag after a step, `after_ns` past it, less the lag of the static run at the final state.

    The static run is read over its last cycles, or over the same window as the step when
    `same_window` is set, for a final state that is itself still drifting at the end of a short run.
    """
    filename = f"settle_{name}.txt"
    wave = load(folder, filename, ("ref", "out"))
    t = wave["time"]
    t_start = step(wave, filename) + options.after_ns * 1e-9
    try:
        freq = estimate_frequency(t, wave["ref"], t_start, t[-1])
    except MeasureError as error:
        raise MeasureError(f"{filename}: {error}") from None
    t_stop = t_start + options.cycles / freq
    if t_stop > t[-1]:
        raise MeasureError(
            f"{filename}: too few cycles: {options.cycles} cycles from {t_start * 1e9:.4f} ns end after "
            f"the file at {t[-1] * 1e9:.4f} ns")
    settled = measure_state(wave, filename, t_start, t_stop, options.cycles, freq)[1]

    final_name = f"settle_{final_state or name}_final.txt"
    final = load(folder, final_name, ("ref", "out"))
    if same_window:
        if final["time"][0] > t_start or final["time"][-1] < t_stop:
            raise MeasureError(
                f"{final_name}: too few cycles: the window {t_start * 1e9:.4f} ns to {t_stop * 1e9:.4f} ns does not "
                f"fit in the file ({final['time'][0] * 1e9:.4f} ns to {final['time'][-1] * 1e9:.4f} ns)")
        final_lag = measure_state(final, final_name, t_start, t_stop, options.cycles, freq)[1]
    else:
        final_lag = measure_state(final, final_name, final["time"][0], final["time"][-1], FINAL_CYCLES)[1]
    note(f"{name}: lag {settled:.3f} deg after the step, {final_lag:.3f} deg static")
    return wrap180(settled - final_lag)


def code_step(wave, source):
    require_columns(wave, ("code4",), source)
    return step_time(wave["time"], wave["code4"], source)


def quadrant_step(wave, source):
    require_columns(wave, ("quad0", "quad1"), source)
    t = wave["time"]
    try:
        period = 1 / estimate_frequency(t, wave["ref"], t[0], t[-1])
    except MeasureError as error:
        raise MeasureError(f"{source}: {error}") from None

    # When both pins change, a state shorter than one LO cycle is their skew, not a quadrant.
    intervals = quadrant_intervals(t, wave["quad0"], wave["quad1"])
    states = [interval for interval in intervals if interval[2] - interval[1] >= period]
    if len(states) != 2:
        raise MeasureError(
            f"{source}: the quadrant pins pass through {len(states)} states "
            f"({', '.join(str(q) for q, _, _ in states)}), exactly one quadrant step is expected")
    (before, _, end), (after, begin, _) = states
    step = (end + begin) / 2
    note(f"{source}: quadrant {before} to {after} at {step * 1e9:.4f} ns")
    return step


def band_step(wave, source):
    require_columns(wave, ("band0",), source)
    return step_time(wave["time"], wave["band0"], source)


def bench_settle(folder, options):
    up = settled_error(folder, "up", code_step, options)
    down = settled_error(folder, "down", code_step, options)
    quadrant = settled_error(folder, "quadrant", quadrant_step, options, same_window=True)
    # The state step ends where the quadrant step ends, so both read the same static run.
    band = settled_error(folder, "band", band_step, options, same_window=True, final_state="quadrant")
    return [
        ("settle_error_deg", max(abs(up), abs(down))),
        ("settle_up_deg", up),
        ("settle_down_deg", down),
        ("settle_quadrant_deg", abs(quadrant)),
        ("settle_quadrant_signed_deg", quadrant),
        ("settle_band_deg", abs(band)),
        ("settle_band_signed_deg", band),
    ]


def bench_power(folder, options):
    filename = "power.txt"
    wave = load(folder, filename, ("ref",))
    rails = []
    for name in wave:
        if name.startswith("v_"):
            rails.append(name[2:])
        elif name.startswith("i_"):
            if "v_" + name[2:] not in wave:
                raise MeasureError(f"{filename}: no column 'v_{name[2:]}' to go with '{name}'")
        elif name not in ("time", "ref"):
            note(f"{filename}: ignoring column '{name}'")
    if not rails:
        raise MeasureError(f"{filename}: no supply columns, at least one pair v_RAIL and i_RAIL is needed")
    require_columns(wave, [f"i_{rail}" for rail in rails], filename)

    t = wave["time"]
    try:
        freq = estimate_frequency(t, wave["ref"], t[0], t[-1])
        window = options.cycles / freq
        if t[-1] - window < t[0]:
            raise MeasureError(f"too few cycles: the file holds {(t[-1] - t[0]) * freq:.2f} LO cycles, {options.cycles} are needed")
        total = 0.0
        for rail in rails:
            # The source current is negative while it delivers power.
            rail_mw = -1000 * average_power(t, wave[f"v_{rail}"], wave[f"i_{rail}"], t[-1], window)
            # A rail that sinks current on average still costs its regulator power, so it is never a credit.
            if rail_mw < 0:
                note(f"{rail}: sinks {-rail_mw:.3f} mW, counted as 0")
                rail_mw = 0.0
            else:
                note(f"{rail}: {rail_mw:.3f} mW")
            total += rail_mw
    except MeasureError as error:
        raise MeasureError(f"{filename}: {error}") from None
    return [("power_mw", total)]


TERMINALS = {"lv": ("d", "g", "s"), "hv": ("d", "g", "s"), "npn": ("c", "b", "e")}


def stress_devices(wave, source):
    devices = {}
    for name in wave:
        if name == "time":
            continue
        kind = name.split("_", 1)[0]
        if kind not in TERMINALS:
            note(f"{source}: ignoring column '{name}'")
            continue
        device, _, terminal = name[len(kind) + 1:].rpartition("_")
        if not device or terminal not in TERMINALS[kind]:
            raise MeasureError(f"{source}: column '{name}' is not {kind}_<device>_<{'|'.join(TERMINALS[kind])}>")
        devices.setdefault((kind, device), {})[terminal] = wave[name]

    for (kind, device), terminals in devices.items():
        for terminal in TERMINALS[kind]:
            if terminal not in terminals:
                raise MeasureError(f"{source}: no column '{kind}_{device}_{terminal}' for device {device}")
    return devices


def largest_bc_forward(base, collector):
    return float(np.max(base - collector))


def bench_stress(folder, options):
    paths = sorted(glob.glob(os.path.join(folder, "stress_*.txt")))
    if not paths:
        raise MeasureError(f"no stress_*.txt files in {folder}")

    # highest first, except the smallest Vce
    worst = {"lv": None, "hv": None, "vce_low": None, "vce_high": None, "bc": None}

    def keep(key, value, device, filename, low=False):
        if worst[key] is None or (value < worst[key][0] if low else value > worst[key][0]):
            worst[key] = (value, device, filename)

    npn_in_ramps = False
    for path in paths:
        filename = os.path.basename(path)
        lo_on = not filename.startswith("stress_ramp")
        devices = stress_devices(read_wave(path), filename)
        for (kind, device), terminals in devices.items():
            if kind in ("lv", "hv"):
                keep(kind, largest_pair_voltage([terminals[name] for name in TERMINALS[kind]]), device, filename)
            elif lo_on:
                keep("vce_low", smallest_vce(terminals["c"], terminals["e"]), device, filename, low=True)
                keep("vce_high", largest_vce(terminals["c"], terminals["e"]), device, filename)
                keep("bc", largest_bc_forward(terminals["b"], terminals["c"]), device, filename)
            else:
                npn_in_ramps = True

    if worst["lv"] is None:
        raise MeasureError(f"no lv_<device>_<d|g|s> columns in {', '.join(os.path.basename(p) for p in paths)}")
    labels = [("lv", "lv_max_v", "worst sg13_lv device"), ("hv", "hv_max_v", "worst sg13_hv device"),
              ("vce_low", "npn_min_vce_v", "lowest npn13G2 Vce"), ("vce_high", "npn_max_vce_v", "highest npn13G2 Vce"),
              ("bc", "npn_bc_max_v", "highest npn13G2 base-collector forward voltage")]
    figures = []
    for key, figure, text in labels:
        if worst[key] is not None:
            value, device, filename = worst[key]
            figures.append((figure, value))
            note(f"{text}: {device} in {filename} ({value:.4f} V)")

    if worst["hv"] is None:
        note("no sg13_hv devices probed")
    if worst["bc"] is None:
        if npn_in_ramps:
            raise MeasureError("npn columns found, but no file with the LO on gives the npn figures")
        note("no npn devices probed")
    return figures


# Command line

def positive_int(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def non_negative_float(text):
    value = float(text)
    if not value >= 0:
        raise argparse.ArgumentTypeError(f"must be zero or more, got {text}")
    return value


def drive_list(text):
    drives = [item.strip() for item in text.split(",") if item.strip()]
    if not drives:
        raise argparse.ArgumentTypeError("needs at least one drive in mVpp")
    for drive in drives:
        try:
            value = float(drive)
        except ValueError:
            raise argparse.ArgumentTypeError(f"drive '{drive}' is not a number") from None
        if not value > 0:
            raise argparse.ArgumentTypeError(f"drive '{drive}' must be positive")
    if len(set(drives)) != len(drives):
        raise argparse.ArgumentTypeError("a drive is listed twice")
    return drives


# LO removed

def bench_quiet(folder, options):
    """Largest output swing with the LO removed, over the second half of each file."""
    paths = sorted(glob.glob(os.path.join(folder, "quiet_*.txt")))
    if not paths:
        raise MeasureError(f"{folder}: no quiet_*.txt files")
    worst = 0.0
    for path in paths:
        name = os.path.basename(path)
        wave = load(folder, name, ("out",))
        t = wave["time"]
        late = t >= t[0] + 0.5 * (t[-1] - t[0])
        if np.count_nonzero(late) < 10:
            raise MeasureError(f"{name}: too few points in the second half of the run")
        swing = float(np.ptp(wave["out"][late]))
        note(f"{name}: {swing * 1000:.3f} mVpp")
        worst = max(worst, swing)
    return [("quiet_out_mvpp", worst * 1000)]


# Tank resonance

COIL_HENRY = 200e-12


def fit_resonance(freqs, response):
    """f0, loaded Q, gain and delay of response = gain exp(-j w delay) / (1 + j Q (f/f0 - f0/f)).

    A grid over f0 and Q, with gain and delay taken by least squares at each point. The delay
    takes up the pair's own phase, which does not depend on the tank.
    """
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freqs.size < 5:
        raise MeasureError(f"a resonance fit needs at least 5 frequencies, got {freqs.size}")
    centres = np.arange(0.5, 2.0, 0.002) * np.median(freqs)
    qualities = np.arange(0.3, 20.0, 0.02)
    detune = freqs[None, :] / centres[:, None] - centres[:, None] / freqs[None, :]
    best = None
    for quality in qualities:
        shape = 1.0 / (1.0 + 1j * quality * detune)
        rest = response[None, :] / shape
        phase = np.unwrap(np.angle(rest), axis=1)
        slope = np.polyfit(freqs, phase.T, 1)
        model_phase = slope[0][:, None] * freqs[None, :] + slope[1][:, None]
        gain = np.sum(np.abs(rest) * np.abs(shape) ** 2, axis=1) / np.sum(np.abs(shape) ** 2, axis=1)
        model = gain[:, None] * np.exp(1j * model_phase) * shape
        error = np.sum(np.abs(response[None, :] - model) ** 2, axis=1)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (error[index], centres[index], quality, gain[index], -slope[0][index] / (2 * np.pi))
    scale = np.sum(np.abs(response) ** 2)
    return {"f0": float(best[1]), "q": float(best[2]), "gain": float(best[3]), "delay": float(best[4]),
            "residual": float(best[0] / scale)}


def bench_tank(folder, options):
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "tank_v*_f*.txt"))):
        name = os.path.basename(path)
        lift, ghz = name[len("tank_v"):-len(".txt")].split("_f")
        wave = load(folder, name, ("ref", "tank"))
        freq = float(ghz) * 1e9
        t = wave["time"]
        reference = fundamental(t, wave["ref"], freq, t[-1], options.cycles)
        tank = fundamental(t, wave["tank"], freq, t[-1], options.cycles)
        ratio = tank[0] / reference[0] * np.exp(1j * (tank[1] - reference[1]))
        runs.setdefault(float(lift), []).append((freq, ratio))
    if not runs:
        raise MeasureError(f"{folder}: no tank_v*_f*.txt files")

    rows = []
    for lift in sorted(runs):
        points = sorted(runs[lift])
        fit = fit_resonance([freq for freq, _ in points], [ratio for _, ratio in points])
        capacitance = 1.0 / ((2 * np.pi * fit["f0"]) ** 2 * COIL_HENRY)
        rows.append((lift, fit, capacitance))
    with open(os.path.join(folder, "tank_table.txt"), "w") as table:
        table.write("lift_v f0_ghz q capacitance_ff gain delay_ps residual\n")
        for lift, fit, capacitance in rows:
            table.write(f"{lift:.3f} {fit['f0'] / 1e9:.3f} {fit['q']:.2f} {capacitance * 1e15:.1f} "
                        f"{fit['gain']:.4f} {fit['delay'] * 1e12:.2f} {fit['residual']:.4f}\n")

    ends = {}
    for wanted in (options.low, options.high):
        match = [row for row in rows if abs(row[0] - wanted) < 1e-6]
        if not match:
            raise MeasureError(f"{folder}: no tank runs at a lift of {wanted} V")
        ends[wanted] = match[0]
    low, high = ends[options.low], ends[options.high]
    return [("f0_low_ghz", low[1]["f0"] / 1e9), ("f0_high_ghz", high[1]["f0"] / 1e9),
            ("q_low", low[1]["q"]), ("q_high", high[1]["q"]),
            ("cap_ratio", high[2] / low[2]),
            ("cap_ratio_full", max(row[2] for row in rows) / min(row[2] for row in rows))]


BENCHES = {
    "rotate": bench_rotate,
    "range": bench_range,
    "core": bench_core,
    "codes": bench_codes,
    "irr": bench_irr,
    "edges": bench_edges,
    "settle": bench_settle,
    "power": bench_power,
    "stress": bench_stress,
    "tank": bench_tank,
    "quiet": bench_quiet,
}


def parser():
    top = argparse.ArgumentParser(description="Measure BIOPS testbench waveforms in $SIGNOFF_DIR.")
    benches = top.add_subparsers(dest="bench", required=True)

    def bench(name, cycles, text):
        sub = benches.add_parser(name, help=text)
        if cycles is not None:
            sub.add_argument("--cycles", type=positive_int, default=cycles,
                             help=f"whole LO cycles in each window (default {cycles})")
        return sub

    rotate = bench("rotate", 10, "phase circle covered by the four quadrants")
    rotate.add_argument("--settle-ns", type=non_negative_float, default=1.0,
                        help="settling time after each quadrant change (default 1.0)")
    bench("range", 10, "worst phase range of a quadrant")
    bench("core", 10, "phase range of the core alone between the string ends")
    bench("codes", 10, "phase steps and swing over the 32 codes")
    bench("edges", 10, "output swing at codes across the span")
    irr = bench("irr", 10, "image rejection of adjacent quadrants")
    irr.add_argument("--drives", type=drive_list, required=True, help="LO drives in mVpp, e.g. 200,400,600")
    settle = bench("settle", 5, "phase error after a full-scale code step and a quadrant step")
    settle.add_argument("--after-ns", type=non_negative_float, default=10.0,
                        help="start of the window after the step (default 10)")
    bench("power", 10, "power from the supply rails")
    bench("stress", None, "device terminal voltages")
    bench("quiet", None, "output swing with the LO removed")
    tank = bench("tank", 10, "tank f0 and loaded Q against vtune")
    tank.add_argument("--low", type=float, default=0.25, help="vtune - vcc at code 0 (default 0.25)")
    tank.add_argument("--high", type=float, default=1.0, help="vtune - vcc at code 31 (default 1.0)")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        figures = BENCHES[options.bench](folder, options)
    except MeasureError as error:
        print(f"measure {options.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
