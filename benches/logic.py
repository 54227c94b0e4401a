#!/usr/bin/env python3
"""phase_control logic bench and reset test in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "logic" / "phase_control.sv"
MODEL = ROOT / "model" / "phase_model.sv"
PARAMS = ROOT / "model" / "phase_model_tt.params"
BENCH = ROOT / "benches" / "logic" / "phase_control_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "phase_control_reset_tb.sv"

BENCH_SUMMARY = re.compile(r"logic bench: (\d+) updates, (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(r"reset test: (\d+) checks, (\d+) unknown bits, (\d+) wrong bits")
SIMULATOR_ERROR = re.compile(r"^\s*(FATAL|ERROR|VVP error|Error)", re.MULTILINE)
RUNS = []


class LogicError(Exception):
    pass


def summary(pattern, title, text):
    lines = [line.strip() for line in text.splitlines() if line.startswith(title)]
    if len(lines) != 1:
        raise LogicError(f"expected one '{title}' line, found {len(lines)}")
    match = pattern.fullmatch(lines[0])
    if match is None:
        raise LogicError(f"garbled summary line: {lines[0]!r}")
    return [int(value) for value in match.groups()]


def fail_lines(text):
    return sum(1 for line in text.splitlines() if line.startswith("FAIL "))


def check_messages(text):
    match = SIMULATOR_ERROR.search(text)
    if match:
        line = text[match.start():].splitlines()[0].strip()
        raise LogicError(f"simulator error: {line}")


def parse_bench(text):
    check_messages(text)
    updates, checks, failures = summary(BENCH_SUMMARY, "logic bench:", text)
    if updates == 0 or checks == 0:
        raise LogicError("the logic bench made no update or no check")
    if fail_lines(text) != failures:
        raise LogicError(f"the logic bench counts {failures} failures but printed {fail_lines(text)}")
    return failures


def parse_reset(text):
    check_messages(text)
    checks, unknown_bits, wrong_bits = summary(RESET_SUMMARY, "reset test:", text)
    if checks == 0:
        raise LogicError("the reset test made no check")
    if (fail_lines(text) > 0) != (unknown_bits + wrong_bits > 0):
        raise LogicError("the reset test's FAIL lines disagree with its counts")
    return unknown_bits, wrong_bits


def run(command, work, log_name):
    RUNS.append(command[0])
    result = subprocess.run([str(part) for part in command], cwd=work, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = work / log_name
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(model, params, work):
    for path in (DESIGN, model, params, BENCH, RESET_BENCH):
        if not path.is_file():
            raise LogicError(f"missing {path}")

    # vvp must come from the same Icarus build as iverilog
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise LogicError("iverilog is not on PATH")
    vvp = Path(iverilog).with_name("vvp")
    if not vvp.is_file():
        raise LogicError(f"no vvp beside {iverilog}")

    # model bench
    run([iverilog, "-g2012", "-s", "phase_control_tb", "-o", "phase_control_tb.vvp",
         DESIGN, model, BENCH], work, "phase_control_tb.compile.log")
    bench_log = run([vvp, "-n", "phase_control_tb.vvp", f"+phase_params={params}"],
                    work, "phase_control_tb.log")
    failures = parse_bench(bench_log)

    # reset test
    run([iverilog, "-g2012", "-s", "phase_control_reset_tb", "-o", "phase_control_reset_tb.vvp",
         DESIGN, RESET_BENCH], work, "phase_control_reset_tb.compile.log")
    reset_log = run([vvp, "-n", "phase_control_reset_tb.vvp"], work, "phase_control_reset_tb.log")
    unknown_bits, wrong_bits = parse_reset(reset_log)

    # a reset to a known but wrong value is a bench failure, not an unknown
    return failures + wrong_bits, unknown_bits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures, unknowns = simulate(args.model.resolve(), args.params.resolve(), work)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"logic: {len(RUNS)} Icarus runs, {children.ru_utime + children.ru_stime:.1f} s of CPU", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
