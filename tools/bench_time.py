#!/usr/bin/env python3
"""CPU-minutes and wall time of every bench in the output folders of signoff run, as a Markdown table."""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = (ROOT / "build" / "signoff" / "biops", ROOT / "build" / "signoff" / "biops_core")

# scripts that print the CPU time of what they start on stderr, one line a process or a run
MEASURED = {"benches/parts.py": "parts", "benches/model/model.py": "model", "benches/logic.py": "logic",
            "flow/run.sh": "flow"}
NUMBER = r"\d+(?:\.\d+)?"
CPU_LINES = {
    "parts": re.compile(rf"parts: (\S+): \d+ states, ({NUMBER}) s of CPU, {NUMBER} s"),
    "model": re.compile(rf"model: \d+ ngspice runs, ({NUMBER}) s of CPU"),
    "logic": re.compile(rf"logic: \d+ Icarus runs, ({NUMBER}) s of CPU"),
    "flow": re.compile(rf"flow: ({NUMBER}) s of CPU"),
}
# parts.py's line for a run whose files it took from an earlier run of the same inputs
SHARED_LINE = re.compile(r"parts: \d+ files of a run of the same inputs taken from build/shared/\w+, 0 s of CPU")
# a line that claims to be a CPU line, whole or not
CLAIMS = re.compile(r"^(parts|model|logic|flow): .*(CPU|\d+ states\b|\bruns,)")
CHECKS = {"drc": "DRC", "lvs": "LVS", "pex": "extraction"}
# logs that signoff writes beside a fault's rerun, for its patch and its build
FAULT_STEPS = {"build.log": "build", "command.log": "command"}


class BenchTimeError(Exception):
    pass


@dataclass
class Run:
    start: float
    end: float
    cpu: float | None = None
    folder: Path | None = None

    @property
    def wall(self):
        return self.end - self.start


@dataclass
class Item:
    config: str
    name: str
    runs: list = field(default_factory=list)
    # a check's own time from report.json, where no run folder gives start and end
    seconds: float | None = None

    @property
    def start(self):
        return min(run.start for run in self.runs)

    @property
    def end(self):
        return max(run.end for run in self.runs)


# File times

def files_of(folder):
    return [path for path in Path(folder).rglob("*") if path.is_file() or path.is_symlink()]


def birth_times(paths):
    """Creation times where the file system records them (0 where it does not)."""
    times = {}
    paths = list(paths)
    for first in range(0, len(paths), 500):
        chunk = paths[first:first + 500]
        done = subprocess.run(["stat", "--format=%W", "--", *map(str, chunk)], capture_output=True, text=True)
        values = done.stdout.split()
        if done.returncode or len(values) != len(chunk) or not all(value.isdigit() for value in values):
            values = ["0"] * len(chunk)
        times.update(zip(chunk, (float(value) for value in values)))
    return times


def run_of(folder, log=None):
    """Start and end of one run folder.

    signoff writes the netlist, header and command line before a run waits for a free core, and opens
    the log only once the run starts. So the log's creation time is the start where the file system
    keeps one, and the first file time is the fallback.
    """
    stamps = [os.lstat(path).st_mtime for path in files_of(folder)]
    if not stamps:
        raise BenchTimeError(f"{folder} holds no file")
    start, end = min(stamps), max(stamps)
    born = birth_times([log]).get(log, 0.0) if log and log.exists() else 0.0
    if start - 1 <= born <= end + 1:
        start = min(max(born, start), end)
    return Run(start, end, folder=folder)


# CPU lines

def cpu_seconds(text, script, where):
    """Seconds of CPU that a measured script printed, summed over its lines."""
    pattern, total, named, found = CPU_LINES[script], 0.0, [], False
    for line in text.splitlines():
        line = line.strip()
        if not CLAIMS.match(line) or not line.startswith(script + ":"):
            continue
        if script == "parts" and SHARED_LINE.fullmatch(line):
            found = True
            continue
        match = pattern.fullmatch(line)
        if match is None:
            raise BenchTimeError(f"{where}: garbled CPU line {line!r}")
        found = True
        total += float(match[match.lastindex])
        if script == "parts":
            named.append(match[1])
    if not found:
        raise BenchTimeError(f"{where}: no CPU line from {script}")
    return total, named


def bench_run(folder):
    """One run folder of a bench, with its CPU where the bench's own script measured it."""
    command = folder / "command.log"
    log = command if command.exists() else folder / "run.log"
    run = run_of(folder, log)
    if not command.exists():
        return run
    line = (folder / "command.log.cmd").read_text() if (folder / "command.log.cmd").exists() else ""
    scripts = [name for path, name in MEASURED.items() if path in line]
    if not scripts:
        return run
    text = command.read_text(errors="replace")
    run.cpu = 0.0
    for script in scripts:
        seconds, parts = cpu_seconds(text, script, command)
        run.cpu += seconds
        if script == "parts":
            # parts.py writes every part's deck, and a deck for each state it runs again from
            # nodesets, before it starts them, and prints a line for each.
            decks = sorted(path.stem for pattern in ("*_part*.sp", "*_state*.sp") for path in folder.glob(pattern))
            if sorted(parts) != decks:
                raise BenchTimeError(f"{command}: CPU lines for {sorted(parts)}, part decks {decks}")
    return run


