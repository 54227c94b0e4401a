"""Known-answer tests for benches/measure.py."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQ = 28e9
PERIOD = 1 / FREQ
HIGH = 1.2


# Synthetic waveforms

def uneven_time(t_end, seed=1, per_period=40):
    rng = np.random.default_rng(seed)
    mean = PERIOD / per_period
    steps = mean * (0.5 + rng.random(int(1.2 * t_end / mean) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end - 0.1 * mean], t_end)


def tone(t, amplitude, lag, freq=FREQ):
    return amplitude * np.cos(2 * np.pi * freq * t - math.radians(lag))


def pulse_pin(t, levels, boundaries, edge=20e-12):
    times = [0.0]
    values = [levels[0]]
    for boundary, before, after in zip(boundaries, levels[:-1], levels[1:]):
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [before, after]
    return np.interp(t, times, values)


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def run_cli(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(MEASURE), *args], env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stray stdout line: {line!r}"
        figures[match[1]] = float(match[2])
    return result.returncode, figures, result.stderr


def assert_fails(folder, args, *fragments):
    code, figures, stderr = run_cli(folder, *args)
    assert code != 0
    assert figures == {}
    for fragment in fragments:
        assert fragment in stderr, stderr


# Phase and amplitude

@pytest.mark.parametrize("lag", [30.0, 0.4, 359.6, -30.0, 181.0])
def test_lag_on_uneven_steps(lag):
    t = uneven_time(20 * PERIOD)
    reference = tone(t, 0.5, 0.0)
    signal = tone(t, 0.3, lag)
    measured = measure.lag_deg(t, reference, signal, FREQ, t[-1], 10)
    assert 0 <= measured < 360
    assert measured == pytest.approx(lag % 360, abs=0.05)


def test_amplitude_and_phase_sign():
    t = uneven_time(20 * PERIOD, seed=2)
    x = 0.3 * np.cos(2 * np.pi * FREQ * t + math.radians(40))
    amplitude, phase = measure.fundamental(t, x, FREQ, t[-1], 10)
    assert amplitude == pytest.approx(0.3, rel=0.005)
    assert math.degrees(phase) == pytest.approx(40, abs=0.05)


def test_window_is_the_last_cycles():
    t = uneven_time(30 * PERIOD, seed=3)
    x = np.where(t < 18 * PERIOD, 1.0, 0.2) * np.cos(2 * np.pi * FREQ * t)
    amplitude, _ = measure.fundamental(t, x, FREQ, t[-1], 10)
    assert amplitude == pytest.approx(0.2, rel=0.005)


def test_frequency_estimate():
    freq = 27.3e9
    t = uneven_time(30 * PERIOD, seed=4)
    assert measure.estimate_frequency(t, tone(t, 0.5, 70, freq), t[0], t[-1]) == pytest.approx(freq, rel=1e-4)
    with pytest.raises(MeasureError, match="too few cycles"):
        measure.estimate_frequency(t, tone(t, 0.5, 70, freq), t[0], 2.5 * PERIOD)


@pytest.mark.parametrize("angle, wrapped", [(180, 180), (-180, 180), (190, -170), (-190, 170), (540, 180), (30, 30)])
def test_wrap180(angle, wrapped):
    assert measure.wrap180(angle) == pytest.approx(wrapped)


# Image rejection

def test_irr_hand_values():
    assert measure.image_rejection_db(1.0, 0.0, 1.0, 95.0) == pytest.approx(27.20, abs=0.02)
    assert measure.image_rejection_db(1.0, 0.0, 1.0, 85.0) == pytest.approx(27.20, abs=0.02)
    gain = 10 ** (1 / 20)
    assert measure.image_rejection_db(1.0, 0.0, gain, 90.0) == pytest.approx(24.81, abs=0.01)
    assert measure.image_rejection_db(gain, 0.0, 1.0, 90.0) == pytest.approx(24.81, abs=0.01)


def test_irr_cap_and_wrap():
    assert measure.image_rejection_db(1.0, 300.0, 1.0, 30.0) == measure.IRR_CAP_DB
    assert measure.image_rejection_db(1.0, 90.0, 1.0, 0.0) == -measure.IRR_CAP_DB


@pytest.mark.parametrize("bad", [1, 3])
def test_worst_irr_pair(bad):
    states = {q: (1.0, 90.0 * q) for q in range(4)}
    good = (bad + 2) % 4
    states[(bad + 1) % 4] = (1.0, 90.0 * ((bad + 1) % 4) + 5)
    states[(good + 1) % 4] = (1.0, 90.0 * ((good + 1) % 4) + 2)
    irr, pair = measure.worst_irr(states)
    assert pair in (bad, (bad + 1) % 4)
    assert irr == pytest.approx(27.20, abs=0.02)


# Code and quadrant figures

def end_lags(base, arcs, steps=(90, 90, 90)):
    lags = {}
    start = base
    for q, arc in enumerate(arcs):
        lags[q, 0] = start % 360
        lags[q, 31] = (start + arc) % 360
        if q < 3:
            start += steps[q]
    return lags


def test_covered_full_circle():
    assert measure.covered_deg(end_lags(350, [100, 100, 100, 100])) == pytest.approx(360)


def test_covered_with_gaps():
    assert measure.covered_deg(end_lags(350, [70, 85, 100, 90])) == pytest.approx(335)


def test_covered_backward_arc():
    assert measure.covered_deg(end_lags(10, [100, 100, -20, 100])) == 0


def test_covered_quadrant_step_too_large():
    assert measure.covered_deg(end_lags(10, [100, 100, 100, 100], steps=(170, 90, 50))) == 0


def test_covered_missing_state():
    lags = end_lags(10, [100, 100, 100, 100])
    del lags[3, 31]
    with pytest.raises(MeasureError, match="quadrant 3 code 31"):
        measure.covered_deg(lags)


@pytest.mark.parametrize("arcs, worst", [([91, 97, 99, 95], 91), ([97, 99, 95, 92], 92)])
def test_range_picks_worst(arcs, worst):
    assert measure.range_deg(end_lags(350, arcs)) == pytest.approx(worst)


@pytest.mark.parametrize("lags, largest, smallest", [
    ([0, 3, 9, 8, 12], 6, -1),
    ([12, 11, 13, 20, 22], 7, -1),
    ([355, 358, 2, 4], 4, 2),
])
def test_code_steps(lags, largest, smallest):
    assert measure.max_step(lags) == pytest.approx(largest)
    assert measure.min_step(lags) == pytest.approx(smallest)


# Power and stress

def test_average_power():
    t = uneven_time(20 * PERIOD, seed=5)
    current = -0.01 * (1 + 0.5 * np.sin(2 * np.pi * FREQ * t))
    assert measure.average_power(t, np.full_like(t, 1.5), current, t[-1], 10 * PERIOD) == pytest.approx(-0.015, rel=1e-3)


def test_largest_pair_voltage_and_vce():
    drain, gate, source = np.array([1.0, 1.2]), np.array([0.0, 0.1]), np.array([0.5, -0.2])
    assert measure.largest_pair_voltage([drain, gate, source]) == pytest.approx(1.4)
    assert measure.smallest_vce(np.array([1.0, 0.6]), np.array([0.2, 0.3])) == pytest.approx(0.3)
    assert measure.largest_vce(np.array([1.0, 0.6]), np.array([0.2, 0.3])) == pytest.approx(0.8)


# Command line: rotate

ROTATE_ARCS = [85, 80, 95, 90]


def rotate_lag(q, code):
    return (350 + 90 * q + (ROTATE_ARCS[q] if code else 0)) % 360


def rotate_amplitude(q, code):
    return 0.15 + 0.01 * q + 0.001 * code


def write_rotate(folder, code, order, state_length=2e-9, seed=6):
    t = uneven_time(len(order) * state_length, seed=seed)
    boundaries = [state_length * index for index in range(1, len(order))]
    index = np.minimum((t // state_length).astype(int), len(order) - 1)
    lags = np.array([rotate_lag(q, code) for q in order])[index]
    amplitudes = np.array([rotate_amplitude(q, code) for q in order])[index]
    out = amplitudes * np.cos(2 * np.pi * FREQ * t - np.radians(lags))
    write_wave(folder / f"rotate_code{code}.txt", {
        "time": t,
        "ref": tone(t, 0.4, 0),
        "out": out,
        "quad0": pulse_pin(t, [HIGH * (q & 1) for q in order], boundaries),
        "quad1": pulse_pin(t, [HIGH * (q >> 1) for q in order], boundaries),
    })


def test_cli_rotate(tmp_path):
    write_rotate(tmp_path, 0, [0, 1, 2, 3])
    write_rotate(tmp_path, 31, [2, 0, 3, 1], seed=7)
    code, figures, stderr = run_cli(tmp_path, "rotate")
    assert code == 0, stderr
    assert figures["covered_deg"] == pytest.approx(345, abs=0.1)
    assert "lag_q0_c0_from_q0_c0_deg" not in figures
    for q in range(4):
        for end in (0, 31):
            if (q, end) != (0, 0):
                relative = (rotate_lag(q, end) - rotate_lag(0, 0)) % 360
                assert figures[f"lag_q{q}_c{end}_from_q0_c0_deg"] == pytest.approx(relative, abs=0.1)
            assert figures[f"swing_q{q}_c{end}_mvpp"] == pytest.approx(2000 * rotate_amplitude(q, end), rel=0.005)


def test_cli_rotate_missing_quadrant(tmp_path):
    write_rotate(tmp_path, 0, [0, 1, 2])
    write_rotate(tmp_path, 31, [0, 1, 2, 3])
    assert_fails(tmp_path, ["rotate"], "rotate_code0.txt", "quadrant 3 never appears")


def test_cli_rotate_interval_too_short(tmp_path):
    write_rotate(tmp_path, 0, [0, 1, 2, 3])
    write_rotate(tmp_path, 31, [0, 1, 2, 3])
    assert_fails(tmp_path, ["rotate", "--settle-ns", "1.8"], "too few cycles", "quadrant 0")


# Command line: codes

def codes_lag(code):
    return 300 + 3 * code + (2 if code == 10 else 0)


def write_codes(folder, skip=()):
    for code in range(32):
        if code in skip:
            continue
        t = uneven_time(0.6e-9, seed=code)
        write_wave(folder / f"codes_c{code}.txt", {
            "time": t,
            "ref": tone(t, 0.4, 0),
            "out": tone(t, 0.2 + 0.002 * code, codes_lag(code)),
        })


def test_cli_codes(tmp_path):
    write_codes(tmp_path)
    code, figures, stderr = run_cli(tmp_path, "codes")
    assert code == 0, stderr
    assert set(figures) == {"max_step_deg", "min_step_deg", "min_swing_mvpp", "swing_spread_db"}
    assert figures["max_step_deg"] == pytest.approx(5, abs=0.05)
    assert figures["min_step_deg"] == pytest.approx(1, abs=0.05)
    assert figures["min_swing_mvpp"] == pytest.approx(400, rel=0.005)
    assert figures["swing_spread_db"] == pytest.approx(20 * math.log10(524 / 400), abs=0.02)


def write_edges(folder, swings, skip=()):
    for code, swing in zip(measure.EDGE_CODES, swings):
        if code in skip:
            continue
        t = uneven_time(0.5e-9, seed=code)
        write_wave(folder / f"edges_c{code}.txt", {"time": t, "ref": tone(t, 0.2, 0), "out": tone(t, swing / 2000, 3.0 * code)})


@pytest.mark.parametrize("swings, low, high", [
    ((480, 520, 540, 410, 290), 290, 540),
    ((290, 520, 540, 410, 480), 290, 540),
])
def test_cli_edges_lowest_swing_at_either_end(tmp_path, swings, low, high):
    write_edges(tmp_path, swings)
    code, figures, stderr = run_cli(tmp_path, "edges")
    assert code == 0, stderr
    assert figures["min_swing_mvpp"] == pytest.approx(low, rel=0.005)
    assert figures["max_swing_mvpp"] == pytest.approx(high, rel=0.005)


def test_cli_edges_missing_code(tmp_path):
    write_edges(tmp_path, (480, 520, 540, 410, 290), skip=(16,))
    assert_fails(tmp_path, ["edges"], "edges_c16.txt", "file not found")


# Failures through the command line and the library

def test_missing_file(tmp_path):
    assert_fails(tmp_path, ["codes"], "codes_c0.txt", "file not found")
    with pytest.raises(MeasureError, match="file not found"):
        measure.read_wave(tmp_path / "codes_c0.txt")


def test_empty_file(tmp_path):
    (tmp_path / "codes_c0.txt").write_text("")
    assert_fails(tmp_path, ["codes"], "codes_c0.txt", "file is empty")
    with pytest.raises(MeasureError, match="file is empty"):
        measure.read_wave(tmp_path / "codes_c0.txt")


def test_garbled_file(tmp_path):
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "codes_c0.txt")
    assert_fails(tmp_path, ["codes"], "codes_c0.txt, line 3", "'1.2x0000e-01'", "not a number")


@pytest.mark.parametrize("name, message", [
    ("garbled_wave.txt", "line 3: '1.2x0000e-01' in column 'out' is not a number"),
    ("short_row_wave.txt", "line 3: 2 values"),
    ("nan_wave.txt", "line 3: NaN or infinite"),
    ("backward_time_wave.txt", "line 4: time does not increase"),
    ("no_time_wave.txt", "header must begin with 'time'"),
])
def test_faulty_files(name, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        measure.read_wave(CASES / name)


def test_missing_column(tmp_path):
    write_codes(tmp_path)
    t = uneven_time(0.6e-9)
    write_wave(tmp_path / "codes_c5.txt", {"time": t, "ref": tone(t, 0.4, 0)})
    assert_fails(tmp_path, ["codes"], "codes_c5.txt", "no column 'out'")
    with pytest.raises(MeasureError, match="no column 'out'"):
        measure.require_columns(measure.read_wave(tmp_path / "codes_c5.txt"), ["ref", "out"], "codes_c5.txt")


def test_too_few_cycles(tmp_path):
    write_codes(tmp_path)
    assert_fails(tmp_path, ["codes", "--cycles", "20"], "codes_c0.txt", "too few cycles")
    t = uneven_time(0.6e-9)
    with pytest.raises(MeasureError, match="too few cycles"):
        measure.fundamental(t, tone(t, 0.2, 0), FREQ, t[-1], 20)


# Command line: the other benches

def test_cli_range(tmp_path):
    arcs = [96, 91, 99, 94]
    for q in range(4):
        for code in (0, 31):
            t = uneven_time(0.5e-9, seed=10 * q + code)
            lag = 20 + 90 * q + (arcs[q] if code else 0)
            write_wave(tmp_path / f"range_q{q}_c{code}.txt", {"time": t, "ref": tone(t, 0.4, 0), "out": tone(t, 0.2, lag)})
    code, figures, stderr = run_cli(tmp_path, "range")
    assert code == 0, stderr
    assert figures["range_deg"] == pytest.approx(91, abs=0.05)
    assert [figures[f"arc_q{q}_deg"] for q in range(4)] == pytest.approx(arcs, abs=0.05)


def write_core(folder, low_lag, high_lag, low_amplitude=0.5, high_amplitude=0.4):
    for end, lag, amplitude, seed in (("low", low_lag, low_amplitude, 3), ("high", high_lag, high_amplitude, 4)):
        t = 0.4e-9 + uneven_time(0.6e-9, seed=seed)
        write_wave(folder / f"core_{end}.txt", {"time": t, "ref": tone(t, 0.5, 0), "out": tone(t, amplitude, lag)})


@pytest.mark.parametrize("low_lag, high_lag, arc", [(150.0, 245.0, 95.0), (300.0, 35.0, 95.0), (245.0, 150.0, -95.0)])
def test_cli_core(tmp_path, low_lag, high_lag, arc):
    write_core(tmp_path, low_lag, high_lag)
    code, figures, stderr = run_cli(tmp_path, "core")
    assert code == 0, stderr
    assert figures["range_deg"] == pytest.approx(arc, abs=0.05)
    assert figures["swing_low_mvpp"] == pytest.approx(1000, rel=0.01)
    assert figures["swing_high_mvpp"] == pytest.approx(800, rel=0.01)


def test_cli_core_missing_end(tmp_path):
    write_core(tmp_path, 150.0, 245.0)
    (tmp_path / "core_high.txt").unlink()
    assert_fails(tmp_path, ["core"], "core_high.txt", "file not found")


def test_cli_core_garbled_end(tmp_path):
    write_core(tmp_path, 150.0, 245.0)
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "core_low.txt")
    assert_fails(tmp_path, ["core"], "core_low.txt", "not a number")


def test_cli_irr(tmp_path):
    gain = 10 ** (1 / 20)
    for drive in (200, 400):
        for code in (0, 31):
            for q in range(4):
                lag = 90 * q + (5 if (drive, code, q) == (200, 31, 2) else 0)
                amplitude = 0.2 * (gain if (drive, code, q) == (400, 0, 0) else 1)
                t = uneven_time(0.5e-9, seed=q + code)
                write_wave(tmp_path / f"irr_a{drive}_q{q}_c{code}.txt",
                           {"time": t, "ref": tone(t, 0.4, 0), "out": tone(t, amplitude, lag)})
    code, figures, stderr = run_cli(tmp_path, "irr", "--drives", "200,400")
    assert code == 0, stderr
    assert figures["irr_a200_db"] == pytest.approx(27.2, abs=0.1)
    assert figures["irr_a400_db"] == pytest.approx(24.81, abs=0.1)
    assert figures["irr_db"] == figures["irr_a400_db"]


SETTLE_STEP = 1e-9


def settle_lag(t, settled):
    """Lag that moves at the step and reaches `settled` only 2 ns after it, for one window."""
    return np.select([t < SETTLE_STEP, t < 2e-9, t < 3e-9 + 10 * PERIOD], [10.0, 60.0, settled], 120.0)


def write_settle(folder, up=(103.0, 100.0), down=(48.5, 50.0), quadrant=(197.5, 200.0),
                 quadrants=(0, 2), spacing=0.3e-9, skip=(), band=201.0, band_steps=1):
    band_lag = band if band is not None else quadrant[0]
    for name, (settled, final) in (("up", up), ("down", down), ("band", (band_lag, None)), ("quadrant", quadrant)):
        t = uneven_time(5e-9, seed=len(name))
        columns = {"time": t, "ref": tone(t, 0.4, 0), "out": 0.2 * np.cos(2 * np.pi * FREQ * t - np.radians(settle_lag(t, settled)))}
        if name == "quadrant":
            boundaries = [SETTLE_STEP + spacing * index for index in range(len(quadrants) - 1)]
            columns["quad0"] = pulse_pin(t, [HIGH * (q & 1) for q in quadrants], boundaries)
            columns["quad1"] = pulse_pin(t, [HIGH * (q >> 1) for q in quadrants], boundaries)
        elif name == "band":
            # state 1 to state 0: band0 falls, as often as asked
            levels = [HIGH if index % 2 == 0 else 0.0 for index in range(band_steps + 1)]
            columns["band0"] = pulse_pin(t, levels, [SETTLE_STEP + spacing * index for index in range(band_steps)])
        else:
            columns["code4"] = pulse_pin(t, [0.0, HIGH] if name == "up" else [HIGH, 0.0], [SETTLE_STEP])
        if f"settle_{name}.txt" not in skip:
            write_wave(folder / f"settle_{name}.txt", columns)
        if name == "band":
            continue
        if name == "quadrant":
            # the static run drifts, so only the step's own window gives `final`
            t = uneven_time(5e-9, seed=9)
            drift = np.where((t > 3e-9) & (t < 3e-9 + 10 * PERIOD), final, final - 30.0)
            columns = {"time": t, "ref": tone(t, 0.4, 0), "out": 0.2 * np.cos(2 * np.pi * FREQ * t - np.radians(drift))}
        else:
            t = uneven_time(0.5e-9, seed=9)
            columns = {"time": t, "ref": tone(t, 0.4, 0), "out": tone(t, 0.2, final)}
        if f"settle_{name}_final.txt" not in skip:
            write_wave(folder / f"settle_{name}_final.txt", columns)


def test_cli_settle(tmp_path):
    write_settle(tmp_path)
    code, figures, stderr = run_cli(tmp_path, "settle", "--after-ns", "2")
    assert code == 0, stderr
    assert figures["settle_up_deg"] == pytest.approx(3, abs=0.05)
    assert figures["settle_down_deg"] == pytest.approx(-1.5, abs=0.05)
    assert figures["settle_error_deg"] == pytest.approx(3, abs=0.05)
    assert figures["settle_quadrant_signed_deg"] == pytest.approx(-2.5, abs=0.05)
    assert figures["settle_quadrant_deg"] == pytest.approx(2.5, abs=0.05)
    assert figures["settle_band_signed_deg"] == pytest.approx(1, abs=0.05)
    assert figures["settle_band_deg"] == pytest.approx(1, abs=0.05)
    assert "quadrant 0 to 2" in stderr


def test_cli_settle_band_step_reads_the_quadrant_final_run(tmp_path):
    write_settle(tmp_path, quadrant=(197.5, 203.0), band=200.0)
    code, figures, stderr = run_cli(tmp_path, "settle", "--after-ns", "2")
    assert code == 0, stderr
    assert figures["settle_band_signed_deg"] == pytest.approx(-3, abs=0.05)
    assert figures["settle_band_deg"] == pytest.approx(3, abs=0.05)


def test_cli_settle_band_needs_one_step(tmp_path):
    write_settle(tmp_path, band_steps=2)
    assert_fails(tmp_path, ["settle", "--after-ns", "2"], "settle_band.txt", "crosses 0.6 V 2 times")


def test_cli_settle_band_pin_missing(tmp_path):
    write_settle(tmp_path)
    wave = measure.read_wave(tmp_path / "settle_band.txt")
    del wave["band0"]
    write_wave(tmp_path / "settle_band.txt", wave)
    assert_fails(tmp_path, ["settle", "--after-ns", "2"], "settle_band.txt", "no column 'band0'")


@pytest.mark.parametrize("up, down, worst", [((99.0, 100.0), (54.0, 50.0), 4.0), ((104.0, 100.0), (49.0, 50.0), 4.0)])
def test_cli_settle_worst_code_step_in_both_orders(tmp_path, up, down, worst):
    write_settle(tmp_path, up=up, down=down, quadrant=(206.0, 200.0))
    code, figures, stderr = run_cli(tmp_path, "settle", "--after-ns", "2")
    assert code == 0, stderr
    assert figures["settle_error_deg"] == pytest.approx(worst, abs=0.05)
    assert figures["settle_quadrant_deg"] == pytest.approx(6, abs=0.05)


def test_cli_settle_window_starts_after_the_step(tmp_path):
    write_settle(tmp_path)
    code, figures, stderr = run_cli(tmp_path, "settle", "--after-ns", "0.5")
    assert code == 0, stderr
    assert figures["settle_quadrant_signed_deg"] == pytest.approx(60 - 170, abs=0.05)


def test_cli_settle_quadrant_final_too_short(tmp_path):
    write_settle(tmp_path)
    t = uneven_time(0.85e-9, seed=9)
    write_wave(tmp_path / "settle_quadrant_final.txt", {"time": t, "ref": tone(t, 0.4, 0), "out": tone(t, 0.2, 200.0)})
    assert_fails(tmp_path, ["settle", "--after-ns", "2"], "settle_quadrant_final.txt", "does not fit")


@pytest.mark.parametrize("skip, message", [
    ("settle_quadrant.txt", "file not found"),
    ("settle_quadrant_final.txt", "file not found"),
])
def test_cli_settle_missing_quadrant_file(tmp_path, skip, message):
    write_settle(tmp_path, skip=(skip,))
    assert_fails(tmp_path, ["settle", "--after-ns", "2"], skip, message)


@pytest.mark.parametrize("quadrants, states", [((0,), "1 states (0)"), ((0, 1, 2), "3 states (0, 1, 2)")])
def test_cli_settle_needs_one_quadrant_step(tmp_path, quadrants, states):
    write_settle(tmp_path, quadrants=quadrants)
    assert_fails(tmp_path, ["settle", "--after-ns", "2"], "settle_quadrant.txt", states, "exactly one quadrant step")


def test_cli_settle_skips_pin_skew(tmp_path):
    write_settle(tmp_path, quadrants=(1, 0, 2), spacing=10e-12)
    code, figures, stderr = run_cli(tmp_path, "settle", "--after-ns", "2")
    assert code == 0, stderr
    assert "quadrant 1 to 2" in stderr
    assert figures["settle_quadrant_signed_deg"] == pytest.approx(-2.5, abs=0.05)


def test_cli_settle_quadrant_pins_missing(tmp_path):
    write_settle(tmp_path)
    wave = measure.read_wave(tmp_path / "settle_quadrant.txt")
    del wave["quad1"]
    write_wave(tmp_path / "settle_quadrant.txt", wave)
    assert_fails(tmp_path, ["settle", "--after-ns", "2"], "settle_quadrant.txt", "no column 'quad1'")


def test_cli_power(tmp_path):
    t = uneven_time(0.5e-9)
    columns = {
        "time": t,
        "ref": tone(t, 0.4, 0),
        "v_vdd": np.full_like(t, 1.5),
        "i_vdd": -0.012 * (1 + 0.3 * np.cos(2 * np.pi * FREQ * t)),
        "v_vddh": np.full_like(t, 3.3),
        "i_vddh": np.full_like(t, -0.002),
    }
    write_wave(tmp_path / "power.txt", columns)
    code, figures, stderr = run_cli(tmp_path, "power")
    assert code == 0, stderr
    assert figures["power_mw"] == pytest.approx(24.6, rel=1e-3)

    del columns["v_vddh"]
    write_wave(tmp_path / "power.txt", columns)
    assert_fails(tmp_path, ["power"], "no column 'v_vddh'")


def test_cli_power_sinking_rail(tmp_path):
    t = uneven_time(0.5e-9)
    columns = {
        "time": t,
        "ref": tone(t, 0.4, 0),
        "v_vdd": np.full_like(t, 1.5),
        "i_vdd": np.full_like(t, -0.012),
        "v_vrefl": np.full_like(t, 3.3),
        "i_vrefl": np.full_like(t, 0.00008),
        "v_vrefh": np.full_like(t, 3.3),
        "i_vrefh": np.full_like(t, -0.00015),
    }
    write_wave(tmp_path / "power.txt", columns)
    code, figures, stderr = run_cli(tmp_path, "power")
    assert code == 0, stderr
    assert figures["power_mw"] == pytest.approx(18.0 + 0.495, rel=1e-4)
    assert "vrefl: sinks" in stderr

    columns["i_vrefl"], columns["i_vrefh"] = columns["i_vrefh"], columns["i_vrefl"]
    write_wave(tmp_path / "power.txt", columns)
    code, figures, stderr = run_cli(tmp_path, "power")
    assert code == 0, stderr
    assert figures["power_mw"] == pytest.approx(18.0 + 0.495, rel=1e-4)
    assert "vrefh: sinks" in stderr


def test_bc_forward_sign():
    base, collector = np.array([1.0, 1.3, 1.1]), np.array([1.2, 0.9, 1.0])
    assert measure.largest_bc_forward(base, collector) == pytest.approx(0.4)
    assert measure.largest_bc_forward(collector, base) == pytest.approx(0.2)


def write_stress(folder, lo_bc=0.3, step_bc=0.1):
    t = np.linspace(0, 1e-9, 50)
    ramp = t / t[-1]
    write_wave(folder / "stress_lo.txt", {
        "time": t,
        "lv_m1_d": 1.0 + 0.1 * ramp, "lv_m1_g": 0.2 + 0 * t, "lv_m1_s": 0.0 * t,
        "hv_dac_out_d": 3.0 + 0 * t, "hv_dac_out_g": 1.0 + 0 * t, "hv_dac_out_s": 0.0 * t,
        "npn_q1_c": 1.4 - 0.5 * ramp, "npn_q1_b": 0.9 + lo_bc * ramp, "npn_q1_e": 0.2 + 0 * t,
    })
    write_wave(folder / "stress_step_c0_c31.txt", {
        "time": t,
        "lv_m1_d": 1.1 + 0 * t, "lv_m1_g": 0.2 + 0 * t, "lv_m1_s": 0.0 * t,
        "npn_q2_c": 1.5 + 0 * t, "npn_q2_b": 1.5 + step_bc * ramp, "npn_q2_e": 0.5 + 1.1 * ramp,
    })
    write_wave(folder / "stress_ramp_vdd.txt", {
        "time": t,
        "lv_m1_d": 1.25 * ramp, "lv_m1_g": -0.05 * ramp, "lv_m1_s": 0.0 * t,
    })


def test_cli_stress(tmp_path):
    write_stress(tmp_path)
    code, figures, stderr = run_cli(tmp_path, "stress")
    assert code == 0, stderr
    assert figures["lv_max_v"] == pytest.approx(1.30)
    assert figures["hv_max_v"] == pytest.approx(3.0)
    assert figures["npn_min_vce_v"] == pytest.approx(-0.1)
    assert figures["npn_max_vce_v"] == pytest.approx(1.2)
    assert figures["npn_bc_max_v"] == pytest.approx(0.3)
    assert "m1 in stress_ramp_vdd.txt" in stderr
    assert "q1 in stress_lo.txt" in stderr
    assert "q2 in stress_step_c0_c31.txt" in stderr


@pytest.mark.parametrize("lo_bc, step_bc, device", [(0.3, 0.1, "q1"), (0.1, 0.3, "q2")])
def test_cli_stress_bc_picks_worst(tmp_path, lo_bc, step_bc, device):
    write_stress(tmp_path, lo_bc, step_bc)
    code, figures, stderr = run_cli(tmp_path, "stress")
    assert code == 0, stderr
    assert figures["npn_bc_max_v"] == pytest.approx(0.3)
    assert f"base-collector forward voltage: {device} in" in stderr


def test_cli_stress_bad_inputs(tmp_path):
    write_stress(tmp_path)
    t = np.linspace(0, 1e-9, 50)
    write_wave(tmp_path / "stress_lo.txt", {"time": t, "npn_q1_c": 0 * t, "npn_q1_e": 0 * t,
                                             "lv_m1_d": 0 * t, "lv_m1_g": 0 * t, "lv_m1_s": 0 * t})
    assert_fails(tmp_path, ["stress"], "stress_lo.txt", "no column 'npn_q1_b'")

    for name in ("stress_lo.txt", "stress_step_c0_c31.txt"):
        os.remove(tmp_path / name)
    write_wave(tmp_path / "stress_ramp_vdd.txt", {"time": t, "lv_m1_d": 0 * t, "lv_m1_g": 0 * t, "lv_m1_s": 0 * t,
                                                  "npn_q1_c": 0 * t, "npn_q1_b": 0 * t, "npn_q1_e": 0 * t})
    assert_fails(tmp_path, ["stress"], "no file with the LO on")

    os.remove(tmp_path / "stress_ramp_vdd.txt")
    assert_fails(tmp_path, ["stress"], "no stress_*.txt files")


# Tank resonance fit

TANK_FREQS = np.array([20, 22, 24, 26, 28, 30, 32, 35, 38]) * 1e9


def tank_response(f0, quality, gain=0.8, delay=6e-12):
    detune = TANK_FREQS / f0 - f0 / TANK_FREQS
    return gain * np.exp(-2j * np.pi * TANK_FREQS * delay) / (1 + 1j * quality * detune)


@pytest.mark.parametrize("f0, quality", [(24e9, 5.0), (33e9, 2.5)])
def test_fit_resonance_known_tank(f0, quality):
    fit = measure.fit_resonance(TANK_FREQS, tank_response(f0, quality))
    assert fit["f0"] == pytest.approx(f0, rel=0.003)
    assert fit["q"] == pytest.approx(quality, abs=0.05)
    assert fit["gain"] == pytest.approx(0.8, rel=0.01)
    assert fit["delay"] == pytest.approx(6e-12, abs=0.1e-12)


def test_fit_resonance_needs_frequencies():
    with pytest.raises(MeasureError, match="at least 5"):
        measure.fit_resonance(TANK_FREQS[:3], tank_response(28e9, 4.0)[:3])


def test_tank_cli_ratio(tmp_path):
    t = np.linspace(0, 0.6e-9, 4000)
    for lift, f0 in ((0.25, 36e9), (1.0, 24e9)):
        for freq in TANK_FREQS:
            detune = freq / f0 - f0 / freq
            response = 0.5 / (1 + 1j * 4.0 * detune)
            ref = np.cos(2 * np.pi * freq * t)
            tank = abs(response) * np.cos(2 * np.pi * freq * t + np.angle(response))
            rows = np.column_stack((t, ref, tank))
            np.savetxt(tmp_path / f"tank_v{lift}_f{freq / 1e9:g}.txt", rows, header="time ref tank", comments="")
    result = subprocess.run([sys.executable, str(MEASURE), "tank"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"(\w+) = (\S+)", result.stdout))
    assert float(figures["f0_low_ghz"]) == pytest.approx(36.0, rel=0.005)
    assert float(figures["f0_high_ghz"]) == pytest.approx(24.0, rel=0.005)
    assert float(figures["cap_ratio"]) == pytest.approx((36 / 24) ** 2, rel=0.01)


# LO removed

def test_quiet_picks_the_worst_file_in_both_orders(tmp_path):
    t = np.linspace(0, 2e-9, 2001)
    settled = np.where(t > 0.9e-9, 1.0, 0.0)
    for first, second in ((0.004, 0.020), (0.020, 0.004)):
        for name, amplitude in (("quiet_a.txt", first), ("quiet_b.txt", second)):
            out = amplitude / 2 * np.sin(2 * np.pi * 5e9 * t) * settled + 0.3 * (1 - settled)
            np.savetxt(tmp_path / name, np.column_stack((t, out)), header="time out", comments="")
        figures = measure.bench_quiet(str(tmp_path), None)
        assert figures == [("quiet_out_mvpp", pytest.approx(20.0, rel=0.01))]


def test_quiet_needs_files(tmp_path):
    with pytest.raises(MeasureError, match="no quiet"):
        measure.bench_quiet(str(tmp_path), None)
