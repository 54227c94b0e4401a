#!/usr/bin/env python3
"""BIOPS model bench: block runs, parameter fit, the model's phase map and the extracted chain at every code."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.dirname(HERE)
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
import parts  # noqa: E402
import slots  # noqa: E402
from measure import MeasureError  # noqa: E402

FIT_GHZ = (23.5, 25.0, 26.5, 28.0, 29.5, 31.0)
GRID_CODES = (0, 1, 2, 4, 8, 12, 16, 20, 24, 28, 30, 31)
MID_CODE = 16
CHAIN_GHZ = 28.0
DAC_AC_GHZ = 56.0
MAP_GHZ = tuple(24.25 + 0.25 * k for k in range(22))
QUADRANTS = (0, 1, 2, 3)
CODES = tuple(range(32))
CYCLES = 10
# Decks each block run is cut into. Every ngspice process still waits for a slot of the
# machine-wide pool (benches/slots.py), so more decks never oversubscribe the cores.
JOBS = 8
# a value echoed by a deck: name, code and number, alone on its line
ECHOED = re.compile(r"^(\w+) (\d+) ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", re.M)
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class BenchError(Exception):
    """A simulation or a fit that cannot give the model's parameters."""


# Decks

def spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {os.path.join(osdi, name)}.osdi" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def chain_fragment(folder):
    """benches/chain.spice with the schematic core left out, so the configured core is used."""
    top = os.path.join(ROOT, "blocks", "biops.spice")
    lines = []
    found = set()
    with open(os.path.join(BENCHES, "chain.spice")) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".include"]:
                target = os.path.basename(words[1])
                found.add(target)
                if target == "biops.spice":
                    lines.append(f".include {top}\n")
                elif target == "channel_map.spice":
                    lines.append(f".include {os.path.join(BENCHES, target)}\n")
                continue
            lines.append(line)
    if found != {"biops.spice", "biops_core.spice", "channel_map.spice"}:
        raise BenchError(f"benches/chain.spice includes {sorted(found)}, "
                         "expected biops.spice, biops_core.spice and channel_map.spice")
    path = os.path.join(folder, "chain_sources.spice")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


def write_deck(folder, name, title, fragments, control, solver=(), params=()):
    """A deck; solver lines stand after the header, as benches/parts.py gives them, and params after
    the fragments, whose .param defaults they override."""
    text = [title, f".include {os.environ['SIGNOFF_HEADER']}", *solver]
    text += [f".include {path}" for path in [os.environ["SIGNOFF_NETLIST"]] + list(fragments)]
    text += list(params)
    text += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"] + control + [".endc", ".end", ""]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return path


def transient_states(states, saves, columns, step_ps, stop_ns=0.85):
    """Control lines for one transient per state, each written to its own wrdata file.

    states is [(index, (filename, params))], and each state is echoed between the marks of
    benches/parts.py, so a state that fails under KLU can be told and run again.
    """
    lines = ["save " + " ".join(saves)]
    for index, (filename, params) in states:
        lines.append(f"echo {parts.MARK} {index} begin")
        lines += [f"alterparam {name}={value}" for name, value in params]
        lines += ["reset", f"tran {step_ps:g}p {stop_ns:g}n 0 {step_ps:g}p"]
        lines += [f"let {name} = {expression}" for name, expression in columns]
        lines.append(f"wrdata {filename} " + " ".join(name for name, _ in columns))
        lines.append(f"echo {parts.MARK} {index} end")
    return lines


class Block:
    """A block run of one transient per state, cut into decks."""

    def __init__(self, name, title, fragments, states, saves, columns, step_ps, stop_ns=0.85):
        self.name, self.title, self.fragments = name, title, fragments
        self.states = list(enumerate(states))
        self.saves, self.columns, self.step_ps, self.stop_ns = saves, columns, step_ps, stop_ns

    def decks(self, folder, chosen, solver, suffix=""):
        """[(deck, state indices)], the chosen states dealt over up to JOBS decks."""
        found = []
        for number, part in enumerate(split([self.states[index] for index in chosen], JOBS)):
            control = transient_states(part, self.saves, self.columns, self.step_ps, self.stop_ns)
            if list(solver) == parts.FAST:
                control = [*parts.FAST_CONTROL, *control]
            deck = write_deck(folder, f"{self.name}_{number}{suffix}", self.title, self.fragments, control, solver)
            found.append((deck, [index for index, _ in part]))
        return found