# Output folders

def run_folders(bench):
    """Folders that hold a run's log, less those inside another run (a flow's own run.log)."""
    found = sorted({log.parent for name in ("command.log", "run.log") for log in bench.rglob(name)},
                   key=lambda folder: len(folder.parts))
    kept = []
    for folder in found:
        if not any(folder.is_relative_to(outer) for outer in kept):
            kept.append(folder)
    return sorted(kept)


def collect(out, config=None, fault=None):
    """Items of one output folder of signoff, and of the fault reruns inside it."""
    out = Path(out)
    if not out.is_dir():
        raise BenchTimeError(f"{out}: no such output folder")
    if not (out / ".signoff").exists():
        raise BenchTimeError(f"{out}: not an output folder of signoff (no .signoff)")
    report = {}
    if (out / "report.json").exists():
        try:
            report = json.loads((out / "report.json").read_text())
        except json.JSONDecodeError as error:
            raise BenchTimeError(f"{out / 'report.json'}: {error}") from None
    elif fault is None:
        print(f"bench_time: {out} has no report.json, so its run did not finish or was a signoff sim", file=sys.stderr)
    config = config or report.get("name") or out.name

    def label(name):
        return f"{fault} ({name})" if fault else name

    items = {}

    # bench runs, one folder a corner, point and sample
    spec = out / "spec"
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []:
        item = items.setdefault(bench.name, Item(config, label(bench.name)))
        for folder in run_folders(bench):
            item.runs.append(bench_run(folder))

    # DRC, LVS and extraction, which are signoff's own tools
    checks = report.get("checks", {})
    for check, name in CHECKS.items():
        if check in checks and checks[check].get("seconds") is not None:
            items[name] = Item(config, label(name), seconds=float(checks[check]["seconds"]))
    if "pex" not in checks and (out / "cells").is_dir() and files_of(out / "cells"):
        items["extraction"] = Item(config, label("extraction"), [run_of(out / "cells")])

    # planted faults, each rerun in a copy of the project
    for folder in sorted(path for path in (out / "faults").glob("*") if path.is_dir()):
        for log, step in FAULT_STEPS.items():
            if (folder / log).exists():
                stamps = [os.lstat(folder / name).st_mtime for name in (log, log + ".cmd") if (folder / name).exists()]
                items[f"{folder.name}/{step}"] = Item(config, f"{folder.name} ({step})", [Run(min(stamps), max(stamps))])
        if (folder / "run").is_dir():
            for key, item in collect(folder / "run", config, folder.name).items():
                items[f"{folder.name}/{key}"] = item
    return {key: item for key, item in items.items() if item.runs or item.seconds is not None}


def span_of(out):
    """From the start of a run (its .signoff mark) to its last file."""
    stamps = [os.lstat(path).st_mtime for path in files_of(out)]
    return os.lstat(Path(out) / ".signoff").st_mtime, max(stamps)


# Table

def clock(seconds):
    seconds = round(seconds)
    hours, rest = divmod(seconds, 3600)
    return f"{hours}:{rest // 60:02d}:{rest % 60:02d}" if hours else f"{rest // 60}:{rest % 60:02d}"


def minutes(seconds):
    value = seconds / 60
    return "<0.1" if 0 < value < 0.05 else f"{value:.1f}"


def row(item):
    if item.seconds is not None:
        return [item.name, item.config, "1", "CPU not measured", clock(item.seconds), clock(item.seconds)]
    measured = [run.cpu for run in item.runs if run.cpu is not None]
    if not measured:
        cpu = "CPU not measured"
    elif len(measured) < len(item.runs):
        cpu = f"{minutes(sum(measured))}, {len(item.runs) - len(measured)} runs not measured"
    else:
        cpu = minutes(sum(measured))
    longest = max(run.wall for run in item.runs)
    return [item.name, item.config, str(len(item.runs)), cpu, clock(longest), clock(item.end - item.start)]


def table(items, span):
    ordered = sorted(items, key=lambda item: (item.config, item.start if item.runs else float("inf"), item.name))
    lines = ["| Bench | Configuration | Runs | CPU-minutes | Longest run | Span |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row(item)) + " |" for item in ordered]
    cpu = sum(run.cpu for item in items for run in item.runs if run.cpu is not None)
    runs = sum(len(item.runs) or 1 for item in items)
    lines.append(f"| Total | | {runs} | {minutes(cpu)} | | {clock(span)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", type=Path, default=list(FOLDERS),
                        help="output folders of signoff run (default build/signoff/biops and build/signoff/biops_core)")
    parser.add_argument("--markdown", type=Path, help="also write the table to this file")
    args = parser.parse_args(argv)
    try:
        items, starts, ends = [], [], []
        for folder in args.folders:
            items += collect(folder).values()
            start, end = span_of(folder)
            starts.append(start)
            ends.append(end)
        text = table(items, max(ends) - min(starts))
    except (BenchTimeError, OSError) as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if args.markdown:
        args.markdown.parent.mkdir(parents=True, exist_ok=True)
        args.markdown.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
