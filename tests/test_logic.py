"""Tests for the summary parser of benches/logic.py."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
LogicError = logic_bench.LogicError


def case(name):
    return (CASES / name).read_text()


# known answers

def test_bench_pass():
    assert logic_bench.parse_bench(case("logic_bench_pass_output.txt")) == 0


def test_bench_failures_counted():
    assert logic_bench.parse_bench(case("logic_bench_failures_output.txt")) == 3


def test_reset_pass():
    assert logic_bench.parse_reset(case("logic_reset_pass_output.txt")) == (0, 0)


def test_reset_unknowns_and_wrong_bits_apart():
    assert logic_bench.parse_reset(case("logic_reset_unknowns_output.txt")) == (8, 8)


# garbled or missing output

@pytest.mark.parametrize("name", [
    "logic_bench_garbled_output.txt",
    "logic_bench_truncated_output.txt",
    "logic_bench_miscount_output.txt",
    "logic_bench_fatal_output.txt",
])
def test_bench_bad_output_fails(name):
    with pytest.raises(LogicError):
        logic_bench.parse_bench(case(name))


@pytest.mark.parametrize("name", ["logic_reset_garbled_output.txt", "logic_reset_silent_fail_output.txt"])
def test_reset_bad_output_fails(name):
    with pytest.raises(LogicError):
        logic_bench.parse_reset(case(name))


def test_empty_output_fails():
    with pytest.raises(LogicError):
        logic_bench.parse_bench("")
    with pytest.raises(LogicError):
        logic_bench.parse_reset("")


def test_two_summaries_fail():
    text = case("logic_bench_pass_output.txt")
    with pytest.raises(LogicError):
        logic_bench.parse_bench(text + text)


def test_bench_that_checked_nothing_fails():
    with pytest.raises(LogicError):
        logic_bench.parse_bench("logic bench: 0 updates, 0 checks, 0 failures\n")


# missing model files stop the wrapper before any simulation

@pytest.mark.parametrize("missing", ["--model", "--params"])
def test_missing_model_file_fails(tmp_path, monkeypatch, capsys, missing):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["--model", str(ROOT / "model" / "phase_model.sv"),
                 "--params", str(CASES / "logic_bench_pass_output.txt")]
    arguments[arguments.index(missing) + 1] = str(tmp_path / "absent")
    assert logic_bench.main(arguments) != 0
    output = capsys.readouterr()
    assert "missing" in output.err and "failures =" not in output.out