def failed_in(runs, texts):
    """{block name: (block, failed state indices)} of [(block, deck, indices)] and their logs."""
    found = {}
    for (block, deck, indices), text in zip(runs, texts):
        found.setdefault(block.name, (block, []))[1].extend(
            parts.failed_states(os.path.basename(deck)[:-3], indices, text))
    return found


def run_seeded(folder, failed):
    """As benches/parts.py does for a state that failed under KLU: its operating point alone with the
    sparse solver, written as nodesets, and the state under KLU from them, a deck each parsed once.
    failed is {block name: (block, state indices)}; so is what this returns, of the states that still fail."""
    seeds = []
    for block, indices in failed.values():
        for number, part in enumerate(split([block.states[index] for index in indices], JOBS)):
            control = []
            for index, (_, params) in part:
                out = parts.SEED_OUT.format(bench=block.name, index=index)
                control += [f"echo {parts.MARK} {index} begin", *[f"alterparam {name}={value}" for name, value in params],
                            "reset", "op", f"wrnodev {out}", f"echo {parts.MARK} {index} end"]
            deck = write_deck(folder, f"{block.name}_{number}_seed", block.title, block.fragments, control, parts.SURE)
            seeds.append((block, deck, [index for index, _ in part]))
    seed_failed = failed_in(seeds, run_all(folder, [deck for _, deck, _ in seeds], strict=False))
    runs = []
    still = {block.name: (block, []) for block, _ in failed.values()}
    for block, indices in failed.values():
        for index in indices:
            out = os.path.join(folder, parts.SEED_OUT.format(bench=block.name, index=index))
            nodeset = os.path.join(folder, parts.SEED_DECK.format(bench=block.name, index=index))
            if index in seed_failed[block.name][1] or not parts.nodesets(out, nodeset):
                still[block.name][1].append(index)
                continue
            values, control = parts.inline(transient_states([block.states[index]], block.saves, block.columns,
                                                            block.step_ps, block.stop_ns), [])
            solver = [*parts.FAST, *parts.SEEDED, f".include {nodeset}"]
            runs.append((block, write_deck(folder, f"{block.name}_state{index}", block.title, block.fragments,
                                           control, solver, values), [index]))
    if runs:
        for name, (_, found) in failed_in(runs, run_all(folder, [deck for _, deck, _ in runs], strict=False)).items():
            still[name][1].extend(found)
    return still


def run_blocks(folder, blocks):
    """Every block's states with KLU; a state that fails under it runs again under KLU from nodesets of its
    sparse operating point, and one that fails that way too with the sparse solver, whose logs must be clean."""
    first = [(block, deck, indices) for block in blocks
             for deck, indices in block.decks(folder, range(len(block.states)), parts.FAST)]
    again = {}
    for name, (block, failed) in failed_in(first, run_all(folder, [deck for _, deck, _ in first], strict=False)).items():
        if failed:
            print(f"model: {name}: states {sorted(failed)} run again under KLU from their sparse operating points",
                  file=sys.stderr)
            again[name] = (block, sorted(failed))
    still = run_seeded(folder, again) if again else {}
    for block, failed in still.values():
        if failed:
            print(f"model: {block.name}: states {sorted(failed)} run again with the sparse solver", file=sys.stderr)
    second = [deck for block, failed in still.values() if failed
              for deck, _ in block.decks(folder, sorted(failed), parts.SURE, "_sparse")]
    if second:
        run_all(folder, second)


CPU_SECONDS = []


def run_ngspice(folder, deck, strict=True):
    """The deck's log; strict, an error anywhere in it fails the bench."""
    log = deck[:-3] + ".log"
    # urgent: sign-off starts this bench late, after the benches of the specification's other rows
    with slots.slot(urgent=True), open(log, "w") as handle:
        # stdout line-buffered, so a line that a bench parses is never split by the notes on stderr
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    CPU_SECONDS.append(usage.ru_utime + usage.ru_stime)
    returncode = os.waitstatus_to_exitcode(status)
    if not strict:
        with open(log, errors="replace") as handle:
            return handle.read()
    if returncode != 0:
        raise BenchError(f"ngspice failed on {os.path.basename(deck)} (exit {returncode}), see {log}")
    with open(log) as handle:
        text = handle.read()
    for marker in ("Error", "error:", "doAnalyses", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise BenchError(f"{os.path.basename(log)}: '{marker}' in the ngspice log")
    return text


def run_all(folder, decks, strict=True):
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda deck: run_ngspice(folder, deck, strict), decks))


