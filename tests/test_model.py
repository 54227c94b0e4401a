import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model  # noqa: E402
import datasheet_plots  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def resonance(freqs, f0, q, gain, delay_ps, offset_deg):
    freqs = np.asarray(freqs)
    lag = np.radians(offset_deg + 0.36 * freqs * delay_ps) + np.arctan(q * (freqs / f0 - f0 / freqs))
    return gain / np.sqrt(1 + (q * (freqs / f0 - f0 / freqs)) ** 2) * np.exp(-1j * lag)


# fits

def test_resonance_fit_known_answer():
    fit = model.fit_resonance(model.FIT_GHZ, resonance(model.FIT_GHZ, 29.0, 5.0, 3.0, -2.0, 40.0))
    assert fit["f0_ghz"] == pytest.approx(29.0, abs=0.03)
    assert fit["q"] == pytest.approx(5.0, abs=0.05)
    assert fit["gain"] == pytest.approx(3.0, rel=0.01)
    assert fit["delay_ps"] == pytest.approx(-2.0, abs=0.1)
    assert fit["offset_deg"] == pytest.approx(40.0, abs=1.0)


def test_resonance_fit_tells_detuning_sides_apart():
    low = model.fit_resonance(model.FIT_GHZ, resonance(model.FIT_GHZ, 24.0, 4.0, 1.0, 0.0, 0.0))
    high = model.fit_resonance(model.FIT_GHZ, resonance(model.FIT_GHZ, 33.0, 4.0, 1.0, 0.0, 0.0))
    assert low["f0_ghz"] == pytest.approx(24.0, abs=0.05)
    assert high["f0_ghz"] == pytest.approx(33.0, abs=0.05)


def test_resonance_fit_needs_frequencies():
    with pytest.raises(model.BenchError):
        model.fit_resonance([27.0, 28.0, 29.0], resonance([27.0, 28.0, 29.0], 28.0, 4.0, 1.0, 0.0, 0.0))


def test_limiter_fit_known_answer():
    drive = np.linspace(200, 1000, 12)
    limit, gain = model.fit_limiter(drive, 600 * np.tanh(1.5 * drive / 600))
    assert limit == pytest.approx(600, rel=0.02)
    assert gain == pytest.approx(1.5, rel=0.02)


def test_quadratic_round_trip():
    coefficients = model.fit_quadratic(model.FIT_GHZ, [10 - 3 * (f - 28) + 0.5 * (f - 28) ** 2 for f in model.FIT_GHZ])
    assert coefficients == pytest.approx([10, -3, 0.5], abs=1e-9)
    assert model.quadratic(coefficients, 30.0) == pytest.approx(6.0)


# comparison with the chain

def flat_model(lag):
    return {(0, code, model.CHAIN_GHZ): (lag, 400.0) for code in model.CODES}


@pytest.mark.parametrize("worst_code", [0, 31])
def test_model_error_finds_the_worst_code_in_either_order(worst_code):
    chain = [100.0 + 0.5 * (code % 3) for code in model.CODES]
    chain[worst_code] = 95.0
    errors = model.model_errors(flat_model(100.0), chain)
    assert max(abs(error) for error in errors) == pytest.approx(5.0)
    assert errors[worst_code] == pytest.approx(5.0)


def test_model_error_wraps_across_zero():
    chain = [359.0] * 32
    errors = model.model_errors(flat_model(1.0), chain)
    assert errors[0] == pytest.approx(2.0)


# files

def test_map_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text("# quad code freq_ghz lag_deg swing_mvpp\n0 0 24.250 12.0 not-a-number\n")
    with pytest.raises(model.BenchError):
        model.read_map(str(path))


def test_map_with_missing_points_fails(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text("0 0 24.250 12.0 400.0\n")
    with pytest.raises(model.BenchError):
        model.read_map(str(path))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "p.params"
    path.write_text("grid_v 0 0\n")
    with pytest.raises(MeasureError):
        datasheet_plots.read_params(str(path))


# the SystemVerilog model against its own equations

def reference_lag(params, quad, code, ghz):
    """The model's equations, written again in Python."""
    v = params["tap_v", code]
    grid = sorted(index for name, index in params if name == "grid_v")
    volts = [params["grid_v", k] for k in grid]

    def on_grid(name):
        return float(np.interp(v, volts, [params[name, k] for k in grid]))

    f0, q = on_grid("grid_f0_ghz"), on_grid("grid_q")
    tank = on_grid("grid_offset_deg") + 0.36 * ghz * on_grid("grid_delay_ps") \
        + math.degrees(math.atan(q * (ghz / f0 - f0 / ghz)))
    fb, qb = params["buffer_f0_ghz", 0], params["buffer_q", 0]
    buffer = params["buffer_offset_deg", 0] + 0.36 * ghz * params["buffer_delay_ps", 0] \
        + math.degrees(math.atan(qb * (ghz / fb - fb / ghz)))
    front = sum(params["front_lag_deg", quad * 10 + k] * (ghz - 28.0) ** k for k in range(3))
    return (front + tank + buffer) % 360.0


def test_systemverilog_model_follows_its_equations(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed to run the model"
    lines = []
    params = {}

    def put(name, index, column, value):
        lines.append(f"{name} {index} {column} {value}")
        params[name, index * 10 + column if name.startswith("front") else index] = value

    for code in range(32):
        put("tap_v", code, 0, 1.75 + 0.02 * code)
    for k, (v, f0, q) in enumerate([(1.70, 34.0, 6.0), (2.10, 28.0, 5.0), (2.50, 23.0, 4.5)]):
        put("grid_v", k, 0, v)
        put("grid_f0_ghz", k, 0, f0)
        put("grid_q", k, 0, q)
        put("grid_delay_ps", k, 0, -1.0 - k)
        put("grid_offset_deg", k, 0, 40.0 + 5 * k)
        put("grid_gain", k, 0, 4.0)
    for quad in range(4):
        for column, value in enumerate((200.0 + 90 * quad, 3.0, 0.1)):
            put("front_lag_deg", quad, column, value)
        for column, value in enumerate((230.0, -5.0, 0.0)):
            put("front_mvpp", quad, column, value)
    for name, value in (("buffer_f0_ghz", 28.0), ("buffer_q", 2.9), ("buffer_delay_ps", 10.0),
                        ("buffer_offset_deg", -100.0), ("buffer_limit_mvpp", 600.0), ("buffer_gain", 1.2)):
        put(name, 0, 0, value)
    (tmp_path / "p.params").write_text("# test parameters\n" + "\n".join(lines) + "\n")

    binary = tmp_path / "map.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "benches", "model", "phase_map.sv"),
                    os.path.join(ROOT, "model", "phase_model.sv")], check=True)
    subprocess.run(["vvp", "-n", str(binary), f"+phase_params={tmp_path / 'p.params'}",
                    f"+map={tmp_path / 'map.txt'}"], check=True, capture_output=True)
    table = model.read_map(str(tmp_path / "map.txt"))
    for quad, code, ghz in ((0, 0, 24.25), (1, 16, 28.0), (3, 31, 29.5), (2, 7, 26.5)):
        lag = table[quad, code, ghz][0]
        assert abs(((lag - reference_lag(params, quad, code, ghz)) + 180) % 360 - 180) < 0.01


def test_echoed_values_are_whole_lines():
    text = "chain_v 27 2.2665Note: Starting dynamic gmin stepping\nchain_v 3 1.93893\ntap_v 4 -1.5e-3\n"
    found = [match.groups() for match in model.ECHOED.finditer(text)]
    assert found == [("chain_v", "3", "1.93893"), ("tap_v", "4", "-1.5e-3")]
