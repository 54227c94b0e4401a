"""Tests for tools/convergence.py, the half-step record of the chain benches."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import convergence  # noqa: E402
from convergence import ConvergenceError  # noqa: E402


# Step halving

@pytest.mark.parametrize("line, halved", [
    ("tran 0.75p 0.85n 0 0.75p", "tran 0.375p 0.85n 0 0.375p"),
    ("    tran 0.75p 2n 0 0.75p", "    tran 0.375p 2n 0 0.375p"),
    ("tran 0.1n 24n 0 0.2n", "tran 0.05n 24n 0 0.1n"),
    ("tran 1p 2n", "tran 0.5p 2n"),
    ("TRAN 1p 1n 0.4n", "TRAN 0.5p 1n 0.4n"),
    (".tran 0.5p 1n 0.4n 0.5p uic", ".tran 0.25p 1n 0.4n 0.25p uic"),
    ("tran 7.5e-13 8.5e-10", "tran 3.75e-13 8.5e-10"),
])
def test_tran_line_is_halved(line, halved):
    assert convergence.halve_tran(line) == halved


@pytest.mark.parametrize("line", ["let ref = v(lo_src_p)-v(lo_src_n)", "wrdata tran.txt out", "* tran 1p 1n"])
def test_other_lines_are_kept(line):
    assert convergence.halve_tran(line) == line


def test_step_that_is_not_a_number_is_refused():
    with pytest.raises(ConvergenceError):
        convergence.halve_tran("tran {tstep} 1n")


def test_deck_copy_halves_every_tran_line():
    text = (CASES / "convergence_deck.sp").read_text()
    copy = convergence.half_deck(text, ROOT / "benches")
    assert copy.split("\n")[0] == text.split("\n")[0]
    steps = [convergence.tran_words(line) for line in copy.split("\n")[1:]]
    steps = [numbers for numbers in steps if numbers]
    assert [numbers[0] for numbers in steps] == ["0.5p", "0.375p", "0.05n", "0.5p", "0.25p"]
    assert [numbers[3] for numbers in steps if len(numbers) > 3] == ["0.375p", "0.1n", "0.25p"]
    assert convergence.deck_steps(text) == ["1p", "0.75p", "0.2n", "0.5p"]


# Includes

def test_includes_are_made_absolute():
    folder = ROOT / "benches"
    assert convergence.absolute_include(".include chain.spice", folder) == f".include {folder / 'chain.spice'}"
    assert convergence.absolute_include(".include ../blocks/biops_core.spice", folder) == \
        f".include {ROOT / 'blocks' / 'biops_core.spice'}"
    assert convergence.absolute_include('.include "$ROOT/blocks/coil.spice"', folder) == \
        f'.include "{ROOT / "blocks" / "coil.spice"}"'
    assert convergence.absolute_include(".inc /opt/pdk/models.spice", folder) == ".inc /opt/pdk/models.spice"


def test_deck_copy_includes_from_its_own_folder():
    copy = convergence.half_deck((CASES / "convergence_deck.sp").read_text(), ROOT / "benches")
    includes = [line.split(None, 1)[1].strip('"') for line in copy.split("\n") if line.startswith(".include")]
    assert includes == [str(ROOT / "benches" / "chain.spice"), str(ROOT / "blocks" / "biops_core.spice"),
                        str(ROOT / "blocks" / "coil.spice")]
    assert all(Path(path).is_file() for path in includes)


# Tolerances

def holds(bench, figure, first, second):
    """Whether the rule holds with the values in both orders, which must agree."""
    rule = convergence.rule(bench, figure)
    there = abs(rule.difference(first, second)) <= rule.limit
    back = abs(rule.difference(second, first)) <= rule.limit
    assert there == back
    return there


@pytest.mark.parametrize("bench, figure, first, second, expected", [
    ("range", "range_deg", 84.3, 84.7, True),
    ("range", "range_deg", 84.0, 84.6, False),
    ("rotate", "covered_deg", 179.8, -179.9, True),
    ("rotate", "covered_deg", -179.8, 179.75, True),
    ("rotate", "covered_deg", 179.6, -179.7, False),
    ("rotate", "covered_deg", 179.5, -179.8, False),
    ("codes", "min_swing_mvpp", 400.0, 404.0, True),
    ("codes", "min_swing_mvpp", 400.0, 406.0, False),
    ("codes", "min_swing_mvpp", 400.0, 800.0, False),
    ("codes", "swing_spread_db", 3.20, 3.28, True),
    ("codes", "swing_spread_db", 3.20, 3.35, False),
    ("irr", "irr_db", 59.0, 59.25, True),
    ("irr_drive", "irr_a400_db", 48.5, 48.9, False),
    ("stress", "hv_max_v", 3.300, 3.304, True),
    ("stress", "hv_max_v", 3.300, 3.306, False),
    ("power", "power_mw", 32.3, 32.6, True),
    ("power", "power_mw", 32.3, 32.7, False),
    ("quiet", "quiet_out_mvpp", 0.004, 0.008, True),
    ("quiet", "quiet_out_mvpp", 0.004, 1.2, False),
    ("quiet", "out_mv", 0.2, 1.1, True),
])
def test_tolerance(bench, figure, first, second, expected):
    assert holds(bench, figure, first, second) is expected


def test_wrap_gives_the_short_way_round():
    assert convergence.rule("range", "range_deg").difference(179.9, -179.9) == pytest.approx(0.2)
    assert convergence.rule("range", "range_deg").difference(-179.9, 179.9) == pytest.approx(-0.2)


@pytest.mark.parametrize("bench, figure", [("codes", "gain_db"), ("range", "delay_ps"), ("model", "max_error")])
def test_figure_without_a_rule_fails(bench, figure):
    with pytest.raises(ConvergenceError, match="no tolerance"):
        convergence.rule(bench, figure)
    rows = convergence.compare(bench, {figure: 1.0}, {figure: 1.0})
    assert not rows[0].holds and "no tolerance" in rows[0].problem


def test_swing_that_is_not_positive_fails():
    rows = convergence.compare("codes", {"min_swing_mvpp": 0.0}, {"min_swing_mvpp": 0.0})
    assert not rows[0].holds and rows[0].problem


# Figures from signoff sim

def outcome_of(tmp_path, name, half, case, exit_code=0):
    bench = convergence.Bench("range", "signoff/biops.toml", {})
    run = convergence.Run(bench, "tt", half, Path("unused.toml"))
    (tmp_path / f"{run.key}.log").write_text((CASES / case).read_text())
    (tmp_path / f"{run.key}.json").write_text(json.dumps({"exit": exit_code, "commit": "0" * 40}))
    (tmp_path / run.key).mkdir()
    return convergence.read_outcome(run, tmp_path)


def test_figures_are_read(tmp_path):
    normal = outcome_of(tmp_path, "range", False, "convergence_range_output.txt", exit_code=1)
    half = outcome_of(tmp_path, "range", True, "convergence_range_half_output.txt")
    assert not normal.refused and not half.refused
    assert normal.points["tt flo_ghz=29.5"]["range_deg"] == 84.339
    assert normal.missed_rows == ["phase_range", "phase_range_band"]
    result = convergence.judge(convergence.Bench("range", "", {}, steps=["0.75p"]), {"tt": (normal, half)})
    assert result["verdict"] == "holds"
    rows = {row.figure: row for row in result["points"]["tt flo_ghz=29.5"]}
    assert rows["arc_q3_deg"].difference == "+0.200 deg"


def test_missed_row_alone_is_not_a_refusal(tmp_path):
    assert not outcome_of(tmp_path, "range", False, "convergence_range_output.txt", exit_code=1).refused


def test_exit_without_a_missed_row_is_refused(tmp_path):
    half = outcome_of(tmp_path, "range", True, "convergence_range_half_output.txt", exit_code=1)
    assert "exited with 1" in half.refused


def test_garbled_figure_line_is_refused(tmp_path):
    normal = outcome_of(tmp_path, "range", False, "convergence_range_output.txt", exit_code=1)
    half = outcome_of(tmp_path, "range", True, "convergence_range_half_garbled_output.txt")
    assert "84.5#2" in half.refused
    result = convergence.judge(convergence.Bench("range", "", {}, steps=["0.75p"]), {"tt": (normal, half)})
    assert result["verdict"] == "refused"


def test_failed_run_is_refused(tmp_path):
    half = outcome_of(tmp_path, "range", True, "convergence_range_half_fault_output.txt", exit_code=1)
    assert "Timestep too small" in half.refused


def test_timestep_in_a_log_is_refused(tmp_path):
    bench = convergence.Bench("range", "signoff/biops.toml", {})
    run = convergence.Run(bench, "tt", True, Path("unused.toml"))
    (tmp_path / f"{run.key}.log").write_text((CASES / "convergence_range_half_output.txt").read_text())
    (tmp_path / f"{run.key}.json").write_text(json.dumps({"exit": 0}))
    (tmp_path / run.key / "spec").mkdir(parents=True)
    (tmp_path / run.key / "spec" / "range_part1.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    assert "Timestep too small" in convergence.read_outcome(run, tmp_path).refused


def test_figure_missing_from_half_step_run_fails(tmp_path):
    normal = outcome_of(tmp_path, "range", False, "convergence_range_output.txt", exit_code=1)
    half = outcome_of(tmp_path, "range", True, "convergence_range_half_missing_output.txt")
    result = convergence.judge(convergence.Bench("range", "", {}, steps=["0.75p"]), {"tt": (normal, half)})
    assert result["verdict"] == "1 of 5 figures outside"
    missing = [row for row in result["points"]["tt flo_ghz=29.5"] if not row.holds]
    assert [row.figure for row in missing] == ["arc_q3_deg"] and "missing from the half-step run" in missing[0].problem


def test_run_that_never_finished_is_not_run(tmp_path):
    bench = convergence.Bench("range", "", {}, steps=["0.75p"])
    absent = convergence.read_outcome(convergence.Run(bench, "tt", True, Path("unused.toml")), tmp_path)
    normal = outcome_of(tmp_path, "range", False, "convergence_range_output.txt", exit_code=1)
    assert convergence.judge(bench, {"tt": (normal, absent)})["verdict"] == "not run"


def test_document_names_step_and_verdict(tmp_path):
    normal = outcome_of(tmp_path, "range", False, "convergence_range_output.txt", exit_code=1)
    half = outcome_of(tmp_path, "range", True, "convergence_range_half_missing_output.txt")
    result = convergence.judge(convergence.Bench("range", "", {}, steps=["0.75p"]), {"tt": (normal, half)})
    text = convergence.document([result], ["logic"], {"signoff/biops.toml": "trap"}, True)
    assert "At 0.75 ps" in text and "At 0.375 ps" in text
    assert "1 of 5 figures outside" in text and "missing from the half-step run" in text
    assert "rows phase_range and phase_range_band were missed at tt" in text


# Model bench

def test_model_step_is_read_from_its_command():
    assert convergence.model_step("python3 benches/model/model.py --step-ps 0.75") == 0.75
    assert convergence.model_step("python3 benches/model/model.py") > 0