def split(items, parts):
    return [items[k::parts] for k in range(parts) if items[k::parts]]


# Block runs

def dac_output(folder):
    """String tap, output resistance and output capacitance of the DAC at every code."""
    decks = []
    for index, part in enumerate(split(list(CODES), JOBS)):
        control = []
        for code in part:
            control += [f"alterparam code={code}", "reset", "op", f"echo tap_v {code} $&v(vtune)",
                        "ac lin 1 1meg 1meg", "let zlow = real(v(vtune))", f"echo r_out {code} $&zlow",
                        f"ac lin 1 {DAC_AC_GHZ}g {DAC_AC_GHZ}g", "let zhigh = imag(v(vtune))",
                        f"echo x_out {code} $&zhigh"]
        decks.append(write_deck(folder, f"dac_{index}", "BIOPS model: phase DAC taps and output impedance",
                                [os.path.join(HERE, "dac.spice")], control))
    found = {"tap_v": {}, "r_out": {}, "x_out": {}}
    for text in run_all(folder, decks):
        for match in ECHOED.finditer(text):
            if match[1] in found:
                found[match[1]][int(match[2])] = float(match[3])
    for name, values in found.items():
        if sorted(values) != list(CODES) or not all(math.isfinite(v) for v in values.values()):
            raise BenchError(f"dac logs: {name} for codes {sorted(values)} only")
    for code in CODES:
        if found["r_out"][code] <= 0 or found["x_out"][code] >= 0:
            raise BenchError(f"dac logs: code {code} gives no resistive and capacitive output "
                             f"({found['r_out'][code]} ohm, {found['x_out'][code]} ohm at {DAC_AC_GHZ} GHz)")
    taps = [found["tap_v"][code] for code in CODES]
    outputs = [(found["r_out"][code], -1.0 / (2 * math.pi * DAC_AC_GHZ * 1e9 * found["x_out"][code]))
               for code in CODES]
    return taps, outputs


def front_block(folder, taps, outputs, step_ps):
    """Quadrant 0 at every grid tap, and quadrants 1 to 3 at the middle tap, each at every fit frequency."""
    def tune(code):
        resistance, capacitance = outputs[code]
        return [("vtune", f"{taps[code]:.6f}"), ("rtune", f"{resistance:.2f}"), ("ctune", f"{capacitance:.4e}")]

    states = []
    for code in GRID_CODES:
        for ghz in FIT_GHZ:
            states.append((f"front_q0_c{code}_f{ghz}.txt", [("quad", 0), ("flo_ghz", ghz)] + tune(code)))
    for quad in QUADRANTS[1:]:
        for ghz in FIT_GHZ:
            states.append((f"front_q{quad}_c{MID_CODE}_f{ghz}.txt", [("quad", quad), ("flo_ghz", ghz)] + tune(MID_CODE)))
    saves = ["lo_src_p", "lo_src_n", "sel_p", "sel_n", "tank_p", "tank_n", "out_p", "out_n", "vtune"]
    columns = [("ref", "v(lo_src_p)-v(lo_src_n)"), ("sel", "v(sel_p)-v(sel_n)"),
               ("tank", "v(tank_p)-v(tank_n)"), ("out", "v(out_p)-v(out_n)"), ("tune", "v(vtune)")]
    return Block("front", "BIOPS model: front end into the core", [os.path.join(HERE, "front.spice")],
                 states, saves, columns, step_ps)


def chain_folder(folder):
    return os.path.join(folder, "chain")


def chain_reference(folder, deck):
    """The extracted chain at every code, quadrant 0, 28 GHz: the codes deck (or a copy at another
    step, from --chain-deck) through benches/parts.py with --share, so that where the codes bench has run it at this corner on the same netlist the
    files are copied, and otherwise simulated here. It runs in a folder of its own, which holds no
    .spiceinit, so ngspice starts as in the codes bench. Its ngspice CPU time counts as this bench's."""
    os.makedirs(chain_folder(folder), exist_ok=True)
    command = [sys.executable, os.path.join(BENCHES, "parts.py"), deck, "--parts", str(JOBS), "--share", "--urgent"]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=chain_folder(folder)))
    for line in done.stdout.splitlines():
        print(f"chain reference: {line}", file=sys.stderr)
        match = re.match(r"parts: \S+: \d+ states, (\d+(?:\.\d+)?) s of CPU", line)
        if match:
            CPU_SECONDS.append(float(match[1]))
    if done.returncode != 0:
        raise BenchError(f"the chain reference (benches/parts.py on {deck}) failed with {done.returncode}")


