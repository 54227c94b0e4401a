"""Tests for tools/bench_time.py on small made-up output folders of signoff run."""

import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import bench_time  # noqa: E402

# File times are set well in the past, so a file's creation time (now) never passes for a run's start.
EPOCH = 1_600_000_000
RANGE = "python3 benches/parts.py benches/range.sp --parts 2 && python3 benches/measure.py range"


def output_folder(tmp_path, name="biops", report=None):
    out = tmp_path / name
    out.mkdir()
    (out / ".signoff").touch()
    os.utime(out / ".signoff", (EPOCH, EPOCH))
    if report:
        shutil.copy(CASES / report, out / "report.json")
    return out


def bench_run(out, bench, point, output, command, start, end, parts=()):
    """A run folder as signoff leaves it: netlist, header, command line, part decks and the command's log."""
    folder = out / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "header.spice").write_text("* header\n")
    (folder / "command.log.cmd").write_text(f"cd /work/main && bash -e -o pipefail -c '{command}'\n")
    for part in parts:
        (folder / f"{part}.sp").write_text("* part\n")
    shutil.copy(CASES / output, folder / "command.log")
    for path in folder.iterdir():
        stamp = EPOCH + (end if path.name == "command.log" else start)
        os.utime(path, (stamp, stamp))
    return folder


def rows(text):
    return {line.split(" | ")[0].strip("| "): [cell.strip() for cell in line.strip("|\n").split("|")]
            for line in text.splitlines()[2:]}


def run_tool(folders, capsys, *options):
    code = bench_time.main([str(folder) for folder in folders] + list(options))
    output = capsys.readouterr()
    return code, output.out, output.err


# known sums

@pytest.mark.parametrize("output", ["bench_time_range_output.txt", "bench_time_range_reversed_output.txt"])
def test_parts_are_summed_in_either_order(tmp_path, capsys, output):
    out = output_folder(tmp_path)
    parts = ["range_part1", "range_part2"]
    bench_run(out, "range", "tt_flo_ghz_28", output, RANGE, 100, 220, parts)
    bench_run(out, "range", "ss_cold_flo_ghz_28", output, RANGE, 150, 400, parts)
    code, text, _ = run_tool([out], capsys)
    assert code == 0
    name, config, runs, cpu, longest, span = rows(text)["range"]
    assert (config, runs, longest, span) == ("biops", "2", "4:10", "5:00")
    # two runs of 104 + 98 s
    assert cpu == f"{2 * 202 / 60:.1f}"


def test_logic_line_is_read(tmp_path, capsys):
    out = output_folder(tmp_path)
    bench_run(out, "logic", "tt", "bench_time_logic_output.txt", "python3 benches/logic.py", 10, 19)
    code, text, _ = run_tool([out], capsys)
    assert code == 0
    assert rows(text)["logic"][3] == "0.1"


def test_table_is_written_to_a_file(tmp_path, capsys):
    out = output_folder(tmp_path)
    bench_run(out, "range", "tt", "bench_time_range_output.txt", RANGE, 0, 60, ["range_part1", "range_part2"])
    code, text, _ = run_tool([out], capsys, "--markdown", str(tmp_path / "table.md"))
    assert code == 0
    assert (tmp_path / "table.md").read_text() == text


# runs that must not pass

def test_run_without_cpu_line_fails(tmp_path, capsys):
    out = output_folder(tmp_path)
    folder = bench_run(out, "range", "tt", "bench_time_range_no_cpu_output.txt", RANGE, 0, 60)
    code, text, error = run_tool([out], capsys)
    assert code != 0 and text == ""
    assert str(folder / "command.log") in error and "no CPU line" in error


def test_garbled_cpu_line_fails(tmp_path, capsys):
    out = output_folder(tmp_path)
    folder = bench_run(out, "range", "tt", "bench_time_range_garbled_output.txt", RANGE, 0, 60,
                       ["range_part1", "range_part2"])
    code, _, error = run_tool([out], capsys)
    assert code != 0
    assert str(folder / "command.log") in error and "garbled" in error


def test_part_without_its_line_fails(tmp_path, capsys):
    out = output_folder(tmp_path)
    bench_run(out, "range", "tt", "bench_time_range_output.txt", RANGE, 0, 60,
              ["range_part1", "range_part2", "range_part3"])
    code, _, error = run_tool([out], capsys)
    assert code != 0 and "range_part3" in error


def test_missing_folder_fails(tmp_path, capsys):
    out = output_folder(tmp_path)
    code, _, error = run_tool([out, tmp_path / "biops_core"], capsys)
    assert code != 0
    assert str(tmp_path / "biops_core") in error


# items that no script of the project measures

def test_drc_and_lvs_are_listed_as_not_measured(tmp_path, capsys):
    chain = output_folder(tmp_path)
    bench_run(chain, "range", "tt", "bench_time_range_output.txt", RANGE, 0, 60, ["range_part1", "range_part2"])
    core = output_folder(tmp_path, "biops_core", "bench_time_core_report.json")
    os.utime(core / "report.json", (EPOCH + 500, EPOCH + 500))
    code, text, _ = run_tool([chain, core], capsys)
    assert code == 0
    table = rows(text)
    assert table["DRC"][1:] == ["biops_core", "1", "CPU not measured", "5:12", "5:12"]
    assert table["LVS"][3] == "CPU not measured"
    assert table["extraction"][3] == "CPU not measured"
    # the total counts measured CPU only, over the span of both runs
    assert table["Total"][3] == f"{202 / 60:.1f}" and table["Total"][5] == "8:20"


def test_fault_rerun_is_named_after_the_fault(tmp_path, capsys):
    out = output_folder(tmp_path)
    (out / "faults" / "q_crossed").mkdir(parents=True)
    rerun = output_folder(out / "faults" / "q_crossed", "run")
    (rerun / "report.json").write_text(json.dumps({"name": "biops", "checks": {}}))
    bench_run(rerun, "range", "tt", "bench_time_range_output.txt", RANGE, 0, 30, ["range_part1", "range_part2"])
    code, text, _ = run_tool([out], capsys)
    assert code == 0
    assert rows(text)["q_crossed (range)"][1:4] == ["biops", "1", f"{202 / 60:.1f}"]


def test_state_decks_and_shared_files_are_read(tmp_path, capsys):
    out = output_folder(tmp_path)
    codes = "python3 benches/parts.py benches/codes.sp --parts 2 --share && python3 benches/measure.py codes"
    folder = bench_run(out, "codes", "tt", "bench_time_range_output.txt", codes, 0, 60,
                       ["codes_part1", "codes_part2", "codes_part1_seed", "codes_state3"])
    log = folder / "command.log"
    log.write_text("parts: codes_part1: 2 states, 100 s of CPU, 101 s\nparts: codes_part2: 2 states, 90 s of CPU, 91 s\n"
                   "parts: codes_part2: states [3] run again under KLU from their sparse operating points\n"
                   "parts: codes_part1_seed: 1 states, 8 s of CPU, 9 s\nparts: codes_state3: 1 states, 50 s of CPU, 51 s\n")
    os.utime(log, (EPOCH + 60, EPOCH + 60))
    taken = bench_run(out, "codes", "ff_hot", "bench_time_range_output.txt", codes, 0, 30)
    log = taken / "command.log"
    log.write_text("parts: 32 files of a run of the same inputs taken from build/shared/0123456789abcdef, 0 s of CPU\n")
    os.utime(log, (EPOCH + 30, EPOCH + 30))
    code, text, error = run_tool([out], capsys)
    assert code == 0, error
    assert rows(text)["codes"][3] == f"{248 / 60:.1f}"