# Measurements

def phasors(folder, filename, names, ghz):
    wave = measure.load(folder, filename, ("ref",) + names)
    t = wave["time"]
    freq = ghz * 1e9
    reference = measure.fundamental(t, wave["ref"], freq, t[-1], CYCLES)
    result = {}
    for name in names:
        amplitude, angle = measure.fundamental(t, wave[name], freq, t[-1], CYCLES)
        if amplitude < 1e-6 * reference[0]:
            raise MeasureError(f"{filename}: no signal on {name}")
        result[name] = amplitude * np.exp(1j * (angle - reference[1]))
    return result


def window_mean(folder, filename, name, ghz):
    """Mean of one column over the same last whole cycles that the phasors are read on."""
    wave = measure.load(folder, filename, (name,))
    t = wave["time"]
    start = t[-1] - CYCLES / (ghz * 1e9)
    if start < t[0]:
        raise MeasureError(f"{filename}: shorter than {CYCLES} cycles at {ghz} GHz")
    times = t[t >= start]
    values = wave[name][t >= start]
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (times[-1] - times[0]))


def lag_of(ratio):
    """Lag in degrees of a phasor ratio, as measure.py counts it."""
    return measure.wrap360(-math.degrees(np.angle(ratio)))


# Fits

def fit_resonance(freqs_ghz, ratios):
    """ratio = gain exp(-j (offset + 2 pi f delay)) / (1 + j Q (f/f0 - f0/f)), by a grid over f0 and Q."""
    freqs = np.asarray(freqs_ghz, dtype=float)
    ratios = np.asarray(ratios, dtype=complex)
    if freqs.size < 4 or np.any(freqs <= 0):
        raise BenchError(f"a resonance fit needs at least 4 positive frequencies, got {freqs.tolist()}")
    order = np.argsort(freqs)
    freqs, ratios = freqs[order], ratios[order]
    lags = np.unwrap(-np.angle(ratios))

    # the offset and delay are a straight line in f, solved in closed form for every f0 at once
    centres = np.arange(12.0, 60.0, 0.02)
    detune_unit = freqs[None, :] / centres[:, None] - centres[:, None] / freqs[None, :]
    mean_f = freqs.mean()
    spread = np.sum((freqs - mean_f) ** 2)
    best = None
    for quality in np.arange(0.2, 15.0, 0.02):
        rest = lags[None, :] - np.arctan(quality * detune_unit)
        slope = np.sum((freqs - mean_f)[None, :] * rest, axis=1) / spread
        intercept = rest.mean(axis=1) - slope * mean_f
        error = np.sum((rest - slope[:, None] * freqs[None, :] - intercept[:, None]) ** 2, axis=1)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (float(error[index]), float(centres[index]), float(quality), float(slope[index]),
                    float(intercept[index]))
    error, f0, quality, slope, intercept = best
    detune = quality * (freqs / f0 - f0 / freqs)
    gain = float(np.mean(np.abs(ratios) * np.sqrt(1 + detune ** 2)))
    return {"f0_ghz": f0, "q": quality, "gain": gain, "delay_ps": math.degrees(slope) / 0.36,
            "offset_deg": math.degrees(intercept), "residual_deg": math.degrees(math.sqrt(error / freqs.size))}


def quadratic(coefficients, ghz):
    return coefficients[0] + coefficients[1] * (ghz - CHAIN_GHZ) + coefficients[2] * (ghz - CHAIN_GHZ) ** 2


def fit_quadratic(freqs_ghz, values):
    c2, c1, c0 = np.polyfit(np.asarray(freqs_ghz) - CHAIN_GHZ, np.asarray(values), 2)
    return [float(c0), float(c1), float(c2)]


def fit_limiter(drive_mvpp, out_mvpp):
    """out = limit tanh(gain drive / limit), by a grid over limit and gain."""
    drive = np.asarray(drive_mvpp, dtype=float)
    out = np.asarray(out_mvpp, dtype=float)
    gains = np.arange(0.05, 5.0, 0.005)
    best = None
    for limit in np.arange(1.01, 4.0, 0.005) * out.max():
        error = np.sum((limit * np.tanh(gains[:, None] * drive[None, :] / limit) - out[None, :]) ** 2, axis=1)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (float(error[index]), float(limit), float(gains[index]))
    return best[1], best[2]


def buffer_lag(buffer, ghz):
    detune = buffer["q"] * (ghz / buffer["f0_ghz"] - buffer["f0_ghz"] / ghz)
    return buffer["offset_deg"] + 0.36 * ghz * buffer["delay_ps"] + math.degrees(math.atan(detune))


def fit_parameters(folder, taps):
    """Parameters of the model from the block runs in folder, with the string taps of the DAC run."""
    runs = {}
    for code in GRID_CODES:
        for ghz in FIT_GHZ:
            runs[code, ghz] = phasors(folder, f"front_q0_c{code}_f{ghz}.txt", ("sel", "tank", "out"), ghz)

    # output buffer: one resonance over every run, limiting in amplitude
    buffer = fit_resonance([ghz for _, ghz in runs], [run["out"] / run["tank"] for run in runs.values()])
    limiter_drive = []
    limiter_out = []
    for (_, ghz), run in runs.items():
        detune = buffer["q"] * (ghz / buffer["f0_ghz"] - buffer["f0_ghz"] / ghz)
        limiter_drive.append(2000 * abs(run["tank"]))
        limiter_out.append(2000 * abs(run["out"]) * math.sqrt(1 + detune ** 2))
    limit, gain = fit_limiter(limiter_drive, limiter_out)

    # front end: every quadrant at the middle tap
    params = [("tap_v", code, 0, taps[code]) for code in CODES]
    front_q0 = None
    for quad in QUADRANTS:
        lags = []
        swings = []
        for ghz in FIT_GHZ:
            values = phasors(folder, f"front_q{quad}_c{MID_CODE}_f{ghz}.txt", ("sel",), ghz)
            lags.append(lag_of(values["sel"]))
            swings.append(2000 * abs(values["sel"]))
        lags = np.degrees(np.unwrap(np.radians(lags)))
        coefficients = fit_quadratic(FIT_GHZ, lags)
        if quad == 0:
            front_q0 = coefficients
        for column, value in enumerate(coefficients):
            params.append(("front_lag_deg", quad, column, value))
        for column, value in enumerate(fit_quadratic(FIT_GHZ, swings)):
            params.append(("front_mvpp", quad, column, value))

    # tank: f0 and Q from the tank node, then the offset and delay that take quadrant 0 from
    # the LO to the output beyond the front end's lag at the middle tap, so the buffer's
    # dependence on the tank's level and the core's loading of the selector stay with the grid point
    grid_rows = []
    freqs = np.asarray(FIT_GHZ)
    for index, code in enumerate(GRID_CODES):
        fit = fit_resonance(FIT_GHZ, [runs[code, ghz]["tank"] / runs[code, ghz]["sel"] for ghz in FIT_GHZ])
        total = np.unwrap([-np.angle(runs[code, ghz]["out"]) for ghz in FIT_GHZ])
        shape = [math.radians(buffer_lag(buffer, ghz) + quadratic(front_q0, ghz))
                 + math.atan(fit["q"] * (ghz / fit["f0_ghz"] - fit["f0_ghz"] / ghz)) for ghz in FIT_GHZ]
        slope, intercept = np.polyfit(freqs, total - np.asarray(shape), 1)
        offset = math.degrees(intercept)
        # keep the offset near the tank fit's, a whole turn apart at most
        offset -= 360.0 * round((offset - fit["offset_deg"]) / 360.0)
        fit["offset_deg"] = offset
        fit["delay_ps"] = math.degrees(slope) / 0.36
        # The grid point stands at the vtune that the core had while it was read, which is still
        # short of the tap by the gate charge that the DAC's output has not yet given back.
        grid_v = float(np.mean([window_mean(folder, f"front_q0_c{code}_f{ghz}.txt", "tune", ghz)
                                for ghz in FIT_GHZ]))
        fit["grid_v"] = grid_v
        grid_rows.append((code, fit))
        params += [("grid_v", index, 0, grid_v), ("grid_f0_ghz", index, 0, fit["f0_ghz"]),
                   ("grid_q", index, 0, fit["q"]), ("grid_delay_ps", index, 0, fit["delay_ps"]),
                   ("grid_offset_deg", index, 0, fit["offset_deg"]), ("grid_gain", index, 0, fit["gain"])]

    params += [("buffer_f0_ghz", 0, 0, buffer["f0_ghz"]), ("buffer_q", 0, 0, buffer["q"]),
               ("buffer_delay_ps", 0, 0, buffer["delay_ps"]), ("buffer_offset_deg", 0, 0, buffer["offset_deg"]),
               ("buffer_limit_mvpp", 0, 0, limit), ("buffer_gain", 0, 0, gain)]
    return params, grid_rows, buffer


def write_params(path, params, corner):
    with open(path, "w") as handle:
        handle.write(f"# phase_model parameters fitted by benches/model/model.py from block runs at corner {corner}\n")
        for name, index, column, value in params:
            handle.write(f"{name} {index} {column} {value:.6g}\n")


# Model

def run_model(folder, params_path):
    binary = os.path.join(folder, "phase_map.vvp")
    sources = [os.path.join(HERE, "phase_map.sv"), os.path.join(ROOT, "model", "phase_model.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    map_path = os.path.join(folder, "phase_map.txt")
    result = subprocess.run(["vvp", "-n", binary, f"+phase_params={params_path}", f"+map={map_path}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run failed: {(result.stdout + result.stderr).strip()}")
    return read_map(map_path)


def read_map(path):
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#"):
                continue
            words = line.split()
            try:
                quad, code, ghz, lag, swing = int(words[0]), int(words[1]), float(words[2]), float(words[3]), float(words[4])
            except (IndexError, ValueError):
                raise BenchError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
            if len(words) != 5 or not (math.isfinite(lag) and math.isfinite(swing)):
                raise BenchError(f"{path}:{number}: unreadable line '{line.strip()}'")
            table[quad, code, round(ghz, 3)] = (lag, swing)
    wanted = {(quad, code, round(ghz, 3)) for quad in QUADRANTS for code in CODES for ghz in MAP_GHZ + (CHAIN_GHZ,)}
    missing = wanted - set(table)
    if missing:
        raise BenchError(f"{path}: {len(missing)} points of the phase map are missing")
    return table


def model_errors(model, chain_lags):
    return [measure.wrap180(model[0, code, CHAIN_GHZ][0] - chain_lags[code]) for code in CODES]


def chain_lags(folder):
    lags = []
    for code in CODES:
        filename = f"codes_c{code}.txt"
        wave = measure.load(chain_folder(folder), filename, ("ref", "out"))
        t = wave["time"]
        lags.append(measure.measure_state(wave, filename, t[0], t[-1], CYCLES, CHAIN_GHZ * 1e9)[1])
    return lags


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=float, default=1.0, help="largest transient step of the block runs in ps (default 1); the chain reference takes the codes deck's")
    parser.add_argument("--chain-deck", default=os.path.join("benches", "codes.sp"),
                        help="the deck of the chain reference, from the project's root (default benches/codes.sp)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"model: {name} is not set", file=sys.stderr)
            return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        spiceinit(folder)
        taps, outputs = dac_output(folder)
        run_blocks(folder, [front_block(folder, taps, outputs, args.step_ps)])
        chain_reference(folder, args.chain_deck)

        params, grid_rows, buffer = fit_parameters(folder, taps)
        params_path = os.path.join(folder, "phase_model.params")
        write_params(params_path, params, corner)
        model = run_model(folder, params_path)
        lags = chain_lags(folder)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    errors = model_errors(model, lags)
    with open(os.path.join(folder, "model_vs_chain.txt"), "w") as table:
        table.write("code tap_v model_lag_deg chain_lag_deg error_deg\n")
        for code in CODES:
            table.write(f"{code} {taps[code]:.4f} {model[0, code, CHAIN_GHZ][0]:.3f} {lags[code]:.3f} "
                        f"{errors[code]:.3f}\n")
    for code, fit in grid_rows:
        print(f"code {code:2d}: tap {taps[code]:.4f} V, read at {fit['grid_v']:.4f} V, "
              f"f0 {fit['f0_ghz']:.2f} GHz, Q {fit['q']:.2f}, "
              f"delay {fit['delay_ps']:.2f} ps, residual {fit['residual_deg']:.2f} deg", file=sys.stderr)
    print(f"buffer: f0 {buffer['f0_ghz']:.2f} GHz, Q {buffer['q']:.2f}, residual {buffer['residual_deg']:.2f} deg",
          file=sys.stderr)
    for code in CODES:
        print(f"code {code:2d}: model {model[0, code, CHAIN_GHZ][0]:8.3f} deg, chain {lags[code]:8.3f} deg, "
              f"error {errors[code]:6.3f} deg", file=sys.stderr)

    print(f"model: {len(CPU_SECONDS)} ngspice runs, {sum(CPU_SECONDS):.0f} s of CPU", file=sys.stderr)
    print(f"max_error_deg = {max(abs(error) for error in errors):.4f}")
    print(f"rms_error_deg = {math.sqrt(sum(error * error for error in errors) / len(errors)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
